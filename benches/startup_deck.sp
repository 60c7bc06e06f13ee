fenland-delta power-up
* ============================================================================
* startup_deck.sp  power-up of the whole modulator from zero
* ============================================================================
* A plain deck that benches/startup.py fills (its dollar fields) and runs with
* the restart library. Every node starts at zero (uic) and the supply,
* references, VCM and IBIAS ramp up together in 2 us, with the input at 0 FS
* and the clock running from the start; 21 us in all, so that a run that
* never settles still reads above the 20 us limit (the tran line in the
* control block, where ngspice evaluates no {param}).

.include ${header}
.include ${netlist}
.include ${root}/cells/modulator.sp
.param period = {1/6e6}
.param ramp   = 2u
.option method=trap reltol=1e-3 abstol=1e-10 vntol=1e-5 rshunt=1e12 klu

* supply and bench sources ramping with it
vsup  vdd_s 0 pwl(0 0 {ramp} {vdd})
vinp  inp_s 0 pwl(0 0 {ramp} 0.54)
vinn  inn_s 0 pwl(0 0 {ramp} 0.54)
vrefp refp_s 0 pwl(0 0 {ramp} 0.79)
vrefn refn_s 0 pwl(0 0 {ramp} 0.29)
vvcm  vcm_s  0 pwl(0 0 {ramp} 0.54)
ibias vdd_s ibias pwl(0 0 {ramp} 10u)
rbias vdd_s ibias 10meg

* source impedances, 1 pF of pad and board at each input pin
rinp  inp_s inp 100
rinn  inn_s inn 100
cinp  inp 0 1p
cinn  inn 0 1p
rrefp refp_s refp 50
rrefn refn_s refn 50
rvcm  vcm_s  vcm  50
crefp refp 0 200p
crefn refn 0 200p
cvcm  vcm  0 200p

* clock running from the start, 0.2 ns edges through 50 Ohm
vclk clk_s 0 pulse(0 {vdd} 10n 0.2n 0.2n {period/2-0.2n} {period})
rclk clk_s clk 50
cbs  bs 0 50f

xdut vdd_s 0 inp inn refp refn vcm ibias clk bs modulator

.control
set num_threads=1
* Time to 16 significant digits: after a near miss of a clock breakpoint
* ngspice takes accepted steps of about 1e-15 s, which the default 9 digits
* print as equal times (design notes, "Time steps below the printed precision").
set numdgt=15
save v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(bs) v(clk)
tran 10n 21u uic
wrdata ${data} v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(bs) v(clk)
quit
.endc
.end
