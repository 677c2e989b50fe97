siecol input-referred CDS noise, estimated from .noise

* SUPPLY, REFERENCE AND PIXEL
* The bench's own resistors are noiseless, and the pixel is its output resistance (1/gm of the source
* follower at 2 uA) and line capacitance, so only the channel's devices make noise.
vdd vdd 0 {vdd}
iref vdd iref 1u
rref vdd iref 100meg noisy=0
vpixel pixel 0 {vdd-0.6}
rpixel pixel col 25k noisy=0
cline col 0 2p

* CONTROLS AND RAMP
* The noise analyses run at the auto-zero point. The transient after them opens az at 100 ns and steps the
* ramp at 400 ns, for the compare-mode time constant and the attenuation from the ramp to g2.
vaz az_src 0 PWL(0 {vdd} 100n {vdd} 100.2n 0)
raz az_src az 1k noisy=0
vramp ramp_src 0 dc 0.9 ac 1 PWL(0 0.9 400n 0.9 401n 0.9004)
rramp ramp_src ramp 500 noisy=0

* CHANNEL
xcore vdd 0 iref col ramp az vaz vout core
xlatch vdd 0 vaz vout clk en dec latch
vclk clk 0 0
ven en 0 0
cdec dec 0 5f

* VAZ TEST PORT
* ctest is 1 aF, except for the amplifier term below.
vtest test 0 dc 0 ac 1
ctest test vaz 1e-18

.tran 0.1n 700n 0 1n

.control
* Correlated double sampling removes what is slower than the conversion, so the band starts at 10 kHz.
* Only output noise is read, so the input source named below is a formality.
let low_hz = 10e3
let high_hz = 10e9

* AUTO-ZERO SAMPLE
* What g2 - g1 holds when az opens: both switches, the loop, the vaz line and the pixel.
noise v(xcore.g2, xcore.g1) vramp dec 20 $&low_hz $&high_hz

* AMPLIFIER
* In compare mode g1 is held, so the amplifier's input noise alone reaches vout. With the loop closed,
* g2 - g1 carries it scaled by T/(1 + T), plus whatever moves g1, which is the bias line's noise on vaz
* (at 1 MHz T is only 5 to 18). ctest of 1 F grounds the vaz pin for this analysis and then drives it, and
* the tracking g2/g1 that the ac run reads is exactly T/(1 + T), so the two give the amplifier's own noise.
alter ctest = 1
noise v(xcore.g2, xcore.g1) vramp lin 11 0.9e6 1.1e6 1
ac lin 11 0.9e6 1.1e6
let tracking = mean(abs(v(xcore.g2)/v(xcore.g1)))
set tracking = "$&tracking"
alter ctest = 1e-18

* COLUMN
noise v(col) vramp dec 20 $&low_hz $&high_hz

* LATCH INPUTS
noise v(xlatch.gate_p, xlatch.gate_n) vramp dec 20 $&low_hz $&high_hz

* COMPARE MODE
run
meas tran ramp_before find v(ramp) at=390n
meas tran ramp_after find v(ramp) at=690n
meas tran g2_before find v(xcore.g2) at=390n
meas tran g2_after find v(xcore.g2) at=690n
let attenuation = (g2_after - g2_before)/(ramp_after - ramp_before)
let gates = v(xcore.g1) - v(xcore.g2)
meas tran out_before find v(vout) at=390n
meas tran out_after find v(vout) at=690n
meas tran gates_before find gates at=390n
meas tran gates_after find gates at=690n
let gain = (out_after - out_before)/(gates_after - gates_before)
let settled = out_before + 0.632*(out_after - out_before)
meas tran crossing when v(vout)=$&settled cross=1 from=400n
let tau = crossing - 401n

* TERMS AT THE CHANNEL INPUT
* A first-order preamplifier passes white input noise over a noise bandwidth of 1/(4 tau). The latch's
* input sections filter it further, which the estimate leaves out, so the compare term is conservative.
let white = noise4.onoise_total/sqrt(0.2e6)/$tracking
let az_sample_uv = 1e6*noise2.onoise_total/attenuation
let compare_uv = 1e6*sqrt(white^2/(4*tau))/attenuation
let column_uv = 1e6*sqrt(2)*noise6.onoise_total
let latch_input_uv = 1e6*noise8.onoise_total/(gain*attenuation)
let input_uv = sqrt(az_sample_uv^2 + compare_uv^2 + column_uv^2 + latch_input_uv^2)
let tracking = $tracking
print white tracking attenuation gain tau
print az_sample_uv compare_uv column_uv latch_input_uv input_uv
.endc
