.subckt latch vdd vss inp inn clk en dec

* INPUT SECTIONS
* inn comes from the preamplifier output (about 350 kOhm and 50 fF), so inp first passes a copy of that
* source and then a section equal to that of inn. Both gates then see the same source from the first
* 100 ps of an evaluation to the next edge, which a single section of equal time constant could not give
* (it left up to 1.4 mV of kickback residue on the gates at ss_cold). inp is the held reference, which
* carries no current, so the caps of its sections return to vdd and move with the supply as it does.
XRC1 inp rc1 vss sky130_fd_pr__res_high_po w=0.35 l=24.47   $ 354 kOhm, the preamplifier's output resistance, as 14 segments across the strip
XRC2 rc1 rc2 vss sky130_fd_pr__res_high_po w=0.35 l=24.47   $ 346.3 kOhm in all at tt against 345.9 for one l=355 body, whose end resistance the segments repeat
XRC3 rc2 rc3 vss sky130_fd_pr__res_high_po w=0.35 l=24.47
XRC4 rc3 rc4 vss sky130_fd_pr__res_high_po w=0.35 l=24.47
XRC5 rc4 rc5 vss sky130_fd_pr__res_high_po w=0.35 l=24.47
XRC6 rc5 rc6 vss sky130_fd_pr__res_high_po w=0.35 l=24.47
XRC7 rc6 rc7 vss sky130_fd_pr__res_high_po w=0.35 l=24.47
XRC8 rc7 rc8 vss sky130_fd_pr__res_high_po w=0.35 l=24.47
XRC9 rc8 rc9 vss sky130_fd_pr__res_high_po w=0.35 l=24.47
XRC10 rc9 rc10 vss sky130_fd_pr__res_high_po w=0.35 l=24.47
XRC11 rc10 rc11 vss sky130_fd_pr__res_high_po w=0.35 l=24.47
XRC12 rc11 rc12 vss sky130_fd_pr__res_high_po w=0.35 l=24.47
XRC13 rc12 rc13 vss sky130_fd_pr__res_high_po w=0.35 l=24.47
XRC14 rc13 copy vss sky130_fd_pr__res_high_po w=0.35 l=24.47
XCC copy vdd sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85   $ 50 fF, its output node
XRP1 copy rp vss sky130_fd_pr__res_high_po w=0.35 l=24.47   $ 51 kOhm as two segments, as XRN
XRP2 rp gate_p vss sky130_fd_pr__res_high_po w=0.35 l=24.47
XCP gate_p vdd sky130_fd_pr__cap_mim_m3_1 w=4.5 l=8   $ 76 fF, as XCN
XRN1 inn rn vss sky130_fd_pr__res_high_po w=0.35 l=24.47   $ 51 kOhm, the most the 30 ns lag allows, holds vout's own 50 fF off the gate for 1.5 ns
XRN2 rn gate_n vss sky130_fd_pr__res_high_po w=0.35 l=24.47   $ two segments give 49.5 kOhm at tt against 49.5 for one l=50
XCN gate_n vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=8   $ 76 fF for kT/C, adds (350 + 51) kOhm x 76 fF = 30 ns of lag; 4.5 x 8 um keeps the 6 x 6 um value within 0.3 % and fits two side by side

* CLOCK AND ENABLE BUFFERS
XMC1N clk_b clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ minimum, toggles even with en low
XMC1P clk_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMC2N clk_d clk_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ minimum, drives two switch gates
XMC2P clk_d clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XME1N en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ minimum
XME1P en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ENABLE LATCH
* Transparent while clk is low. Its input switch opens on clk_b and clk_d, one and two stages after clk,
* so clk_b has already forced clk_en low when a new en comes through.
XMTIN en_b clk_b en_store vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ minimum switch
XMTIP en_b clk_d en_store vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XML1N en_held en_store vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ minimum
XML1P en_held en_store vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XML2N en_held_b en_held vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ minimum
XML2P en_held_b en_held vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMTFN en_held_b clk_d en_store vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ minimum feedback switch
XMTFP en_held_b clk_b en_store vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* GATED CLOCK
* clk_en = clk and en_held, a NOR of the inverted pair. With en low it stays low, so only clk_b and clk_d toggle.
XMG1N clk_en clk_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ minimum
XMG2N clk_en en_held_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMG1P nor_mid clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ two in series, one inverter load
XMG2P clk_en en_held_b nor_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMB1N clk_en_b clk_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ minimum
XMB1P clk_en_b clk_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMB2N clk_sa clk_en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 0.08 to 0.16 ns edges with both compensation devices on clk_sa
XMB2P clk_sa clk_en_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* STRONGARM
XMIP drain_p gate_p tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ 4 um2 for 4 mV of pair mismatch; gm/ID 24 at VGS 0.55 V (ss_cold) and 9.5 at 0.7 V (tt), L 0.5
XMIN drain_n gate_n tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMT tail clk_sa vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ switch, the pair sets the current
XMXP out_p out_n drain_p vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ L 0.3 halves the short-channel mismatch, of which 0.07 reaches the input
XMXN out_n out_p drain_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMYP out_p out_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ minimum length, turns on late so its mismatch hardly counts
XMYN out_n out_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRP out_p clk_sa vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ minimum, precharges in well under 10 ns
XMRN out_n clk_sa vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMRDP drain_p clk_sa vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMRDN drain_n clk_sa vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* KICKBACK COMPENSATION
* Each gate also carries an lvt device with drain and source on clk_sa. Its channel empties as clk_sa
* rises, while the input device's channel fills, so most of the common-mode kickback cancels at every
* corner and input level. W/L 1.7/2.5 holds about the pair's channel charge with a fifth of its overlap.
XMKP clk_sa gate_p clk_sa vss sky130_fd_pr__nfet_01v8_lvt w=1.7 l=2.5 ad=0.49 as=0.49 pd=3.98 ps=3.98   $ sized for the least pin residue at the vaz of each corner
XMKN clk_sa gate_n clk_sa vss sky130_fd_pr__nfet_01v8_lvt w=1.7 l=2.5 ad=0.49 as=0.49 pd=3.98 ps=3.98

* SR LATCH
* out_p and out_n drive the bottom device of each stack, so their load does not depend on the stored
* state, and only minimum devices, so a gate that switches adds little Miller load. Otherwise the latch
* leans toward its last decision (6 mV of hysteresis at the pins with the stack reversed, 1.6 mV at ff_hot
* with 0.84 um inputs).
XMSA1 q q_b stack_p vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ feedback side, off the StrongARM load
XMSA2 stack_p out_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ minimum load on out_p
XMSA3 q out_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSA4 q q_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMSB1 q_b q stack_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMSB2 stack_n out_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSB3 q_b out_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSB4 q_b q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* OUTPUT
XMON dec q_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ drives a few fF of logic input
XMOP dec q_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
.ends
