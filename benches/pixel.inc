* Testbench pixel: source follower, row select and a column line model.
.subckt pixel vpix fd col
XSF vpix fd sf 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRS sf vpix line_top 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* COLUMN LINE
* Two sections of a 2 pF, 2 kOhm metal line.
cline1 line_top 0 0.5p
rline1 line_top line_mid 1k
cline2 line_mid 0 1p
rline2 line_mid col 1k
cline3 col 0 0.5p
.ends
