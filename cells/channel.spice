.subckt channel vdd vss iref col ramp az band clk en dec
xcore vdd vss iref col ramp az band vaz vout core
xreference vdd vss vout az ref reference
xlatch vdd vss ref vout clk en dec latch
xwires vout vss core_latch_wires
.ends

* WIRE LOADS
* The run of vout from the core to the reference and the latch, which sit side by side.
.subckt core_latch_wires vout vss
Cw_vout vout vss 10f   $ wire-load estimate
.ends

.include core.spice
.include reference.spice
.include latch.spice
