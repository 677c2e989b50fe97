siecol auto-zero loop, phase margin

.include pixel.inc

* SUPPLY, REFERENCE AND PIXEL
vdd vdd 0 {vdd}
iref vdd iref 1u
rref vdd iref 100meg
vfd fd 0 {vdd-0.1}
xpixel vdd fd col pixel
vramp ramp 0 0.9

* CHANNEL
* The loop runs from vout through the switch to g2 and back through the pair, all inside the core.
* A test source drives the vaz pin through 1 F, which leaves the operating point alone and moves g1
* through its switch from outside the loop. With vout = A (g1 - g2) and g2 = B vout, the return ratio
* is A B = g2 / (g1 - g2), read with the loop closed and loaded as in the channel.
xcore vdd 0 iref col ramp az band vaz vout core
xreference vdd 0 vout az ref reference
xlatch vdd 0 ref vout clk en dec latch
vtest test 0 dc 0 ac 1
ctest test vaz 1
vaz az 0 {vdd}
.param band_in=0
vband band 0 {band_in*vdd}
vclk clk 0 0
ven en 0 0
cdec dec 0 5f

.control
ac dec 50 100 10g
let loop = v(xcore.g2)/(v(xcore.g1) - v(xcore.g2))
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac crossover_hz when loop_db = 0 fall=1
meas ac crossover_phase find loop_phase at=crossover_hz
let phase_margin_deg = 180 + crossover_phase
let dc_loop_db = loop_db[0]
print dc_loop_db crossover_hz phase_margin_deg

* BAND LIMIT IN
* Digital CDS switches its load in at the start of auto-zero, so the loop must be stable with it as well.
alterparam band_in=1
reset
ac dec 50 100 10g
let loop = v(xcore.g2)/(v(xcore.g1) - v(xcore.g2))
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac band_crossover_hz when loop_db = 0 fall=1
meas ac band_crossover_phase find loop_phase at=band_crossover_hz
let band_phase_margin_deg = 180 + band_crossover_phase
let band_dc_loop_db = loop_db[0]
print band_dc_loop_db band_crossover_hz band_phase_margin_deg
.endc
