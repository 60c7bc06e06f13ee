* ============================================================================
* clockgen.sp  non-overlapping two-phase clock generator
* ============================================================================
.subckt clockgen VDD VSS CLK PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB CKC

* ----------------------------------------------------------------------------
* Input and non-overlap core
* ----------------------------------------------------------------------------
* input buffer
XM1   clk_bar      CLK          VDD          VDD  sg13_lv_pmos w=0.3u    l=0.13u  ng=1 as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u $ smallest pair, about 1 fF on the 50 Ohm clock line
XM2   clk_bar      CLK          VSS          VSS  sg13_lv_nmos w=0.15u   l=0.13u  ng=1 as=0.051p   ad=0.051p   ps=0.98u    pd=0.98u
XM3   clk_buf      clk_bar      VDD          VDD  sg13_lv_pmos w=0.15u   l=0.13u  ng=1 as=0.051p   ad=0.051p   ps=0.98u    pd=0.98u $ weak PMOS, less gate-drain charge to lift clk_buf above VDD
XM4   clk_buf      clk_bar      VSS          VSS  sg13_lv_nmos w=0.15u   l=0.13u  ng=1 as=0.051p   ad=0.051p   ps=0.98u    pd=0.98u

* Each phase is held off until the other late phase has fallen and this
* delay has passed. It sets the non-overlap of 2.9 to 4.1 ns. A kit
* resistor charges a gate capacitor and two short inverters square the
* ramp. Long-channel inverters, used before, were kicked 0.2 to 0.4 V
* past the rails through their own gate-drain capacitance.
XM5   hold1_in     PH1B         VDD          VDD  sg13_lv_pmos w=0.3u    l=0.13u  ng=1 as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u $ minimum, drives the resistor alone
XM6   hold1_in     PH1B         VSS          VSS  sg13_lv_nmos w=0.15u   l=0.13u  ng=1 as=0.051p   ad=0.051p   ps=0.98u    pd=0.98u
XR1   hold1_in     hold1_ramp   VSS  rppd w=0.5u l=85u                                                                          $ about 44 kOhm, rppd spreads 10% over the corners
XM7   VSS          hold1_ramp   VSS          VSS  sg13_lv_nmos w=2u      l=2u     ng=1 as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u $ 4 um2 of gate, tracks the devices over the corners
XM8   hold1_square hold1_ramp   VDD          VDD  sg13_lv_pmos w=0.3u    l=0.13u  ng=1 as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u $ trips low, so the swing to the trip point grows with VDD
XM9   hold1_square hold1_ramp   VSS          VSS  sg13_lv_nmos w=1u      l=0.13u  ng=1 as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XM10  hold1        hold1_square VDD          VDD  sg13_lv_pmos w=0.6u    l=0.13u  ng=1 as=0.204p   ad=0.204p   ps=1.88u    pd=1.88u $ edges under 0.25 ns into the NOR core
XM11  hold1        hold1_square VSS          VSS  sg13_lv_nmos w=0.45u   l=0.13u  ng=1 as=0.153p   ad=0.153p   ps=1.58u    pd=1.58u $ wide, holds hold1 at VSS while hold1_square falls
XM12  hold2_in     PH2B         VDD          VDD  sg13_lv_pmos w=0.3u    l=0.13u  ng=1 as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XM13  hold2_in     PH2B         VSS          VSS  sg13_lv_nmos w=0.15u   l=0.13u  ng=1 as=0.051p   ad=0.051p   ps=0.98u    pd=0.98u
XR2   hold2_in     hold2_ramp   VSS  rppd w=0.5u l=85u
XM14  VSS          hold2_ramp   VSS          VSS  sg13_lv_nmos w=2u      l=2u     ng=1 as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u
XM15  hold2_square hold2_ramp   VDD          VDD  sg13_lv_pmos w=0.3u    l=0.13u  ng=1 as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XM16  hold2_square hold2_ramp   VSS          VSS  sg13_lv_nmos w=1u      l=0.13u  ng=1 as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XM17  hold2        hold2_square VDD          VDD  sg13_lv_pmos w=0.6u    l=0.13u  ng=1 as=0.204p   ad=0.204p   ps=1.88u    pd=1.88u
XM18  hold2        hold2_square VSS          VSS  sg13_lv_nmos w=0.45u   l=0.13u  ng=1 as=0.153p   ad=0.153p   ps=1.58u    pd=1.58u

* cross-coupled NOR pair, phase 1 while CLK is high
* The clock input sits at VDD. With the hold input there, the stack node
* floated when the hold input rose and was kicked above VDD.
XM19  core1_stack  clk_bar      VDD          VDD  sg13_lv_pmos w=0.6u    l=0.13u  ng=1 as=0.204p   ad=0.204p   ps=1.88u    pd=1.88u $ narrower, less charge from the clock edge into the stack node
XM20  core1        hold2        core1_stack  VDD  sg13_lv_pmos w=0.8u    l=0.13u  ng=1 as=0.272p   ad=0.272p   ps=2.28u    pd=2.28u $ stacked PMOS, sized up
XM21  core1        hold2        VSS          VSS  sg13_lv_nmos w=0.3u    l=0.13u  ng=1 as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XM22  core1        clk_bar      VSS          VSS  sg13_lv_nmos w=0.3u    l=0.13u  ng=1 as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XM23  core2_stack  clk_buf      VDD          VDD  sg13_lv_pmos w=0.6u    l=0.13u  ng=1 as=0.204p   ad=0.204p   ps=1.88u    pd=1.88u
XM24  core2        hold1        core2_stack  VDD  sg13_lv_pmos w=0.8u    l=0.13u  ng=1 as=0.272p   ad=0.272p   ps=2.28u    pd=2.28u
XM25  core2        hold1        VSS          VSS  sg13_lv_nmos w=0.3u    l=0.13u  ng=1 as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XM26  core2        clk_buf      VSS          VSS  sg13_lv_nmos w=0.3u    l=0.13u  ng=1 as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u

* ----------------------------------------------------------------------------
* Phase 1
* ----------------------------------------------------------------------------
* early pair, 150 fF each
* A pass gate stands in for the split inverter on the true side, so
* both outputs of a pair switch within 0.1 ns of each other.
XM27  early1_pass  VDD          core1        VSS  sg13_lv_nmos w=0.3u    l=0.13u  ng=1 as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u $ delay of the split inverter
XM28  early1_pass  VSS          core1        VDD  sg13_lv_pmos w=0.3u    l=0.13u  ng=1 as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XM29  early1_bar   core1        VDD          VDD  sg13_lv_pmos w=0.3u    l=0.13u  ng=1 as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u $ minimum, slower edge into ph1eb_drive and late1_in
XM30  early1_bar   core1        VSS          VSS  sg13_lv_nmos w=0.15u   l=0.13u  ng=1 as=0.051p   ad=0.051p   ps=0.98u    pd=0.98u
XM31  ph1e_drive   early1_pass  VDD          VDD  sg13_lv_pmos w=1u      l=0.13u  ng=1 as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u $ taper about 3
XM32  ph1e_drive   early1_pass  VSS          VSS  sg13_lv_nmos w=0.5u    l=0.13u  ng=1 as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
XM33  PH1E         ph1e_drive   VDD          VDD  sg13_lv_pmos w=3.2u    l=0.13u  ng=1 as=1.088p   ad=1.088p   ps=7.08u    pd=7.08u $ about 1 um of NMOS per 100 fF, as PH1
XM34  PH1E         ph1e_drive   VSS          VSS  sg13_lv_nmos w=1.6u    l=0.13u  ng=1 as=0.544p   ad=0.544p   ps=3.88u    pd=3.88u
XM35  ph1eb_drive  early1_bar   VDD          VDD  sg13_lv_pmos w=1u      l=0.13u  ng=1 as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XM36  ph1eb_drive  early1_bar   VSS          VSS  sg13_lv_nmos w=0.5u    l=0.13u  ng=1 as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
XM37  PH1EB        ph1eb_drive  VDD          VDD  sg13_lv_pmos w=3.2u    l=0.13u  ng=1 as=1.088p   ad=1.088p   ps=7.08u    pd=7.08u
XM38  PH1EB        ph1eb_drive  VSS          VSS  sg13_lv_nmos w=1.6u    l=0.13u  ng=1 as=0.544p   ad=0.544p   ps=3.88u    pd=3.88u

* early-to-late delay, acting on the falling edge only
* With a gate capacitor the stage delay spreads 1.5 times over the corners,
* against 2.2 with cap_cmim.
XM39  late1_in     early1_bar   VDD          VDD  sg13_lv_pmos w=0.3u    l=0.13u  ng=1 as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u $ minimum, drives the resistor alone
XM40  late1_in     early1_bar   VSS          VSS  sg13_lv_nmos w=0.15u   l=0.13u  ng=1 as=0.051p   ad=0.051p   ps=0.98u    pd=0.98u
XR3   late1_in     late1_ramp   VSS  rppd w=0.5u l=28u                                                                          $ about 14 kOhm, 1.2 to 1.9 ns with the NOR
XM41  VSS          late1_ramp   VSS          VSS  sg13_lv_nmos w=2u      l=2u     ng=1 as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u $ as the hold delay
XM42  late1_square late1_ramp   VDD          VDD  sg13_lv_pmos w=0.3u    l=0.13u  ng=1 as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XM43  late1_square late1_ramp   VSS          VSS  sg13_lv_nmos w=1u      l=0.13u  ng=1 as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XM44  late1_held   late1_square VDD          VDD  sg13_lv_pmos w=0.6u    l=0.13u  ng=1 as=0.204p   ad=0.204p   ps=1.88u    pd=1.88u
XM45  late1_held   late1_square VSS          VSS  sg13_lv_nmos w=0.45u   l=0.13u  ng=1 as=0.153p   ad=0.153p   ps=1.58u    pd=1.58u
XM46  late1_stack  core1        VDD          VDD  sg13_lv_pmos w=0.8u    l=0.13u  ng=1 as=0.272p   ad=0.272p   ps=2.28u    pd=2.28u $ core1 at VDD, as in the core
XM47  late1_bar    late1_held   late1_stack  VDD  sg13_lv_pmos w=0.8u    l=0.13u  ng=1 as=0.272p   ad=0.272p   ps=2.28u    pd=2.28u
XM48  late1_bar    late1_held   VSS          VSS  sg13_lv_nmos w=0.3u    l=0.13u  ng=1 as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XM49  late1_bar    core1        VSS          VSS  sg13_lv_nmos w=0.3u    l=0.13u  ng=1 as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u

* late pair, 250 fF each
XM50  late1        late1_bar    VDD          VDD  sg13_lv_pmos w=0.3u    l=0.13u  ng=1 as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u $ minimum, slower edge into ph1_drive
XM51  late1        late1_bar    VSS          VSS  sg13_lv_nmos w=0.15u   l=0.13u  ng=1 as=0.051p   ad=0.051p   ps=0.98u    pd=0.98u
XM52  late1_pass   VDD          late1_bar    VSS  sg13_lv_nmos w=0.3u    l=0.13u  ng=1 as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XM53  late1_pass   VSS          late1_bar    VDD  sg13_lv_pmos w=0.3u    l=0.13u  ng=1 as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XM54  ph1_drive    late1        VDD          VDD  sg13_lv_pmos w=1.6u    l=0.13u  ng=1 as=0.544p   ad=0.544p   ps=3.88u    pd=3.88u $ taper about 3
XM55  ph1_drive    late1        VSS          VSS  sg13_lv_nmos w=0.8u    l=0.13u  ng=1 as=0.272p   ad=0.272p   ps=2.28u    pd=2.28u
XM56  PH1          ph1_drive    VDD          VDD  sg13_lv_pmos w=4.8u    l=0.13u  ng=1 as=1.632p   ad=1.632p   ps=10.28u   pd=10.28u $ edges 0.4 ns at tt, 0.7 ns at slow_hot
XM57  PH1          ph1_drive    VSS          VSS  sg13_lv_nmos w=2.4u    l=0.13u  ng=1 as=0.816p   ad=0.816p   ps=5.48u    pd=5.48u
XM58  ph1b_drive   late1_pass   VDD          VDD  sg13_lv_pmos w=1.6u    l=0.13u  ng=1 as=0.544p   ad=0.544p   ps=3.88u    pd=3.88u
XM59  ph1b_drive   late1_pass   VSS          VSS  sg13_lv_nmos w=0.8u    l=0.13u  ng=1 as=0.272p   ad=0.272p   ps=2.28u    pd=2.28u
XM60  PH1B         ph1b_drive   VDD          VDD  sg13_lv_pmos w=4.8u    l=0.13u  ng=1 as=1.632p   ad=1.632p   ps=10.28u   pd=10.28u
XM61  PH1B         ph1b_drive   VSS          VSS  sg13_lv_nmos w=2.4u    l=0.13u  ng=1 as=0.816p   ad=0.816p   ps=5.48u    pd=5.48u

* ----------------------------------------------------------------------------
* Phase 2
* ----------------------------------------------------------------------------
* early pair, 100 fF each
* A pass gate stands in for the split inverter on the true side, so
* both outputs of a pair switch within 0.1 ns of each other.
XM62  early2_pass  VDD          core2        VSS  sg13_lv_nmos w=0.3u    l=0.13u  ng=1 as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u $ delay of the split inverter
XM63  early2_pass  VSS          core2        VDD  sg13_lv_pmos w=0.3u    l=0.13u  ng=1 as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XM64  early2_bar   core2        VDD          VDD  sg13_lv_pmos w=0.3u    l=0.13u  ng=1 as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XM65  early2_bar   core2        VSS          VSS  sg13_lv_nmos w=0.15u   l=0.13u  ng=1 as=0.051p   ad=0.051p   ps=0.98u    pd=0.98u
XM66  ph2e_drive   early2_pass  VDD          VDD  sg13_lv_pmos w=0.8u    l=0.13u  ng=1 as=0.272p   ad=0.272p   ps=2.28u    pd=2.28u $ taper about 3
XM67  ph2e_drive   early2_pass  VSS          VSS  sg13_lv_nmos w=0.4u    l=0.13u  ng=1 as=0.136p   ad=0.136p   ps=1.48u    pd=1.48u
XM68  PH2E         ph2e_drive   VDD          VDD  sg13_lv_pmos w=2.2u    l=0.13u  ng=1 as=0.748p   ad=0.748p   ps=5.08u    pd=5.08u $ about 1 um of NMOS per 100 fF, as PH1
XM69  PH2E         ph2e_drive   VSS          VSS  sg13_lv_nmos w=1.1u    l=0.13u  ng=1 as=0.374p   ad=0.374p   ps=2.88u    pd=2.88u
XM70  ph2eb_drive  early2_bar   VDD          VDD  sg13_lv_pmos w=0.8u    l=0.13u  ng=1 as=0.272p   ad=0.272p   ps=2.28u    pd=2.28u
XM71  ph2eb_drive  early2_bar   VSS          VSS  sg13_lv_nmos w=0.4u    l=0.13u  ng=1 as=0.136p   ad=0.136p   ps=1.48u    pd=1.48u
XM72  PH2EB        ph2eb_drive  VDD          VDD  sg13_lv_pmos w=2.2u    l=0.13u  ng=1 as=0.748p   ad=0.748p   ps=5.08u    pd=5.08u
XM73  PH2EB        ph2eb_drive  VSS          VSS  sg13_lv_nmos w=1.1u    l=0.13u  ng=1 as=0.374p   ad=0.374p   ps=2.88u    pd=2.88u

* early-to-late delay, as phase 1
XM74  late2_in     early2_bar   VDD          VDD  sg13_lv_pmos w=0.3u    l=0.13u  ng=1 as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XM75  late2_in     early2_bar   VSS          VSS  sg13_lv_nmos w=0.15u   l=0.13u  ng=1 as=0.051p   ad=0.051p   ps=0.98u    pd=0.98u
XR4   late2_in     late2_ramp   VSS  rppd w=0.5u l=28u
XM76  VSS          late2_ramp   VSS          VSS  sg13_lv_nmos w=2u      l=2u     ng=1 as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u
XM77  late2_square late2_ramp   VDD          VDD  sg13_lv_pmos w=0.3u    l=0.13u  ng=1 as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XM78  late2_square late2_ramp   VSS          VSS  sg13_lv_nmos w=1u      l=0.13u  ng=1 as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XM79  late2_held   late2_square VDD          VDD  sg13_lv_pmos w=0.6u    l=0.13u  ng=1 as=0.204p   ad=0.204p   ps=1.88u    pd=1.88u
XM80  late2_held   late2_square VSS          VSS  sg13_lv_nmos w=0.45u   l=0.13u  ng=1 as=0.153p   ad=0.153p   ps=1.58u    pd=1.58u
XM81  late2_stack  core2        VDD          VDD  sg13_lv_pmos w=0.8u    l=0.13u  ng=1 as=0.272p   ad=0.272p   ps=2.28u    pd=2.28u
XM82  late2_bar    late2_held   late2_stack  VDD  sg13_lv_pmos w=0.8u    l=0.13u  ng=1 as=0.272p   ad=0.272p   ps=2.28u    pd=2.28u
XM83  late2_bar    late2_held   VSS          VSS  sg13_lv_nmos w=0.3u    l=0.13u  ng=1 as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XM84  late2_bar    core2        VSS          VSS  sg13_lv_nmos w=0.3u    l=0.13u  ng=1 as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u

* late pair, 150 fF each
XM85  late2        late2_bar    VDD          VDD  sg13_lv_pmos w=0.3u    l=0.13u  ng=1 as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XM86  late2        late2_bar    VSS          VSS  sg13_lv_nmos w=0.15u   l=0.13u  ng=1 as=0.051p   ad=0.051p   ps=0.98u    pd=0.98u
XM87  late2_pass   VDD          late2_bar    VSS  sg13_lv_nmos w=0.3u    l=0.13u  ng=1 as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XM88  late2_pass   VSS          late2_bar    VDD  sg13_lv_pmos w=0.3u    l=0.13u  ng=1 as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XM89  ph2_drive    late2        VDD          VDD  sg13_lv_pmos w=1u      l=0.13u  ng=1 as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u $ taper about 3
XM90  ph2_drive    late2        VSS          VSS  sg13_lv_nmos w=0.5u    l=0.13u  ng=1 as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
XM91  PH2          ph2_drive    VDD          VDD  sg13_lv_pmos w=3.2u    l=0.13u  ng=1 as=1.088p   ad=1.088p   ps=7.08u    pd=7.08u $ about 1 um of NMOS per 100 fF, as PH1
XM92  PH2          ph2_drive    VSS          VSS  sg13_lv_nmos w=1.6u    l=0.13u  ng=1 as=0.544p   ad=0.544p   ps=3.88u    pd=3.88u
XM93  ph2b_drive   late2_pass   VDD          VDD  sg13_lv_pmos w=1u      l=0.13u  ng=1 as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XM94  ph2b_drive   late2_pass   VSS          VSS  sg13_lv_nmos w=0.5u    l=0.13u  ng=1 as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
XM95  PH2B         ph2b_drive   VDD          VDD  sg13_lv_pmos w=3.2u    l=0.13u  ng=1 as=1.088p   ad=1.088p   ps=7.08u    pd=7.08u
XM96  PH2B         ph2b_drive   VSS          VSS  sg13_lv_nmos w=1.6u    l=0.13u  ng=1 as=0.544p   ad=0.544p   ps=3.88u    pd=3.88u

* ----------------------------------------------------------------------------
* Comparator clock
* ----------------------------------------------------------------------------
* CKC is taken from the PH1E pin so that it can only rise after PH1E falls.
XM97  CKC          PH1E         VDD          VDD  sg13_lv_pmos w=0.8u    l=0.13u  ng=1 as=0.272p   ad=0.272p   ps=2.28u    pd=2.28u $ 30 fF
XM98  CKC          PH1E         VSS          VSS  sg13_lv_nmos w=0.4u    l=0.13u  ng=1 as=0.136p   ad=0.136p   ps=1.48u    pd=1.48u
.ends clockgen
