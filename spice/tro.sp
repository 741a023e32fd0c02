* tro: triple-ring oscillator of SUCIL: three 4-stage rings (ring4) coupled by capacitors at
* their common-source nodes; 24 phases (level above ring4; .include'd, it includes ring4 itself).
* After "A 0.8~1.3 GHz Multi-phase Injection-locked PLL Using Capacitive Coupled Multi-ring
* Oscillator with Reference Spur Suppression" (Wang and Dai), section III.B: the cs nodes carry the
* second harmonic, and coupling equal stages of rings 0-1, 1-2, 2-0 places the rings' second
* harmonics at 0, 120, 240 degrees, i.e. the rings' outputs 60 degrees apart.
* Ports (fixed; in this order):
*   ph0 .. ph23   the 24 phases, in phase order: port k leads port k+1 by 15 degrees (T/24)
*   vctrl vbn     load control (fine tuning; frequency rises as vctrl falls) and tail bias (repbias)
*   b0 .. b3      band code, b0 = LSB, full CMOS; code 0 fastest, 15 slowest
*   gb            main ring (ring 0) stage-1 injection gate, active low (pulse_b)
*   kick1 kick2   start-up kicks into auxiliary rings 1 and 2 (active high: each pulls stage 1's
*                 outp of its ring, o1p, towards vss; held, it stops that ring; released, the ring
*                 restarts and the coupling pulls it into the nearest mode)
*   vdd vss
* Phase map (ring r, stage s = 1..4, polarity; lag after ph0 in degrees):
*   ring r stage s outp is ph(4r + 3(s-1)) mod 24, its outn the port 12 further on:
*   ph0  r0 s1 p   0 | ph6  r0 s3 p  90 | ph12 r0 s1 n 180 | ph18 r0 s3 n 270
*   ph1  r1 s4 n  15 | ph7  r1 s2 p 105 | ph13 r1 s4 p 195 | ph19 r1 s2 n 285
*   ph2  r2 s3 n  30 | ph8  r2 s1 p 120 | ph14 r2 s3 p 210 | ph20 r2 s1 n 300
*   ph3  r0 s2 p  45 | ph9  r0 s4 p 135 | ph15 r0 s2 n 225 | ph21 r0 s4 n 315
*   ph4  r1 s1 p  60 | ph10 r1 s3 p 150 | ph16 r1 s1 n 240 | ph22 r1 s3 n 330
*   ph5  r2 s4 n  75 | ph11 r2 s2 p 165 | ph17 r2 s4 p 255 | ph23 r2 s2 n 345
*   Main ring = ring 0. Its stage-1 outputs, the injected node that the sampler watches, are
*   ph0 (outp) and ph12 (outn). The kicks pull ph4 (kick1, ring 1's o1p) and ph8 (kick2).
* Internal nets (as v(X.name) from a bench, X the tro instance): cs nodes c<r>_<s>
*   (ring r = 0..2, stage s = 1..4), e.g. v(xtro.c0_1); ring instances xr0 xr1 xr2, whose
*   dcells are x1..x4 (e.g. the tail stack node v(xtro.xr1.x2.tl)).
* Starting in the right order (.ic recipe; with it every scratch run of doc/osc-design.md and
*   benches/inj.sp start with all 24 ports in order at tt, ss and ff): give each phase port its
*   value on the running waveform at the instant ph0 crosses upward:
*     .ic v(PH_k) = {m - a*sin(k*3.14159265/12)}  for k = 0..23,  m = (vdd+vctrl)/2,
*     a = 0.4*(vdd-vctrl)   (ngspice knows no pi in parameter expressions)
*   with PH_k the bench's net on port k, and run .tran without uic, so the operating point
*   settles everything else; give vbn no .ic (doc/notes/osc-ic-vbn.md).
* Mode setting from any state (scratch runs near 3 GHz at tt, ss, ff, doc/osc-design.md): hold
*   kick1 and kick2 high; release kick1 0.2 T after an upward crossing of ph0 - ph12; a few ns
*   later release kick2 0.47 T after such a crossing. The releases must be timed from a ring
*   phase; a wrong map (aux ring inverted, aux rings swapped, all in phase) is otherwise stable.
* Wire loads: tro loads its 12 local nets (the cs nodes) with cwire; the phase ports get theirs at
*   the level that wires them (sucil_ana, or the bench).
* Budget: 3 rings, 2.4 mW at tt, 3.0 GHz (architecture). Measured figures: doc/osc-design.md.
.include spice/ring4.sp
.subckt tro ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23 vctrl vbn b0 b1 b2 b3 gb kick1 kick2 vdd vss
* ---- the three rings: ring 0 main (live gb, no kick), rings 1 and 2 auxiliary (gb off, kick live) ----
Xr0 ph0 ph12 ph3 ph15 ph6 ph18 ph9 ph21 c0_1 c0_2 c0_3 c0_4 vctrl vbn b0 b1 b2 b3 gb vss vdd vss ring4
Xr1 ph4 ph16 ph7 ph19 ph10 ph22 ph13 ph1 c1_1 c1_2 c1_3 c1_4 vctrl vbn b0 b1 b2 b3 vdd kick1 vdd vss ring4
Xr2 ph8 ph20 ph11 ph23 ph14 ph2 ph17 ph5 c2_1 c2_2 c2_3 c2_4 vctrl vbn b0 b1 b2 b3 vdd kick2 vdd vss ring4
* ---- coupling capacitors between equal stages' cs nodes of rings 0-1, 1-2, 2-0 ----
Cc01_1 c0_1 c1_1 {20e-15*cscale}  $ 20 fF (first cut): the rings hold 60 degrees apart in every run; strength vs mismatch spacing still to run
Cc12_1 c1_1 c2_1 {20e-15*cscale}
Cc20_1 c2_1 c0_1 {20e-15*cscale}
Cc01_2 c0_2 c1_2 {20e-15*cscale}
Cc12_2 c1_2 c2_2 {20e-15*cscale}
Cc20_2 c2_2 c0_2 {20e-15*cscale}
Cc01_3 c0_3 c1_3 {20e-15*cscale}
Cc12_3 c1_3 c2_3 {20e-15*cscale}
Cc20_3 c2_3 c0_3 {20e-15*cscale}
Cc01_4 c0_4 c1_4 {20e-15*cscale}
Cc12_4 c1_4 c2_4 {20e-15*cscale}
Cc20_4 c2_4 c0_4 {20e-15*cscale}
* ---- wire loads of tro's local nets (the cs nodes it joins through Cc) ----
Cw0_1 c0_1 vss {cwire}
Cw0_2 c0_2 vss {cwire}
Cw0_3 c0_3 vss {cwire}
Cw0_4 c0_4 vss {cwire}
Cw1_1 c1_1 vss {cwire}
Cw1_2 c1_2 vss {cwire}
Cw1_3 c1_3 vss {cwire}
Cw1_4 c1_4 vss {cwire}
Cw2_1 c2_1 vss {cwire}
Cw2_2 c2_2 vss {cwire}
Cw2_3 c2_3 vss {cwire}
Cw2_4 c2_4 vss {cwire}
.ends tro
