siecol start-up, supply and reference ramp

.include ../cells/channel.spice
.include pixel.inc

* SUPPLY AND REFERENCE
* Both ramp from zero in 1 us, the digital inputs with them. The core has a supply of its own, through
* vcore, so that its current (tail and bias legs) can be read apart from the latch's.
vdd vdd 0 PWL(0 0 1u {vdd})
vcore vdd vdd_core 0
iref vdd iref PWL(0 0 1u 1u)
rref vdd iref 100meg
vaz az_src 0 PWL(0 0 1u {vdd})
raz az_src az 1k

* PIXEL AND RAMP
* vsink sits between the pixel and the column pin and reads the sink current.
vfd fd 0 PWL(0 0 1u {vdd-0.1})
xpixel vdd fd pixel_out pixel
vsink pixel_out col 0
vramp ramp_src 0 PWL(0 0 1u 0.9)
rramp ramp_src ramp 500

* CHANNEL
* seq holds az high and the latch disabled from reset until start, as here.
xcore vdd_core 0 iref col ramp az 0 vaz vout core
xreference vdd 0 vout az ref reference
xlatch vdd 0 ref vout clk en dec latch
xjoins vout ref 0 strip_joins
vclk clk 0 0
ven en 0 0
cdec dec 0 5f

* Gear integration, because trapezoidal steps ring in the capacitive share of the column current.
.options method=gear
.tran 10n 40u 0 20n uic

.control
save i(vsink) i(vcore)
run
let sink = i(vsink)
let core = i(vcore)
meas tran sink_final avg sink from=36u to=40u
meas tran core_final avg core from=36u to=40u
let outside = (abs(sink - sink_final) gt 0.01*abs(sink_final)) + (abs(core - core_final) gt 0.01*abs(core_final))
let settle_us = 1e6*vecmax(time*(outside gt 0))
let sink_ua = 1e6*sink_final
let core_ua = 1e6*core_final
print settle_us sink_ua core_ua
.endc
