* injsw: injection switch and start-up kick device at one ring stage's outputs
* Ports (architecture order): outp outn gb kick vdd vss
*   outp outn  the stage's differential outputs (swing vdd down to vctrl, crossing near 0.5 V)
*   gb         injection gate, active low, full CMOS: low shorts outp to outn (the injection
*              pulse, about a quarter output period wide); the crossing is near 0.5 V, so a
*              PMOS with its gate at 0 V sees |Vgs| near 0.5 V (an NMOS at vdd would see only
*              ~0.2 V, near threshold: design review R2)
*   kick       start-up kick, active high, full CMOS: pulls outp towards vss; held, it stops the
*              ring, and its release restarts the ring at a chosen instant (mode set, R1)
* Live only at the main ring's stage 1 (gb) and at stage 1 of each auxiliary ring (kick); every
* other stage carries the same cell with gb at vdd and kick at vss, so all 24 outputs see the
* same load (the dummies of the architecture).
* Kdum matches Nk's drain load on outn, so the cell loads outp and outn alike.
.subckt injsw outp outn gb kick vdd vss
Np outp gb outn vdd pmos_lvt l=20n nfin=24 $ injection PMOS, 24 fins: beta ~0.3 at tt, 3.0 GHz (4 fins gave 0.06, 16 gave 0.23: doc/osc-design.md)
Nk outp kick vss vss nmos_lvt l=20n nfin=8 $ kick, 8 fins: out-pulls the 0.2 to 0.45 mA load so a held kick stops the ring
Nkd outn vss vss vss nmos_lvt l=20n nfin=8 $ dummy of Nk on outn (gate off): equal loads on outp and outn
.ends injsw
