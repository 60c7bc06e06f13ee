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
bdf3386 in a clean clone with an empty HOME, on 24 December 2026. It ended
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
| function_typical, DC transfer at five inputs (% FS) | 1 | 0.3906 | tt, -0.5 and +0.5 FS | met |
| dc_tracking (% FS) | 1 | 0.3906 | tt, slow_cold, fast_hot | met |
| power (mW) | 0.7 | 0.28996 | tt, -0.5 FS | met |
| startup (us) | 20 | 25 (the run's length: a common mode never settles); 3.095 at tt and slow_hot | slow_cold, fast_hot | open |
| sndr, model (dB) | 80 | 75.315 (79.146 at tt, 80.112 at slow_cold) | slow_hot | open |
| sndr_stretch, model (dB) | 86 | 79.146 | tt | stretch, printed |
| model_agreement (% FS) | 0.5 | 0.3906 | tt, slow_cold, fast_hot | met |
| loop_sndr, project row, model (dB) | 86 | 87.874 | slow_cold | met |
| noise, .noise estimate (uVrms) | 12 | 23.655 | slow_hot | open |
| settling, against the settled value (ns) | 70 | 117.541 (78.808 at tt) | slow_cold, edge = 1 | open |
| slew_ratio_ota1 | 4 | 3.975 | fast_hot | open |
| slew_ratio_ota2 | 4 | 4.207 | fast_hot | met |
| slew_ratio_mismatch, 8 samples | 4 | 5.063 | tt, sample 7 | met |
| gain_ota1 (dB) | 46 | 51.054 | fast_hot, PH1 | met |
| pm_ota1 (deg) | 55 | 57.025 | tt, PH1 | met |
| cm_pm_ota1 (deg) | 55 | 99.794 | tt, PH2 | met |
| gain_ota2 (dB) | 46 | 49.678 | fast_hot, PH1 | met |
| pm_ota2 (deg) | 55 | 63.573 | tt, PH1 | met |
| cm_pm_ota2 (deg) | 55 | 99.570 | tt, PH2 | met |
| pm_ota1_mismatch, project row, 8 samples (deg) | 55 | 45.409 | tt, PH1, sample 7 | open |
| cm_error_ota1 / cm_error_ota2, project rows (mV) | 20 | 13.068 / 6.519 | slow_hot | met |
| vcmi_margin_tail / vcmi_margin_input, project rows (mV) | 100 | 242.87 / 270.69 | slow_cold | met |
| vcmi_recovery, project row (ns) | 30 | 23.762 | slow_hot | met |
| clock_node_low / clock_node_high, project rows (V) | -0.05 / 0.05 | -0.039 / 0.047 | slow_cold | met |
| bs_after_clk_fall, project row (ns) | 0 | 0.9365 | fast_hot | met |
| bs_capture_margin, project row (ns) | 40 | 80.931 | slow_cold | met |
| pm_ota1_ph2, ota1 alone, extracted (deg) | 55 | 61.905 | tt | met |

The sndr row misses at three corners (75.3 to 79.1 dB, and 80.1 dB at
slow_cold). The model's noise
shares show the cause: ota1's .noise estimate of 15.7 to 21.9 uVrms in
band against the 5 uVrms that the noise budget allows it (row noise), and
at slow_hot also ota1's slewing in its window (78.4 dB without noise, row
settling). The loop filter alone, with the drawn capacitor ratios and ideal
OTAs, gives 87.9 to 88.2 dB (row loop_sndr). The model's SNDR at fast_hot
over noise seeds 1 to 10 spans 77.02 to 78.28 dB (`make seeds`, run on
commit bdf3386 on 24 December 2026, all ten below 80 dB).

In the same run the planted faults ota1_compensation_halved (pm_ota1 37.32
degrees at tt) and model_resonator_oversized (a resonator capacitor of nine
times its size, loop_sndr 65.72 dB at slow_hot) were caught, and in the
ota1 configuration ota1_missing_top_via was caught by LVS.
ota1_shunt_starves_mirror was not: it lowers gain_ota1 to 41.5 dB at
slow_cold, but its slow_hot runs are voided by the loop bench's 20 mV
output check, and it stands in signoff/pending as a miss.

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

The whole .ci/run of commit 71fa16f in a clean clone with an empty HOME, with
the lock folder beside it as in CI, took 1,640 s (27.3 minutes) of wall time
on eight cores on 24 December 2026, with 179.5 minutes of user and 0.6
minutes of system CPU time (180.1 CPU-minutes), measured with `time`, and
ended with exit 0. Its figures are those of the run of bdf3386 in section 3,
as that commit and 71fa16f carry the same circuits and benches. The spec
check of the modulator took 1,516 s. In the run of 759662f, from the times
of its run folders (each run on one thread, with the cores shared), the
eleven 576-cycle modulator runs (each with the model's block decks on its
input) took about 146 minutes, the eight settling runs 21, the four
power-up runs 13 and every other bench about 7. On a machine with two cores
the same run should take about 90 minutes, half its CPU time, inside the
120-minute limit (estimated, not run on two cores). On eight cores it is
inside 45 minutes and above the 30-minute aim.

The CPU time has risen from 162.9 minutes in the run of commit c5d4cdc,
through 172.4 (33f24ea), 178.3 (bdf3386, with other work on the machine)
and 191.0 (759662f), and read 183.9 (fcc821e) and 180.1 here, 20 minutes
under the 200 that the two-core limit allows. These last three have the same
decks, so runs of the same decks differ by up to 11 CPU-minutes. The held integrating phase of the
settling bench adds an estimated 2 minutes (400 ns on 4.2 us of simulated
time in each of its eight runs). The whole-circuit decks have not changed
since c5d4cdc, and the cause of the rest of the rise was not found, so the
next change that adds
simulation must buy its time back first. The run of commit 8b637bb, with a
looser truncation-error check in the whole-circuit decks, took 16.2 minutes
and 112.4 CPU-minutes, but stirred the output common modes (design notes,
"Common modes stirred by a loose truncation-error check"). The landed first
cut took 68 minutes on eight cores, and 83 minutes with 523 CPU-minutes in
a clean rerun (design review, finding H4).

The whole-circuit benches start every node at zero and ramp the supply and
sources in 0.5 us (2 us in the startup bench), because the operating point
of the switched-capacitor circuit does not converge. They run trapezoidal
integration at reltol = 1e-3 with KLU and a time step of at most 10 ns, and
simulate ota1 from its extraction with the fingers of each device merged.
Both together make a run about 2.5 times faster than the gear integration
with a 2 ns cap on Magic's netlist that the first cut used. A looser
truncation-error check was faster again but stirred the output common modes
(design notes, "CI time" and "Common modes stirred by a loose
truncation-error check"). Each input pin carries 1 pF of pad and board
capacitance beside its 100 Ohm source.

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
