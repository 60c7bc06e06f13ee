two inverters, for the restart library
* ============================================================================
* inverter.sp  short transient of two sg13_lv inverters (tests/test_restart.py)
* ============================================================================
* The test fills the dollar fields and runs it with the kit's psp103.osdi and
* with the restart library; both outputs must be identical to the last digit.

.lib ${pdk}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
vdd vdd 0 1.2
vin in 0 pulse(0 1.2 1n 0.1n 0.1n 5n 10n)
xn1 mid in  0   0   sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1 mid in  vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn2 out mid 0   0   sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp2 out mid vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
cl  out 0 10f

.control
set num_threads=1
option numdgt=17
tran 10p 30n
wrdata inverter.txt v(mid) v(out)
quit
.endc
.end
