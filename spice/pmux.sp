* pmux: two-stage 24:1 phase multiplexer with a retimed select register
* Ports: in0 .. in23 s0 s1 s2 s3 s4 clk out vdd vss   (architecture order)
*   in0..in23  buffered phases (phbuf outputs, full CMOS); in(k) leads in(k+1) by one step
*   s4..s0     select code 0..23, binary, full CMOS; must be steady from 150 ps before to
*              50 ps after each rising edge of clk (an estimate, not simulated; the logic
*              changes it half a reference period away from the compared edges); codes 24..31 select a valid phase of
*              group 4 or 5 and are not used
*   clk        the divider's output (spice/div.sp out): the select code is taken at its rising edge
*   out        the selected phase, same polarity, to the divider's in
* Budget: divider + mux 0.6 mW at tt, 3.0 GHz (this mux: 17 uW at tt, benches/pmux.sp).
* Figures (benches/pmux.sp, schematic, 3.0 GHz): code-to-delay spread 0.33 / 0.45 / 0.25 ps
*   at tt / ss / ff, delay 49 / 69 / 36 ps, no divider period wrong over 26 moves.
*
* Topology:
*   Stage 1: six groups of four tristate inverters onto the nodes g0..g5; group k holds the
*     phases 4k..4k+3. Position enables ep0..ep3 are shared by all groups, and the phases are
*     placed serpentine: in group k, phase 4k+p sits at position p for even k and 3-p for odd
*     k, so a move across a group boundary (3->4, 23->0, ...) keeps the position and changes
*     only the group enable.
*   Stage 2: six tristate inverters (enables eg0..eg5) from g0..g5 onto mx; mx -> mxb -> out.
*   Every path from in(k) to out is the same circuit (two tristate inverters, two inverters)
*   with the same loads, so the code-to-delay spread comes only from coupling of the other
*   phases (benches/pmux.sp prints it).
*   Select register, two ranks:
*   A (five flip-flops on clk, the divider output): the code as a 2-bit Gray position and a
*     3-bit Johnson group, so that a move of one position (+1, -1, 23->0, 0->23) changes one
*     bit of A:  ag1 = s1^s2, ag0 = s1^s0;  aj2 = s4 | s3 s2,  aj1 = ~s4 s3 | s4 ~s2,
*     aj0 = ~s4 (s3 | s2).
*   B (ten latches): the one-hot enables decoded from A, transparent while mx (the phase now
*     selected) is low. A changes a divider delay plus a flip-flop delay after a rising edge
*     of mx (about 80 ps at tt, an estimate from the divider's 39 ps), while mx is still high,
*     so the new enables pass when mx falls: one inverter (bck) and the latch after the old
*     phase's falling edge (59 to 79 ps after it at tt, 3.0 GHz, scratch run). The old phase
*     is then low, and the new one is low as well: one step earlier (already fallen) or one
*     step later (fallen 14 to 21 ps after the old), until the next rising edges about half a
*     period later (R7).
*   Flip-flops of rank A: static transmission-gate master-slave cells with clocked keepers,
*   as in div; latches of rank B: the same transmission gate and keeper.
*
* State nets (for .ic), in an instance X, for select code c (group g = c div 4, position
*   p = c mod 4 if g is even, else 3 - (c mod 4)):
*   A: X.ag1 X.ag0 X.aj2 X.aj1 X.aj0 (values from the equations above), complements X.ag1b ..,
*      masters X.mag1 .. (same polarity), master complements X.mag1b ..
*   B: X.ep0..X.ep3 (1 at p), X.eg0..X.eg5 (1 at g), complements X.ep0b .. X.eg5b
*   Clocks for a start with clk low and mx low (uic): X.ack = 0, X.ackb = vdd, X.mx = 0,
*   X.mxb = vdd, X.bck = vdd, X.bckb = 0. With an operating point (no uic) the bits,
*   complements and masters are enough.
.subckt pmux in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 in16 in17 in18 in19 in20 in21 in22 in23 s0 s1 s2 s3 s4 clk out vdd vss
* stage 1: group k = phases 4k..4k+3, serpentine positions
Nt0pi t0p in0 vdd vdd pmos_rvt l=20n nfin=2  $ in0: group 0, position 0; 2 fins: sets the g node's edge, and the phbuf's load (2+2 fins)
Nt0pe g0 ep0b t0p vdd pmos_rvt l=20n nfin=2  $ enable (on while ep0b low)
Nt0ne g0 ep0 t0n vss nmos_rvt l=20n nfin=2   $ enable (on while ep0 high)
Nt0ni t0n in0 vss vss nmos_rvt l=20n nfin=2   $ input device
Nt1pi t1p in1 vdd vdd pmos_rvt l=20n nfin=2  $ in1: group 0, position 1; 2 fins: sets the g node's edge, and the phbuf's load (2+2 fins)
Nt1pe g0 ep1b t1p vdd pmos_rvt l=20n nfin=2  $ enable (on while ep1b low)
Nt1ne g0 ep1 t1n vss nmos_rvt l=20n nfin=2   $ enable (on while ep1 high)
Nt1ni t1n in1 vss vss nmos_rvt l=20n nfin=2   $ input device
Nt2pi t2p in2 vdd vdd pmos_rvt l=20n nfin=2  $ in2: group 0, position 2; 2 fins: sets the g node's edge, and the phbuf's load (2+2 fins)
Nt2pe g0 ep2b t2p vdd pmos_rvt l=20n nfin=2  $ enable (on while ep2b low)
Nt2ne g0 ep2 t2n vss nmos_rvt l=20n nfin=2   $ enable (on while ep2 high)
Nt2ni t2n in2 vss vss nmos_rvt l=20n nfin=2   $ input device
Nt3pi t3p in3 vdd vdd pmos_rvt l=20n nfin=2  $ in3: group 0, position 3; 2 fins: sets the g node's edge, and the phbuf's load (2+2 fins)
Nt3pe g0 ep3b t3p vdd pmos_rvt l=20n nfin=2  $ enable (on while ep3b low)
Nt3ne g0 ep3 t3n vss nmos_rvt l=20n nfin=2   $ enable (on while ep3 high)
Nt3ni t3n in3 vss vss nmos_rvt l=20n nfin=2   $ input device
Nt4pi t4p in4 vdd vdd pmos_rvt l=20n nfin=2  $ in4: group 1, position 3; 2 fins: sets the g node's edge, and the phbuf's load (2+2 fins)
Nt4pe g1 ep3b t4p vdd pmos_rvt l=20n nfin=2  $ enable (on while ep3b low)
Nt4ne g1 ep3 t4n vss nmos_rvt l=20n nfin=2   $ enable (on while ep3 high)
Nt4ni t4n in4 vss vss nmos_rvt l=20n nfin=2   $ input device
Nt5pi t5p in5 vdd vdd pmos_rvt l=20n nfin=2  $ in5: group 1, position 2; 2 fins: sets the g node's edge, and the phbuf's load (2+2 fins)
Nt5pe g1 ep2b t5p vdd pmos_rvt l=20n nfin=2  $ enable (on while ep2b low)
Nt5ne g1 ep2 t5n vss nmos_rvt l=20n nfin=2   $ enable (on while ep2 high)
Nt5ni t5n in5 vss vss nmos_rvt l=20n nfin=2   $ input device
Nt6pi t6p in6 vdd vdd pmos_rvt l=20n nfin=2  $ in6: group 1, position 1; 2 fins: sets the g node's edge, and the phbuf's load (2+2 fins)
Nt6pe g1 ep1b t6p vdd pmos_rvt l=20n nfin=2  $ enable (on while ep1b low)
Nt6ne g1 ep1 t6n vss nmos_rvt l=20n nfin=2   $ enable (on while ep1 high)
Nt6ni t6n in6 vss vss nmos_rvt l=20n nfin=2   $ input device
Nt7pi t7p in7 vdd vdd pmos_rvt l=20n nfin=2  $ in7: group 1, position 0; 2 fins: sets the g node's edge, and the phbuf's load (2+2 fins)
Nt7pe g1 ep0b t7p vdd pmos_rvt l=20n nfin=2  $ enable (on while ep0b low)
Nt7ne g1 ep0 t7n vss nmos_rvt l=20n nfin=2   $ enable (on while ep0 high)
Nt7ni t7n in7 vss vss nmos_rvt l=20n nfin=2   $ input device
Nt8pi t8p in8 vdd vdd pmos_rvt l=20n nfin=2  $ in8: group 2, position 0; 2 fins: sets the g node's edge, and the phbuf's load (2+2 fins)
Nt8pe g2 ep0b t8p vdd pmos_rvt l=20n nfin=2  $ enable (on while ep0b low)
Nt8ne g2 ep0 t8n vss nmos_rvt l=20n nfin=2   $ enable (on while ep0 high)
Nt8ni t8n in8 vss vss nmos_rvt l=20n nfin=2   $ input device
Nt9pi t9p in9 vdd vdd pmos_rvt l=20n nfin=2  $ in9: group 2, position 1; 2 fins: sets the g node's edge, and the phbuf's load (2+2 fins)
Nt9pe g2 ep1b t9p vdd pmos_rvt l=20n nfin=2  $ enable (on while ep1b low)
Nt9ne g2 ep1 t9n vss nmos_rvt l=20n nfin=2   $ enable (on while ep1 high)
Nt9ni t9n in9 vss vss nmos_rvt l=20n nfin=2   $ input device
Nt10pi t10p in10 vdd vdd pmos_rvt l=20n nfin=2  $ in10: group 2, position 2; 2 fins: sets the g node's edge, and the phbuf's load (2+2 fins)
Nt10pe g2 ep2b t10p vdd pmos_rvt l=20n nfin=2  $ enable (on while ep2b low)
Nt10ne g2 ep2 t10n vss nmos_rvt l=20n nfin=2   $ enable (on while ep2 high)
Nt10ni t10n in10 vss vss nmos_rvt l=20n nfin=2   $ input device
Nt11pi t11p in11 vdd vdd pmos_rvt l=20n nfin=2  $ in11: group 2, position 3; 2 fins: sets the g node's edge, and the phbuf's load (2+2 fins)
Nt11pe g2 ep3b t11p vdd pmos_rvt l=20n nfin=2  $ enable (on while ep3b low)
Nt11ne g2 ep3 t11n vss nmos_rvt l=20n nfin=2   $ enable (on while ep3 high)
Nt11ni t11n in11 vss vss nmos_rvt l=20n nfin=2   $ input device
Nt12pi t12p in12 vdd vdd pmos_rvt l=20n nfin=2  $ in12: group 3, position 3; 2 fins: sets the g node's edge, and the phbuf's load (2+2 fins)
Nt12pe g3 ep3b t12p vdd pmos_rvt l=20n nfin=2  $ enable (on while ep3b low)
Nt12ne g3 ep3 t12n vss nmos_rvt l=20n nfin=2   $ enable (on while ep3 high)
Nt12ni t12n in12 vss vss nmos_rvt l=20n nfin=2   $ input device
Nt13pi t13p in13 vdd vdd pmos_rvt l=20n nfin=2  $ in13: group 3, position 2; 2 fins: sets the g node's edge, and the phbuf's load (2+2 fins)
Nt13pe g3 ep2b t13p vdd pmos_rvt l=20n nfin=2  $ enable (on while ep2b low)
Nt13ne g3 ep2 t13n vss nmos_rvt l=20n nfin=2   $ enable (on while ep2 high)
Nt13ni t13n in13 vss vss nmos_rvt l=20n nfin=2   $ input device
Nt14pi t14p in14 vdd vdd pmos_rvt l=20n nfin=2  $ in14: group 3, position 1; 2 fins: sets the g node's edge, and the phbuf's load (2+2 fins)
Nt14pe g3 ep1b t14p vdd pmos_rvt l=20n nfin=2  $ enable (on while ep1b low)
Nt14ne g3 ep1 t14n vss nmos_rvt l=20n nfin=2   $ enable (on while ep1 high)
Nt14ni t14n in14 vss vss nmos_rvt l=20n nfin=2   $ input device
Nt15pi t15p in15 vdd vdd pmos_rvt l=20n nfin=2  $ in15: group 3, position 0; 2 fins: sets the g node's edge, and the phbuf's load (2+2 fins)
Nt15pe g3 ep0b t15p vdd pmos_rvt l=20n nfin=2  $ enable (on while ep0b low)
Nt15ne g3 ep0 t15n vss nmos_rvt l=20n nfin=2   $ enable (on while ep0 high)
Nt15ni t15n in15 vss vss nmos_rvt l=20n nfin=2   $ input device
Nt16pi t16p in16 vdd vdd pmos_rvt l=20n nfin=2  $ in16: group 4, position 0; 2 fins: sets the g node's edge, and the phbuf's load (2+2 fins)
Nt16pe g4 ep0b t16p vdd pmos_rvt l=20n nfin=2  $ enable (on while ep0b low)
Nt16ne g4 ep0 t16n vss nmos_rvt l=20n nfin=2   $ enable (on while ep0 high)
Nt16ni t16n in16 vss vss nmos_rvt l=20n nfin=2   $ input device
Nt17pi t17p in17 vdd vdd pmos_rvt l=20n nfin=2  $ in17: group 4, position 1; 2 fins: sets the g node's edge, and the phbuf's load (2+2 fins)
Nt17pe g4 ep1b t17p vdd pmos_rvt l=20n nfin=2  $ enable (on while ep1b low)
Nt17ne g4 ep1 t17n vss nmos_rvt l=20n nfin=2   $ enable (on while ep1 high)
Nt17ni t17n in17 vss vss nmos_rvt l=20n nfin=2   $ input device
Nt18pi t18p in18 vdd vdd pmos_rvt l=20n nfin=2  $ in18: group 4, position 2; 2 fins: sets the g node's edge, and the phbuf's load (2+2 fins)
Nt18pe g4 ep2b t18p vdd pmos_rvt l=20n nfin=2  $ enable (on while ep2b low)
Nt18ne g4 ep2 t18n vss nmos_rvt l=20n nfin=2   $ enable (on while ep2 high)
Nt18ni t18n in18 vss vss nmos_rvt l=20n nfin=2   $ input device
Nt19pi t19p in19 vdd vdd pmos_rvt l=20n nfin=2  $ in19: group 4, position 3; 2 fins: sets the g node's edge, and the phbuf's load (2+2 fins)
Nt19pe g4 ep3b t19p vdd pmos_rvt l=20n nfin=2  $ enable (on while ep3b low)
Nt19ne g4 ep3 t19n vss nmos_rvt l=20n nfin=2   $ enable (on while ep3 high)
Nt19ni t19n in19 vss vss nmos_rvt l=20n nfin=2   $ input device
Nt20pi t20p in20 vdd vdd pmos_rvt l=20n nfin=2  $ in20: group 5, position 3; 2 fins: sets the g node's edge, and the phbuf's load (2+2 fins)
Nt20pe g5 ep3b t20p vdd pmos_rvt l=20n nfin=2  $ enable (on while ep3b low)
Nt20ne g5 ep3 t20n vss nmos_rvt l=20n nfin=2   $ enable (on while ep3 high)
Nt20ni t20n in20 vss vss nmos_rvt l=20n nfin=2   $ input device
Nt21pi t21p in21 vdd vdd pmos_rvt l=20n nfin=2  $ in21: group 5, position 2; 2 fins: sets the g node's edge, and the phbuf's load (2+2 fins)
Nt21pe g5 ep2b t21p vdd pmos_rvt l=20n nfin=2  $ enable (on while ep2b low)
Nt21ne g5 ep2 t21n vss nmos_rvt l=20n nfin=2   $ enable (on while ep2 high)
Nt21ni t21n in21 vss vss nmos_rvt l=20n nfin=2   $ input device
Nt22pi t22p in22 vdd vdd pmos_rvt l=20n nfin=2  $ in22: group 5, position 1; 2 fins: sets the g node's edge, and the phbuf's load (2+2 fins)
Nt22pe g5 ep1b t22p vdd pmos_rvt l=20n nfin=2  $ enable (on while ep1b low)
Nt22ne g5 ep1 t22n vss nmos_rvt l=20n nfin=2   $ enable (on while ep1 high)
Nt22ni t22n in22 vss vss nmos_rvt l=20n nfin=2   $ input device
Nt23pi t23p in23 vdd vdd pmos_rvt l=20n nfin=2  $ in23: group 5, position 0; 2 fins: sets the g node's edge, and the phbuf's load (2+2 fins)
Nt23pe g5 ep0b t23p vdd pmos_rvt l=20n nfin=2  $ enable (on while ep0b low)
Nt23ne g5 ep0 t23n vss nmos_rvt l=20n nfin=2   $ enable (on while ep0 high)
Nt23ni t23n in23 vss vss nmos_rvt l=20n nfin=2   $ input device
* stage 2
Nu0pi u0p g0 vdd vdd pmos_rvt l=20n nfin=2  $ g0 onto mx; 2 fins: mx carries six tristate drains
Nu0pe mx eg0b u0p vdd pmos_rvt l=20n nfin=2  $ enable (on while eg0b low)
Nu0ne mx eg0 u0n vss nmos_rvt l=20n nfin=2   $ enable (on while eg0 high)
Nu0ni u0n g0 vss vss nmos_rvt l=20n nfin=2   $ input device
Nu1pi u1p g1 vdd vdd pmos_rvt l=20n nfin=2  $ g1 onto mx; 2 fins: mx carries six tristate drains
Nu1pe mx eg1b u1p vdd pmos_rvt l=20n nfin=2  $ enable (on while eg1b low)
Nu1ne mx eg1 u1n vss nmos_rvt l=20n nfin=2   $ enable (on while eg1 high)
Nu1ni u1n g1 vss vss nmos_rvt l=20n nfin=2   $ input device
Nu2pi u2p g2 vdd vdd pmos_rvt l=20n nfin=2  $ g2 onto mx; 2 fins: mx carries six tristate drains
Nu2pe mx eg2b u2p vdd pmos_rvt l=20n nfin=2  $ enable (on while eg2b low)
Nu2ne mx eg2 u2n vss nmos_rvt l=20n nfin=2   $ enable (on while eg2 high)
Nu2ni u2n g2 vss vss nmos_rvt l=20n nfin=2   $ input device
Nu3pi u3p g3 vdd vdd pmos_rvt l=20n nfin=2  $ g3 onto mx; 2 fins: mx carries six tristate drains
Nu3pe mx eg3b u3p vdd pmos_rvt l=20n nfin=2  $ enable (on while eg3b low)
Nu3ne mx eg3 u3n vss nmos_rvt l=20n nfin=2   $ enable (on while eg3 high)
Nu3ni u3n g3 vss vss nmos_rvt l=20n nfin=2   $ input device
Nu4pi u4p g4 vdd vdd pmos_rvt l=20n nfin=2  $ g4 onto mx; 2 fins: mx carries six tristate drains
Nu4pe mx eg4b u4p vdd pmos_rvt l=20n nfin=2  $ enable (on while eg4b low)
Nu4ne mx eg4 u4n vss nmos_rvt l=20n nfin=2   $ enable (on while eg4 high)
Nu4ni u4n g4 vss vss nmos_rvt l=20n nfin=2   $ input device
Nu5pi u5p g5 vdd vdd pmos_rvt l=20n nfin=2  $ g5 onto mx; 2 fins: mx carries six tristate drains
Nu5pe mx eg5b u5p vdd pmos_rvt l=20n nfin=2  $ enable (on while eg5b low)
Nu5ne mx eg5 u5n vss nmos_rvt l=20n nfin=2   $ enable (on while eg5 high)
Nu5ni u5n g5 vss vss nmos_rvt l=20n nfin=2   $ input device
* output buffer and the clock of rank B
Nob1p mxb mx vdd vdd pmos_rvt l=20n nfin=2   $ 2 fins: drives out's inverter and rank B's clock buffer
Nob1n mxb mx vss vss nmos_rvt l=20n nfin=2   $ 2 fins: drives out's inverter and rank B's clock buffer
Nob2p out mxb vdd vdd pmos_rvt l=20n nfin=3   $ 3 fins: drives the divider's clock buffer (2+2 fins) and wire
Nob2n out mxb vss vss nmos_rvt l=20n nfin=3   $ 3 fins: drives the divider's clock buffer (2+2 fins) and wire
Nbc1p bck mx vdd vdd pmos_rvt l=20n nfin=4   $ rank B latch enable: bck high while mx is low; 4 fins: 30 fins of TG/keeper gates, one inverter from mx
Nbc1n bck mx vss vss nmos_rvt l=20n nfin=4   $ rank B latch enable: bck high while mx is low; 4 fins: 30 fins of TG/keeper gates, one inverter from mx
Nbc2p bckb bck vdd vdd pmos_rvt l=20n nfin=4   $ bckb, 4 fins: the complement for the TG PMOS and keepers
Nbc2n bckb bck vss vss nmos_rvt l=20n nfin=4   $ bckb, 4 fins: the complement for the TG PMOS and keepers
* clock of rank A (the divider output)
Nac1p ackb clk vdd vdd pmos_rvt l=20n nfin=1   $ rank A clock buffer, 1 fin: five flip-flops at 250 MHz
Nac1n ackb clk vss vss nmos_rvt l=20n nfin=1   $ rank A clock buffer, 1 fin: five flip-flops at 250 MHz
Nac2p ack ackb vdd vdd pmos_rvt l=20n nfin=1   $ 1 fin
Nac2n ack ackb vss vss nmos_rvt l=20n nfin=1   $ 1 fin
* select code to Gray position and Johnson group (static; s is steady at clk edges)
Nsis0p s0n s0 vdd vdd pmos_rvt l=20n nfin=1   $ s0 complement, 1 fin
Nsis0n s0n s0 vss vss nmos_rvt l=20n nfin=1   $ s0 complement, 1 fin
Nsis1p s1n s1 vdd vdd pmos_rvt l=20n nfin=1   $ s1 complement, 1 fin
Nsis1n s1n s1 vss vss nmos_rvt l=20n nfin=1   $ s1 complement, 1 fin
Nsis2p s2n s2 vdd vdd pmos_rvt l=20n nfin=1   $ s2 complement, 1 fin
Nsis2n s2n s2 vss vss nmos_rvt l=20n nfin=1   $ s2 complement, 1 fin
Nsis3p s3n s3 vdd vdd pmos_rvt l=20n nfin=1   $ s3 complement, 1 fin
Nsis3n s3n s3 vss vss nmos_rvt l=20n nfin=1   $ s3 complement, 1 fin
Nsis4p s4n s4 vdd vdd pmos_rvt l=20n nfin=1   $ s4 complement, 1 fin
Nsis4n s4n s4 vss vss nmos_rvt l=20n nfin=1   $ s4 complement, 1 fin
Nxg1p1 dg1x s1 vdd vdd pmos_rvt l=20n nfin=1  $ dg1 = s1 ^ s2 (XOR as AOI22 of a.b and a'.b'); PMOS 2-stack, 1 fin(s)
Nxg1p2 dg1x s2 vdd vdd pmos_rvt l=20n nfin=1  $ PMOS
Nxg1p3 dg1 s1n dg1x vdd pmos_rvt l=20n nfin=1  $ PMOS
Nxg1p4 dg1 s2n dg1x vdd pmos_rvt l=20n nfin=1  $ PMOS
Nxg1n1 dg1 s1 dg1a vss nmos_rvt l=20n nfin=1  $ NMOS 2-stack, 1 fin(s)
Nxg1n2 dg1a s2 vss vss nmos_rvt l=20n nfin=1  $ NMOS
Nxg1n3 dg1 s1n dg1b vss nmos_rvt l=20n nfin=1  $ NMOS
Nxg1n4 dg1b s2n vss vss nmos_rvt l=20n nfin=1  $ NMOS
Nxg0p1 dg0x s1 vdd vdd pmos_rvt l=20n nfin=1  $ dg0 = s1 ^ s0 (XOR as AOI22 of a.b and a'.b'); PMOS 2-stack, 1 fin(s)
Nxg0p2 dg0x s0 vdd vdd pmos_rvt l=20n nfin=1  $ PMOS
Nxg0p3 dg0 s1n dg0x vdd pmos_rvt l=20n nfin=1  $ PMOS
Nxg0p4 dg0 s0n dg0x vdd pmos_rvt l=20n nfin=1  $ PMOS
Nxg0n1 dg0 s1 dg0a vss nmos_rvt l=20n nfin=1  $ NMOS 2-stack, 1 fin(s)
Nxg0n2 dg0a s0 vss vss nmos_rvt l=20n nfin=1  $ NMOS
Nxg0n3 dg0 s1n dg0b vss nmos_rvt l=20n nfin=1  $ NMOS
Nxg0n4 dg0b s0n vss vss nmos_rvt l=20n nfin=1  $ NMOS
Nj2ap1 nj2x s3 vdd vdd pmos_rvt l=20n nfin=1  $ nj2 = ~(s3 s2 + s4); 1 fin (static path)
Nj2ap2 nj2x s2 vdd vdd pmos_rvt l=20n nfin=1  $ PMOS
Nj2ap3 nj2 s4 nj2x vdd pmos_rvt l=20n nfin=1   $ PMOS
Nj2an1 nj2 s3 nj2a vss nmos_rvt l=20n nfin=1  $ NMOS
Nj2an2 nj2a s2 vss vss nmos_rvt l=20n nfin=1  $ NMOS
Nj2an3 nj2 s4 vss vss nmos_rvt l=20n nfin=1    $ NMOS
Nj2ip dj2 nj2 vdd vdd pmos_rvt l=20n nfin=1   $ dj2 = s4 | s3 s2
Nj2in dj2 nj2 vss vss nmos_rvt l=20n nfin=1   $ dj2 = s4 | s3 s2
Nj1ap1 nj1x s4n vdd vdd pmos_rvt l=20n nfin=1  $ nj1 = ~(~s4 s3 + s4 ~s2); PMOS 2-stack, 1 fin(s)
Nj1ap2 nj1x s3 vdd vdd pmos_rvt l=20n nfin=1  $ PMOS
Nj1ap3 nj1 s4 nj1x vdd pmos_rvt l=20n nfin=1  $ PMOS
Nj1ap4 nj1 s2n nj1x vdd pmos_rvt l=20n nfin=1  $ PMOS
Nj1an1 nj1 s4n nj1a vss nmos_rvt l=20n nfin=1  $ NMOS 2-stack, 1 fin(s)
Nj1an2 nj1a s3 vss vss nmos_rvt l=20n nfin=1  $ NMOS
Nj1an3 nj1 s4 nj1b vss nmos_rvt l=20n nfin=1  $ NMOS
Nj1an4 nj1b s2n vss vss nmos_rvt l=20n nfin=1  $ NMOS
Nj1ip dj1 nj1 vdd vdd pmos_rvt l=20n nfin=1   $ dj1
Nj1in dj1 nj1 vss vss nmos_rvt l=20n nfin=1   $ dj1
Nj0ap1 dj0x s3n vdd vdd pmos_rvt l=20n nfin=1  $ dj0 = ~(s3' s2' + s4) = ~s4 (s3 | s2); 1 fin (static path)
Nj0ap2 dj0x s2n vdd vdd pmos_rvt l=20n nfin=1  $ PMOS
Nj0ap3 dj0 s4 dj0x vdd pmos_rvt l=20n nfin=1   $ PMOS
Nj0an1 dj0 s3n dj0a vss nmos_rvt l=20n nfin=1  $ NMOS
Nj0an2 dj0a s2n vss vss nmos_rvt l=20n nfin=1  $ NMOS
Nj0an3 dj0 s4 vss vss nmos_rvt l=20n nfin=1    $ NMOS
* rank A: five flip-flops on clk
* flip-flop fag1: D = dg1, master mag1, output ag1, complement ag1b (slave node)
Nfag1t1n dg1 ackb mag1 vss nmos_rvt l=20n nfin=1   $ master TG, 1 fin: the D driver is strong enough
Nfag1t1p dg1 ack mag1 vdd pmos_rvt l=20n nfin=1    $ master TG
Nfag1mip mag1b mag1 vdd vdd pmos_rvt l=20n nfin=1   $ master inverter, 1 fin: drives only the slave TG and keeper
Nfag1min mag1b mag1 vss vss nmos_rvt l=20n nfin=1   $ master inverter, 1 fin: drives only the slave TG and keeper
Nfag1k1p mag1kp mag1b vdd vdd pmos_rvt l=20n nfin=1  $ master keeper, 1 fin: holds only
Nfag1k1q mag1 ackb mag1kp vdd pmos_rvt l=20n nfin=1   $ keeper on while ck high
Nfag1k1m mag1 ack mag1kn vss nmos_rvt l=20n nfin=1    $ keeper on while ck high
Nfag1k1n mag1kn mag1b vss vss nmos_rvt l=20n nfin=1  $ master keeper
Nfag1t2n mag1b ack ag1b vss nmos_rvt l=20n nfin=1   $ slave TG, 1 fin
Nfag1t2p mag1b ackb ag1b vdd pmos_rvt l=20n nfin=1  $ slave TG
Nfag1sip ag1 ag1b vdd vdd pmos_rvt l=20n nfin=1   $ slave output inverter, 1 fin(s): drives two decode gates
Nfag1sin ag1 ag1b vss vss nmos_rvt l=20n nfin=1   $ slave output inverter, 1 fin(s): drives two decode gates
Nfag1k2p ag1bkp ag1 vdd vdd pmos_rvt l=20n nfin=1  $ slave keeper, 1 fin: holds only
Nfag1k2q ag1b ack ag1bkp vdd pmos_rvt l=20n nfin=1   $ keeper on while ck low
Nfag1k2m ag1b ackb ag1bkn vss nmos_rvt l=20n nfin=1  $ keeper on while ck low
Nfag1k2n ag1bkn ag1 vss vss nmos_rvt l=20n nfin=1  $ slave keeper
* flip-flop fag0: D = dg0, master mag0, output ag0, complement ag0b (slave node)
Nfag0t1n dg0 ackb mag0 vss nmos_rvt l=20n nfin=1   $ master TG, 1 fin: the D driver is strong enough
Nfag0t1p dg0 ack mag0 vdd pmos_rvt l=20n nfin=1    $ master TG
Nfag0mip mag0b mag0 vdd vdd pmos_rvt l=20n nfin=1   $ master inverter, 1 fin: drives only the slave TG and keeper
Nfag0min mag0b mag0 vss vss nmos_rvt l=20n nfin=1   $ master inverter, 1 fin: drives only the slave TG and keeper
Nfag0k1p mag0kp mag0b vdd vdd pmos_rvt l=20n nfin=1  $ master keeper, 1 fin: holds only
Nfag0k1q mag0 ackb mag0kp vdd pmos_rvt l=20n nfin=1   $ keeper on while ck high
Nfag0k1m mag0 ack mag0kn vss nmos_rvt l=20n nfin=1    $ keeper on while ck high
Nfag0k1n mag0kn mag0b vss vss nmos_rvt l=20n nfin=1  $ master keeper
Nfag0t2n mag0b ack ag0b vss nmos_rvt l=20n nfin=1   $ slave TG, 1 fin
Nfag0t2p mag0b ackb ag0b vdd pmos_rvt l=20n nfin=1  $ slave TG
Nfag0sip ag0 ag0b vdd vdd pmos_rvt l=20n nfin=1   $ slave output inverter, 1 fin(s): drives two decode gates
Nfag0sin ag0 ag0b vss vss nmos_rvt l=20n nfin=1   $ slave output inverter, 1 fin(s): drives two decode gates
Nfag0k2p ag0bkp ag0 vdd vdd pmos_rvt l=20n nfin=1  $ slave keeper, 1 fin: holds only
Nfag0k2q ag0b ack ag0bkp vdd pmos_rvt l=20n nfin=1   $ keeper on while ck low
Nfag0k2m ag0b ackb ag0bkn vss nmos_rvt l=20n nfin=1  $ keeper on while ck low
Nfag0k2n ag0bkn ag0 vss vss nmos_rvt l=20n nfin=1  $ slave keeper
* flip-flop faj2: D = dj2, master maj2, output aj2, complement aj2b (slave node)
Nfaj2t1n dj2 ackb maj2 vss nmos_rvt l=20n nfin=1   $ master TG, 1 fin: the D driver is strong enough
Nfaj2t1p dj2 ack maj2 vdd pmos_rvt l=20n nfin=1    $ master TG
Nfaj2mip maj2b maj2 vdd vdd pmos_rvt l=20n nfin=1   $ master inverter, 1 fin: drives only the slave TG and keeper
Nfaj2min maj2b maj2 vss vss nmos_rvt l=20n nfin=1   $ master inverter, 1 fin: drives only the slave TG and keeper
Nfaj2k1p maj2kp maj2b vdd vdd pmos_rvt l=20n nfin=1  $ master keeper, 1 fin: holds only
Nfaj2k1q maj2 ackb maj2kp vdd pmos_rvt l=20n nfin=1   $ keeper on while ck high
Nfaj2k1m maj2 ack maj2kn vss nmos_rvt l=20n nfin=1    $ keeper on while ck high
Nfaj2k1n maj2kn maj2b vss vss nmos_rvt l=20n nfin=1  $ master keeper
Nfaj2t2n maj2b ack aj2b vss nmos_rvt l=20n nfin=1   $ slave TG, 1 fin
Nfaj2t2p maj2b ackb aj2b vdd pmos_rvt l=20n nfin=1  $ slave TG
Nfaj2sip aj2 aj2b vdd vdd pmos_rvt l=20n nfin=1   $ slave output inverter, 1 fin(s): drives two decode gates
Nfaj2sin aj2 aj2b vss vss nmos_rvt l=20n nfin=1   $ slave output inverter, 1 fin(s): drives two decode gates
Nfaj2k2p aj2bkp aj2 vdd vdd pmos_rvt l=20n nfin=1  $ slave keeper, 1 fin: holds only
Nfaj2k2q aj2b ack aj2bkp vdd pmos_rvt l=20n nfin=1   $ keeper on while ck low
Nfaj2k2m aj2b ackb aj2bkn vss nmos_rvt l=20n nfin=1  $ keeper on while ck low
Nfaj2k2n aj2bkn aj2 vss vss nmos_rvt l=20n nfin=1  $ slave keeper
* flip-flop faj1: D = dj1, master maj1, output aj1, complement aj1b (slave node)
Nfaj1t1n dj1 ackb maj1 vss nmos_rvt l=20n nfin=1   $ master TG, 1 fin: the D driver is strong enough
Nfaj1t1p dj1 ack maj1 vdd pmos_rvt l=20n nfin=1    $ master TG
Nfaj1mip maj1b maj1 vdd vdd pmos_rvt l=20n nfin=1   $ master inverter, 1 fin: drives only the slave TG and keeper
Nfaj1min maj1b maj1 vss vss nmos_rvt l=20n nfin=1   $ master inverter, 1 fin: drives only the slave TG and keeper
Nfaj1k1p maj1kp maj1b vdd vdd pmos_rvt l=20n nfin=1  $ master keeper, 1 fin: holds only
Nfaj1k1q maj1 ackb maj1kp vdd pmos_rvt l=20n nfin=1   $ keeper on while ck high
Nfaj1k1m maj1 ack maj1kn vss nmos_rvt l=20n nfin=1    $ keeper on while ck high
Nfaj1k1n maj1kn maj1b vss vss nmos_rvt l=20n nfin=1  $ master keeper
Nfaj1t2n maj1b ack aj1b vss nmos_rvt l=20n nfin=1   $ slave TG, 1 fin
Nfaj1t2p maj1b ackb aj1b vdd pmos_rvt l=20n nfin=1  $ slave TG
Nfaj1sip aj1 aj1b vdd vdd pmos_rvt l=20n nfin=1   $ slave output inverter, 1 fin(s): drives two decode gates
Nfaj1sin aj1 aj1b vss vss nmos_rvt l=20n nfin=1   $ slave output inverter, 1 fin(s): drives two decode gates
Nfaj1k2p aj1bkp aj1 vdd vdd pmos_rvt l=20n nfin=1  $ slave keeper, 1 fin: holds only
Nfaj1k2q aj1b ack aj1bkp vdd pmos_rvt l=20n nfin=1   $ keeper on while ck low
Nfaj1k2m aj1b ackb aj1bkn vss nmos_rvt l=20n nfin=1  $ keeper on while ck low
Nfaj1k2n aj1bkn aj1 vss vss nmos_rvt l=20n nfin=1  $ slave keeper
* flip-flop faj0: D = dj0, master maj0, output aj0, complement aj0b (slave node)
Nfaj0t1n dj0 ackb maj0 vss nmos_rvt l=20n nfin=1   $ master TG, 1 fin: the D driver is strong enough
Nfaj0t1p dj0 ack maj0 vdd pmos_rvt l=20n nfin=1    $ master TG
Nfaj0mip maj0b maj0 vdd vdd pmos_rvt l=20n nfin=1   $ master inverter, 1 fin: drives only the slave TG and keeper
Nfaj0min maj0b maj0 vss vss nmos_rvt l=20n nfin=1   $ master inverter, 1 fin: drives only the slave TG and keeper
Nfaj0k1p maj0kp maj0b vdd vdd pmos_rvt l=20n nfin=1  $ master keeper, 1 fin: holds only
Nfaj0k1q maj0 ackb maj0kp vdd pmos_rvt l=20n nfin=1   $ keeper on while ck high
Nfaj0k1m maj0 ack maj0kn vss nmos_rvt l=20n nfin=1    $ keeper on while ck high
Nfaj0k1n maj0kn maj0b vss vss nmos_rvt l=20n nfin=1  $ master keeper
Nfaj0t2n maj0b ack aj0b vss nmos_rvt l=20n nfin=1   $ slave TG, 1 fin
Nfaj0t2p maj0b ackb aj0b vdd pmos_rvt l=20n nfin=1  $ slave TG
Nfaj0sip aj0 aj0b vdd vdd pmos_rvt l=20n nfin=1   $ slave output inverter, 1 fin(s): drives two decode gates
Nfaj0sin aj0 aj0b vss vss nmos_rvt l=20n nfin=1   $ slave output inverter, 1 fin(s): drives two decode gates
Nfaj0k2p aj0bkp aj0 vdd vdd pmos_rvt l=20n nfin=1  $ slave keeper, 1 fin: holds only
Nfaj0k2q aj0b ack aj0bkp vdd pmos_rvt l=20n nfin=1   $ keeper on while ck low
Nfaj0k2m aj0b ackb aj0bkn vss nmos_rvt l=20n nfin=1  $ keeper on while ck low
Nfaj0k2n aj0bkn aj0 vss vss nmos_rvt l=20n nfin=1  $ slave keeper
* decode A to the complements of the one-hot enables: enable = AND of two literals, so
* its complement is the NAND of those two literals
Ndep0pa dep0 ag1b vdd vdd pmos_rvt l=20n nfin=1  $ dep0 = ~ep0 = NAND(ag1b,ag0b); 1 fin
Ndep0pb dep0 ag0b vdd vdd pmos_rvt l=20n nfin=1  $ 1 fin
Ndep0na dep0 ag1b dep0x vss nmos_rvt l=20n nfin=2   $ 2-stack NMOS, 2 fins
Ndep0nb dep0x ag0b vss vss nmos_rvt l=20n nfin=2   $ 2-stack NMOS
Ndep1pa dep1 ag1b vdd vdd pmos_rvt l=20n nfin=1  $ dep1 = ~ep1 = NAND(ag1b,ag0); 1 fin
Ndep1pb dep1 ag0 vdd vdd pmos_rvt l=20n nfin=1  $ 1 fin
Ndep1na dep1 ag1b dep1x vss nmos_rvt l=20n nfin=2   $ 2-stack NMOS, 2 fins
Ndep1nb dep1x ag0 vss vss nmos_rvt l=20n nfin=2   $ 2-stack NMOS
Ndep2pa dep2 ag1 vdd vdd pmos_rvt l=20n nfin=1  $ dep2 = ~ep2 = NAND(ag1,ag0); 1 fin
Ndep2pb dep2 ag0 vdd vdd pmos_rvt l=20n nfin=1  $ 1 fin
Ndep2na dep2 ag1 dep2x vss nmos_rvt l=20n nfin=2   $ 2-stack NMOS, 2 fins
Ndep2nb dep2x ag0 vss vss nmos_rvt l=20n nfin=2   $ 2-stack NMOS
Ndep3pa dep3 ag1 vdd vdd pmos_rvt l=20n nfin=1  $ dep3 = ~ep3 = NAND(ag1,ag0b); 1 fin
Ndep3pb dep3 ag0b vdd vdd pmos_rvt l=20n nfin=1  $ 1 fin
Ndep3na dep3 ag1 dep3x vss nmos_rvt l=20n nfin=2   $ 2-stack NMOS, 2 fins
Ndep3nb dep3x ag0b vss vss nmos_rvt l=20n nfin=2   $ 2-stack NMOS
Ndeg0pa deg0 aj2b vdd vdd pmos_rvt l=20n nfin=1  $ deg0 = ~eg0 = NAND(aj2b,aj0b); 1 fin
Ndeg0pb deg0 aj0b vdd vdd pmos_rvt l=20n nfin=1  $ 1 fin
Ndeg0na deg0 aj2b deg0x vss nmos_rvt l=20n nfin=2   $ 2-stack NMOS, 2 fins
Ndeg0nb deg0x aj0b vss vss nmos_rvt l=20n nfin=2   $ 2-stack NMOS
Ndeg1pa deg1 aj1b vdd vdd pmos_rvt l=20n nfin=1  $ deg1 = ~eg1 = NAND(aj1b,aj0); 1 fin
Ndeg1pb deg1 aj0 vdd vdd pmos_rvt l=20n nfin=1  $ 1 fin
Ndeg1na deg1 aj1b deg1x vss nmos_rvt l=20n nfin=2   $ 2-stack NMOS, 2 fins
Ndeg1nb deg1x aj0 vss vss nmos_rvt l=20n nfin=2   $ 2-stack NMOS
Ndeg2pa deg2 aj2b vdd vdd pmos_rvt l=20n nfin=1  $ deg2 = ~eg2 = NAND(aj2b,aj1); 1 fin
Ndeg2pb deg2 aj1 vdd vdd pmos_rvt l=20n nfin=1  $ 1 fin
Ndeg2na deg2 aj2b deg2x vss nmos_rvt l=20n nfin=2   $ 2-stack NMOS, 2 fins
Ndeg2nb deg2x aj1 vss vss nmos_rvt l=20n nfin=2   $ 2-stack NMOS
Ndeg3pa deg3 aj2 vdd vdd pmos_rvt l=20n nfin=1  $ deg3 = ~eg3 = NAND(aj2,aj0); 1 fin
Ndeg3pb deg3 aj0 vdd vdd pmos_rvt l=20n nfin=1  $ 1 fin
Ndeg3na deg3 aj2 deg3x vss nmos_rvt l=20n nfin=2   $ 2-stack NMOS, 2 fins
Ndeg3nb deg3x aj0 vss vss nmos_rvt l=20n nfin=2   $ 2-stack NMOS
Ndeg4pa deg4 aj1 vdd vdd pmos_rvt l=20n nfin=1  $ deg4 = ~eg4 = NAND(aj1,aj0b); 1 fin
Ndeg4pb deg4 aj0b vdd vdd pmos_rvt l=20n nfin=1  $ 1 fin
Ndeg4na deg4 aj1 deg4x vss nmos_rvt l=20n nfin=2   $ 2-stack NMOS, 2 fins
Ndeg4nb deg4x aj0b vss vss nmos_rvt l=20n nfin=2   $ 2-stack NMOS
Ndeg5pa deg5 aj2 vdd vdd pmos_rvt l=20n nfin=1  $ deg5 = ~eg5 = NAND(aj2,aj1b); 1 fin
Ndeg5pb deg5 aj1b vdd vdd pmos_rvt l=20n nfin=1  $ 1 fin
Ndeg5na deg5 aj2 deg5x vss nmos_rvt l=20n nfin=2   $ 2-stack NMOS, 2 fins
Ndeg5nb deg5x aj1b vss vss nmos_rvt l=20n nfin=2   $ 2-stack NMOS
* rank B: ten latches, transparent while the selected phase (mx) is low; node e*b = complement, e* = enable
Np0tn dep0 bck ep0b vss nmos_rvt l=20n nfin=2   $ latch TG, 2 fins: ep0b is itself an enable line (four or one PMOS gates)
Np0tp dep0 bckb ep0b vdd pmos_rvt l=20n nfin=2  $ latch TG
Np0lip ep0 ep0b vdd vdd pmos_rvt l=20n nfin=2   $ latch inverter, 2 fins: drives the NMOS enables of four (position) or one (group) tristates
Np0lin ep0 ep0b vss vss nmos_rvt l=20n nfin=2   $ latch inverter, 2 fins: drives the NMOS enables of four (position) or one (group) tristates
Np0kp ep0bkp ep0 vdd vdd pmos_rvt l=20n nfin=1   $ latch keeper, 1 fin: holds only
Np0kq ep0b bck ep0bkp vdd pmos_rvt l=20n nfin=1   $ keeper on while mx is high
Np0km ep0b bckb ep0bkn vss nmos_rvt l=20n nfin=1  $ keeper on while mx is high
Np0kn ep0bkn ep0 vss vss nmos_rvt l=20n nfin=1   $ latch keeper
Np1tn dep1 bck ep1b vss nmos_rvt l=20n nfin=2   $ latch TG, 2 fins: ep1b is itself an enable line (four or one PMOS gates)
Np1tp dep1 bckb ep1b vdd pmos_rvt l=20n nfin=2  $ latch TG
Np1lip ep1 ep1b vdd vdd pmos_rvt l=20n nfin=2   $ latch inverter, 2 fins: drives the NMOS enables of four (position) or one (group) tristates
Np1lin ep1 ep1b vss vss nmos_rvt l=20n nfin=2   $ latch inverter, 2 fins: drives the NMOS enables of four (position) or one (group) tristates
Np1kp ep1bkp ep1 vdd vdd pmos_rvt l=20n nfin=1   $ latch keeper, 1 fin: holds only
Np1kq ep1b bck ep1bkp vdd pmos_rvt l=20n nfin=1   $ keeper on while mx is high
Np1km ep1b bckb ep1bkn vss nmos_rvt l=20n nfin=1  $ keeper on while mx is high
Np1kn ep1bkn ep1 vss vss nmos_rvt l=20n nfin=1   $ latch keeper
Np2tn dep2 bck ep2b vss nmos_rvt l=20n nfin=2   $ latch TG, 2 fins: ep2b is itself an enable line (four or one PMOS gates)
Np2tp dep2 bckb ep2b vdd pmos_rvt l=20n nfin=2  $ latch TG
Np2lip ep2 ep2b vdd vdd pmos_rvt l=20n nfin=2   $ latch inverter, 2 fins: drives the NMOS enables of four (position) or one (group) tristates
Np2lin ep2 ep2b vss vss nmos_rvt l=20n nfin=2   $ latch inverter, 2 fins: drives the NMOS enables of four (position) or one (group) tristates
Np2kp ep2bkp ep2 vdd vdd pmos_rvt l=20n nfin=1   $ latch keeper, 1 fin: holds only
Np2kq ep2b bck ep2bkp vdd pmos_rvt l=20n nfin=1   $ keeper on while mx is high
Np2km ep2b bckb ep2bkn vss nmos_rvt l=20n nfin=1  $ keeper on while mx is high
Np2kn ep2bkn ep2 vss vss nmos_rvt l=20n nfin=1   $ latch keeper
Np3tn dep3 bck ep3b vss nmos_rvt l=20n nfin=2   $ latch TG, 2 fins: ep3b is itself an enable line (four or one PMOS gates)
Np3tp dep3 bckb ep3b vdd pmos_rvt l=20n nfin=2  $ latch TG
Np3lip ep3 ep3b vdd vdd pmos_rvt l=20n nfin=2   $ latch inverter, 2 fins: drives the NMOS enables of four (position) or one (group) tristates
Np3lin ep3 ep3b vss vss nmos_rvt l=20n nfin=2   $ latch inverter, 2 fins: drives the NMOS enables of four (position) or one (group) tristates
Np3kp ep3bkp ep3 vdd vdd pmos_rvt l=20n nfin=1   $ latch keeper, 1 fin: holds only
Np3kq ep3b bck ep3bkp vdd pmos_rvt l=20n nfin=1   $ keeper on while mx is high
Np3km ep3b bckb ep3bkn vss nmos_rvt l=20n nfin=1  $ keeper on while mx is high
Np3kn ep3bkn ep3 vss vss nmos_rvt l=20n nfin=1   $ latch keeper
Ng0tn deg0 bck eg0b vss nmos_rvt l=20n nfin=2   $ latch TG, 2 fins: eg0b is itself an enable line (four or one PMOS gates)
Ng0tp deg0 bckb eg0b vdd pmos_rvt l=20n nfin=2  $ latch TG
Ng0lip eg0 eg0b vdd vdd pmos_rvt l=20n nfin=2   $ latch inverter, 2 fins: drives the NMOS enables of four (position) or one (group) tristates
Ng0lin eg0 eg0b vss vss nmos_rvt l=20n nfin=2   $ latch inverter, 2 fins: drives the NMOS enables of four (position) or one (group) tristates
Ng0kp eg0bkp eg0 vdd vdd pmos_rvt l=20n nfin=1   $ latch keeper, 1 fin: holds only
Ng0kq eg0b bck eg0bkp vdd pmos_rvt l=20n nfin=1   $ keeper on while mx is high
Ng0km eg0b bckb eg0bkn vss nmos_rvt l=20n nfin=1  $ keeper on while mx is high
Ng0kn eg0bkn eg0 vss vss nmos_rvt l=20n nfin=1   $ latch keeper
Ng1tn deg1 bck eg1b vss nmos_rvt l=20n nfin=2   $ latch TG, 2 fins: eg1b is itself an enable line (four or one PMOS gates)
Ng1tp deg1 bckb eg1b vdd pmos_rvt l=20n nfin=2  $ latch TG
Ng1lip eg1 eg1b vdd vdd pmos_rvt l=20n nfin=2   $ latch inverter, 2 fins: drives the NMOS enables of four (position) or one (group) tristates
Ng1lin eg1 eg1b vss vss nmos_rvt l=20n nfin=2   $ latch inverter, 2 fins: drives the NMOS enables of four (position) or one (group) tristates
Ng1kp eg1bkp eg1 vdd vdd pmos_rvt l=20n nfin=1   $ latch keeper, 1 fin: holds only
Ng1kq eg1b bck eg1bkp vdd pmos_rvt l=20n nfin=1   $ keeper on while mx is high
Ng1km eg1b bckb eg1bkn vss nmos_rvt l=20n nfin=1  $ keeper on while mx is high
Ng1kn eg1bkn eg1 vss vss nmos_rvt l=20n nfin=1   $ latch keeper
Ng2tn deg2 bck eg2b vss nmos_rvt l=20n nfin=2   $ latch TG, 2 fins: eg2b is itself an enable line (four or one PMOS gates)
Ng2tp deg2 bckb eg2b vdd pmos_rvt l=20n nfin=2  $ latch TG
Ng2lip eg2 eg2b vdd vdd pmos_rvt l=20n nfin=2   $ latch inverter, 2 fins: drives the NMOS enables of four (position) or one (group) tristates
Ng2lin eg2 eg2b vss vss nmos_rvt l=20n nfin=2   $ latch inverter, 2 fins: drives the NMOS enables of four (position) or one (group) tristates
Ng2kp eg2bkp eg2 vdd vdd pmos_rvt l=20n nfin=1   $ latch keeper, 1 fin: holds only
Ng2kq eg2b bck eg2bkp vdd pmos_rvt l=20n nfin=1   $ keeper on while mx is high
Ng2km eg2b bckb eg2bkn vss nmos_rvt l=20n nfin=1  $ keeper on while mx is high
Ng2kn eg2bkn eg2 vss vss nmos_rvt l=20n nfin=1   $ latch keeper
Ng3tn deg3 bck eg3b vss nmos_rvt l=20n nfin=2   $ latch TG, 2 fins: eg3b is itself an enable line (four or one PMOS gates)
Ng3tp deg3 bckb eg3b vdd pmos_rvt l=20n nfin=2  $ latch TG
Ng3lip eg3 eg3b vdd vdd pmos_rvt l=20n nfin=2   $ latch inverter, 2 fins: drives the NMOS enables of four (position) or one (group) tristates
Ng3lin eg3 eg3b vss vss nmos_rvt l=20n nfin=2   $ latch inverter, 2 fins: drives the NMOS enables of four (position) or one (group) tristates
Ng3kp eg3bkp eg3 vdd vdd pmos_rvt l=20n nfin=1   $ latch keeper, 1 fin: holds only
Ng3kq eg3b bck eg3bkp vdd pmos_rvt l=20n nfin=1   $ keeper on while mx is high
Ng3km eg3b bckb eg3bkn vss nmos_rvt l=20n nfin=1  $ keeper on while mx is high
Ng3kn eg3bkn eg3 vss vss nmos_rvt l=20n nfin=1   $ latch keeper
Ng4tn deg4 bck eg4b vss nmos_rvt l=20n nfin=2   $ latch TG, 2 fins: eg4b is itself an enable line (four or one PMOS gates)
Ng4tp deg4 bckb eg4b vdd pmos_rvt l=20n nfin=2  $ latch TG
Ng4lip eg4 eg4b vdd vdd pmos_rvt l=20n nfin=2   $ latch inverter, 2 fins: drives the NMOS enables of four (position) or one (group) tristates
Ng4lin eg4 eg4b vss vss nmos_rvt l=20n nfin=2   $ latch inverter, 2 fins: drives the NMOS enables of four (position) or one (group) tristates
Ng4kp eg4bkp eg4 vdd vdd pmos_rvt l=20n nfin=1   $ latch keeper, 1 fin: holds only
Ng4kq eg4b bck eg4bkp vdd pmos_rvt l=20n nfin=1   $ keeper on while mx is high
Ng4km eg4b bckb eg4bkn vss nmos_rvt l=20n nfin=1  $ keeper on while mx is high
Ng4kn eg4bkn eg4 vss vss nmos_rvt l=20n nfin=1   $ latch keeper
Ng5tn deg5 bck eg5b vss nmos_rvt l=20n nfin=2   $ latch TG, 2 fins: eg5b is itself an enable line (four or one PMOS gates)
Ng5tp deg5 bckb eg5b vdd pmos_rvt l=20n nfin=2  $ latch TG
Ng5lip eg5 eg5b vdd vdd pmos_rvt l=20n nfin=2   $ latch inverter, 2 fins: drives the NMOS enables of four (position) or one (group) tristates
Ng5lin eg5 eg5b vss vss nmos_rvt l=20n nfin=2   $ latch inverter, 2 fins: drives the NMOS enables of four (position) or one (group) tristates
Ng5kp eg5bkp eg5 vdd vdd pmos_rvt l=20n nfin=1   $ latch keeper, 1 fin: holds only
Ng5kq eg5b bck eg5bkp vdd pmos_rvt l=20n nfin=1   $ keeper on while mx is high
Ng5km eg5b bckb eg5bkn vss nmos_rvt l=20n nfin=1  $ keeper on while mx is high
Ng5kn eg5bkn eg5 vss vss nmos_rvt l=20n nfin=1   $ latch keeper
* wire load on every local net
Cw0 t0p vss {cwire}
Cw1 t0n vss {cwire}
Cw2 t1p vss {cwire}
Cw3 t1n vss {cwire}
Cw4 t2p vss {cwire}
Cw5 t2n vss {cwire}
Cw6 t3p vss {cwire}
Cw7 t3n vss {cwire}
Cw8 t4p vss {cwire}
Cw9 t4n vss {cwire}
Cw10 t5p vss {cwire}
Cw11 t5n vss {cwire}
Cw12 t6p vss {cwire}
Cw13 t6n vss {cwire}
Cw14 t7p vss {cwire}
Cw15 t7n vss {cwire}
Cw16 t8p vss {cwire}
Cw17 t8n vss {cwire}
Cw18 t9p vss {cwire}
Cw19 t9n vss {cwire}
Cw20 t10p vss {cwire}
Cw21 t10n vss {cwire}
Cw22 t11p vss {cwire}
Cw23 t11n vss {cwire}
Cw24 t12p vss {cwire}
Cw25 t12n vss {cwire}
Cw26 t13p vss {cwire}
Cw27 t13n vss {cwire}
Cw28 t14p vss {cwire}
Cw29 t14n vss {cwire}
Cw30 t15p vss {cwire}
Cw31 t15n vss {cwire}
Cw32 t16p vss {cwire}
Cw33 t16n vss {cwire}
Cw34 t17p vss {cwire}
Cw35 t17n vss {cwire}
Cw36 t18p vss {cwire}
Cw37 t18n vss {cwire}
Cw38 t19p vss {cwire}
Cw39 t19n vss {cwire}
Cw40 t20p vss {cwire}
Cw41 t20n vss {cwire}
Cw42 t21p vss {cwire}
Cw43 t21n vss {cwire}
Cw44 t22p vss {cwire}
Cw45 t22n vss {cwire}
Cw46 t23p vss {cwire}
Cw47 t23n vss {cwire}
Cw48 g0 vss {cwire}
Cw49 g1 vss {cwire}
Cw50 g2 vss {cwire}
Cw51 g3 vss {cwire}
Cw52 g4 vss {cwire}
Cw53 g5 vss {cwire}
Cw54 u0p vss {cwire}
Cw55 u0n vss {cwire}
Cw56 u1p vss {cwire}
Cw57 u1n vss {cwire}
Cw58 u2p vss {cwire}
Cw59 u2n vss {cwire}
Cw60 u3p vss {cwire}
Cw61 u3n vss {cwire}
Cw62 u4p vss {cwire}
Cw63 u4n vss {cwire}
Cw64 u5p vss {cwire}
Cw65 u5n vss {cwire}
Cw66 mx vss {cwire}
Cw67 mxb vss {cwire}
Cw68 bck vss {cwire}
Cw69 bckb vss {cwire}
Cw70 ackb vss {cwire}
Cw71 ack vss {cwire}
Cw72 s0n vss {cwire}
Cw73 s1n vss {cwire}
Cw74 s2n vss {cwire}
Cw75 s3n vss {cwire}
Cw76 s4n vss {cwire}
Cw77 dg1x vss {cwire}
Cw78 dg1a vss {cwire}
Cw79 dg1b vss {cwire}
Cw80 dg1 vss {cwire}
Cw81 dg0x vss {cwire}
Cw82 dg0a vss {cwire}
Cw83 dg0b vss {cwire}
Cw84 dg0 vss {cwire}
Cw85 nj2x vss {cwire}
Cw86 nj2a vss {cwire}
Cw87 nj2 vss {cwire}
Cw88 dj2 vss {cwire}
Cw89 nj1x vss {cwire}
Cw90 nj1a vss {cwire}
Cw91 nj1b vss {cwire}
Cw92 nj1 vss {cwire}
Cw93 dj1 vss {cwire}
Cw94 dj0x vss {cwire}
Cw95 dj0a vss {cwire}
Cw96 dj0 vss {cwire}
Cw97 mag1 vss {cwire}
Cw98 mag1b vss {cwire}
Cw99 ag1b vss {cwire}
Cw100 ag1 vss {cwire}
Cw101 mag1kp vss {cwire}
Cw102 mag1kn vss {cwire}
Cw103 ag1bkp vss {cwire}
Cw104 ag1bkn vss {cwire}
Cw105 mag0 vss {cwire}
Cw106 mag0b vss {cwire}
Cw107 ag0b vss {cwire}
Cw108 ag0 vss {cwire}
Cw109 mag0kp vss {cwire}
Cw110 mag0kn vss {cwire}
Cw111 ag0bkp vss {cwire}
Cw112 ag0bkn vss {cwire}
Cw113 maj2 vss {cwire}
Cw114 maj2b vss {cwire}
Cw115 aj2b vss {cwire}
Cw116 aj2 vss {cwire}
Cw117 maj2kp vss {cwire}
Cw118 maj2kn vss {cwire}
Cw119 aj2bkp vss {cwire}
Cw120 aj2bkn vss {cwire}
Cw121 maj1 vss {cwire}
Cw122 maj1b vss {cwire}
Cw123 aj1b vss {cwire}
Cw124 aj1 vss {cwire}
Cw125 maj1kp vss {cwire}
Cw126 maj1kn vss {cwire}
Cw127 aj1bkp vss {cwire}
Cw128 aj1bkn vss {cwire}
Cw129 maj0 vss {cwire}
Cw130 maj0b vss {cwire}
Cw131 aj0b vss {cwire}
Cw132 aj0 vss {cwire}
Cw133 maj0kp vss {cwire}
Cw134 maj0kn vss {cwire}
Cw135 aj0bkp vss {cwire}
Cw136 aj0bkn vss {cwire}
Cw137 dep0x vss {cwire}
Cw138 dep0 vss {cwire}
Cw139 dep1x vss {cwire}
Cw140 dep1 vss {cwire}
Cw141 dep2x vss {cwire}
Cw142 dep2 vss {cwire}
Cw143 dep3x vss {cwire}
Cw144 dep3 vss {cwire}
Cw145 deg0x vss {cwire}
Cw146 deg0 vss {cwire}
Cw147 deg1x vss {cwire}
Cw148 deg1 vss {cwire}
Cw149 deg2x vss {cwire}
Cw150 deg2 vss {cwire}
Cw151 deg3x vss {cwire}
Cw152 deg3 vss {cwire}
Cw153 deg4x vss {cwire}
Cw154 deg4 vss {cwire}
Cw155 deg5x vss {cwire}
Cw156 deg5 vss {cwire}
Cw157 ep0b vss {cwire}
Cw158 ep0 vss {cwire}
Cw159 ep0bkp vss {cwire}
Cw160 ep0bkn vss {cwire}
Cw161 ep1b vss {cwire}
Cw162 ep1 vss {cwire}
Cw163 ep1bkp vss {cwire}
Cw164 ep1bkn vss {cwire}
Cw165 ep2b vss {cwire}
Cw166 ep2 vss {cwire}
Cw167 ep2bkp vss {cwire}
Cw168 ep2bkn vss {cwire}
Cw169 ep3b vss {cwire}
Cw170 ep3 vss {cwire}
Cw171 ep3bkp vss {cwire}
Cw172 ep3bkn vss {cwire}
Cw173 eg0b vss {cwire}
Cw174 eg0 vss {cwire}
Cw175 eg0bkp vss {cwire}
Cw176 eg0bkn vss {cwire}
Cw177 eg1b vss {cwire}
Cw178 eg1 vss {cwire}
Cw179 eg1bkp vss {cwire}
Cw180 eg1bkn vss {cwire}
Cw181 eg2b vss {cwire}
Cw182 eg2 vss {cwire}
Cw183 eg2bkp vss {cwire}
Cw184 eg2bkn vss {cwire}
Cw185 eg3b vss {cwire}
Cw186 eg3 vss {cwire}
Cw187 eg3bkp vss {cwire}
Cw188 eg3bkn vss {cwire}
Cw189 eg4b vss {cwire}
Cw190 eg4 vss {cwire}
Cw191 eg4bkp vss {cwire}
Cw192 eg4bkn vss {cwire}
Cw193 eg5b vss {cwire}
Cw194 eg5 vss {cwire}
Cw195 eg5bkp vss {cwire}
Cw196 eg5bkn vss {cwire}
.ends pmux
