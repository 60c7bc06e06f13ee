loop1: differential and common-mode loop gain of ota1 in the first integrator
* ============================================================================
* loop1.sp  ota1 loop gains in its integrator network
* ============================================================================
.include cells/integrator1.sp
.include cells/integrator2.sp
.include cells/adder.sp
.param phase = 2
.param inj = 0

* inj picks the AC run: 1 and 2 inject voltage and current at the loop break,
* 3 and 4 drive the common-mode two-port from the CMFB node and from the
* outputs. The control block reloads the circuit for each run (alterparam
* and reset keep the mismatch sample), because an operating point begun from
* the previous AC solution did not converge in some slow_cold samples, and
* the transient operating point that ngspice then falls back to ends far from
* DC with the 1 F and 1e12 H parts. rshunt (1 Tohm from every node) and ports
* tied through 1 Ohm rather than 1 mOhm cut the failures further.
.option rshunt=1e12

* switches follow the phase
.param ph1v = {phase == 1 ? vdd : 0}
.param ph2v = {phase == 2 ? vdd : 0}

* ----------------------------------------------------------------------------
* Supplies, bias and references
* ----------------------------------------------------------------------------
vdd    vdd    0      {vdd}
ibias  vdd    ibias  10u
ribias vdd    ibias  10meg
vcm    vcm    0      0.54
vrefp  refps  0      0.79
rrefp  refps  refp   50
crefp  refp   0      200p
vrefn  refns  0      0.29
rrefn  refns  refn   50
crefn  refn   0      200p
vinp   inps   0      0.54
rinp   inps   inp    100
vinn   inns   0      0.54
rinn   inns   inn    100

* phases held static, early phases with their late ones
vphs   phs    0      {phase}
vph1   ph1s   0      {ph1v}
rph1   ph1s   ph1    50
vph1b  ph1bs  0      {vdd - ph1v}
rph1b  ph1bs  ph1b   50
vph2   ph2s   0      {ph2v}
rph2   ph2s   ph2    50
vph2b  ph2bs  0      {vdd - ph2v}
rph2b  ph2bs  ph2b   50

xbias  vdd 0 ibias vbp1 vbp2 vcmi bias
xota   vdd 0 vbp1 vcm gp gn outp outn ph1 ph1b ph2 ph2b cmfb ota1

* ----------------------------------------------------------------------------
* Loop breaks at the OTA gates
* ----------------------------------------------------------------------------
vtp    gp     np     dc 0 ac {inj == 1 ? 0.5 : 0}
vtn    gn     nn     dc 0 ac {inj == 1 ? -0.5 : 0}
itp    0      gp     dc 0 ac {inj == 2 ? 0.5 : 0}
itn    0      gn     dc 0 ac {inj == 2 ? -0.5 : 0}

* ----------------------------------------------------------------------------
* DC loops, open above a few hertz
* ----------------------------------------------------------------------------
* Each gate follows the output on the far side of its Cf1, shifted by
* VCMI - VCM. The CMFB node sits where the switched-capacitor CMFB settles.
bhp    hp     0      v = v(outn) + v(vcmi) - v(vcm)
bhn    hn     0      v = v(outp) + v(vcmi) - v(vcm)
lgp    np     hp     1e12
lgn    nn     hn     1e12
bcm    cmref  0      v = v(xota.vbc) + 0.5 * (v(outp) + v(outn)) - v(vcm)
lcm    cmfb   cmref  1e12

* CMFB port and output common-mode port, shorted to AC ground only in the
* two-port runs
ccf    cmfb   cfa    1
rcf    cfa    cfs    {inj >= 3 ? 1 : 1e15}
vcf    cfs    0      dc 0 ac {inj == 3 ? 1 : 0}
cop    outp   opa    1
rop    opa    ocs    {inj >= 3 ? 1 : 1e15}
con    outn   ona    1
ron    ona    ocs    {inj >= 3 ? 1 : 1e15}
voc    ocs    0      dc 0 ac {inj == 4 ? 1 : 0}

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
* First integrator around the OTA, D high
* ----------------------------------------------------------------------------
* The OTA's OUTN is X1P, the far side of Cf1 from its INP.
xh1p   vdd 0 np outn inp refp refn vcm vcmi vcm ph1 ph1b ph1 ph2 ph2b ph2 ph2b 0   int1half
xh1n   vdd 0 nn outp inn refp refn vcm vcmi vcm ph1 ph1b ph1 ph2 ph2b ph2 vdd  ph2 int1half

* ----------------------------------------------------------------------------
* Loads: second integrator and adder
* ----------------------------------------------------------------------------
* x2 held at VCM. The second integrator's virtual ground is a copy of VCMI,
* so that its charge does not load the bias.
bvg2   vg2    0      v = v(vcmi)
xh2p   vdd 0 vg2 vcm outn vcm vcmi ph1 ph1b ph1 ph2 ph2b ph2 int2half
xh2n   vdd 0 vg2 vcm outp vcm vcmi ph1 ph1b ph1 ph2 ph2b ph2 int2half
xadd   vdd 0 inp inn outn outp vcm vcm vcm vcmi yp yn ph1 ph1b ph2 ph2b ph2 adder

* The comparator-side plates float in PH1, held at DC only.
lyp    yp     vcmi   1e12
lyn    yn     vcmi   1e12

* top-level wiring of x1
cwx1p  outn   0      20f
cwx1n  outp   0      20f

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------------
op
let vcm_set = v(vcm)
let vout_p = v(outp)
let vout_n = v(outn)
let vout_cm = 0.5 * (vout_p + vout_n)
let vout_d_mv = 1000 * (vout_p - vout_n)
let vin_cm = 0.5 * (v(gp) + v(gn))
let vcmfb = v(cmfb)
let vbc = v(xota.vbc)
let vcmi = v(vcmi)
let phase_set = v(phs)
let cm_error_mv = 1000 * abs(vout_cm - vcm_set)
print phase_set vout_p vout_n vout_cm vout_d_mv vin_cm vcmfb vbc vcmi
print cm_error_mv

* No loop figure is taken far from the intended operating point: the echoed
* error voids the run. The window is the condition to go on, so that a
* missing or NaN solution fails it.
set valid = 0
if abs(vout_p - vcm_set) <= 0.02 & abs(vout_n - vcm_set) <= 0.02
  set valid = 1
else
  echo "Error: an output of ota1 sits more than 20 mV from VCM"
end

* ----------------------------------------------------------------------------
* AC runs
* ----------------------------------------------------------------------------
* Each run's operating point is solved as an op on the reloaded circuit and
* held to the same window, and the circuit is reloaded once more so that the
* AC run repeats exactly the solve that was checked. A failed op leaves the
* previous plot current, so the op is started from the constants plot.
set acplots = ( )
foreach run 1 2 3 4
  if $valid
    alterparam inj = $run
    reset
    setplot const
    op
    if abs(v(outp) - v(vcm)) <= 0.02 & abs(v(outn) - v(vcm)) <= 0.02
      reset
      ac dec 40 10 2g
      set acplots = ( $acplots $curplot )
    else
      echo "Error: an output of ota1 sits more than 20 mV from VCM before AC run $run"
      set valid = 0
    end
  end
end

if $valid

* AC plots by run
  set vinj = $acplots[1]
  set iinj = $acplots[2]
  set cmfb_drive = $acplots[3]
  set output_drive = $acplots[4]

* Middlebrook double injection: T = (Tv Ti - 1) / (Tv + Ti + 2)
  let tv = -({$vinj}.v(np) - {$vinj}.v(nn)) / ({$vinj}.v(gp) - {$vinj}.v(gn))
  let inet = {$iinj}.i(vtp) - {$iinj}.i(vtn)
  let ti = inet / (1 - inet)
  let t = (tv * ti - 1) / (tv + ti + 2)

* Return ratio of the CMFB transconductance from the two-port admittances.
* The passive coupling is reciprocal, so gm = y21 - y12.
  let y11 = -{$cmfb_drive}.i(vcf)
  let y21 = -{$cmfb_drive}.i(voc)
  let y12 = -{$output_drive}.i(vcf)
  let y22 = -{$output_drive}.i(voc)
  let tcm = -(y21 - y12) * y12 / (y11 * y22 - y12 * y12)

* gain_db is the OTA's own differential gain in the network at 1 kHz, where
* the switch leakage at the virtual ground no longer loads it
  let adb = db(({$vinj}.v(outp) - {$vinj}.v(outn)) / ({$vinj}.v(gp) - {$vinj}.v(gn)))
  let tdb = db(t)
  let tph = 180 / pi * cph(t)
  let cdb = db(tcm)
  let cmph = 180 / pi * cph(tcm)
  wrdata loop1_ac.txt tdb tph
  let freq = {$vinj}.frequency
  settype frequency freq
  meas ac gain_db find adb at=1e3
  meas ac loop_db find tdb at=1e3
  meas ac fu when tdb=0 fall=last
  meas ac phu find tph at=fu
  meas ac fcm when cdb=0 fall=last
  meas ac phcm find cmph at=fcm
  let pm_deg = 180 + phu
  let cm_pm_deg = 180 + phcm
  print loop_db fu fcm
  print gain_db pm_deg cm_pm_deg

* Mirror pole, where the mirror node's response to the OTA input has lost
* 45 degrees against its low-frequency phase
  let hap = {$vinj}.v(xota.ap) / ({$vinj}.v(gp) - {$vinj}.v(gn))
  let phap = 180 / pi * cph(hap)
  let phap0 = phap[0]
  let phaprel = phap - phap0
  meas ac fmirror when phaprel=-45 fall=1
  let mirror_pole_mhz = fmirror / 1e6
  let pole_over_fu = fmirror / fu
  print mirror_pole_mhz pole_over_fu
end
.endc
.end
