siecol preamplifier, tail margin and current (schematic only)

* Reads device operating points by instance name, which extraction renumbers. Run with --schematic.
.include pixel.inc

vdd vdd 0 {vdd}
iref vdd iref 1u
rref vdd iref 100meg
vfd fd 0 {vdd-0.1}
xpixel vdd fd col pixel
vaz az 0 {vdd}
vramp ramp 0 0.9

xcore vdd 0 iref col ramp az 0 vaz vout core
xreference vdd 0 vout az ref reference
xlatch vdd 0 ref vout clk en dec latch
vclk clk 0 0
ven en 0 0
cdec dec 0 5f

.control
save all @m.xcore.xmt1.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xmt1.msky130_fd_pr__nfet_01v8[vdsat] @m.xcore.xmt1.msky130_fd_pr__nfet_01v8[id]
op
let tail_margin_mv = 1000*(@m.xcore.xmt1.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xmt1.msky130_fd_pr__nfet_01v8[vdsat])
* The tail is twenty equal units in parallel.
let tail_current_ua = 20e6*@m.xcore.xmt1.msky130_fd_pr__nfet_01v8[id]
let vaz_v = v(vaz)
print tail_margin_mv tail_current_ua vaz_v
.endc
