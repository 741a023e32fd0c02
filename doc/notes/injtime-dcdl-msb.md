# injtime: the DCDL's MSB step was 1.7x the others

Seen: benches/dcdl.sp at tt, first sizing (3-fin unit load, every code buffer 1 to 8 fins
without scaling): steps 1.44 to 1.58 ps, but 2.59 ps from code 15 to 16 (and 1.81 ps at 7 to
8), so dcdl_step_max_ps = 2.59.

Cause: a load device that is off still couples nb to its code net through overlap capacitance.
The code net's driver impedance times that load was larger for the MSB (48 fins on an 8-fin
PMOS / 1-fin NMOS buffer) than for the LSB, so the "off" capacitance that the edge saw differed
per bit and the weights were not binary.

Fix: every bit's second code buffer scaled with its load (1, 2, 4, 8, 16 fins for 1, 2, 4, 8,
16 LSB), so driver impedance times load is the same for every bit. Same run after the fix:
steps 1.45 to 1.52 ps (tt, 3-fin unit); then the unit went to 2 fins to meet the ss step.
