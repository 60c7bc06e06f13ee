clock generator timing and supply testbench
* ============================================================================
* clocks.sp  clock generator timing and supply testbench
* ============================================================================

.param period = 166.667n
.param vcmi   = 0.30
.param vdiff  = 10m

* ----------------------------------------------------------------------------
* Clock generator and its loads
* ----------------------------------------------------------------------------
VDD    vdd       0  {vdd}
VCLK   clk_src   0  pulse(0 {vdd} 0 0.2n 0.2n {period/2-0.2n} {period})
RCLK   clk_src   clk  50

XCLK   vdd 0 clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb ckc clockgen

* switch gate loads, from 250 fF on PH1 and PH1B to 100 fF on PH2E and PH2EB
XLPH1   ph1    0  cap_cmim w=12.86u l=12.86u
XLPH1B  ph1b   0  cap_cmim w=12.86u l=12.86u
XLPH1E  ph1e   0  cap_cmim w=9.95u  l=9.95u
XLPH1EB ph1eb  0  cap_cmim w=9.95u  l=9.95u
XLPH2   ph2    0  cap_cmim w=9.95u  l=9.95u
XLPH2B  ph2b   0  cap_cmim w=9.95u  l=9.95u
XLPH2E  ph2e   0  cap_cmim w=8.11u  l=8.11u
XLPH2EB ph2eb  0  cap_cmim w=8.11u  l=8.11u
XLCKC   ckc    0  cap_cmim w=4.03u  l=4.03u   $ wire, beside the comparator below

* ----------------------------------------------------------------------------
* Comparator and DAC driver on their own supplies
* ----------------------------------------------------------------------------
VDDCMP vdd_cmp   0  {vdd}
VDDDAC vdd_dac   0  {vdd}

* the decision flips every cycle so that the DAC driver switches both sides
VINP   inp_src   0  pulse({vcmi-vdiff/2} {vcmi+vdiff/2} 20n 1n 1n {period-2n} {2*period})
VINN   inn_src   0  pulse({vcmi+vdiff/2} {vcmi-vdiff/2} 20n 1n 1n {period-2n} {2*period})
RINP   inp_src   inp  10k
RINN   inn_src   inn  10k
XCINP  inp       0    cap_cmim w=17.27u l=17.27u
XCINN  inn       0    cap_cmim w=17.27u l=17.27u

XCMP   vdd_cmp 0 inp inn ckc d bs comparator
XCBS   bs        0    cap_cmim w=5.72u l=5.72u
XDAC   vdd_dac 0 d ph2 rppb rnp rpnb rnn dacdrv

VREFP  refp_src  0  0.79
VREFN  refn_src  0  0.29
RREFP  refp_src  refp  50
RREFN  refn_src  refn  50
CREFP  refp      0  200p
CREFN  refn      0  200p

XSPP   cs_p  rppb  refp  vdd_dac  sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XSNP   cs_p  rnp   refn  0        sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u  pd=6.68u
XSPN   cs_n  rpnb  refp  vdd_dac  sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XSNN   cs_n  rnn   refn  0        sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u  pd=6.68u
XCSP   cs_p  0  cap_cmim w=36.45u l=36.45u
XCSN   cs_n  0  cap_cmim w=36.45u l=36.45u

* bleeds for a defined operating point while both switches are off
RBLP   cs_p  0  1G
RBLN   cs_n  0  1G

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
* The NOR core starts in its CLK-low state. Without the hint the operating
* point fails at slow_cold and ngspice falls back to a transient one.
.nodeset v(xclk.core1)=0 v(xclk.core2)={vdd}

.control
set num_threads=1

* every internal node of the generator, the outputs follow below
set clock_nodes = ( clk_bar clk_buf core1_stack core1 core2_stack core2
+ hold1_in hold1_ramp hold1_square hold1 hold2_in hold2_ramp hold2_square hold2
+ early1_pass early1_bar ph1e_drive ph1eb_drive
+ late1_in late1_ramp late1_square late1_held late1_stack late1_bar
+ late1 late1_pass ph1_drive ph1b_drive
+ early2_pass early2_bar ph2e_drive ph2eb_drive
+ late2_in late2_ramp late2_square late2_held late2_stack late2_bar
+ late2 late2_pass ph2_drive ph2b_drive )
save v(vdd) v(ph1) v(ph1b) v(ph1e) v(ph1eb) v(ph2) v(ph2b) v(ph2e) v(ph2eb) v(ckc)
+    v(rppb) v(rnp) v(rpnb) v(rnn) v(refp) v(refn) v(clk)
+    i(vdd) i(vdddac) i(vddcmp) v(bs)
foreach node $clock_nodes
  save v(xclk.$node)
end
tran 0.1n 840n

let half = vecmax(v(vdd))/2

* CLK rising edge at 500 ns, where phase 2 ends and phase 1 starts
meas tran a_ph2e  when v(ph2e)=$&half  fall=1 td=499n
meas tran a_ph2eb when v(ph2eb)=$&half rise=1 td=499n
meas tran a_ph2   when v(ph2)=$&half   fall=1 td=499n
meas tran a_ph2b  when v(ph2b)=$&half  rise=1 td=499n
meas tran a_ph1e  when v(ph1e)=$&half  rise=1 td=499n
meas tran a_ph1eb when v(ph1eb)=$&half fall=1 td=499n
meas tran a_ph1   when v(ph1)=$&half   rise=1 td=499n
meas tran a_ph1b  when v(ph1b)=$&half  fall=1 td=499n
meas tran a_ckc   when v(ckc)=$&half   fall=1 td=499n

* CLK falling edge at 583 ns, where phase 1 ends and phase 2 starts
meas tran b_ph1e  when v(ph1e)=$&half  fall=1 td=582n
meas tran b_ph1eb when v(ph1eb)=$&half rise=1 td=582n
meas tran b_ph1   when v(ph1)=$&half   fall=1 td=582n
meas tran b_ph1b  when v(ph1b)=$&half  rise=1 td=582n
meas tran b_ph2e  when v(ph2e)=$&half  rise=1 td=582n
meas tran b_ph2eb when v(ph2eb)=$&half fall=1 td=582n
meas tran b_ph2   when v(ph2)=$&half   rise=1 td=582n
meas tran b_ph2b  when v(ph2b)=$&half  fall=1 td=582n
meas tran b_ckc   when v(ckc)=$&half   rise=1 td=582n

* last crossing of the ending phase to first crossing of the starting one
compose a_end   values $&a_ph2e $&a_ph2eb $&a_ph2 $&a_ph2b
compose a_start values $&a_ph1e $&a_ph1eb $&a_ph1 $&a_ph1b
compose b_end   values $&b_ph1e $&b_ph1eb $&b_ph1 $&b_ph1b
compose b_start values $&b_ph2e $&b_ph2eb $&b_ph2 $&b_ph2b
let gap_a = vecmin(a_start)-vecmax(a_end)
let gap_b = vecmin(b_start)-vecmax(b_end)
compose gaps values $&gap_a $&gap_b
let nonoverlap_ns = 1e9*vecmin(gaps)
let nonoverlap_max_ns = 1e9*vecmax(gaps)

* early to late phase on both falling edges
let late_a  = a_ph2-a_ph2e
let late_ab = a_ph2b-a_ph2eb
let late_b  = b_ph1-b_ph1e
let late_bb = b_ph1b-b_ph1eb
compose early_late values $&late_a $&late_ab $&late_b $&late_bb
let early_late_ns = 1e9*vecmin(early_late)
let early_late_max_ns = 1e9*vecmax(early_late)

* each phase against its complement, on both edges
let skew_1 = abs(a_ph2-a_ph2b)
let skew_2 = abs(a_ph2e-a_ph2eb)
let skew_3 = abs(a_ph1-a_ph1b)
let skew_4 = abs(a_ph1e-a_ph1eb)
let skew_5 = abs(b_ph2-b_ph2b)
let skew_6 = abs(b_ph2e-b_ph2eb)
let skew_7 = abs(b_ph1-b_ph1b)
let skew_8 = abs(b_ph1e-b_ph1eb)
compose skew values $&skew_1 $&skew_2 $&skew_3 $&skew_4 $&skew_5 $&skew_6 $&skew_7 $&skew_8
let skew_ns = 1e9*vecmax(skew)

* 10 to 90% edges of the heaviest load
let low = 0.2*half
let high = 1.8*half
meas tran ph1_rise trig v(ph1) val=$&low rise=1 td=499n targ v(ph1) val=$&high rise=1 td=499n
meas tran ph1_fall trig v(ph1) val=$&high fall=1 td=582n targ v(ph1) val=$&low fall=1 td=582n
let edge_ns = 1e9*(ph1_rise+ph1_fall+abs(ph1_rise-ph1_fall))/2

* 10 to 90% edges of the delayed inputs of the NOR gates, both directions
meas tran hold1_rise  trig v(xclk.hold1) val=$&low rise=1 td=499n targ v(xclk.hold1) val=$&high rise=1 td=499n
meas tran hold1_fall  trig v(xclk.hold1) val=$&high fall=1 td=499n targ v(xclk.hold1) val=$&low fall=1 td=499n
meas tran hold2_rise  trig v(xclk.hold2) val=$&low rise=1 td=499n targ v(xclk.hold2) val=$&high rise=1 td=499n
meas tran hold2_fall  trig v(xclk.hold2) val=$&high fall=1 td=499n targ v(xclk.hold2) val=$&low fall=1 td=499n
meas tran held1_rise  trig v(xclk.late1_held) val=$&low rise=1 td=499n targ v(xclk.late1_held) val=$&high rise=1 td=499n
meas tran held1_fall  trig v(xclk.late1_held) val=$&high fall=1 td=499n targ v(xclk.late1_held) val=$&low fall=1 td=499n
meas tran held2_rise  trig v(xclk.late2_held) val=$&low rise=1 td=499n targ v(xclk.late2_held) val=$&high rise=1 td=499n
meas tran held2_fall  trig v(xclk.late2_held) val=$&high fall=1 td=499n targ v(xclk.late2_held) val=$&low fall=1 td=499n
compose nor_edges values $&hold1_rise $&hold1_fall $&hold2_rise $&hold2_fall $&held1_rise $&held1_fall $&held2_rise $&held2_fall
let nor_edge_ns = 1e9*vecmax(nor_edges)

* CKC rises after PH1E falls and falls after PH1E rises
let ckc_rise_ns = 1e9*(b_ckc-b_ph1e)
let ckc_fall_ns = 1e9*(a_ckc-a_ph1e)

* break-before-make with the real PH2 timing, as in the comparator bench
let drive_p = v(refp)-v(rppb)
let drive_n = v(rnp)-v(refn)
let side_p = (drive_p+drive_n-abs(drive_p-drive_n))/2
let drive_p = v(refp)-v(rpnb)
let drive_n = v(rnn)-v(refn)
let side_n = (drive_p+drive_n-abs(drive_p-drive_n))/2
let dac_overlap_v = vecmax((side_p+side_n+abs(side_p-side_n))/2)

* mean supply currents over two whole periods
meas tran clock_avg avg i(vdd)    from=333.33n to=666.67n
meas tran dac_avg   avg i(vdddac) from=333.33n to=666.67n
meas tran cmp_avg   avg i(vddcmp) from=333.33n to=666.67n
let clockgen_ua = -1e6*clock_avg
let dacdrv_ua = -1e6*dac_avg
let comparator_ua = -1e6*cmp_avg
let supply_ua = clockgen_ua+dacdrv_ua

* BS changes after the falling edge of CLK and is captured on the next rising edge
meas tran clk_fall when v(clk)=$&half fall=1 td=582n
meas tran clk_rise when v(clk)=$&half rise=1 td=600n
meas tran bs_edge  when v(bs)=$&half cross=1 td=505n
let bs_delay_ns = 1e9*(bs_edge-clk_fall)
let bs_margin_ns = 1e9*(clk_rise-bs_edge)

* lowest and highest voltage of any generator node over the whole run
* A node that can't be read leaves the count short, and the figures are then
* removed so that the rows fail.
let clock_node_min_v = vecmin(v(ph1))
let clock_node_max_v = vecmax(v(ph1))
let nodes_read = 1
let nodes_listed = $#clock_nodes+9
foreach node $clock_nodes
  unlet node_v
  let node_v = v(xclk.$node)
  let nodes_read = nodes_read+length(node_v)/length(node_v)
  if vecmin(node_v) < clock_node_min_v
    let clock_node_min_v = vecmin(node_v)
  end
  if vecmax(node_v) > clock_node_max_v
    let clock_node_max_v = vecmax(node_v)
  end
end
foreach node ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb ckc
  unlet node_v
  let node_v = v($node)
  let nodes_read = nodes_read+length(node_v)/length(node_v)
  if vecmin(node_v) < clock_node_min_v
    let clock_node_min_v = vecmin(node_v)
  end
  if vecmax(node_v) > clock_node_max_v
    let clock_node_max_v = vecmax(node_v)
  end
end
let clock_node_over_vdd_v = clock_node_max_v-vecmax(v(vdd))
if nodes_read <> nodes_listed
  echo "error: $&nodes_read of $&nodes_listed clock generator nodes read"
  unlet clock_node_min_v clock_node_max_v clock_node_over_vdd_v
end

print bs_delay_ns bs_margin_ns
print nonoverlap_ns nonoverlap_max_ns early_late_ns early_late_max_ns skew_ns
print edge_ns nor_edge_ns ckc_rise_ns ckc_fall_ns dac_overlap_v
print supply_ua clockgen_ua dacdrv_ua comparator_ua
print clock_node_min_v clock_node_max_v clock_node_over_vdd_v
.endc

.end
