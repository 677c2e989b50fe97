.subckt bias vdd vss iref vbn vcn vaz

* REFERENCE LEG
* The bottom device is a diode from the top of its cascode, so its drain sits where the sink's bottom devices sit.
XMR2 iref vcn ref_mid vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ cascode unit
XMR1 ref_mid iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ unit, 1 uA at Vov 0.19 V (tt)

* VBN FILTER
* With the gates of the sink and the tail (about 3.5 pF) it makes a 1.4 MHz low-pass, which keeps the
* reference diode's noise out of the column. A filter cap of its own would slow start-up.
XRF iref vbn vss sky130_fd_pr__res_high_po w=0.35 l=35   $ about 33 kOhm

* NMOS COPY AND PMOS MIRROR
* The copy has no cascode, so it conducts from the first instant and the generator can't hold at zero current.
XMC1 mirror vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ unit
XMP0 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 1 uA at VSG 1.24 V (tt)
XMP1 vcn mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CASCODE BIAS
XMQ vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ quarter unit, Vth + 2Vov

* AUTO-ZERO LEVEL
* An lvt diode over a poly drop, so the tail keeps that drop at every corner. The diode runs at four
* times the pair's density, which adds a drop that grows with temperature, where the tail needs it.
* The leg carries four units, so that vaz and C_hold charge within 2 us of power-up.
XMP2 vaz mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP3 vaz mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP4 vaz mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP5 vaz mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD vaz vaz vaz_low vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 4 uA on a tenth of one pair device's width
XRZ vaz_low vss vss sky130_fd_pr__res_high_po w=0.35 l=42   $ about 42 kOhm, 0.17 V at 4 uA
XCZ1 vaz vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22   $ vaz filter, 2 pF
XCZ2 vaz vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* WIRE LOADS
Cw_iref iref vss 5f   $ wire-load estimate
Cw_mirror mirror vss 5f   $ wire-load estimate
Cw_vcn vcn vss 10f   $ wire-load estimate
.ends
