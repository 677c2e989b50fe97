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

RESULTS_TABLE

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

doc/gmid.png is written by `make gmid` (copied from build/gmid). benches/channel.sp and
benches/channel_fine.sp are written by `make decks`.
