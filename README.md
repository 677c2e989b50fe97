# siecol

siecol is the column comparator front end of a SKY130 CMOS image sensor with column-parallel
single-slope conversion. One column holds a wide-swing cascode sink that loads the pixel's source
follower with 2 uA, its bias generator, an auto-zeroed, capacitively coupled preamplifier, a StrongARM
latch with an SR output latch, and its digital part, a sequencer and a 12-bit column counter. It runs
from 1.62 to 1.98 V over -20 to 85 C, driven by a bench ramp, clock and 1 uA reference.

The column converts in one of two modes, chosen by the mode pin at each start:

- Analog CDS (mode low, the default) takes the pixel's reset level during auto-zero and its signal
  level against a ramp that steps 0.25 mV per 50 MHz clock. trip rises at the first decision that
  crosses.
- Digital CDS (mode high) converts the reset level against a short reset ramp while the counter counts
  down, then the signal level against the signal ramp while it counts up. The code is the difference,
  so every offset common to both decisions cancels: the preamplifier's and the latch's offsets, the
  switch injection, the kickback residue and the lag. Column fixed-pattern noise falls from 154 uV to
  under 1.3 uV in the model. In this mode a switched 0.6 pF load on vout also cuts the preamplifier's band,
  which lowers the code's noise.

The latch compares vout with ref, vout's own level at the end of auto-zero held on 2 pF returned to the
supply (cells/reference.spice), so a supply step after auto-zero moves both of its inputs alike. ss_cold
is still short of the project's 40 dB row, and that row stays in signoff/pending. A trace of vout's
supply gain (doc/notes.md) puts the excess on the pair's drains: at ss_cold M1 works at 0.23 V of Vds
under the mirror's diode node while M2 sits at the auto-zero level.

A pixel that is very bright during reset (the black sun) drops the column before the reset ramp, which
then never crosses. Either flag, reset_miss or over_range, loads the counter with full scale, so such a
pixel reads white without the readout's help.

The sink's cascode gate comes from a quarter-size diode at Vth + 2 Vov, so the sink holds its current
down to about 2 Vov at slow and cold (the wide-swing principle of the reference "Wide-swing cascode
current mirror: a complete practical guide from principle to PCB test", section 2.3).

```
 iref 1 uA -> [bias] --vbn, vcn--> [sink] ---------+--- col <-- pixel source follower (testbench)
                |  |                               |
               vbn vaz                           C_pix 3 pF
                |  |         ramp ---C_ramp 3 pF---+--- g2 (-)
                |  |                                         [preamp] --- vout ---+
                |  +---- switch (az) ---+------------------ g1 (+)                |                    mode, start
                |                    C_hold 6 pF                      [StrongARM + SR] -- dec --> [seq + counter] --> trip, code, valid, flags
               tail                                                      ^      ^                |
      vout -- switch (az) -- ref, 2 pF to vdd ---------------------------+     clk <- cmp_en, az -+
```

| block | file | contents |
|---|---|---|
| core | cells/core.spice | bias generator (cascoded 1 uA reference leg, PMOS mirror, quarter-size vcn diode, vaz leg of an lvt diode over res_high_po), sink (two unit bottom devices under two cascodes, 2 uA) and preamplifier (lvt pair, PMOS mirror, 20-unit tail, NMOS auto-zero switches with dummies, MIM C_pix, C_ramp and C_hold) and the band limit (a MIM load on vout behind a bottom-plate switch, in digital CDS only), as one subcircuit |
| reference | cells/reference.spice | the latch's reference: vout sampled with az onto 2 pF returned to the supply through a T-switch, its dummy and drivers |
| latch | cells/latch.spice | input RC sections, clock gating behind an enable latch, StrongARM, SR latch |
| channel | cells/channel.spice | core, reference, latch and the wire loads of the runs between them, from the strip's extraction, as the benches include them; cells/strip.spice is the same strip without wire loads, the schematic of the drawn strip and of the pair (cells/pair.spice) |
| column | rtl/column.sv | the digital part: seq (rtl/seq.sv: auto-zero, ramps, lock and end of conversion in both modes) and counter (rtl/counter.sv: 12-bit up and down count and the output register), clocked on the falling edge |
| timing | timing/timing.toml | every edge of both sequences and the ramp's step, read by the RTL (rtl/timing_pkg.sv, typed out by timing/timing.py), the channel deck generator and the model |
| layout | layout/core.tcl, reference.tcl, latch.tcl, channel.tcl, pair.tcl | one Magic script per drawn cell: the kit's device generators and explicit wires; each writes build/layout/CELL.gds, and channel.tcl also the strip's LEF |

The analog column is drawn as one strip, `channel`, 20 um wide and 690 um long, which abuts its
neighbour (doc/strip.png, pixel edge on the left). Three leaves, each drawn by its own script to the
strip's width, are stacked along the column: the core (20 x 524.7 um), the reference (20 x 76.0 um) and
the latch (20 x 87.3 um), with 1 um between them for the joins.

- col and iref enter at the pixel edge, so the bias generator sits with the sink at the bottom of the
  core, and dec leaves at the far edge. vdd, vss, ramp, clk, az, band and en cross the strip on fixed
  tracks, so that strips abut into a bank.
- The core's MIM units are 15 um wide and stacked along the column over the devices, which route on li,
  metal1 and metal2 beneath them. C_pix and C_ramp are six half units each in ABBA order, so a gradient
  along the column cancels in their ratio. vss shield rails on metal3 and metal4 run along both long
  edges, so g1 and g2 never face a neighbour's col.
- The lvt pair and the PMOS load are ABBA rows of fingers across the strip with dummies, and every
  w=2 l=8 unit (tail, sink bottoms, reference and copy) sits in one array with dummies.
- The reference samples vout through a T-switch, whose middle node is pulled up while az is low, so
  that ref leaks nothing to a vout at either rail. The latch's input sections are mirrored rows of poly
  segments, and the StrongARM is mirrored about its tail switch.

Two strips abutted form the cell `pair`, which passes DRC across the join. Its crosstalk bench drops
one column over its full swing during the other's ramp in each direction.

![the strip, pixel edge on the left](doc/strip.png)

![two strips at the join, around the preamplifier](doc/pair_join.png)

## Results

The figures are those of `signoff run` on every configuration in the CI run on a clean clone of commit
70764b9 (doc/notes.md, recorded runs), unless the source says otherwise. Every drawn cell passes DRC with
zero errors and matches in LVS, and holds its rows on its extracted netlist: SIGNOFF PASS on
signoff/core.toml, reference.toml, latch.toml, channel.toml (the strip) and pair.toml. In
signoff/siecol.toml every bench runs with the extracted core, reference and latch (capacitance only) and
the runs between them as the strip's extraction gives them. Corners are tt (1.8 V, 27 C), ss_cold
(1.62 V, -20 C, passives high) and ff_hot (1.98 V, 85 C, passives low). The noise figures are estimates
from .noise. Every locked row is met. signoff/siecol.toml ends SIGNOFF OPEN, because the two supply
rejection rows miss 40 dB at ss_cold and stand in signoff/pending with the model's band limit term, which
is not built yet. The analog limits are the specification's; the digital CDS limits and the rows of the
reference and the pair are the project's own. The datasheet, doc/datasheet.md, gives pins, operating
conditions, the strip's floorplan, the model, the records that the model makes, and area.

Each cell gives tt, ss_cold and ff_hot. Digital CDS runs with the band limit in.

| figure | analog CDS limit | analog CDS | digital CDS limit | digital CDS | source |
|---|---|---|---|---|---|
| conversions in error | 0 | 0, 0, 0 (3 conversions each) | 0 | 0, 0, 0 (4 conversions each) | extracted leaves, channel and channel_dcds |
| trip or code error, -2 mV | 1 mV at tt, 2 mV | 0.65, 0.29, 0.77 mV | 0.5 mV | 0.16, 0.04, 0.02 mV | same |
| trip or code error, dark | same | 0.50, 0.25, 0.75 mV | 0.5 mV | 0.00, 0.00, 0.00 mV | same |
| code error, 50 mV | | | 0.5 mV | 0.12, -0.02, 0.00 mV | channel_dcds |
| trip or code error, 200 mV | same | 0.51, 0.31, 0.75 mV | 0.5 mV | 0.26, 0.06, 0.24 mV | channel and channel_dcds |
| residual offset, mean -/+ 3 sigma, 30 samples | 3 mV (stretch 1.5) | 0.12 to 1.04, -0.05 to 0.86, 0.26 to 1.22 mV | 0.25 mV | -0.0009 to 0.0018, -0.0015 to 0.0015, -0.0012 to 0.0018 mV | extracted leaves, offset |
| input-referred noise | 250 uV (stretch 180) | 177, 153, 205 uV | 150 uV | 87, 86, 100 uV | .noise estimate with flicker, noise |
| supply rejection at the trip or code | 40 dB | 53.9, 38.7, 52.8 dB | 40 dB | 52.9, 37.1, 51.4 dB | extracted leaves, psr (open at ss_cold) |
| 0.5 mV overdrive, latch edge to settled output | 10 ns | 1.82, 2.65, 1.46 ns | 10 ns | 1.83, 2.65, 1.46 ns | extracted leaves, overdrive and overdrive_quiet |
| the same on the extracted strip | 10 ns | 1.83, 2.64, 1.46 ns | | | signoff/channel.toml, overdrive |
| wrong decisions at 0.5 mV overdrive | 0 | 0, 0, 0 | 0 | 0, 0, 0 | extracted leaves and strip |
| auto-zero phase margin | 60 deg | 97, 89, 95 deg | 60 deg | 96, 75, 95 deg | extracted leaves, azloop |
| model against transistors | 0.5 mV | 0.004, 0.26, 0.25 mV | 0.5 mV | 0.00, 0.00, 0.25 mV | model bench, model and model_dcds |
| column FPN at tt, 0 and 200 mV | | 154.0, 154.0 uV | | 0.45, 1.25 uV | model, `make fpn` |
| noise histogram sigma at tt, dark | | 191 uV | | 147 uV | model, `make histogram` |

The stretch noise row (180 uV) is met at tt and ss_cold and missed at ff_hot. The trip errors are 0.3 to
0.5 mV higher than with the former core, whose az wiring coupled 3.1 fF onto vaz and so partly balanced
the switches' step on g2 (doc/notes.md, column strip). The digital histogram's sigma holds the
quantisation of two decisions, which the noise bench leaves out, and its compare term is still correlated
over the band of the analog mode (signoff/pending, model_band_limit).

| row (both modes) | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| sink_flat: current change, 0.5 V to VDD - 0.4 V | 1 % | 0.056 % | 0.042 % | 0.083 % | extracted core |
| sink_knee: 1 % below the 1.0 V current | 0.4 V | 0.28 V | 0.25 V | 0.315 V | extracted core |
| sink_rout: output resistance at 1.0 V | 200 MOhm | 580 MOhm | 732 MOhm | 436 MOhm | extracted core |
| overdrive_low_time: latch inputs 100 mV below vaz | 10 ns | 2.15 ns | 2.93 ns | 1.85 ns | extracted leaves |
| overdrive_low_correct | 0 | 0 | 0 | 0 | extracted leaves |
| startup: settled within 1 % | 20 us | 4.6 us | 4.8 us | 4.6 us | extracted leaves |
| preamp_gain | 30 | 56.2 | 56.7 | 53.3 | extracted leaves |
| power, analog CDS conversion | 120 uW | 77.3 uW | | | extracted leaves |
| model_gain: gain fitted by the model bench | 30 | 56.2 | 57.0 | 53.1 | model bench, extracted leaves |
| latch_time: 6.8 mV at the latch pins, common modes 0.6 and 0.9 V | 10 ns | 2.99 ns | 5.83 ns | 1.97 ns | extracted latch alone, signoff/latch.toml |
| latch_correct | 0 | 0 | 0 | 0 | same |
| reference_drift: ref from az falling to the end of a digital conversion, vout at 0 V and at vdd | 1 mV | -0.066, 0.003 mV | -0.061, -0.007 mV | -0.146, -0.038 mV | extracted reference alone, signoff/reference.toml |
| crosstalk: the victim's trip, left on right plus right on left, the neighbour's col over its full swing | 0.05 mV | 0.0050 mV | 0.0034 mV | 0.0072 mV | extracted pair, signoff/pair.toml |
| logic_bench, logic_reset: failed checks, unknown outputs | 0 | 0, 0 | | | Icarus (no corners), both modes |
| flow_violations | 0 | 0 | | | OpenROAD, sky130hd |
| flow_setup_slack, flow_hold_slack, slow and fast with 5 % derate | 0 ns | 0.36 ns, 0.20 ns | | | OpenROAD, sky130hd |
| column digital part: area, power at the typical Liberty | | 2,935.3 um2, 151.8 uW | | | OpenROAD, sky130hd, activity of one conversion in each mode |

"Extracted leaves" means the extracted netlists of the core, the reference and the latch in the same
deck, with the runs between them from cells/channel.spice. The sink rows simulate the core alone. The
latch decides about twice as slowly as its schematic did, because its drain and output nodes carry about
7 fF of wiring each, and its wiring adds about 9 uW to the channel. The sink_knee, sink_rout,
overdrive_low, digital CDS, supply rejection, reference_drift and crosstalk rows are the project's own.

| cell | size | area | wiring | source |
|---|---|---|---|---|
| analog column strip (channel) | 20 x 689.97 um | 13,799 um2 | 1,755 fF | `signoff run signoff/channel.toml` |
| core | 20 x 524.7 um | 10,494 um2 | 1,425 fF | `signoff run signoff/core.toml` |
| reference | 20 x 75.985 um | 1,520 um2 | 165 fF | `signoff run signoff/reference.toml` |
| latch | 20 x 87.285 um | 1,746 um2 | 166 fF | `signoff run signoff/latch.toml` |
| column digital part | | 2,935 um2 of standard cells | | OpenROAD on sky130hd |
| whole column, strip and digital part | | 16,734 um2 | | the two above |

![sink current against column voltage](doc/sink.png)

## Set-up

The project needs ngspice, Icarus Verilog, Magic, Netgen, KLayout, Yosys, OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 (numpy, matplotlib and pytest from
`requirements.txt`), the SKY130 kit under `$PDK_ROOT`, and `signoff`, the sign-off command of this
machine. Only a run whose last line reads SIGNOFF PASS is signed off.

Two commands on a fresh clone:

    make test       # makes build/venv from requirements.txt and runs the tests
    make channel    # builds the column logic and the layouts, runs the channel at typical (three conversions)

CI (`.ci/run`) installs what it can, builds the RTL (build/column.vvp, and build/column_bench.vvp with
the benches' shorter signal ramp), the gm/ID tables and the five layouts, prints signoff/pending, and runs
`signoff run` on each configuration in signoff/ and the tests. signoff/siecol.toml runs in the background
on every core while the other configurations and the tests run beside it; every log is printed at the
end.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | core, reference and latch subcircuits, the channel with its wire loads, the strip and the pair |
| layout/ | one Magic script per drawn cell (core, reference, latch, channel, pair), and join_loads.py, which reads the runs between the leaves from the strip's extraction (`make join-loads`) |
| rtl/ | column.sv, seq.sv, counter.sv and timing_pkg.sv (typed out by timing/timing.py); in rtl/tb the self-checking testbench of both modes, the reset test and the logic bench script |
| flow/ | the OpenROAD flow script of the column's digital part, its configuration, constraints and the testbench whose activity sets the power figure |
| model/ | the channel model of both modes, its command bench, the one parser of printed figures, the noise histogram, fixed-pattern noise and trip plot scripts, and the trace of vout's supply gain (psr_trace.py) |
| benches/ | one ngspice deck per bench, the testbench pixel, the d_cosim wrappers of the column logic (column.inc, and column_bench.inc, generated), and the generator of the channel decks |
| timing/ | timing.toml, every edge of both modes, and timing.py, which reads it for the generator and the model and types out rtl/timing_pkg.sv |
| sizing/ | gm/ID table extraction (`make gmid`) |
| signoff/ | the configurations (siecol, and core, reference, latch, channel and pair for the drawn cells), the locked limits and the pending list |
| runs/ | configurations of recorded runs outside CI (`make passives`, `make mismatch`, `make reltol`); `make slope`, `make kickback`, `make sun` and `make psr-trace` run recorded benches of signoff/siecol.toml |
| tests/ | pytest tests, their own inputs in tests/cases, and the planted faults in tests/faults |
| doc/ | datasheet, design review table, design notes, plots |

doc/gmid.png is written by `make gmid` (copied from build/gmid), doc/sink.png by doc/plot_sink.py from
the sink bench's sweeps of a sign-off run, doc/core.png, doc/strip.png and doc/pair_join.png by
doc/plot_core.py from the layouts under build/layout (`make plots`), doc/trip.png by model/plot_trip.py (`make plots`), doc/histogram.png and doc/fpn.png
by `make histogram` and `make fpn`, which read the model bench's parameters and the figures of a sign-off
run (build/signoff/siecol by default, `RUN=` for another), in both modes, and benches/channel.sp,
benches/channel_fine.sp, benches/channel_dcds.sp, benches/channel_sun.sp and benches/column_bench.inc by
`make decks`
(`make timing` types out rtl/timing_pkg.sv; a test fails if either is out of date).
