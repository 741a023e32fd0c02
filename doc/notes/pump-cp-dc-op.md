# pump: the charge-pump bench's operating point failed at ff, -40 C

Seen: benches/cp.sp as a DC sweep of vout (five pumps side by side, vbn from a diode stack fed
by a current) ran at tt and ss, but at ff (0.735 V, -40 C) ngspice stopped with "Transient op
failed, timestep too small"; the log showed NaN on every node after gmin stepping. Only the pump
with up, dn and en all low was needed to make it fail; removing any one of several devices
(the UP switch, either dump device, one NAND device) or changing one switch's fin count made
it converge again, so no single device was at fault. `.option klu` or `gminfactor=3` rescued the
one-pump deck but not the five-pump deck. The first PFD bench (kit flops, operating point)
failed the same way at tt after three minutes.

Cause: the DC solution of these decks with the OSDI BSIM-CMG models is fragile (Sparse 1.3
pivoting in gmin stepping); a transient from the same circuit settles to a normal state.

Fix: both block benches start from a supply ramp with `uic` (vdd and the bias current ramp from
0 in 0.3 to 1 ns, rst_n held low until 0.5 ns); the pump bench steps vout by PWL (0.25 V to
0.45 V in 3 ns steps) and averages each current over the last 1 ns of its step instead of a DC
sweep. A deck that wires these blocks (the loop) should start the same way or set the nodes by
.ic.
