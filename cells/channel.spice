.subckt channel vdd vss iref col ramp az band clk en dec
xcore vdd vss iref col ramp az band vaz vout core
xlatch vdd vss vaz vout clk en dec latch
xwires vaz vout vss core_latch_wires
.ends

* WIRE LOADS
* Runs between the core and the latch.
.subckt core_latch_wires vaz vout vss
Cw_vaz vaz vss 15f   $ wire-load estimate
Cw_vout vout vss 10f   $ wire-load estimate
.ends

.include core.spice
.include latch.spice
