.. ============================================================================
.. design_review.rst  review table of the plan and its fixes
.. ============================================================================

===============
 Design review
===============

1. Findings
===========

The plan was reviewed before design by reviewers who had only the
specification and the plan. Each finding below gives the failing case, its
severity, the fix in the design and the test or run that covers it. Where a
finding is covered by a part that is not built yet, the table says so.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At slow_cold (1.08 V, -40 C) every switch near 0.54 V has both
       thresholds above 0.6 V, the x1 and adder paths included, and a
       comparator input at mid-rail leaves either input pair below threshold.
     - serious
     - Every switch near mid-rail is a transmission gate with L = 0.3 um and
       Wp = 3 Wn (insw is 8/24 um). Path limits 2.2, 10 and 20 kOhm at every
       corner. The adder resets its comparator-side plates to VCMI and the
       StrongARM has a PMOS input pair.
     - The switches bench and the comparator bench, both run at slow_cold
       (section 2). The modulator rows at slow_cold.
   * - R2
     - With a constant IBIAS the weak-inversion input pair loses gm as 1/T,
       so the hot corners fail settling and gain.
     - serious
     - Corner slow_hot added; the OTA targets are set at slow_hot.
     - The settling, loop1 and loop2 rows at slow_hot. Crossing runs at fast
       and hot at 1.08 V (section 3).
   * - R3
     - In an AC or noise run the OTA inputs and the CMFB node touch only
       capacitors and gates, so leakage sets their operating point.
     - serious
     - The OTA brings its CMFB node out as a port. The loop benches hold the
       inputs at VCMI and CMFB at the level found by a short transient,
       through DC paths open at the analysed frequencies, and print both.
     - loop1 and loop2 at every corner (vin_cm and vcmfb); the noise bench.
   * - R4
     - Phase margin checked only in the integrating phase; the sampling
       phase has the higher feedback factor and lighter load.
     - serious
     - The loop rows run in both phases with the real load of each.
     - The locked rows gain, pm and cm_pm of each OTA at phase 1 and 2.
   * - R5
     - 4,669 Hz is not coherent in 65,536 samples at 6 MHz.
     - serious
     - 51 cycles in 65,536 samples (4,669.19 Hz), Hann window, bins 48 to 54.
     - Not built yet: the model and its SNDR measurement are later work, and
       the sndr row stands in signoff/pending.
   * - R6
     - OTA noise referred through Cs/Cf reads at least 3.2 times high, and
       kT/C at the nominal 2 pF understates fast_hot.
     - serious
     - OTA noise referred to its own differential input; kT/C from Cs1
       measured at the corner's temperature.
     - The noise row at every corner; tests/test_noise.py checks the
       in-band integration with white and 1/f densities and kT/C per corner.
   * - R7
     - The SNDR budget was a mean over noise seeds; a fixed seed can land
       below 80 dB.
     - serious
     - Resonator g of one minimum cap_cmim (Cg, 1.14 um square) against Cf1.
     - Cg is in integrator1. The sndr row and the seed-spread target belong
       to the model, which is not built yet.
   * - M1
     - Integration window 74.3 ns at the widest non-overlap; input path
       gave too few time constants.
     - minor
     - Window stated as 74 ns or more; whole input path 2.2 kOhm or less.
     - The clocks bench (non-overlap) and the switches bench (r_input_ohm).
   * - M2
     - The bottom-plate switches kick VCMI by about 10 mV each cycle.
     - minor
     - VCMI has 3 pF of decoupling and a recovery rule: its time constant
       must be 30 ns or less.
     - The vcmi bench and its project row vcmi_recovery at every corner
       (24.1 ns or less, schematic).
   * - M3
     - A tie on the first decision could half-enable both reference
       switches and short REFP to REFN.
     - minor
     - The SR latch has a defined power-up state and dacdrv derives all
       four enables from D alone, break-before-make.
     - The comparator bench (powerup_d) and the startup row.
   * - M4
     - Nine 640-cycle transients take two waves on eight cores.
     - minor
     - 64 settling cycles; the bench's minutes set from a timed run.
     - The measured CI time in the README.

A second review of the plan gave the case below. It held for the plan and is
fixed in the design.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The plan did not say on which CLK edge BS changes. With PH1 high
       while CLK is low, BS would change just after the rising edge, where
       a decimation filter captures it.
     - serious
     - PH1 is high while CLK is high, so BS changes after the falling edge
       of CLK and is captured on the rising edge, where the modulator bench
       samples it.
     - The project rows bs_after_clk_fall and bs_capture_margin (clocks
       bench, every corner), and tests/test_bitstream.py, whose record
       would read a different mean if sampled on the falling edge.

The review of the first cut gave the findings F1 to F8, and the review of
the changed plan G1 to G5. They are listed below with the runs that cover
them. Figures of block benches come from `signoff sim` runs of the named
bench at tt, slow_cold, slow_hot and fast_hot on 23 December 2026, with ota1
extracted from its layout unless the row says schematic. Where a fix is not
made or a limit is still missed, the row says so and the limit stands in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Every long transient of the whole circuit stopped with "timestep too
       small" at the input pin (tt, -0.5 FS at 1.26 us). One Newton failure
       at a regenerative flip is retried from the failed iterate by the OSDI
       MOS devices and the capacitors, which gives NaN.
     - serious
     - The restart library restart/restart.c around the kit's psp103.osdi,
       built by `make restart` (also in .ci/run through `make check`) and
       loaded by the modulator and startup benches, now command benches
       that write their own .spiceinit (design notes, "Stopped
       whole-circuit transients").
     - tests/test_restart.py: a short inverter transient is bit-identical
       with and without the library, and the modulator at tt, -0.5 FS for
       12 cycles stops at 1.26 us without it and completes with it. The
       modulator and startup rows in `signoff run`, whose logs print the
       restore counts (section 4).
   * - F1b
     - With the clock generator's rppd delay resistors (F7), the long
       transients stopped again at 4.2 to 24 us (fast_hot and slow_cold,
       +0.5 FS) with NaN at the input pin, although the MOS library restored
       the accepted point. The resistors are r3_cmc.osdi devices, which the
       library did not wrap, and their internal nodes are numbered after
       every MOS node.
     - serious
     - restart/restart.c is built a second time around the kit's
       r3_cmc.osdi (`make restart` builds both), and the whole-circuit
       benches load both.
     - tests/test_restart.py: the inverter case now holds an rppd resistor
       and is bit-identical with and without both libraries. The same
       netlists that stopped completed 150 and 170 cycles with both.
   * - F2
     - VCMI followed VDD less a triode drop, 0.13 V at slow_hot and 0.57 V
       at fast_hot. At slow_hot the conducting mirror diode reached the
       tail node and the slew ratio fell to 2.6 (ota1) and 2.7 (ota2).
     - serious
     - VCMI is one input-device VSG (a replica at the rest density) below
       the VGS of a mirror-diode replica run at 3 to 4 times the ota1 peak
       density, with 3 pF of decoupling (cells/bias.sp).
     - The vcmi bench and its project rows at every corner (schematic):
       VCMI 0.311 to 0.368 V, tail margin 243 mV or more, input margin
       271 mV or more, recovery time constant 24.1 ns or less (limits 100,
       100 mV and 30 ns). The slew rows, section 5.
   * - F3
     - The in-band noise is 17 to 24 uVrms against 12, dominated by the
       control diodes, the shunts and the control pair.
     - serious
     - Not fixed. Control diodes and shunts of 1/1 um units (four times the
       area) gave 14.0 uVrms at tt but cut the phase margin to 41 to 55
       degrees and the slew ratio to 1.7 to 3.0 (design notes, "Noise,
       settling and slew of ota1"). The landed ota1 keeps the 0.5/0.5 um
       units.
     - The noise row at every corner: 17.11 to 23.655 uVrms, pending. The
       bench prints its five largest contributors. On the schematic they
       are the control diodes (33% each), the shunts (9% each) and a
       control-pair device (6%). On the extracted netlist every finger is
       its own device, so each lists near 4%.
   * - F4
     - The mirror diode idles at a small difference of two currents, so its
       pole is low and the rest current moves with mismatch.
     - serious
     - Not fixed. Shunt ratios for a rest current of 5 to 9% lowered the
       slew ratio below 4 at the hot corners. The landed shunt ratio is
       36/8, which leaves 1 to 4% over corners.
     - The project row pm_ota1_mismatch (8 samples at tt, both phases):
       52.25 degrees against 55 (extracted), pending after four attempts
       (design notes, "Noise, settling and slew of ota1"); the one that met
       it, shunts and control diodes of 1/1 um, starved the rest current to
       0.023 uA in the mirror diode at slow_cold and was not committed. The
       settling row: 73.3 to 77.6 ns (schematic), pending.
   * - F5
     - The output common mode of ota1 ended 103 mV above VCM at fast_hot
       and that of ota2 36 mV below at slow_hot.
     - serious
     - VBC, the rest level of each CMFB, comes from scaled replicas of both
       output stages (1/6 in ota1, 1/9 in ota2), so it follows the pull-up
       to pull-down imbalance over corners.
     - The project rows cm_error_ota1 and cm_error_ota2 (loop benches,
       every corner, both phases): 13.07 mV and 6.52 mV at worst. The
       startup row, section 5.
   * - F6
     - The noise and slew benches redrew the integrator network with fixed
       sizes that differ from the parents.
     - serious
     - The loop, noise and slew benches take every size from the parents'
       parameters (integrator1.sp, integrator2.sp, switch_sizes.sp) and
       load the OTAs with insw and the adder.
     - The benches as committed, and the rows they feed.
   * - F7
     - Clock generator nodes were kicked 0.34 V below ground and 0.38 V
       above VDD, and fed the NOR core with slow edges.
     - serious
     - Each delay is a minimum inverter driving an rppd resistor into a
       gate capacitor, squared by two short inverters. The clock input of
       every NOR stack sits next to VDD.
     - The project rows clock_node_low and clock_node_high (clocks bench,
       every corner): lowest node -39 mV, highest 47 mV above VDD
       (slow_cold), limits -50 and +50 mV. Non-overlap 2.88 to 4.07 ns,
       early to late 1.16 to 1.85 ns.
   * - F8
     - The README's run time was measured with other runs sharing the
       cores.
     - minor
     - The README gives the time of a whole .ci/run in a clean clone.
     - README, section 5: 4,073 s for commit 2bb6a28 with an empty HOME.
   * - G1
     - A rest current of 5 to 10% alone cannot put the mirror pole at 2.75
       times the crossover.
     - serious
     - Not met. The loop1 bench prints the mirror pole and its ratio to the
       crossover.
     - loop1: 12.2 to 27.4 MHz, 1.40 to 3.25 times the crossover, lowest
       at tt in PH1. The pm rows hold at every corner.
   * - G2
     - The area rule applied to the mirror diodes makes their node slow.
     - serious
     - The mirror diodes keep 4/0.4 um units. Shorter and smaller diodes
       (2/0.13 um) were tried and gave 25 to 35 degrees of margin at the
       crossover they allowed.
     - The loop rows; design notes, "Noise, settling and slew of ota1".
   * - G3
     - Control devices drawn narrower than the signal unit shift the rest
       share.
     - serious
     - Both input pairs are fingers of one 12/1 um unit in one
       common-centroid array with dummies, and the control diodes and
       shunts fingers of one 0.5/0.5 um unit (layout/ota1.py).
     - LVS of the drawn ota1. slew_ratio_mismatch over 8 samples, section
       5.
   * - G4
     - The loop and noise decks held the OTA inputs at VCMI, so a mismatch
       offset could rail the outputs.
     - serious
     - Both DC loops are closed through paths open at AC: each output
       feeds the opposite input with the shift VCMI - VCM, and the CMFB
       node a common-mode sense of the outputs. The deck stops with an
       error unless both outputs are within 20 mV of VCM.
     - loop1, loop2 and noise at every corner and on the mismatch samples,
       whose voided runs show the check working (2 of 8 loop2 samples at
       tt are voided, section 5). The loop decks reload the circuit before
       each of their four AC runs (row W1).
   * - G5
     - Startup as a plain deck stops at the first Newton failure, and CI
       cannot meet its 30 minute aim with 11 transients.
     - serious
     - Startup is a command bench with the restart libraries. CI keeps the
       11 points.
     - The startup row; the README's measured CI time.

The runs of this work gave the findings below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - In the loop decks the operating point of an AC run begun from the
       previous AC solution did not converge in some slow_cold cases; the
       transient operating point that ngspice fell back to read a crossover
       of 1.1 to 1.3 MHz in place of 5.7 MHz, or the run stopped, so the
       planted circuit fault voided a run instead of failing it.
     - serious
     - Each AC run starts from a reloaded circuit (alterparam and reset),
       with rshunt = 1e12 and the AC ports tied through 1 Ohm. Slow_cold
       PH2 mismatch sample 5, which the sign-off does not run, still falls
       back.
     - loop1 and loop2 at every corner, figures within 0.01 dB and 0.01
       degree of the earlier run (design notes, "Loop bench operating
       point after an AC run").
   * - W2
     - The planted fault ota1_shunt_starves_mirror drops gain_ota1 to
       41.5 dB at slow_cold, but its slow_hot runs are voided by the 20 mV
       output check of G4 (20.18 and 20.22 mV), and signoff counts a voided
       run as no catch.
     - minor
     - The check stays. Since the CMFB sources went in (commit 37cec05)
       every loop run of the faulted copy gives its figures, so the fault
       is caught and has left signoff/pending. A second fault,
       ota1_compensation_halved (compensation capacitors of 74 um in place
       of 104 um), guards the loop bench's phase margin.
     - The faults check of the sign-off run of commit 090d421:
       ota1_shunt_starves_mirror caught by gain_ota1 (26.74 dB at
       slow_cold, PH2, all 8 runs below 46 dB) and
       ota1_compensation_halved by pm_ota1 (37.06 degrees at tt, 7 of 8
       runs below 55).
   * - W3
     - Read on the rising edge of CLK, the integrator common modes during
       startup alternate with the bit, x1 from +37 to -30 mV at slow_cold;
       their cycle means lie 54 mV below to 28 mV above VCM.
     - serious
     - Built with H2. The CMFB devices of both OTAs get a current of
       their own (commit 37cec05), and ota1's CMFB loop crosses over at
       5.9 MHz or more. Five earlier attempts are in the design notes
       ("Common mode at the sampling edge during startup"), and the fix in
       "CMFB sources and the balance of ota2".
     - The startup row, met at every corner in the sign-off run of commit
       090d421 (3.18 to 3.60 us), and the project row cm_crossover_ota1.
   * - W4
     - In the sign-off run of commit 37cec05 the modulator point at tt and
       -0.5 FS ran its whole transient, but after a near miss of a clock
       breakpoint ngspice took steps of about 1e-15 s, which wrdata's nine
       digits print as equal times. The waveform reader stopped, four rows
       had no value at that point, and the spec check ended in an error.
     - serious
     - The modulator, startup and settling decks print time to 16
       significant digits, and the reader still refuses a time that does
       not increase (design notes, "Time steps below the printed
       precision").
     - The eleven modulator points of the sign-off run of commit 090d421,
       each with its figures.
   * - W5
     - One bit of the 512-cycle mean is 0.39% FS, so model_agreement
       (0.5% FS) fails if the transistors' count and the model's differ
       by two bits, and dc_tracking (1% FS) by three. The transistors'
       count moves by a bit with small changes of the error control,
       which other machines' arithmetic may also bring.
     - minor
     - None in the circuit. The spread was measured (design notes, "Bit
       counts under small changes of the error control"), and every
       count stayed within one bit of the ideal.
     - The runs listed in that note, and model_agreement and dc_tracking
       in every sign-off run.

2. Runs for R1
==============

Both R1 benches were run at slow_cold (ss, 1.08 V, -40 C, worst-case
passives) with `signoff sim signoff/modulator.toml switches --corner
slow_cold` and `... comparator --corner slow_cold`. The results are listed
below with their limits.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold
     - Limit
   * - Input source, insw and Cs1 bottom-plate switch (r_input_ohm)
     - 1,846 Ohm
     - 2,200 Ohm
   * - x1 onto Cs2 with its bottom-plate switch (r_x1_ohm)
     - 7,368 Ohm
     - 10 kOhm
   * - u, x1 and x2 onto the adder (r_adder_ohm)
     - 14,743 Ohm
     - 20 kOhm
   * - Reference path, pin, switch and virtual-ground switch (r_ref_ohm)
     - 630 Ohm
     - none set
   * - Comparator and SR latch, 1 mV at the adder's common mode (delay_ns)
     - 1.12 ns, VCMI = 0.256 V from the bias block
     - 4 ns
   * - D to reference switch on (dac_on_ns)
     - 0.98 ns
     - 2 ns

Each on-resistance is the worst over the node's range (0.40 to 0.68 V,
0.32 to 0.76 V and 0.29 to 0.79 V). All are met. The comparator delay rises
with its input common mode. In a separate run at slow_cold it was 4.9 ns at
0.55 V, so the 4 ns budget holds only while VCMI stays below about 0.5 V at
slow_cold, where the bias block gives 0.26 V.

3. Crossings
============

Each block's shortest bench was run once at the five crossings of
benches/crossings.toml with `make crossings` on 23 December 2026, on the
schematic of every block (ota1 included). The crossings are fast and hot at
1.08 V (fast_hot_low), fast and cold at 1.32 V (fast_cold_high), and each
slow or fast corner with the opposite passives. Every block worked at every
crossing and every figure below meets its limit. The thinnest margins are
the early-to-late delay at fast_cold_high (1.03 ns against 1 ns) and the ota1
common-mode error at fast_hot_low (18.1 mV against 20 mV).

The clock, switch, comparator and VCMI figures are listed below.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Non-overlap (ns)
     - Early to late (ns)
     - Clock nodes, low / over VDD (mV)
     - r_input / r_x1 / r_adder / r_ref (Ohm)
     - Comparator delay (ns)
     - VCMI (V), tail / input margin (mV)
   * - fast_hot_low
     - 2.98 to 3.00
     - 1.27 to 1.32
     - -32 / 22
     - 704 / 2,127 / 3,470 / 370
     - 0.52
     - 0.356, 358 / 266
   * - fast_cold_high
     - 2.63 to 2.64
     - 1.03 to 1.07
     - -37 / 33
     - 417 / 1,216 / 2,079 / 374
     - 0.36
     - 0.323, 553 / 279
   * - slow_cold_bcs
     - 3.55 to 3.56
     - 1.67 to 1.74
     - -39 / 47
     - 1,846 / 7,368 / 14,743 / 630
     - 1.16
     - 0.311, 243 / 271
   * - slow_hot_bcs
     - 3.38 to 3.39
     - 1.64 to 1.73
     - -25 / 32
     - 1,148 / 3,929 / 6,942 / 573
     - 0.89
     - 0.366, 253 / 278
   * - fast_hot_wcs
     - 3.39 to 3.40
     - 1.30 to 1.35
     - -39 / 23
     - 498 / 1,403 / 2,312 / 371
     - 0.37
     - 0.368, 578 / 275

The loop figures of both OTAs, PH1 / PH2, are listed below.

.. list-table::
   :header-rows: 1

   * - Crossing
     - ota1 gain (dB)
     - ota1 pm (deg)
     - ota1 cm_pm (deg)
     - ota1 CM error (mV)
     - ota2 gain (dB)
     - ota2 pm (deg)
     - ota2 cm_pm (deg)
     - ota2 CM error (mV)
   * - fast_hot_low
     - 50.2
     - 74.1 / 78.2
     - 109.1 / 106.2
     - 18.1
     - 49.4
     - 74.1 / 78.8
     - 104.7 / 101.7
     - 16.0
   * - fast_cold_high
     - 66.9
     - 67.0 / 69.7
     - 98.2 / 96.2
     - 4.6
     - 56.7
     - 56.2 / 64.2
     - 101.2 / 97.8
     - 0.7
   * - slow_cold_bcs
     - 66.9
     - 67.5 / 70.2
     - 104.2 / 100.2
     - 4.3
     - 57.8
     - 61.1 / 68.9
     - 106.5 / 101.7
     - 3.6
   * - slow_hot_bcs
     - 57.6
     - 63.2 / 68.2
     - 109.4 / 105.8
     - 13.0
     - 52.5
     - 67.4 / 73.8
     - 106.7 / 103.3
     - 6.5
   * - fast_hot_wcs
     - 51.1
     - 74.2 / 78.5
     - 105.6 / 102.9
     - 4.8
     - 49.7
     - 74.7 / 79.4
     - 102.9 / 99.5
     - 4.4

The loop benches of both OTAs were run again at the five crossings with
`signoff sim benches/crossings.toml` on 24 December 2026, after the CMFB
sources and the larger pull-down of ota2 went in (commit 37cec05, every
block on its schematic). The figures are listed below as PH1 / PH2.

.. list-table::
   :header-rows: 1

   * - Crossing
     - ota1 gain (dB), pm (deg), CM error (mV)
     - ota1 CM crossover (MHz)
     - ota2 gain (dB), pm (deg), CM error (mV)
   * - fast_hot_low
     - 49.2, 74.1 / 78.2, 19.6
     - 21.0 / 12.7
     - no figure: ota2's outputs sit 25.8 mV below VCM
   * - fast_cold_high
     - 62.6, 67.1 / 69.7, 0.7
     - 22.2 / 13.4
     - 56.4, 56.2 / 62.5, 5.6
   * - slow_cold_bcs
     - 62.3, 67.5 / 70.3, 10.2
     - 17.4 / 10.0
     - 57.5, 59.0 / 67.2, 9.7
   * - slow_hot_bcs
     - 56.0, 63.2 / 68.2, 5.9
     - 14.5 / 8.7
     - 52.2, 65.7 / 72.5, 9.2
   * - fast_hot_wcs
     - 49.8, 74.3 / 78.6, 12.4
     - 25.1 / 14.4
     - 49.4, 73.7 / 78.6, 12.5

Two failures were found. At fast_cold_high ota2's margin in PH1 fell to
54.2 degrees, mended by its larger compensation (the 56.2 above is the
mended figure, from a run of that crossing alone). At fast_hot_low the
output common mode of ota2 sits 25.8 mV below VCM, outside the loop bench's
20 mV window, so that bench gives no figure; with its old pull-down of 16
it read 16.0 mV. It is not mended and stays listed here: the replicas that
set VBC see the pull-up's excess as a small difference of two large
currents once the pull-down is near the pull-up, and the hot, low-supply
crossing moves it most. ota1 reads 19.6 mV there, within its 20 mV by
0.4 mV. The ota2 figures at fast_cold_high other than the margin were read
before the compensation change. A VBC replica held at VCM centred ota2's
common mode at every corner and crossing, but slowed the power-up run and
lost it at fast_hot, so it is not in the cells (design notes, "ota2's rest
level at the fast, hot, low-supply crossing").

4. Whole-circuit runs with the restart library
==============================================

The eleven modulator points and the four startup points of the sign-off run
of .ci/run in a clean clone of commit 7eaf452 (23 December 2026, schematic),
with the restart library loaded, all completed. The restore counts are those
that each ngspice log ends with: steps whose retry started from the kept
accepted point, and attempts that gave up after iteration 101 and had the
accepted point written back.

.. list-table::
   :header-rows: 1

   * - Corner
     - Input (FS)
     - Mean
     - Error (% FS)
     - Power (mW)
     - Restored after a rejected step
     - Restored after iteration 101
   * - tt
     - -0.5
     - -0.500000
     - 0.0000
     - 0.24027
     - 31,835
     - 19
   * - tt
     - -0.25
     - -0.250000
     - 0.0000
     - 0.25315
     - 30,935
     - 9
   * - tt
     - 0
     - 0.000000
     - 0.0000
     - 0.25742
     - 30,836
     - 10
   * - tt
     - 0.25
     - 0.250000
     - 0.0000
     - 0.25303
     - 31,177
     - 5
   * - tt
     - 0.5
     - 0.500000
     - 0.0000
     - 0.24026
     - 31,812
     - 7
   * - slow_cold
     - -0.5
     - -0.503906
     - 0.3906
     - 0.19489
     - 29,993
     - 7
   * - slow_cold
     - 0.5
     - 0.503906
     - 0.3906
     - 0.19495
     - 30,119
     - 7
   * - slow_hot
     - -0.5
     - -0.492188
     - 0.7812
     - 0.21776
     - 29,920
     - 38
   * - slow_hot
     - 0.5
     - 0.492188
     - 0.7812
     - 0.21782
     - 29,598
     - 48
   * - fast_hot
     - -0.5
     - -0.500000
     - 0.0000
     - 0.33066
     - 28,013
     - 19
   * - fast_hot
     - 0.5
     - 0.500000
     - 0.0000
     - 0.33085
     - 27,628
     - 11

function_typical, dc_tracking and power are met. The smallest margin is
dc_tracking at slow_hot, 0.78% FS against 1%. The same tt, +0.25 FS point
run alone by `signoff sim` earlier that day gave the same bits and the same
restore counts.

The startup transients completed at every corner with 1 to 9 restores after
iteration 101. At tt the common modes hold from 3.68 us and BS toggles at
3.93 us, against 20 us. At the other corners the run gives no figure,
because a common mode ends outside the 30 mV band: x2 at 41 mV (slow_cold)
and 36 mV (slow_hot) below VCM, x1 at 105 mV (fast_hot) above it, as F5 found.
That row stays in signoff/pending for the CMFB work.

The same points in the sign-off run of .ci/run in a clean clone of commit
090d421 (24 December 2026, ota1 extracted and merged, trtol = 10 in the
modulator deck, 32 settling cycles) all completed with the figures below.
The model gave exactly the input at every point.

.. list-table::
   :header-rows: 1

   * - Corner
     - Input (FS)
     - Mean
     - Error (% FS)
     - Power (mW)
     - Restored after a rejected step
     - Restored after iteration 101
   * - tt
     - -0.5
     - -0.500000
     - 0.0000
     - 0.29894
     - 11,574
     - 71
   * - tt
     - -0.25
     - -0.250000
     - 0.0000
     - 0.31570
     - 11,307
     - 58
   * - tt
     - 0
     - 0.000000
     - 0.0000
     - 0.32192
     - 11,140
     - 47
   * - tt
     - 0.25
     - 0.250000
     - 0.0000
     - 0.31613
     - 11,244
     - 47
   * - tt
     - 0.5
     - 0.500000
     - 0.0000
     - 0.29962
     - 11,250
     - 55
   * - slow_cold
     - -0.5
     - -0.503906
     - 0.3906
     - 0.24362
     - 9,609
     - 105
   * - slow_cold
     - 0.5
     - 0.500000
     - 0.0000
     - 0.24321
     - 10,029
     - 85
   * - slow_hot
     - -0.5
     - -0.500000
     - 0.0000
     - 0.26733
     - 9,502
     - 42
   * - slow_hot
     - 0.5
     - 0.500000
     - 0.0000
     - 0.26749
     - 9,651
     - 47
   * - fast_hot
     - -0.5
     - -0.500000
     - 0.0000
     - 0.41169
     - 13,648
     - 278
   * - fast_hot
     - 0.5
     - 0.500000
     - 0.0000
     - 0.41194
     - 13,898
     - 252

Its four startup runs, of 21 us, settled at every corner: the common
modes hold within 30 mV from 3.18 us (3.34 us at tt), and BS toggles from
3.18 us at fast_hot to 3.60 us at tt, with 2 to 46 restores after
iteration 101.

5. Corners, mismatch and the drawn ota1
=======================================

The rows of the specification and the project rows after the fixes above
are listed below, from `signoff sim` runs of each bench at the four corners
on 23 December 2026 with ota1 extracted from layout/ota1.py, the other
blocks on the schematic. The sign-off run of .ci/run on commit 7cb8c7a
gave the same block figures but ended SIGNOFF FAIL. The sign-off run of
.ci/run on commit 2bb6a28 (clean clone, empty HOME, 4,073 s) gave the same
block figures again and ended SIGNOFF OPEN with exit 0 (README, section 3);
its whole-modulator points are listed at the end of this section.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - dc_tracking, -0.5 / +0.5 FS (% FS)
     - 1
     - 0.3906 / 0.3906
     - 0.0000 / 0.0000
     - 0.0000 / 0.0000
     - 0.0000 / 0.3906
   * - startup (us)
     - 20
     - 3.095
     - no figure
     - 18.929
     - no figure
   * - noise (uVrms)
     - 12
     - 19.750
     - 17.110
     - 23.655
     - 22.545
   * - settling, edge 1 / -1 (ns)
     - 70
     - 76.203 / 73.532
     - 76.181 / 76.042
     - 77.271 / 77.145
     - 68.418 / 64.281
   * - slew_ratio_ota1
     - 4
     - 7.27
     - 8.15
     - 4.60
     - 3.88
   * - slew_ratio_ota2
     - 4
     - 5.99
     - 7.57
     - 4.83
     - 4.21
   * - gain_ota1, PH1 (dB)
     - 46
     - 63.1
     - 66.9
     - 57.6
     - 51.1
   * - pm_ota1, PH1 / PH2 (deg)
     - 55
     - 57.1 / 61.7
     - 67.5 / 70.2
     - 63.2 / 68.2
     - 74.2 / 78.5
   * - gain_ota2, PH1 (dB)
     - 46
     - 55.0
     - 57.8
     - 52.5
     - 49.7
   * - pm_ota2, PH1 / PH2 (deg)
     - 55
     - 63.6 / 70.4
     - 64.2 / 71.7
     - 70.1 / 76.0
     - 72.2 / 77.3
   * - cm_error_ota1 / ota2 (mV)
     - 20
     - 6.3 / 1.7
     - 4.2 / 3.6
     - 13.1 / 6.5
     - 4.9 / 4.4

The startup runs at slow_cold and fast_hot give no figure. Averaged over
each cycle from 4 us on, the common modes lie 54 mV below to 28 mV above
VCM over the four corners (waveforms of the sign-off run of 7cb8c7a; an
earlier reading of 26 mV was wrong). Read on the rising edge of CLK, as the
bench reads them,
x2 ends 32.1 mV above VCM at slow_cold and the fast_hot common modes leave
the 30 mV band until the end of the run.

Over the 8 mismatch samples at tt, slew_ratio_mismatch reads 6.93 to 9.19
(met). pm_ota1_mismatch reads 52.25 to 68.90 degrees in PH1 and 57.16 to
72.13 in PH2 on seven samples, and sample 6 gives no figure because its
outputs sit 24.3 mV from VCM. On the same samples the ota1 common-mode error
reaches 15.7 mV elsewhere. Two of eight loop2 samples at tt are voided the
same way (20.0 and 25.7 mV).

ota1 is drawn by layout/ota1.py (doc/ota1_layout.png, written from
build/gds/ota1.gds by layout/plot.py). `signoff run signoff/ota1.toml` found
no DRC error, an LVS match of 48 devices and 13 ports, 56,924 um2 and about
1.4 pF of wiring. Its own row, the PH2 phase margin in a fixed Cs1 and Cf1
network (benches/ota1_loop.sp), reads 61.24, 65.73, 64.58 and 72.90 degrees
extracted at tt, slow_cold, slow_hot and fast_hot, against 66.95, 71.01,
69.62 and 76.22 on the schematic (`signoff sim signoff/ota1.toml ota1_loop`,
with and without --schematic, 23 December 2026, 400 fF sense capacitors).
The planted layout fault (a missing TopVia1 under every capacitor's top
plate) is caught by LVS. Of the two planted circuit faults, shunts of 42
fingers in place of 36 drop gain_ota1 to 41.5 dB at slow_cold but are not
counted as caught (row W2), and compensation capacitors of 74 um in place
of 104 um drop pm_ota1 to 37.85 degrees at tt.

The eleven whole-modulator points of the sign-off run of commit 2bb6a28,
each a 576-cycle transient with both restart libraries, completed:

.. list-table::
   :header-rows: 1

   * - Corner
     - Input (FS)
     - Error (% FS)
     - Power (mW)
     - Restores after a rejected step
     - Restores after iteration 101
   * - tt
     - -0.5
     - 0.3906
     - 0.28901
     - 32,487
     - 90
   * - tt
     - -0.25
     - 0.0000
     - 0.30547
     - 32,256
     - 51
   * - tt
     - 0.0
     - 0.0000
     - 0.31046
     - 32,527
     - 72
   * - tt
     - 0.25
     - 0.0000
     - 0.30555
     - 32,300
     - 45
   * - tt
     - 0.5
     - 0.3906
     - 0.28890
     - 32,213
     - 39
   * - slow_cold
     - -0.5
     - 0.0000
     - 0.23522
     - 29,949
     - 169
   * - slow_cold
     - 0.5
     - 0.0000
     - 0.23543
     - 29,552
     - 186
   * - slow_hot
     - -0.5
     - 0.0000
     - 0.25938
     - 31,203
     - 10
   * - slow_hot
     - 0.5
     - 0.0000
     - 0.25913
     - 31,104
     - 0
   * - fast_hot
     - -0.5
     - 0.0000
     - 0.39929
     - 33,043
     - 294
   * - fast_hot
     - 0.5
     - 0.3906
     - 0.39931
     - 33,269
     - 251

6. CI time and repairs
======================

A review of the corners landing (its CI rerun on a clean clone, the benches
and the README's first command tried as a new user would) gave the findings
below. The other findings of that review, on the rest current of the
class-AB core, the CMFB crossover, the VCMI replica, the startup figure and
the settling bench, are open and stand in signoff/pending where a row
misses.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H4
     - CI took 68 minutes on eight cores (83 in a clean rerun) with 523
       CPU-minutes, 477 of them in the 15 whole-circuit transients. A
       machine with two cores would need over four hours against 120
       minutes. Magic's extraction of ota1 makes every finger its own
       device (237 instances against 48), about 1.6 times slower.
     - serious
     - ota1 is simulated from Magic's extraction with the parallel
       fingers merged (layout/merge.py, `make extract`), taken by signoff
       through its extracted key after an LVS match. The whole-circuit
       decks run trapezoidal integration at reltol = 1e-3 with KLU and a
       10 ns step cap. A 60-cycle run at tt took 208 s as landed (gear,
       2 ns, Magic's netlist), 132 s on the merged netlist and 94 s with
       the trapezoidal rule as well; a looser truncation-error check
       (trtol = 20) halved that again but stirred the output common modes
       and was dropped after one sign-off run (design notes, "CI time" and
       "Common modes stirred by a loose truncation-error check").
     - The sign-off run of .ci/run on commit c5d4cdc in a clean clone with
       an empty HOME: 24.9 minutes on eight cores and 162.9 CPU-minutes
       (README, section 5), every modulator point within one bit of its
       input.
   * - H5
     - The loop decks checked the 20 mV output window only at the first
       operating point. Each later AC run re-solved its own, and one that
       fell back to a transient operating point would give wrong figures
       without voiding the run.
     - serious
     - loop1 and loop2 solve an op on the reloaded circuit before each of
       their four AC runs, hold it to the window (written as the condition
       to go on, so a missing or NaN solution fails it) and reload once
       more, so the AC run repeats the solve that was checked. ota1_loop
       does the same before its two AC runs, and the noise deck runs
       .noise first after its checked op and the 1 MHz AC run after it.
       A fallback that ends inside the window is still not flagged by
       ngspice to the deck, only noted in its log.
     - loop1 and loop2 at every corner and on the mismatch samples, with
       every printed figure the same as before the change (signoff sim at
       the four corners); ota1_loop and noise at the four corners, same
       figures. A copy with a 1 mV window voided both loop1 phases, and
       ota1_loop at tt, before their first AC run.
   * - H6
     - The restart library kept only the nodes mapped so far at the first
       time step, so a rejected first step would restore part of the
       vector.
     - minor
     - The kept copy grows to every node that any instance maps, from the
       same accepted point, and a restore from a copy shorter than the
       nodes mapped stops the run with a message.
     - tests/test_restart.py: a stand-in kit (tests/cases/restart_probe.c)
       whose first instance maps only low nodes; a rejected first step and
       an attempt past the iteration limit restore every node, and a short
       copy stops the run. The library before the change fails all three.
   * - H8
     - The README's first command, `make setup modulator VIN=0.25`, stopped
       after 5 s on a fresh clone because no target drew ota1, and with
       the layout drawn by hand it ended in a make error because
       model_agreement had no value.
     - serious
     - Every make target that simulates (sim, modulator, signoff,
       crossings) builds the restart libraries and `make extract` (layout,
       Magic's extraction and the merged netlist) first. The modulator
       bench prints model_diff_pct.
     - tests/test_make.py: `make -n` of the README's first command in a
       copy of the committed files with no build folder draws ota1,
       extracts and merges it before it simulates, and so do sim, signoff
       and crossings. The command itself, run on a fresh clone of commit
       c5d4cdc with an empty HOME on 24 December 2026, ended with exit 0
       after 697 s: a mean of exactly 0.25, 0.306 mW and a model difference
       of 0% FS.

The eleven whole-modulator points of the sign-off run of commit c5d4cdc,
each a 576-cycle transient with both restart libraries and the model on the
same input, completed:

.. list-table::
   :header-rows: 1

   * - Corner
     - Input (FS)
     - Mean
     - Error (% FS)
     - Power (mW)
     - Model mean
     - Model difference (% FS)
     - Restores after a rejected step
     - Restores after iteration 101
   * - tt
     - -0.5
     - -0.503906
     - 0.3906
     - 0.28996
     - -0.500000
     - 0.3906
     - 17,483
     - 30
   * - tt
     - -0.25
     - -0.250000
     - 0.0000
     - 0.30613
     - -0.250000
     - 0.0000
     - 16,268
     - 46
   * - tt
     - 0
     - 0.000000
     - 0.0000
     - 0.31128
     - 0.000000
     - 0.0000
     - 16,063
     - 29
   * - tt
     - 0.25
     - 0.250000
     - 0.0000
     - 0.30614
     - 0.250000
     - 0.0000
     - 16,210
     - 35
   * - tt
     - 0.5
     - 0.503906
     - 0.3906
     - 0.28980
     - 0.500000
     - 0.3906
     - 17,490
     - 32
   * - slow_cold
     - -0.5
     - -0.503906
     - 0.3906
     - 0.23606
     - -0.500000
     - 0.3906
     - 15,856
     - 305
   * - slow_cold
     - 0.5
     - 0.496094
     - 0.3906
     - 0.23635
     - 0.500000
     - 0.3906
     - 15,786
     - 226
   * - slow_hot
     - -0.5
     - -0.500000
     - 0.0000
     - 0.25961
     - -0.500000
     - 0.0000
     - 14,304
     - 15
   * - slow_hot
     - 0.5
     - 0.500000
     - 0.0000
     - 0.25952
     - 0.500000
     - 0.0000
     - 14,334
     - 6
   * - fast_hot
     - -0.5
     - -0.500000
     - 0.0000
     - 0.40365
     - -0.500000
     - 0.0000
     - 17,241
     - 230
   * - fast_hot
     - 0.5
     - 0.496094
     - 0.3906
     - 0.40438
     - 0.500000
     - 0.3906
     - 17,103
     - 223

7. Class-AB core with a held rest current
=========================================

The review of the corners landing also found the faults of the class-AB
core below (H1 to H3, H7 and H9), and a review of the changed plan for it
found J1 to J5. The fixes of H7 and H9 are built. The changed core itself
is not in the cells yet: its first trials (design notes, "Changed core,
first trials") meet the noise row at tt but miss the phase margin and the
slew ratio, so the rows that cover H1 to H3 and J1 to J5 are not run on it
and the first cut's figures stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - The shunt ratio k = 4.5 sits above the pair ratio r = 4, so the
       shunts are in triode and the rest share f follows a triode drop
       (0.6% at slow_cold, 1% at tt, about 8% at fast_hot). The quiescent
       current of ota1 runs from 58 to 130 uA, the slew ratio falls to
       3.9 at fast_hot, and over the 8 mismatch samples at tt the mirror
       pole sits only 1.2 to 2.6 times above the crossover.
     - serious
     - Open. f is to be held by a replica loop (a quarter of one half of
       the input stage at rest trims the control current of the core),
       with every figure checked at both ends of f's range. Four trials
       on the first cut (design notes, "Rest share held on the first
       cut") show that a share of 1 to 3% cannot be held by a replica,
       so the held share is to be the plan's 6 to 10%. A larger pull-up
       met the slew ratio but lost settling and the startup row at
       slow_hot (design notes, "Pull-up ratio and the CMFB share").
     - Not yet run on a changed core. Rows for f and the shunt's
       operating point from the loop benches are to come with it.
   * - H2
     - The CMFB loop of ota1 crosses over at 1.6 MHz at slow_cold, a time
       constant of about 100 ns against the 83 ns half period, so the
       common mode of x1, kicked about 100 mV at the start of each PH2,
       is read up to 37 mV off at the sampling edge.
     - serious
     - Built. The CMFB devices of both OTAs get a current of their own
       from a PMOS source on each output, copied into the replicas that
       set VBC, and the pull-down of ota2 grew from 16 to 19 units so that
       its slewing lifts x2's common mode little (design notes, "CMFB
       sources and the balance of ota2"). The kick has two parts (design
       notes, "Common-mode kick at the start of PH2"): a dip of up to 145
       mV at slow_cold from the output stages' unequal currents while they
       slew, and a rise of 47 mV from the gate charge of the
       virtual-ground switches on PH2E and the lift of the floating Cs1
       plates, gone within 10 ns.
     - The project row cm_crossover_ota1 (at least 5 MHz in each phase at
       every corner) from loop1, and the startup row at every corner, in
       the sign-off runs of commits 37cec05 and 090d421 (README, section
       3). In the run of 090d421 loop1 on the extracted ota1 read 5.94 MHz
       in PH2 at slow_hot, the lowest, and the startup bench 3.18 to
       3.60 us.
   * - H3
     - The VCMI replica in the bias block draws 57 uA at tt, as much as
       the ota1 tail, for a voltage that needs only a current density.
     - minor
     - Open. Scaling it by four raises VCMI's source resistance about
       4.5 times (3 pF then recovers from a switch kick in about 80 ns
       instead of 18 ns), so it is to be done with the changed core, whose
       input devices set the density it copies. Four trials of a smaller
       scale-down (design notes, "VCMI replica scaled down") put the floor
       for the 30 ns recovery row near 45 uA. The trial at 50.2 uA read
       27.3 ns at slow_hot against 23.7 and saves only 12 uW, so the
       cells keep their 25 tail units.
     - The vcmi rows at the four corners and five crossings in the trials
       (signoff sim, 24 December 2026); the power row, once changed.
   * - H7
     - The startup bench exited with no figure when a common mode never
       settled, so the row read "no value" instead of a failing figure.
     - minor
     - Built. A run whose common modes end outside the 30 mV band, or
       whose BS stops toggling after they settle, gives the run's length
       (25 us, 21 us since commit 090d421) as settle_us, with the reason
       on standard error.
     - The startup row in the sign-off run of commit bdf3386: 25 us, the
       run's length, at slow_cold and fast_hot, and 3.095 us at tt and
       slow_hot. Since the CMFB sources (H2) every corner settles, 3.18 to
       3.60 us in the run of commit 090d421.
   * - H9
     - The settling bench read the step against x1 at the end of the
       integrating phase, so an integrator still moving when the phase
       closed read as settled just inside the window (77.3 ns at slow_hot,
       where x1 was still moving by 0.56 mV/ns).
     - serious
     - Built. The step cycle's integrating phase is held 400 ns longer,
       the settled value is the mean of its last 40 ns, and the figure is
       the last entry into the 0.1% band of that value. The post script
       fails if x1 is still outside the band in that tail, if D changes
       in the held phase, or if the step is not 0.3 V with the edge's
       sign.
     - tests/test_settling.py (exponential steps of known time constant
       on both edges, a still-moving step, garbled inputs). signoff sim
       of the settling bench on 24 December 2026: 105.1 ns at slow_hot
       and 78.8 ns at tt on the rising edge, 96.1 and 70.3 ns on the
       falling edge (old reading 77.3 ns at slow_hot). In the sign-off
       run of commit bdf3386 the row reads 70.3 to 117.5 ns, worst at
       slow_cold, and in that of commit 090d421 71.5 to 119.6 ns.
   * - J1
     - A shunt saturated by 100 mV at rest needs the mirror diode to rest
       at 0.30 V or more, and on a step its VGS reaches 0.73 to 0.96 V at
       slow_hot, against the 0.92 V that the input device's margin allows
       (0.75 V with the tail kept saturated).
     - serious
     - Open. f is to be held by the loop rather than by saturating the
       shunt. In the first trials the mirror diode rests at 0.29 V at tt.
     - The vcmi margin rows and the slew rows on the changed core.
   * - J2
     - Two poles at 2.75 times the crossover cost 20 degrees each, and the
       control node's pole-zero pair 9.4 more, leaving 46 to 52 degrees
       in the sampling phase.
     - serious
     - Open. The first trials confirm it: 41 to 50 degrees in PH1 at a 21
       to 25 MHz crossover.
     - The pm rows in both phases and over mismatch.
   * - J3
     - The control diodes and shunts cannot have both the noise area and
       the pole, and the first cut's input pairs alone give 4.4 to 6.6
       uVrms against the 5 uVrms allowed to the OTA.
     - serious
     - Open. In the first trials at tt the control diodes of 3.2/2 um
       still give 16 to 20% of the OTA noise each, and the OTA gives 6.1
       to 7.9 uVrms.
     - The noise row at every corner with its five largest contributors.
   * - J4
     - f = 1 - k/r moves by 6.7 points over the corners from the drain
       voltage difference between shunt and control diode, plus 3.1
       points of 3-sigma mismatch.
     - serious
     - Open. The replica loop is meant to hold f over the corners; K1
       and K2 show that it does not yet.
     - The f row at every corner and over mismatch, to come.
   * - J5
     - The slew formula reads 1.3 to 1.5 times high against the first
       cut's measured points.
     - minor
     - Open. The sizing script is to calibrate it there. The first cut's
       schematic figures at the four corners are 7.41 (tt), 8.12
       (slow_cold), 4.68 (slow_hot) and 4.03 (fast_hot), from 72.9, 58.0,
       80.5 and 129.8 uA of quiescent current (signoff sim, 24 December
       2026).
     - The slew rows at every corner.

The changed core of the first trials was then reviewed on its own, from
the specification and its plan only, with a model of its core and replica
and 40 mismatch seeds a corner on the kit's mismatch libraries. The
findings:

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - The trim can only raise f, and at fast_hot f is already 14.2% with
       no trim against a 7.5% target, so VTR rails low and the core draws
       393 uA; at slow_hot with VCMI at 0.25 V f is 9.7%. The replica
       loop's gain is 9.5 dB at tt and below 0 dB at both hot corners.
     - serious
     - Shunt ratio above the pair ratio (k = 2.5, 40 fingers) so the trim
       always removes current, with four trim fingers of 1/1 um. In the
       review's model f then stays within 7.6 to 8.5% at every corner and
       crossing for VCMI from 0.2 to 0.5 V.
     - A rest bench at the corners and crossings with rows on f and on
       the trim current, to come with the changed core.
   * - K2
     - f moves about 13 times the mismatch of the branch currents, so at
       tt f has a sigma of 1.6 points (4.6 to 11.4% over 40 seeds) and at
       slow_cold 2.8 points, with the trim off in some seeds. At f = 4.6%
       the mirror pole falls to 0.65 times nominal.
     - serious
     - Four times the area in the control diodes, shunts and replica,
       control diode and the shunt it drives in one common-centroid array,
       aiming at a sigma of 0.6 points, then the control node's pole
       checked again.
     - A mismatch run of the rest bench at tt and slow_cold, to come.
   * - K3
     - No phase-margin lever alone keeps the settling: 0.1% in 70 ns
       needs at least 17 MHz at the hot corners, so about 27 MHz at
       slow_cold, where the mirror pole must be 43 MHz or more.
     - serious
     - The crossover is set from the settling at the hot corners, and
       the load on the mirror diode (pull-down gates, the signal device's
       drain) is cut until its pole is about 1.8 times that of the trials.
     - The loop bench at slow_cold and at the lowest-f sample; the
       settling bench at slow_hot.
   * - K4
     - At 125 C the model's OTA noise (7.49 uVrms at slow_hot, 8.06 at
       fast_hot) with kT/C at 398 K gives 12.0 to 12.4 uVrms against 12.
     - serious
     - At least 10% less OTA noise, from the larger control diodes and
       shunts of K2.
     - The noise row at every corner.
   * - K5
     - The CMFB can only sink current. The sink needed at VCM runs from
       0.06 uA at slow_cold to 25.8 uA at fast_hot, so its crossover falls
       to about 0.3 MHz at slow_cold, and half of the 40 seeds there
       would need it to source current.
     - serious
     - Common-mode control in the pull-up path, with a device beside the
       intermediate that can raise and lower the pull-up current and
       carries at least 25% of the pull-down current at slow_cold.
     - The cm_error and cm_pm rows at slow_cold with mismatch, and the
       common-mode excursion in the slew bench.
   * - K6
     - The slew ratio of the trials reads 3.10 while 1013/247 = 4.10.
     - minor
     - None. The slew bench prints the rise of the supply current over
       its quiescent value, (peak - quiescent) / quiescent, as its own
       definition of the row, and the trials are read the same way.
     - The slew rows.
   * - K7
     - The replica's trim, a quarter of 0.5 um, is 0.125 um wide, under
       the kit's 0.15 um minimum, and does not copy the core's trim
       (f 6.9% in the core against 7.8% in the replica at tt).
     - minor
     - Four trim fingers in the core and one in the replica (with K1).
     - DRC of the drawn replica, and the rest bench comparing core and
       replica f.

Four trials of the changed core with these fixes in turn are in the
design notes ("Changed core, first trials"). The fourth, a rest share held
near 1.8% with a triode shunt, met noise, gain and slew ratio at tt and
slow_cold but not the settling row, and lost the rest current at the hot
corners, so K1, K3 and K5 stay open.

The review found sound the replica loop's single operating point at every
corner (the net current into VTR changes sign once, and from VTR = 0 the
2 pF charges in about 0.25 us), its stability (100 degrees of margin where
it acts), the headroom of tail and input devices for VCMI from 0.25 to
0.50 V at rest and on a step, and the power (250 uA at 1.2 V, 0.30 mW).
