* injsw: injection switch and start-up kick devices at one ring stage's outputs
* Ports (architecture order): outp outn gb kick vdd vss
*   outp outn  the stage's differential outputs (swing vdd down to vctrl, crossing near 0.5 V)
*   gb         injection gate, active low, full CMOS: low shorts outp to outn (the injection
*              pulse, about a quarter output period wide); the crossing is near 0.5 V, so a
*              PMOS with its gate at 0 V sees |Vgs| near 0.5 V (an NMOS at vdd would see only
*              ~0.2 V, near threshold: design review R2)
*   kick       start-up kick, active high, full CMOS (from kicksync): held, it clamps the
*              stage's output negative, outp towards vss (Nk) and outn towards vdd (Nkp), which
*              stops the ring with every stage switched fully one way; released, the ring
*              restarts from that state, one stage transition later (mode set, design review R1)
* Live only at the main ring's stage 1 (gb) and at stage 1 of each auxiliary ring (kick); every
* other stage carries the same cell with gb at vdd and kick at vss, so all 24 outputs see the
* same load (the dummies of the architecture).
* Why both sides: a kick on outp alone (the first cut, Nk only) left stage 1 part-way (its outn
*   also low, pulled by the pair), so the held state, and with it the release instant that sets
*   the right port map, moved with the corner: the window for kick2 sat 0.1 of a period later at
*   ff than at tt, while the retimer's own delay is shorter at ff. Clamped on both sides, stages
*   2 to 4 sit at full swing at tt, ss and ff and the windows agree across corners
*   (doc/kick-design.md; doc/notes/kick-held-state.md).
* Kdum devices match the live ones on the other output, so the cell loads outp and outn alike.
.subckt injsw outp outn gb kick vdd vss
Np outp gb outn vdd pmos_lvt l=20n nfin=24 $ injection PMOS, 24 fins: beta ~0.3 at tt, 3.0 GHz (4 fins gave 0.06, 16 gave 0.23: doc/osc-design.md)
Nk outp kick vss vss nmos_lvt l=20n nfin=8 $ kick, outp side, 8 fins: with Nkp, holds stage 1 at about -0.2 to -0.27 V against its pair (tt, ss, ff)
Nkd outn vss vss vss nmos_lvt l=20n nfin=8 $ dummy of Nk on outn (gate off): equal loads on outp and outn
Nkp outn kb vdd vdd pmos_lvt l=20n nfin=8 $ kick, outn side, 8 fins (as Nk): pulls outn up while the kick is held
Nkpd outp vdd vdd vdd pmos_lvt l=20n nfin=8 $ dummy of Nkp on outp (gate off)
Nip kb kick vdd vdd pmos_rvt l=20n nfin=1 $ kb = NOT kick, 1 fin: Nkp's gate; in a dummy cell (kick at vss) kb sits at vdd
Nin kb kick vss vss nmos_rvt l=20n nfin=1 $ 1 fin
Cw1 kb vss {cwire} $ wire load of the local net
.ends injsw
