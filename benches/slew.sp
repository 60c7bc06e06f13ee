slew: peak slewing output current of ota1 and ota2 over quiescent supply current
* ============================================================================
* slew.sp  class-AB slew ratio of both OTAs
* ============================================================================
.include cells/integrator1.sp
.include cells/integrator2.sp
.include cells/adder.sp

* ----------------------------------------------------------------------------
* Supplies, bias and phases
* ----------------------------------------------------------------------------
* Each OTA has its own supply, so that its current is measured alone.
vdd    vdd    0      {vdd}
vdd1   vdd1   0      {vdd}
vdd2   vdd2   0      {vdd}
ibias  vdd    ibias  10u
ribias vdd    ibias  10meg
vcm    vcm    0      0.54
vinp   inps   0      0.54
rinp   inps   inp    100
vinn   inns   0      0.54
rinn   inns   inn    100
xbias  vdd 0 ibias vbp1 vbp2 vcmi bias

* integrating phase held, early phases with their late ones
vph1   ph1s   0      0
rph1   ph1s   ph1    50
vph1b  ph1bs  0      {vdd}
rph1b  ph1bs  ph1b   50
vph2   ph2s   0      {vdd}
rph2   ph2s   ph2    50
vph2b  ph2bs  0      0
rph2b  ph2bs  ph2b   50

* ----------------------------------------------------------------------------
* Input step, 0.5 V differential through 50 Ohm, 0.2 ns edges
* ----------------------------------------------------------------------------
* The step stands in for REFP and REFN of the first integrator, and for VCM at
* the left plates of Cs2 in the second.
vstp   stps   0      pwl(0 0.54 200n 0.54 200.2n 0.79)
rstp   stps   stp    50
vstn   stns   0      pwl(0 0.54 200n 0.54 200.2n 0.29)
rstn   stns   stn    50

* ----------------------------------------------------------------------------
* Network halves from the parents' sizes
* ----------------------------------------------------------------------------
.subckt cgbranch vdd vss vg x2 vcm vcmi ph1 ph1b ph1e ph2 ph2b ph2e
xsn    cgl    ph1    x2     vss  sg13_lv_nmos w={tg_cg_wn} l={tg_cg_l} ng=1
+ as={tg_cg_wn*0.34u} ad={tg_cg_wn*0.34u} ps={2*(tg_cg_wn+0.34u)} pd={2*(tg_cg_wn+0.34u)}
xsp    cgl    ph1b   x2     vdd  sg13_lv_pmos w={tg_cg_wp} l={tg_cg_l} ng=1
+ as={tg_cg_wp*0.34u} ad={tg_cg_wp*0.34u} ps={2*(tg_cg_wp+0.34u)} pd={2*(tg_cg_wp+0.34u)}
xrn    cgl    ph2    vcm    vss  sg13_lv_nmos w={tg_cg_wn} l={tg_cg_l} ng=1
+ as={tg_cg_wn*0.34u} ad={tg_cg_wn*0.34u} ps={2*(tg_cg_wn+0.34u)} pd={2*(tg_cg_wn+0.34u)}
xrp    cgl    ph2b   vcm    vdd  sg13_lv_pmos w={tg_cg_wp} l={tg_cg_l} ng=1
+ as={tg_cg_wp*0.34u} ad={tg_cg_wp*0.34u} ps={2*(tg_cg_wp+0.34u)} pd={2*(tg_cg_wp+0.34u)}
xcg    cgr    cgl    cap_cmim w={cg_w} l={cg_l}
xbp    cgr    ph1e   vcmi   vss  sg13_lv_nmos w={sw_cg_w} l={sw_cg_l} ng=1
+ as={sw_cg_w*0.34u} ad={sw_cg_w*0.34u} ps={2*(sw_cg_w+0.34u)} pd={2*(sw_cg_w+0.34u)}
xvg    cgr    ph2e   vg     vss  sg13_lv_nmos w={sw_cg_w} l={sw_cg_l} ng=1
+ as={sw_cg_w*0.34u} ad={sw_cg_w*0.34u} ps={2*(sw_cg_w+0.34u)} pd={2*(sw_cg_w+0.34u)}
cwl    cgl    vss    1f
cwr    cgr    vss    1f
.ends cgbranch

.subckt int1half vdd vss vg xo in refp refn vcm vcmi x2 ph1 ph1b ph1e ph2 ph2b ph2e rpb rn
xsin   vdd vss in cl ph1 ph1b insw
xrp    cl     rpb    refp   vdd  sg13_lv_pmos w={sw_refp_w} l={sw_ref_l} ng=1
+ as={sw_refp_w*0.34u} ad={sw_refp_w*0.34u} ps={2*(sw_refp_w+0.34u)} pd={2*(sw_refp_w+0.34u)}
xrn    cl     rn     refn   vss  sg13_lv_nmos w={sw_refn_w} l={sw_ref_l} ng=1
+ as={sw_refn_w*0.34u} ad={sw_refn_w*0.34u} ps={2*(sw_refn_w+0.34u)} pd={2*(sw_refn_w+0.34u)}
xcs    cr     cl     cap_cmim w={cs1_w} l={cs1_l}
xbp    cr     ph1e   vcmi   vss  sg13_lv_nmos w={sw_bp1_w} l={sw_bp1_l} ng=1
+ as={sw_bp1_w*0.34u} ad={sw_bp1_w*0.34u} ps={2*(sw_bp1_w+0.34u)} pd={2*(sw_bp1_w+0.34u)}
xvg    cr     ph2e   vg     vss  sg13_lv_nmos w={sw_vg1_w} l={sw_vg1_l} ng=1
+ as={sw_vg1_w*0.34u} ad={sw_vg1_w*0.34u} ps={2*(sw_vg1_w+0.34u)} pd={2*(sw_vg1_w+0.34u)}
xcf    vg     xo     cap_cmim w={cf1_w} l={cf1_l}
xcg    vdd vss vg x2 vcm vcmi ph1 ph1b ph1e ph2 ph2b ph2e cgbranch
cwcl   cl     vss    15f
cwcr   cr     vss    10f
cwvg   vg     vss    10f
cwxo   xo     vss    20f
.ends int1half

.subckt int2half vdd vss vg xo x1 vcm vcmi ph1 ph1b ph1e ph2 ph2b ph2e
xsn    cl     ph1    x1     vss  sg13_lv_nmos w={tg_x1_wn} l={tg_x1_l} ng=1
+ as={tg_x1_wn*0.34u} ad={tg_x1_wn*0.34u} ps={2*(tg_x1_wn+0.34u)} pd={2*(tg_x1_wn+0.34u)}
xsp    cl     ph1b   x1     vdd  sg13_lv_pmos w={tg_x1_wp} l={tg_x1_l} ng=1
+ as={tg_x1_wp*0.34u} ad={tg_x1_wp*0.34u} ps={2*(tg_x1_wp+0.34u)} pd={2*(tg_x1_wp+0.34u)}
xrn    cl     ph2    vcm    vss  sg13_lv_nmos w={tg_vcm_wn} l={tg_vcm_l} ng=1
+ as={tg_vcm_wn*0.34u} ad={tg_vcm_wn*0.34u} ps={2*(tg_vcm_wn+0.34u)} pd={2*(tg_vcm_wn+0.34u)}
xrp    cl     ph2b   vcm    vdd  sg13_lv_pmos w={tg_vcm_wp} l={tg_vcm_l} ng=1
+ as={tg_vcm_wp*0.34u} ad={tg_vcm_wp*0.34u} ps={2*(tg_vcm_wp+0.34u)} pd={2*(tg_vcm_wp+0.34u)}
xcs    cr     cl     cap_cmim w={cs2_w} l={cs2_l}
xbp    cr     ph1e   vcmi   vss  sg13_lv_nmos w={sw_bp2_w} l={sw_bp2_l} ng=1
+ as={sw_bp2_w*0.34u} ad={sw_bp2_w*0.34u} ps={2*(sw_bp2_w+0.34u)} pd={2*(sw_bp2_w+0.34u)}
xvg    cr     ph2e   vg     vss  sg13_lv_nmos w={sw_vg2_w} l={sw_vg2_l} ng=1
+ as={sw_vg2_w*0.34u} ad={sw_vg2_w*0.34u} ps={2*(sw_vg2_w+0.34u)} pd={2*(sw_vg2_w+0.34u)}
xcf    vg     xo     cap_cmim w={cf2_w} l={cf2_l}
cwcl   cl     vss    10f
cwcr   cr     vss    5f
cwvg   vg     vss    8f
cwxo   xo     vss    20f
.ends int2half

* ----------------------------------------------------------------------------
* First integrator, D high
* ----------------------------------------------------------------------------
* The OTA's OUTN is X1P. Cg samples x2 crossed (X2N is ota2's OUTP).
xota1  vdd1 0 vbp1 vcm g1p g1n o1p o1n ph1 ph1b ph2 ph2b cmfb1 ota1
xh1p   vdd 0 g1p o1n inp stp stn vcm vcmi o2p ph1 ph1b ph1 ph2 ph2b ph2 ph2b 0   int1half
xh1n   vdd 0 g1n o1p inn stp stn vcm vcmi o2n ph1 ph1b ph1 ph2 ph2b ph2 vdd  ph2 int1half

* ----------------------------------------------------------------------------
* Second integrator
* ----------------------------------------------------------------------------
* The OTA's OUTN is X2P. Its Cs2 samples x1 in PH1.
xota2  vdd2 0 vbp2 vcm g2p g2n o2p o2n ph1 ph1b ph2 ph2b cmfb2 ota2
xh2p   vdd 0 g2p o2n o1n stp vcmi ph1 ph1b ph1 ph2 ph2b ph2 int2half
xh2n   vdd 0 g2n o2p o1p stn vcmi ph1 ph1b ph1 ph2 ph2b ph2 int2half

* ----------------------------------------------------------------------------
* Adder and top-level wiring
* ----------------------------------------------------------------------------
xadd   vdd 0 inp inn o1n o1p o2n o2p vcm vcmi yp yn ph1 ph1b ph2 ph2b ph2 adder
cwx1p  o1n    0      20f
cwx1n  o1p    0      20f
cwx2p  o2n    0      20f
cwx2n  o2p    0      20f

* ----------------------------------------------------------------------------
* DC loops, slower than 10 us
* ----------------------------------------------------------------------------
* Each gate follows the output on the far side of its Cf, shifted by
* VCMI - VCM, so that a mismatch sample cannot rail the outputs. The paths
* stay open through the step. The CMFB nodes sit where the switched-capacitor
* CMFB settles.
bh1p   h1p    0      v = v(o1n) + v(vcmi) - v(vcm)
bh1n   h1n    0      v = v(o1p) + v(vcmi) - v(vcm)
bh2p   h2p    0      v = v(o2n) + v(vcmi) - v(vcm)
bh2n   h2n    0      v = v(o2p) + v(vcmi) - v(vcm)
rg1p   g1p    h1p    1e8
rg1n   g1n    h1n    1e8
rg2p   g2p    h2p    1e8
rg2n   g2n    h2n    1e8
bcm1   cmr1   0      v = v(xota1.vbc) + 0.5 * (v(o1p) + v(o1n)) - v(vcm)
rcm1   cmfb1  cmr1   1e8
bcm2   cmr2   0      v = v(xota2.vbc) + 0.5 * (v(o2p) + v(o2n)) - v(vcm)
rcm2   cmfb2  cmr2   1e8

.control
set num_threads=1
save i(vdd1) i(vdd2) o1p o1n o2p o2n
tran 0.05n 400n
let idd1 = -i(vdd1)
let idd2 = -i(vdd2)
let vod1 = v(o1p) - v(o1n)
let vod2 = v(o2p) - v(o2n)

* Quiescent current from the transient, before the step. The push-pull stage
* draws the rising output's current from VDD, while the compensation
* capacitor inside the cell hides it from the output pins, so the peak
* output current is taken as the rise of the OTA's own supply current.
meas tran iq_ota1 avg idd1 from=100n to=195n
meas tran iq_ota2 avg idd2 from=100n to=195n
meas tran ipeak_ota1 max idd1 from=200n to=300n
meas tran ipeak_ota2 max idd2 from=200n to=300n
meas tran vod_ota1 find vod1 at=395n
meas tran vod_ota2 find vod2 at=395n
let ratio_ota1 = (ipeak_ota1 - iq_ota1) / iq_ota1
let ratio_ota2 = (ipeak_ota2 - iq_ota2) / iq_ota2
print iq_ota1 iq_ota2 ipeak_ota1 ipeak_ota2 vod_ota1 vod_ota2
print ratio_ota1 ratio_ota2
.endc
.end
