model_caps: cap_cmim capacitance of the loop filter at the corner
* ============================================================================
* model_caps_deck.sp  cap_cmim probes at the corner
* ============================================================================
* A plain deck that fenland/blocks.py fills with one probe for each capacitor
* of the parents, sized as the netlist draws it. Each capacitance is read at
* 1 MHz from the probe current.

.include ${header}
${probes}

.control
set num_threads=1
ac lin 1 1meg 1meg
${measures}
.endc
.end
