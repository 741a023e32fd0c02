* ring4: one 4-stage differential ring of SUCIL (level above dcell, capbank, injsw; .include'd)
* Ports (fixed; others wire them):
*   o1p o1n o2p o2n o3p o3n o4p o4n  stage outputs; stage k's outputs lag stage k-1's by T/8;
*        stage 1 takes o4n/o4p crossed (the ring's one inversion), so in phase order
*        o1p o2p o3p o4p o1n o2n o3n o4n lag o1p by 0, 45, ... 315 degrees
*   cs1 cs2 cs3 cs4   the stages' common-source nodes (tro couples equal stages of the rings here)
*   vctrl vbn         load control and tail bias (shared by all rings)
*   b0 b1 b2 b3       band code, b0 = LSB, full CMOS, to the 8 capbanks (one at each output)
*   gb                stage 1's injection gate (active low; tie to vdd for a ring with no injection)
*   kick              stage 1's kick (active high, pulls o1p low; tie to vss when unused)
*   vdd vss
* Stages 2 to 4 carry injsw dummies (gb at vdd, kick at vss), so the 8 outputs are loaded alike.
* Wire loads: every signal net of ring4 is one of its ports (outputs and cs nodes), so ring4 has
*   no local net; each port net gets its cwire at the level that wires it (tro for the cs nodes,
*   the level above tro for the phase outputs).
* Budget: 4 stages, 0.8 mW at tt, 3.0 GHz (a third of the rings' 2.4 mW).
.subckt ring4 o1p o1n o2p o2n o3p o3n o4p o4n cs1 cs2 cs3 cs4 vctrl vbn b0 b1 b2 b3 gb kick vdd vss
* ---- the four stages (stage 1 input crossed: odd number of inversions round the ring) ----
X1 o4n o4p o1p o1n cs1 vctrl vbn vdd vss dcell
X2 o1p o1n o2p o2n cs2 vctrl vbn vdd vss dcell
X3 o2p o2n o3p o3n cs3 vctrl vbn vdd vss dcell
X4 o3p o3n o4p o4n cs4 vctrl vbn vdd vss dcell
* ---- band banks, one at each output ----
Xb1p o1p b0 b1 b2 b3 vss capbank
Xb1n o1n b0 b1 b2 b3 vss capbank
Xb2p o2p b0 b1 b2 b3 vss capbank
Xb2n o2n b0 b1 b2 b3 vss capbank
Xb3p o3p b0 b1 b2 b3 vss capbank
Xb3n o3n b0 b1 b2 b3 vss capbank
Xb4p o4p b0 b1 b2 b3 vss capbank
Xb4n o4n b0 b1 b2 b3 vss capbank
* ---- injection switch and kick at stage 1, dummies at stages 2 to 4 ----
Xi1 o1p o1n gb kick vdd vss injsw
Xi2 o2p o2n vdd vss vdd vss injsw
Xi3 o3p o3n vdd vss vdd vss injsw
Xi4 o4p o4n vdd vss vdd vss injsw
.ends ring4
