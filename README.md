# siecol

siecol is the column comparator front end of a SKY130 CMOS image sensor with column-parallel
single-slope conversion. One column holds a wide-swing cascode sink that loads the pixel's source
follower with 2 uA, its bias generator, an auto-zeroed, capacitively coupled preamplifier, a StrongARM
latch with an SR output latch, and a small sequencer. It takes a pixel's reset and signal levels through
a correlated-double-sampled decision against a ramp that steps 0.25 mV per 50 MHz clock. It runs from
1.62 to 1.98 V over -20 to 85 C, driven by a bench ramp, clock and 1 uA reference.

The sink's cascode gate comes from a quarter-size diode at Vth + 2 Vov, so the sink holds its current
down to about 2 Vov at slow and cold (the wide-swing principle of the reference "Wide-swing cascode
current mirror: a complete practical guide from principle to PCB test", section 2.3).

```
 iref 1 uA -> [bias] --vbn, vcn--> [sink] ---------+--- col <-- pixel source follower (testbench)
                |  |                               |
               vbn vaz                           C_pix 3 pF
                |  |         ramp ---C_ramp 3 pF---+--- g2 (-)
                |  |                                         [preamp] --- vout ---+
                |  +---- switch (az) ---+------------------ g1 (+)                |
                |                    C_hold 6 pF                      [StrongARM + SR] -- dec --> [seq] --> trip
               tail                                                      ^      ^                |
                   vaz --------------------------------------------------+     clk <- cmp_en, az -+
```

| block | file | contents |
|---|---|---|
| bias | cells/bias.spice | cascoded 1 uA reference leg, PMOS mirror, quarter-size vcn diode, vaz leg (lvt diode over res_high_po) |
| sink | cells/sink.spice | two unit bottom devices under two cascodes, 2 uA |
| preamp | cells/preamp.spice | lvt pair, PMOS mirror, 20-unit tail (20 uA), NMOS auto-zero switches with dummies, MIM C_pix, C_ramp and C_hold |
| latch | cells/latch.spice | input RC sections, clock gating behind an enable latch, StrongARM, SR latch |
| channel | cells/channel.spice | the four blocks of one column, as the benches include them |
| seq | rtl/seq.sv | auto-zero, settle, lock and end of ramp, clocked on the falling edge |

## Results

All figures come from `signoff run signoff/siecol.toml`, run by CI on a clean clone, on the schematic (the blocks' SPICE with
junction areas and estimated wire loads; nothing is drawn yet), at tt (1.8 V, 27 C), ss_cold (1.62 V,
-20 C, passives high) and ff_hot (1.98 V, 85 C, passives low). The noise figure is an estimate from
.noise. Rows not met or not built yet are listed in signoff/pending.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| function_tt: conversions in error | 0 | 0 | | | met |
| function: conversions in error | 0 | 0 | 0 | 0 | met |
| trip_tt: trip error (-2 mV, dark, 200 mV) | +/-1 mV | 0.16, 0.26, 0.21 mV | | | met |
| trip: trip error (-2 mV, dark, 200 mV) | +/-2 mV | 0.16, 0.26, 0.21 mV | -0.21, 0.00, 0.01 mV | 0.56, 0.54, 0.70 mV | met |
| sink_flat: current change, 0.5 V to VDD - 0.4 V | 1 % | 0.056 % | 0.042 % | 0.083 % | met on the schematic; the extracted core is pending |
| offset: mean -/+ 3 sigma, 30 samples | +/-3 mV | -0.42, 0.72 mV | -0.66, 0.36 mV | -0.15, 1.12 mV | met |
| offset_stretch | +/-1.5 mV | | | | met (stretch) |
| noise: input-referred CDS noise | 250 uV | 203 uV | 196 uV | 236 uV | met |
| noise_stretch | 180 uV | | | | missed (stretch) |
| overdrive_time: 0.5 mV, both signs | 10 ns | 0.92 ns | 1.33 ns | 0.75 ns | met |
| overdrive_correct: wrong decisions | 0 | 0 | 0 | 0 | met |
| az_phase_margin | 60 deg | 94 deg | 89 deg | 94 deg | met |
| startup: settled within 1 % | 20 us | 4.2 us | 4.5 us | 4.0 us | met |
| preamp_gain | 30 | 52.8 | 53.9 | 49.3 | met |
| power | 120 uW | 68.2 uW | | | met |
| model_trip | 0.5 mV | | | | pending: the model is not built yet |
| logic_bench, logic_reset | 0 | | | | pending: the logic bench is not built yet |
| flow_violations, flow_setup_slack, flow_hold_slack | 0, 0 ns, 0 ns | | | | pending: the flow is not built yet |

The sink holds its current to 1 % down to a column voltage of 0.25 V (ss_cold) to 0.32 V (ff_hot).

![sink current against column voltage](doc/sink.png)

## Set-up

The project needs ngspice, Icarus Verilog, Python 3 with numpy, matplotlib and pytest
(`requirements.txt`), the SKY130 kit under `$PDK_ROOT`, and `signoff`, the sign-off command of this
machine. Only a run whose last line reads SIGNOFF PASS is signed off.

Run the channel at typical (three conversions with seq in the loop):

    make rtl && signoff sim signoff/siecol.toml channel --corner tt

Pass the tests:

    make test

CI (`.ci/run`) builds the RTL and the gm/ID tables, prints signoff/pending, runs `signoff run` on each
configuration in signoff/ and then the tests.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one subcircuit per block, and the channel |
| rtl/ | seq.sv |
| benches/ | one ngspice deck per bench, the testbench pixel, the d_cosim wrapper of seq, and the generator of the channel decks |
| sizing/ | gm/ID table extraction (`make gmid`) |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | pytest tests |
| doc/ | design review table, design notes, gm/ID plot |

doc/gmid.png is written by `make gmid` (copied from build/gmid), doc/sink.png by doc/plot_sink.py from
the sink bench's sweeps of a sign-off run, and benches/channel.sp and
benches/channel_fine.sp are written by `make decks`.
