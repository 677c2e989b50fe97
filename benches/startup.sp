siecol start-up, supply and reference ramp

.include ../cells/channel.spice
.include pixel.inc

* SUPPLY AND REFERENCE
* Both ramp from zero in 1 us, the digital inputs with them.
vdd vdd 0 PWL(0 0 1u {vdd})
iref vdd iref PWL(0 0 1u 1u)
rref vdd iref 100meg
vaz az_src 0 PWL(0 0 1u {vdd})
raz az_src az 1k

* PIXEL AND RAMP
vfd fd 0 PWL(0 0 1u {vdd-0.1})
xpixel vdd fd col pixel
vramp ramp_src 0 PWL(0 0 1u 0.9)
rramp ramp_src ramp 500

* CHANNEL
* seq holds az high and the latch disabled from reset until start, as here.
xchannel vdd 0 iref col ramp az clk en dec channel
vclk clk 0 0
ven en 0 0
cdec dec 0 5f

.tran 10n 40u 0 20n uic

.control
save @m.xchannel.xsink.xmb1.msky130_fd_pr__nfet_01v8[id] @m.xchannel.xsink.xmb2.msky130_fd_pr__nfet_01v8[id] @m.xchannel.xpre.xmt1.msky130_fd_pr__nfet_01v8[id]
run
let sink = @m.xchannel.xsink.xmb1.msky130_fd_pr__nfet_01v8[id] + @m.xchannel.xsink.xmb2.msky130_fd_pr__nfet_01v8[id]
* The tail is twenty equal units in parallel.
let tail = 20*@m.xchannel.xpre.xmt1.msky130_fd_pr__nfet_01v8[id]
meas tran sink_final avg sink from=36u to=40u
meas tran tail_final avg tail from=36u to=40u
let outside = (abs(sink - sink_final) gt 0.01*abs(sink_final)) + (abs(tail - tail_final) gt 0.01*abs(tail_final))
let settle_us = 1e6*vecmax(time*(outside gt 0))
let sink_ua = 1e6*sink_final
let tail_ua = 1e6*tail_final
print settle_us sink_ua tail_ua
.endc
