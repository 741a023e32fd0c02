* pgen: injection pulse generator, and the sampling clock samp placed so that the sampler's decision
* flips where a pulse moves nothing.
* Ports (architecture order, with the half-step input after en): in en half pulse_b samp vdd vss
*   in       delayed reference from the DCDL (full CMOS); each rising edge makes one pulse
*   en       injection enable, full CMOS, active high; it gates the pulse only (samp keeps
*            running with en low, so the DCDL can be trimmed with injection off)
*   half     half-step option, full CMOS, static (the logic's samp_half): high delays samp by
*            half a DCDL step (about 0.5 ps at tt), so that a decision at code c tests c + 1/2
*            (round to nearest, design review R5); it moves samp only, never the pulse
*   pulse_b  active-low pulse, twelve 1-fin inverter delays wide (79 / 110 / 58 ps at tt / ss / ff
*            in place), on the gate of the main ring's stage-1 injection switch (injsw, PMOS)
*   samp     clock of the sampler and phsnap; its rising edge comes before the pulse's centre by
*            the sampler's own aperture (the StrongARM decides as if it sampled 9.5 ps after samp
*            crosses vdd/2 at tt, 13.6 ps at ss, 7.2 ps at ff: trim bench) less the pulse's
*            no-shift offset, so that the trim's flip marks the point where a pulse moves nothing
*            (design review R16; doc/notes/injtime-noshift.md)
* Topology:
*   pulse:  x = NAND3(in, ed, en); pulse_b = x through two inverters (B1, B2). The pulse starts
*           when in rises (x falls through the NMOS stack) and ends when ed, in delayed and
*           inverted by the chain, falls (x rises through one PMOS).
*   chain:  S0 (fast inverter), then S1..S12, twelve equal 1-fin stages (delay d each): ed = node
*           after S12 (13 inversions, falls at d0 + 12d after in rises).
*   samp:   taken from c4 (after S4, 5 inversions, falls at d0 + 4d) through Y (an inverter that
*           loads c4 as the NAND's ed input loads ed), B1r, the half-step stage H1 (a 1-fin
*           inverter whose output carries the switched 1-fin load), H2 and B2r (as B2). As landed,
*           samp came from the chain's midpoint through replicas of the NAND3, B1 and B2, at the
*           pulse centre; now SA1/SA2 start the pulse later and a gate on c8 ends it as much later,
*           and samp leads the centre by 5.4 / 7.6 / 4.0 ps (pgen bench, tt / ss / ff): a lead of
*           inverter delays, which scales with device speed as the sampler's aperture does
*           (9.5 / 13.6 / 7.2 ps at tt / ss / ff against pgen's width 79 / 110 / 58 ps).
*   half:   H1 drives h up through one fin, like the DCDL's I2 drives nb; a PMOS of 1 fin with its
*           gate on h and source and drain on the buffered half bit is the DCDL's least step load
*           (2 fins on a 1-fin driver) halved, so it adds half a DCDL step and follows its spread.
* Why samp does not sit at the pulse centre: the sampler's decision is taken an aperture after
*   samp, and a pulse moves nothing when its centre is a few ps before the ring's undisturbed
*   crossing (inj bench); both are measured in place at every corner (benches/trim.sp,
*   benches/inj.sp) and the residual is in doc/injtime-design.md.
* Budget: PFD + pump + DCDL + pgen 0.3 mW at tt; pgen switches ~45 small gates at 250 MHz
*   (pgen bench: power at 250 MHz).
.subckt pgen in en half pulse_b samp vdd vss
* fast first stage S0
NS0p c0 in vdd vdd pmos_rvt l=20n nfin=1   $ S0: first stage, 1 fin (its load is S1 alone)
NS0n c0 in vss vss nmos_rvt l=20n nfin=1   $ S0
* slow stages S1..S12: equal 1-fin inverters
NS1p c1 c0 vdd vdd pmos_rvt l=20n nfin=1   $ S1: 1 fin (the smallest device), ~6.5 ps a stage at tt
NS1n c1 c0 vss vss nmos_rvt l=20n nfin=1   $ S1
NS2p c2 c1 vdd vdd pmos_rvt l=20n nfin=1   $ S2: as S1
NS2n c2 c1 vss vss nmos_rvt l=20n nfin=1   $ S2
NS3p c3 c2 vdd vdd pmos_rvt l=20n nfin=1   $ S3: as S1
NS3n c3 c2 vss vss nmos_rvt l=20n nfin=1   $ S3
NS4p c4 c3 vdd vdd pmos_rvt l=20n nfin=1   $ S4: as S1; its output c4 is samp's tap
NS4n c4 c3 vss vss nmos_rvt l=20n nfin=1   $ S4
NS5p c5 c4 vdd vdd pmos_rvt l=20n nfin=1   $ S5: as S1
NS5n c5 c4 vss vss nmos_rvt l=20n nfin=1   $ S5
NS6p c6 c5 vdd vdd pmos_rvt l=20n nfin=1   $ S6: as S1
NS6n c6 c5 vss vss nmos_rvt l=20n nfin=1   $ S6
NS7p c7 c6 vdd vdd pmos_rvt l=20n nfin=1   $ S7: as S1
NS7n c7 c6 vss vss nmos_rvt l=20n nfin=1   $ S7
NS8p c8 c7 vdd vdd pmos_rvt l=20n nfin=1   $ S8: as S1
NS8n c8 c7 vss vss nmos_rvt l=20n nfin=1   $ S8
NE8p e8 c8 vdd vdd pmos_rvt l=20n nfin=1   $ extra load on c8 (a 1+1-fin gate): the pulse ends as much later as SA1/SA2 start it later, so the width stays
NE8n e8 c8 vss vss nmos_rvt l=20n nfin=1   $ as above
NS9p c9 c8 vdd vdd pmos_rvt l=20n nfin=1   $ S9: as S1
NS9n c9 c8 vss vss nmos_rvt l=20n nfin=1   $ S9
NS10p c10 c9 vdd vdd pmos_rvt l=20n nfin=1   $ S10: as S1
NS10n c10 c9 vss vss nmos_rvt l=20n nfin=1   $ S10
NS11p c11 c10 vdd vdd pmos_rvt l=20n nfin=1   $ S11: as S1
NS11n c11 c10 vss vss nmos_rvt l=20n nfin=1   $ S11
NS12p ed c11 vdd vdd pmos_rvt l=20n nfin=1   $ S12: as S1; its output ed is in delayed and inverted
NS12n ed c11 vss vss nmos_rvt l=20n nfin=1   $ S12
* start path: in delayed by two fast inverters (SA1, SA2) so that the pulse starts d_a later
* (they set where the pulse starts against the chain, and with it the width and the centre)
NA1p a1 in vdd vdd pmos_rvt l=20n nfin=2   $ SA1: 2 fins; SA1 and SA2 set the pulse's start, and with the load on c8 its place against samp
NA1n a1 in vss vss nmos_rvt l=20n nfin=2   $ SA1
NA2p a2 a1 vdd vdd pmos_rvt l=20n nfin=4   $ SA2: 4 fins drive the NAND's 'in' input (5 fins)
NA2n a2 a1 vss vss nmos_rvt l=20n nfin=4   $ SA2
* pulse gate x = NAND3(in, ed, en); stack order from x: in, ed, en
NGp1 x a2 vdd vdd pmos_rvt l=20n nfin=2    $ 2 fins: pull-ups equal for the three inputs
NGp2 x ed vdd vdd pmos_rvt l=20n nfin=2    $ ends the pulse (x rises); the replica copies it
NGp3 x en vdd vdd pmos_rvt l=20n nfin=2    $ en low holds x high: no pulse
NGn1 x a2 g1 vss nmos_rvt l=20n nfin=3     $ 3 fins: a 3-stack pulls x down in ~3 ps
NGn2 g1 ed g2 vss nmos_rvt l=20n nfin=3    $ 3-stack, middle
NGn3 g2 en vss vss nmos_rvt l=20n nfin=3   $ 3-stack, bottom (static en)
NB1p xb x vdd vdd pmos_rvt l=20n nfin=2    $ B1: 2 fins
NB1n xb x vss vss nmos_rvt l=20n nfin=2    $ B1
NB2p pulse_b xb vdd vdd pmos_rvt l=20n nfin=4  $ B2: 4 fins drive the 4-fin injsw gate and wire with ~5 ps edges
NB2n pulse_b xb vss vss nmos_rvt l=20n nfin=4  $ B2
* samp path, from c4: an inverter (Y), then B1r, the half-step stage H1, H2 and B2r; the old
* replica of the NAND3 and B1 (which put samp at the centre) gave way to plain fast inverters
NYp y c4 vdd vdd pmos_rvt l=20n nfin=2     $ Y: 2 fins P, 3 N: loads c4 as the NAND's ed input loads ed, so S4 and S12 match
NYn y c4 vss vss nmos_rvt l=20n nfin=3     $ Y
NDmp dm pulse_b vdd vdd pmos_rvt l=20n nfin=2  $ dummy inverter on pulse_b (gate load only): matches samp's heavier next stages
NDmn dm pulse_b vss vss nmos_rvt l=20n nfin=2  $ dummy inverter, NMOS half
NR1p yb y vdd vdd pmos_rvt l=20n nfin=2    $ B1r: 2 fins (H1's 1-fin gate is its load)
NR1n yb y vss vss nmos_rvt l=20n nfin=2    $ B1r
* half-step stage: H1 pulls h up through one fin (as the DCDL's I2 pulls nb); the switched load
NH1p h yb vdd vdd pmos_rvt l=20n nfin=1    $ H1: 1 fin, the DCDL's I2 driver, so that the load below gives half its least step
NH1n h yb vss vss nmos_rvt l=20n nfin=1    $ H1
NHL hy h hy vdd pmos_rvt l=20n nfin=1      $ half-step load: 1 fin against the DCDL's 2-fin least step (inverted channel only with hy high)
NH2p hs h vdd vdd pmos_rvt l=20n nfin=4    $ H2: 4 fins restore the slow h edge and drive B2r
NH2n hs h vss vss nmos_rvt l=20n nfin=4    $ H2
NR2p samp hs vdd vdd pmos_rvt l=20n nfin=4 $ B2r: samp's driver, as B2 drives pulse_b
NR2n samp hs vss vss nmos_rvt l=20n nfin=4 $ B2r
* half bit buffers (static): two inverters, so the sense is direct and the port sees one gate
NQ1p hx half vdd vdd pmos_rvt l=20n nfin=1 $ static, 1 fin
NQ1n hx half vss vss nmos_rvt l=20n nfin=1 $ static
NQ2p hy hx vdd vdd pmos_rvt l=20n nfin=1   $ 1 fin holds hy against the load's coupling (the DCDL's LSB buffer)
NQ2n hy hx vss vss nmos_rvt l=20n nfin=1   $ as above
Cw1 c0 vss {cwire}
Cw2 c1 vss {cwire}
Cw3 c2 vss {cwire}
Cw4 c3 vss {cwire}
Cw5 c4 vss {cwire}
Cw6 c5 vss {cwire}
Cw7 c6 vss {cwire}
Cw8 c7 vss {cwire}
Cw9 c8 vss {cwire}
Cw10 c9 vss {cwire}
Cw11 c10 vss {cwire}
Cw12 c11 vss {cwire}
Cw13 ed vss {cwire}
Cw14 x vss {cwire}
Cw15 xb vss {cwire}
Cw16 y vss {cwire}
Cw17 yb vss {cwire}
Cw18 g1 vss {cwire}
Cw19 g2 vss {cwire}
Cw26 dm vss {cwire}
Cw27 a1 vss {cwire}
Cw28 a2 vss {cwire}
Cw29 h vss {cwire}
Cw30 hs vss {cwire}
Cw31 hx vss {cwire}
Cw32 hy vss {cwire}
Cw33 e8 vss {cwire}
.ends pgen
