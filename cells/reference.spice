.subckt reference vdd vss vout az ref

* SWITCH DRIVERS
* The same two inverters as the core's, so that this switch opens with the core's own.
XI1P az_b az vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ minimum, as the core's drivers
XI1N az_b az vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI2P az_d az_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI2N az_d az_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* SAMPLE SWITCH
* Closed with az, so ref holds vout's own level at the end of auto-zero instead of vaz.
XS vout az_d ref vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ about 60 kOhm at ss_cold, 120 ns on the hold against 1.28 us of auto-zero
XD ref az_b ref vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ half-size dummy

* HOLD
* Returned to vdd, so that the held level follows the supply as vout does through the PMOS mirror. The
* MIM's bottom plate is on vdd, which keeps its substrate capacitance off ref. ref has no DC path, so the
* StrongARM's mean kickback moves it while the clock runs, by the charge over this capacitance.
XCS1 ref vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22   $ 2 pF in two units; 1 pF left 2.6 mV of kickback at the pins at ff_hot
XCS2 ref vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* WIRE LOADS
Cw_az_b az_b vss 0.5f   $ wire-load estimate
Cw_az_d az_d vss 0.5f   $ wire-load estimate
Cw_ref ref vss 2f   $ wire-load estimate
.ends
