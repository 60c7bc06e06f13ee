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
* VCMI replicas
* ----------------------------------------------------------------------------
* VX is the VGS of a mirror-diode replica driven well past the OTA peak
* density, and VCMI sits one input-device VSG (at rest density) below it.
* Both margins then track the devices they protect over temperature, where
* the first cut's triode drop gave 0.13 V at slow_hot and 0.57 V at fast_hot.
XMXS    VX     VBP1   VDD    VDD    sg13_lv_pmos w=125u l=1u ng=25 as=25.3p ad=23.75p ps=145.5u pd=135.6u $ 25 tail units, about 57 uA at tt
XMXA    VX     VX     VSS    VSS    sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirror diode replica at about 40 uA/um, 3 to 4 times the ota1 diode at peak
XMXP    VCMI   VCMI   VX     VX     sg13_lv_pmos w=192u l=1u ng=16 as=40.08p ad=36.48p ps=222.68u pd=198.08u $ input device replica, 18 uA at the rest density of XMSP
XMN3    VCMI   IBIAS  VSS    VSS    sg13_lv_nmos w=18u l=2u ng=9 as=3.72p ad=3.72p ps=23.72u pd=23.72u $ 9 fingers of 2 um, 18 uA
* Decoupling of 3 pF, about 6 kOhm behind it at slow_hot. A 10 mV kick of
* the bottom-plate switches then recovers to 1 mV in about 60 ns.
XCD1    VCMI   VSS    cap_cmim w=36.5u l=36.5u $ 2 pF
XCD2    VCMI   VSS    cap_cmim w=25.8u l=25.8u $ 1 pF
.ends bias
