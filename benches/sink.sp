sink test
.include ../cells/sink.spice
xs 0 col vbn vcn sink
vbn vbn 0 0.6
vcn vcn 0 0.9
vcol col 0 1
.dc vcol 0 {vdd} 0.01
.control
run
meas dc i1 find i(vcol) at=1.0
print i1
.endc
