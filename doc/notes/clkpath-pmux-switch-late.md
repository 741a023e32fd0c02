# clkpath: the mux's select moved late in the safe window

Seen: first pmux (rank B as ten flip-flops clocked through two inverters from mxb), scratch run
at tt, 3.0 GHz, move 0 -> 1: the enables moved 76 to 100 ps after phase 0 fell, 70 to 80 ps
before its next rise. At ss the delays grow by about 1.4, which would leave about 10 ps before
the new phase's rise (the window ends half a period minus one step, 152 ps, after the fall).

Cause: the switching instant is the delay from the old phase's falling edge through both mux
stages, mx, mxb, two clock-buffer inverters and the slave stage; four inverters of it were
clock buffering.

Fix: rank B is ten latches, transparent while mx is low, opened by one inverter from mx (bck,
4 fins) (spice/pmux.sp); rank A changes while mx is high, so the new enables pass as soon as mx
falls. Same run: the enables moved 59 to 79 ps after the fall, 90 to 110 ps before the next
rise. benches/pmux.sp measures every move through the divider's periods at each corner.
