siecol column sink, current against column voltage

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
iref vdd iref 1u
rref vdd iref 100meg
vramp ramp 0 0.9
vaz az 0 {vdd}

xcore vdd 0 iref col ramp az 0 vaz vout core
vcol col 0 1.0

.dc vcol 0.2 {vdd-0.4} 0.005

.control
save v(col) i(vcol) v(xcore.mid) v(xcore.vcn) v(xcore.vbn)
run
let sunk = -i(vcol)
meas dc i_ref find sunk at=1.0
let slope = deriv(sunk)
meas dc g_ref find slope at=1.0
meas dc mid_v find v(xcore.mid) at=1.0
meas dc vcn_v find v(xcore.vcn) at=1.0
meas dc vbn_v find v(xcore.vbn) at=1.0

* The row holds from 0.5 V up; the sweep starts lower to show the knee.
let inside = v(col) ge 0.5
let deviation_pct = 100*vecmax(inside*abs(sunk - i_ref))/i_ref
let rout_mohm = 1e-6/g_ref
let current_ua = 1e6*i_ref
print deviation_pct rout_mohm current_ua mid_v vcn_v vbn_v
wrdata sink_sweep.txt sunk

* KNEE
* Highest column voltage at which the current is more than 1 % below its value at 1.0 V.
let knee = (sunk lt 0.99*i_ref)*v(col)
let knee_v = vecmax(knee)
print knee_v
.endc
