# osc: the replica let the stage's low level sit 14 to 32 mV under vctrl at 125 C

Seen: `signoff sim signoff/sucil.toml osc --corner ss --out build/osc_ss_C` (schematic, the loads
with the fixed share, tails of 2 x 64 fins, repbias master of 4 fins): the window at ss, 125 C
came out 0.355 to 0.445 V (f_high 2.304 GHz against 3.0), at -40 C 0.18 to 0.45 V. The bench's DC
sweep showed the stage's low level 3 mV above vctrl at 0.20 V, then 14 mV under it from 0.24 to
0.34 V, within 10 mV again from 0.355 V; the window is the longest stretch within 10 mV.
A scratch DC sweep at ss, 125 C, vctrl 0.28 V: the replica's own output at 0.262 V, 18 mV under
vctrl, so the amplifier, not the stage against its replica, held the error. At 0.735 V and
125 C it reached 32 mV (ss) and 25 mV (ff).

Cause: with the tails doubled and the master left at 4 fins (a tail's current / 16), the master
needs half the current, so Np2's gate y sits higher than the first stage's mirror node x; at
125 C (lower thresholds) the gap grows, and the first stage's gain, low there, turns it into an
input offset of 10 to 30 mV. An earlier scratch choice of the master at 4 fins had looked right
because the comparison then took the first point within 10 mV as the window's end and missed
the error in the middle.

Fix: master 8 fins (a tail / 8), mirror Na3/Na4 2 fins, Np2 6 fins: y sits near x over the
window. Scratch DC sweeps at 8 conditions (ss, tt, ff at 125 C and 0.665 to 0.735 V; tt 25 C;
-40 C at ss, tt, ff): error within 6 mV from 0.24 V up, the 10 mV end at 0.17 to 0.22 V. Loop gain
(scratch AC, 18 points): phase margin 73 to 109 degrees. The osc bench at ss then gave the window
0.21 to 0.45 V and f_high 3.293 GHz (run osc_ss_D).
