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
  switch injection, the kickback residue and the lag. Column fixed-pattern noise falls from 148 uV to
  under 1.4 uV in the model. In this mode a switched 0.6 pF load on vout also cuts the preamplifier's band,
  which lowers the code's noise.

The latch compares vout with ref, vout's own level at the end of auto-zero held on 2 pF returned to the
supply (cells/reference.spice), so a supply step after auto-zero moves both of its inputs alike. The trip
moves by 2 to 12 uV per mV of supply, against 37 to 48 uV per mV with vaz as the reference (psr bench on
the extracted core, in the CI run of the Results section and in doc/notes.md). ss_cold is still short of
the project's 40 dB row (38.5 dB), and that row stays in signoff/pending.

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
| reference | cells/reference.spice | the latch's reference: vout sampled with az onto 2 pF returned to the supply, switch with its dummy and drivers |
| latch | cells/latch.spice | input RC sections, clock gating behind an enable latch, StrongARM, SR latch |
| channel | cells/channel.spice | core, reference, latch and the wire loads between them, as the benches include them |
| column | rtl/column.sv | the digital part: seq (rtl/seq.sv: auto-zero, ramps, lock and end of conversion in both modes) and counter (rtl/counter.sv: 12-bit up and down count and the output register), clocked on the falling edge |
| timing | timing/timing.toml | every edge of both sequences and the ramp's step, read by the RTL (rtl/timing_pkg.sv, typed out by timing/timing.py), the channel deck generator and the model |
| core layout | layout/core.tcl | Magic script: the kit's device generators and explicit wires; writes build/layout/core.gds |

The core is drawn (doc/core.png): the MIM units in one array with C_pix and C_ramp in the upper rows
and C_hold mirrored below them, the vaz units between the two groups, the auto-zero switches and their
dummies in one guard ring beside the array, the lvt pair as ABBA ABBA fingers with dummies in a guard
ring, the PMOS load interleaved the same way, and every w=2 l=8 unit (tail, sink bottoms, reference and
copy) in one array with dummies, the vcn diode beside it. The band limit's load, its switch and the
two drivers sit above the pair, inside the core's former outline.

![core layout](doc/core.png)

## Results

The figures are those of `signoff run` on both configurations in the CI run on a clean clone of commit
ecad405 (doc/notes.md, recorded runs), unless the source says otherwise. The core (signoff/core.toml)
passes DRC with zero errors, matches in LVS, and holds sink_flat at every corner on its extracted netlist:
SIGNOFF PASS. In signoff/siecol.toml every bench runs with the extracted core (capacitance only) and the
reference and latch as their schematics with junction areas and estimated wire loads, since they are not
drawn. Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C, passives high) and ff_hot (1.98 V, 85 C,
passives low). The noise figures are estimates from .noise. Every locked row is met. signoff/siecol.toml
ends SIGNOFF OPEN, because the two supply rejection rows miss 40 dB at ss_cold and stand in
signoff/pending with the model's band limit term, which is not built yet. The analog limits are the
specification's; the digital CDS limits are the project's own rows in signoff/siecol.toml. The datasheet,
doc/datasheet.md, gives pins, operating conditions, the model, the records that the model makes, and area.

Each cell gives tt, ss_cold and ff_hot. Digital CDS runs with the band limit in.

| figure | analog CDS limit | analog CDS | digital CDS limit | digital CDS | source |
|---|---|---|---|---|---|
| conversions in error | 0 | 0, 0, 0 (3 conversions each) | 0 | 0, 0, 0 (4 conversions each) | extracted core, channel and channel_dcds |
| trip or code error, -2 mV | 1 mV at tt, 2 mV | 0.16, 0.29, 0.30 mV | 0.5 mV | -0.09, -0.21, 0.02 mV | same |
| trip or code error, dark | same | 0.02, 0.26, 0.05 mV | 0.5 mV | 0.00, 0.00, 0.00 mV | same |
| code error, 50 mV | | | 0.5 mV | -0.14, -0.02, -0.01 mV | channel_dcds |
| trip or code error, 200 mV | same | 0.25, 0.05, 0.25 mV | 0.5 mV | -0.03, 0.03, 0.19 mV | channel and channel_dcds |
| residual offset, mean -/+ 3 sigma, 30 samples | 3 mV (stretch 1.5) | -0.25 to 0.64, -0.24 to 0.78, -0.26 to 0.70 mV | 0.25 mV | -0.0052 to -0.0008, -0.0071 to -0.0006, -0.0047 to -0.0003 mV | extracted core, offset and offset_dcds |
| input-referred noise | 250 uV (stretch 180) | 196, 174, 228 uV | 150 uV | 91, 90, 107 uV | .noise estimate with flicker, noise |
| supply rejection at the trip or code | 40 dB | 54.3, 38.5, 52.1 dB | 40 dB | 53.5, 38.1, 51.8 dB | extracted core, psr (open at ss_cold) |
| 0.5 mV overdrive, latch edge to settled output | 10 ns | 0.92, 1.34, 0.75 ns | 10 ns | 0.94, 1.36, 0.76 ns | extracted core, overdrive and overdrive_quiet |
| wrong decisions at 0.5 mV overdrive | 0 | 0, 0, 0 | 0 | 0, 0, 0 | same |
| auto-zero phase margin | 60 deg | 95, 92, 94 deg | 60 deg | 94, 77, 94 deg | extracted core, azloop |
| model against transistors | 0.5 mV | 0.25, 0.005, 0.22 mV | 0.5 mV | 0.25, 0.00, 0.25 mV | model bench, model and model_dcds |
| column FPN at tt, 0 and 200 mV | | 148.2, 148.2 uV | | 0.75, 1.38 uV | model, `make fpn` |
| noise histogram sigma at tt, dark | | 208 uV | | 130 uV | model, `make histogram` |

The stretch noise row (180 uV) is missed at tt and ff_hot. The digital histogram's sigma holds the
quantisation of two decisions, which the noise bench leaves out, and its compare term is still correlated
over the band of the analog mode (signoff/pending, model_band_limit).

| row (both modes) | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| sink_flat: current change, 0.5 V to VDD - 0.4 V | 1 % | 0.056 % | 0.042 % | 0.083 % | extracted core |
| sink_knee: 1 % below the 1.0 V current | 0.4 V | 0.28 V | 0.25 V | 0.315 V | extracted core |
| sink_rout: output resistance at 1.0 V | 200 MOhm | 580 MOhm | 732 MOhm | 436 MOhm | extracted core |
| overdrive_low_time: latch inputs 100 mV below vaz | 10 ns | 1.08 ns | 1.45 ns | 0.92 ns | extracted core |
| overdrive_low_correct | 0 | 0 | 0 | 0 | extracted core |
| startup: settled within 1 % | 20 us | 4.6 us | 4.8 us | 4.7 us | extracted core |
| preamp_gain | 30 | 56.2 | 56.8 | 53.2 | extracted core |
| power, analog CDS conversion | 120 uW | 68.1 uW | | | extracted core |
| model_gain: gain fitted by the model bench | 30 | 56.2 | 57.1 | 53.0 | model bench, extracted core |
| logic_bench, logic_reset: failed checks, unknown outputs | 0 | 0, 0 | | | Icarus (no corners), both modes |
| flow_violations | 0 | 0 | | | OpenROAD, sky130hd |
| flow_setup_slack, flow_hold_slack, slow and fast with 5 % derate | 0 ns | 0.65 ns, 0.18 ns | | | OpenROAD, sky130hd |
| column digital part: area, power at the typical Liberty | | 2,925.3 um2, 166.5 uW | | | OpenROAD, sky130hd, activity of one conversion in each mode |

"Extracted core" means the core's extracted netlist with the latch's schematic in the same deck. The
sink rows simulate the core alone. The core is 25,519 um2 and carries 1,112 fF of wiring capacitance
(figures core.area_um2 and core.wiring_fF of `signoff run signoff/core.toml`). The sink_knee,
sink_rout, overdrive_low, digital CDS and supply rejection rows are the project's own, in signoff/siecol.toml.

![sink current against column voltage](doc/sink.png)

## Set-up

The project needs ngspice, Icarus Verilog, Magic, Netgen, KLayout, Yosys, OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 (numpy, matplotlib and pytest from
`requirements.txt`), the SKY130 kit under `$PDK_ROOT`, and `signoff`, the sign-off command of this
machine. Only a run whose last line reads SIGNOFF PASS is signed off.

Two commands on a fresh clone:

    make test       # makes build/venv from requirements.txt and runs the tests
    make channel    # builds the column logic and the core layout, runs the channel at typical (three conversions)

CI (`.ci/run`) installs what it can, builds the RTL (build/column.vvp, and build/column_bench.vvp with
the benches' shorter signal ramp), the gm/ID tables and the core layout, prints
signoff/pending, runs `signoff run` on each configuration in signoff/ and then the tests.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | core and latch subcircuits, and the channel |
| layout/ | core.tcl, the Magic script of the core |
| rtl/ | column.sv, seq.sv, counter.sv and timing_pkg.sv (typed out by timing/timing.py); in rtl/tb the self-checking testbench of both modes, the reset test and the logic bench script |
| flow/ | the OpenROAD flow script of the column's digital part, its configuration, constraints and the testbench whose activity sets the power figure |
| model/ | the channel model of both modes, its command bench, the one parser of printed figures, and the noise histogram, fixed-pattern noise and trip plot scripts |
| benches/ | one ngspice deck per bench, the testbench pixel, the d_cosim wrappers of the column logic (column.inc, and column_bench.inc, generated), and the generator of the channel decks |
| timing/ | timing.toml, every edge of both modes, and timing.py, which reads it for the generator and the model and types out rtl/timing_pkg.sv |
| sizing/ | gm/ID table extraction (`make gmid`) |
| signoff/ | the two configurations, the locked limits and the pending list |
| runs/ | configurations of recorded runs outside CI (`make passives`, `make mismatch`, `make reltol`) |
| tests/ | pytest tests, their own inputs in tests/cases, and the planted faults in tests/faults |
| doc/ | datasheet, design review table, design notes, plots |

doc/gmid.png is written by `make gmid` (copied from build/gmid), doc/sink.png by doc/plot_sink.py from
the sink bench's sweeps of a sign-off run, doc/core.png by doc/plot_core.py from build/layout/core.gds
(`make plots`), doc/trip.png by model/plot_trip.py (`make plots`), doc/histogram.png and doc/fpn.png
by `make histogram` and `make fpn`, which read the model bench's parameters and the figures of a sign-off
run (build/signoff/siecol by default, `RUN=` for another), in both modes, and benches/channel.sp,
benches/channel_fine.sp, benches/channel_dcds.sp and benches/column_bench.inc by `make decks`
(`make timing` types out rtl/timing_pkg.sv; a test fails if either is out of date).
