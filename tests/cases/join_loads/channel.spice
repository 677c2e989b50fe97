* channel, extracted by Magic
.subckt channel vdd vss iref col ramp az band clk en dec
C0 vout vss 7e-15
C1 vout xcore_g2 0.5e-15
C2 ref vdd 4.25e-15
C3 az ref 0.25e-15
C4 az vss 2e-15
C5 vout ref 0.5e-15
.ends channel
