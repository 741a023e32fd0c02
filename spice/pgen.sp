* pgen: injection pulse generator with a sampling clock that marks the pulse centre.
* Ports (architecture order): in en pulse_b samp vdd vss
*   in       delayed reference from the DCDL (full CMOS); each rising edge makes one pulse
*   en       injection enable, full CMOS, active high; it gates the pulse only (samp keeps
*            running with en low, so the DCDL can be trimmed with injection off)
*   pulse_b  active-low pulse of about a quarter output period (~80 ps at tt; ~a quarter of
*            3.0 GHz) on the gate of the main ring's stage-1 injection switch (injsw, PMOS)
*   samp     clock of the sampler and phsnap: its rising edge marks the centre of pulse_b
* The architecture's half-step option for round-to-nearest decisions has no port in the
* architecture's block list, so it is left out of this cell.
* Topology:
*   pulse:  x = NAND3(in, ed, en); pulse_b = x through two inverters (B1, B2). The pulse starts
*           when in rises (x falls through the NMOS stack) and ends when ed, in delayed and
*           inverted by the chain, falls (x rises through one PMOS).
*   chain:  S0 (fast inverter, delay d0), then S1..S12, twelve equal slow stages (delay d each):
*           ed = node after S12 (13 inversions, falls at d0 + 12d after in rises).
*   samp:   the chain's midpoint node m6 (after S6, 7 inversions, falls at d0 + 6d) drives a
*           replica of the NAND3 (tap in ed's position, the other inputs high) and a replica of
*           B1, B2 with a matched load: samp rises at d0 + 6d + t(NAND rise) + t(B1, B2).
*           The pulse centre is (t(start) + t(end))/2 = d0/2 + 6d + mean of the NAND's and
*           buffers' fall and rise delays, so samp - centre = d0/2 + (rise - fall)/2 of the
*           gate and buffers: S0 is the fast stage that absorbs that half-difference. The tap's
*           replica NAND loads m6 as the real NAND loads ed, so S6 and S12 match.
*   Matched load: B2 and its replica B2r are equal; samp's next stages (sampler clock, phsnap's
*   clock buffer) load samp; pulse_b carries the injsw gate and Cdm, a dummy gate load equal to
*   the difference (sized in benches/pgen.sp).
* Budget: PFD + pump + DCDL + pgen 0.3 mW at tt; pgen switches ~40 small gates at 250 MHz.
.subckt pgen in en pulse_b samp vdd vss
* fast first stage S0
NS0p c0 in vdd vdd pmos_rvt l=20n nfin=1   $ S0: fast (d0 ~ 3 ps), absorbs the NAND/buffer rise-fall half-difference
NS0n c0 in vss vss nmos_rvt l=20n nfin=1   $ S0
* slow stages S1..S12: equal 1-fin inverters
NS1p c1 c0 vdd vdd pmos_rvt l=20n nfin=1   $ S1: 1 fin (the smallest device), ~6.5 ps a stage at tt
NS1n c1 c0 vss vss nmos_rvt l=20n nfin=1   $ S1
NS2p c2 c1 vdd vdd pmos_rvt l=20n nfin=1   $ S2: as S1
NS2n c2 c1 vss vss nmos_rvt l=20n nfin=1   $ S2
NS3p c3 c2 vdd vdd pmos_rvt l=20n nfin=1   $ S3: as S1
NS3n c3 c2 vss vss nmos_rvt l=20n nfin=1   $ S3
NS4p c4 c3 vdd vdd pmos_rvt l=20n nfin=1   $ S4: as S1
NS4n c4 c3 vss vss nmos_rvt l=20n nfin=1   $ S4
NS5p c5 c4 vdd vdd pmos_rvt l=20n nfin=1   $ S5: as S1
NS5n c5 c4 vss vss nmos_rvt l=20n nfin=1   $ S5
NS6p m6 c5 vdd vdd pmos_rvt l=20n nfin=1   $ S6: as S1; its output m6 is the midpoint that samp is taken from
NS6n m6 c5 vss vss nmos_rvt l=20n nfin=1   $ S6
NS7p c7 m6 vdd vdd pmos_rvt l=20n nfin=1   $ S7: as S1
NS7n c7 m6 vss vss nmos_rvt l=20n nfin=1   $ S7
NS8p c8 c7 vdd vdd pmos_rvt l=20n nfin=1   $ S8: as S1
NS8n c8 c7 vss vss nmos_rvt l=20n nfin=1   $ S8
NS9p c9 c8 vdd vdd pmos_rvt l=20n nfin=1   $ S9: as S1
NS9n c9 c8 vss vss nmos_rvt l=20n nfin=1   $ S9
NS10p c10 c9 vdd vdd pmos_rvt l=20n nfin=1   $ S10: as S1
NS10n c10 c9 vss vss nmos_rvt l=20n nfin=1   $ S10
NS11p c11 c10 vdd vdd pmos_rvt l=20n nfin=1   $ S11: as S1
NS11n c11 c10 vss vss nmos_rvt l=20n nfin=1   $ S11
NS12p ed c11 vdd vdd pmos_rvt l=20n nfin=1   $ S12: as S1; its output ed is in delayed and inverted
NS12n ed c11 vss vss nmos_rvt l=20n nfin=1   $ S12
* start path: in delayed by two fast inverters (SA1, SA2) so that the pulse starts d_a later;
* samp - centre = d0/2 - d_a + (rise - fall)/2 of the gate and buffers, nulled by SA1/SA2's size
NA1p a1 in vdd vdd pmos_rvt l=20n nfin=4   $ SA1: 4 fins
NA1n a1 in vss vss nmos_rvt l=20n nfin=4   $ SA1
NA2p a2 a1 vdd vdd pmos_rvt l=20n nfin=8   $ SA2: 8 fins drive the NAND's 'in' input (5 fins)
NA2n a2 a1 vss vss nmos_rvt l=20n nfin=8   $ SA2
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
* replica path for samp: NAND3 with m6 in ed's position, in and en positions tied high
NRp1 y vdd vdd vdd pmos_rvt l=20n nfin=2   $ replica of NGp1 (gate high: off, its drain load kept)
NRp2 y m6 vdd vdd pmos_rvt l=20n nfin=2    $ replica of NGp2: samp's edge comes through it
NRp3 y vdd vdd vdd pmos_rvt l=20n nfin=2   $ replica of NGp3 (off)
NRn1 y vdd h1 vss nmos_rvt l=20n nfin=3    $ replica of NGn1 (on, as in during the pulse)
NRn2 h1 m6 h2 vss nmos_rvt l=20n nfin=3    $ replica of NGn2
NRn3 h2 vdd vss vss nmos_rvt l=20n nfin=3  $ replica of NGn3 (on, as en high)
NDmp dm pulse_b vdd vdd pmos_rvt l=20n nfin=2  $ dummy inverter on pulse_b (gate load only): matches samp's heavier next stages
NDmn dm pulse_b vss vss nmos_rvt l=20n nfin=2  $ dummy inverter, NMOS half
NR1p yb y vdd vdd pmos_rvt l=20n nfin=2    $ replica of B1
NR1n yb y vss vss nmos_rvt l=20n nfin=2    $ replica of B1
NR2p samp yb vdd vdd pmos_rvt l=20n nfin=4 $ replica of B2
NR2n samp yb vss vss nmos_rvt l=20n nfin=4 $ replica of B2
Cw1 c0 vss {cwire}
Cw2 c1 vss {cwire}
Cw3 c2 vss {cwire}
Cw4 c3 vss {cwire}
Cw5 c4 vss {cwire}
Cw6 c5 vss {cwire}
Cw7 m6 vss {cwire}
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
Cw20 h1 vss {cwire}
Cw21 h2 vss {cwire}
Cw26 dm vss {cwire}
Cw27 a1 vss {cwire}
Cw28 a2 vss {cwire}
.ends pgen
