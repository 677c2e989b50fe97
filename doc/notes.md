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

## Recorded runs
All on the schematic, through `signoff sim` unless said otherwise.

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

Not run: the crossing with passives against transistors (no corner of the lock sets it), and the
overdrive run with the latch input level 100 mV low. Both are on the pending list.
