* latch, extracted by Magic
.subckt latch vdd vss inp inn clk en dec
C0 inn vss 2e-15
C1 inp vss 1.5e-15
C2 inn inn 9e-15
.ends latch
