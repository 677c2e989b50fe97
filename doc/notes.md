# Design notes

Each entry is a failure met while building the first cut: what was seen, the cause, and the fix. Figures
come from schematic runs of the named bench through `signoff sim` unless the entry says otherwise.

## Preamplifier gain of 20 at ss_cold
- Seen: preamp bench at ss_cold, gain 20 against 56 at tt, with a W/L 20/1 PMOS mirror.
- Cause: the mirror diode needed VSG = 1.25 V at 1.62 V and -20 C, which left the pair's diode-side
  device about 0.1 V of drain voltage, at the edge of triode.
- Fix: the mirror runs in weak inversion (W/L 15/0.5, gm/ID 16, VSG 1.14 V at ss_cold) and the vaz drop
  was trimmed. Gain is now 49 to 54 at the three corners.

## Tail current 21% high with one wide device
- Seen: a single W/L 40/8 tail carried 24.2 uA against 20 uA planned at tt.
- Cause: the wide device's threshold sits about 15 mV below that of the W = 2 um unit that sets vbn.
- Fix: the tail is twenty unit instances in parallel. It carries 20.3 uA at tt.

## Sink bottom devices 17 mV from saturation
- Seen: sink bench at tt, Vds - Vdsat of 17 mV on the bottom devices, -5 mV at ff_hot, with cascodes
  equal to the bottom unit.
- Cause: with a quarter-size diode the bottom device's drain sits near its overdrive, less the
  cascode's body effect.
- Fix: the cascode units (sink and reference leg) have twice the unit's W/L (2/4 against 2/8). The
  margin is now 37 to 70 mV.

## Auto-zero switches of 300 kOhm at ss_cold
- Seen: operating point at ss_cold, 270 and 350 kOhm on the two switches (W = 0.84 um).
- Cause: with vaz near 0.9 V at 1.62 V, the lvt switch had about 40 mV of overdrive.
- Fix: switches of W = 2 um, and vaz lowered by a shorter res_high_po over a diode at four times the
  pair's density. They are now 25 to 30 kOhm at ss_cold.

## Noise of 261 uV at ff_hot
- Seen: noise bench at ff_hot, 261 uV with C_pix and C_ramp of 2 pF and C_hold of 4 pF.
- Cause: the auto-zero sample of the amplifier's own noise, which goes as kT over the sampling caps.
- Fix: C_pix and C_ramp of 3 pF and C_hold of 6 pF.

## First conversion with no decision after power-up
- Seen: channel bench at tt, the first conversion (at 4.4 us) locked no decision. vaz was at 0.32 V
  when auto-zero ended and still rising.
- Cause: the vaz leg charged its filter and C_hold (8 pF) at 1 uA.
- Fix: the vaz leg carries four units, and seq holds az on through reset and between conversions.

## First conversion 2.9 mV late at ss_cold
- Seen: channel bench at ss_cold, trip error 2.95 mV on the first conversion (started 4.4 us after
  power-up), under 0.1 mV on the others.
- Cause: vbn was still settling. The 1 uA reference charged about 3.3 pF of sink and tail gates and a
  2 pF filter cap, and the column moved with the sink current through the conversion.
- Fix: the vbn filter cap was removed (the gates and the 33 kOhm resistor still make a 1.4 MHz
  low-pass), which cut start-up from 7 us to 4.5 us at ss_cold, and the bench now releases reset at
  8 us, after the start-up time.

## Latch (first cut)
- A single input RC of equal time constant left up to 1.4 mV of kickback residue on the StrongARM's
  gates at ss_cold. The vaz side now passes a copy of the preamplifier's output section first, and
  an lvt device per gate cancels most of the common-mode kickback.
- With the SR latch's stacks in the other order the latch favoured its last decision (6 mV of
  hysteresis at the pins). The StrongARM outputs now drive the bottom device of each stack, through
  minimum devices.
- The latch alone, measured in scratch decks: offset sigma 4.4 mV over 12 seeds at tt (about 0.2 mV at
  the channel input), 12.6 uW at tt with en high, 1.3 uW with en low because the clock buffers still
  toggle. Its pin kickback misses the 0.1 mV input aim in one case, 2.3 mV at the pins (0.12 mV at the
  input) with both inputs at 0.55 V at ss_cold, below the vaz that corner gives (0.86 V).
- The same scratch runs, at ngspice's default tolerances, found a wrong overdrive decision at ss_cold
  with a 2 ns maximum step. With the configuration's reltol of 1e-4 the overdrive bench gives the same
  figures at 2 ns and 0.5 ns at the three corners (1.27 to 1.31 ns at ss_cold, no wrong decision), so
  the benches keep 2 ns.

## Sequencer (first cut)
- d_cosim holds seq's outputs at 0 until the first falling clock edge after time zero, so az read
  0 V at the start of a run. Every bench holds rst_n low across at least one falling clock edge.

## Benches
- The channel bench's 200 mV window ended 12 mV past the nominal swing, and at ff_hot the column
  swing was 215 mV, so that conversion locked nothing. The window now also runs 15 % of the signal
  past the ideal.
- The count of locked decisions came from a mean over the samples and was not an exact integer, so a
  single lock read as an error. It is rounded.
- The preamplifier's gain from v(g1 - g2) with the loop closed and the test signal on the ramp was
  ill-conditioned (g1 moves as much as the tiny differential). The preamp bench now opens az and reads
  the gain between two settled input levels in a transient.
- The compare-mode noise term first took the whole density of vout - g1 at 1 MHz, which at ss_cold
  held the on switch's own noise (25 kOhm). It now sums the pair's and the mirror's contributions.
  The testbench's resistors are noiseless, and in the noise bench the pixel is its output resistance,
  so only the channel's devices count.

## Benches on the extracted core
- The compare-mode noise term summed the pair's and the mirror's contributions by instance name, which
  extraction renumbers. Read from the nodes instead, as the density of g2 - g1 near 1 MHz, it gave 220 uV
  in all at tt against 203 uV. Cause: the bias line's noise on vaz (XMC0, XMP0, XMR1, 10 nV/rtHz) moves g1,
  and at 1 MHz the loop gain is only about 17, so part of it stays in g2 - g1. In compare mode g1 is held
  and that noise never reaches the amplifier. Fix: the noise bench grounds the vaz pin through 1 F for
  that analysis and divides by the tracking g2/g1 = T/(1 + T) read in the same bench. The old sum had
  carried that factor (0.95 at tt), so the amplifier now reads about 6 % higher: 212, 183, 246 uV on
  the schematic, 206, 177, 240 uV with the extracted core.
- Start-up read from the column current first gave 40 us. Cause: with trapezoidal steps the capacitive
  share of the current at the col pin rang between 2.00 and 2.04 uA at every step. Fix: the start-up
  bench integrates with Gear; 4.4 us at tt, as the device currents gave before.
- The first overdrive run with the latch inputs 100 mV below vaz made two wrong decisions at ss_cold
  and one at tt. Cause: the bench's inputs had not settled. The latch's inputs settle with about 70 ns
  (the 76 fF sections plus the input and compensation gates), and 150 ns after a 79 mV step 2 to 6 mV
  of it were left against the 7.2 mV overdrive. Fix: each timed level now gets 500 ns; no wrong decision
  at any corner, 1.38 to 1.45 ns at ss_cold.

## Drawn core
- The first assembly of the three parts failed LVS with a device that reaches its net only through the
  substrate. Cause: the vss riser on the right had no via1 at its foot, so the array and the pair met
  the labelled vss strip only through the substrate, which Magic's extraction takes as a connection.
  Fix: the via.
- The first ramp strap drawn for the planted layout fault, a 42 by 80 um metal5 plate over the hold
  array, gave 178 fF to g1 in `signoff extract`, far more than a slip needs. The fault is now a 10 um
  strap over the g1 bridges between the hold rows: 49 fF.

## Sequencer bench and flow
- Seen: logic bench, a pixel that crosses at the last decision of the ramp locked nothing, where the
  bench's reference model expected a trip.
- Cause: seq compared count < RAMP_END, so the edge that ends the ramp did not read R(LAST - 1), the
  last decision made on the ramp.
- Fix: the lock accepts count <= RAMP_END. The channel benches were run again with the fixed RTL.
- Seen: flow script, OpenSTA crashed in sta::max_fanout_violation_count on the final database.
- Fix: the count is left out. sky130hd's Liberty sets no fanout limit, so it could find nothing.

## Model
- Seen: model bench at tt, first cut with the preamplifier as one pole of 25.4 ns (its step response):
  the model locked one ramp step (0.25 mV) before the transistor conversion, -0.18 against 0.07 mV.
- Cause: as vout comes down from its high clamp at the conversion's rate, the transistor output runs
  5 to 6 mV above a single pole driven by the measured g2 - g1, which is about 0.2 mV at the ramp. The
  step response overshoots by 5 % near 120 ns, so a second linear pole does not explain it, and once the
  ramp stops the output returns to the static relation within 0.5 mV in about 400 ns (scratch decks
  built from the model bench's own runs at tt).
- Fix: the bench runs that approach as a block (core, latch load and pixel, no sequencer), and the model
  carries the mean excess at the decision instants near the threshold as recovery_mv (4.8 to 6.0 mV).
  The model now locks on the transistors' step at tt and one step later at ss_cold and ff_hot. Between
  steps its threshold is within 0.04 mV of the interval that the transistor trip leaves there. With
  the clock running in the approach run the excess moves by about the kickback residue, which the model
  already carries, so the run keeps the clock stopped.
- Seen: the model's trip error against signal at ss_cold rose to 2.5 mV at a 200 mV swing, where the
  channel bench's 200 mV conversion gives -0.20 mV.
- Cause: the two attenuations came from steps with vout in different states. The ramp step drove vout
  from balance to its clamp, and M2's gate-drain charge took 1.4 % off the ramp's attenuation.
- Fix: a divider run with vout held by the testbench. The two attenuations now agree within 0.03 %
  (0.49493 and 0.49485 at tt).
- Seen: fault short_load_model, the model bench stopped with an error at tt and ss_cold, because the
  transistor conversion locked no single decision at a gain of about 10, so model_gain had no value there.
- Fix: the bench prints its fitted figures and leaves out only the agreement when either conversion does
  not lock exactly one decision. Its row then fails as not measured.
- Seen: the same fault at ff_hot, the approach run never came within 15 mV of vaz, since the ramp
  climbed from 16 mV below the auto-zero level and the weak preamplifier's threshold lay 25 mV above it.
- Fix: the approach's step lands 16 mV below the threshold that the preamplifier run predicts. The
  faulted model bench now prints a gain of 7.4 to 12.7 (`signoff sim` at ss_cold and ff_hot on a patched
  copy, and at tt 10.0), and the normal figures are unchanged to 0.01 mV of recovery.

## Digital CDS mode
Figures from `signoff sim` on the extracted core with the latch's schematic unless the entry says otherwise.

- Seen: noise bench, first cut of the flicker term, which integrated the amplifier's density to 10 MHz:
  165 uV of flicker at ss_cold against 21 to 31 uV at the other corners.
- Cause: above 1 MHz the loop's tracking T/(1 + T) falls (0.82 at 1 MHz at ss_cold), and the density of
  g2 - g1 divided by it held more than the amplifier. Its excess over the white density was counted as
  flicker over several MHz.
- Fix: the flicker sweep stops at 1 MHz, where the white density is read. The term is now 27.6, 20.8 and
  30.9 uV at tt, ss_cold and ff_hot, as R9 of the review estimated (26 to 36 uV).

- Seen: logic flow, first cut of the column's digital part, 0.29 ns of setup slack at the slow corner.
- Cause: the counter's up and down strobes each carried the lock, which depends on dec, so synthesis let
  the late dec steer the adder's direction.
- Fix: seq hands the counter one step strobe that depends on dec and a direction that comes from
  registers only, and start reaches the counter only through clear. Setup slack is 0.74 ns.

- Seen: logic flow, 193 uW for the column's digital part at the typical Liberty with the activity of a
  digital and an analog conversion, of which 85 uW in the clock tree.
- Cause: the stock clock tree synthesis put five clkbuf_16 on 47 flops.
- Fix: CTS_BUF_LIST limits the tree to clkbuf_2 and clkbuf_4. The tree now takes 51 uW and the part
  159 uW. Most of what remains is the flops' own clock power (98 uW), which only clock gating of the
  counter and its output register would cut. That is left for later work.

- Seen: offset_dcds, all 30 samples at tt read exactly 0 with fine ramps of 0.025 mV per clock, and
  signoff reported the row as not measured, since nothing varied between samples.
- Cause: the residual of a dark digital conversion is a few uV, far below one fine step.
- Fix: each crossing is placed within its clock by interpolating the StrongARM's gate difference between
  the last decision that read not crossed and the first that read crossed. The ramp step's own result is
  printed beside it as dcds_decided_mv (-0.025 to 0 mV).

- Seen: channel_dcds, the -2 mV conversion moves the column by only 0.91 mV (tt), 0.54 mV (ss_cold) and
  1.2 mV (ff_hot).
- Cause: the testbench pixel's source follower, driven 2.9 mV above its reset level, is near the top of
  its range. The analog channel bench has the same pixel and the same behaviour.
- Fix: none needed. Both benches judge the code or trip against the column's own swing.

- Seen: model_dcds at ss_cold and ff_hot, the model's code is one step above the transistors' (30
  against 29, 57 against 56), so the agreement is 0.25 mV against the 0.5 mV row.
- Cause: the analog model's own threshold error (0.22 to 0.25 mV at those corners) moves both of its
  thresholds together, and that decides on which side of a ramp step each lands.
- Fix: none. The row is met, and the remainder is the analog model's, which model_trip bounds.

- Seen: CI on a clean clone of 6d0170f took 32.1 min on 8 cores, of which the faults check took 955 s.
- Cause: ramp_beside_g1 named the trip row of every corner, so its planted copy ran the channel at all
  three corners with one worker, two waves of 5 to 11 min, although the typical conversion already
  failed (3.5 mV at 200 mV, one conversion in error).
- Fix: the fault names trip_tt, the typical row with the 1 mV bar, which it fails on its one run.

## Low-noise digital CDS
Figures from `signoff sim` on the extracted core with the latch's schematic unless the entry says otherwise.
The load is XCL (0.6 pF) on vout, with its bottom plate grounded by XSL when band is high. The column
logic raises band at the start edge of a digital conversion, while az is still high, and lowers it at the
start edge of an analog one. XSL moves only at those edges, with the auto-zero loop closed, so its charge
goes into the loop and has 64 clocks to settle before az opens. Its Ron, about 1.5 kOhm from the gm/ID
tables at VGS = VDD, is far below the 40 kOhm (vout's resistance times its own capacitance over the load)
at which it would start to undo the load, and the measured time constants (table below) follow the load
at every corner.

- Seen: noise bench, first cut with a transmission gate between vout and the load's top plate: the
  output's time constant with the load in was 123 ns at tt but 40 ns at ss_cold (schematic).
- Cause: vout sits at vaz, 0.85 V at ss_cold. There the lvt NMOS has 0.77 V of gate drive less the body
  effect of its 0.85 V source, and the PMOS is below threshold, so the gate barely conducted.
- Fix: the switch grounds the load's bottom plate instead, with the full supply as gate drive at every
  vout level. The time constant is now 142, 146 and 137 ns at tt, ss_cold and ff_hot (extracted core).

- Seen: noise bench, analog terms after the load was drawn: the output's time constant with the load out
  rose from 23.8 to 26.0 ns at tt (24.1 to 26.4 ns at ff_hot), and the analog noise fell from 208.2 to
  205.1 uV at tt. On the schematic the change is 18.3 to 18.5 ns. The channel bench at tt gives trip
  errors of 0.158, 0.024 and 0.253 mV (-2 mV, dark, 200 mV) against -0.091, 0.024 and 0.004 mV from the
  same bench on commit 83bf188, so the -2 mV and 200 mV conversions lock one ramp step later. At ss_cold
  all three lock one step later (0.036, 0.016, 0.051 mV against -0.214, -0.235, -0.199 mV on 83bf188),
  and at ff_hot none moves (0.301, 0.302, 0.502 mV).
- Cause: with the switch open, the bottom plate's own 9.4 fF to the substrate (8.4 fF of it the metal3
  plate) stays on vout in series with the load. That plate, and not the switch, sets the cost. The extra
  2.2 ns of lag moves the threshold by about 13 uV of g2 - g1 (27 uV at the input), and in the earlier
  run those two locking edges had come less than that past it (g2 - g1 of -67 and -62 uV at the edge,
  where the dark conversion locked at -7 uV).
- Fix: none yet. trip_tt and trip stay met at the three corners, but the analog trip does move, against
  the aim of this mode. A metal4 and metal5 load (cap_mim_m3_2) has about a quarter less plate capacitance
  to the substrate, a 0.3 pF load would halve it and still leave dcds_noise near 135 uV at ff_hot, and a
  native NMOS on the top plate would leave the bottom plate on vss. None of these was tried.

- Seen: first layout of the band limit, fault ramp_beside_g1 no longer applied to layout/core.tcl.
- Cause: the band limit's wires went in just before the PORTS section, which is the context of that patch.
- Fix: they stand before the LEFT EDGE section. Every patch in tests/faults applies.

- Seen: a new test found benches/startup.sp still instantiating the core without the band pin.
- Cause: its core runs from vdd_core, so the search for the others' instance line missed it.
- Fix: band tied to 0 there. tests/test_band.py checks every core and channel instance against the
  subcircuits' ports.

- Seen: azloop with the load in, 69 deg of phase margin at ss_cold against 93 deg at tt and ff_hot.
- Cause: at ss_cold the auto-zero switch has 25 to 30 kOhm, and its pole with g2's 6 pF comes near the
  crossover once the load has slowed vout.
- Fix: none needed. The margin stays above the 60 deg that az_phase_margin asks, now held by the project's
  row az_band_phase_margin.

- Seen: noise bench, the band-in transient printed ramp_before and its siblings a second time, as ranges.
- Cause: both transients used the same measure names.
- Fix: the band-in measures carry the prefix band_.

| figure | tt | ss_cold | ff_hot | bench, source |
|---|---|---|---|---|
| output time constant, band in (out) | 142 (26.0) ns | 146 (25.2) ns | 137 (26.4) ns | noise, extracted core |
| dcds_uv (compare, column, latch terms) | 91.5 (71.7, 47.1, 15.2) uV | 87.5 (71.2, 43.1, 17.0) uV | 106.7 (87.4, 49.4, 18.6) uV | noise, extracted core |
| same with the switch held open (fault bandlimit_open) | 183.2 uV | 182.2 uV | 213.2 uV | noise, extracted core, patched copy |
| analog noise, input_uv | 205.1 uV | 174.6 uV | 238.6 uV | noise, extracted core |
| auto-zero phase margin, band in (out) | 93.1 (94.3) deg | 70.1 (89.3) deg | 93.4 (94.0) deg | azloop, schematic |
| auto-zero phase margin, band in (out) | 92.8 (93.9) deg | 69.1 (87.4) deg | 93.1 (93.6) deg | azloop, extracted core |
| 0.5 mV overdrive, band in, edge to settled output | 0.90 to 0.93 ns | 1.30 to 1.35 ns | 0.73 to 0.77 ns | overdrive_quiet, extracted core |
| wrong decisions, band in | 0 | 0 | 0 | overdrive_quiet, extracted core |
| dcds conversions in error (-2, 0, 50, 200 mV) | 0 | 0 | 0 | channel_dcds, extracted core |
| dcds code error (-2, 0, 50, 200 mV) | -0.094, -0.003, -0.140, -0.027 mV | -0.211, -0.002, -0.271, 0.029 mV | 0.022, -0.003, -0.010, 0.191 mV | channel_dcds, extracted core |
| dcds residual offset, 30 samples, mean -/+ 3 sigma | -0.0003, 0.0034 mV | -0.0014, 0.0032 mV | -0.0003, 0.0034 mV | offset_dcds, extracted core |
| analog trip error (-2 mV, dark, 200 mV), band out | 0.158, 0.024, 0.253 mV | 0.036, 0.016, 0.051 mV | 0.301, 0.302, 0.502 mV | channel, extracted core |
| column's digital part: violations, setup and hold slack | 0, 0.651 ns, 0.184 ns | | | flow (OpenROAD), the same as on commit 83bf188 but for 0.001 ns of hold |
| model against transistors, digital CDS (codes) | 0.25 mV (45, 44) | 0 mV (30, 30) | 0.25 mV (57, 56) | model_dcds, extracted core; the model has no band limit |
| column logic, failed checks, unknown outputs | 0, 0 | | | logic (Icarus), band checked |
| core area, wiring | 25,519 um2, 1,112 fF | | | `signoff run signoff/core.toml`: DRC, LVS, sink_flat pass |

- Seen: CI on a clean clone of df30211, dcds_offset failed at ff_hot (mean -/+ 3 sigma up to 0.27 mV):
  one sample of 90 read 0.465 mV, the rest lay within 0.004 mV. Its reset ramp read crossed at the
  first decision of the fine ramp, while the ramp still held at its start.
- Cause: the fine pass runs with the band limit and the held reference, the coarse pass without the band
  limit, and in that sample the fine threshold lay at the 0.65 mV margin below the coarse crossing that
  the fine ramps started from. The same deck run again by hand read 0.0006 mV, so the sample sat on the
  edge of the window.
- Fix: the fine ramps start 1.05 mV below the coarse crossing and climb 1.6 mV in 64 clocks. The bench at
  all three corners now gives -0.0070 to -0.0003 mV as mean -/+ 3 sigma (`signoff sim ... offset_dcds
  --corner tt,ss_cold,ff_hot`), at about 20 s of ngspice time a sample instead of 14 s.

## Supply rejection
Figures from `signoff sim` on the extracted core with the schematics of the reference and the latch,
unless the entry says otherwise. The psr bench steps the channel's supply 10 mV up after auto-zero
(analog CDS) or between the reset and the signal decision (digital CDS) and places each crossing within
its clock by interpolating the gate difference. Before the change the latch compared vout with vaz.
After it, the reference cell holds vout's own level at the end of auto-zero on 2 pF returned to vdd,
and the latch's reference-side section caps return to vdd as well.

| psr bench, uV per mV at the input (dB) | tt | ss_cold | ff_hot |
|---|---|---|---|
| analog CDS, latch against vaz (before) | 39.17 (28.1) | 48.06 (26.4) | 36.98 (28.6) |
| digital CDS, latch against vaz (before) | 39.19 (28.1) | 48.12 (26.4) | 36.98 (28.6) |
| analog CDS, latch against ref, 1 pF | 2.71 (51.3) | 12.72 (37.9) | -1.61 (55.9) |
| digital CDS, latch against ref, 1 pF | 2.82 (51.0) | 12.76 (37.9) | -1.57 (56.1) |
| analog CDS, latch against ref, 2 pF | 1.93 (54.3) | 11.95 (38.5) | -2.50 (52.1) |
| digital CDS, latch against ref, 2 pF | 1.97 (54.1) | 11.96 (38.4) | -2.48 (52.1) |

The locked rows of the analog mode with the 2 pF hold, from the same runs. Before the change they were
those of the CI run in the README.

| row | tt | ss_cold | ff_hot |
|---|---|---|---|
| trip error (-2 mV, dark, 200 mV) | 0.16, 0.02, 0.25 mV | 0.29, 0.01, 0.05 mV | 0.31, 0.05, 0.26 mV |
| conversions in error | 0 | 0 | 0 |
| offset, mean -/+ 3 sigma of 30 samples | -0.24, 0.61 mV | -0.25, 0.64 mV | -0.19, 0.63 mV |
| noise | 198.8 uV | 177.9 uV | 231.9 uV |
| overdrive, 0.5 mV | 0.92 ns | 1.33 ns | 0.74 ns |
| overdrive, inputs 100 mV below vaz | 1.08 ns | 1.45 ns | 0.92 ns |
| wrong decisions, both overdrive benches | 0 | 0 | 0 |
| auto-zero phase margin | 95 deg | 92 deg | 94 deg |
| start-up | 4.6 us | 4.8 us | 4.7 us |
| power | 68.1 uW | 59.6 uW | 77.6 uW |
| model trip against transistors | 0.0003 mV | 0.005 mV | 0.22 mV |
| kickback bench, running less gated, at the pins | -0.67 mV | 0.33 mV | -1.86 mV |
| digital CDS code error (-2, 0, 50, 200 mV) | -0.09, 0.00, -0.13, -0.02 mV | 0.04, 0.00, -0.02, 0.03 mV | -0.23, 0.00, 0.01, -0.05 mV |
| digital CDS offset, mean -/+ 3 sigma | -0.003, 0.000 mV | -0.004, -0.001 mV | -0.002, 0.000 mV |
| digital CDS model against transistors | 0.000 mV | 0.000 mV | 0.000 mV |
| digital CDS noise | 193.4 uV | 197.5 uV | 224.4 uV |

- Seen: psr bench, first cut, no figures, and every fine pass read the same supply.
- Cause: each tran opens a new plot, so the vectors of the pass loop, its counter among them, were not
  found after the first pass, and an if test does not take the {$store}.name form.
- Fix: the loop keeps its results in the coarse pass's plot, named as {$store}.name, and copies the
  counter into the current plot before each test.

- Seen: psr at ss_cold, 12.7 uV/mV (37.9 dB) with the held reference, where tt and ff_hot give 51 and
  56 dB.
- Cause: with g1 and g2 held and the clock stopped, vout moves 1.34 mV per mV of supply at ss_cold,
  1.07 at tt and 0.95 at ff_hot (the model bench's supply run), and a node held on caps returned to the
  supply follows it by less than 1 (0.95 with 1 pF, 0.97 with 2 pF). The excess of vout over 1 comes
  from the preamplifier's output conductances and is not yet traced to a device.
- Fix: none yet. A supply gain of ref near 1.12 would hold 40 dB at all three corners, which needs an
  active path, and an open-loop replica of the preamplifier would carry its own offset times its gain.
  The cleaner fix is in the core: a differential output, or less supply gain on vout at ss_cold. Rows
  psr_analog and psr_dcds stay in signoff/pending for ss_cold, where the 2 pF hold gives 38.5 dB.

- Seen: kickback bench with 1 pF, -1.26, -0.04 and -2.64 mV at the pins (tt, ss_cold, ff_hot), against
  -0.19, 0.59 and -1.27 mV with vaz as the reference. At ff_hot that is 0.11 mV at the input, past the
  0.1 mV aim.
- Cause: ref has no DC path, so the StrongARM's mean kick settles on the hold instead of draining
  through the vaz diode.
- Fix: the hold is 2 pF. The kickback is -0.67, 0.33 and -1.86 mV at the pins, and -0.08 mV at the
  input at ff_hot (gain 52.9, attenuation 0.456 in the noise bench of the same run).

- Seen: scratch decks with the latch running and vout at its high clamp, ref climbed 1.30, 0.94 and
  1.09 mV from 2 to 12 us with 1 pF (tt, ss_cold, ff_hot), and 0.10 mV at tt with the latch gated. At
  tt it climbed 0.83 mV with Gear, 2.1 mV with chgtol 1e-18 and 0.27 mV with reltol 1e-5 and chgtol
  1e-18. The models carry no gate current.
- Cause: mostly the integration error on a node with no DC path beside the clocked StrongARM, since it
  follows the tolerances.
- Fix: none in the circuit. The psr bench compares passes of the same timing, so it cancels there. At
  reltol 1e-4 it can add about 2 uV per us at the input to the trip figures with 2 pF, up to 0.1 mV over
  a whole ramp; `make reltol` would bound it on the channel.

- Seen: model bench at tt with 1 pF, trip agreement 0.25 mV against 0.0003 mV before (one ramp step).
  The fitted kickback was -1.60 mV.
- Cause: the same settling of the kick on ref, which moved the model's threshold across a step.
- Fix: with 2 pF the fitted kickback is -1.00 mV and the agreement 0.0003 mV at tt (0.005 mV at ss_cold
  and 0.22 mV at ff_hot). The model now takes ref - vaz after auto-zero as reference_mv in place of the
  loop's own offset, and the supply run gives out_supply and reference_supply, from which
  supply_uv_per_mv = (out_supply - reference_supply) / (gain x attenuation): 3.49, 12.99 and -0.90
  uV/mV at tt, ss_cold and ff_hot against the psr bench's 1.93, 11.95 and -2.50. The model's run holds
  the clock, while the psr bench decides with the latch running and its kick on ref.

- Seen: noise bench, the reference term read as the density of ref - vout gave 31 uV at ss_cold (11 uV
  at tt, 1 pF).
- Cause: that difference also held vout's own noise above the switch's band, which nothing holds once
  az opens.
- Fix: the term reads ref alone: 6.8, 5.5 and 7.7 uV, and the noise is 198.8, 177.9 and
  231.9 uV at tt, ss_cold and ff_hot.

### Trace of vout's supply gain

The psr_trace bench (`make psr-trace`, model/psr_trace.py on the core's schematic) gives every supply
terminal of the core's devices a source of its own, holds g1 and g2 at their auto-zero levels with the
switches open, and drives each source alone in an .ac at 1 kHz. The shares add up to vout's supply gain,
and the pair's and the mirror's conductances from the same operating point give it again by hand.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| vout per volt of supply, sum of the shares | 1.019 | 1.406 | 0.870 |
| the same from the conductances by hand | 1.019 | 1.406 | 0.870 |
| M3 source, M3 bulk | -42.26, 8.70 | -43.22, 8.62 | -40.36, 8.60 |
| M4 source, M4 bulk | 43.54, -8.97 | 45.00, -8.99 | 41.50, -8.86 |
| every other terminal together | below 0.001 | below 0.001 | below 0.001 |
| diode node (M1's drain), vout, tail | 0.755, 0.792, 0.249 V | 0.477, 0.848, 0.251 V | 1.056, 0.730, 0.247 V |
| M1 Vds and gds | 0.506 V, 3.40 uS | 0.226 V, 5.55 uS | 0.809 V, 2.59 uS |
| M2 Vds and gds | 0.543 V, 3.31 uS | 0.597 V, 3.46 uS | 0.483 V, 3.22 uS |
| by hand with M1's gds set to M2's | 0.997 | 0.973 | 1.025 |

- Only the mirror load carries the supply into vout. The bias generator's PMOS legs and the switch
  drivers add under 0.001 together. The large shares of M3 and M4 cancel each other to within the
  mismatch of the two sides of the pair.
- What is left over comes from the pair's drains. vout sits at the auto-zero level, set by vaz, while
  M1's drain sits at the diode node, VDD - VSG of the mirror. At ss_cold the mirror's VSG is 1.14 V, so
  M1 works at 0.23 V of Vds with 1.6 times M2's drain conductance. The supply then pulls more current
  through M1 than through M2, and the mirror turns that into 0.41 V of vout per volt. At ff_hot the
  diode node lies above vout and the sign turns over (0.87).
- With M1's drain conductance equal to M2's, the same equations give 0.97 to 1.03 at every corner,
  close to the held reference's 0.97, which would put the trip's supply rejection well over 40 dB.
- The trace runs on the schematic, whose pair and load are single devices of 20 and 15 um. The drawn
  core splits them into 5 and 3.75 um fingers, which fall in other bins of the kit's models, and its
  model bench's supply run gives vout 1.02, 1.30 and 0.90 per volt at tt, ss_cold and ff_hot (CI run of
  commit 70764b9). The mechanism is the same, and the drawn core is 3 dB better at ss_cold.
- The change this points at: keep both drains of the pair at the same voltage at every corner, for
  example by cascoding M1 and M2 (which the bank plan also names for M2's kick on the ramp), or make the
  preamplifier differential. It is a core change after which every row reruns, so it is the third
  attempt on psr_analog and psr_dcds and is left for later work. Both rows stay in signoff/pending.

## Analog noise attempts
Figures come from `signoff sim` of the named bench on the extracted core with the latch's schematic. Those
marked schematic come from the benches' own decks run in ngspice on a changed copy of the core's schematic,
which reads about 5 uV above the extracted core at tt. "Before" is this clone before the attempts; its
noise at tt is 208.2 uV, the 206 uV of the recorded run with the flicker term added since.

### Where the auto-zero sample comes from
The noise bench splits the sample by node: az_g1_uv and az_g2_uv are the noise of g1 and g2 against
ground, az_correlation is theirs, and az_vaz_line_uv is what the sample loses when the vaz pin is held.
All four are referred to the channel input.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| az_sample_uv | 143.6 | 105.4 | 169.2 |
| az_g1_uv | 365.7 | 308.4 | 393.1 |
| az_g2_uv | 379.1 | 316.6 | 411.5 |
| az_correlation | 0.926 | 0.943 | 0.913 |
| az_vaz_line_uv | 19.1 | 24.4 | 17.9 |

- Seen: g1 and g2 each carry about 370 uV, almost all of it the bias line's noise (XMC0, XMR1, XMP0), which
  reaches g1 through vaz and g2 through the loop and cancels in g2 - g1. What the vaz line leaves in the
  sample is 1 to 5 % of its power, so neither the vaz leg nor C_hold's switch is the cause.
- Cause: the amplifier. A device-by-device analysis of the schematic at tt gives the lvt pair 58 % of the
  sample's power, the mirror 26 %, the bias line 7 % and XS1 3 %. Half of the power lies above 10 MHz,
  past the loop's 8 MHz crossover.
- Scratch checks on the schematic at tt: 4/3 larger C_pix, C_ramp and C_hold lowered the sample as 1/C
  (141 to 124 uV). An ideal 4 pF on vout halved the crossover but moved the sample only from 141 to
  126 uV.

### Attempt 1: a resistor in the loop's feedback path (met its rows alone, not merged)
- Status: built, drawn and run on a copy of the design that had neither the band limit nor the held
  reference, which is where the figures below come from. It is not in the product. In digital CDS the
  band limit's 0.6 pF switches onto vout while az is high, and with XRS an ideal 1 pF there gave 53, 51
  and 55 deg of loop margin (azloop, schematic) against the 60 deg that az_band_phase_margin asks. The
  two were never run together, so XRS and its layout were left out, and the analog noise stays at the
  figures of the recorded run.
- Change: XRS, res_high_po of 0.35 by 50 um (about 50 kOhm), between vout and XS2. With vout's own
  capacitance it adds a pole inside the loop that cuts the tail above the crossover: at 100 MHz the
  density of g2 - g1 falls from 1.9 to 1.1 nV/rtHz (schematic, tt). In compare mode XS2 is
  open, so XRS carries no current and only adds its capacitance to vout. It stands above the switches, its
  head returning to vout's track on metal2. `signoff run signoff/core.toml` passes (DRC, LVS,
  sink_flat), at 25,519 um2 and 1,070 fF of wiring, against 1,064 fF before.
- Value: on the schematic, with an ideal resistor in its place, 30, 50, 70, 100 and 200 kOhm gave
  input_uv of 203.1, 201.1, 200.5, 200.3 and 203.2 uV at tt and 182.9, 183.3, 184.3, 186.3 and 196.2 uV
  at ss_cold, with the phase margin at tt falling from 87 to 80 degrees. Above 50 kOhm the sample gains
  little, and the compare term grows at ss_cold, which the bench reads in the auto-zero state with the
  resistor inside the loop.

| figure (bench) | tt before | tt | ss_cold before | ss_cold | ff_hot before | ff_hot |
|---|---|---|---|---|---|---|
| input_uv (noise) | 208.2 | 194.1 | 178.4 | 175.2 | 242.4 | 226.6 |
| az_sample_uv (noise) | 143.6 | 126.0 | 105.4 | 96.4 | 169.2 | 150.6 |
| compare_uv (noise) | 125.0 | 121.8 | 124.7 | 126.8 | 147.6 | 142.9 |
| column_uv (noise) | 79.1 | 73.8 | 67.1 | 64.5 | 85.0 | 79.7 |
| latch_input_uv (noise) | 10.7 | 27.3 | 14.8 | 27.7 | 13.0 | 31.4 |
| az_vaz_line_uv (noise) | 19.1 | 27.1 | 24.4 | 29.2 | 17.9 | 29.7 |
| dcds_uv (noise) | 196.2 | 193.4 | 191.0 | 195.6 | 228.3 | 223.8 |
| phase margin, deg (azloop) | 93.9 | 82.2 | 87.9 | 80.3 | 93.7 | 82.9 |
| gain (preamp) | 56.1 | 56.2 | 56.7 | 56.7 | 53.0 | 53.2 |
| time constant, ns (preamp) | 25.4 | 26.9 | 24.3 | 25.8 | 25.9 | 27.4 |
| trip error, mV (channel: -2 mV, dark, 200 mV) | -0.09, 0.02, 0.00 | 0.16, 0.02, 0.25 | -0.21, -0.23, -0.20 | -0.21, -0.23, -0.20 | 0.31, 0.31, 0.51 | 0.55, 0.30, 0.51 |
| offset, mean -/+ 3 sigma, mV (offset) | -0.54, 0.74 | -0.59, 0.75 | -0.60, 0.58 | -0.84, 0.57 | -0.37, 0.97 | -0.34, 1.07 |
| power, uW (channel) | 68.1 | 68.1 | | 59.6 | | 77.5 |
| start-up, us (startup) | 4.42 | 4.42 | 4.83 | 4.83 | 4.66 | 4.67 |
| overdrive, ns (overdrive) | 0.88 to 0.92 | 0.88 to 0.92 | 1.27 to 1.33 | 1.27 to 1.33 | 0.71 to 0.75 | 0.71 to 0.75 |
| overdrive, ns (overdrive_low) | 1.03 to 1.08 | 1.03 to 1.08 | 1.38 to 1.45 | 1.39 to 1.45 | 0.89 to 0.92 | 0.89 to 0.92 |

- Every locked row stays met, with no wrong decision and no conversion in error. The "before" trip, offset
  and power figures are the recorded run's, the others come from this clone before the change. The
  digital rows hold as well at the three corners: no conversion in error (channel_dcds), code errors of
  -0.27 to 0.23 mV, and a residual offset between -0.0026 and 0.0003 mV (offset_dcds). The model bench
  agrees with the transistors to 0.0007, 0.25 and 0.03 mV at tt, ss_cold and ff_hot (model_trip), and in
  the digital mode to within 0.25 mV (model_dcds).
- Seen: the trip at tt moved up one ramp step (0.25 mV) on the -2 mV and 200 mV conversions, and at ff_hot
  on the -2 mV one. Cause, not separated further: XRS adds capacitance on vout, the preamplifier's time
  constant and so its lag grew by 6 %, and a decision is quantised to the step, so a small move of the
  threshold can cross a step's boundary. The rows keep 0.75 mV of margin at tt and 1.45 mV at ff_hot.
- Seen: the offset's spread (6 sigma) widened from 1.18 to 1.41 mV at ss_cold and by about 5 % at tt and
  ff_hot. A first placement of XRS, the same circuit, gave -0.68 and 0.81 mV at tt, so the spread moves
  by as much between two extractions, and 30 samples do not separate the two.
- The latch term rose from 11 to 27 uV at tt. The bench reads it in the auto-zero state, where g2's 6 pF
  no longer shunts vout above the crossover once XRS is in the loop.

### Attempt 2: a filter on the vaz line at g1's switch (not kept)
- Change, on top of attempt 1 and on the schematic only (on the same copy): a second res_high_po of 0.35 by 50 um between vaz
  and XS1, so that C_hold samples vaz through about 50 kOhm more.
- Figures (noise, schematic): input_uv 217.6, 231.3 and 249.1 uV at tt, ss_cold and ff_hot, against 200.5,
  182.5 and 234.7 uV with attempt 1 alone. The sample fell to 113.2, 90.4 and 136.0 uV (from 122.4, 93.8
  and 146.0 uV), but compare_uv rose to 168.6, 200.7 and 189.9 uV (from 134.2, 137.8 and 158.6 uV). The
  phase margin did not move (84.5, 83.0, 85.2 deg).
- Cause: the bench takes the amplifier's density from g2 - g1 near 1 MHz in the auto-zero state with the
  vaz pin held. The filter's noise on g1 is tracked there only to 1/(1 + T), so the bench counts it as
  amplifier noise, though in compare mode XS1 is open and it can't reach the pair. The estimate is kept
  as it is (review R4), so the filter is out. A narrower XS1 (1 um, before attempt 1) fails the same
  way, with compare_uv of 181 uV at ss_cold. Neither was drawn, and no other row was run.

### Attempt 3: the mirror's density (not kept)
- Change, on top of attempt 1 and on the schematic only: XM3 and XM4 at 5 um instead of 15, which at
  10 uA moves them from 0.67 to 2 uA/um, from a gm/ID of about 14.5 to 10.4 at tt in build/gmid's
  pfet_01v8 table at L 0.5.
- Figures (noise, schematic): input_uv 200.7, 182.3 and 235.5 uV against 200.5, 182.5 and 234.7 uV, the
  sample 121.4, 92.6 and 145.1 uV, gain 53.9, 54.9 and 50.4 (preamp), phase margin 85.2, 84.3 and
  85.9 deg. Widths of 10 and 7.5 um without attempt 1 moved input_uv by 1 uV or less.
- Cause: at tt the mirror's two contributions to the sample fell only from 20.7 and 19.9 uV to 19.8 and
  18.8 uV. In the kit's model the L 0.5 pfet's drain noise falls far less than its gm/ID, so the density
  buys nothing. Not drawn.

### What the stretch row still needs
With attempt 1 the terms other than the sample add to 148 uV at tt and 170 uV at ff_hot, so the 180 uV row
needs the sample at or below 103 uV at tt and 60 uV at ff_hot, against 126 and 151 uV. The sample goes as
1/C of the 6 pF nodes, and at ff_hot C_pix, C_ramp and C_hold would have to grow six-fold. The row needs
the compare term as well, which is set by vout's bandwidth that the analog mode keeps for the trip's lag.
A capacitance on vout during auto-zero now costs phase margin: an ideal 1 pF there with XRS gave 53, 51
and 55 deg (azloop, schematic), against 92, 65 and 93 deg without XRS, so a switched load on vout must be
off while az is high.

## Column strip
The core, the reference and the latch are drawn as leaves 20 um wide and stacked into the strip
`channel` (layout/channel.tcl), with the pair of two abutted strips in layout/pair.tcl. Figures in this
section come from `signoff sim` and `signoff run` on the extracted leaves of the commit named, or on the
schematic where the entry says so.

### Core leaf
- Seen: LVS short from vdd to vss in the first assembly. Cause: the drain joints were drawn on the
  dummy fingers as well, which tied the pair's dummies (vss) to the load's (vdd). Magic's `select short
  vdd vss` found the path. Fix: joints on the active fingers only.
- Seen: LVS, the band drivers reached vss only through the substrate. Cause: the right vss lane stopped
  below their rail. Fix: the lane runs up past it.
- Seen: a 276 fF net in the extraction. Cause: the metal4 shield rails had no via3 down to the metal3
  rails and floated. Fix: via3 ties every 10 um on the left rail and every 20 um on the right.
- Seen: DRC on the first draw. Causes: metal3 and metal4 wider than 3 um need 0.4 um of spacing, via2
  wanted more metal2 around it, the kit's pfet cells carry their own n-well, implant slivers between the
  pair's and the load's taps, 0.26 um via1 pads, a metal1 notch in the band drivers, and the array tap's
  p+ implant 0.625 um from the long edge. Fix: each spaced or widened, the tap moved 0.1 um inward.
- Seen: trip_tt missed in the first bench run, 1.16 to 1.26 mV. At the end of auto-zero g2 stepped
  0.64 mV against 0.02 mV on g1. Cause: the az lane ran under the band load's bottom plate, which floats
  in analog CDS (2.15 fF), and beside vout (0.70 fF), so az's falling edge reached vout and g2. Fix: az
  steps out under the edge vss rail past the load, with metal2 vss shields beside it and between az and
  vout.
- Seen: gain 5 % lower and the supply rejection at ss_cold 2.7 dB lower with single 10 um pair fingers
  and 7.5 um load fingers. Cause: those widths fall in other bins of the kit's models than the 5 and
  3.75 um fingers of the schematic. Fix: each finger is two stacked 5 or 3.75 um devices on one gate.
- MIM units are 15 um wide, not 16. The kit's MIM cell adds 1.86 um of bottom plate for its contact
  strip, and at 15 um the plates span x 1.57 to 18.43, so col keeps 1.5 um from both long edges. C_hold
  is 12 half units (15 x 30 um would give only 0.917 pF).
- The trip error and the mean of the analog offset are 0.3 to 0.5 mV higher than on the old core (trip
  at tt on the schematic latch 0.66, 0.50, 0.77 mV against 0.16, 0.02, 0.25 mV). The old layout had
  3.1 fF from az to vaz, which pulled g1 down as the switches opened and partly balanced the step on g2,
  and the new one has none. Both rows are still met.
- The old layout's 38.5 dB of supply rejection at ss_cold came from its finger widths, not its wiring:
  the schematic gives 35.6 dB, and the old extraction with all of g1's and g2's wiring removed still
  gave 38.5 dB.

### Reference leaf
- Seen: reference_drift missed at ff_hot with one lvt switch (w 0.84 um): -2.41 mV with vout at 0 V
  over a digital conversion, against -0.16 mV at tt. Cause: subthreshold leakage of the switch, whose
  gate and vout side both sit at 0 V. Fix: a T-switch (XS1, w 1.68 um, in series with XS2, w 0.84 um)
  whose middle node XH pulls up while az is low, from a third inverter, so that it turns on only once
  both switches are open. The drift is now -0.066, -0.061 and -0.146 mV with vout at 0 V, and 0.003,
  -0.007 and -0.038 mV at vdd (tt, ss_cold, ff_hot, extracted). The injection step when az falls went
  from -0.39 to +0.19 mV at tt.
- Seen: DRC capm.11 and capm.2b with metal3 shield rails beside the hold. Cause: metal3 must keep 1.2 um
  from a MIM's bottom plate and 1.34 um from its top plate. Fix: no metal3 rails in the reference; the
  hold's vdd bottom plates and a metal4 vss rail shield ref.
- Seen: LVS joined az to the T-switch's middle node. Cause: a stray via1 where a switch stub crosses
  the az riser. Fix: removed.

### Latch leaf
- Seen: latch bench, every crossed 6.8 mV decision wrong at every corner. Cause: clk_sa's track ran
  beside out_p only (1.38 fF against 0.71 fF on out_n), and the tail's beside drain_p only (2.56 fF
  against 1.83 fF), which is a 6.8 mV offset and more. Fix: the drain pair and the stack pair each share
  a row, clk_sa runs between out_p and out_n with free rows outside, and the tail drops through a via
  stack at its switch.
- Seen: LVS, copy open. Cause: a loop bound dropped the bottom bar of the last pair of resistor
  segments. Fix: the bound.
- Seen: DRC, tap and li spacing where the vss rail's tap overlapped the pair ring's, and metal3 spacing
  of clk and en on neighbouring rows. Fix: the rail 0.3 um above the ring, joined on metal1, and clk and
  en two rows apart.
- Seen: strip LVS, a device of the latch reached vss only through the substrate. Cause: the latch's
  upper vss rail met the lower one only through their labels, which the strip does not keep. Fix: a via
  stack on each rail at x = 1.2 um and a metal4 strap between them, in the latch.
- The drawn latch decides in 1.8 to 2.7 ns at 0.5 mV of overdrive (0.9 to 1.3 ns on the schematic),
  because its drain and output nodes carry about 7 fF of wiring each. It stays well within 10 ns.
  Its extra wiring also adds about 9 uW to the channel at tt.

### Strip and pair
- Seen: Magic refused probe labels such as xcore/g2. Fix: probe labels take the flat netlist's names
  (xcore_g2, xleft_xcore_g2), and are not made ports, which would add LEF pins that the schematic lacks.
- Seen: leaves placed off their origin. Cause: getcell places a cell by its bounding box. Fix: getcell
  with the child's origin after resetting the box in the loaded cell.
- Seen: the LEF's size came out at twice the strip's. Cause: the FIXED_BBOX property. Fix: dropped; the
  leaves span exactly 0 to 20 um.
- Seen: the pair's LVS found res_generic_po. Cause: a second `gds write` in one Magic session lost the
  high-resistance implant (86/20) of resistors read from GDS. Fix: the pair is written by its own script
  in a session of its own. Two leaves share kit device cell names, so `gds unique true` renames the later
  copy.
- Seen: the crosstalk bench lost results between its runs. Cause: ngspice keeps `let` vectors in the
  plot of the run. Fix: the results are made before the first run.
- Seen: the planted g2-at-edge slip shorted g2 to vss once the core's gate bar followed g2's trunk.
  Fix: the patch adds an edge trunk that joins the drop at g2's own x.
- The runs between the leaves carry 0.137 fF (vout) and 0.045 fF (ref) by the strip's extraction less
  the leaves' own (`make join-loads`), in place of the old 10 fF estimate on vout. az's jumper reads
  -0.04 fF, below what the difference resolves, and has no load.
- Crosstalk on the extracted pair (commit 1476185, and the same in the CI run of commit 70764b9): left on right 0.04, 0.08 and -0.06 uV, right on
  left -5.00, -3.33 and -7.15 uV at tt, ss_cold and ff_hot; the row's sum 5.05, 3.41 and 7.21 uV against
  0.05 mV. The g2 - g1 part alone is -0.89, -0.56 and -1.13 uV, so most of the right-on-left shift
  reaches the latch's input sections, likely from the aggressor's gate_n lane at x = 2.6 um across the
  join from the victim's gate_p lane at x = 17.4 um; it was not traced further. With the slip the row
  reads 0.99, 0.78 and 1.15 mV. The bench resolves better than 0.01 uV (rerun at reltol 1e-6) and gives
  0.06 to 0.11 uV on the schematic pair. At ss_cold the aggressor's column falls to 0.02 V, lower than a
  saturated pixel's 0.11 V, since the bench drives its floating diffusion 0.93 V down at every corner.

## Recorded runs
Through `signoff sim` unless said otherwise. The runs above the line of the extracted core were made on
the schematic, before the core was drawn; the others use the extracted core with the latch's schematic.

| run | command | result |
|---|---|---|
| whole sign-off, 5 cores | `signoff run signoff/siecol.toml -j 5` | SIGNOFF OPEN, 13 of 19 rows met, the six open rows are the model, logic and flow rows; 319 s |
| CI on two cores (finding 11) | `CI=true HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on a clean clone | passed; the same figures; `signoff run` 755 s, the whole of CI 797 s |
| slope (finding 5) | `signoff sim signoff/siecol.toml channel_fine --corner tt` | at 0.0625 mV per clock, trip errors of 0.04 mV (-2 mV) and 0.01 mV (dark), against 0.16 and 0.26 mV at 0.25 mV per clock. The 200 mV conversion needs 3456 clocks at that slope, past seq's end of ramp (2112 clocks), so it ended with no decision, as an over-range pixel should; 689 s |
| kickback (finding 3) | `make kickback` | mean of v(inp) - v(inn) at the latch edges, clock running less clock gated: -0.19 mV (tt), 0.59 mV (ss_cold), -1.27 mV (ff_hot) at the pins, which is -8, 25 and -53 uV at the channel input (gain about 50, attenuation 0.48) |
| crossing, ss, 1.62 V, 85 C | `make crossings` | preamp gain 51.1, tail margin 76 mV, tail 20.2 uA; sink 0.051 %, margin 71 mV; start-up 4.7 us; phase margin 93 deg; overdrive 1.24 ns, no wrong decision |
| crossing, ff, 1.62 V, 85 C | `make crossings` | preamp gain 47.5, tail margin 38 mV, tail 20.2 uA; sink 0.087 %, margin 35 mV; start-up 4.0 us; phase margin 94 deg; overdrive 0.88 ns, no wrong decision |
| crossing, ff, 1.98 V, -20 C | `make crossings` | preamp gain 52.6, tail margin 74 mV, tail 20.5 uA; sink 0.078 %, margin 42 mV; start-up 3.8 us; phase margin 94 deg; overdrive 0.63 ns, no wrong decision |
| channel, ff, 1.62 V, 85 C (finding 9) | `make crossings` | no error; trip errors 0.13, 0.26, 0.41 mV; drift of g2 - g1 from release to trip 0.32, 0.38, 0.37 mV (200 mV conversion last) |
| **extracted core from here on** | | |
| core configuration | `signoff run signoff/core.toml -j 3` | SIGNOFF PASS: DRC zero errors, LVS match, sink_flat 0.056, 0.042, 0.083 %; core 25,519 um2, wiring 1,064 fF; 9 s |
| whole sign-off, 8 cores | `signoff run signoff/siecol.toml -j 8` | SIGNOFF OPEN, every row met but the six model, logic and flow rows, both faults caught (sink_rout 27.6 MOhm at ss_cold, trip 4.26 mV at ff_hot); 10.6 min, 44 CPU min |
| CI on two cores | `CI=true HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on a clean clone | passed: SIGNOFF PASS on signoff/core.toml, SIGNOFF OPEN on signoff/siecol.toml with only the six pending rows failing, both faults caught, 34 tests passed; the figures equal those of the 8-core run above. 38.1 min in all, of which the spec check took 17.8 min and the faults 19.2 min (the ramp fault reruns the channel at three corners) |
| passives against transistors | `make passives` | ss, 1.62 V, -20 C, passives low: sink 0.042 %, knee 0.25 V, Rout 732 MOhm, bottom margin 71 mV; gain 56.5, time constant 22.7 ns, vaz 0.80 V, tail margin 56 mV; phase margin 91 deg; start-up 4.6 us; overdrive 1.27 to 1.35 ns, no wrong decision. ff, 1.98 V, 85 C, passives high: sink 0.083 %, knee 0.315 V, Rout 436 MOhm, bottom margin 38 mV; gain 53.7, time constant 28.3 ns, vaz 0.79 V, tail margin 99 mV; phase margin 94 deg; start-up 4.8 us; overdrive 0.68 to 0.72 ns, no wrong decision. Margins from the schematic (--schematic). |
| overdrive, latch inputs 100 mV below vaz (finding 2) | `signoff sim signoff/siecol.toml overdrive_low --corner tt,ss_cold,ff_hot` | inputs at 0.69, 0.76, 0.62 V (vaz 0.79, 0.86, 0.72 V), 7.2 mV at the pins: 1.03 to 1.08 ns (tt), 1.38 to 1.45 ns (ss_cold), 0.89 to 0.92 ns (ff_hot), no wrong decision. Kept as rows overdrive_low_time and overdrive_low_correct, which CI runs |
| channel with mismatch | `make mismatch` | 8 fixed-seed samples at each corner, 72 conversions: no function error. Trip errors over the samples (-2 mV, dark, 200 mV): tt -0.13 to 0.34, 0.02 to 0.27, 0.08 to 0.34 mV; ss_cold -0.24 to 0.15, -0.24 to 0.02, -0.20 to 0.20 mV; ff_hot 0.21 to 0.49, 0.06 to 0.55, 0.27 to 0.68 mV. Sample sigma of each conversion 0.08 to 0.18 mV. 24 min on 8 cores, 146 CPU min |
| reltol (R5) | `make reltol` | channel at tt with reltol 1e-5: trip errors -0.0913, 0.0242, 0.0042 mV against -0.0912, 0.0244, 0.0043 mV at 1e-4, so each moves by at most 0.2 uV; 11.9 min |
| whole sign-off with the model, logic and flow, 6 cores | `signoff run signoff/siecol.toml -j 6` | SIGNOFF FAIL: every row met (24 of 24), model_trip 0.0003, 0.25, 0.22 mV, model_gain 56.1, 57.0, 52.8; fault short_load_model not caught, because the model bench stopped before printing its gain (see Model); spec 400 s, faults 903 s |
| the same, with the divider run and the bench printing its gain under a fault | `signoff run signoff/siecol.toml -j 6` | SIGNOFF FAIL: every row met, the same figures but the attenuations (0.4949, 0.4948, 0.4953); short_load_model not caught, because at ff_hot the approach run never crossed the threshold (see Model); spec 387 s, faults 931 s |
| CI, 8 cores | `CI=true HOME=$(mktemp -d) bash .ci/run` on a clean clone of commit 9b1908b | passed: SIGNOFF PASS on signoff/core.toml and on signoff/siecol.toml (24 of 24 rows, 5 of 5 faults caught), 65 tests passed; values.csv equal to that of the run above; spec 316 s, faults 912 s, the whole of CI 1270 s |
| noise histogram | `make histogram RUN=` the CI run's build/signoff/siecol | model, tt, 100,000 dark conversions: every conversion locked, mean trip error 0.041 mV, sigma 217.5 uV against the noise bench's 206.4 uV (the rest is the ramp's quantisation); 2.7 s |
| fixed-pattern noise | `make fpn RUN=` the CI run's build/signoff/siecol | model, tt, 2,000 columns: offset mean 98.7 uV and sigma 214.6 uV from the mismatch run's 3 sigma limits; FPN 214.9 uV at every signal from 0 to 200 mV; the sink's part 0.19 uV at 50 mV and 1.17 uV at 200 mV, and it takes 11.0 uV off a 200 mV swing on average |
| trip against swing | `make plots RUN=` the CI run's build/signoff/siecol | model thresholds between steps, 0 to 200 mV swing: tt -0.083 to -0.186 mV, ss_cold -0.217 to -0.258 mV, ff_hot 0.152 to 0.016 mV; the channel bench's ff_hot conversion at a 215 mV swing (0.51 mV) is one step above the model's band |
| CI, 8 cores | `CI=true HOME=$(mktemp -d) bash .ci/run` on a clean clone of commit 6d0170f | passed: SIGNOFF PASS on signoff/core.toml and on signoff/siecol.toml (29 of 29 rows, 6 of 6 faults caught), 159 tests passed; spec 894 s, faults 955 s, the whole of CI 1926 s (32.1 min, over the 30 min aim; see Digital CDS mode) |
| digital CDS channel | the same CI run, channel_dcds | codes at -2 mV, dark, 50 mV and 200 mV: tt -4, 0, 138, 819; code errors tt -0.093, -0.001, -0.130, 0.226 mV; ss_cold -0.211, -0.001, -0.265, 0.030 mV; ff_hot 0.024, -0.001, 0.005, 0.197 mV; no conversion in error. 12 runs, 2,232 s of ngspice time |
| offsets of both modes, same samples | the same CI run, offset_dcds (30 fixed-seed samples at each corner) | analog residual mean and sigma: tt 0.099 and 0.215 mV (-0.260 to 0.740), ss_cold -0.010 and 0.197 mV (-0.260 to 0.489), ff_hot 0.300 and 0.224 mV (-0.009 to 0.991); equal to the offset bench's residuals of the same seeds. Digital residual: tt -0.96 and 0.33 uV, ss_cold -1.49 and 0.42 uV, ff_hot -0.18 and 0.14 uV, so mean -/+ 3 sigma lies within -2.8 to 0.3 uV. 90 runs, 1,259 s of ngspice time |
| noise of both modes | the same CI run, noise | analog input_uv 208.2, 178.4, 242.4 uV (auto-zero 143.6, 105.4, 169.2; compare 125.0, 124.7, 147.6; flicker 27.6, 20.8, 30.9; column 79.1, 67.1, 85.0; latch 10.7, 14.8, 13.0); digital dcds_uv 196.2, 191.0, 228.3 uV (compare 176.8, 176.3, 208.7; flicker 27.8, 21.0, 31.0; column 79.1, 67.1, 85.0; latch 15.1, 20.9, 18.4), at tt, ss_cold, ff_hot |
| model in digital CDS | the same CI run, model_dcds | 20 mV signal: model against transistor codes 45 and 45 (tt), 30 and 29 (ss_cold), 57 and 56 (ff_hot); dcds_model 0.000, 0.25, 0.25 mV |
| column digital part | the same CI run, flow | 302 cells, 2,901.5 um2; setup slack 0.651 ns, hold 0.185 ns; 158.6 uW at the typical Liberty with the activity of one analog and one digital conversion |
| noise histogram, both modes | `make histogram RUN=` the CI run's build/signoff/siecol | model, tt, 100,000 dark conversions in each mode, every one locked: analog sigma 219.3 uV against the noise bench's 208.2 uV, mean 0.041 mV; digital sigma 219.5 uV against 196.2 uV (the rest is the quantisation of two decisions), mean -0.017 mV |
| fixed-pattern noise, both modes | `make fpn RUN=` the CI run's build/signoff/siecol | model, tt, 2,000 columns: analog offsets mean 98.7 uV and sigma 214.6 uV, FPN 214.9 uV at every signal; digital offsets mean -1.0 uV and sigma 0.3 uV, FPN 0.33 uV dark, 0.38 uV at 50 mV, 1.21 uV at 200 mV (the sink's part 1.17 uV) |
| planted faults, ramp_beside_g1 on trip_tt | `signoff run signoff/siecol.toml --only faults -j 8` (stopped during its clean pass, after the faults had run) | every one of the six planted copies failed its item: ramp_beside_g1 in 317 s (one typical channel run), short_load_model in 287 s, the others in 4 to 12 s, so the faults of a whole run take about 5.5 min instead of 955 s |
| CI, 8 cores, with the band limit and the held reference | `CI=true HOME=$(mktemp -d) bash .ci/run` on a clean clone of commit df30211 | failed: SIGNOFF PASS on signoff/core.toml; on signoff/siecol.toml dcds_offset failed at ff_hot (one sample of 90, see Low-noise digital CDS) besides the two open supply rows; 7 of 7 faults caught, 231 tests passed; spec 928 s, faults 330 s, the whole of CI 1329 s |
| CI, 8 cores | `CI=true HOME=$(mktemp -d) bash .ci/run` on a clean clone of commit ecad405 | passed: SIGNOFF PASS on signoff/core.toml (25,519 um2, 1,112 fF of wiring), SIGNOFF OPEN on signoff/siecol.toml with 32 of 34 rows met and only psr_analog and psr_dcds failing, at ss_cold, as signoff/pending lists them; 7 of 7 faults caught (bandlimit_open by dcds_noise), 231 tests passed; spec 993 s, faults 336 s, the whole of CI 1398 s (23.3 min) |
| supply rejection | the same CI run, psr | analog 1.93, 11.94, -2.48 uV/mV (54.3, 38.5, 52.1 dB); digital CDS with the band limit in 2.11, 12.43, -2.57 uV/mV (53.5, 38.1, 51.8 dB) at tt, ss_cold, ff_hot |
| noise of both modes | the same CI run, noise | analog input_uv 195.7, 173.8, 228.4 uV; digital dcds_uv with the band limit in 91.5, 90.1, 106.6 uV; output time constant 26.3, 25.4, 26.8 ns with the load out and 142.8, 145.7, 136.9 ns with it in, at tt, ss_cold, ff_hot |
| digital CDS with the band limit in | the same CI run, channel_dcds, offset_dcds, overdrive_quiet, azloop | code errors at -2 mV, dark, 50 mV, 200 mV: tt -0.094, -0.003, -0.140, -0.027 mV; ss_cold -0.211, -0.002, -0.021, 0.029 mV; ff_hot 0.022, -0.003, -0.010, 0.191 mV; residual offset mean -/+ 3 sigma within -0.0071 and -0.0003 mV; 0.5 mV overdrive 0.90 to 1.36 ns with no wrong decision; loop margin 94, 77, 94 deg |
| noise histogram and fixed-pattern noise | `make histogram fpn RUN=` the CI run's build/signoff/siecol | model, tt: analog sigma 207.7 uV against the bench's 195.7 uV, digital 129.5 uV against 91.5 uV (two quantisations, and the analog mode's pole in the model); analog FPN 148.2 uV (offsets mean 198.7 uV, sigma 148.0 uV), digital FPN 0.75 uV dark and 1.38 uV at 200 mV |
| CI, 8 cores, after the model bench's decks were folded onto one loaded core | `CI=true HOME=$(mktemp -d) bash .ci/run` on a clean clone of commit 972b682 | passed: SIGNOFF PASS on signoff/core.toml, SIGNOFF OPEN on signoff/siecol.toml with the same two open supply rows; model_trip, model_gain, dcds_model, noise, dcds_noise and psr equal to those of the ecad405 run; 7 of 7 faults caught, 231 tests passed; spec 1071 s, faults 349 s, the whole of CI 1503 s (25.1 min) |
| **column strip from here on: extracted core, reference and latch** | | |
| CI, 8 cores, column strip | `CI=true HOME=$(mktemp -d) bash .ci/run` on a clean clone of commit 70764b9 | passed in 1724.5 s (28.7 min): SIGNOFF PASS on signoff/core.toml (10,494 um2, 1,425 fF of wiring), reference.toml, latch.toml, channel.toml (13,799 um2) and pair.toml (27,599 um2); SIGNOFF OPEN on signoff/siecol.toml with 32 of 34 rows met and only psr_analog and psr_dcds failing, at ss_cold, as signoff/pending lists them; 7 of 7 faults of siecol caught (ramp_beside_g1 by trip_tt, 4.01 mV) and fault_g2_at_edge caught by crosstalk (0.78 to 1.15 mV); 264 tests passed. siecol ran in the background: spec 1266 s, faults 421 s; beside it pair spec 172 s and faults 164 s, channel spec 111 s |
| offsets of both modes, one bench | the same CI run, offset (30 fixed-seed samples at each corner, both passes) | analog residual mean -/+ 3 sigma 0.12 to 1.04, -0.05 to 0.86 and 0.26 to 1.22 mV; digital -0.0009 to 0.0018, -0.0015 to 0.0015 and -0.0012 to 0.0018 mV at tt, ss_cold, ff_hot. The coarse pass is the former offset bench's ramp up to 3.25 mV past auto-zero, so the analog figure is that bench's, which is gone |
| noise histogram and fixed-pattern noise | `make histogram fpn RUN=` the CI run's build/signoff/siecol | model, tt: analog sigma 190.8 uV against the bench's 177.0 uV, mean trip 0.59 mV; digital 146.7 uV against 86.9 uV; analog FPN 154.0 uV (offsets mean 582 uV, sigma 154 uV), digital FPN 0.45 uV dark and 1.25 uV at 200 mV |
| bright pixel during reset (R20) | `make sun` at commit 70764b9 | tt, digital CDS: the column fell 104.7 mV between auto-zero and the reset ramp, the reset ramp never crossed, and the code read 2047 with reset_miss set, over_range clear and no output garbled |
| supply gain trace (R14) | `make psr-trace` at commit 2ec0bd6 | schematic core: vout 1.019, 1.406 and 0.870 per volt of supply at tt, ss_cold and ff_hot; see Trace of vout's supply gain |
| CI, 8 cores, after the leaves' scripts took one set of paint helpers | `CI=true HOME=$(mktemp -d) bash .ci/run` on a clean clone of commit 2d8d876 | passed in 1683.0 s (28.0 min) with the verdicts and figures of the 70764b9 run (the five GDS files are equal to that run's, shape for shape and label for label); siecol spec 1251 s, faults 395 s; 264 tests passed |
