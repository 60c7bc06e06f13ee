* ============================================================================
* first_cut_cells.sp  leaf cells of the first transistor modulator
* ============================================================================
* The leaf cells as they stood at commit 7eaf452, kept as a test case because
* their short run at tt, -0.5 FS stops at 1.26 us on the kit's psp103.osdi.

* ============================================================================
* bias.sp  tail bias mirrors and the VCMI replica
* ============================================================================
.subckt bias VDD VSS IBIAS VBP1 VBP2 VCMI

* ----------------------------------------------------------------------------
* IBIAS input
* ----------------------------------------------------------------------------
* 10 uA from the bench into five 2 uA fingers
XMN0    IBIAS  IBIAS  VSS    VSS    sg13_lv_nmos w=10u l=2u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u $ 5 fingers of 2 um, 1 uA/um, gm/ID 10 at L = 2 um, slow_hot (gmid_nmos.csv)

* ----------------------------------------------------------------------------
* Tail bias diodes
* ----------------------------------------------------------------------------
* Each OTA gets its own diode so that one tail cannot kick the other.
* Tail unit: PMOS W = 5 um, L = 1 um, 2 uA nominal (2.3 uA at tt with VDS
* mismatch to the diode). ota1 uses 24 units, ota2 uses 5.
XMN1    VBP1   IBIAS  VSS    VSS    sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ 2 fingers of 2 um
XMP1    VBP1   VBP1   VDD    VDD    sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ 2 tail units, 0.46 uA/um, gm/ID 12 at L = 1 um, slow_hot
XMN2    VBP2   IBIAS  VSS    VSS    sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ 2 fingers of 2 um
XMP2    VBP2   VBP2   VDD    VDD    sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ 2 tail units

* ----------------------------------------------------------------------------
* VCMI replica
* ----------------------------------------------------------------------------
* VCMI = VDD - VHD - VSG of a replica of the input devices, so the OTA tails
* keep about VHD of headroom at every corner. XMH sets VHD as a triode drop
* at 18 uA, which also keeps the output resistance near 1/gm + VHD/I.
XMN3    VCMI   IBIAS  VSS    VSS    sg13_lv_nmos w=18u l=2u ng=9 as=3.72p ad=3.72p ps=23.72u pd=23.72u $ 9 fingers of 2 um
XMH     X      VSS    VDD    VDD    sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ headroom drop, about 0.3 V at tt
XMR     VCMI   VCMI   X      X      sg13_lv_pmos w=72u l=4u ng=4 as=19.08p ad=13.68p ps=110.12u pd=73.52u $ replica of the first-cut input device (L = 4 um)
* decoupling, 4 pF
XCD1    VCMI   VSS    cap_cmim w=36.5u l=36.5u $ 2 pF
XCD2    VCMI   VSS    cap_cmim w=36.5u l=36.5u $ 2 pF
.ends bias

* ============================================================================
* clockgen.sp  non-overlapping two-phase clock generator
* ============================================================================
.subckt clockgen VDD VSS CLK PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB CKC

* ----------------------------------------------------------------------------
* Input and non-overlap core
* ----------------------------------------------------------------------------
* input buffer
XM1   clk_bar      CLK          VDD          VDD  sg13_lv_pmos w=0.6u    l=0.13u  ng=1 as=0.204p   ad=0.204p   ps=1.88u    pd=1.88u    $ about 2 fF on the 50 Ohm clock line
XM2   clk_bar      CLK          VSS          VSS  sg13_lv_nmos w=0.3u    l=0.13u  ng=1 as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XM3   clk_buf      clk_bar      VDD          VDD  sg13_lv_pmos w=0.6u    l=0.13u  ng=1 as=0.204p   ad=0.204p   ps=1.88u    pd=1.88u
XM4   clk_buf      clk_bar      VSS          VSS  sg13_lv_nmos w=0.3u    l=0.13u  ng=1 as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u

* Each phase is held off until the other late phase has fallen and this
* delay has passed. It sets the non-overlap of 2.7 to 4.4 ns.
XM5   hold1_delay  PH1          VDD          VDD  sg13_lv_pmos w=0.6u    l=1.85u  ng=1 as=0.204p   ad=0.204p   ps=1.88u    pd=1.88u    $ long channel, see the early-to-late delay
XM6   hold1_delay  PH1          VSS          VSS  sg13_lv_nmos w=0.3u    l=1.85u  ng=1 as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XM7   hold1        hold1_delay  VDD          VDD  sg13_lv_pmos w=0.6u    l=1.85u  ng=1 as=0.204p   ad=0.204p   ps=1.88u    pd=1.88u
XM8   hold1        hold1_delay  VSS          VSS  sg13_lv_nmos w=0.3u    l=1.85u  ng=1 as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XM9   hold2_delay  PH2          VDD          VDD  sg13_lv_pmos w=0.6u    l=1.85u  ng=1 as=0.204p   ad=0.204p   ps=1.88u    pd=1.88u
XM10  hold2_delay  PH2          VSS          VSS  sg13_lv_nmos w=0.3u    l=1.85u  ng=1 as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XM11  hold2        hold2_delay  VDD          VDD  sg13_lv_pmos w=0.6u    l=1.85u  ng=1 as=0.204p   ad=0.204p   ps=1.88u    pd=1.88u
XM12  hold2        hold2_delay  VSS          VSS  sg13_lv_nmos w=0.3u    l=1.85u  ng=1 as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u

* cross-coupled NOR pair, phase 1 while CLK is high
XM13  core1_stack  hold2        VDD          VDD  sg13_lv_pmos w=0.8u    l=0.13u  ng=1 as=0.272p   ad=0.272p   ps=2.28u    pd=2.28u    $ stacked PMOS, sized up
XM14  core1        clk_bar      core1_stack  VDD  sg13_lv_pmos w=0.8u    l=0.13u  ng=1 as=0.272p   ad=0.272p   ps=2.28u    pd=2.28u
XM15  core1        hold2        VSS          VSS  sg13_lv_nmos w=0.3u    l=0.13u  ng=1 as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XM16  core1        clk_bar      VSS          VSS  sg13_lv_nmos w=0.3u    l=0.13u  ng=1 as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XM17  core2_stack  hold1        VDD          VDD  sg13_lv_pmos w=0.8u    l=0.13u  ng=1 as=0.272p   ad=0.272p   ps=2.28u    pd=2.28u
XM18  core2        clk_buf      core2_stack  VDD  sg13_lv_pmos w=0.8u    l=0.13u  ng=1 as=0.272p   ad=0.272p   ps=2.28u    pd=2.28u
XM19  core2        hold1        VSS          VSS  sg13_lv_nmos w=0.3u    l=0.13u  ng=1 as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XM20  core2        clk_buf      VSS          VSS  sg13_lv_nmos w=0.3u    l=0.13u  ng=1 as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u

* ----------------------------------------------------------------------------
* Phase 1
* ----------------------------------------------------------------------------
* early pair, 150 fF each
* A pass gate stands in for the split inverter on the true side, so
* both outputs of a pair switch within 0.1 ns of each other.
XM21  early1_pass  VDD          core1        VSS  sg13_lv_nmos w=0.3u    l=0.13u  ng=1 as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u    $ delay of the split inverter
XM22  early1_pass  VSS          core1        VDD  sg13_lv_pmos w=0.3u    l=0.13u  ng=1 as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XM23  early1_bar   core1        VDD          VDD  sg13_lv_pmos w=0.6u    l=0.13u  ng=1 as=0.204p   ad=0.204p   ps=1.88u    pd=1.88u
XM24  early1_bar   core1        VSS          VSS  sg13_lv_nmos w=0.3u    l=0.13u  ng=1 as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XM25  ph1e_drive   early1_pass  VDD          VDD  sg13_lv_pmos w=1u      l=0.13u  ng=1 as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u    $ taper about 3
XM26  ph1e_drive   early1_pass  VSS          VSS  sg13_lv_nmos w=0.5u    l=0.13u  ng=1 as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
XM27  PH1E         ph1e_drive   VDD          VDD  sg13_lv_pmos w=3.2u    l=0.13u  ng=1 as=1.088p   ad=1.088p   ps=7.08u    pd=7.08u    $ about 1 um of NMOS per 100 fF, as PH1
XM28  PH1E         ph1e_drive   VSS          VSS  sg13_lv_nmos w=1.6u    l=0.13u  ng=1 as=0.544p   ad=0.544p   ps=3.88u    pd=3.88u
XM29  ph1eb_drive  early1_bar   VDD          VDD  sg13_lv_pmos w=1u      l=0.13u  ng=1 as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XM30  ph1eb_drive  early1_bar   VSS          VSS  sg13_lv_nmos w=0.5u    l=0.13u  ng=1 as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
XM31  PH1EB        ph1eb_drive  VDD          VDD  sg13_lv_pmos w=3.2u    l=0.13u  ng=1 as=1.088p   ad=1.088p   ps=7.08u    pd=7.08u
XM32  PH1EB        ph1eb_drive  VSS          VSS  sg13_lv_nmos w=1.6u    l=0.13u  ng=1 as=0.544p   ad=0.544p   ps=3.88u    pd=3.88u

* early-to-late delay, acting on the falling edge only
* Long channels spread less over the corners than a chain of short ones
* (slow_hot to fast_hot about 1.6 against 2.1).
XM33  late1_delay  core1        VDD          VDD  sg13_lv_pmos w=0.6u    l=1.18u  ng=1 as=0.204p   ad=0.204p   ps=1.88u    pd=1.88u    $ 1.1 to 1.9 ns with the NOR
XM34  late1_delay  core1        VSS          VSS  sg13_lv_nmos w=0.3u    l=1.18u  ng=1 as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XM35  late1_held   late1_delay  VDD          VDD  sg13_lv_pmos w=0.6u    l=1.18u  ng=1 as=0.204p   ad=0.204p   ps=1.88u    pd=1.88u
XM36  late1_held   late1_delay  VSS          VSS  sg13_lv_nmos w=0.3u    l=1.18u  ng=1 as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XM37  late1_stack  late1_held   VDD          VDD  sg13_lv_pmos w=0.8u    l=0.13u  ng=1 as=0.272p   ad=0.272p   ps=2.28u    pd=2.28u
XM38  late1_bar    core1        late1_stack  VDD  sg13_lv_pmos w=0.8u    l=0.13u  ng=1 as=0.272p   ad=0.272p   ps=2.28u    pd=2.28u
XM39  late1_bar    late1_held   VSS          VSS  sg13_lv_nmos w=0.3u    l=0.13u  ng=1 as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XM40  late1_bar    core1        VSS          VSS  sg13_lv_nmos w=0.3u    l=0.13u  ng=1 as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u

* late pair, 250 fF each
XM41  late1        late1_bar    VDD          VDD  sg13_lv_pmos w=0.6u    l=0.13u  ng=1 as=0.204p   ad=0.204p   ps=1.88u    pd=1.88u
XM42  late1        late1_bar    VSS          VSS  sg13_lv_nmos w=0.3u    l=0.13u  ng=1 as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XM43  late1_pass   VDD          late1_bar    VSS  sg13_lv_nmos w=0.3u    l=0.13u  ng=1 as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XM44  late1_pass   VSS          late1_bar    VDD  sg13_lv_pmos w=0.3u    l=0.13u  ng=1 as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XM45  ph1_drive    late1        VDD          VDD  sg13_lv_pmos w=1.6u    l=0.13u  ng=1 as=0.544p   ad=0.544p   ps=3.88u    pd=3.88u    $ taper about 3
XM46  ph1_drive    late1        VSS          VSS  sg13_lv_nmos w=0.8u    l=0.13u  ng=1 as=0.272p   ad=0.272p   ps=2.28u    pd=2.28u
XM47  PH1          ph1_drive    VDD          VDD  sg13_lv_pmos w=4.8u    l=0.13u  ng=1 as=1.632p   ad=1.632p   ps=10.28u   pd=10.28u   $ edges 0.4 ns at tt, 0.7 ns at slow_hot
XM48  PH1          ph1_drive    VSS          VSS  sg13_lv_nmos w=2.4u    l=0.13u  ng=1 as=0.816p   ad=0.816p   ps=5.48u    pd=5.48u
XM49  ph1b_drive   late1_pass   VDD          VDD  sg13_lv_pmos w=1.6u    l=0.13u  ng=1 as=0.544p   ad=0.544p   ps=3.88u    pd=3.88u
XM50  ph1b_drive   late1_pass   VSS          VSS  sg13_lv_nmos w=0.8u    l=0.13u  ng=1 as=0.272p   ad=0.272p   ps=2.28u    pd=2.28u
XM51  PH1B         ph1b_drive   VDD          VDD  sg13_lv_pmos w=4.8u    l=0.13u  ng=1 as=1.632p   ad=1.632p   ps=10.28u   pd=10.28u
XM52  PH1B         ph1b_drive   VSS          VSS  sg13_lv_nmos w=2.4u    l=0.13u  ng=1 as=0.816p   ad=0.816p   ps=5.48u    pd=5.48u

* ----------------------------------------------------------------------------
* Phase 2
* ----------------------------------------------------------------------------
* early pair, 100 fF each
* A pass gate stands in for the split inverter on the true side, so
* both outputs of a pair switch within 0.1 ns of each other.
XM53  early2_pass  VDD          core2        VSS  sg13_lv_nmos w=0.3u    l=0.13u  ng=1 as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u    $ delay of the split inverter
XM54  early2_pass  VSS          core2        VDD  sg13_lv_pmos w=0.3u    l=0.13u  ng=1 as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XM55  early2_bar   core2        VDD          VDD  sg13_lv_pmos w=0.6u    l=0.13u  ng=1 as=0.204p   ad=0.204p   ps=1.88u    pd=1.88u
XM56  early2_bar   core2        VSS          VSS  sg13_lv_nmos w=0.3u    l=0.13u  ng=1 as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XM57  ph2e_drive   early2_pass  VDD          VDD  sg13_lv_pmos w=0.8u    l=0.13u  ng=1 as=0.272p   ad=0.272p   ps=2.28u    pd=2.28u    $ taper about 3
XM58  ph2e_drive   early2_pass  VSS          VSS  sg13_lv_nmos w=0.4u    l=0.13u  ng=1 as=0.136p   ad=0.136p   ps=1.48u    pd=1.48u
XM59  PH2E         ph2e_drive   VDD          VDD  sg13_lv_pmos w=2.2u    l=0.13u  ng=1 as=0.748p   ad=0.748p   ps=5.08u    pd=5.08u    $ about 1 um of NMOS per 100 fF, as PH1
XM60  PH2E         ph2e_drive   VSS          VSS  sg13_lv_nmos w=1.1u    l=0.13u  ng=1 as=0.374p   ad=0.374p   ps=2.88u    pd=2.88u
XM61  ph2eb_drive  early2_bar   VDD          VDD  sg13_lv_pmos w=0.8u    l=0.13u  ng=1 as=0.272p   ad=0.272p   ps=2.28u    pd=2.28u
XM62  ph2eb_drive  early2_bar   VSS          VSS  sg13_lv_nmos w=0.4u    l=0.13u  ng=1 as=0.136p   ad=0.136p   ps=1.48u    pd=1.48u
XM63  PH2EB        ph2eb_drive  VDD          VDD  sg13_lv_pmos w=2.2u    l=0.13u  ng=1 as=0.748p   ad=0.748p   ps=5.08u    pd=5.08u
XM64  PH2EB        ph2eb_drive  VSS          VSS  sg13_lv_nmos w=1.1u    l=0.13u  ng=1 as=0.374p   ad=0.374p   ps=2.88u    pd=2.88u

* early-to-late delay, acting on the falling edge only
* Long channels spread less over the corners than a chain of short ones
* (slow_hot to fast_hot about 1.6 against 2.1).
XM65  late2_delay  core2        VDD          VDD  sg13_lv_pmos w=0.6u    l=1.18u  ng=1 as=0.204p   ad=0.204p   ps=1.88u    pd=1.88u    $ 1.1 to 1.9 ns with the NOR
XM66  late2_delay  core2        VSS          VSS  sg13_lv_nmos w=0.3u    l=1.18u  ng=1 as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XM67  late2_held   late2_delay  VDD          VDD  sg13_lv_pmos w=0.6u    l=1.18u  ng=1 as=0.204p   ad=0.204p   ps=1.88u    pd=1.88u
XM68  late2_held   late2_delay  VSS          VSS  sg13_lv_nmos w=0.3u    l=1.18u  ng=1 as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XM69  late2_stack  late2_held   VDD          VDD  sg13_lv_pmos w=0.8u    l=0.13u  ng=1 as=0.272p   ad=0.272p   ps=2.28u    pd=2.28u
XM70  late2_bar    core2        late2_stack  VDD  sg13_lv_pmos w=0.8u    l=0.13u  ng=1 as=0.272p   ad=0.272p   ps=2.28u    pd=2.28u
XM71  late2_bar    late2_held   VSS          VSS  sg13_lv_nmos w=0.3u    l=0.13u  ng=1 as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XM72  late2_bar    core2        VSS          VSS  sg13_lv_nmos w=0.3u    l=0.13u  ng=1 as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u

* late pair, 150 fF each
XM73  late2        late2_bar    VDD          VDD  sg13_lv_pmos w=0.6u    l=0.13u  ng=1 as=0.204p   ad=0.204p   ps=1.88u    pd=1.88u
XM74  late2        late2_bar    VSS          VSS  sg13_lv_nmos w=0.3u    l=0.13u  ng=1 as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XM75  late2_pass   VDD          late2_bar    VSS  sg13_lv_nmos w=0.3u    l=0.13u  ng=1 as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XM76  late2_pass   VSS          late2_bar    VDD  sg13_lv_pmos w=0.3u    l=0.13u  ng=1 as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XM77  ph2_drive    late2        VDD          VDD  sg13_lv_pmos w=1u      l=0.13u  ng=1 as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u    $ taper about 3
XM78  ph2_drive    late2        VSS          VSS  sg13_lv_nmos w=0.5u    l=0.13u  ng=1 as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
XM79  PH2          ph2_drive    VDD          VDD  sg13_lv_pmos w=3.2u    l=0.13u  ng=1 as=1.088p   ad=1.088p   ps=7.08u    pd=7.08u    $ about 1 um of NMOS per 100 fF, as PH1
XM80  PH2          ph2_drive    VSS          VSS  sg13_lv_nmos w=1.6u    l=0.13u  ng=1 as=0.544p   ad=0.544p   ps=3.88u    pd=3.88u
XM81  ph2b_drive   late2_pass   VDD          VDD  sg13_lv_pmos w=1u      l=0.13u  ng=1 as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XM82  ph2b_drive   late2_pass   VSS          VSS  sg13_lv_nmos w=0.5u    l=0.13u  ng=1 as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
XM83  PH2B         ph2b_drive   VDD          VDD  sg13_lv_pmos w=3.2u    l=0.13u  ng=1 as=1.088p   ad=1.088p   ps=7.08u    pd=7.08u
XM84  PH2B         ph2b_drive   VSS          VSS  sg13_lv_nmos w=1.6u    l=0.13u  ng=1 as=0.544p   ad=0.544p   ps=3.88u    pd=3.88u

* ----------------------------------------------------------------------------
* Comparator clock
* ----------------------------------------------------------------------------
* CKC is taken from the PH1E pin so that it can only rise after PH1E falls.
XM85  CKC          PH1E         VDD          VDD  sg13_lv_pmos w=0.8u    l=0.13u  ng=1 as=0.272p   ad=0.272p   ps=2.28u    pd=2.28u    $ 30 fF
XM86  CKC          PH1E         VSS          VSS  sg13_lv_nmos w=0.4u    l=0.13u  ng=1 as=0.136p   ad=0.136p   ps=1.48u    pd=1.48u
.ends clockgen

* ============================================================================
* insw.sp  input transmission gate
* ============================================================================

.subckt insw VDD VSS A B PH PHB

* A 4/12u gate peaks at 2.9 kOhm at slow_cold with L = 0.3u and at 15.7 kOhm
* with 0.13u (sizing/delay.csv ron_ohm), so 8/24u leaves about 1.5 kOhm of the
* 2.2 kOhm input path. The inner diffusions of the folded devices face B.
XMN B PH  A VSS sg13_lv_nmos w=8u  l=0.3u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  $ 2 fingers of 4u
XMP B PHB A VDD sg13_lv_pmos w=24u l=0.3u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u $ Wp = 3 Wn, 4 fingers of 6u
.ends insw

* ============================================================================
* ota1.sp  class-AB OTA with switched-capacitor CMFB
* ============================================================================
.subckt ota1 VDD VSS VBP VCM INP INN OUTP OUTN PH1 PH1B PH2 PH2B CMFB

* ----------------------------------------------------------------------------
* Tail
* ----------------------------------------------------------------------------
* 24 units of the bias mirror, about 57 uA at tt
XMT     TAIL   VBP    VDD    VDD    sg13_lv_pmos w=120u l=1u ng=24 as=24.3p ad=22.8p ps=139.7u pd=129.1u $ 24 tail units of 5 um

* ----------------------------------------------------------------------------
* Input pairs
* ----------------------------------------------------------------------------
* Both pairs share the tail, gates and L, so the split is set by finger count.
* L = 1 um instead of 4 um, because the drain current of a 48/4 um device
* lags its gate by 23 degrees at 10 MHz (slow_hot), which set the crossover.
XMSP    AP     INP    TAIL   TAIL   sg13_lv_pmos w=192u l=1u ng=16 as=40.08p ad=36.48p ps=222.68u pd=198.08u $ 192 um2 for flicker noise, gm/ID 18 at L = 1 um, slow_hot: 0.11 uA/um
XMSN    AN     INN    TAIL   TAIL   sg13_lv_pmos w=192u l=1u ng=16 as=40.08p ad=36.48p ps=222.68u pd=198.08u $ 192 um2 for flicker noise, gm/ID 18 at L = 1 um, slow_hot: 0.11 uA/um
XMCP    BP     INP    TAIL   TAIL   sg13_lv_pmos w=48u l=1u ng=4 as=12.72p ad=9.12p ps=74.12u pd=49.52u $ 4 of the 20 fingers, so the signal pair carries 80% of the tail
XMCN    BN     INN    TAIL   TAIL   sg13_lv_pmos w=48u l=1u ng=4 as=12.72p ad=9.12p ps=74.12u pd=49.52u $ 4 of the 20 fingers, so the signal pair carries 80% of the tail

* ----------------------------------------------------------------------------
* Control diodes and cross-coupled shunts
* ----------------------------------------------------------------------------
* At rest the shunts take 96 to 98% of the signal branch, so each mirror
* diode idles near 0.4 uA at tt and 0.8 uA at slow_hot.
XMBP    BP     BP     VSS    VSS    sg13_lv_nmos w=4u l=0.5u ng=8 as=0.91p ad=0.76p ps=8.64u pd=7.04u $ ratio B, gm/ID 14 at L = 0.5 um, slow_hot: 1.7 uA/um
XMBN    BN     BN     VSS    VSS    sg13_lv_nmos w=4u l=0.5u ng=8 as=0.91p ad=0.76p ps=8.64u pd=7.04u $ ratio B, gm/ID 14 at L = 0.5 um, slow_hot: 1.7 uA/um
XMDP    AP     BN     VSS    VSS    sg13_lv_nmos w=17.5u l=0.5u ng=35 as=3.4p ad=3.4p ps=31.6u pd=31.6u $ ratio D = 35/8 of B, set from the idle diode current in the loop bench
XMDN    AN     BP     VSS    VSS    sg13_lv_nmos w=17.5u l=0.5u ng=35 as=3.4p ad=3.4p ps=31.6u pd=31.6u $ ratio D = 35/8 of B, set from the idle diode current in the loop bench

* ----------------------------------------------------------------------------
* Output mirrors
* ----------------------------------------------------------------------------
* Unit finger W = 4 um, L = 0.4 um, so every ratio is a whole finger count.
* The wide finger keeps the diode voltage low when it takes the whole
* signal branch on a step, so the input device stays out of triode longer.
XMAP    AP     AP     VSS    VSS    sg13_lv_nmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ ratio A, one finger, gm/ID 20 at L = 0.5 um, slow_hot: 0.35 uA/um at rest
XMAN    AN     AN     VSS    VSS    sg13_lv_nmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMOP    OUTP   AP     VSS    VSS    sg13_lv_nmos w=40u l=0.4u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u $ pull-down, 10 fingers of A
XMON    OUTN   AN     VSS    VSS    sg13_lv_nmos w=40u l=0.4u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u
XMIP    GN     AP     VSS    VSS    sg13_lv_nmos w=8u l=0.4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ intermediate, 2 fingers of A
XMIN    GP     AN     VSS    VSS    sg13_lv_nmos w=8u l=0.4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMGP    GP     GP     VDD    VDD    sg13_lv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ PMOS diode, one finger
XMGN    GN     GN     VDD    VDD    sg13_lv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMUP    OUTP   GP     VDD    VDD    sg13_lv_pmos w=12u l=0.4u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u $ pull-up, 6 fingers, C = 12
XMUN    OUTN   GN     VDD    VDD    sg13_lv_pmos w=12u l=0.4u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u

* ----------------------------------------------------------------------------
* Compensation
* ----------------------------------------------------------------------------
* The differential cap sets the dominant pole. 15 pF keeps 56 degrees in
* PH1 at tt, where the crossover is highest.
XCC1    OUTP   OUTN   cap_cmim w=100u l=100u $ 15.0 pF
XCC2    OUTN   OUTP   cap_cmim w=100u l=100u $ reversed, so each output sees one top and one bottom plate

* ----------------------------------------------------------------------------
* Switched-capacitor CMFB
* ----------------------------------------------------------------------------
* Sense caps follow the output common mode; refresh caps carry VBC - VCM onto
* them, so CMFB rests at VBC when the outputs sit at VCM.
XMFP    OUTP   CMFB   VSS    VSS    sg13_lv_nmos w=3.75u l=1u ng=1 as=1.275p ad=1.275p ps=8.18u pd=8.18u $ takes the 2 A-units that the pull-up carries over the pull-down
XMFN    OUTN   CMFB   VSS    VSS    sg13_lv_nmos w=3.75u l=1u ng=1 as=1.275p ad=1.275p ps=8.18u pd=8.18u
* replica diode for the CMFB rest level
XMRP    VBC    VBP    VDD    VDD    sg13_lv_pmos w=2.5u l=1u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ half a tail unit
XMRN    VBC    VBC    VSS    VSS    sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ scaled copy of XMFP
* sensing and refresh capacitors
XCSP    OUTP   CMFB   cap_cmim w=8.1u l=8.1u $ about 100 fF
XCSN    OUTN   CMFB   cap_cmim w=8.1u l=8.1u $ about 100 fF
XCRP    RP     LP     cap_cmim w=4u l=4u $ about 25 fF, a quarter of the sense cap
XCRN    RN     LN     cap_cmim w=4u l=4u $ about 25 fF
* Transmission gates with L = 0.5 um, because they sit near mid-rail at 1.08 V
* PH1: refresh caps between VCM and VBC
XN1     LP     PH1    VCM    VSS    sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP1     LP     PH1B   VCM    VDD    sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN2     RP     PH1    VBC    VSS    sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP2     RP     PH1B   VBC    VDD    sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN3     LN     PH1    VCM    VSS    sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP3     LN     PH1B   VCM    VDD    sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN4     RN     PH1    VBC    VSS    sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP4     RN     PH1B   VBC    VDD    sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* PH2: refresh caps across the sensing caps
XN5     LP     PH2    OUTP   VSS    sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP5     LP     PH2B   OUTP   VDD    sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN6     RP     PH2    CMFB   VSS    sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP6     RP     PH2B   CMFB   VDD    sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN7     LN     PH2    OUTN   VSS    sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP7     LN     PH2B   OUTN   VDD    sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN8     RN     PH2    CMFB   VSS    sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP8     RN     PH2B   CMFB   VDD    sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends ota1

* ============================================================================
* ota2.sp  class-AB OTA with switched-capacitor CMFB
* ============================================================================
.subckt ota2 VDD VSS VBP VCM INP INN OUTP OUTN PH1 PH1B PH2 PH2B CMFB

* ----------------------------------------------------------------------------
* Tail
* ----------------------------------------------------------------------------
* 5 units of the bias mirror, about 12 uA at tt
XMT     TAIL   VBP    VDD    VDD    sg13_lv_pmos w=25u l=1u ng=5 as=5.5p ad=5.5p ps=32.2u pd=32.2u $ 5 tail units of 5 um

* ----------------------------------------------------------------------------
* Input pairs
* ----------------------------------------------------------------------------
* Both pairs share the tail, gates and L, so the split is set by finger count.
XMSP    AP     INP    TAIL   TAIL   sg13_lv_pmos w=12u l=2u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u $ 48 um2, gm/ID 10 at L = 2 um, slow_hot: 0.40 uA/um
XMSN    AN     INN    TAIL   TAIL   sg13_lv_pmos w=12u l=2u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u $ 48 um2, gm/ID 10 at L = 2 um, slow_hot: 0.40 uA/um
XMCP    BP     INP    TAIL   TAIL   sg13_lv_pmos w=3u l=2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 1 of the 5 fingers, so the signal pair carries 80% of the tail
XMCN    BN     INN    TAIL   TAIL   sg13_lv_pmos w=3u l=2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 1 of the 5 fingers, so the signal pair carries 80% of the tail

* ----------------------------------------------------------------------------
* Control diodes and cross-coupled shunts
* ----------------------------------------------------------------------------
* At rest the shunts take about 94% of the signal branch, so the output mirrors
* idle at about 0.28 uA and the class-AB stage draws little current.
XMBP    BP     BP     VSS    VSS    sg13_lv_nmos w=4u l=0.5u ng=8 as=0.91p ad=0.76p ps=8.64u pd=7.04u $ ratio B, 0.5 um fingers
XMBN    BN     BN     VSS    VSS    sg13_lv_nmos w=4u l=0.5u ng=8 as=0.91p ad=0.76p ps=8.64u pd=7.04u $ ratio B
XMDP    AP     BN     VSS    VSS    sg13_lv_nmos w=14.5u l=0.5u ng=29 as=2.83p ad=2.83p ps=26.32u pd=26.32u $ ratio D = 29/8 of B
XMDN    AN     BP     VSS    VSS    sg13_lv_nmos w=14.5u l=0.5u ng=29 as=2.83p ad=2.83p ps=26.32u pd=26.32u $ ratio D

* ----------------------------------------------------------------------------
* Output mirrors
* ----------------------------------------------------------------------------
* Unit finger W = 0.5 um, L = 0.4 um, so every ratio is a whole finger count.
XMAP    AP     AP     VSS    VSS    sg13_lv_nmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ ratio A, one finger
XMAN    AN     AN     VSS    VSS    sg13_lv_nmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ ratio A
XMOP    OUTP   AP     VSS    VSS    sg13_lv_nmos w=8u l=0.4u ng=16 as=1.67p ad=1.52p ps=15.68u pd=14.08u $ pull-down, 16 fingers of A
XMON    OUTN   AN     VSS    VSS    sg13_lv_nmos w=8u l=0.4u ng=16 as=1.67p ad=1.52p ps=15.68u pd=14.08u $ pull-down
XMIP    GN     AP     VSS    VSS    sg13_lv_nmos w=1u l=0.4u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u $ intermediate, 2 fingers of A
XMIN    GP     AN     VSS    VSS    sg13_lv_nmos w=1u l=0.4u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u $ intermediate
XMGP    GP     GP     VDD    VDD    sg13_lv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ PMOS diode, one finger
XMGN    GN     GN     VDD    VDD    sg13_lv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ PMOS diode
XMUP    OUTP   GP     VDD    VDD    sg13_lv_pmos w=18u l=0.4u ng=9 as=3.72p ad=3.72p ps=23.72u pd=23.72u $ pull-up, 9 fingers, C = 18
XMUN    OUTN   GN     VDD    VDD    sg13_lv_pmos w=18u l=0.4u ng=9 as=3.72p ad=3.72p ps=23.72u pd=23.72u $ pull-up

* ----------------------------------------------------------------------------
* Compensation
* ----------------------------------------------------------------------------
* The class-AB transconductance is C times the input pair, far more than the
* integrator load needs, so the dominant pole is set by this differential cap.
XCC1    OUTP   OUTN   cap_cmim w=70u l=70u $ 7.4 pF, sized for 55 deg in PH1
XCC2    OUTN   OUTP   cap_cmim w=70u l=70u $ reversed, so each output sees one top and one bottom plate

* ----------------------------------------------------------------------------
* Switched-capacitor CMFB
* ----------------------------------------------------------------------------
* Sense caps follow the output common mode; refresh caps carry VBC - VCM onto
* them, so CMFB rests at VBC when the outputs sit at VCM.
XMFP    OUTP   CMFB   VSS    VSS    sg13_lv_nmos w=3.75u l=1u ng=1 as=1.275p ad=1.275p ps=8.18u pd=8.18u $ about 2 A-units of pull-down at rest
XMFN    OUTN   CMFB   VSS    VSS    sg13_lv_nmos w=3.75u l=1u ng=1 as=1.275p ad=1.275p ps=8.18u pd=8.18u $ about 2 A-units of pull-down at rest
* replica diode for the CMFB rest level
XMRP    VBC    VBP    VDD    VDD    sg13_lv_pmos w=2.5u l=1u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ half a tail unit
XMRN    VBC    VBC    VSS    VSS    sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ scaled copy of XMFP
* sensing and refresh capacitors
XCSP    OUTP   CMFB   cap_cmim w=8.1u l=8.1u $ about 100 fF
XCSN    OUTN   CMFB   cap_cmim w=8.1u l=8.1u $ about 100 fF
XCRP    RP     LP     cap_cmim w=4u l=4u $ about 25 fF, a quarter of the sense cap
XCRN    RN     LN     cap_cmim w=4u l=4u $ about 25 fF
* Transmission gates with L = 0.5 um, because they sit near mid-rail at 1.08 V
* PH1: refresh caps between VCM and VBC
XN1     LP     PH1    VCM    VSS    sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP1     LP     PH1B   VCM    VDD    sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN2     RP     PH1    VBC    VSS    sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP2     RP     PH1B   VBC    VDD    sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN3     LN     PH1    VCM    VSS    sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP3     LN     PH1B   VCM    VDD    sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN4     RN     PH1    VBC    VSS    sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP4     RN     PH1B   VBC    VDD    sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* PH2: refresh caps across the sensing caps
XN5     LP     PH2    OUTP   VSS    sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP5     LP     PH2B   OUTP   VDD    sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN6     RP     PH2    CMFB   VSS    sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP6     RP     PH2B   CMFB   VDD    sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN7     LN     PH2    OUTN   VSS    sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP7     LN     PH2B   OUTN   VDD    sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN8     RN     PH2    CMFB   VSS    sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP8     RN     PH2B   CMFB   VDD    sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends ota2

* ============================================================================
* comparator.sp  PMOS-input StrongARM latch with SR latch
* ============================================================================
.subckt comparator VDD VSS INP INN CKC D BS

* ----------------------------------------------------------------------------
* StrongARM latch
* ----------------------------------------------------------------------------
* clock inverter, low while evaluating
XM1   ckc_bar      CKC          VDD          VDD  sg13_lv_pmos w=1u      l=0.13u  ng=1 as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u    $ drives the tail and four reset gates
XM2   ckc_bar      CKC          VSS          VSS  sg13_lv_nmos w=0.5u    l=0.13u  ng=1 as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u

* tail and input pair
* gmid_pmos.csv, slow_cold, L 0.13: gm/ID 8 at |VGS| 0.75 V, 17 uA/um.
* The INP device is one 5 nm grid step wider so that an exact tie, as in a
* noise-free power-up run, resolves to D low. The offset is under 0.1 mV.
XM3   tail         ckc_bar      VDD          VDD  sg13_lv_pmos w=4u      l=0.13u  ng=1 as=1.36p    ad=1.36p    ps=8.68u    pd=8.68u    $ holds the tail within 0.1 V of VDD
XM4   drain_p      INN          tail         VDD  sg13_lv_pmos w=3u      l=0.13u  ng=1 as=1.02p    ad=1.02p    ps=6.68u    pd=6.68u    $ about 50 uA per side at the start of evaluation
XM5   drain_n      INP          tail         VDD  sg13_lv_pmos w=3.005u  l=0.13u  ng=1 as=1.0217p  ad=1.0217p  ps=6.69u    pd=6.69u    $ tie breaker

* cross-coupled pairs
XM6   latch_p      latch_n      drain_p      VDD  sg13_lv_pmos w=1.5u    l=0.13u  ng=1 as=0.51p    ad=0.51p    ps=3.68u    pd=3.68u    $ regeneration in 0.3 ns at tt
XM7   latch_n      latch_p      drain_n      VDD  sg13_lv_pmos w=1.5u    l=0.13u  ng=1 as=0.51p    ad=0.51p    ps=3.68u    pd=3.68u
XM8   latch_p      latch_n      VSS          VSS  sg13_lv_nmos w=1u      l=0.13u  ng=1 as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XM9   latch_n      latch_p      VSS          VSS  sg13_lv_nmos w=1u      l=0.13u  ng=1 as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u

* reset to ground while CKC is low
XM10  drain_p      ckc_bar      VSS          VSS  sg13_lv_nmos w=0.5u    l=0.13u  ng=1 as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u    $ clears the latch within 1 ns
XM11  drain_n      ckc_bar      VSS          VSS  sg13_lv_nmos w=0.5u    l=0.13u  ng=1 as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
XM12  latch_p      ckc_bar      VSS          VSS  sg13_lv_nmos w=0.5u    l=0.13u  ng=1 as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
XM13  latch_n      ckc_bar      VSS          VSS  sg13_lv_nmos w=0.5u    l=0.13u  ng=1 as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u

* ----------------------------------------------------------------------------
* SR latch and pin buffer
* ----------------------------------------------------------------------------
* Each latch node drives one identical inverter. Driving the SR latch
* directly adds 1 to 2 mV of offset, because its gates load the two nodes
* differently in each stored state.
XM14  set_bar      latch_p      VDD          VDD  sg13_lv_pmos w=0.6u    l=0.13u  ng=1 as=0.204p   ad=0.204p   ps=1.88u    pd=1.88u    $ minimum load on the latch nodes
XM15  set_bar      latch_p      VSS          VSS  sg13_lv_nmos w=0.3u    l=0.13u  ng=1 as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XM16  reset_bar    latch_n      VDD          VDD  sg13_lv_pmos w=0.6u    l=0.13u  ng=1 as=0.204p   ad=0.204p   ps=1.88u    pd=1.88u
XM17  reset_bar    latch_n      VSS          VSS  sg13_lv_nmos w=0.3u    l=0.13u  ng=1 as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u

* NAND latch, skewed so that it powers up with D low
XM18  D            set_bar      VDD          VDD  sg13_lv_pmos w=0.5u    l=0.13u  ng=1 as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
XM19  D            d_bar        VDD          VDD  sg13_lv_pmos w=0.5u    l=0.13u  ng=1 as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
XM20  D            d_bar        d_stack      VSS  sg13_lv_nmos w=1.2u    l=0.13u  ng=1 as=0.408p   ad=0.408p   ps=3.08u    pd=3.08u    $ strong hold of D low
XM21  d_stack      set_bar      VSS          VSS  sg13_lv_nmos w=0.6u    l=0.13u  ng=1 as=0.204p   ad=0.204p   ps=1.88u    pd=1.88u
XM22  d_bar        reset_bar    VDD          VDD  sg13_lv_pmos w=0.5u    l=0.13u  ng=1 as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
XM23  d_bar        D            VDD          VDD  sg13_lv_pmos w=1u      l=0.13u  ng=1 as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u    $ strong hold of D_bar high
XM24  d_bar        D            d_bar_stack  VSS  sg13_lv_nmos w=0.6u    l=0.13u  ng=1 as=0.204p   ad=0.204p   ps=1.88u    pd=1.88u
XM25  d_bar_stack  reset_bar    VSS          VSS  sg13_lv_nmos w=0.6u    l=0.13u  ng=1 as=0.204p   ad=0.204p   ps=1.88u    pd=1.88u

* pin buffer, 50 fF
XM26  bs_bar       D            VDD          VDD  sg13_lv_pmos w=0.6u    l=0.13u  ng=1 as=0.204p   ad=0.204p   ps=1.88u    pd=1.88u    $ keeps the load on D small
XM27  bs_bar       D            VSS          VSS  sg13_lv_nmos w=0.3u    l=0.13u  ng=1 as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XM28  BS           bs_bar       VDD          VDD  sg13_lv_pmos w=1.6u    l=0.13u  ng=1 as=0.544p   ad=0.544p   ps=3.88u    pd=3.88u    $ delay.csv: inverter fanout 16, 0.21 ns at slow_hot
XM29  BS           bs_bar       VSS          VSS  sg13_lv_nmos w=0.8u    l=0.13u  ng=1 as=0.272p   ad=0.272p   ps=2.28u    pd=2.28u
.ends comparator

* ============================================================================
* dacdrv.sp  break-before-make reference switch gate driver
* ============================================================================
.subckt dacdrv VDD VSS D PH2 RPPB RNP RPNB RNN

* Each side selects its reference only after the other switch of the same
* side is seen off at its own gate. This holds when D changes while PH2 is
* high and when D sits half-way, because the cross-coupled gates then latch.

* decision complement
XM1   d_bar        D            VDD          VDD  sg13_lv_pmos w=0.8u    l=0.13u  ng=1 as=0.272p   ad=0.272p   ps=2.28u    pd=2.28u    $ drives two NAND3 inputs
XM2   d_bar        D            VSS          VSS  sg13_lv_nmos w=0.4u    l=0.13u  ng=1 as=0.136p   ad=0.136p   ps=1.48u    pd=1.48u

* ----------------------------------------------------------------------------
* P side
* ----------------------------------------------------------------------------
* RPPB low connects REFP once RNP has fallen
XM3   RPPB         PH2          VDD          VDD  sg13_lv_pmos w=0.8u    l=0.13u  ng=1 as=0.272p   ad=0.272p   ps=2.28u    pd=2.28u
XM4   RPPB         D            VDD          VDD  sg13_lv_pmos w=0.8u    l=0.13u  ng=1 as=0.272p   ad=0.272p   ps=2.28u    pd=2.28u
XM5   RPPB         rnp_off      VDD          VDD  sg13_lv_pmos w=0.8u    l=0.13u  ng=1 as=0.272p   ad=0.272p   ps=2.28u    pd=2.28u
XM6   RPPB         rnp_off      rppb_stack1  VSS  sg13_lv_nmos w=1.2u    l=0.13u  ng=1 as=0.408p   ad=0.408p   ps=3.08u    pd=3.08u    $ drives the 30 fF PMOS switch gate directly
XM7   rppb_stack1  D            rppb_stack2  VSS  sg13_lv_nmos w=1.2u    l=0.13u  ng=1 as=0.408p   ad=0.408p   ps=3.08u    pd=3.08u
XM8   rppb_stack2  PH2          VSS          VSS  sg13_lv_nmos w=1.2u    l=0.13u  ng=1 as=0.408p   ad=0.408p   ps=3.08u    pd=3.08u

* RNP high connects REFN once RPPB has risen
XM9   rnp_bar      PH2          VDD          VDD  sg13_lv_pmos w=0.4u    l=0.13u  ng=1 as=0.136p   ad=0.136p   ps=1.48u    pd=1.48u
XM10  rnp_bar      d_bar        VDD          VDD  sg13_lv_pmos w=0.4u    l=0.13u  ng=1 as=0.136p   ad=0.136p   ps=1.48u    pd=1.48u
XM11  rnp_bar      RPPB         VDD          VDD  sg13_lv_pmos w=0.4u    l=0.13u  ng=1 as=0.136p   ad=0.136p   ps=1.48u    pd=1.48u
XM12  rnp_bar      RPPB         rnp_stack1   VSS  sg13_lv_nmos w=0.6u    l=0.13u  ng=1 as=0.204p   ad=0.204p   ps=1.88u    pd=1.88u
XM13  rnp_stack1   d_bar        rnp_stack2   VSS  sg13_lv_nmos w=0.6u    l=0.13u  ng=1 as=0.204p   ad=0.204p   ps=1.88u    pd=1.88u
XM14  rnp_stack2   PH2          VSS          VSS  sg13_lv_nmos w=0.6u    l=0.13u  ng=1 as=0.204p   ad=0.204p   ps=1.88u    pd=1.88u
XM15  RNP          rnp_bar      VDD          VDD  sg13_lv_pmos w=1.6u    l=0.13u  ng=1 as=0.544p   ad=0.544p   ps=3.88u    pd=3.88u    $ drives the 30 fF NMOS switch gate
XM16  RNP          rnp_bar      VSS          VSS  sg13_lv_nmos w=0.8u    l=0.13u  ng=1 as=0.272p   ad=0.272p   ps=2.28u    pd=2.28u

* The sense inverter trips at 0.41 to 0.51 V over the corners, so RNP
* counts as off only once the NMOS switch, with its source at REFN, is
* well below threshold.
XM17  rnp_off      RNP          VDD          VDD  sg13_lv_pmos w=0.15u   l=0.5u   ng=1 as=0.051p   ad=0.051p   ps=0.98u    pd=0.98u    $ weak pull-up sets the low trip point
XM18  rnp_off      RNP          VSS          VSS  sg13_lv_nmos w=0.6u    l=0.13u  ng=1 as=0.204p   ad=0.204p   ps=1.88u    pd=1.88u

* ----------------------------------------------------------------------------
* N side
* ----------------------------------------------------------------------------
* RPNB low connects REFP once RNN has fallen
XM19  RPNB         PH2          VDD          VDD  sg13_lv_pmos w=0.8u    l=0.13u  ng=1 as=0.272p   ad=0.272p   ps=2.28u    pd=2.28u
XM20  RPNB         d_bar        VDD          VDD  sg13_lv_pmos w=0.8u    l=0.13u  ng=1 as=0.272p   ad=0.272p   ps=2.28u    pd=2.28u
XM21  RPNB         rnn_off      VDD          VDD  sg13_lv_pmos w=0.8u    l=0.13u  ng=1 as=0.272p   ad=0.272p   ps=2.28u    pd=2.28u
XM22  RPNB         rnn_off      rpnb_stack1  VSS  sg13_lv_nmos w=1.2u    l=0.13u  ng=1 as=0.408p   ad=0.408p   ps=3.08u    pd=3.08u    $ drives the 30 fF PMOS switch gate directly
XM23  rpnb_stack1  d_bar        rpnb_stack2  VSS  sg13_lv_nmos w=1.2u    l=0.13u  ng=1 as=0.408p   ad=0.408p   ps=3.08u    pd=3.08u
XM24  rpnb_stack2  PH2          VSS          VSS  sg13_lv_nmos w=1.2u    l=0.13u  ng=1 as=0.408p   ad=0.408p   ps=3.08u    pd=3.08u

* RNN high connects REFN once RPNB has risen
XM25  rnn_bar      PH2          VDD          VDD  sg13_lv_pmos w=0.4u    l=0.13u  ng=1 as=0.136p   ad=0.136p   ps=1.48u    pd=1.48u
XM26  rnn_bar      D            VDD          VDD  sg13_lv_pmos w=0.4u    l=0.13u  ng=1 as=0.136p   ad=0.136p   ps=1.48u    pd=1.48u
XM27  rnn_bar      RPNB         VDD          VDD  sg13_lv_pmos w=0.4u    l=0.13u  ng=1 as=0.136p   ad=0.136p   ps=1.48u    pd=1.48u
XM28  rnn_bar      RPNB         rnn_stack1   VSS  sg13_lv_nmos w=0.6u    l=0.13u  ng=1 as=0.204p   ad=0.204p   ps=1.88u    pd=1.88u
XM29  rnn_stack1   D            rnn_stack2   VSS  sg13_lv_nmos w=0.6u    l=0.13u  ng=1 as=0.204p   ad=0.204p   ps=1.88u    pd=1.88u
XM30  rnn_stack2   PH2          VSS          VSS  sg13_lv_nmos w=0.6u    l=0.13u  ng=1 as=0.204p   ad=0.204p   ps=1.88u    pd=1.88u
XM31  RNN          rnn_bar      VDD          VDD  sg13_lv_pmos w=1.6u    l=0.13u  ng=1 as=0.544p   ad=0.544p   ps=3.88u    pd=3.88u    $ drives the 30 fF NMOS switch gate
XM32  RNN          rnn_bar      VSS          VSS  sg13_lv_nmos w=0.8u    l=0.13u  ng=1 as=0.272p   ad=0.272p   ps=2.28u    pd=2.28u

* The sense inverter trips at 0.41 to 0.51 V over the corners, so RNN
* counts as off only once the NMOS switch, with its source at REFN, is
* well below threshold.
XM33  rnn_off      RNN          VDD          VDD  sg13_lv_pmos w=0.15u   l=0.5u   ng=1 as=0.051p   ad=0.051p   ps=0.98u    pd=0.98u    $ weak pull-up sets the low trip point
XM34  rnn_off      RNN          VSS          VSS  sg13_lv_nmos w=0.6u    l=0.13u  ng=1 as=0.204p   ad=0.204p   ps=1.88u    pd=1.88u
.ends dacdrv

