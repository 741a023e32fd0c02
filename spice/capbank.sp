* capbank: 4-bit band capacitor bank at one ring output (one at each of the 24 outputs)
* Ports (architecture order): out b0 b1 b2 b3 vss
*   out        the ring output it loads (swings vdd down to vctrl)
*   b0 .. b3   band code, b0 = LSB, full CMOS (0 / vdd); a 1 switches its capacitor to vss,
*              so the ring slows as the code rises (code 0 fastest, code 15 slowest)
* Cfix is the band's fixed load; Cu x {1,2,4,8} are the switched units. Sizes come from the
* frequency spread measured on the ring (doc/osc-design.md, "Load and band plan"): band 0 at the
* window's low end must pass 3.0 GHz at the slowest condition (ss, 0.665 V, 125 C, C +10 %) and
* band 15 at the window's high end must stay under 2.0 GHz at the fastest (ff, 0.735 V, 125 C,
* C -10 %), each by about 13 % before the doubled wire load; Cu is then as small as that allows,
* so the band step (7.4 % at code 0, ss) stays a small part of the fine range (second review,
* case 4: the band found at start-up must hold over temperature and supply).
* Switches: nmos_lvt, 3 fins per unit, so every branch has R_on x C of a few ps, under a tenth of
* the 42 ps stage delay at 3.0 GHz; the off switch's drain capacitance (in series) is the band
* floor's parasitic and is counted in the measured figures.
* Keepers: an off unit's node floats between Cu and the off switch; it swings below vss on each
* cycle, where the switch conducts backwards, which alone pumps its mean up over microseconds
* (doc/notes/osc-capbank-offnode.md). A linear resistor to vss per unit conducts both ways and
* fixes the mean within ~2 ns; its value keeps its loss small against the unit's reactance.
.subckt capbank out b0 b1 b2 b3 vss
Cfix out vss {25.5e-15*cscale}   $ fixed load: with the node's own ~7 fF (cell, injsw, off branches) it places band 0 (3.31 GHz at ss 125 C, window's low end)
C0 out n0 {2.6e-15*cscale}       $ unit Cu = 2.6 fF: code 15 runs 2.26x slower than code 0 (tt), the ff/ss spread x 1.5 / fine range, plus margin
C1 out n1 {5.2e-15*cscale}       $ 2 Cu
C2 out n2 {10.4e-15*cscale}      $ 4 Cu
C3 out n3 {20.8e-15*cscale}      $ 8 Cu
Ns0 n0 b0 vss vss nmos_lvt l=20n nfin=3   $ 3 fins per unit: R_on x Cu of a few ps (estimate), well under the stage delay
Ns1 n1 b1 vss vss nmos_lvt l=20n nfin=6   $ 2 units
Ns2 n2 b2 vss vss nmos_lvt l=20n nfin=12  $ 4 units
Ns3 n3 b3 vss vss nmos_lvt l=20n nfin=24  $ 8 units
Cw0 n0 vss {cwire}                        $ wire load of each local switch node
Cw1 n1 vss {cwire}
Cw2 n2 vss {cwire}
Cw3 n3 vss {cwire}
Rk0 n0 vss {615e3*rscale}                $ keeper: holds an off unit's node mean near 0 V (settles in ~2 ns);
Rk1 n1 vss {308e3*rscale}                $   R x Cu = 1.6 ns, omega R Cu ~30 at 3 GHz, so it adds little loss
Rk2 n2 vss {154e3*rscale}                $   R halves as the unit doubles (same R x C, and the switch's
Rk3 n3 vss {77e3*rscale}                  $   reverse leakage it must beat doubles too)
.ends capbank
