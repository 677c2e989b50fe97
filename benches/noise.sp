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
* band_in = 1 switches the band limit in, and step moves the ramp's step later for its slower output.
.param band_in=0 step=400n
vaz az_src 0 PWL(0 {vdd} 100n {vdd} 100.2n 0)
raz az_src az 1k noisy=0
vramp ramp_src 0 dc 0.9 ac 1 PWL(0 0.9 {step} 0.9 {step+1e-9} 0.9004)
rramp ramp_src ramp 500 noisy=0
vband band 0 {band_in*vdd}

* CHANNEL
xcore vdd 0 iref col ramp az band vaz vout core
xreference vdd 0 vout az ref reference
xlatch vdd 0 ref vout clk en dec latch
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

* AMPLIFIER FLICKER
* The amplifier's input density from 100 Hz to 1 MHz, as in the amplifier term, less the white density that
* the compare term takes over the whole band. What is left is the lvt pair's flicker noise, which the
* preamplifier's pole (about 7 MHz) passes whole. Above 1 MHz the loop's tracking falls and the quotient
* no longer stands for the amplifier alone, so the sweep stops where the white density is read.
alter ctest = 1
noise v(xcore.g2, xcore.g1) vramp dec 20 100 1e6
ac dec 20 100 1e6
let white = noise4.onoise_total/sqrt(0.2e6)/$tracking
set white = "$&white"
let excess = (noise9.onoise_spectrum/abs(v(xcore.g2)/v(xcore.g1)))^2 - white^2
let excess = excess*(excess gt 0)
alter ctest = 1e-18

* FLICKER ACROSS THE HOLD
* Flicker noise reaches a decision only as its change since the sample it is compared with, so its density
* is weighted by 4 sin^2(pi f T), averaged exactly over each frequency bin because the grid can't follow the
* ripple. T is the longest hold: from az opening at N64 to the last analog decision R2239 (43.51 us), and
* from the first reset decision that can lock, R130, to the last signal decision R2431 (46.02 us).
let hold_analog = 43.51e-6
let hold_digital = 46.02e-6
let bins = length(excess) - 1
let f_low = real(frequency[0,bins-1])
let f_high = real(frequency[1,bins])
let width = f_high - f_low
let density = (excess[0,bins-1] + excess[1,bins])/2
let weight = 2 - (sin(2*pi*f_high*hold_analog) - sin(2*pi*f_low*hold_analog))/(pi*hold_analog*width)
let flicker = mean(density*weight*width)*bins
set flicker_analog = "$&flicker"
let weight = 2 - (sin(2*pi*f_high*hold_digital) - sin(2*pi*f_low*hold_digital))/(pi*hold_digital*width)
let flicker = mean(density*weight*width)*bins
set flicker_digital = "$&flicker"

* REFERENCE SAMPLE
* What ref holds when az opens: the sample switch's kT/C and vout's noise through the switch. Read
* against vout, it would also count vout's noise above the switch's band, which nothing holds.
noise v(ref) vramp dec 20 $&low_hz $&high_hz

* BAND LIMIT IN
* Digital CDS runs with the load on vout, so its compare, column and latch terms come from these runs.
* The ramp steps at 1.4 us, about nine time constants of the slower output after az opens, and the
* output is read 2 us after the step.
alterparam band_in=1
alterparam step=1.4u
reset
alter ctest = 1
noise v(xcore.g2, xcore.g1) vramp lin 11 0.9e6 1.1e6 1
ac lin 11 0.9e6 1.1e6
let tracking = mean(abs(v(xcore.g2)/v(xcore.g1)))
let white = noise14.onoise_total/sqrt(0.2e6)/tracking
set band_white = "$&white"
alter ctest = 1e-18
noise v(col) vramp dec 20 $&low_hz $&high_hz
noise v(xlatch.gate_p, xlatch.gate_n) vramp dec 20 $&low_hz $&high_hz
tran 0.1n 3400n 0 1n
meas tran band_ramp_before find v(ramp) at=1390n
meas tran band_ramp_after find v(ramp) at=3390n
meas tran band_g2_before find v(xcore.g2) at=1390n
meas tran band_g2_after find v(xcore.g2) at=3390n
let band_attenuation = (band_g2_after - band_g2_before)/(band_ramp_after - band_ramp_before)
let gates = v(xcore.g1) - v(xcore.g2)
meas tran band_out_before find v(vout) at=1390n
meas tran band_out_after find v(vout) at=3390n
meas tran band_gates_before find gates at=1390n
meas tran band_gates_after find gates at=3390n
let band_gain = (band_out_after - band_out_before)/(band_gates_after - band_gates_before)
let band_settled = band_out_before + 0.632*(band_out_after - band_out_before)
meas tran band_crossing when v(vout)=$&band_settled cross=1 from=1400n
let band_tau = band_crossing - 1401n

* The column's noise reaches the decision through the preamplifier, whose band the load now sets, so its
* density is weighted by a first-order response of the time constant just measured.
let frequency = real(noise15.frequency)
let bins = length(frequency) - 1
let f_low = frequency[0,bins-1]
let f_high = frequency[1,bins]
let passed = noise15.onoise_spectrum^2/(1 + (2*pi*frequency*band_tau)^2)
let column_power = mean((passed[0,bins-1] + passed[1,bins])/2*(f_high - f_low))*bins

let band_white = $band_white
let band_compare_uv = 1e6*sqrt(band_white^2/(4*band_tau))/band_attenuation
let band_column_uv = 1e6*sqrt(2*column_power)
let band_latch_uv = 1e6*noise18.onoise_total/(band_gain*band_attenuation)
print band_white band_attenuation band_gain band_tau
print band_compare_uv band_column_uv band_latch_uv
set band_compare_uv = "$&band_compare_uv"
set band_column_uv = "$&band_column_uv"
set band_latch_uv = "$&band_latch_uv"

* BAND LIMIT OUT
alterparam band_in=0
alterparam step=400n
reset

* AUTO-ZERO SAMPLE BY NODE
* These analyses run after the others so that the plot names read below stay where they are. The bias
* line's noise reaches g1 through vaz and g2 through the loop, so g1 and g2 are each far noisier than
* g2 - g1 and strongly correlated. The sample once more with the vaz pin held gives its line's share.
noise v(xcore.g1) vramp dec 20 $&low_hz $&high_hz
let az_g1 = onoise_total
set az_g1 = "$&az_g1"
noise v(xcore.g2) vramp dec 20 $&low_hz $&high_hz
let az_g2 = onoise_total
set az_g2 = "$&az_g2"
alter ctest = 1
noise v(xcore.g2, xcore.g1) vramp dec 20 $&low_hz $&high_hz
let az_held = onoise_total
set az_held = "$&az_held"
alter ctest = 1e-18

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
* The compare term is its white part (compare_uv) and its flicker part (flicker_uv).
let white = $white
let az_sample_uv = 1e6*noise2.onoise_total/attenuation
let az_g1_uv = 1e6*$az_g1/attenuation
let az_g2_uv = 1e6*$az_g2/attenuation
let az_correlation = ($az_g1^2 + $az_g2^2 - noise2.onoise_total^2)/(2*$az_g1*$az_g2)
let az_vaz_line = noise2.onoise_total^2 - $az_held^2
let az_vaz_line_uv = 1e6*sqrt(az_vaz_line*(az_vaz_line gt 0))/attenuation
let compare_uv = 1e6*sqrt(white^2/(4*tau))/attenuation
let flicker_uv = 1e6*sqrt($flicker_analog)/attenuation
let column_uv = 1e6*sqrt(2)*noise6.onoise_total
let latch_input_uv = 1e6*noise8.onoise_total/(gain*attenuation)
let reference_uv = 1e6*noise12.onoise_total/(gain*attenuation)
let input_uv = sqrt(az_sample_uv^2 + compare_uv^2 + flicker_uv^2 + column_uv^2 + latch_input_uv^2 + reference_uv^2)

* DIGITAL CDS
* The auto-zero and reference samples are common to both decisions and cancel. The compare, latch and
* column terms are drawn once at each of the two decisions, with the band limit in, and band_column_uv
* already holds two samples. The flicker term keeps the analog run's density, which either band passes
* whole.
let dcds_compare_uv = sqrt(2)*$band_compare_uv
let dcds_flicker_uv = 1e6*sqrt($flicker_digital)/attenuation
let dcds_column_uv = $band_column_uv
let dcds_latch_uv = sqrt(2)*$band_latch_uv
let dcds_uv = sqrt(dcds_compare_uv^2 + dcds_flicker_uv^2 + dcds_column_uv^2 + dcds_latch_uv^2)

let tracking = $tracking
print white tracking attenuation gain tau
print az_sample_uv compare_uv flicker_uv column_uv latch_input_uv reference_uv input_uv
print az_g1_uv az_g2_uv az_correlation az_vaz_line_uv
print dcds_compare_uv dcds_flicker_uv dcds_column_uv dcds_latch_uv dcds_uv
.endc
