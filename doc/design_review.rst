Design review of the channel plan
=================================

The plan was reviewed for headroom, range, stability and start-up at the worst corner, for the
sequencer's cases and for the CPU time of the runs. A second reading of the plan added two cases on the
sequencer (S1 and S2). Each row gives the failing case, its severity, the fix and the test or run that
covers it. Results are those of the runs named in doc/notes.md.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - A gate shorted to the PMOS mirror puts the auto-zero level at VDD - VSG, 0.43 V at ss_cold and
       1.62 V, which starves the lvt pair's tail.
     - high
     - g2 is auto-zeroed to vout only. g1 is sampled from vaz, an lvt diode over a res_high_po drop.
       The switches are nfet_01v8_lvt. The mirror load runs in weak inversion (VSG 1.14 V at ss_cold).
     - preamp bench: tail Vds - Vdsat and tail current at every corner, and at 1.62 V at ff and 85 C;
       preamp_gain and function at ss_cold
   * - 2
     - The StrongARM's input common mode sat near a minimum-length lvt threshold at -20 C.
     - high
     - Input common mode is vaz. The input pair is nfet_01v8_lvt with L of at least 0.5 um.
     - overdrive bench at every corner (the 100 mV low input run is not built yet)
   * - 3
     - Kickback on vout (about 400 kOhm) is still there at the next edge, 0.2 to 0.8 mV at the input.
     - high
     - vout and vaz reach the latch through res_high_po and MIM sections of equal source time
       constant.
     - kickback bench (channel at its trip point, clock running against gated); trip_tt; offset at
       ff_hot
   * - 4
     - A dark conversion whose offset reads crossed locks at the ramp step; a stale SR state and a cut
       clock pulse add more false locks.
     - high
     - The latch runs from the start of settling behind an enable latched while clk is low. The lock
       arms two clocks after the step, accepts only not crossed to crossed, and reads an unknown dec
       as not crossed.
     - channel bench with a -2 mV conversion at every corner; the logic bench is not built yet
   * - 5
     - At tt the lag, one ramp step, one clock of registration and kickback pass 1 mV.
     - medium
     - The trip is read at the latch edge that fired, the ramp steps on the falling edge, and the
       preamplifier's time constant is about 20 ns.
     - channel at tt with the ramp at 0.25 and 0.0625 mV per clock (make slope)
   * - 6
     - The noise budget held only the capacitors' kT/C.
     - medium
     - C_pix and C_ramp are 3 pF, C_hold 6 pF, the latch input caps at least 75 fF, vaz filtered.
     - noise bench at every corner, each term printed
   * - 7
     - The model had no dynamic terms.
     - medium
     - The model carries the preamplifier pole, latch RC, kickback, staircase phase and pixel
       impedance.
     - model_trip; the model is not built yet
   * - 8
     - A fault planted in the schematic of a drawn core changes nothing that is simulated.
     - medium
     - A fault in the drawn core patches the schematic and the layout script together.
     - faults check after layout; not built yet
   * - 9
     - A transmission gate leaks into g2 while vout sits at VDD through a long conversion at ff_hot.
     - medium
     - NMOS-only lvt switches held at 0 V.
     - channel at ff_hot prints the drift of g2 - g1 from release to trip; the same at ff, 85 C,
       1.62 V (make crossings)
   * - 10
     - An exact quarter-size diode in moderate inversion leaves the sink's bottom device out of
       saturation.
     - medium
     - Unit devices at an overdrive near 0.18 V on L = 8 um; cascodes at twice the unit's W/L.
     - sink bench prints the bottom devices' Vds - Vdsat and Rout at 1.0 V at every corner
   * - 11
     - The CPU total of the runs came to about 50 minutes on two cores.
     - low
     - Power comes from the channel bench, the offset bench is short, faults aim at short benches.
     - one whole signoff run on two cores in CI: 755 s, CI in all 797 s (doc/notes.md)
   * - S1
     - After power-up with az low, C_hold is empty and the vaz leg cannot charge it within the first
       auto-zero, so the first conversion's reference is low.
     - high
     - seq holds az on during reset and between conversions. The vaz leg carries four units (4 uA).
     - channel bench starts from zero supply with C_hold discharged, first conversion at -2 mV
   * - S2
     - After an over-range pixel the lock stays armed, and the next pixel's reset trips it.
     - medium
     - seq ends each conversion after RAMP_CYCLES clocks from the step: the lock disarms, cmp_en
       falls and az returns. An over-range pixel ends with trip low.
     - logic bench sequence (not built yet, on the pending list)
