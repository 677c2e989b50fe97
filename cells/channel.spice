.subckt channel vdd vss iref col ramp az band clk en dec
xcore vdd vss iref col ramp az band vaz vout core
xreference vdd vss vout az ref reference
xlatch vdd vss ref vout clk en dec latch
xjoins vout ref vss strip_joins
.ends

* WIRE LOADS
* The runs between the leaves, as the strip's extraction less its leaves' own (make join-loads). Each
* leaf's own wiring comes with its layout. az's jumper from the core to the reference adds nothing that
* the difference can resolve (-0.04 fF), so it has no load here.
.subckt strip_joins vout ref vss
Cw_vout vout vss 0.137f   $ vout, core to reference and reference to latch, from the strip's extraction
Cw_ref ref vss 0.045f   $ ref, reference to latch, from the strip's extraction
.ends

.include core.spice
.include reference.spice
.include latch.spice
