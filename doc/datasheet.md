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

The analog column is drawn as one strip 20 um wide and 690 um long, with the pixel column entering at
one end and the decision leaving at the other, so that a bank places one strip per column at a 20 um
pitch (see Layout).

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
| reset_miss | output | the reset ramp never crossed; code reads 2047 |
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
with trip low in analog CDS and with over_range set in digital CDS. In digital CDS either flag loads the
code with full scale (2047). A pixel that is very bright during reset (the black sun) lets the column
fall before the reset ramp, which then never crosses, so it reads white with reset_miss set rather than
as a dim grey. In digital CDS the latch rests from
each lock to the ramp's return (cmp_en low), which saves its power through most of the signal ramp. A
start or a reset before the end drops the conversion without a valid strobe.

## Results

Every figure below comes from `signoff run` in the CI run on a clean clone of commit 70764b9, recorded
in doc/notes.md, unless the source column says otherwise. In signoff/siecol.toml the core, the reference
and the latch are their extracted netlists (each drawn in Magic, DRC clean and LVS matched in its own
configuration), with the runs between them as the strip's extraction gives them. Corners are tt (1.8 V,
27 C), ss_cold (1.62 V, -20 C, passives high) and ff_hot (1.98 V, 85 C, passives low). The offsets come
from the same 30 fixed-seed mismatch samples at each corner. The noise is an estimate from .noise, since
ngspice has no periodic noise analysis. Analog limits are the specification's, and the digital CDS limits
are the project's own rows. Digital CDS runs with the band limit in.

Each cell gives tt, ss_cold and ff_hot.

| figure | analog CDS limit | analog CDS | digital CDS limit | digital CDS | source |
|---|---|---|---|---|---|
| conversions in error | 0 | 0, 0, 0 | 0 | 0, 0, 0 | whole channel with the column logic in the loop (channel, channel_dcds) |
| trip or code error at -2 mV | 1 mV at tt, 2 mV | 0.65, 0.29, 0.77 mV | 0.5 mV | 0.16, 0.04, 0.02 mV | same |
| same, dark | same | 0.50, 0.25, 0.75 mV | 0.5 mV | 0.00, 0.00, 0.00 mV | same |
| same, 50 mV | | | 0.5 mV | 0.12, -0.02, 0.00 mV | channel_dcds |
| same, 200 mV | same | 0.51, 0.31, 0.75 mV | 0.5 mV | 0.26, 0.06, 0.24 mV | channel, channel_dcds |
| residual offset, mean -/+ 3 sigma | 3 mV | 0.12 to 1.04, -0.05 to 0.86, 0.26 to 1.22 mV | 0.25 mV | -0.0009 to 0.0018, -0.0015 to 0.0015, -0.0012 to 0.0018 mV | channel, 30 samples (offset, both passes) |
| input-referred noise | 250 uV | 177, 153, 205 uV | 150 uV | 87, 86, 100 uV | .noise estimate, flicker across the longest hold (noise) |
| supply rejection, 10 mV step after auto-zero or between the decisions | 40 dB | 53.9, 38.7, 52.8 dB (2.0, 11.6, -2.3 uV/mV) | 40 dB | 52.9, 37.1, 51.4 dB (2.3, 13.9, -2.7 uV/mV) | channel (psr), open at ss_cold |
| 0.5 mV overdrive, latch edge to settled output | 10 ns | 1.82, 2.65, 1.46 ns | 10 ns | 1.83, 2.65, 1.46 ns | channel (overdrive, overdrive_quiet) |
| wrong decisions at 0.5 mV overdrive | 0 | 0, 0, 0 | 0 | 0, 0, 0 | same |
| auto-zero loop phase margin | 60 deg | 97, 89, 95 deg | 60 deg | 96, 75, 95 deg | channel (azloop) |
| model against transistors | 0.5 mV | 0.004, 0.26, 0.25 mV | 0.5 mV | 0.00, 0.00, 0.25 mV | model bench (model, model_dcds) |

The digital code error is judged against the column's own swing from the reset step to the signal step,
and the trip error against the ideal edge of that swing. Both include up to one ramp step (0.25 mV) of
quantisation. The -2 mV pixel moves the column by 0.5 to 1.2 mV only, because the testbench pixel's
source follower is near the top of its range there.

The noise terms of each mode, at the channel input, are those of the same noise bench run.

| term (uV) | tt | ss_cold | ff_hot |
|---|---|---|---|
| analog: auto-zero sample | 128.7 | 96.3 | 152.3 |
| analog: compare, white | 91.7 | 96.8 | 106.7 |
| analog: compare, flicker across 43.51 us | 26.5 | 19.5 | 29.6 |
| analog: column, both samples | 74.4 | 64.8 | 79.9 |
| analog: latch inputs | 9.7 | 12.8 | 11.8 |
| analog: reference sample | 6.6 | 5.1 | 7.6 |
| analog: sum | 177.0 | 153.0 | 205.0 |
| digital: compare, two decisions, band limit in | 67.6 | 70.2 | 81.6 |
| digital: compare, flicker across 46.02 us | 26.6 | 19.6 | 29.8 |
| digital: column through the band limit, both decisions | 45.6 | 41.9 | 47.6 |
| digital: latch inputs, two decisions | 14.1 | 16.2 | 17.1 |
| digital: sum | 86.9 | 85.7 | 100.5 |

The output's time constant is 41, 39 and 43 ns with the load out and 160, 161 and 155 ns with it in,
slower than on the former core (26 ns). vout's wiring in the core grew from 53 to 91 fF, and the drawn
latch loads vout with wiring of its own. The latch's reference follows the supply by 0.97, while vout with its inputs held
follows it by 1.02 at tt, 1.30 at ss_cold and 0.90 at ff_hot (the model bench's supply run). The rest is
what the trip moves, and at ss_cold it is more than 40 dB allows. doc/notes.md traces it to the pair's
drains.

| figure (both modes) | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| sink current change, 0.5 V to VDD - 0.4 V | 1 % | 0.056 % | 0.042 % | 0.083 % | extracted core alone |
| sink knee (1 % below the 1.0 V current) | 0.4 V | 0.28 V | 0.25 V | 0.315 V | extracted core alone |
| sink output resistance at 1.0 V | 200 MOhm | 580 MOhm | 732 MOhm | 436 MOhm | extracted core alone |
| 0.5 mV overdrive, latch inputs 100 mV below vaz | 10 ns | 2.15 ns | 2.93 ns | 1.85 ns | channel, drive from the run's own attenuation and gain |
| wrong decisions there | 0 | 0 | 0 | 0 | channel |
| 6.8 mV at the latch pins, common modes 0.6 and 0.9 V | 10 ns | 2.99 ns | 5.83 ns | 1.97 ns | extracted latch alone (latch) |
| wrong decisions there | 0 | 0 | 0 | 0 | same |
| 0.5 mV overdrive on the extracted strip | 10 ns | 1.83 ns | 2.64 ns | 1.46 ns | extracted strip (signoff/channel.toml, overdrive) |
| held reference's drift over a digital conversion, vout at 0 V and at vdd | 1 mV | -0.066, 0.003 mV | -0.061, -0.007 mV | -0.146, -0.038 mV | extracted reference alone (reference) |
| crosstalk from the neighbours' columns, both directions together | 0.05 mV | 0.0050 mV | 0.0034 mV | 0.0072 mV | extracted pair (crosstalk) |
| start-up, currents within 1 % | 20 us | 4.6 us | 4.8 us | 4.6 us | channel |
| preamplifier gain | 30 | 56.2 | 56.7 | 53.3 | channel |
| power with the sink, analog CDS conversion | 120 uW | 77.3 uW | | | whole channel |
| logic bench of both modes, failed checks | 0 | 0 | | | Icarus, bench logic |
| unknown outputs after reset | 0 | 0 | | | Icarus, bench logic |
| flow violations (routing, DRC, antenna) | 0 | 0 | | | OpenROAD, bench flow |
| setup and hold slack, slow and fast, 5 % derate | 0 ns | 0.36 ns, 0.20 ns | | | OpenROAD, bench flow |
| power of the column's digital part | | 151.8 uW | | | OpenROAD, typical Liberty, activity of one conversion in each mode |

The crosstalk is 0.04, 0.08 and -0.06 uV from the left strip onto the right and -5.0, -3.3 and -7.2 uV
from the right onto the left. With g2 run along the strip's long edge (the planted fault) it reads 0.78 to
1.15 mV. The stretch aims are not all met: the offset is within 1.5 mV at every corner and the noise is
under 180 uV at tt and ss_cold, but 205 uV at ff_hot (doc/notes.md, analog noise attempts). The digital
part's power is mostly the clock of its flops at 50 MHz, which clock gating of the counter would cut.
That is left for later work.

![sink current against column voltage](sink.png)

## Model

model/channel.py models one conversion in the time domain. The model bench (`model` in
signoff/siecol.toml) simulates the blocks at each corner, fits the parameters below, and compares the
model with a 20 mV transistor conversion of its own. In the CI run the model's trip error and the
transistors' fall on the same ramp step at tt and one step apart at ss_cold and ff_hot (0.004, 0.26 and
0.25 mV). In the plot of trip error against column swing each band spans the model's trip error over one
ramp step, and the points are the channel bench's conversions.

![trip error against column swing](trip.png)

The parameters are those that the model bench printed in the CI run.

| parameter | tt | ss_cold | ff_hot | block run |
|---|---|---|---|---|
| preamplifier gain (V/V) | 56.2 | 57.0 | 53.1 | preamplifier, latch as load |
| preamplifier pole (ns) | 41.7 | 39.8 | 43.1 | same |
| attenuation, ramp and pixel | 0.4946, 0.4946 | 0.4946, 0.4946 | 0.4948, 0.4948 | divider, vout held |
| vout - vaz after auto-zero (mV) | 4.0 | -7.2 | 14.0 | preamplifier |
| ref - vaz after auto-zero (mV) | -0.17 | -6.63 | 6.36 | preamplifier |
| recovery from the clamp (mV) | 8.0 | 8.3 | 7.3 | approach |
| latch offset at the pins (mV) | -2.42 | -2.36 | -2.48 | latch alone |
| latch input lag (ns) | 6.7 | 7.9 | 5.6 | latch alone |
| kickback residue at the pins (mV) | 0.61 | 1.12 | 0.01 | preamplifier and latch, clock running against gated |
| supply gain of vout and of ref | 1.016, 0.966 | 1.297, 0.968 | 0.897, 0.964 | supply, 10 mV step, clock stopped |
| column jump per ramp volt | 0.43 | 0.46 | 0.40 | preamplifier |
| column time constant (ns) | 87.0 | 82.9 | 89.2 | same |
| pixel output resistance (kOhm) | 29.3 | 26.1 | 32.3 | pixel and sink, .ac |
| sink output resistance (MOhm) | 580 | 733 | 436 | sink, .dc |
| column lift while the ramp climbs (mV) | 0.47 | 0.47 | 0.44 | column jump and time constant |

The supply term is (vout's supply gain less ref's) over the gain and the attenuation: 1.8, 11.7 and
-2.5 uV per mV at the input, against 2.0, 11.6 and -2.3 uV per mV that the psr bench measures with the
latch running.

In digital CDS the model converts the reset level against the reset ramp and the signal level against
the signal ramp with the same preamplifier, latch and column terms, and takes the difference of the two
counts. The terms that cancel are those common to both thresholds: the residue after auto-zero, the
clamp recovery, the latch offset and lag, and the kickback residue. The terms that stay are written out
by the model bench's digital run (`model_dcds`), for a 20 mV signal at each corner. The model does not
hold the band limit yet, so its preamplifier in this mode is that of the analog mode (signoff/pending).

| term of the digital code error (mV) | tt | ss_cold | ff_hot |
|---|---|---|---|
| common threshold, cancelled | 0.474 | 0.276 | 0.648 |
| ratio of the pixel's attenuation to the ramp's | -0.000 | 0.001 | -0.000 |
| drift of g2 - g1 between the decisions | -0.028 | -0.016 | -0.034 |
| sink's output resistance | 0.001 | 0.000 | 0.001 |
| ramp quantisation | 0.095 | 0.013 | -0.110 |
| model's code error | 0.066 | -0.002 | -0.145 |
| transistors' code error, same conversion | 0.066 | -0.002 | 0.105 |

The codes agree at tt (45) and ss_cold (30) and are one step apart at ff_hot (56 against 57), where the
quantisation decides on which side of a ramp step each threshold lands.

The model predicts what the transistor runs cannot reach. Both results below read the figures of the CI
run and come from the model, not from transistors.

- Noise histogram (`make histogram RUN=` the CI run's build/signoff/siecol): 100,000 dark conversions of
  one column at tt in each mode. The noise bench's auto-zero and column terms are drawn once per
  conversion and its compare and latch terms at every decision, the compare term correlated from one
  clock to the next through the preamplifier's pole. In analog CDS the trip codes spread with a sigma of
  191 uV (the noise bench's 177 uV with the ramp's quantisation). In digital CDS the codes spread with
  147 uV, the noise bench's 87 uV with the quantisation of two decisions, and with the compare term still
  correlated over the analog mode's pole. Every conversion locked.
- Column fixed-pattern noise (`make fpn RUN=` the same): 2,000 columns at tt, each with an offset drawn
  from the mismatch run of its mode and a column level drawn over 0.5 V. In analog CDS the offsets have a
  mean of 582 uV and a sigma of 154 uV, and the fixed-pattern noise is 154.0 uV at every signal level. In
  digital CDS the offsets have a mean of 0.5 uV and a sigma of 0.4 uV, and the fixed-pattern noise rises
  from 0.45 uV dark to 1.25 uV at 200 mV, where the sink's output resistance (1.17 uV) takes over.
  Mismatch of C_pix against C_ramp is not in the model.

![noise histogram](histogram.png)

![fixed-pattern noise](fpn.png)

## Layout

The analog column is one strip cell, `channel`, 20.0 um wide and 689.97 um long, drawn by
layout/channel.tcl from three leaves that each have a script and a configuration of their own. A bank
places strips side by side at a 20 um pitch. Coordinates below are in the strip, with the pixel edge at
y = 0.

| leaf | y (um) | contents |
|---|---|---|
| core | 0 to 524.7 | bias generator and sink at the pixel end, vaz filter, C_pix and C_ramp in ABBA order, the pair and load, C_hold, band load |
| reference | 525.7 to 601.685 | T-switch, its drivers and the 2 pF hold |
| latch | 602.685 to 689.97 | input sections, StrongARM, SR latch, clock gating and output |

| pin | edge or track | layer | position (um) |
|---|---|---|---|
| col | pixel edge | metal2 | x 9.8 to 10.2 |
| iref | pixel edge | metal2 | x 15.8 to 16.2 |
| dec | far edge | metal2 | x 9.8 to 10.2 |
| ramp | crossing track | metal1 | y 169.35 to 169.85 |
| vss | crossing tracks | metal1 | y 292.5 to 293.5, 526.7 to 527.7, 665.0 to 666.0 and 686.97 to 687.97 |
| vdd | crossing tracks | metal1 | y 297.5 to 298.5, 535.185 to 536.185 and 674.645 to 675.645 |
| az | crossing tracks | metal1 | y 299.0 to 299.5 and 526.0 to 526.4 |
| band | crossing track | metal1 | y 504.8 to 505.3 |
| clk | crossing track | metal3 | y 683.57 to 683.97 |
| en | crossing track | metal3 | y 684.41 to 684.81 |

Every shape but the crossing tracks and the vss shields keeps 0.7 um from the long edges. The shields run
on metal3 and metal4 along both long edges of the core's MIM units and merge with the neighbour's, and
metal3 vss sheets cover the vaz and C_hold groups. vout and ref join the leaves on metal2 at x = 10 and
13 um. The LEF abstract is build/layout/channel.lef.

## Area

| block | area | source |
|---|---|---|
| analog column strip (core, reference, latch) | 20 x 689.97 um, 13,799 um2 | extracted layout, `signoff run signoff/channel.toml` |
| of which the core | 20 x 524.7 um, 10,494 um2 | extracted layout, `signoff run signoff/core.toml` |
| of which the reference | 20 x 75.985 um, 1,520 um2 | extracted layout, `signoff run signoff/reference.toml` |
| of which the latch | 20 x 87.285 um, 1,746 um2 | extracted layout, `signoff run signoff/latch.toml` |
| column digital part (seq and counter) | 2,935 um2 of standard cells (308 cells) | OpenROAD on sky130hd, bench flow of `signoff run signoff/siecol.toml` |
| whole column | 16,734 um2 | the two above |

![the strip, pixel edge on the left](strip.png)

![two strips at the join, around the preamplifier](pair_join.png)

![the core, pixel edge on the left](core.png)
