vcmi: VCMI and the headroom margins of both OTAs
* ============================================================================
* vcmi.sp  VCMI level and the two OTA headroom margins
* ============================================================================
* The tail margin is the tail device's VDS at rest. The input margin is the
* conducting input device's VDS when its pair steers the whole signal share
* into one mirror diode, with that input at VCMI and the other 0.3 V above.

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
vdd    vdd    0      {vdd}
ibias  vdd    ibias  10u
ribias vdd    ibias  10meg
vcm    vcm    0      0.54
xbias  vdd 0 ibias vbp1 vbp2 vcmi bias
vph1   ph1    0      0
vph1b  ph1b   0      {vdd}
vph2   ph2    0      {vdd}
vph2b  ph2b   0      0

* ----------------------------------------------------------------------------
* OTAs, inputs driven from VCMI through 100 Ohm
* ----------------------------------------------------------------------------
vdrv   drv    0      0
b1p    s1p    0      v = v(vcmi)
b1n    s1n    0      v = v(vcmi) + v(drv)
r1p    s1p    i1p    100
r1n    s1n    i1n    100
xota1  vdd 0 vbp1 vcm i1p i1n o1p o1n ph1 ph1b ph2 ph2b c1 ota1
b1c    c1     0      v = v(xota1.vbc)
c1p    o1p    0      2p
c1n    o1n    0      2p
b2p    s2p    0      v = v(vcmi)
b2n    s2n    0      v = v(vcmi) + v(drv)
r2p    s2p    i2p    100
r2n    s2n    i2n    100
xota2  vdd 0 vbp2 vcm i2p i2n o2p o2n ph1 ph1b ph2 ph2b c2 ota2
b2c    c2     0      v = v(xota2.vbc)
c2p    o2p    0      0.5p
c2n    o2n    0      0.5p

* ----------------------------------------------------------------------------
* Output impedance of VCMI
* ----------------------------------------------------------------------------
itest  0      vcmi   dc 0 ac 1

.control
set num_threads=1
op
let vcmi_v = v(vcmi)
let tail1_mv = 1000 * (v(vdd) - v(xota1.tail))
let tail2_mv = 1000 * (v(vdd) - v(xota2.tail))
let margin_tail_mv = 0.5 * (tail1_mv + tail2_mv - abs(tail1_mv - tail2_mv))
print vcmi_v tail1_mv tail2_mv

ac dec 20 1k 1g
let zmag = mag(v(vcmi))
let zlow = zmag[0]
let vcmi_rout_kohm = zlow / 1000
let zcorner = zlow / sqrt(2)
meas ac fcorner when zmag=zcorner fall=1
let vcmi_tau_ns = 1e9 / (2 * pi * fcorner)

alter vdrv dc = 0.3
op
let in1_mv = 1000 * (v(xota1.tail) - v(xota1.ap))
let in2_mv = 1000 * (v(xota2.tail) - v(xota2.ap))
let margin_input_mv = 0.5 * (in1_mv + in2_mv - abs(in1_mv - in2_mv))
print in1_mv in2_mv
let vcmi_v = op1.vcmi_v
let margin_tail_mv = op1.margin_tail_mv
let vcmi_rout_kohm = ac1.vcmi_rout_kohm
let vcmi_tau_ns = ac1.vcmi_tau_ns
print vcmi_v margin_tail_mv margin_input_mv vcmi_rout_kohm vcmi_tau_ns
.endc
.end
