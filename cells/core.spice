.subckt core vdd vss iref col ramp az band vaz vout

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
XMC0 pgate vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ unit
XMP0 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 1 uA at VSG 1.24 V (tt)
XMP1 vcn pgate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CASCODE BIAS
XMQ vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ quarter unit, Vth + 2Vov

* AUTO-ZERO LEVEL
* An lvt diode over a poly drop, so the tail keeps that drop at every corner. The diode runs at four
* times the pair's density, which adds a drop that grows with temperature, where the tail needs it.
* The leg carries four units, so that vaz and C_hold charge within 2 us of power-up.
XMP2 vaz pgate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP3 vaz pgate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP4 vaz pgate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP5 vaz pgate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD vaz vaz vaz_low vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 4 uA on a tenth of one pair device's width
XRZ vaz_low vss vss sky130_fd_pr__res_high_po w=0.35 l=42   $ about 42 kOhm, 0.17 V at 4 uA
XCZ1 vaz vss sky130_fd_pr__cap_mim_m3_1 w=15 l=16   $ vaz filter, 2 pF in the strip's half units
XCZ2 vaz vss sky130_fd_pr__cap_mim_m3_1 w=15 l=16
XCZ3 vaz vss sky130_fd_pr__cap_mim_m3_1 w=15 l=16
XCZ4 vaz vss sky130_fd_pr__cap_mim_m3_1 w=15 l=16

* SINK BOTTOM UNITS
XMB1 mid vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ unit, 1 uA at Vov 0.19 V (tt)
XMB2 mid vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SINK CASCODES
XMS1 col vcn mid vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ twice the bottom unit's W/L for drain margin
XMS2 col vcn mid vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INPUT COUPLING
* Column and ramp are summed on g2, so every decision happens at the auto-zero common mode. The units are
* 15 um across, the most that a 20 um strip holds once its shield rails and col's 1.5 um from each edge
* are kept, and 16 um along it. C_pix and C_ramp alternate in ABBA order along the column, so that a
* gradient along it cancels in their ratio.
XCP1 g2 col sky130_fd_pr__cap_mim_m3_1 w=15 l=16   $ C_pix, 6 x 0.49 pF units (2.95 pF), sized for the noise row
XCR1 g2 ramp sky130_fd_pr__cap_mim_m3_1 w=15 l=16   $ C_ramp, equal to C_pix for unity trip gain
XCR2 g2 ramp sky130_fd_pr__cap_mim_m3_1 w=15 l=16
XCP2 g2 col sky130_fd_pr__cap_mim_m3_1 w=15 l=16
XCP3 g2 col sky130_fd_pr__cap_mim_m3_1 w=15 l=16
XCR3 g2 ramp sky130_fd_pr__cap_mim_m3_1 w=15 l=16
XCR4 g2 ramp sky130_fd_pr__cap_mim_m3_1 w=15 l=16
XCP4 g2 col sky130_fd_pr__cap_mim_m3_1 w=15 l=16
XCP5 g2 col sky130_fd_pr__cap_mim_m3_1 w=15 l=16
XCR5 g2 ramp sky130_fd_pr__cap_mim_m3_1 w=15 l=16
XCR6 g2 ramp sky130_fd_pr__cap_mim_m3_1 w=15 l=16
XCP6 g2 col sky130_fd_pr__cap_mim_m3_1 w=15 l=16
XCH1 g1 vss sky130_fd_pr__cap_mim_m3_1 w=15 l=16   $ C_hold, 12 units (5.90 pF), matches g2
XCH2 g1 vss sky130_fd_pr__cap_mim_m3_1 w=15 l=16
XCH3 g1 vss sky130_fd_pr__cap_mim_m3_1 w=15 l=16
XCH4 g1 vss sky130_fd_pr__cap_mim_m3_1 w=15 l=16
XCH5 g1 vss sky130_fd_pr__cap_mim_m3_1 w=15 l=16
XCH6 g1 vss sky130_fd_pr__cap_mim_m3_1 w=15 l=16
XCH7 g1 vss sky130_fd_pr__cap_mim_m3_1 w=15 l=16
XCH8 g1 vss sky130_fd_pr__cap_mim_m3_1 w=15 l=16
XCH9 g1 vss sky130_fd_pr__cap_mim_m3_1 w=15 l=16
XCH10 g1 vss sky130_fd_pr__cap_mim_m3_1 w=15 l=16
XCH11 g1 vss sky130_fd_pr__cap_mim_m3_1 w=15 l=16
XCH12 g1 vss sky130_fd_pr__cap_mim_m3_1 w=15 l=16

* INPUT PAIR
XM1 load g1 tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ 10 uA, gm/ID 21 at L 0.5 (tt)
XM2 vout g2 tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* MIRROR LOAD
XM3 load load vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58   $ gm/ID 16 at L 0.5, ss_cold: VSG 1.14 V leaves the pair its drain room
XM4 vout load vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58

* TAIL
XMT1 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 20 sink units, 20 uA
XMT2 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT3 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT4 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT5 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT6 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT7 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT8 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT9 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT10 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT11 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT12 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT13 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT14 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT15 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT16 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT17 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT18 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT19 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT20 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* AUTO-ZERO SWITCHES
* NMOS only, held at 0 V while open, so a vout pinned at VDD leaks little into g2.
XS2 vout az_on g2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ Ron 25 kOhm at ss_cold, where vaz leaves it 0.8 V of gate drive
XS1 vaz az_on g1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD2 g2 az_off g2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ half-size dummy
XD1 g1 az_off g1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SWITCH DRIVERS
XI1P az_off az vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI1N az_off az vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI2P az_on az_off vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI2N az_on az_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* BAND LIMIT
* In digital CDS the load sets the preamplifier's pole and with it the compare-mode noise, which goes as
* kT over the gain times the load. The switch grounds the bottom plate, where it has the full supply as
* gate drive at every vout level. With the switch open, vout still sees the bottom plate's own 22 fF through
* the load, which slows the analog mode's output. Most of it is the metal2 lanes that pass under the plate
* to the strip's top edge.
XCL vout load_bottom sky130_fd_pr__cap_mim_m3_1 w=15 l=19.3   $ 0.6 pF, five times vout's own, pole near 1.1 MHz; 15 um across to fit the strip
XSL load_bottom band_on vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ Ron about 1.5 kOhm, far below the 40 kOhm at which it would undo the load

* BAND DRIVERS
XI3P band_off band vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI3N band_off band vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI4P band_on band_off vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI4N band_on band_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends
