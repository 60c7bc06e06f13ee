${title}
* ============================================================================
* model_step_deck.sp  large-step response of both OTAs
* ============================================================================
* A plain deck that fenland/blocks.py fills from the network of the slew
* bench, with its step replaced by the largest one of the first integrator:
* the left plates of Cs1 move from an input at minus half scale to the
* references. The same step reaches the left plates of Cs2.

.include ${header}
.include ${netlist}
${circuit}

.control
set num_threads=1
save o1p o1n o2p o2n
tran 0.1n ${stop}
wrdata ${data} v(o1p) - v(o1n) v(o2p) - v(o2n)
.endc
.end
