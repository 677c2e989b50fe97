siecol amplifier noise, device by device (schematic only)

* Reads noise contributions by instance name, which extraction renumbers. Run with --schematic.
vdd vdd 0 {vdd}
iref vdd iref 1u
rref vdd iref 100meg noisy=0
vpixel pixel 0 {vdd-0.6}
rpixel pixel col 25k noisy=0
cline col 0 2p
vaz az 0 {vdd}
vramp ramp 0 dc 0.9 ac 1

xcore vdd 0 iref col ramp az 0 vaz vout core
xreference vdd 0 vout az ref reference
xlatch vdd 0 ref vout clk en dec latch
vclk clk 0 0
ven en 0 0
cdec dec 0 5f

.control
* Density of g2 - g1 near 1 MHz against the share of the pair and the mirror in it.
noise v(xcore.g2, xcore.g1) vramp lin 11 0.9e6 1.1e6 1
let pair1 = noise2."onoise_total.m.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt"
let pair2 = noise2."onoise_total.m.xcore.xm2.msky130_fd_pr__nfet_01v8_lvt"
let load1 = noise2."onoise_total.m.xcore.xm3.msky130_fd_pr__pfet_01v8"
let load2 = noise2."onoise_total.m.xcore.xm4.msky130_fd_pr__pfet_01v8"
let amplifier_nv = 1e9*sqrt((pair1^2 + pair2^2 + load1^2 + load2^2)/0.2e6)
let total_nv = 1e9*noise2.onoise_total/sqrt(0.2e6)
print amplifier_nv total_nv
.endc
