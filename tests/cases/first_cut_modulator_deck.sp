fenland-delta modulator, ${vin_fs} FS
* ============================================================================
* first_cut_modulator_deck.sp  modulator deck of the first cut
* ============================================================================
* The deck of benches/modulator_deck.sp as it ran the first cut (gear, 2 ns
* step cap), kept for the restart tests: with tests/cases/first_cut_cells.sp
* at tt and -0.5 FS it stops at 1.26 us on the kit's own psp103.osdi.

.include ${header}
.include ${netlist}
.include ${root}/cells/modulator.sp
.option method=gear reltol=1e-3 abstol=1e-10 vntol=1e-5 rshunt=1e12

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
save v(clk) v(bs) v(vdd) i(vsup) v(inp_s) i(vinp) v(inn_s) i(vinn) v(refp_s) i(vrefp) v(refn_s) i(vrefn) v(vcm_s) i(vvcm) v(clk_s) i(vclk)
tran 2n ${stop} uic
let ptot = -v(vdd)*i(vsup) - v(inp_s)*i(vinp) - v(inn_s)*i(vinn) - v(refp_s)*i(vrefp) - v(refn_s)*i(vrefn) - v(vcm_s)*i(vvcm) - v(clk_s)*i(vclk)
wrdata ${data} v(clk) v(bs) ptot
quit
.endc
.end
