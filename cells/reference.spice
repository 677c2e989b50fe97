.subckt reference vdd vss vout az ref

* SWITCH DRIVERS
* The same two inverters as the core's, so that this switch opens with the core's own.
XI1P az_b az vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ minimum, as the core's drivers
XI1N az_b az vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI2P az_d az_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI2N az_d az_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* SAMPLE SWITCH
* Closed with az, so ref holds vout's own level at the end of auto-zero instead of vaz. Two switches in
* series, and while they are open XH pulls the node between them to about a threshold below vdd, above
* ref, so the inner switch sees a negative gate-source voltage and leaks almost nothing into ref whatever
* vout does. A single switch let
* a vout at 0 V pull ref down 2.4 mV over a digital conversion at ff_hot.
XS1 vout az_d tee vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94   $ twice the inner width, so the pair stays near 90 kOhm at ss_cold
XS2 tee az_d ref vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XD ref az_b ref vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ half-size dummy of XS2
XI3P az_e az_d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ az_e rises only once az_d has opened both switches
XI3N az_e az_d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XH vdd az_e tee vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* HOLD
* Returned to vdd, so that the held level follows the supply as vout does through the PMOS mirror. The
* MIM's bottom plate is on vdd, which keeps its substrate capacitance off ref. ref has no DC path, so the
* StrongARM's mean kickback moves it while the clock runs, by the charge over this capacitance.
XCS1 ref vdd sky130_fd_pr__cap_mim_m3_1 w=16.1 l=30   $ 2 pF in two units; 1 pF left 2.6 mV of kickback at the pins at ff_hot
XCS2 ref vdd sky130_fd_pr__cap_mim_m3_1 w=16.1 l=30   $ 16.1 um fits the strip and keeps the 22 x 22 unit's 0.98 pF within 0.2 %
.ends
