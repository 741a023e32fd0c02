# pump: the limiter's whole pulse on a trip was 186 ps at ss against 150 ps

Seen: benches/pfd.sp (first limiter: RC 20k x 3.5 fF, tripn into the reset NAND4): the whole UP
pulse on a missing fb edge was 144 / 186 / 110 ps at tt / ss / ff (DN side 147 / 191 / 113 ps),
against the architecture's 150 ps (in lock the limiter cuts the pump within 150 ps of a missing
edge). The detection (up rising to tripn falling) was 129 ps at ss, inside; the limiter's own
delay, tripn falling to up falling, was 56 ps.

Cause: the own delay ran through the reset path: tripn raised rst through the NAND4, rst cleared
the flop through the slave's NOR, and the flop's output reached up through two inverters: four
gates, slowest at ss. The detection alone was sized for the wire load and left no room for them.

Fix: tripn ends UP and DN directly: the first gate of each output driver is a NAND of the flop's
output and tripn (it was an inverter), so a trip reaches up in two gates; the reset path still
clears the flops and the latch still holds them. With the own delay down to 17 / 22 / 12 ps the RC
could shrink to 20k x 2.7 fF. Scratch runs (not committed; the PFD with a pump on each output, lim_en
high), whole DN pulse on a trip: 2.9 fF 144.6 ps at ss; 2.7 fF 139.7 ps at ss, 83.0 ps at ff.
Two inverters in the reset delay instead of four would have shortened the normal pulse by 13 ps
at ss and widened the margin of the detection over it, but the charge slope near zero error fell
to 0.95 of the slope over +-10 ps at ff, so the four inverters stay. benches/pfd.sp now prints
the whole pulse of both sides (lim_trip_max_ps), the margin of the detection over the normal pulse
(lim_margin_ps) and the trip port's timing; doc/loop-design.md has the figures at each corner.
