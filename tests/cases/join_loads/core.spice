* core, extracted by Magic
.subckt core vdd vss iref col ramp az band vaz vout
X0 vout g2 tail vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=2 l=0.5
C0 vout vss 2.5e-15
C1 vout g2 0.5f
C2 az vss 1e-15
.ends core
