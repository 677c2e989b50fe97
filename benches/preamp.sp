siecol preamplifier, gain at the auto-zero point

.include pixel.inc

* SUPPLY, REFERENCE AND PIXEL
vdd vdd 0 {vdd}
iref vdd iref 1u
rref vdd iref 100meg
vfd fd 0 {vdd-0.1}
xpixel vdd fd col pixel

* CONTROLS AND RAMP
* az opens at 100 ns. The ramp then steps by +0.4 mV at 400 ns and by -0.8 mV at 700 ns, so the gain
* comes from two settled levels either side of the auto-zero point, clear of the injection offset.
vaz az_src 0 PWL(0 {vdd} 100n {vdd} 100.2n 0)
raz az_src az 1k
vramp ramp_src 0 PWL(0 0.9 400n 0.9 401n 0.9004 700n 0.9004 701n 0.8996)
rramp ramp_src ramp 500

* CHANNEL
* As in the channel, with the latch idle as its load.
xcore vdd 0 iref col ramp az 0 vaz vout core
xreference vdd 0 vout az ref reference
xlatch vdd 0 ref vout clk en dec latch
vclk clk 0 0
ven en 0 0
cdec dec 0 5f

.tran 0.1n 1000n 0 1n

.control
save v(vout) v(vaz) v(xcore.g1) v(xcore.g2) v(xcore.tail)
run
meas tran vaz_v find v(vaz) at=90n
meas tran tail_v find v(xcore.tail) at=90n
let gates = v(xcore.g1) - v(xcore.g2)
meas tran out_high find v(vout) at=690n
meas tran out_low find v(vout) at=990n
meas tran in_high find gates at=690n
meas tran in_low find gates at=990n
let gain = (out_high - out_low)/(in_high - in_low)
meas tran out_start find v(vout) at=700n
let settled = out_start + 0.632*(out_low - out_start)
meas tran crossing when v(vout)=$&settled cross=1 from=700n
let time_constant_ns = 1e9*(crossing - 701n)
print gain time_constant_ns vaz_v tail_v
.endc
