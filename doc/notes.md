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
