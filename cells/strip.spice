.subckt channel vdd vss iref col ramp az band clk en dec
xcore vdd vss iref col ramp az band vaz vout core
xreference vdd vss vout az ref reference
xlatch vdd vss ref vout clk en dec latch
.ends

.include core.spice
.include reference.spice
.include latch.spice
