${title}
* ============================================================================
* model_ota_deck.sp  OTA gain, offset, swing and input capacitance
* ============================================================================
* A plain deck that fenland/blocks.py fills from the network of a loop bench
* (its circuit part, with the loop break driven and a swing source added to
* the DC loops). The operating point and the sweeps keep the DC loops of the
* loop bench closed; the AC run holds the outputs and CMFB node at AC ground.

.include ${header}
.include ${netlist}
${circuit}

* differential shift of the DC loops, for the swing sweep
vswing swing  0      dc 0

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------------
op
let vout_p = v(outp)
let vout_n = v(outn)
let vcm_set = v(vcm)
let vod = v(outp) - v(outn)
let vid = v(gp) - v(gn)
print vout_p vout_n vcm_set vod vid

* ----------------------------------------------------------------------------
* Input capacitances at 1 MHz, outputs and CMFB node held
* ----------------------------------------------------------------------------
* vtp and vtn drive the loop break in antiphase. The OTA side of each break
* is its gate, the network side its virtual ground.
alter rop = 1m
alter ron = 1m
alter rcf = 1m
ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6
let c_gate_p = imag(-i(vtp) / v(gp)) / omega
let c_gate_n = imag(-i(vtn) / v(gn)) / omega
let c_node_p = imag(i(vtp) / v(np)) / omega
let c_node_n = imag(i(vtn) / v(nn)) / omega
let held = mag(v(outp) - v(outn)) / mag(v(gp) - v(gn))
print c_gate_p c_gate_n c_node_p c_node_n held
alter rop = 1
alter ron = 1
alter rcf = 1

* ----------------------------------------------------------------------------
* Swing, outward from the operating point
* ----------------------------------------------------------------------------
dc vswing 0 ${sweep} ${increment}
wrdata ${rising} v(outp) - v(outn) v(gp) - v(gn)
dc vswing 0 -${sweep} -${increment}
wrdata ${falling} v(outp) - v(outn) v(gp) - v(gn)
.endc
.end
