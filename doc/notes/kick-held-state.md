# kick: a kick on outp alone held the ring in a state that moved with the corner

Seen (scratch transients of tro, repbias and 24 phase buffers, kicks released by PWL sources at
set fractions p of the main ring's period after an upward crossing of ph0 - ph12, transistors;
windows of p for kick2, with ring 1 already released, that end in the right map):
tt 0.27 to 0.53, ss 0.32 to 0.58, ff 0.37 to 0.63 of a period (near 3.0 GHz). The retimer's own
delay (phase buffer plus flip-flops) is a larger share of the period at ss and a smaller one at
ff, so its release moved the other way: at ff it fell at 0.32, outside the window (the first
retimer, spice/kicksync.sp as committed first, tt 0.40, ss 0.50).

Cause: the first kick device (injsw's Nk, 8 fins, outp to vss) only drags stage 1's outp to just
under vctrl; outn sits there too (pulled by the pair), so stage 1's held difference was -0.06 V
at tt, -0.03 V at ss and -0.02 V at ff, and stage 2 was barely switched. How far the ring is
from its restart point, and so the release instant that puts it in the right map, then depends
on how the kick device compares with the ring's own devices at that corner.

Fix: the kick clamps both sides (spice/injsw.sp): Nk pulls outp down and Nkp (PMOS, gate
NOT kick) pulls outn up, each 8 fins, with matching dummies on the other output. Held, stage 1
sits at -0.20 to -0.27 V and stages 2 to 4 at full swing at tt, ss and ff, the ring restarts one
stage transition after the release, and the kick2 windows at the osc bench's start points
agree across corners: p = 0.05..0.10 to 0.35 at tt, ss and ff (doc/kick-design.md, runs W).
A stronger one-sided kick (16 and 32 fins) did not make the held state agree across corners.
