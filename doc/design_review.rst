Design review of the channel plan
=================================

The plan was reviewed for headroom, range, stability and start-up at the worst corner, for the
sequencer's cases and for the CPU time of the runs. A second reading of the plan added two cases on the
sequencer (S1 and S2). A review of the first landing's netlists and benches, with a waveform run of the
channel at ss_cold, added R1 to R6. A review of the drawn core, the model and the logic added R7 to R12.
A review of the column counter, both CDS modes, the held reference and the band limit, with the plan for
the column strip and the bank's ramp buffer, added R13 to R21. R10 (a column strip that tiles), R15,
R16 and R20 are fixed. R8 (supply rejection) is met at tt and ff_hot but still short at ss_cold, where
R14 traces it and the rows stay in signoff/pending. R13, R17 to R19 and R21 are later work and have no
test yet. Each row gives the failing case, its severity, the fix and the test or run that covers it.
Results are those of the runs named in doc/notes.md.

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
     - preamp_devices (schematic): tail Vds - Vdsat and tail current at every corner and at the
       crossings; preamp_gain and function at ss_cold on the extracted core
   * - 2
     - The StrongARM's input common mode sat near a minimum-length lvt threshold at -20 C.
     - high
     - Input common mode is vaz. The input pair is nfet_01v8_lvt with L of at least 0.5 um.
     - overdrive bench at every corner; rows overdrive_low_time and overdrive_low_correct run the latch
       with its inputs 100 mV below vaz at every corner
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
     - channel bench with a -2 mV conversion at every corner; logic bench cases for a pixel crossed
       before the lock arms, an unknown dec and a glitching dec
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
     - model_trip at every corner; the model bench fits each term from its own block runs
   * - 8
     - A fault planted in the schematic of a drawn core changes nothing that is simulated.
     - medium
     - A fault in the drawn core patches the schematic and the layout script together.
     - fault same_size_diode patches cells/core.spice and layout/core.tcl together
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
     - sink_devices (schematic) prints the bottom devices' Vds - Vdsat; rows sink_knee and sink_rout
   * - 11
     - The CPU total of the runs came to about 50 minutes on two cores.
     - low
     - Power comes from the channel bench, the offset bench is short, faults aim at short benches.
     - CI on two cores, recorded in doc/notes.md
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
     - logic bench case of an over-range pixel followed by a reset that reads crossed
   * - R1
     - With the cascode bias diode at the unit's size (w=2 l=8) the sink still holds sink_flat (0.88,
       0.99, 0.81 % at tt, ss_cold, ff_hot), because the reference leg starves in step with the sink.
       What the slip costs is swing and output resistance (knee 0.45, 0.49, 0.42 V; Rout 31, 28,
       35 MOhm), so the planned fault could not fail its row.
     - medium
     - Rows sink_knee (at most 0.4 V) and sink_rout (at least 200 MOhm at 1.0 V) in
       signoff/siecol.toml, each with its reason. The fault same_size_diode is aimed at sink_rout.
       sink_flat stays the locked row.
     - sink bench on the extracted core at every corner; fault same_size_diode caught by sink_rout
   * - R2
     - The sink, preamp and startup benches read @m...[vds], [vdsat] and [id] of named instances,
       which extraction renumbers.
     - high
     - Every figure that a row reads comes from node voltages and port currents: the sink current
       from i(vcol), start-up from the column current through a series source and from the core's
       own supply current, the preamp bench from labelled nets. Device figures moved to
       sink_devices, preamp_devices and noise_devices, which no row reads and which run with
       --schematic. The compare-mode noise term, which summed devices by name, now comes from
       g2 - g1 (see R4).
     - every row of signoff/siecol.toml runs on the extracted core
   * - R3
     - Under a layout fault only nets labelled in the top cell can be probed.
     - medium
     - g1, g2, vout, vaz, vbn, vcn, mid and tail are labelled on metal in the core's top cell, and
       the benches probe them as v(xcore.g1) or v(xchannel.xcore.g2).
     - LVS of signoff/core.toml; the channel, noise, azloop, preamp and sink benches on the
       extracted core; fault ramp_beside_g1 reads the trip through them
   * - R4
     - The noise row was 236 of 250 uV at ff_hot, and extraction adds capacitance on g1, g2 and vout.
     - medium
     - The compare term now reads the density of g2 - g1 near 1 MHz with the vaz pin grounded
       through 1 F, divided by the tracking T/(1 + T) that the same bench measures. At tt on the
       schematic it reads 17.6 nV/rtHz, against 16.5 nV from the old device sum, which carried the
       factor T/(1 + T) = 0.95 without dividing it out. The bench says that the
       term leaves out the latch input sections' filtering, so it is conservative. Extracted, the
       row is met at every corner, so the circuit was not changed.
     - noise bench: 212, 183, 246 uV on the schematic and 206, 177, 240 uV with the extracted core
   * - R5
     - The trip figures carry the simulator's tolerance on v(col), about 0.09 mV at ss_cold, and
       model_trip (0.5 mV) will compare two such figures.
     - low
     - The channel was run once at tt with reltol 1e-5 (make reltol) and the move of each trip
       figure recorded.
     - make reltol, doc/notes.md
   * - R6
     - A ramp wire beside g1 needs about 20 fF to move the 200 mV conversion past the 2 mV row at
       ff_hot.
     - medium
     - The planted slip is a metal5 ramp strap, 10 um wide, along the hold array over the g1
       bridges. Extraction gives 49 fF from ramp to g1 and LVS still matches.
     - fault ramp_beside_g1, caught by trip_tt (3.50 mV at 200 mV at tt, and one conversion in error)
   * - R7
     - The model's fixed-pattern noise is 215 uV sigma over 2,000 columns, as large as the temporal
       noise. Column offsets of that size show as vertical stripes.
     - high
     - A digital CDS mode. The column counter counts down through a reset ramp of 128 clocks and up
       through the signal ramp, so every offset common to both decisions cancels. The analog mode
       stays the default and keeps every locked row. In digital CDS a 0.6 pF load switched onto vout
       cuts the preamplifier's band, since the lag is common to both decisions, which brings the
       code's noise under 150 uV.
     - rows dcds_function and dcds_code_error (channel_dcds at -2, 0, 50 and 200 mV), dcds_offset (30
       samples at each corner, offset_dcds), dcds_model; the model's FPN in both modes (make fpn);
       dcds_noise, az_band_phase_margin, overdrive_quiet_time and overdrive_quiet_correct; fault
       bandlimit_open, caught by dcds_noise
   * - R8
     - vout follows VDD through the PMOS mirror and vaz does not, so a supply step after auto-zero
       moves the trip by 37 to 50 uV per mV.
     - medium
     - The latch compares vout with ref, vout's own level held at the end of auto-zero on 2 pF
       returned to vdd (cells/reference.spice), and the latch's reference-side caps return to vdd.
       vout's own supply gain is 1.34 at ss_cold, above what a held node can follow, so that corner
       is still short of 40 dB; a differential preamplifier or an active reference is later work.
     - rows psr_analog and psr_dcds (benches/psr.sp, both modes, every corner); the model's supply
       term from the model bench's supply run
   * - R9
     - The compare-mode noise term took the density of g2 - g1 at 1 MHz only, without the lvt pair's
       flicker noise.
     - low
     - The noise bench integrates the amplifier's input density from 100 Hz to 1 MHz, less its white
       part, weighted by 4 sin^2(pi f T) with T the longest hold of each mode (43.51 us analog,
       46.02 us digital), and prints it as flicker_uv and dcds_flicker_uv.
     - noise bench at every corner (rows noise and dcds_noise); tests/test_noise_flicker.py runs the
       bench's own integration lines on densities with known integrals
   * - R10
     - The core is 131 by 195 um and can't tile at a column pitch.
     - medium
     - The core, the reference and the latch are drawn as leaves 20 um wide and stacked into the strip
       `channel`, 20 by 690 um, with vdd, vss, ramp, clk, az, band and en on tracks that cross it, col and
       iref at the pixel edge and dec at the far edge. Two strips abut as the cell `pair`.
     - signoff/core.toml, latch.toml, reference.toml, channel.toml (overdrive rows on the extracted strip
       and its LEF) and pair.toml (DRC across the join and the crosstalk row)
   * - R11
     - overdrive_low drove a fixed 7.2 mV (later 6.75 mV) at the pins from an attenuation that was
       not the extracted core's, and startup.sp repeated the core-to-latch wire loads by hand.
     - low
     - overdrive_low measures the attenuation and the gain in its own first run and drives
       0.5 mV times the attenuation times the lesser of that gain and the preamp_gain floor of 30.
       The wire loads are one subcircuit, strip_joins in cells/channel.spice (the runs between the
       strip's leaves, from its extraction), used by the channel and by startup.sp.
     - rows overdrive_low_time and overdrive_low_correct; startup
   * - R12
     - The sequence timing was written three times and ngspice figures were parsed in three places;
       a second mode would have added a fourth copy.
     - low
     - timing/timing.toml is the one source. The RTL reads rtl/timing_pkg.sv, which timing/timing.py
       types out from it, and the channel deck generator and the model read it through
       timing/timing.py. One parser of "name = value" lines, in model/figures.py.
     - tests/test_timing.py fails when the package differs from the source or when a timing number
       is written elsewhere in rtl/, benches/ or model/; tests/test_channel_deck.py fails when a
       committed deck or benches/column_bench.inc differs from the generator's output
   * - R13
     - The column's digital part draws 166.5 uW at 50 MHz, 2.4 times the analog column, 95 % of it in
       the clock tree and the flops' internal power.
     - medium
     - Not fixed here. A bank sequencer shared by the columns and a per-column part whose counter clock
       is gated by the lock, placed at the strip's width, are later work.
     - none yet; the flow's power of the digital part is recorded at each landing
   * - R14
     - Supply rejection at ss_cold is 38.5 dB: with g1 and g2 held, vout follows the supply by 1.34,
       which the held reference (0.97) can't follow, and the excess was not traced to a device.
     - medium
     - Traced (doc/notes.md, trace of vout's supply gain). Only the mirror load carries the supply into
       vout. M1 works at 0.23 V of Vds at ss_cold, under the diode node at VDD - VSG, while M2 sits at
       the auto-zero level, so M1's drain conductance is 1.6 times M2's and gives vout 1.41 V per volt.
       With equal drain conductances the same equations give 0.97 to 1.03 at every corner. The change it
       points at, a cascode on both drains of the pair or a differential preamplifier, is the third
       attempt and later work; psr_analog and psr_dcds stay in signoff/pending at ss_cold.
     - psr_trace bench (`make psr-trace`, schematic core, every corner); psr bench
   * - R15
     - 22 um MIM units don't fit a 20 um strip. C_pix and C_ramp alternating three and three leave
       their centroids a unit apart, and g2's plates would face the neighbour's col across the join.
     - medium
     - Units 15 um wide with grounded metal3 and metal4 shield rails along both long edges, C_pix and
       C_ramp as six half units each in ABBA order along the column (P R R P, three times), stacked over
       the devices. The core is 20 by 525 um, and every row was run again on its extraction.
     - signoff/core.toml; every row of signoff/siecol.toml; the pair's crosstalk row
   * - R16
     - A 0.5 V step on one neighbour understates the array: a saturated column falls about 0.75 V, and
       each column has two neighbours.
     - medium
     - The crosstalk bench drops the aggressor's column over its full swing during the victim's ramp,
       in each direction across the join, and the row holds the two shifts together to 0.05 mV.
     - row crosstalk in signoff/pair.toml; fault fault_g2_at_edge, which runs g2 along the long edge and
       fails it
   * - R17
     - A ramp buffer built as a follower has a gain of 0.8 to 0.87, which moves a 200 mV conversion by
       30 to 50 mV and shows as bands every 128 columns.
     - high
     - Later work: a closed loop of unity gain, with rows for gain within 0.1 % and phase margin at
       both loads.
     - none yet
   * - R18
     - One aggressor instance with m=127 on one bench pixel and one reference starves the pixel, and a
       dropped m would pass the streak row by construction.
     - medium
     - Later work: the aggressors' pixel and reference multiplied with the channel, and the bench
       prints the aggressors' supply current over one column's.
     - none yet
   * - R19
     - A streak row of 0.1 mV is ten times what the plan allows for row noise, and codes can't show
       10 uV.
     - medium
     - Later work: a streak row of 10 uV read on the far column's ramp pin as the difference of two
       runs, and the buffer's output impedance as a figure.
     - none yet
   * - R20
     - A column that falls 100 mV before the reset ramp raises reset_miss, but its code reads 58 to
       81 mV, a dim grey where the pixel is saturated.
     - medium
     - The counter loads full scale (2047) whenever a flag is set: a reset ramp that never crossed, a
       signal ramp that ran out, or a count past the top. A sun reads white without the readout's help.
     - logic bench case digital_black_sun (and every flagged case of the bench); channel_sun
       (`make sun`), one transistor run recorded in doc/notes.md
   * - R21
     - A 420 mV pixel step on the product's full ramp reads 1.8 to 2.3 mV of code error, because the
       benches read the column's ideal 1.18 us after the transfer while it still slews.
     - medium
     - Later work: the ideal taken from the column at the decision instants, and a digital case near
       the top of the column's linear range on the product's ramp.
     - none yet
