.subckt channel vdd vss iref col ramp az clk en dec
xbias vdd vss iref vbn vcn vaz bias
xsink vss col vbn vcn sink
xpre vdd vss vbn vaz col ramp az vout preamp
xlatch vdd vss vaz vout clk en dec latch

* WIRE LOADS
* Long runs between the blocks of one column.
Cw_vbn vbn vss 20f   $ wire-load estimate
Cw_vcn vcn vss 15f   $ wire-load estimate
Cw_vaz vaz vss 15f   $ wire-load estimate
Cw_vout vout vss 10f   $ wire-load estimate
.ends

.include bias.spice
.include sink.spice
.include preamp.spice
.include latch.spice
