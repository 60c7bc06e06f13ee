model_clock: integrating window and sampled input charge of the first integrator
* ============================================================================
* model_clock_deck.sp  clock phases and first-integrator sampling
* ============================================================================
* A plain deck that fenland/blocks.py fills (its dollar fields). CLK starts
* low, so PH2 is high at the operating point, rises at ${rise} and falls half
* a period later. The sampling halves are those of the first integrator,
* from its own size parameters, on the DC input of the run.

.include ${header}
.include ${netlist}
.include ${root}/cells/integrator1.sp
.option rshunt=1e12

* ----------------------------------------------------------------------------
* Supply, bias, references and input
* ----------------------------------------------------------------------------
vdd    vdd    0      {vdd}
ibias  vdd    ibias  10u
ribias vdd    ibias  10meg
xbias  vdd 0 ibias vbp1 vbp2 vcmi bias

vrefp  refps  0      ${refp}
rrefp  refps  refp   50
crefp  refp   0      200p
vrefn  refns  0      ${refn}
rrefn  refns  refn   50
crefn  refn   0      200p

* 100 Ohm per side with 1 pF of pad and board at the pin
vinp   inps   0      ${vinp}
rinp   inps   inp    100
cinp   inp    0      1p
vinn   inns   0      ${vinn}
rinn   inns   inn    100
cinn   inn    0      1p

* ----------------------------------------------------------------------------
* Clock generator and its loads
* ----------------------------------------------------------------------------
vclk   clks   0      pwl(0 0 ${rise} 0 {${rise}+0.2n} {vdd} ${fall} {vdd} {${fall}+0.2n} 0)
rclk   clks   clk    50
xclk   vdd 0 clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb ckc clockgen
${loads}

* The NOR core starts in its CLK-low state, as in the clocks bench.
.nodeset v(xclk.core1)=0 v(xclk.core2)={vdd}

* decision held high through 1 kOhm, as in the settling bench
vd     ds     0      {vdd}
rd     ds     d      1k
xdac   vdd 0 d ph2 rppb rnp rpnb rnn dacdrv

* ----------------------------------------------------------------------------
* Sampling halves of the first integrator
* ----------------------------------------------------------------------------
.subckt sampler vdd vss in refp refn vcmi vg ph1 ph1b ph1e ph2e rpb rn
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
cwcl   cl     vss    15f
cwcr   cr     vss    10f
.ends sampler

xsp    vdd 0 inp refp refn vcmi vgp ph1 ph1b ph1e ph2e rppb rnp sampler
xsn    vdd 0 inn refp refn vcmi vgn ph1 ph1b ph1e ph2e rpnb rnn sampler

* The virtual grounds are reached only after the sampled charge is read.
* Each stands for ota1's input side: Cf1 to VCMI, and a DC path that does
* not load the bias.
xcvgp  vgp    vcmi   cap_cmim w={cf1_w} l={cf1_l}
xcvgn  vgn    vcmi   cap_cmim w={cf1_w} l={cf1_l}
rvgp   vgp    vcmi   1meg
rvgn   vgn    vcmi   1meg

.control
set num_threads=1
save v(clk) v(ph1) v(ph1e) v(ph2) v(ph2e) v(xsp.cr) v(xsp.cl) v(xsn.cr) v(xsn.cl)
tran 0.1n ${stop}
wrdata ${data} v(clk) v(ph1) v(ph1e) v(ph2) v(ph2e) v(xsp.cr) v(xsp.cl) v(xsn.cr) v(xsn.cl)
.endc
.end
