model_comparator: comparator trip point at the adder's common mode
* ============================================================================
* model_comparator_deck.sp  comparator trip point by bisection
* ============================================================================
* A plain deck that fenland/blocks.py fills (its dollar fields). Each decision
* starts from the reset state and is read from D at the end of the run. The
* inputs sit at VCMI, where the adder resets its comparator-side plates, and
* are driven as in the comparator bench.

.include ${header}
.include ${netlist}
.param vdiff = 0

vdd    vdd       0  {vdd}
ibias  vdd       ibias  10u
ribias vdd       ibias  10meg
xbias  vdd 0 ibias vbp1 vbp2 vcmi bias

* CKC rises once, 0.2 ns edges through 50 Ohm
vckc   ckcs      0  pwl(0 0 1n 0 1.2n {vdd})
rckc   ckcs      ckc  50

* differential input about VCMI, 10 kOhm and the adder's plate capacitance
vinp   inps      vcmi  {vdiff/2}
vinn   inns      vcmi  {-vdiff/2}
rinp   inps      inp   10k
rinn   inns      inn   10k
xcinp  inp       0     cap_cmim w=17.27u l=17.27u
xcinn  inn       0     cap_cmim w=17.27u l=17.27u

xcmp   vdd 0 inp inn ckc d bs comparator
xcbs   bs        0     cap_cmim w=5.72u l=5.72u

* decision load, integrating phase not yet started
rph2   ph2       0     50
xdac   vdd 0 d ph2 rppb rnp rpnb rnn dacdrv

.control
set num_threads=1
save v(d) v(vdd)

* polarity at plus and minus the search span
alterparam vdiff = ${span}
reset
tran 0.02n ${stop}
let d_plus = v(d)[length(v(d)) - 1] / vecmax(v(vdd))
print d_plus
alterparam vdiff = -${span}
reset
tran 0.02n ${stop}
let d_minus = v(d)[length(v(d)) - 1] / vecmax(v(vdd))
print d_minus

* bisection on the trip point, D high above it. The bounds are kept in
* shell variables, because every run opens a plot of its own.
set low = -${span}
set high = ${span}
set unresolved = 0
repeat ${steps}
  let middle = ($$low + $$high) / 2
  set middle = "$$&middle"
  alterparam vdiff = $$middle
  reset
  tran 0.02n ${stop}
  let level = v(d)[length(v(d)) - 1] / vecmax(v(vdd))
  if abs(level - 0.5) < 0.3
    let count = $$unresolved + 1
    set unresolved = "$$&count"
  end
  if level > 0.5
    set high = $$middle
  else
    set low = $$middle
  end
end
let trip = ($$low + $$high) / 2
let resolution = $$high - $$low
let unresolved = $$unresolved
print trip resolution unresolved
.endc
.end
