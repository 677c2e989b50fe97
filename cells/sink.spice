.subckt sink vss col vbn vcn

* BOTTOM UNITS
XMB1 mid vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ unit, 1 uA at Vov 0.19 V (tt)
XMB2 mid vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CASCODE UNITS
XMC1 col vcn mid vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ cascode unit, twice the bottom's W/L for drain margin
XMC2 col vcn mid vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

Cw_mid mid vss 3f   $ wire-load estimate
.ends
