two inverters and an rppd resistor, for the restart libraries
* ============================================================================
* inverter.sp  two sg13_lv inverters and an rppd (tests/test_restart.py)
* ============================================================================
* The test fills the dollar fields and runs it with the kit's psp103.osdi and
* r3_cmc.osdi and with the restart libraries; both outputs must be identical
* to the last digit.

.lib ${pdk}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib ${pdk}/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
vdd vdd 0 1.2
vin in 0 pulse(0 1.2 1n 0.1n 0.1n 5n 10n)
xn1 mid in  0   0   sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1 mid in  vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xr1 mid ramp 0 rppd w=0.5u l=10u
xn2 out ramp 0   0   sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp2 out ramp vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
cl  out 0 10f

.control
set num_threads=1
option numdgt=17
tran 10p 30n
wrdata inverter.txt v(mid) v(ramp) v(out)
quit
.endc
.end
