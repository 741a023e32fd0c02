# loop: the free-running frequency crept for microseconds after every start

Seen: scratch free runs of spice/tro.sp with repbias (tt, band 3, vctrl 0.34 V, trap at
1.667 ps, started by tro.sp's .ic recipe). The period kept growing long after the start:
328.296 ps at 10 ns, 328.336 at 20 ns, 328.371 at 99 ns, still moving at the end; measured
over 6 to 18 ns the frequency was about 2e-4 above its value at 100 ns. The loop bench solves
vctrl to 1e-4 (R3), so an operating point taken from a short free run would have been wrong by
more than its tolerance.

Cause: in capbank, each unit that the band code leaves off hangs on its capacitor with an off
NMOS to vss. The operating point puts that node near 0 V; in the transient it swings with the
ring output through the capacitor, goes below vss on every cycle, where the off switch conducts
backwards, and so its mean climbs (0 V, 0.016 V at 10 ns, 0.061 V at 99 ns) over microseconds,
moving the load that the unit presents.

Fix (bench): scripts/sucil.py starts each off unit's node on its settled path (.ic: mean
FLOAT_V = 0.08 V, plus its output's start value through the capacitor). With it the period is
flat to 2e-6 from 9 ns to 39 ns (330.3770 to 330.3785 ps, same scratch deck). The nodes are
internal to capbank (n0..n3 under tro > ring4 > Xb<stage><p|n>): the recipe follows their
names. Open: the IP itself takes microseconds after power-up or a band
change to settle this node, which the band search (counts over 32 reference cycles) and the
model should know; a defined level for an off unit's node is a choice for the capbank's owner.
