.. ============================================================================
.. design_notes.rst  design failures met, with cause and fix
.. ============================================================================

==============
 Design notes
==============

Each note records a failure met while the circuits and benches were built,
its cause and the fix that was made.

1. Sizing tables
================

1.1 Transit frequency three times too high
------------------------------------------
The first gm/ID table gave 157 GHz at L = 0.13 um. The operating-point value
cgg of the PSP103 model leaves out the overlap and fringe capacitance (5.8 fF
of 18.4 fF in total). The table now takes the model's own unity-gain
frequency (fug).

1.2 Transmission-gate peak missed
---------------------------------
The first delay table stepped the node voltage by 0.1 V and used equal NMOS
and PMOS widths, so it missed the on-resistance peak of a transmission gate
near 0.55 V and under-reported the adder path. The table now steps by 0.05 V
and carries rows with Wp = 3 Wn, the ratio of every mid-rail gate.

1.3 Short-channel gates at mid-rail
-----------------------------------
A 4/12 um transmission gate with L = 0.13 um peaks at 15.7 kOhm near 0.55 V
at slow_cold, because both thresholds are near 0.5 V there. With L = 0.3 um
it peaks at 2.9 kOhm. Every switch whose node can sit near 0.54 V therefore
uses L = 0.3 um and Wp = 3 Wn. L = 0.5 um is no better at slow_cold and
worse elsewhere.

1.4 Wide PMOS fingers lose their current
----------------------------------------
A trial of the changed ota1 core drew 1.3 mA of quiescent current, because
its replica's 96 um signal device in three fingers of 32 um carried 1.6 uA
where half that width carried 10.3 uA. The kit's sg13_lv_pmos model loses
current once a finger is wider than about 14 um. At L = 1 um, VSG = 0.40 V
and 240 um in all, the current density against 10 um fingers is 0.96 at
16 um, 0.68 at 20 um and 0.33 at 24 um (mos_tt), with the same trend at
mos_ss and mos_ff (op of a single device, 24 December 2026). Every PMOS
finger in the cells is 12 um wide or less, and so are those of the gm/ID
tables (10 um).

2. Class-AB OTAs
================

2.1 Shunt starved the output mirror
-----------------------------------
With the shunt D and the control diode B drawn with different widths, the
shunt took the whole signal branch and the mirror diode carried 0.6 nA.
Width and VDS mismatch between B and D decide the rest current, which is a
small difference of two large ones. B and D are now whole fingers of one
0.5/0.5 um device, and the D finger count was set in simulation.

2.2 Mirror ratio drifted at short L
-----------------------------------
An output mirror drawn at L = 0.3 um with unequal finger widths gave a ratio
of 41 where 24 was drawn, from drain-voltage dependence. Pull-downs and
intermediates are now whole fingers of the mirror diode at L = 0.4 um.

2.3 Unstable without compensation
---------------------------------
The class-AB transconductance is C times that of the input pairs, so the
uncompensated loop crossed over at 150 to 400 MHz while the mirror and
control nodes put poles at 15 to 40 MHz (phase margin -60 to -85 degrees).
A differential capacitor between the outputs sets the dominant pole. It is
split into two reversed cap_cmim so each output sees one top and one bottom
plate.

2.4 Long input devices slowed the loop
--------------------------------------
The first ota1 pair was 48/4 um. At slow_hot its drain current lags its gate
by 23 degrees at 10 MHz, which held the phase margin down at both internal
nodes and forced 27 pF of compensation (PH2 crossover 4 to 6.5 MHz). The
pair is now 192/1 um, the same gate area for flicker noise, with the tail
raised from 8 to 24 units. The PH2 crossover rose to 10.6 MHz at slow_hot.

2.5 Shunt conductance loads the mirror diode
--------------------------------------------
The output conductance of the shunt D at the mirror-diode node was about
equal to the diode's gm, so about half the signal current never reached the
mirror. Longer B and D devices raised the rest current and cost phase margin.
Not fixed. The loss is made up with tail current.

2.6 CMFB sign
-------------
A passive switched-capacitor sense node follows the output common mode, so
a CMFB device in parallel with the intermediate NMOS would have given
positive common-mode feedback. The CMFB NMOS sits in parallel with each
pull-down instead.

2.7 Slew collapses at the hot corners
-------------------------------------
At slow_hot the conducting mirror diode rises to about 0.5 V while the tail
node sits near 0.5 V, so the input device enters triode and caps the peak
current. Widening the output unit finger from 0.5 to 4 um lowered the diode
voltage and fixed tt, but the slew ratio at slow_hot is still 2.6. Not
fixed by itself. With VCMI from replicas (2.8) the input margin at the
diode's peak current is 271 mV or more at every corner, and the slew ratio
of ota1 at slow_hot rose to 4.6 on the schematic.

2.8 VCMI follows the supply
---------------------------
VCMI is made as VDD less a triode drop and less the VSG of a replica of the
input devices, which keeps the tail headroom at every corner but lets VCMI
run from 0.13 V (slow_hot) to 0.57 V (fast_hot) instead of staying near
0.30 V. Every block still works over that range in the benches run so far,
but the comparator delay rises with its input common mode (4.9 ns at 0.55 V
at slow_cold) and the replica still has the first-cut L = 4 um while the
ota1 pair is now L = 1 um. VCMI now sits one input-device VSG, taken from a
replica at the rest density of the input pair, below the VGS of a
mirror-diode replica run at three to four times the ota1 peak density. It
stays between 0.311 and 0.368 V over the four corners.

2.9 CMFB rest level from a share of the tail
--------------------------------------------
The CMFB devices must sink the pull-up's excess over the pull-down, which
follows the mirror diode's rest current and the drain-voltage dependence of
the short mirrors. The first-cut rest level came from a fixed share of the
tail, so the output common mode of ota1 ended 103 mV above VCM at fast_hot.
Because the switched-capacitor CMFB has unity gain from the output common
mode to the CMFB gate, that error is the whole gate-voltage shift needed.
The rest level now comes from replicas of both output stages (1/6 in ota1,
1/9 in ota2) summed into the rest diode, which was widened until the error
was centred over the corners (13 mV and 6.5 mV at worst). Mismatch between
the replicas and the output stages is not corrected, so two of eight loop2
samples at tt still sit 20 and 26 mV from VCM.

2.10 Noise, settling and slew of ota1
-------------------------------------
Three rows of the first integrator are still missed, and the attempts below
were run with the project's loop1, slew, settling and noise decks on
candidate netlists of ota1 (schematic, bias from VCMI replicas). None of the
candidates is committed except the last.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change against the first cut
     - Settling (ns)
     - Noise (uVrms)
     - Slew ratio
     - Phase margin (deg)
   * - 1
     - First cut (sign-off run of commit 7eaf452)
     - 60.6 to 77.4
     - 17.1 to 23.7
     - 2.64 (slow_hot)
     - 56.4 or more
   * - 2
     - Mirrors of 2/0.13 um, 20 + 5 input fingers, control diodes and
       shunts of 3/2 um units, 5.4 pF compensation
     - 77.1 to 79.1 (tt, slow_hot)
     - not run
     - 2.59 to 3.71
     - 24.5 to 34.9
   * - 3
     - Mirrors of 2/1 um, control diodes and shunts of 1/1 um units
       (four times the area), shunt ratio 31/8
     - 77.3 to 78.9
     - 12.2 (slow_cold), 14.0 (tt)
     - 1.73 to 2.96
     - 41.3 to 55.4
   * - 4
     - First-cut core with shunt ratio 36/8, 16.2 pF compensation and the
       replica CMFB (landed)
     - 73.3 to 77.6
     - 17.1 to 23.7
     - 3.88 (fast_hot, extracted), 4.10 (schematic)
     - 57.0 or more (extracted)
   * - 5
     - Attempt 4 with the tail raised from 24 to 36 or 40 units
     - 56.0 to 66.0 at tt, 74.6 to 76.4 at slow_cold and slow_hot
     - not run
     - 3.68 (slow_hot)
     - 63.6 or more
   * - 6
     - Attempt 5 (36 units) with pull-down 14 and pull-up 16 units of the
       mirror diode, shunt ratio 35/8
     - 49.8 to 70.1
     - not run
     - 3.75 (fast_hot)
     - 49.4 (slow_cold, PH1)
   * - 7
     - Attempt 4 with the control diodes and shunts in 1/1 um units in
       place of 0.5/0.5 um (same W/L, four times the area)
     - 59.9 to 77.2 (schematic)
     - 12.4 (slow_cold) to 16.9 (fast_hot), schematic
     - 3.74 (fast_hot, extracted), 3.80 (schematic)
     - 66.7 or more (extracted)

The settling tail at the slow corners decays with about 12 ns and moves
little with the crossover, while the tt and fast_hot corners follow it. The
noise is set by the control diodes and shunts, whose area loads the node of
the cross-coupled path, and by the rest current, which the slew ratio keeps
small. The rows noise, settling and slew_ratio_ota1 stay in signoff/pending
with the figures of attempt 4.

Attempt 7 was drawn, passed DRC and LVS (73,737 um2) and met
pm_ota1_mismatch, but it is not committed: it starves the class-AB rest
current. With 1 um shunts the mirror diode of ota1 rests at 0.023 uA at
slow_cold and 0.075 uA at tt (attempt 4: 0.140 and 0.234 uA), and the
output device at 0.35 and 1.26 uA (attempt 4: 1.97 and 3.71 uA), read from
the schematic loop1 operating point in PH1. The loop crossover at slow_cold
fell from 5.7 MHz to 1.3 to 1.5 MHz, so the better margin and noise come
partly from a stage that is near class B at rest. Its startup run gave
13.6 us at slow_hot and 23.8 us at fast_hot, and at tt x1 ended 48 mV above
VCM. The rest current as a set share of its branch (design review F4) is
the repair this needs.

The project row pm_ota1_mismatch (8 samples at tt, both phases) read, in
`signoff sim ... loop1 --corner tt` runs on 23 December 2026:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Worst phase margin over the samples (deg)
     - Samples voided (an output more than 20 mV from VCM)
   * - 4 (landed)
     - 52.25 extracted, 51.86 schematic (PH1)
     - 1 of 8 (24.3 mV)
   * - 5
     - 52.64 schematic (PH1), with the CMFB of attempt 4
     - none
   * - 6
     - 40.38 schematic (PH1), with the 400 fF CMFB capacitors of
       attempt 4
     - none
   * - 7
     - 56.68 extracted, 61.51 schematic (PH1)
     - none

The row stays in signoff/pending with the figure of attempt 4.

2.11 Common mode at the sampling edge during startup
----------------------------------------------------
The startup bench reads both integrator output common modes once a cycle, on
the rising edge of CLK, where the next stage has just sampled them. Over
the runs below the row was met at two corners at most. The runs of attempts
1 to 3 kept only their summaries; the design of each is taken from the
order of that day's changes.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Design
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - 1
     - CMFB rest level from a share of the tail, ota1 schematic
     - 3.928 us
     - x2 ends 41 mV below VCM
     - x2 ends 36 mV below
     - x1 ends 105 mV above
   * - 2
     - Rest level from output-stage replicas (2.9), 100 fF sense caps, ota1
       schematic
     - 3.595 us
     - x1 ends 34 mV below
     - x2 ends 34 mV below
     - 3.094 us
   * - 3
     - As 2 with ota1 extracted
     - BS toggles once after the common modes settle
     - x2 ends 37 mV above
     - 18.929 us
     - BS toggles once
   * - 4
     - As 3 with 400 fF sense caps (landed; sign-off run of commit 7cb8c7a)
     - 3.095 us
     - x2 ends 32.1 mV above
     - 18.929 us
     - BS toggles 0 times
   * - 5
     - Attempt 7 of 2.10, extracted
     - x1 ends 48 mV above
     - x2 ends 30 mV above
     - 13.595 us
     - 23.761 us

What the runs of attempt 4 show (waveforms of that sign-off run, read
here with a short script): averaged over each cycle from 4 us on, the
common modes lie 54 mV below to 28 mV above VCM (x1 at slow_hot lowest, at
-54 to -22 mV, though its edge reading ends 6.7 mV low). Read on the
sampling edge they alternate with the bit stream, x1 at slow_cold going +37, -30, +25, -10 mV
on successive edges and x2 +4 to +36 mV. Within each PH2 the x1 common mode
is first kicked about 100 mV low and then recovers through the CMFB loop,
whose crossover (loop1, extracted, PH2) is 1.6 MHz at slow_cold, a time
constant of about 100 ns against a half period of 83 ns; the crossover is
3.5 MHz at tt and 8.1 MHz at fast_hot. A CMFB transconductor of half the
length, or three times the width at the same current (with its rest diode
scaled alike), raised that crossover by only 17 to 20% (loop1, schematic,
slow_cold and tt), because the current it carries is fixed by the rest
level. The source of the kick at the start of PH2 was not isolated. The
row stays in signoff/pending.

2.12 Changed core, first trials
-------------------------------
The changed core holds the mirror diode's rest share f with a replica loop
in place of a shunt ratio. A quarter of one half of the input stage at
rest (tail, signal and control devices with their gates at VCMI, control
diode, shunt and mirror diode) sits beside the core. A measuring NMOS equal
to the mirror diode compares the replica's mirror-diode current with one
tail unit on node VTR (2 pF to VSS), and VTR drives an NMOS in each control
diode node that steals part of the control current, so the shunts take
less and f rises to about 7.5%. Both pairs take the tail in the ratio
r = 2 (signal 384 um, control 192 um, L = 1 um), the control diode and
shunt are 16 and 32 fingers of 0.2/2 um (k = 2), the tail is 40 units,
and the output mirror ratio is 16. The trials below ran the loop1, slew
and noise benches at tt on the schematic (signoff sim, 24 December 2026).

.. list-table::
   :header-rows: 1

   * - Trial
     - Noise (uVrms)
     - Slew ratio
     - Crossover PH1 / PH2 (MHz)
     - Phase margin PH1 / PH2 (deg)
     - Gain (dB)
   * - first cut
     - 19.75
     - 7.41
     - 10.1 / 8.1
     - 63.5 / 67.5
     - 63.1
   * - 16 um fingers, 16.2 pF
     - 10.17
     - 3.10
     - 33.6 / 29.0
     - 26.3 / 32.4
     - 59.4
   * - inputs 192/2 um, 2 x 25 pF
     - 11.34
     - 2.86
     - 21.0 / 17.6
     - 42.9 / 50.1
     - 56.5
   * - 12 um fingers, 2 x 25 pF
     - 10.17
     - 3.22
     - 24.8 / 21.1
     - 41.2 / 46.4
     - 59.4

The noise row is met by the changed core at tt, with the control diodes
(16% each), control devices (13% each) and shunts (9% each) the largest
contributors, but the phase margin and the slew ratio are not. The
crossover is two to three times that of the first cut, because the
mirror now passes nearly all of the signal current where the first cut's
triode shunts took most of it. The quiescent current is 243 to 281 uA
against peaks of 0.94 to 1.04 mA: the output stages rest at 16 times a
mirror current that channel-length modulation raises by about 40% (the
intermediate's drain sits at 0.5 to 0.7 V against the diode's 0.29 V),
and the replica and the CMFB's rest-level replicas add about 30 uA.

Earlier versions failed in their operating point. A PMOS trim that added
current to the control diodes (with k = 1.75) ran out of range with its
gate at 0.30 V, and a stronger one let the loop bench's op settle with
VCMI at -0.37 V and the input devices in triode. The CMFB's rest level from
replicas at 1/8 of both output stages read 150 mV low, because the
replica pull-ups sit at a source-drain voltage of 1.08 V against 0.66 V
in the core; pull-down replicas at 1/10 and a rest diode of 0.36/1 um
bring the output common mode to 16 to 19 mV above VCM at tt. None of
these versions is in the cells, and the first cut stays in place until a
core meets its rows.

A phase budget of the trial with 12 um fingers, read with a probe on every
drain and a gate-held copy of each transconductor so that the factors
multiply exactly to the loop gain, puts the loss at the mirror-diode node.
At the 24.75 MHz crossover (tt, PH1) that node costs 40.5 degrees, against
22.3 at the first cut's 10.1 MHz, because its pole moved only from 24.6 to
29 MHz while the crossover rose 2.45 times. It carries 69 uS against
379 fF: 212 fF from the signal device's drain (64 fF of junction, 147 fF of
gate-drain overlap) and 120 fF of pull-down gate, whose overlaps the
model's cgg leaves out. The other costs are the shunt path through the
control node (9.4 degrees), the pull-up path (6.4) and the signal device's
transcapacitance (6.1), less a lead of 12.6 degrees from the current that
the input overlap carries into the lagging mirror node. At the first cut's
crossover the trial core would keep 69.6 degrees.

.. list-table::
   :header-rows: 1

   * - Second and third trials (tt, schematic)
     - Noise (uVrms)
     - Slew ratio
     - Crossover PH1 (MHz)
     - Phase margin PH1 / PH2 (deg)
     - Gain (dB)
   * - k = 2.5, trim 4 x 1/1 um, PMOS CMFB source
     - no valid op
     - 2.56 to 2.90
     - 19.9 (PH2)
     - 49.9 (PH2)
     - 59.2
   * - mirror ratio 8, inputs 384/0.5 um, control diode and shunt
       at L = 0.5 um, f 7%
     - 16.87
     - 2.89
     - 24.6
     - 60.1 / 63.9
     - 59.4
   * - the same with inputs 192/0.5 um
     - 19.03
     - 3.06
     - 24.7
     - 65.3 / 70.8
     - 58.4
   * - 12 um fingers with PMOS cascodes on both pairs
     - 10.43
     - 3.10
     - 30.6
     - 29.5 / 39.3
     - 59.5

The second trial took the review's fixes K1 and K5 (design review,
section 7): a shunt ratio of 2.5 so that the trim always removes current,
and the common mode set by PMOS sources on the outputs that always carry
current. Its PH1 operating point settled with VCMI below ground in the
loop bench, as described below. The third trial cut the mirror node's
load as the phase budget suggests and met the phase margin, but its short
control diodes and shunts gave 42 to 57% of the noise power, and neither
it nor the others reached a slew ratio of 4. At f = 7% the ratio moved
little with the mirror ratio (2.9 at 8, 3.1 to 3.2 at 16), because the
output stages' rest current, raised about 40% by channel-length
modulation, grows with the ratio as the peak does, while the mirror
node's pole asked for a ratio of 8 or less at the crossover that the
settling row needs.
Cascodes on the input pairs took the signal device's drain off the mirror
node but also the lead from its overlap, so the crossover rose to 30.6 MHz
and the margin fell. The changed core therefore needs a step beyond these
sizes, which is left for the next revision of the plan. The first cut
shows one such step: its triode shunts load the mirror node with a
conductance g_D several times the diode's gm_A, which raises the node's
pole by (gm_A + g_D) / gm_A and lowers the mirror's rest gain by the same
factor, so the pole rises against the crossover as the square of that
factor. That loading costs DC gain once the mirror rests at several
percent of its branch, because the output stages' rest current then sets a
low output resistance, so a low held f with a deliberate triode shunt and
a CMFB transconductor biased apart from the output stages is one
candidate for the next plan.

A fourth trial followed that candidate: shunt ratio 2.5 (40 fingers of
0.2/2 um), signal and control devices 384 and 192 um at L = 1 um, mirror
ratio 16, the PMOS common-mode sources of the second trial, a reference
of 1.2/1 um so that the replica holds f near 1.8%, and 2 x 25 pF. With
VCMI held at its bias value through a DC-only source in the loop and noise
benches (the false solution below), it read:

.. list-table::
   :header-rows: 1

   * - Corner
     - Noise (uVrms)
     - Slew ratio
     - Crossover PH1 / PH2 (MHz)
     - Phase margin PH1 / PH2 (deg)
     - Gain (dB)
     - CMFB crossover PH1 / PH2 (MHz)
   * - tt
     - 10.17
     - 4.57
     - 13.8 / 12.1
     - 54.0 / 55.5
     - 67.2
     - 3.3 / 2.1
   * - slow_cold
     - 8.72
     - 4.40
     - 14.2 / 12.4
     - 55.2 / 56.7
     - 68.9
     - 5.1 / 3.4

Its settling bench at tt read 90.2 and 91.8 ns: the output slews at about
10 mV/ns for 20 ns and overshoots by 2 mV near 70 ns. At fast_hot the
quiescent current rose to 267 uA (slew ratio 2.23), and at slow_hot the
loop bench settled with the outputs at 0.32 V and the input devices in
triode, with 28% of the signal branch in the mirror diode against 1.8% in
the replica. Shunt ratios of 3 and 3.5 gave slew ratios of 3.05 and 3.53
at fast_hot and did not clear the slow_hot state. The slew bench's own
operating point at slow_hot shows the same state: outputs at 0.21 V, the
input devices in triode, the PMOS common-mode sources fully on at 48 uA
against 245 uA of pull-down, so a common-mode control that can only add
current has a second operating point there, as K5 of the design review
warns for the sinking version. The settling bench, which powers the front
end up from zero, found the working state instead with a shunt ratio of
3.5: it read 126.5 and 137.6 ns at slow_hot, and 320.4 and 324.8 ns at
fast_hot, where x1 still drifted by 0.5 uV/ns at the end of the held phase
(signoff sim on the schematic, 24 December 2026), so the trial is slow at
both hot corners even where it starts correctly. A low held f with a
triode shunt meets noise, gain and slew at the cold and typical corners,
so it is the candidate to carry on with, once the replica holds f at the
hot corners and the phase margin is raised for the settling row.

The loop benches' op found a false solution for several trial sizes:
VCMI at -0.3 to -0.8 V, the gates driven below ground by the controlled
sources that follow the outputs, and the switches' junctions forward
biased. The first cut lands on the right solution. Node sets near the
intended state did not always avoid it, and holding VCMI through a
DC-only source did. The benches are left as they are until the changed
core goes in.

2.13 Common-mode kick at the start of PH2
-----------------------------------------
The common mode of x1 moves in two ways at the start of each PH2. Both were
read on the settling bench's deck at slow_cold (first cut, ota1 extracted
and merged, plain ngspice run of the deck that signoff wrote for commit
bdf3386), over the four cycles before the step cycle:

.. list-table::
   :header-rows: 1

   * - Case
     - x1 differential step (mV)
     - x1 common mode, lowest and highest within 70 ns (mV from its value before PH2)
   * - references 0.79 and 0.29 V
     - 245 to 294
     - -145 and +47
   * - references 0.55 and 0.53 V
     - 8
     - -1 and +47
   * - the same with the CMFB refresh caps at 1/45 of their area
     - 8
     - -0 and +47

The dip grows with the differential step, so it comes from the output
stages while they slew: the pull-down of the falling output and the pull-up
of the rising one do not carry the same current. The rise does not depend
on the step or on the CMFB's refresh caps. With the small step, x1's common
mode rises by 43 mV within 1 ns of PH2E rising and the virtual ground's by
46 mV, and the CMFB node follows through its sense caps, so charge is put
onto the floating pair of the virtual ground and Cf1 at that edge (the
switches that close onto the virtual ground and those that open on x1 as
PH1 ends) and is then removed by the CMFB at its crossover.

The rise comes from the virtual-ground switches (16/0.13 um NMOS on PH2E).
The schematic deck of the settling bench at slow_cold (signoff sim on
commit 626e7b6, references at 0.55 and 0.53 V, plain ngspice runs) shows
two steps. When the input switches open at the end of PH1, their PMOS
halves, three times wider than the NMOS, lift the floating plates of Cs1 by
about 75 mV (CL from 540 to 615 mV, CR from 310 to 384 mV). About 4 ns
later PH2E rises, and the gate charge of the virtual-ground switches goes
onto the common mode of the virtual ground, Cf1 and x1, which nothing holds
until the reference switches drive CL. The x1 common mode over that edge
read:

.. list-table::
   :header-rows: 1

   * - Virtual-ground switches
     - Before PH2E (mV)
     - 0.3 ns after (mV)
     - 10 ns after (mV)
   * - as built
     - +3.3
     - +75.7
     - -1.1
   * - ideal switches of 150 Ohm
     - +4.9
     - +22.1
     - -7.9
   * - as built, with a PMOS of the same size on PH2EB beside each
     - +4.0
     - +33.2
     - -4.4

So about three quarters of the rise is the switches' own gate charge, and
the rest is the lifted Cs1 plates joining the virtual ground. It is gone
within 10 ns, once the references hold CL, so the common mode read at the
end of PH2 follows the dip and the CMFB, not this edge. No change is made
to integrator1 for it.

2.14 Rest share held on the first cut
-------------------------------------
The replica loop of 2.12 was tried on the first cut's core, whose figures
other than noise and settling lie close to their limits. A quarter of one
half of the input stage (3 tail units, signal and control devices with
their gates at VCMI, control diode, shunt and mirror diode) drives a
measuring NMOS against a PMOS reference from VBP on node VTR (1 pF), and
VTR gates a trim NMOS in each control-diode node. The loop1, slew and noise
benches ran on the schematic (signoff sim, 24 December 2026):

.. list-table::
   :header-rows: 1

   * - Trial
     - Slew ratio, tt / slow_cold / slow_hot / fast_hot
     - Lowest phase margin in PH1 (deg)
     - Noise (uVrms)
   * - A: trims of 2 x 1/1 um, reference 1.92/1 um
     - 5.72 / 5.94 / 4.11 / 3.64
     - 56.2 (tt)
     - 16.9 to 23.6
   * - B: A with a shunt ratio of 48/8, reference 0.96/1 um
     - 5.23 at fast_hot, with a gain of 43.5 dB and a 2.3 MHz crossover
     - 49.8 (slow_cold)
     - not run
   * - C: A with control diodes and shunts in 1/1 um units, reference
       0.96/1 um
     - 3.48 at fast_hot
     - 55.1 (slow_cold)
     - 12.3 (slow_cold) to 16.9 (fast_hot)
   * - D: fixed PMOS sources adding 20% to each control diode, so that
       the trim acts both ways, and trims of 4 x 0.15/4 um
     - 5.24 / 5.91 / 4.45 / 4.36
     - 54.3 (tt), with 46.5 dB of gain and a 4.6 MHz crossover at fast_hot
     - 17.3 to 24.4

None is kept. A raised the quiescent current at every corner, partly by
the replica's own tail. In C the trim, which can only raise f, sat at its
stop at fast_hot (VTR at 19 mV, 3.0% of the branch in the mirror diode). In D
the loop stayed in range at every corner (VTR from 0.20 to 0.52 V), yet the
core's mirror diode carried 2.4 times the replica's scaled current at tt,
2.7 at slow_cold and 1.4 at fast_hot, while the two shunt currents differed
by only 1.4%. With f = 1 - I_D/I_S at 1 to 3%, one percent of shunt current
moves f by half its value, so no replica holds such a share, whatever it
measures. The operating points also show that the output stages do not copy
the mirror diode at their drawn ratios: at fast_hot (trial C) the pull-down
carried 17.7 times the diode current against 10 drawn and the pull-up 29.8
times against 12, because the diode sits at 0.10 V and the outputs near
0.54 V. A held share must therefore be the plan's 6 to 10%, and the slew
ratio at that share needs the plan's larger mirror ratio (design review K1
and J4).

2.15 Pull-up ratio and the CMFB share
-------------------------------------
The slew ratio of ota1 reads 3.975 at fast_hot (extracted). The pull-up
supplies the rising output on a step, so the supply's peak follows the
pull-up ratio, while the pull-down current of the falling output does not
come from the supply. A pull-up of 14 units of the mirror diode in place of
12 raises the peak by 13% and the rest current only by the larger excess
over the 10-unit pull-down, which the CMFB devices carry, so their
transconductance rises as well. The compensation was raised with it to keep
the first cut's phase margin. The schematic sweep (signoff sim, 24 December
2026) read:

.. list-table::
   :header-rows: 1

   * - Pull-up (units), compensation (pF)
     - Slew ratio at fast_hot
     - Phase margin in PH1 at tt (deg)
     - CMFB crossover PH1 / PH2 at slow_cold (MHz)
   * - 12, 16.2 (first cut)
     - 4.03
     - 63.5
     - 3.5 / 2.0
   * - 13, 16.2
     - 4.15
     - 62.0
     - 4.5 / 2.6
   * - 14, 16.2
     - 4.27
     - 60.2
     - 5.4 / 3.1
   * - 14, 18.8
     - 4.29
     - 63.6
     - 5.4 / 3.1

Drawn and extracted with 18.8 pF (DRC and LVS clean), the trial met the
slew ratio at every corner (4.23 at fast_hot) with 57.4 degrees in PH1 at
tt, and the CMFB crossed over at 3.9 and 2.4 MHz at slow_cold (signoff sim
of loop1, slew and noise on the extracted trial, 24 December 2026). A
`make signoff` of the trial, stopped in the modulator bench and not kept,
showed it losing elsewhere, so it is not in the cells:

- settling rose to 129.8 ns at slow_cold, 114.6 at slow_hot, 86.4 at tt
  and 87.7 at fast_hot, against 117.5, 105.1, 78.8 and 81.2, because the
  larger compensation slews longer;
- the startup bench at slow_hot no longer settled: the common mode of x1
  read +42.0 mV at the sampling edge against -8.7 mV before, as the stronger
  pull-up now lifts the common mode while the outputs slew where the first
  cut dips it;
- the modulator point at slow_hot and +0.5 FS was still running after
  66 CPU-minutes, against 12 for the first cut, and was stopped.

A pull-up of 13 units with 17.5 pF took 4.4 to 5.6 ns more settling at tt
and slow_hot on the schematic. The slew ratio stays in signoff/pending with the first cut's
figure.

2.16 CMFB sources and the balance of ota2
-----------------------------------------
The CMFB devices of both OTAs carried only the pull-up's excess over the
pull-down, about 0.3 uA in ota1 at slow_cold, so the common-mode loop of
ota1 crossed over at 2.6 and 1.6 MHz (PH1 and PH2, extracted) and the
startup row had no figure at slow_cold and fast_hot. A PMOS source from VBP
on each output now gives the CMFB devices a current of their own, and a
sixth-scale copy of both sources joins the output-stage replicas that set
VBC. In ota1 the sources are 6/1 um (about 2.8 uA at tt), and the CMFB
devices are 12/1 um in 2 um fingers, so they stay in weak inversion. The
loop1 bench on the extracted ota1 (signoff sim, 24 December 2026) gave the
common-mode crossovers below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Crossover PH1 / PH2 (MHz)
     - Output common mode against VCM (mV)
   * - tt
     - 12.4 / 8.1
     - +0.4
   * - slow_cold
     - 11.0 / 6.8
     - +10.2
   * - slow_hot
     - 9.4 / 5.9
     - -5.9
   * - fast_hot
     - 19.2 / 12.8
     - -12.4

Sources of 4 um with 8 um CMFB devices reached only 5.1 and 4.9 MHz in PH2
at slow_cold and slow_hot (extracted), because the gm of a weak-inversion
device at a set current falls as the temperature rises.

With ota1 mended, x2 held the startup row instead. Its common mode ended
34.4 mV above VCM at slow_cold. A plain run of the startup deck at
fast_hot, averaged over the cycle, showed the cause: while ota2 slews, its
pull-up (18 units of the mirror diode) outruns its pull-down (16), so x2's
common mode rises by up to 69 mV, and the CMFB devices, near zero current,
bring it back over more than the half period. The startup bench on the
schematic of every block, with ota1's sources at 4 um (signoff sim, 24
December 2026), read:

.. list-table::
   :header-rows: 1

   * - ota2
     - slow_cold (us)
     - fast_hot (us)
     - x2 common mode on the sampling edges at slow_cold / fast_hot (mV)
   * - as before
     - 25, x2 ends at +34.4
     - 23.9
     - up to +36 / +37
   * - CMFB sources of 0.5 uA
     - 25
     - 25
     - up to +34 / +37
   * - pull-down 18, no sources
     - 3.43
     - 3.26
     - -6 to +24 / -6 to +29
   * - pull-down 18, sources of 0.35 uA
     - 2.93
     - 21.5
     - up to +25 / up to +34
   * - pull-down 19, sources of 0.35 uA
     - 3.43
     - 3.26
     - -9 to +19 / -14 to +23
   * - pull-down 20, sources of 0.45 uA
     - 24.1
     - 3.18
     - down to -44 / -18 to +17

So ota2 takes a pull-down of 19 units and sources of 0.75/1 um. With the
pull-down near the pull-up the replicas' net current into the rest diode
is a small difference of large currents, and its output common mode spans
-12.5 mV (fast_hot) to +9.7 mV (slow_cold) at its DC operating point. The
larger pull-down raised the crossover of ota2, whose phase margin at the
crossing fast and cold at 1.32 V fell to 54.2 degrees in PH1, so its
compensation grew from 8.7 to 9.4 pF (56.2 degrees). Before that last
change, the startup bench with the final ota1 extracted gave 3.18 to
3.60 us at the four corners.

The sources cost slew ratio. They add about 6 uA to the 135 uA quiescent
current of ota1 at fast_hot, where the row reads 3.77 in place of 3.98
(extracted), and ota2 reads 4.08 in place of 4.21 there. Replicas of VBC at
half their size, tried to win the current back, moved VBC and lost more of
the peak (3.74 for ota1), so they stay at full size. Settling did not move
(87.6 and 116.6 ns at tt and slow_hot on the schematic, against 88.1 and
116.0 before).

2.17 VCMI replica scaled down
-----------------------------
The VCMI replica draws 59.8 uA at tt (XMXS, 25 tail units), about as much
as the ota1 tail, although VCMI needs only the two current densities. Its
source resistance is the 1/gm of the mirror-diode replica XMXA plus that of
the input-device replica XMXP, and with the 3 pF of decoupling it sets the
vcmi_recovery row, whose worst figure is 23.66 ns at slow_hot against 30.
XMXA runs at a gm/ID of about 7 and XMXP at about 18 at slow_hot, so a
microampere taken from the XMXA branch raises the resistance less (about
93 Ohm against 159). Four trials were run with the vcmi bench at the four
corners (`signoff sim`, 24 December 2026, ota1 extracted), XMXA narrowed
with XMXS to keep its density:

.. list-table::
   :header-rows: 1

   * - Trial
     - Replica current at tt (uA)
     - vcmi_recovery at slow_hot (ns)
   * - XMXS 25 units, XMXA 1 um (cells)
     - 59.8
     - 23.66
   * - XMXS 22 units, XMXA 0.83 um
     - 52.6
     - 26.19
   * - XMXS 21 units, XMXA 0.77 um
     - 50.2
     - 27.30
   * - XMXS 23 units, XMN3 14 uA, XMXP narrowed
     - 55.0
     - 26.49
   * - XMXS 19 units, XMXA 0.70 um, XMN3 16 uA, XMXP narrowed
     - 45.4
     - 29.93

The 21-unit trial kept both margins within 5 mV of the cells (238 and
275 mV at slow_cold) and met the three vcmi rows at the five crossings too
(24.95 ns worst there, ota1 on its schematic), but it saves only 9.6 uA,
12 uW, and leaves 2.7 ns of the recovery row's margin in place of 6.3. About 45 uA is the floor for 30 ns
with this decoupling. The cells keep 25 units until the changed core can
use the current, and a larger scale-down needs a VCMI source whose
resistance does not rise with the replica's current.

2.18 ota2's rest level at the fast, hot, low-supply crossing
------------------------------------------------------------
At the crossing fast and hot at 1.08 V, ota2's output common mode sits
25.8 mV below VCM, so loop2 gives no figure there (design review, section
3). The DC currents there show the cause. The replicas that set VBC have
their drains at VBC (0.10 to 0.31 V over corners) instead of at VCM, so the
short pull-down replica carries only 57 to 99% of its share and the
one-device source replica (0.17 um wide) 77 to 153%. As the excess is a
small difference of large currents, the replicas' excess is 1.1 to 2.5
times the real one, and the rest diode can centre it at one supply only.

A trial summed the replicas at a node held at VCM by a PMOS level shifter
copied from the VCM pin, with the pull-down replica as 2 of the 19
pull-down fingers, the pull-up replica trimmed to the same ratio, the
source replica as five source units in series, and a sink at that node
at the CMFB devices' drain voltage feeding a small rest diode. On the loop
and slew benches (`signoff sim`, 24 December 2026) the output common mode
then spans -3.1 to +4.7 mV over the four corners and five crossings
(+0.1 mV at the crossing), and gain, phase margin and slew ratio moved by
less than 0.15 dB, 0.2 degrees and 0.07. It was not taken into the cells,
for three reasons:

- The power-up bench with the trial (`signoff sim`, same day) settles
  later at every corner (4.26, 5.10 and 5.76 us at tt, slow_cold and
  slow_hot, against 3.18 to 3.60) and at fast_hot gives 21 us, the run's
  length, since a common mode leaves its band at 20.7 us.
- VBC's source resistance rises about four times, and the shifter's local
  loop peaks by up to 1.6 times near 12 to 25 MHz.
- Over 8 mismatch samples at the crossing, three read a common-mode phase
  of -436 degrees at crossover in PH1, with gains down to 43.7 dB, which
  was not traced.

The crossing stays listed in the design review.

3. Clocks, comparator and DAC driver
====================================

3.1 Comparator offset from the latch load
-----------------------------------------
The StrongARM outputs drove the SR latch gates directly. Those gates load
the two nodes differently in each stored state, which gave 1 to 2 mV of
offset and wrong decisions at 1 mV. Each latch node now drives one identical
inverter, followed by a NAND SR latch whose power-up skew sits on its
feedback devices.

3.2 Off-sense of the REFN switch tripped late
---------------------------------------------
The first inverter that senses the REFN switch as off tripped at 0.49 to
0.58 V, which left 0.29 V of gate drive at fast_hot against a 0.32 V
threshold. A weak long PMOS moves the trip point to 0.41 to 0.51 V.

3.3 Early-to-late delay over corners
------------------------------------
Long-channel delay stages are about 1.6 times slower at slow_hot than at tt.
With L = 1.3 um the early-to-late gap reached 2.11 ns at slow_hot and the
non-overlap 5.17 ns. Both chains were recentred (L = 1.18 um and 1.85 um).

3.4 Slow clock edges
--------------------
PH1 edges were 1.04 ns at slow_hot. The output drivers were enlarged about
1.6 times, giving 0.27 to 0.67 ns for about 0.5 uA more supply current.

3.5 Clock generator nodes past the rails
----------------------------------------
The long-channel, minimum-width delay inverters of the clock generator were
kicked 0.34 V below ground and 0.38 V above VDD at fast_hot (0.25 V and
0.24 V at slow_cold) through their own gate-drain capacitance, and fed the
NOR core with slow edges. The first Newton failures of the whole-circuit transients
came there. Each delay is now a minimum inverter driving an rppd resistor
into an NMOS gate capacitor, squared by two short inverters, and every node
stays within 48 mV of the rails at the four corners.

4. Benches
==========

4.1 Operating point of the whole circuit
----------------------------------------
The operating point of the whole modulator fails: the sampling-capacitor
plates sit behind switches that are both off, and the CMFB node touches only
capacitors. ngspice then falls back to a transient operating point without
saying so in the figures. The modulator, startup and settling benches start
from zero with uic and ramp the supply and every bench source up together.

4.2 Time step
-------------
A transient step of 0.1 ns in the tran line caps the largest step at 0.1 ns
in ngspice, which made 1,800 time points a clock cycle. A cap of 2 ns and
reltol = 1e-3 in the whole-circuit transients cut the run time by four.

4.3 Parameters in the control block
-----------------------------------
ngspice does not evaluate {param} expressions inside .control, so the tran
line of the settling and startup benches moved into the netlist.

4.4 Simulation time of the whole circuit
----------------------------------------
A 576-cycle transient took about 40 minutes on one thread, so eleven of
them would not fit the CI time. Repeated unit devices of the tails and bias
mirrors were drawn as separate instances, each a full PSP evaluation. They
are now one multi-finger device each (ng), with the kit's junction formulas,
which removes 43 of about 380 MOS instances. A single multi-finger device
carries one mismatch draw of its whole area, as the separate units did on
average.

4.5 Gate leakage read as low-frequency noise
--------------------------------------------
With the OTA gates held through an open DC path, the .noise run showed an
in-band input noise of 53 uVrms at tt with a 1/f^2 power slope. It was the
shot noise of about 60 pA of gate current of the large input devices,
integrated on Cf1 in a continuous-time run. In the sampled loop that charge
is referred to the input through Cs1 at fs and is negligible. The noise
bench now holds the gates through a noiseless resistor of 1/(fs Cs1), the
in-band equivalent of the switched Cs1, whose thermal noise is the kT/C term
added separately. The in-band OTA noise then reads 17.9 uVrms at tt, set by
flicker noise.

4.6 Stopped whole-circuit transients
------------------------------------
The 576-cycle transients of the whole modulator stopped with "timestep too
small" at the input pin in nine of the eleven CI points. The pin is not the
cause. The solution is NaN at every node, and inp is only the first free
node that the convergence test reaches.

Cause. The chain starts with one Newton attempt that does not converge
within ngspice's iteration limit, nearly always at a regenerative flip (the
cross-coupled NOR core of the clock generator a few nanoseconds after a CLK
edge, or the StrongARM and SR latch after CLK falls) taken with a step that
had grown to tenths of a nanosecond. Its last iterate is tens to thousands of
volts. ngspice then cuts the step by 8 and retries from that iterate, not
from the last accepted point: its own MOS and diode models predict their
voltages from stored states in a retry, but the OSDI devices (every sg13_lv
MOS, through the kit's psp103.osdi) evaluate at the failed iterate, and so
do the linear capacitors, which load before them. The retry gives NaN, every
smaller step does too, and the run stops at the minimum step. One Newton
failure therefore ends a run.

What did not cure it, because each only moved the moment of the first
failure: rshunt = 1e12; abstol = 1e-10 with vntol = 1e-5; reltol = 3e-4;
1 pF at each input pin; backward Euler (gear, maxord = 1), which was also
too slow for CI. The benches keep rshunt, the tolerances and the pin
capacitance, which are sound for their own reasons (a near-singular matrix
at floating plates, currents of microamperes, a real pad).

Fix. A restart library (restart/restart.c, built by `make restart`) that the
whole-circuit benches load with `osdi` in place of the kit's psp103.osdi.
It opens the kit's library unchanged and wraps two entries of its
descriptor: at the first evaluation of each attempt it keeps the accepted
solution when time has moved forward and writes it back when time has gone
back, and after the last load of iteration 101, the iteration after which
ngspice 45 gives up on a time step, it writes the accepted solution back so
that the capacitors too start the retry from it. The model equations are not
touched. ngspice 45's limit is 100 iterations whatever itl4 says: with
itl4 = 20, and with itl1 = 30, attempts still ran to 35 and 42 iterations
and gave up at 101 (tt, -0.5 FS, first 0.6 us, run here with the library's
debug output). Restoring only after iteration 101 leaves every attempt that
converges untouched. A first cut restored from iteration 11, taking itl4 = 10
as the limit; it broke every attempt that needed 11 to 100 iterations, which
then all gave up at 101, and was changed to 101 before any bench used it.

The modulator and startup benches are command benches that fill a plain deck
(benches/modulator_deck.sp, benches/startup_deck.sp), write their own
.spiceinit with the library, and print its restore counts. tests/test_restart.py
runs a short inverter transient with and without the library (bit-identical
output) and the modulator at tt, -0.5 FS for 12 cycles: on the kit's library
it stops at 1.26 us, and with the restart library it completes. Run by hand
with signoff's tt header on 23 December 2026, that case needed 2 restores
after iteration 101 and 591 after rejected steps.

4.8 Loop bench operating point after an AC run
----------------------------------------------
The loop decks ran four AC analyses on one circuit, changing source
magnitudes and port resistors with alter between them. In some mismatch
samples at slow_cold, and at slow_cold PH2 in the copy with a planted
fault, the operating point of the second or a later AC run did not
converge (gmin and source stepping failed), and ngspice fell back to a
transient operating point, which the 1 F port capacitors and the 1e12 H DC
loops leave far from DC: the run then read a crossover of 1.1 to 1.3 MHz
in place of 5.7 MHz, or stopped. A first operating point of the same
circuit converged, so the later ones had been started from the previous AC
solution. Each AC run now begins from a reloaded circuit (alterparam and
reset, which keep the mismatch sample), with the magnitudes and port
resistors as parameters, rshunt = 1e12 and the AC ports tied through
1 Ohm rather than 1 mOhm, in both loop decks. Against the sign-off run of commit 7cb8c7a, the loop1
figures at every corner and on the tt samples moved by less than 0.01 dB,
0.01 degree and 0.001 mV. One run is still
left to the transient fallback: slow_cold, PH2, mismatch sample 5, which
the sign-off does not run (its mismatch rows are at tt).

Each AC run now also solves an op on the reloaded circuit and holds it to
the 20 mV window before the AC run repeats that solve, in loop1, loop2 and
ota1_loop, and the noise deck runs .noise straight after its checked op
(design review H5). A first try of the noise deck solved an extra op
between its AC and noise runs; ngspice then named the noise plots noise2
and noise3, and the deck's `setplot noise1` failed at every corner, so the
AC run moved after the noise run instead. Every figure of the four decks
read the same as before at the four corners. On the merged netlist,
slow_cold PH2 sample 5 no longer falls back.

4.7 Resistor models outside the restart library
-----------------------------------------------
With the rppd delay resistors in the clock generator, the whole-circuit
transients stopped again with NaN at the input pin (4.2 us at fast_hot,
+0.5 FS, and 24 us at slow_cold), each retry failing after 101 iterations
from the restored point. The same netlist with ideal resistors in their
place ran on, and so did the old clock generator. The resistors are
r3_cmc.osdi devices, which the MOS library did not wrap, and their internal
nodes are numbered after every MOS node, so no copy held them. The restart
library is now built a second time around r3_cmc.osdi, and with both loaded
the runs that had stopped completed 150 and 170 cycles.

4.9 CI time
-----------
The sign-off run of commit 2bb6a28 took 68 minutes on eight cores, and a
rerun on a clean clone 83 minutes with 523 CPU-minutes, 477 of them in the
15 whole-circuit transients (11 modulator points of 576 cycles, 4 power-up
runs of 25 us). A machine with two cores would need over four hours.

Where the time goes. ngspice's own timing of a 60-cycle run (tt, +0.25 FS,
trapezoidal, 2 ns step cap, merged ota1) put 85.7 of 93.5 s into loading
the matrix, which is the PSP evaluation of every MOS instance at every
Newton iteration, and 6.2 s into factoring and solving it. The run took
10,948 time points and 61,496 iterations, so the levers are fewer device
instances, fewer time points and fewer iterations. The accepted points
crowd at the clock edges: with the settings chosen below, 50 of 77 points a
cycle lie within 10 ns after the two CLK edges, about 7 iterations each
(with trtol = 20, the first choice below).

Levers measured. Each run below is the whole modulator at tt and +0.25 FS
from a cold start with the restart libraries, five or six runs side by side
on eight cores, timed as the CPU time of ngspice.

.. list-table::
   :header-rows: 1

   * - ota1 netlist
     - Settings
     - Cycles
     - CPU time (s)
     - Time points
   * - Magic, 237 instances
     - gear, 2 ns step cap (as landed)
     - 60
     - 208
     - 16,326
   * - Magic
     - trapezoidal, 2 ns
     - 60
     - 160
     - 10,965
   * - merged, 42 MOS
     - gear, 2 ns
     - 60
     - 132
     - 16,361
   * - merged
     - trapezoidal, 2 ns
     - 60
     - 94
     - 10,948
   * - merged
     - trapezoidal, 5 ns
     - 60
     - 84
     - 8,464
   * - merged
     - trapezoidal, 10 ns
     - 60
     - 75
     - 7,778
   * - merged
     - trapezoidal, 5 ns, KLU
     - 60
     - 75
     - 8,481
   * - merged
     - trapezoidal, 5 ns, trtol = 20
     - 60
     - 52
     - 5,799
   * - merged
     - trapezoidal, 5 ns, reltol = 2e-3
     - 60
     - 55
     - 6,378
   * - merged
     - trapezoidal, 5 ns, chgtol = 1e-13
     - 60
     - 67
     - 5,700
   * - merged
     - trapezoidal, 5 ns, abstol = 1e-9, vntol = 1e-4
     - 60
     - 78
     - 8,517
   * - merged
     - trapezoidal, 2 ns
     - 120
     - 185
     - 21,962
   * - merged
     - trapezoidal, reltol = 1e-4, 1 ns (reference)
     - 120
     - 383
     - 64,968
   * - merged
     - trapezoidal, 10 ns, trtol = 20, KLU (first choice)
     - 120
     - 99
     - 10,156
   * - merged
     - trapezoidal, 5 ns, trtol = 20, KLU
     - 120
     - 107
     - 11,611
   * - merged
     - trapezoidal, 10 ns, trtol = 40, KLU
     - 120
     - 92
     - 7,995
   * - merged
     - trapezoidal, 10 ns, trtol = 20, KLU, reltol = 2e-3
     - 120
     - 85
     - 7,968
   * - merged
     - trapezoidal, 20 ns, trtol = 20, KLU
     - 120
     - 107
     - 9,688

Every row not named otherwise has reltol = 1e-3, abstol = 1e-10 and
vntol = 1e-5. Over the 120 cycles every setting gave the same bit-stream
mean as the reference (0.2333) except the 20 ns cap (0.2000, one bit in
60 pairs). The bit patterns part from the reference after 2 to 32 cycles,
most of them during the supply ramp, where the first decisions are near
ties; even the 2 ns trapezoidal run parts after 32 cycles, so the pattern
itself is no measure of accuracy. The capacitors' charge is conserved by
either integration method whatever the step, so a looser truncation-error
check moves the path of a settling edge and not the charge that an
integrator holds at the end of its phase.

First choice. ota1 is simulated from Magic's extraction with the parallel
fingers of each device merged (layout/merge.py, run by `make extract`),
which signoff takes through the extracted key after matching it to the
schematic (42 MOS instances and every wiring capacitor kept). The
whole-circuit decks first ran trapezoidal integration at reltol = 1e-3 with
trtol = 20, KLU and a 10 ns step cap. Run for all 576 cycles with these
settings (CPU time of each run, four side by side):

.. list-table::
   :header-rows: 1

   * - Corner
     - Input (FS)
     - Mean
     - Error (% FS)
     - Power (mW)
     - CPU time (s)
   * - tt
     - +0.5
     - 0.496094
     - 0.3906
     - 0.2929
     - 480
   * - tt
     - -0.5
     - -0.500000
     - 0.0000
     - 0.2934
     - 480
   * - fast_hot
     - -0.5
     - -0.503906
     - 0.3906
     - 0.4013
     - 433

In the sign-off run of 2bb6a28 (gear, 2 ns, Magic's netlist) the same
points gave 0.503906, -0.503906 and -0.500000: one bit of 512 either way,
as any small change of the loop moves it. The sign-off run of commit
8b637bb with trtol = 20 and xmu = 0.4 (4.10) took 16.2 minutes on eight
cores and 112.4 CPU-minutes, every modulator point within one bit, but its
startup runs showed the fault of 4.11, and the decks now run plain
trapezoidal integration with KLU and the 10 ns cap (4.11).

Two side effects of the merged netlist. `signoff extract` returns the
project's own netlist once the extracted key is set, so `make extract` asks
for Magic's netlist with the key emptied (`-D merged=`) before it merges.
The mismatch samples change with the netlist: Magic's netlist draws the
mismatch of every finger on its own, the merged one draws each device once
at its whole area, so the eight samples of pm_ota1_mismatch are other
circuits, and the worst of them moved from 52.25 degrees (sample 7) to
45.41 degrees (samples 6 to 8 below 55 in both phases). Both miss 55, and
the spread of the samples, not the netlist, is the open fault (design
review F4). The nominal figures moved little: ota1_loop 61.90 to 74.00
degrees against 61.24 to 72.90 on Magic's netlist, loop1 at tt 57.03 and
62.54 degrees against 57.12 and 61.81.

The restart tests run a 12-cycle modulator case that stops at 1.26 us on
the kit's own library. With the new settings the same case runs through,
so the test keeps the deck of the first cut as its own input
(tests/cases/first_cut_modulator_deck.sp), beside the first-cut cells it
already kept.

4.10 Stalled slow_hot transient
-------------------------------
With those settings the slow_hot point at +0.5 FS had not finished after
29 CPU-minutes, against 8 at tt. Run again with the restart library's debug
output, it reached 70.38 us in 7 minutes and then stalled: every attempt of
about 68 ps failed Newton after 101 iterations, the retry at an eighth of
the step converged, the step grew back and failed again, thousands of times
within 2 ns. Trapezoidal integration does not damp a stiff node, and its
ringing there kept Newton from converging at the grown step. The same point
with xmu = 0.4, which mixes some backward Euler into the trapezoidal rule,
passed that instant and finished all 576 cycles in 398 CPU-seconds, with a
mean of 0.496094 (0.39% FS) and 0.268 mW; with a 5 ns cap and xmu = 0.5 it
also passed, in 467 s, and so did the default trtol = 7 with the 10 ns cap
(stopped at 70.43 us, past the stall, to free the core). xmu = 0.4 was kept
until 4.11 showed the looser truncation-error check itself at fault.

4.11 Common modes stirred by a loose truncation-error check
-----------------------------------------------------------
In the sign-off run of 8b637bb the startup bench gave no figure at tt,
where the gear runs before had given 3.1 us: the common mode of x2, read on
the rising edge of CLK, jumped between -9 and +70 mV from cycle to cycle
instead of holding near +20 mV. The power-up run at tt (25 us, tt header,
merged ota1) was repeated with other settings, and the common modes read
every tenth cycle after 3 us were compared with gear at a 2 ns cap:

.. list-table::
   :header-rows: 1

   * - Settings (trapezoidal unless named)
     - x1 common mode (mV)
     - x2 common mode (mV)
     - CPU time (s)
   * - gear, 2 ns (reference)
     - 7 to 11
     - 16 to 28
     - 287
   * - 2 ns, KLU
     - 7 to 11
     - 13 to 26
     - 205
   * - 10 ns, KLU
     - 5 to 9
     - 11 to 26
     - 171
   * - 10 ns, KLU, xmu = 0.4
     - 9 to 14
     - 16 to 31
     - 196
   * - 10 ns, KLU, trtol = 10
     - 7 to 10
     - 17 to 31
     - 143
   * - 10 ns, KLU, trtol = 10, xmu = 0.4
     - 7 to 13
     - 10 to 32
     - 144
   * - 10 ns, KLU, trtol = 14, xmu = 0.4
     - 9 to 33
     - 12 to 29
     - 121
   * - 10 ns, KLU, trtol = 20
     - -12 to 28
     - -3 to 59
     - 114
   * - 10 ns, KLU, trtol = 20, xmu = 0.4
     - -22 to 28
     - -9 to 70
     - 104
   * - gear, 10 ns, KLU, trtol = 20
     - 8 to 13
     - 9 to 23
     - 205
   * - gear, 10 ns, KLU, trtol = 40
     - 0 to 13
     - 3 to 31
     - 117

At fast_hot the reference read x2 at 4 to 8 mV; trtol = 10 read up to 34
(xmu = 0.5) and 49 mV (xmu = 0.4), gear with trtol = 20 up to 26 mV, and
the plain trapezoidal rule with a 10 ns cap 4 to 11 mV (182 s against 283 s
for the reference). At slow_cold and slow_hot trtol = 10 with xmu = 0.4
read the same as the reference. The output common modes are set by the
switched-capacitor CMFB, whose charge moves in steps at every phase edge,
and a loose truncation-error check lets the integration carry a wrong
slope across those steps. The differential bit-stream means did not show
it, but the startup row and the CMFB reads do, so the whole-circuit decks
run the trapezoidal rule with ngspice's own trtol, KLU and the 10 ns cap,
about 1.65 times the CPU time of the first choice.

4.12 Layouts drawn at once
--------------------------
The CI run of 33f24ea failed in the faults check, and a clean-clone run of
the same commit here ended open only by chance. The two circuit faults
rebuild ota1 with ``make extract`` in their own copies of the project at
the same time, and the kit's PCell library writes each preprocessed module
to a fixed name in the temporary folder, imports it and deletes it. The
second build found the file gone, so its layout step failed and the fault
counted as a build failure, which is no catch. In the CI run this hit
ota1_compensation_halved, and in the run here ota1_shunt_starves_mirror.
Four layouts started at once on the old script failed in four of eight
tries. layout/ota1.py now gives the kit's Python its own TMPDIR, eight
of eight such builds finished, and tests/test_layout.py draws four at once.

4.13 Time steps below the printed precision
-------------------------------------------
In the sign-off run of .ci/run on commit 37cec05 the modulator point at tt
and -0.5 FS ran all 96 us, but near 77.84 us it took steps of about 1e-15 s.
wrdata prints time to nine significant digits, so neighbouring rows printed
the same time and the waveform reader stopped with "time does not increase".
The rows dc_tracking, function_typical, power and model_agreement therefore
had no value at that point, and the spec check ended in an error.

Cause. The same deck was run again by hand to 77.846 us with every node
saved over the last 4 ns and the restart library's debug output on
(24 December 2026); it gave the same time points as the sign-off run.
After the breakpoint at the start of a CLK rising edge (77.843333 us) the
steps doubled from 6.45 ps, and the fifth one landed 1.6e-15 s short of the
breakpoint at the end of the edge, 0.2 ns later. ngspice then stepped
1.6e-15 s onto that breakpoint and, as after every breakpoint, started
again from no more than its last step, so the next steps were 3.1e-15,
6.2e-15 s and so on, doubling back to 10 ps in twelve steps. No attempt
was rejected between 77.84353 and 77.84380 us, so there was no stiff node
and no failed Newton solve: the tiny steps are accepted points of a
converged solution, only closer together than the printed digits. The
other ten points of that run had such steps too (down to 2e-14 s at
fast_hot, +0.5 FS), but none below the printed precision.

Fix. The modulator, startup and settling decks set numdgt = 15, so wrdata
prints 16 significant digits, which tells apart steps of 1e-20 s at 100 us.
The reader still refuses a time that does not increase.

The CI run of the previous submission ended with exit 2 after 1,678 s,
with SIGNOFF FAIL for the modulator in its spec check and SIGNOFF PASS for
ota1. The part of its log that was available names neither the failed item
nor the commit. cbcc22f, the last commit before this fix, differs from
37cec05 only in documents and signoff/pending, so its run would meet the
same stop, but it is not known that this point was the cause there. The
clean-clone run of 090d421, with the fix, ended with exit 0, and every
modulator point gave its figures.

4.14 CI time of the changed CMFB
--------------------------------
The sign-off run of .ci/run on commit 37cec05 took 211.8 CPU-minutes, over
the 200 that a machine with two cores allows. From the times of its run
folders, the eleven modulator points took 161.4 minutes (776 to 926 s
each), the eight settling runs 23.9, the four power-up runs 14.9 and the
other benches about 11; against the run of 759662f (146, 21 and 13) each
group grew by about 10%. The CMFB sources add six MOS instances to the
whole circuit, and runs of the same decks have differed by up to 11
CPU-minutes, so the growth was not split further. Two cuts buy it back:

- The settling deck caps its steps at 1 ns instead of 0.2 ns. Run by hand
  with signoff sim on 24 December 2026, the two edges took 201 CPU-seconds
  instead of 291 at tt and 216 instead of 308 at slow_cold, and the
  settling times moved by 0.08 to 0.17 ns (80.545 to 80.423 ns and 71.685
  to 71.514 ns at tt, 119.69 to 119.61 ns and 117.67 to 117.59 ns at
  slow_cold). The error control, at gear and reltol = 1e-4, still sets
  the steps where the step settles.
- The modulator points settle for 32 cycles instead of 64 before their 512
  cycles of record, 5.6% fewer cycles. The power-up bench, with a supply
  ramp of 2 us, holds both common modes within 30 mV from 3.6 us at the
  latest, 22 cycles; the modulator points ramp in 0.5 us.

The sign-off run of .ci/run on commit a2e69c0, with both cuts, still took
210.8 CPU-minutes: the settling runs fell to 17.0 minutes, but the eleven
modulator points read 164.8 (819 to 940 s each) and the power-up runs 16.4,
so the machine's state moved the same decks by more than the cuts saved.
Two further cuts were made:

- The modulator deck runs trtol = 10 in place of ngspice's 7. Section 4.11
  found trtol = 10 stirring x2's common mode at fast_hot in the power-up
  run of the first CMFB; the changed CMFB was compared here. Each modulator
  point was run with `signoff sim` on 24 December 2026, with the deck
  writing the four integrator outputs, eight runs at a time on eight cores,
  and the common modes read on the rising edge of CLK from cycle 40 on:

  .. list-table::
     :header-rows: 1

     * - Point
       - CPU time (s), trtol 7 / 10
       - Bit-stream mean, trtol 7 / 10
       - Power (mW), trtol 7 / 10
       - x2 common mode, 5th / 50th / 95th percentile (mV), trtol 7; trtol 10
     * - tt, +0.5 FS
       - 797 / 678
       - 0.5 / 0.5
       - 0.29894 / 0.29962
       - -6.9 / -1.0 / 15.2; -1.4 / 3.2 / 22.6
     * - tt, -0.5 FS
       - 929 / 698
       - -0.49609 / -0.5
       - 0.29891 / 0.29894
       - -6.1 / -1.3 / 14.6; -0.6 / 3.2 / 19.4
     * - slow_cold, +0.5 FS
       - 922 / 688
       - 0.5 / 0.5
       - 0.24343 / 0.24321
       - -12.2 / 9.1 / 22.1; -5.6 / 12.4 / 23.0
     * - slow_hot, +0.5 FS
       - 840 / 747
       - 0.49609 / 0.5
       - 0.26732 / 0.26749
       - -9.6 / -2.1 / 8.1; -11.7 / -2.5 / 9.6
     * - fast_hot, +0.5 FS
       - 805 / 740
       - 0.50391 / 0.5
       - 0.41601 / 0.41194
       - -7.7 / 1.8 / 26.1; -6.4 / 0.6 / 13.0

  The means differ by one bit of 256 at most, the power by 1% at fast_hot
  and 0.2% elsewhere, and x1's common mode by about 1 mV at the median. x2's
  common mode sits about 4 mV higher at tt, and at slow_cold both settings
  read single cycles 30 mV or more off their median (13 and 11 of 504). At
  the other six points trtol = 10 gave the same means within one bit of
  the sign-off run of a2e69c0. The eleven points took 135.9 CPU-minutes
  in all, against 164.8 in that run. The power-up deck keeps ngspice's
  trtol, since its common modes are the startup row's figure.
- The power-up bench runs 21 us instead of 25. Its worst figure is 3.6 us,
  and a run that never settles still reads above the 20 us limit.

The sign-off run of .ci/run on commit 090d421 in a clean clone, with all
four cuts, took 192.4 CPU-minutes and 1,754 s on eight cores: the eleven
modulator points 149.6 minutes (748 to 890 s each), the settling runs 16.0
and the power-up runs 14.0. It is inside the 200 CPU-minutes by less than
runs of the same decks have differed.

5. Model
========

5.1 Unsettled charge counted as lost
------------------------------------
The first model counted the whole part of a step that an OTA had not
reached at the end of PH2 as lost. Only the charge on the capacitors that
leave the virtual ground in PH1 is lost (Cs, and Cg in the first
integrator); the OTA keeps driving Cf and Cp during PH1 and settles the
rest. Of an error e at the end of PH2, e Cs/(Cs + Cf + Cp) remains, about a
third in the first integrator. At slow_hot, where ota1 slews for most of
its window, the model gave 66.0 dB, and 75.3 dB with the share counted
(sndr_noiseless 78.4 dB), from the same block benches.

5.2 One bit of the transistors' DC error
----------------------------------------
The model gives exactly -0.5, -0.25, 0, 0.25 and 0.5 at the eleven points
of the sign-off run of c5d4cdc, where the transistors give one bit of 512
off at six of them (0.3906% FS, section 6 of the review). The measured
offsets are too small to move it: the charge injection of the input
switches reads -60 uV at tt and -26 uV at slow_cold at +0.5 FS (block decks
of fenland/blocks.py run by hand on 24 December 2026, after the virtual
grounds of the clock deck were given Cf1 in place of a controlled source
copying VCMI, which had read -64 uV at tt), and the
model's mean stays at 0.5 for any input shift within 0.1% FS, where the
transistors' one bit would need a shift of 0.2 to 0.4% FS. The source of
that bit was not found. model_agreement is met, one bit inside 0.5% FS.

5.3 Bit counts under small changes of the error control
-------------------------------------------------------
One bit of the 512-cycle record moves the mean by 0.39% FS, so
model_agreement (0.5% FS) fails if the transistors and the model differ by
two bits. To see how far the transistors' count moves with the arithmetic,
the modulator decks of the sign-off run of 090d421 were run again by hand
with ngspice on 24 December 2026, each with one option changed a little:
trtol = 9.9, 10.1 or 7 and reltol = 1.001e-3 at slow_cold, -0.5 FS;
trtol = 9.9 and 10.1 at slow_cold, +0.5 FS; trtol = 10.1 at ±0.5 FS at
tt, slow_hot and fast_hot; and reltol = 1.001e-3 at tt, ±0.25 FS. All 14
runs completed. Their counts of ones over the sign-off record differ from
the ideal by one bit in three runs (127 of an ideal 128 once, 385 of 384
twice, all at slow_cold) and by none in the other eleven. Over the
records that start after 16, 24 and 32 settling cycles of these runs and
of the eleven sign-off points, every count is within one bit of the
ideal. The model gave exactly the input at all eleven sign-off points, so
the row held by one bit at worst in every case run. A two-bit difference
was not seen, but these runs do not bound it.
