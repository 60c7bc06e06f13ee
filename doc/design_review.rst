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
     - VCMI has 4 pF of decoupling and a recovery rule.
     - Not yet measured: no bench records the VCMI recovery. Listed.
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
the changed plan G1 to G5. F1 is fixed below. F2 to F8 and G1 to G5 are not
yet taken up: they belong to the work on corners and mismatch, and the rows
they touch stand in signoff/pending.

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

The corners do not count as closed yet. Of the crossings in
benches/crossings.toml (`make crossings`), only the switches bench was run,
at fast and hot at 1.08 V and at fast and cold at 1.32 V. All paths met
their limits there, as listed below. The clocks, comparator, loop1 and loop2
benches and the passives-against-transistors crossings have not been run.

.. list-table::
   :header-rows: 1

   * - Crossing
     - r_input_ohm
     - r_x1_ohm
     - r_adder_ohm
     - r_ref_ohm
   * - ff, 125 C, 1.08 V
     - 704
     - 2,127
     - 3,470
     - 370
   * - ff, -40 C, 1.32 V
     - 417
     - 1,216
     - 2,079
     - 374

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
