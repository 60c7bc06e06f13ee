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
* At rest the shunts take about 97% of the signal branch, so the mirror diodes
* idle at about 0.13 uA and the class-AB stage draws little current.
XMBP    BP     BP     VSS    VSS    sg13_lv_nmos w=4u l=0.5u ng=8 as=0.91p ad=0.76p ps=8.64u pd=7.04u $ ratio B, 0.5 um fingers
XMBN    BN     BN     VSS    VSS    sg13_lv_nmos w=4u l=0.5u ng=8 as=0.91p ad=0.76p ps=8.64u pd=7.04u $ ratio B
XMDP    AP     BN     VSS    VSS    sg13_lv_nmos w=15.5u l=0.5u ng=31 as=3.02p ad=3.02p ps=28.08u pd=28.08u $ ratio D = 31/8 of B, up from 29 to halve the mirror rest current for slew ratio
XMDN    AN     BP     VSS    VSS    sg13_lv_nmos w=15.5u l=0.5u ng=31 as=3.02p ad=3.02p ps=28.08u pd=28.08u $ ratio D

* ----------------------------------------------------------------------------
* Output mirrors
* ----------------------------------------------------------------------------
* Unit finger W = 0.5 um, L = 0.4 um, so every ratio is a whole finger count.
XMAP    AP     AP     VSS    VSS    sg13_lv_nmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ ratio A, one finger
XMAN    AN     AN     VSS    VSS    sg13_lv_nmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ ratio A
XMOP    OUTP   AP     VSS    VSS    sg13_lv_nmos w=9.5u l=0.4u ng=19 as=1.88p ad=1.88p ps=17.52u pd=17.52u $ pull-down, 19 fingers of A, near the pull-up's 18 so that slewing lifts the common mode little
XMON    OUTN   AN     VSS    VSS    sg13_lv_nmos w=9.5u l=0.4u ng=19 as=1.88p ad=1.88p ps=17.52u pd=17.52u $ pull-down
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
XCC1    OUTP   OUTN   cap_cmim w=79u l=79u $ 9.4 pF, up from 76 um for the phase margin when fast and cold at 1.32 V, once the pull-down grew to 19
XCC2    OUTN   OUTP   cap_cmim w=79u l=79u $ reversed, so each output sees one top and one bottom plate

* ----------------------------------------------------------------------------
* Switched-capacitor CMFB
* ----------------------------------------------------------------------------
* Sense caps follow the output common mode; refresh caps carry VBC - VCM onto
* them, so CMFB rests at VBC when the outputs sit at VCM. VBC comes from a
* ninth-scale replica of both output stages and of the CMFB sources, so the
* rest level follows the pull-up to pull-down imbalance over corners and over
* the rest current.
* With the pull-down near the pull-up the excess left for the CMFB devices is
* close to zero, so the small CMFB sources keep them conducting.
XMKP    OUTP   VBP    VDD    VDD    sg13_lv_pmos w=0.75u l=1u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u $ CMFB source, 0.15 tail unit, held small for the slew ratio at fast_hot
XMKN    OUTN   VBP    VDD    VDD    sg13_lv_pmos w=0.75u l=1u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMFP    OUTP   CMFB   VSS    VSS    sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ takes the pull-up's excess over the pull-down and the source current
XMFN    OUTN   CMFB   VSS    VSS    sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* output stage and source replicas at 1/9, both sides summed into the rest diode
XMRUP   VBC    GP     VDD    VDD    sg13_lv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ XMUP / 9
XMRUN   VBC    GN     VDD    VDD    sg13_lv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ XMUN / 9
XMROP   VBC    AP     VSS    VSS    sg13_lv_nmos w=1.056u l=0.4u ng=1 as=0.359p ad=0.359p ps=2.792u pd=2.792u $ XMOP / 9
XMRON   VBC    AN     VSS    VSS    sg13_lv_nmos w=1.056u l=0.4u ng=1 as=0.359p ad=0.359p ps=2.792u pd=2.792u $ XMON / 9
XMRK    VBC    VBP    VDD    VDD    sg13_lv_pmos w=0.17u l=1u ng=1 as=0.058p ad=0.058p ps=1.02u pd=1.02u $ (XMKP + XMKN) / 9
XMRN    VBC    VBC    VSS    VSS    sg13_lv_nmos w=1.9u l=1u ng=1 as=0.646p ad=0.646p ps=4.48u pd=4.48u $ 0.475 of XMFP rather than 2/9, because the replicas sit at VBC and not at VCM (CM error -12 to +10 mV over corners)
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
.ends ota2
