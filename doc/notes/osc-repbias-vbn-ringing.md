# osc: vbn rang at ~0.3 GHz with the first replica amplifier

Seen: first TRO run at tt (vctrl 0.34 V, code 6, scratch transient, 8 ns): vbn swung between
0.40 and 0.51 V without decaying, and the ring period moved between 292 and 396 ps with it
(schematic).

Cause: the first repbias had a two-stage amplifier whose second stage (NMOS common source with a
PMOS current-source load) drove vbn directly, compensated by 20 fF Miller and 300 fF on vbn.
vbn was then a high-impedance node carrying the gates of all 12 tails: its pole, gm2/C near
0.1 GHz, sat far below the crossover that the Miller capacitor set (about 1.8 GHz by hand), so
the replica loop had no phase margin.

Fix: the second stage is now a PMOS current source (Np2) into a diode-connected 2-stack master
(Nd1/Nd2) that the tails mirror, so vbn is a low-impedance node; the dominant pole is the first
stage's output y, with 500 fF to vdd. Loop gain, broken at Np2's gate (scratch AC run, 12 static
dcells on vbn, with Np2 of 8 fins: doc/notes/osc-repbias-master-drive.md): crossover 14 to
124 MHz and phase margin 84 to 102 degrees at the vctrl points run at tt, ss and ff
(doc/osc-design.md).
