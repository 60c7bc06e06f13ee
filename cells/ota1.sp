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
* At rest the shunts take about 99% of the signal branch, because the
* shunt drain sits at the mirror diode's low VGS while the control diode
* sits higher, so the nominal ratio of 4.5 works out near 4.
XMBP    BP     BP     VSS    VSS    sg13_lv_nmos w=4u l=0.5u ng=8 as=0.91p ad=0.76p ps=8.64u pd=7.04u $ ratio B, gm/ID 14 at L = 0.5 um, slow_hot: 1.7 uA/um
XMBN    BN     BN     VSS    VSS    sg13_lv_nmos w=4u l=0.5u ng=8 as=0.91p ad=0.76p ps=8.64u pd=7.04u $ ratio B, gm/ID 14 at L = 0.5 um, slow_hot: 1.7 uA/um
XMDP    AP     BN     VSS    VSS    sg13_lv_nmos w=18u l=0.5u ng=36 as=3.57p ad=3.42p ps=33.28u pd=31.68u $ ratio D = 36/8 of B, set from the slew ratio at fast_hot and the PH1 margin at tt
XMDN    AN     BP     VSS    VSS    sg13_lv_nmos w=18u l=0.5u ng=36 as=3.57p ad=3.42p ps=33.28u pd=31.68u $ ratio D = 36/8 of B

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
* The differential cap sets the dominant pole. 16.2 pF keeps 63 degrees in
* PH1 at tt, where the crossover is highest.
XCC1    OUTP   OUTN   cap_cmim w=104u l=104u $ 16.2 pF
XCC2    OUTN   OUTP   cap_cmim w=104u l=104u $ reversed, so each output sees one top and one bottom plate

* ----------------------------------------------------------------------------
* Switched-capacitor CMFB
* ----------------------------------------------------------------------------
* Sense caps follow the output common mode; refresh caps carry VBC - VCM onto
* them, so CMFB rests at VBC when the outputs sit at VCM. VBC comes from a
* sixth-scale replica of both output stages and of the CMFB sources, so the
* rest level follows the pull-up to pull-down imbalance over corners and over
* the rest current.
* The CMFB sources give the CMFB devices a current of their own. Without
* them these carry only the pull-up's excess, 0.3 uA at slow_cold, and the
* common-mode loop crossed over at 2 MHz, too slow for the kick at the
* start of PH2.
XMKP    OUTP   VBP    VDD    VDD    sg13_lv_pmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ CMFB source, 1.2 tail units, 2.8 uA, for a 5 MHz crossover at slow_hot extracted
XMKN    OUTN   VBP    VDD    VDD    sg13_lv_pmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMFP    OUTP   CMFB   VSS    VSS    sg13_lv_nmos w=12u l=1u ng=6 as=3.16p ad=2.28p ps=18.88u pd=14.28u $ 2 um fingers, weak inversion at the source current for the most gm
XMFN    OUTN   CMFB   VSS    VSS    sg13_lv_nmos w=12u l=1u ng=6 as=3.16p ad=2.28p ps=18.88u pd=14.28u
* output stage and source replicas at 1/6, both sides summed into the rest diode
XMRUP   VBC    GP     VDD    VDD    sg13_lv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ XMUP / 6
XMRUN   VBC    GN     VDD    VDD    sg13_lv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ XMUN / 6
XMROP   VBC    AP     VSS    VSS    sg13_lv_nmos w=6.667u l=0.4u ng=1 as=2.267p ad=2.267p ps=14.01u pd=14.01u $ XMOP / 6
XMRON   VBC    AN     VSS    VSS    sg13_lv_nmos w=6.667u l=0.4u ng=1 as=2.267p ad=2.267p ps=14.01u pd=14.01u $ XMON / 6
XMRK    VBC    VBP    VDD    VDD    sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ (XMKP + XMKN) / 6
XMRN    VBC    VBC    VSS    VSS    sg13_lv_nmos w=4.5u l=1u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u $ 0.375 of XMFP rather than 1/3, because the replicas sit at VBC and not at VCM (CM error -10 to +7 mV over corners)
* sensing and refresh capacitors
XCSP    OUTP   CMFB   cap_cmim w=16.2u l=16.2u $ about 400 fF, so the switch charge moves CMFB by a few mV only
XCSN    OUTN   CMFB   cap_cmim w=16.2u l=16.2u $ about 400 fF
XCRP    RP     LP     cap_cmim w=8.1u l=8.1u $ about 100 fF, a quarter of the sense cap
XCRN    RN     LN     cap_cmim w=8.1u l=8.1u $ about 100 fF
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
