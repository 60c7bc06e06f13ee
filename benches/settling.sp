fenland-delta first integrator settling
* ============================================================================
* settling.sp  first integrator, 0.3 V output step on each edge
* ============================================================================
* The loop is open at D: a bench source sets the decision. Every node starts
* at zero and the sources ramp up in 0.5 us. 24 cycles with no input and D
* alternating leave x1 at a steady 0.14 to 0.15 V, then one cycle with
* 0.1 V of differential input against the chosen reference makes a 0.3 V
* step (k1 = 0.5). Integrator2, the adder and the comparator load x1 as in
* the modulator. The integrating phase of that cycle is held 400 ns longer
* than a normal one, so settling_post.py reads the step against its settled
* value in settling.txt.

.include cells/modulator.sp
.param edge = 1

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
.param period = {1/6e6}
.param delay  = 10n
.param step_cycle = 24
.param hold   = 400n
.param t_step = {delay + step_cycle*period + 5n}
.param t_end  = {delay + (step_cycle+1)*period + hold}
.param vstep  = {0.05*edge}
.param dlast  = {edge < 0 ? 1 : 0}

* supply and bias, ramped from zero
.param ramp = 0.5u
vsup  vdd 0 pwl(0 0 {ramp} {vdd})
ibias vdd ibias pwl(0 0 {ramp} 10u)
rbias vdd ibias 10meg

* input, 100 Ohm per side with 1 pF of pad and board at the pin, zero and then
* 0.1 V differential with the sign of edge
vinp inp_s 0 pwl(0 0 {ramp} 0.54 {t_step} 0.54 {t_step+0.2n} {0.54+vstep})
vinn inn_s 0 pwl(0 0 {ramp} 0.54 {t_step} 0.54 {t_step+0.2n} {0.54-vstep})
rinp inp_s inp 100
rinn inn_s inn 100
cinp inp 0 1p
cinn inn 0 1p

* references and VCM, 50 Ohm with 200 pF at the pin
vrefp refp_s 0 pwl(0 0 {ramp} 0.79)
vrefn refn_s 0 pwl(0 0 {ramp} 0.29)
vvcm  vcm_s  0 pwl(0 0 {ramp} 0.54)
rrefp refp_s refp 50
rrefn refn_s refn 50
rvcm  vcm_s  vcm  50
crefp refp 0 200p
crefn refn 0 200p
cvcm  vcm  0 200p

* clock, 0.2 ns edges through 50 Ohm
* The pulse train stops after the high half of the step cycle, so CLK stays
* low and PH2 is held until t_end. The source in series brings the last
* rising edge.
vclk  clk_p 0 pulse(0 {vdd} {delay} 0.2n 0.2n {period/2-0.2n} {period} {step_cycle+1})
vlast clk_s clk_p pwl(0 0 {t_end} 0 {t_end+0.2n} {vdd})
rclk  clk_s clk 50

* decision: alternating from 1, changed in the middle of PH1, last one set by
* edge and held to the end
vd d_s 0 pwl(0 {vdd}
+ {delay+1*period+20n} {vdd} {delay+1*period+20.2n} 0
+ {delay+2*period+20n} 0 {delay+2*period+20.2n} {vdd}
+ {delay+3*period+20n} {vdd} {delay+3*period+20.2n} 0
+ {delay+4*period+20n} 0 {delay+4*period+20.2n} {vdd}
+ {delay+5*period+20n} {vdd} {delay+5*period+20.2n} 0
+ {delay+6*period+20n} 0 {delay+6*period+20.2n} {vdd}
+ {delay+7*period+20n} {vdd} {delay+7*period+20.2n} 0
+ {delay+8*period+20n} 0 {delay+8*period+20.2n} {vdd}
+ {delay+9*period+20n} {vdd} {delay+9*period+20.2n} 0
+ {delay+10*period+20n} 0 {delay+10*period+20.2n} {vdd}
+ {delay+11*period+20n} {vdd} {delay+11*period+20.2n} 0
+ {delay+12*period+20n} 0 {delay+12*period+20.2n} {vdd}
+ {delay+13*period+20n} {vdd} {delay+13*period+20.2n} 0
+ {delay+14*period+20n} 0 {delay+14*period+20.2n} {vdd}
+ {delay+15*period+20n} {vdd} {delay+15*period+20.2n} 0
+ {delay+16*period+20n} 0 {delay+16*period+20.2n} {vdd}
+ {delay+17*period+20n} {vdd} {delay+17*period+20.2n} 0
+ {delay+18*period+20n} 0 {delay+18*period+20.2n} {vdd}
+ {delay+19*period+20n} {vdd} {delay+19*period+20.2n} 0
+ {delay+20*period+20n} 0 {delay+20*period+20.2n} {vdd}
+ {delay+21*period+20n} {vdd} {delay+21*period+20.2n} 0
+ {delay+22*period+20n} 0 {delay+22*period+20.2n} {vdd}
+ {delay+23*period+20n} {vdd} {delay+23*period+20.2n} 0
+ {delay+24*period+20n} 0 {delay+24*period+20.2n} {dlast*vdd})
rd d_s d 1k

* ----------------------------------------------------------------------------
* Blocks as in the modulator, loop open at D
* ----------------------------------------------------------------------------
xbias vdd 0 ibias vbp1 vbp2 vcmi bias
xclk  vdd 0 clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb ckc clockgen
xint1 vdd 0 inp inn refp refn vcm vcmi vbp1 x1p x1n x2p x2n
+ ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb rppb rnp rpnb rnn integrator1
xint2 vdd 0 x1p x1n vcm vcmi vbp2 x2p x2n
+ ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb integrator2
xadd  vdd 0 inp inn x1p x1n x2p x2n vcm vcmi yp yn
+ ph1 ph1b ph2 ph2b ph2e adder
xcmp  vdd 0 yp yn ckc dcmp bs comparator
xdac  vdd 0 d ph2 rppb rnp rpnb rnn dacdrv
cbs   bs 0 50f

* Steps of at most 1 ns: against 0.2 ns the settling times moved by 0.12
* and 0.17 ns at tt and the run took 31% less CPU time (design notes, "CI time
* of the changed CMFB").
.tran 0.2n {t_end+2n} 0 1n uic

.control
set num_threads=1
* Time to 16 significant digits: after a near miss of a clock breakpoint
* ngspice takes accepted steps of about 1e-15 s, which the default 9 digits
* print as equal times (design notes, "Time steps below the printed precision").
set numdgt=15
save v(x1p) v(x1n) v(ph2e) v(d)
run
wrdata settling.txt v(x1p) v(x1n) v(ph2e) v(d)
.endc
.end
