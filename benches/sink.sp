siecol column sink, current against column voltage

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
iref vdd iref 1u
rref vdd iref 100meg

xbias vdd 0 iref vbn vcn vaz bias
xsink 0 col vbn vcn sink
vcol col 0 1.0

.dc vcol 0.2 {vdd-0.4} 0.005

.control
save all @m.xsink.xmb1.msky130_fd_pr__nfet_01v8[vds] @m.xsink.xmb1.msky130_fd_pr__nfet_01v8[vdsat] @m.xsink.xmb2.msky130_fd_pr__nfet_01v8[vds] @m.xsink.xmb2.msky130_fd_pr__nfet_01v8[vdsat]
op
let margin1 = @m.xsink.xmb1.msky130_fd_pr__nfet_01v8[vds] - @m.xsink.xmb1.msky130_fd_pr__nfet_01v8[vdsat]
let margin2 = @m.xsink.xmb2.msky130_fd_pr__nfet_01v8[vds] - @m.xsink.xmb2.msky130_fd_pr__nfet_01v8[vdsat]
let bottom_margin_mv = 1000*min(margin1, margin2)
let current_ua = -1e6*i(vcol)
print bottom_margin_mv current_ua

run
let sunk = -i(vcol)
meas dc i_ref find sunk at=1.0
let slope = deriv(sunk)
meas dc g_ref find slope at=1.0
* The row holds from 0.5 V up; the sweep starts lower to show the knee.
let inside = v(col) ge 0.5
let deviation_pct = 100*vecmax(inside*abs(sunk - i_ref))/i_ref
let rout_mohm = 1e-6/g_ref
print deviation_pct rout_mohm
wrdata sink_sweep.txt sunk
let knee = (sunk lt 0.99*i_ref)*v(col)
let knee_v = vecmax(knee)
print knee_v
.endc
