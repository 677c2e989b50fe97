.subckt pair vdd vss ramp clk az band en iref_left col_left dec_left iref_right col_right dec_right
xleft vdd vss iref_left col_left ramp az band clk en dec_left channel
xright vdd vss iref_right col_right ramp az band clk en dec_right channel
.ends

.include strip.spice
