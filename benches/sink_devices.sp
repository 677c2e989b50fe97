siecol column sink, device margins (schematic only)

* Reads device operating points by instance name, which extraction renumbers. Run with --schematic.
vdd vdd 0 {vdd}
iref vdd iref 1u
rref vdd iref 100meg
vramp ramp 0 0.9
vaz az 0 {vdd}

xcore vdd 0 iref col ramp az 0 vaz vout core
vcol col 0 1.0

.control
save all @m.xcore.xmb1.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xmb1.msky130_fd_pr__nfet_01v8[vdsat] @m.xcore.xmb2.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xmb2.msky130_fd_pr__nfet_01v8[vdsat]
op
let margin1 = @m.xcore.xmb1.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xmb1.msky130_fd_pr__nfet_01v8[vdsat]
let margin2 = @m.xcore.xmb2.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xmb2.msky130_fd_pr__nfet_01v8[vdsat]
let bottom_margin_mv = 1000*min(margin1, margin2)
let current_ua = -1e6*i(vcol)
print bottom_margin_mv current_ua
.endc
