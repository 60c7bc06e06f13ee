fenland-delta modulator, ${vin_fs} FS
* ============================================================================
* modulator_deck.sp  whole modulator on one DC input
* ============================================================================
* A plain deck that benches/modulator.py fills (its dollar fields) and runs with
* the restart library. Every node starts at zero and the supply and sources
* ramp up together; then 32 cycles of settling and 512 of record.

.include ${header}
.include ${netlist}
.include ${root}/cells/modulator.sp
* Trapezoidal integration with KLU and a 10 ns step cap, about 1.7 times
* as fast as gear with a 2 ns cap on the same netlist. trtol = 10 takes 8 to
* 25% less CPU time than ngspice's 7 here, with the same bit-stream means
* within one bit and the common modes within 7 mV of it at the five
* points compared; trtol = 20 stirred them by up to 70 mV, and the startup
* deck keeps 7 (design notes, "CI time of the changed CMFB").
.option method=trap reltol=1e-3 abstol=1e-10 vntol=1e-5 rshunt=1e12 klu trtol=10

* supply, ramped from zero with every node at zero
vsup  vdd 0 pwl(0 0 ${ramp} ${vdd})

* input, 100 Ohm per side with 1 pF of pad and board at the pin
vinp  inp_s 0 pwl(0 0 ${ramp} ${vinp})
vinn  inn_s 0 pwl(0 0 ${ramp} ${vinn})
rinp  inp_s inp 100
rinn  inn_s inn 100
cinp  inp 0 1p
cinn  inn 0 1p

* references and VCM, 50 Ohm with 200 pF at the pin
vrefp refp_s 0 pwl(0 0 ${ramp} ${refp})
vrefn refn_s 0 pwl(0 0 ${ramp} ${refn})
vvcm  vcm_s  0 pwl(0 0 ${ramp} ${vcm})
rrefp refp_s refp 50
rrefn refn_s refn 50
rvcm  vcm_s  vcm  50
crefp refp 0 200p
crefn refn 0 200p
cvcm  vcm  0 200p

* bias current from the supply, 10 MOhm beside it
ibias vdd ibias pwl(0 0 ${ramp} 10u)
rbias vdd ibias 10meg

* clock, 0.2 ns edges through 50 Ohm
vclk  clk_s 0 pulse(0 ${vdd} ${delay} 0.2n 0.2n ${width} ${period})
rclk  clk_s clk 50

* bit stream into 50 fF
cbs bs 0 50f

xdut vdd 0 inp inn refp refn vcm ibias clk bs modulator

.control
set num_threads=1
* Time to 16 significant digits: after a near miss of a clock breakpoint
* ngspice takes accepted steps of about 1e-15 s, which the default 9 digits
* print as equal times (design notes, "Time steps below the printed precision").
set numdgt=15
save v(clk) v(bs) v(vdd) i(vsup) v(inp_s) i(vinp) v(inn_s) i(vinn) v(refp_s) i(vrefp) v(refn_s) i(vrefn) v(vcm_s) i(vvcm) v(clk_s) i(vclk)
tran ${step} ${stop} uic
let ptot = -v(vdd)*i(vsup) - v(inp_s)*i(vinp) - v(inn_s)*i(vinn) - v(refp_s)*i(vrefp) - v(refn_s)*i(vrefn) - v(vcm_s)*i(vvcm) - v(clk_s)*i(vclk)
wrdata ${data} v(clk) v(bs) ptot
quit
.endc
.end
