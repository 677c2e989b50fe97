# siecol datasheet

siecol is the column comparator front end of a SKY130 CMOS image sensor with column-parallel
single-slope conversion. One column holds a wide-swing cascode sink that loads the pixel's source
follower with 2 uA, the bias generator of that sink, an auto-zeroed, capacitively coupled
preamplifier, a StrongARM latch with an SR output latch, and its digital part, a sequencer and a 12-bit
column counter. The comparator takes the
pixel's reset and signal levels through a correlated double sampling against a shared ramp. In analog
CDS, the default, the sequencer raises trip at the first clock whose decision crosses. In digital CDS the
12-bit column counter counts down through a reset ramp and up through the signal ramp, and hands out
the difference as the code, so that every offset common to both decisions cancels.

```
 iref 1 uA -> [bias] --vbn, vcn--> [sink] ---------+--- col <-- pixel source follower
                |  |                               |
               vbn vaz                           C_pix 3 pF
                |  |         ramp ---C_ramp 3 pF---+--- g2 (-)
                |  |                                         [preamp] --- vout ---+
                |  +---- switch (az) ---+------------------ g1 (+)                |
                |                    C_hold 6 pF                      [StrongARM + SR] -- dec --> [seq + counter] --> trip, code
               tail                                                      ^      ^                |
      vout -- switch (az) -- ref, 2 pF to vdd ---------------------------+     clk <- cmp_en, az -+
```

The sink's cascode gate comes from a quarter-size diode at Vth + 2 Vov, so the sink holds its current
down to a column of about 2 Vov at slow and cold (the reference "Wide-swing cascode current mirror: a
complete practical guide from principle to PCB test", section 2.3). During auto-zero the preamplifier is
closed around itself: g2 follows vout and g1 holds vaz on C_hold, so the pair's offset is stored on
C_pix and C_ramp. A switch closed with az also holds vout's own level on a 2 pF capacitor returned to
the supply, the latch's reference ref, so that a supply change after auto-zero moves ref as it moves
vout. After auto-zero the pixel's signal lowers g2 and the ramp's climb brings it back, and the latch
compares vout with ref on every rising clock edge.

In digital CDS the pixel stays at its reset level through auto-zero and a first, short ramp. The decision
of that ramp carries the same offsets, injection, kickback residue and lag as the signal's decision, since
both approach the same threshold from the same side at the same slope, so they cancel in the difference.
What stays is the ratio of C_pix to C_ramp, the drift of g2 - g1 between the two decisions, the ramp's
quantisation and each decision's own noise. The latch rests from each lock to the ramp's return.

The digital mode also cuts the preamplifier's band. From the start of a digital conversion the column
logic holds band high, which grounds the bottom plate of a 0.6 pF MIM load on vout. The output pole
falls from about 6 MHz to about 1.1 MHz, which lowers the compare-mode noise and filters the column's
noise before each decision. The lag that the load adds is common to both decisions and leaves the code
alone. In analog CDS the load's bottom plate floats.

## Pins

| pin | direction | function |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | |
| iref | input | 1 uA reference current, drawn from the supply into the pin |
| col | input | pixel column line; the sink draws 2 uA from it |
| ramp | input | shared ramp, 0.9 V during auto-zero |
| clk | input | 50 MHz clock; seq acts on its falling edge, the latch decides on its rising edge |
| rst_n | input | asynchronous reset of seq, active low |
| start | input | starts a conversion at the falling edge that samples it high |
| mode | input | taken with start: low for analog CDS, high for digital CDS |
| trip | output | rises half a clock after the decision that locked, low from the next start; in digital CDS it also falls at the reset ramp's return |
| code[11:0] | output | digital CDS: signal ramp steps less reset ramp steps, two's complement, in steps of 0.25 mV; loaded at the end of a conversion and held through the next |
| valid | output | high for one clock after code and the flags are loaded |
| reset_miss | output | the reset ramp never crossed; code is not a CDS result |
| over_range | output | the signal ramp never crossed, or the count passed +2047; code reads 2047 |

The core, the latch and the digital part connect through az, band, cmp_en and dec inside the channel.

## Operating conditions

| quantity | value |
|---|---|
| supply | 1.62 to 1.98 V |
| temperature | -20 to 85 C |
| clock | 50 MHz, 0.1 ns edges |
| reference current | 1 uA |
| column voltage | 0.5 V to VDD - 0.4 V |
| column line | about 2 pF and 2 kOhm |
| ramp | 0.9 V during auto-zero, 16 mV down at the ramp step, then 0.25 mV up per clock with 1 ns edges, from a 500 Ohm source |

## Sequence

Edges are the falling edges of clk, counted from the one that samples start. Every edge comes from
timing/timing.toml.

| edge | analog CDS | digital CDS |
|---|---|---|
| 0 | start sampled: az high, latch disabled, trip low, band low | the same, and the count cleared; band high |
| 64 | az falls, the latch is enabled | az falls, the latch is enabled; the pixel stays at its reset level |
| 128 | ramp step (16 mV down, then 0.25 mV up per clock); the pixel's signal must have settled | reset ramp step; the counter counts down once per decision until the lock |
| 131 | first edge that can lock, on the decision of the rising edge after edge 130 | the same, in the reset ramp |
| 256 | | the ramp returns and the latch runs again; the row transfers the pixel's charge |
| 320 | | signal ramp step; the counter counts up once per decision until the lock |
| 2240 | end of the ramp: the lock disarms, az rises, the latch is disabled | |
| 2432 | | end: code and flags loaded, valid high for one clock, az rises |

A decision locks only on a change from not crossed to crossed, so a pixel that reads crossed before the
lock arms never trips, and an unknown dec reads as not crossed. An over-range pixel ends its conversion
with trip low in analog CDS and with over_range set in digital CDS. In digital CDS the latch rests from
each lock to the ramp's return (cmp_en low), which saves its power through most of the signal ramp. A
start or a reset before the end drops the conversion without a valid strobe.

## Results

Every figure below comes from `signoff run signoff/siecol.toml` in the CI run on a clean clone of commit
ecad405, recorded in doc/notes.md, unless the source column says otherwise. In that configuration the
core is its extracted netlist (drawn in Magic, DRC clean and LVS matched in `signoff run
signoff/core.toml`), and the reference and the latch are their schematics with junction areas and
estimated wire loads, because they are not drawn. Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C,
passives high) and ff_hot (1.98 V, 85 C, passives low). The offsets come from the same 30 fixed-seed
mismatch samples at each corner. The noise is an estimate from .noise, since ngspice has no periodic noise
analysis. Analog limits are the specification's, and the digital CDS limits are the project's own rows.
Digital CDS runs with the band limit in.

Each cell gives tt, ss_cold and ff_hot.

| figure | analog CDS limit | analog CDS | digital CDS limit | digital CDS | source |
|---|---|---|---|---|---|
| conversions in error | 0 | 0, 0, 0 | 0 | 0, 0, 0 | whole channel with the column logic in the loop (channel, channel_dcds) |
| trip or code error at -2 mV | 1 mV at tt, 2 mV | 0.16, 0.29, 0.30 mV | 0.5 mV | -0.09, -0.21, 0.02 mV | same |
| same, dark | same | 0.02, 0.26, 0.05 mV | 0.5 mV | 0.00, 0.00, 0.00 mV | same |
| same, 50 mV | | | 0.5 mV | -0.14, -0.02, -0.01 mV | channel_dcds |
| same, 200 mV | same | 0.25, 0.05, 0.25 mV | 0.5 mV | -0.03, 0.03, 0.19 mV | channel, channel_dcds |
| residual offset, mean -/+ 3 sigma | 3 mV | -0.25 to 0.64, -0.24 to 0.78, -0.26 to 0.70 mV | 0.25 mV | -0.0052 to -0.0008, -0.0071 to -0.0006, -0.0047 to -0.0003 mV | channel, 30 samples (offset, offset_dcds) |
| input-referred noise | 250 uV | 196, 174, 228 uV | 150 uV | 91, 90, 107 uV | .noise estimate, flicker across the longest hold (noise) |
| supply rejection, 10 mV step after auto-zero or between the decisions | 40 dB | 54.3, 38.5, 52.1 dB (1.9, 11.9, -2.5 uV/mV) | 40 dB | 53.5, 38.1, 51.8 dB (2.1, 12.4, -2.6 uV/mV) | channel (psr), open at ss_cold |
| 0.5 mV overdrive, latch edge to settled output | 10 ns | 0.92, 1.34, 0.75 ns | 10 ns | 0.94, 1.36, 0.76 ns | channel (overdrive, overdrive_quiet) |
| wrong decisions at 0.5 mV overdrive | 0 | 0, 0, 0 | 0 | 0, 0, 0 | same |
| auto-zero loop phase margin | 60 deg | 95, 92, 94 deg | 60 deg | 94, 77, 94 deg | channel (azloop) |
| model against transistors | 0.5 mV | 0.25, 0.005, 0.22 mV | 0.5 mV | 0.25, 0.00, 0.25 mV | model bench (model, model_dcds) |

The digital code error is judged against the column's own swing from the reset step to the signal step,
and the trip error against the ideal edge of that swing. Both include up to one ramp step (0.25 mV) of
quantisation. The -2 mV pixel moves the column by 0.5 to 1.2 mV only, because the testbench pixel's
source follower is near the top of its range there.

The noise terms of each mode, at the channel input, are those of the same noise bench run.

| term (uV) | tt | ss_cold | ff_hot |
|---|---|---|---|
| analog: auto-zero sample | 132.7 | 98.8 | 157.9 |
| analog: compare, white | 119.0 | 124.9 | 139.8 |
| analog: compare, flicker across 43.51 us | 27.4 | 19.9 | 30.7 |
| analog: column, both samples | 75.0 | 65.1 | 80.8 |
| analog: latch inputs | 10.6 | 13.8 | 12.8 |
| analog: reference sample | 6.8 | 5.5 | 7.8 |
| analog: sum | 195.7 | 173.8 | 228.4 |
| digital: compare, two decisions, band limit in | 71.9 | 74.7 | 87.4 |
| digital: compare, flicker across 46.02 us | 27.5 | 20.1 | 30.8 |
| digital: column through the band limit, both decisions | 47.0 | 43.0 | 49.2 |
| digital: latch inputs, two decisions | 15.1 | 16.9 | 18.5 |
| digital: sum | 91.5 | 90.1 | 106.6 |

The output's time constant is 26 ns with the load out and 143, 146 and 137 ns with it in. The latch's
reference follows the supply by 0.97, while vout with its inputs held follows it by 1.07 at tt, 1.34 at
ss_cold and 0.95 at ff_hot (the model bench's supply run). The rest is what the trip moves, and at ss_cold
it is more than 40 dB allows.

| figure (both modes) | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| sink current change, 0.5 V to VDD - 0.4 V | 1 % | 0.056 % | 0.042 % | 0.083 % | extracted core alone |
| sink knee (1 % below the 1.0 V current) | 0.4 V | 0.28 V | 0.25 V | 0.315 V | extracted core alone |
| sink output resistance at 1.0 V | 200 MOhm | 580 MOhm | 732 MOhm | 436 MOhm | extracted core alone |
| 0.5 mV overdrive, latch inputs 100 mV below vaz | 10 ns | 1.08 ns | 1.45 ns | 0.92 ns | channel, drive from the run's own attenuation and gain |
| wrong decisions there | 0 | 0 | 0 | 0 | channel |
| start-up, currents within 1 % | 20 us | 4.6 us | 4.8 us | 4.7 us | channel |
| preamplifier gain | 30 | 56.2 | 56.8 | 53.2 | channel |
| power with the sink, analog CDS conversion | 120 uW | 68.1 uW | | | whole channel |
| logic bench of both modes, failed checks | 0 | 0 | | | Icarus, bench logic |
| unknown outputs after reset | 0 | 0 | | | Icarus, bench logic |
| flow violations (routing, DRC, antenna) | 0 | 0 | | | OpenROAD, bench flow |
| setup and hold slack, slow and fast, 5 % derate | 0 ns | 0.65 ns, 0.18 ns | | | OpenROAD, bench flow |
| power of the column's digital part | | 166.5 uW | | | OpenROAD, typical Liberty, activity of one conversion in each mode |

The stretch aims are not all met: the offset is within 1.5 mV at every corner, but the analog noise is
196 uV at tt and 228 uV at ff_hot against 180 uV (doc/notes.md, analog noise attempts). The digital part's
power is mostly the clock of its flops at 50 MHz, which clock gating of the counter would cut. That is
left for later work.

![sink current against column voltage](sink.png)

## Model

model/channel.py models one conversion in the time domain. The model bench (`model` in
signoff/siecol.toml) simulates the blocks at each corner, fits the parameters below, and compares the
model with a 20 mV transistor conversion of its own. In the CI run the model's trip error and the
transistors' fall on the same ramp step at ss_cold and one step apart at tt and ff_hot (0.25, 0.005 and
0.22 mV). In the plot of trip error against column swing each band spans the model's trip error over one
ramp step, and the points are the channel bench's conversions.

![trip error against column swing](trip.png)

The parameters are those that the model bench printed in the CI run.

| parameter | tt | ss_cold | ff_hot | block run |
|---|---|---|---|---|
| preamplifier gain (V/V) | 56.2 | 57.1 | 53.0 | preamplifier, latch as load |
| preamplifier pole (ns) | 27.8 | 26.8 | 28.3 | same |
| attenuation, ramp and pixel | 0.4949, 0.4948 | 0.4948, 0.4948 | 0.4952, 0.4951 | divider, vout held |
| vout - vaz after auto-zero (mV) | -4.0 | -9.9 | 3.5 | preamplifier |
| ref - vaz after auto-zero (mV) | -0.40 | -6.90 | 6.23 | preamplifier |
| recovery from the clamp (mV) | 5.8 | 6.2 | 5.1 | approach |
| latch offset at the pins (mV) | 0.94 | 1.30 | 0.35 | latch alone |
| latch input lag (ns) | 5.9 | 7.0 | 4.9 | latch alone |
| kickback residue at the pins (mV) | -0.88 | 0.17 | -2.12 | preamplifier and latch, clock running against gated |
| supply gain of vout and of ref | 1.072, 0.974 | 1.343, 0.975 | 0.951, 0.972 | supply, 10 mV step, clock stopped |
| column jump per ramp volt | 0.43 | 0.46 | 0.40 | preamplifier |
| column time constant (ns) | 88.7 | 84.2 | 91.3 | same |
| pixel output resistance (kOhm) | 29.3 | 26.1 | 32.3 | pixel and sink, .ac |
| sink output resistance (MOhm) | 580 | 733 | 436 | sink, .dc |
| column lift while the ramp climbs (mV) | 0.48 | 0.48 | 0.46 | column jump and time constant |

The supply term is (vout's supply gain less ref's) over the gain and the attenuation: 3.5, 13.0 and
-0.8 uV per mV at the input, against 1.9, 11.9 and -2.5 uV per mV that the psr bench measures with the
latch running.

In digital CDS the model converts the reset level against the reset ramp and the signal level against
the signal ramp with the same preamplifier, latch and column terms, and takes the difference of the two
counts. The terms that cancel are those common to both thresholds: the residue after auto-zero, the
clamp recovery, the latch offset and lag, and the kickback residue. The terms that stay are written out
by the model bench's digital run (`model_dcds`), for a 20 mV signal at each corner. The model does not
hold the band limit yet, so its preamplifier in this mode is that of the analog mode (signoff/pending).

| term of the digital code error (mV) | tt | ss_cold | ff_hot |
|---|---|---|---|
| common threshold, cancelled | 0.082 | 0.090 | 0.134 |
| ratio of the pixel's attenuation to the ramp's | -0.002 | -0.000 | -0.004 |
| drift of g2 - g1 between the decisions | -0.021 | -0.011 | -0.025 |
| sink's output resistance | 0.001 | 0.000 | 0.001 |
| ramp quantisation | -0.166 | 0.006 | -0.123 |
| model's code error | -0.189 | -0.005 | -0.152 |
| transistors' code error, same conversion | 0.061 | -0.005 | 0.098 |

The codes agree at ss_cold (30) and are one step apart at tt (44 against 45) and ff_hot (56 against 57),
where the quantisation decides on which side of a ramp step each threshold lands.

The model predicts what the transistor runs cannot reach. Both results below read the figures of the CI
run and come from the model, not from transistors.

- Noise histogram (`make histogram RUN=` the CI run's build/signoff/siecol): 100,000 dark conversions of
  one column at tt in each mode. The noise bench's auto-zero and column terms are drawn once per
  conversion and its compare and latch terms at every decision, the compare term correlated from one
  clock to the next through the preamplifier's pole. In analog CDS the trip codes spread with a sigma of
  208 uV (the noise bench's 196 uV with the ramp's quantisation). In digital CDS the codes spread with
  130 uV, the noise bench's 91 uV with the quantisation of two decisions, and with the compare term still
  correlated over the analog mode's pole. Every conversion locked.
- Column fixed-pattern noise (`make fpn RUN=` the same): 2,000 columns at tt, each with an offset drawn
  from the mismatch run of its mode and a column level drawn over 0.5 V. In analog CDS the offsets have a
  mean of 199 uV and a sigma of 148 uV, and the fixed-pattern noise is 148.2 uV at every signal level. In
  digital CDS the offsets have a mean of -3.0 uV and a sigma of 0.7 uV, and the fixed-pattern noise rises
  from 0.75 uV dark to 1.38 uV at 200 mV, where the sink's output resistance (1.17 uV) takes over.
  Mismatch of C_pix against C_ramp is not in the model.

![noise histogram](histogram.png)

![fixed-pattern noise](fpn.png)

## Area

| block | area | source |
|---|---|---|
| core: bias, sink, preamplifier and band limit | 25,519 um2, 1,112 fF of wiring | extracted layout, `signoff run signoff/core.toml` |
| latch | at least 832 um2 of device footprint | schematic, `python3 doc/latch_area.py`; not drawn, wells, guard rings and wiring not counted |
| reference: sample switch and hold | at least 1,062 um2 of device footprint | schematic, `python3 doc/latch_area.py cells/reference.spice`; not drawn |
| column digital part (seq and counter) | 2,925.3 um2 of standard cells (303 cells) | OpenROAD on sky130hd, bench flow of `signoff run signoff/siecol.toml` |

![core layout](core.png)
