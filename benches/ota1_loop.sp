ota1_loop: differential loop gain of ota1 in a fixed integrating-phase network
* ============================================================================
* ota1_loop.sp  ota1 PH2 loop gain in a fixed capacitor network
* ============================================================================
.include cells/bias.sp

* ----------------------------------------------------------------------------
* Capacitors, as in the first integrator
* ----------------------------------------------------------------------------
.param cs1_w = 36.46u  cs1_l = 36.46u
.param cf1_w = 51.59u  cf1_l = 51.59u

* ----------------------------------------------------------------------------
* Supplies, bias and phases
* ----------------------------------------------------------------------------
vdd    vdd    0      {vdd}
ibias  vdd    ibias  10u
ribias vdd    ibias  10meg
vcm    vcm    0      0.54
vref   ref    0      0.54

* integrating phase held static
vph1   ph1    0      0
vph1b  ph1b   0      {vdd}
vph2   ph2    0      {vdd}
vph2b  ph2b   0      0

xbias  vdd 0 ibias vbp1 vbp2 vcmi bias
xota   vdd 0 vbp1 vcm gp gn outp outn ph1 ph1b ph2 ph2b cmfb ota1

* ----------------------------------------------------------------------------
* Loop breaks at the OTA gates
* ----------------------------------------------------------------------------
vtp    gp     np     dc 0 ac 0
vtn    gn     nn     dc 0 ac 0
itp    0      gp     dc 0 ac 0
itn    0      gn     dc 0 ac 0

* DC paths, open above a few hertz. The CMFB node is held where the
* switched-capacitor CMFB settles (VBC plus the output common-mode error).
lgp    np     vcmi   1e12
lgn    nn     vcmi   1e12
bcm    cmref  0      v = v(xota.vbc) + 0.5 * (v(outp) + v(outn)) - v(vcm)
lcm    cmfb   cmref  1e12

* ----------------------------------------------------------------------------
* Feedback network, top plates on the virtual grounds
* ----------------------------------------------------------------------------
xcsp   np     ref    cap_cmim w={cs1_w} l={cs1_l}
xcsn   nn     ref    cap_cmim w={cs1_w} l={cs1_l}
xcfp   np     outn   cap_cmim w={cf1_w} l={cf1_l}
xcfn   nn     outp   cap_cmim w={cf1_w} l={cf1_l}

.control
set num_threads=1

* Each AC run starts from an op held to the 20 mV output window, so a
* figure read at the wrong operating point voids the run. The window is the
* condition to go on, so that a missing or NaN solution fails it.
set valid = 1
foreach run 1 2
  if $valid
    if $run = 1
      alter vtp acmag = 0.5
      alter vtn acmag = -0.5
    else
      alter vtp acmag = 0
      alter vtn acmag = 0
      alter itp acmag = 0.5
      alter itn acmag = -0.5
    end
    setplot const
    op
    if abs(v(outp) - v(vcm)) <= 0.02 & abs(v(outn) - v(vcm)) <= 0.02
      let vin_cm = 0.5 * (v(gp) + v(gn))
      let vout_cm = 0.5 * (v(outp) + v(outn))
      let vcmfb = v(cmfb)
      print vin_cm vout_cm vcmfb
      ac dec 40 10 2g
      set acplot{$run} = $curplot
    else
      echo "Error: an output of ota1 sits more than 20 mV from VCM before AC run $run"
      set valid = 0
    end
  end
end

if $valid

* Middlebrook double injection: T = (Tv Ti - 1) / (Tv + Ti + 2)
  let tv = -({$acplot1}.v(np) - {$acplot1}.v(nn)) / ({$acplot1}.v(gp) - {$acplot1}.v(gn))
  let inet = {$acplot2}.i(vtp) - {$acplot2}.i(vtn)
  let ti = inet / (1 - inet)
  let t = (tv * ti - 1) / (tv + ti + 2)
  let tdb = db(t)
  let tph = 180 / pi * cph(t)
  let freq = {$acplot1}.frequency
  settype frequency freq
  meas ac loop_db find tdb at=1e3
  meas ac fu when tdb=0 fall=last
  meas ac phu find tph at=fu
  let pm_deg = 180 + phu
  print loop_db fu pm_deg
end
.endc
.end
