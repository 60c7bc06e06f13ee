<!-- ========================================================================
     README.md  fenland-delta overview, results and set-up
     ======================================================================== -->

# fenland-delta

fenland-delta is a 1.2 V second-order, single-loop, feedforward
switched-capacitor delta-sigma modulator with a 1-bit quantizer for audio
(20 Hz to 24 kHz), clocked at 6 MHz for an oversampling ratio of 125. It is
built on IHP SG13G2 with sg13_lv MOS and cap_cmim. Full scale is 0.5 V
differential peak about a 0.54 V common mode, set by the references REFP =
0.79 V and REFN = 0.29 V. Both integrators use a fully differential
pseudo-two-stage class-AB OTA with a cross-coupled dual input stage, whose
output mirrors carry little current at rest and the whole tail current,
multiplied by the mirror ratio, on a large step.

## 1. Block diagram

```
            +-------------+      +-------------+
 INP/INN -->| integrator1 |--x1->| integrator2 |--x2--+
    |       | insw, Cs1,  |  |   | Cs2, Cf2,   |      |
    |       | Cf1, ota1   |  |   | ota2        |      v
    |       +------^------+  +------------------->+-------+    +------------+
    +----------------------------------------------->| adder |--->| comparator |--> BS
                   |                                 +-------+    | StrongARM  |
             REFP/REFN <-- dacdrv <-- D ---------------------------| + SR latch |
  CLK --> clockgen --> phases to every block      bias --> VBP1, VBP2, VCMI    +
```

Each block is one hand-written SPICE subcircuit in cells/. The leaf blocks
(bias, clockgen, insw, ota1, ota2, comparator, dacdrv) hold only kit devices.
The parents (integrator1, integrator2, adder, modulator) hold the leaf
instances, the capacitors, the switches and estimated wire loads.

## 2. Ports

The top level, cells/modulator.sp, has the ports below.

| port | direction | level |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| INP, INN | input | 0.54 V common mode, 0.5 V differential peak at full scale |
| REFP, REFN | input | 0.79 V and 0.29 V |
| VCM | input | 0.54 V, the output common mode of both OTAs |
| IBIAS | input | 10 uA into the bias block |
| CLK | input | 6 MHz, 50% duty |
| BS | output | high for v = +1 |

PH1, the sampling phase, is high while CLK is high. The comparator fires as
PH1 falls, so BS changes a few nanoseconds after the falling edge of CLK and
is captured on the rising edge.

## 3. Results

Every figure below comes from the sign-off run of `.ci/run` on commit
090d421 in a clean clone with an empty HOME, on 24 December 2026. It ended
with exit 0: SIGNOFF OPEN for the modulator, every failure of which stands
in signoff/pending, and SIGNOFF PASS for ota1. ota1 is simulated from its
extracted layout (Magic's extraction with the fingers of each device
merged) in every bench, and the other blocks are schematics with estimated
wire loads. The model rows come from the Python model with its parameters
from block benches at the same corner, and its noise is a .noise estimate.
The worst corner is given with the limit. The datasheet (doc/datasheet.rst,
made by `make datasheet` from this run) gives every row with its minimum,
typical and maximum over the corners, the schematic figures beside the
extracted ones, the mismatch samples and the plots.

| row | limit | worst figure | where | status |
|---|---|---|---|---|
| function_typical, DC transfer at five inputs (% FS) | 1 | 0 | tt, every input | met |
| dc_tracking (% FS) | 1 | 0.3906 | slow_cold, -0.5 FS | met |
| power (mW) | 0.7 | 0.29962 | tt, +0.5 FS | met |
| startup (us) | 20 | 3.595 (3.181 at fast_hot) | tt | met |
| sndr, model (dB) | 80 | 75.595 (79.233 at tt, 79.836 at slow_cold) | slow_hot | open |
| sndr_stretch, model (dB) | 86 | 79.233 | tt | stretch, printed |
| model_agreement (% FS) | 0.5 | 0.3906 | slow_cold, -0.5 FS | met |
| loop_sndr, project row, model (dB) | 86 | 87.874 | slow_cold | met |
| noise, .noise estimate (uVrms) | 12 | 23.651 | slow_hot | open |
| settling, against the settled value (ns) | 70 | 119.607 (80.423 at tt) | slow_cold, edge = 1 | open |
| slew_ratio_ota1 | 4 | 3.767 | fast_hot | open |
| slew_ratio_ota2 | 4 | 4.082 | fast_hot | met |
| slew_ratio_mismatch, 8 samples | 4 | 4.430 | tt, sample 6 | met |
| gain_ota1 (dB) | 46 | 49.824 | fast_hot, PH1 | met |
| pm_ota1 (deg) | 55 | 56.898 | tt, PH1 | met |
| cm_pm_ota1 (deg) | 55 | 94.690 | slow_cold, PH2 | met |
| gain_ota2 (dB) | 46 | 49.403 | fast_hot, PH1 | met |
| pm_ota2 (deg) | 55 | 63.526 | tt, PH1 | met |
| cm_pm_ota2 (deg) | 55 | 100.597 | tt, PH2 | met |
| pm_ota1_mismatch, project row, 8 samples (deg) | 55 | 43.288 | tt, PH1, sample 6 | open |
| cm_error_ota1 / cm_error_ota2, project rows (mV) | 20 | 12.383 / 12.542 | fast_hot, PH1 | met |
| cm_crossover_ota1, project row (MHz) | 5 | 5.935 | slow_hot, PH2 | met |
| vcmi_margin_tail / vcmi_margin_input, project rows (mV) | 100 | 242.87 / 270.69 | slow_cold | met |
| vcmi_recovery, project row (ns) | 30 | 23.662 | slow_hot | met |
| clock_node_low / clock_node_high, project rows (V) | -0.05 / 0.05 | -0.039 / 0.047 | slow_cold | met |
| bs_after_clk_fall, project row (ns) | 0 | 0.9365 | fast_hot | met |
| bs_capture_margin, project row (ns) | 40 | 80.931 | slow_cold | met |
| pm_ota1_ph2, ota1 alone, extracted (deg) | 55 | 61.819 | tt | met |

The sndr row misses at every corner (75.6 to 79.8 dB). The model's noise
shares show the cause: ota1's .noise estimate of 15.7 to 21.9 uVrms in
band against the 5 uVrms that the noise budget allows it (row noise), and
at slow_hot also ota1's slewing in its window (78.8 dB without noise, row
settling). The loop filter alone, with the drawn capacitor ratios and ideal
OTAs, gives 87.9 to 88.2 dB (row loop_sndr). The model's SNDR at fast_hot
over noise seeds 1 to 10 spans 77.01 to 78.31 dB (`make seeds`, run in the
same clone of commit 090d421 on 24 December 2026, all ten below 80 dB).

The startup row is met at every corner since the CMFB sources of both OTAs
went in (commit 37cec05). From every node at zero, both integrator output
common modes hold within 30 mV of VCM from 3.18 to 3.34 us, and the bit
stream toggles from 3.18 to 3.60 us, the figure of the row. In the same run
all three planted faults of the modulator were caught:
ota1_shunt_starves_mirror (gain_ota1 26.74 dB at slow_cold),
ota1_compensation_halved (pm_ota1 37.06 degrees at tt) and
model_resonator_oversized (a resonator capacitor of nine times its size,
loop_sndr 65.72 dB at slow_hot). In the ota1 configuration
ota1_missing_top_via was caught by LVS.

The logic that acts during a conversion is in transistors (section 4). The
whole-modulator points of this run, the review findings with their runs
and the crossings are in doc/design_review.rst, and each failure met while
designing, with the attempts behind the open rows, is in
doc/design_notes.rst.

## 4. Set-up and use

On a fresh machine with ngspice, the IHP SG13G2 kit under $PDK_ROOT and
`signoff` installed, these two commands set the project up (Python packages
and the restart libraries), draw and extract ota1, run the modulator at tt
on one DC input (0.25 FS) with the model on the same input, and then run the
tests:

    make setup modulator VIN=0.25
    make test

The test command of the project, which CI runs, is `make check`: the pytest
tests, then `make extract` and `signoff run` whole on signoff/modulator.toml
and on signoff/ota1.toml. `signoff` is a tool that the project needs. Its
last line alone says whether the design is signed off, and only SIGNOFF PASS
is. SIGNOFF OPEN means that every failure is listed in signoff/pending,
which CI prints first.

Every target that simulates builds what the configurations need first: the
restart libraries and `make extract`, which draws ota1 into
build/gds/ota1.gds, extracts it with Magic through `signoff extract` and
merges the parallel fingers of each device (layout/merge.py) into
build/merged/ota1.spice, the netlist that every bench simulates for ota1.

| target | what it does |
|---|---|
| `make sim BENCH=loop1 CORNER=slow_hot` | one bench at one corner |
| `make modulator VIN=0.25` | the whole modulator at tt on one DC input |
| `make extract` | ota1 drawn, extracted and merged |
| `make seeds` | the model's SNDR at fast_hot over ten noise seeds |
| `make schematic-runs` | the benches that hold ota1 on its schematic, for the datasheet |
| `make datasheet` | doc/datasheet.rst and its plots from the last sign-off run |
| `make crossings` | each block's shortest bench at the crossings of benches/crossings.toml |
| `make tables` | the gm/ID, delay and OTA device tables in sizing/ |
| `make sizing` | the class-AB OTA equations per corner for the first cut and the changed core (sizing/ota.py) |

The logic that acts during a conversion (the clock generator, the SR latch
of the comparator and the reference driver) is drawn in transistors and
simulated in every whole-circuit bench. The specification asks for no other
logic, and the decimation filter is later work, so the project holds no RTL
and no OpenROAD flow.

## 5. Run time

The whole .ci/run of commit 090d421 in a clean clone with an empty HOME,
with the lock folder beside it as in CI, took 1,754 s (29.2 minutes) of wall
time on eight cores on 24 December 2026, with 191.7 minutes of user and 0.7
minutes of system CPU time (192.4 CPU-minutes), measured with `time`, and
ended with exit 0. Its figures are those of section 3. The spec check of
the modulator took 1,596 s. From the times of its run folders (each run on
one thread, with the cores shared), the eleven 544-cycle modulator runs
(each with the model's block decks on its input) took 149.6 minutes (748 to
890 s each), the eight settling runs 16.0, the four power-up runs 14.0 and
every other step about 13. On a machine with two cores the same run should
take about 96 minutes, half its CPU time, inside the 120-minute limit
(estimated, not run on two cores). On eight cores it is inside 45 minutes
and above the 30-minute aim.

The CPU time read 162.9 minutes in the run of commit c5d4cdc, 172.4
(33f24ea), 178.3 (bdf3386, with other work on the machine), 191.0
(759662f), 183.9 (fcc821e) and 180.1 (71fa16f), and runs of the same decks
have differed by up to 11 CPU-minutes. The CMFB sources of commit 37cec05
raised it to 211.8, over the 200 that the two-core limit allows. Four cuts
bought it back (design notes, "CI time of the changed CMFB"): the settling
deck's steps capped at 1 ns instead of 0.2 ns, 32 settling cycles instead
of 64 in the modulator runs, trtol = 10 instead of ngspice's 7 in the
modulator deck, and a power-up run of 21 us instead of 25. The run of
a2e69c0, with the first two, read 210.8, and this run, with all four,
192.4. The margin of 7.6 CPU-minutes is smaller than the spread between
runs of the same decks, so the next change that adds simulation must buy
its time back first. The landed first cut took 68 minutes on eight cores,
and 83 minutes with 523 CPU-minutes in a clean rerun (design review,
finding H4).

The whole-circuit benches start every node at zero and ramp the supply and
sources in 0.5 us (2 us in the startup bench), because the operating point
of the switched-capacitor circuit does not converge. They run trapezoidal
integration at reltol = 1e-3 with KLU and a time step of at most 10 ns, and
simulate ota1 from its extraction with the fingers of each device merged.
Both together make a run about 2.5 times faster than the gear integration
with a 2 ns cap on Magic's netlist that the first cut used. The modulator
deck runs trtol = 10, which kept the bit-stream means within one bit of
ngspice's default of 7 at five points compared, and the power-up deck keeps
7. trtol = 20 was faster again but stirred the output common modes (design
notes, "CI time", "Common modes stirred by a loose truncation-error check"
and "CI time of the changed CMFB"). Each input pin carries 1 pF of pad and
board capacitance beside its 100 Ohm source.

These two benches are command benches (benches/modulator.py and
benches/startup.py) that fill a plain deck (benches/modulator_deck.sp,
benches/startup_deck.sp) and run it with restart libraries in place of the
kit's psp103.osdi and r3_cmc.osdi. Without them, ngspice retries a rejected
time step of the OSDI devices from the failed Newton iterate, which gives
NaN, so the first Newton failure at a regenerative flip ended the run. The
libraries, both built from restart/restart.c, open the kit's libraries
unchanged and restore the last accepted point for the retry; `make restart`
builds them, and every target that simulates builds them first. Each whole-circuit log ends with the
library's restore counts, which the benches print as restored_rejected and
restored_iteration. The design notes ("Stopped whole-circuit transients")
give the cause and the fix.

## 6. Packages

The tests and the model need numpy and pytest from PyPI, the layout script
gdstk, and the datasheet script matplotlib (requirements.txt). The layout
script also runs the kit's device PCells in
a Python that has KLayout's module, named by $PYTHON_EXE. The restart
libraries need gcc and the C library headers (Debian's gcc and libc6-dev).
ngspice 45, the IHP SG13G2 kit, KLayout's Python and `signoff` must already
be installed; .ci/run checks for them and installs the rest.
