* kicksync: kick retimer of SUCIL (design review R14, second review case 1).
* The logic only requests kicks, on the reference clock, asynchronously to the rings. kicksync
* holds each auxiliary ring's kick while its request is high, and times each release from a
* buffered main-ring phase, so that the release falls at a set fraction of the ring's period
* whatever the ring's frequency.
* Ports (in this order):
*   ck1 ck2      buffered main-ring phases (phbuf outputs, full CMOS) that time the releases of
*                kick1 and kick2: bp0 (ph0, main ring stage 1 outp) and bp3 (ph3, stage 2 outp,
*                T/8 later). Each is loaded by one 2-fin inverter only.
*   req1 req2    kick requests from the logic (kick_req[0], kick_req[1]; full CMOS, reference
*                clock domain, active high)
*   kick1 kick2  kicks into the auxiliary rings (tro's kick1 kick2; active high: held, the ring
*                stops; released, it restarts from the kicked state)
*   vdd vss
* Function, each channel (req, ck, kick):
*   req rises -> kick rises at once (the flip-flops' asynchronous set; no clock needed, so a
*     request holds the ring even before the main ring runs);
*   req falls -> kick falls at the second rising edge of ck after it: s1 (D tied low) clears at
*     the first edge, s2 (D = s1) at the second, and kick follows s2 through two inverters.
*   The release is therefore taken from a rising edge of ck, i.e. at a fixed phase of the main
*   ring, plus this block's own delay (clock inverters, slave gate, output inverters, about
*   40 ps at tt) and the phase buffer's (about 45 ps at tt). The fixed part in picoseconds is a
*   larger fraction of a short period; the aux rings' own restart delay grows with frequency
*   in the same sense, so the chosen phases (bp0, bp3) keep each release inside its window
*   from the slowest start-up frequency to the fastest (doc/kick-design.md).
* Metastability: req is asynchronous to ck. Only s1 can go metastable (its set is released at
*   an arbitrary instant against ck's edge); s2 samples s1 a whole ring period later (>= 180 ps
*   at 5.5 GHz, against a resolution time constant of a few ps), and s2 itself never sees a
*   changing input at its edge (its D, s1, is still high then). A late resolution of s1 delays
*   the release by one ring period, which lands at the same phase.
* Flip-flop: static transmission-gate master-slave, positive edge (master transparent while ck
*   is low), the cell of phsnap and the divider, with an asynchronous set: the master's
*   inverter is a NOR with the set (mb = NOR(m, set)), the slave's output inverter a NAND with
*   set's complement (q = NAND(sb, setn)); both keepers are clocked inverters.
* DC state: with req high, every node of the block is set (a single operating point). With req
*   low and ck idle (low), each slave holds what it holds: a run from DC with req low gives
*   .ic v(X.q1_1) = 0 v(X.q2_1) = 0 (and _2) or starts with a request.
* Wire loads: every local net carries {cwire}; the ports get theirs at the level above.
* Budget: no share in the architecture's table; its clock inverters and flip-flop clock gates
*   toggle at the ring frequency (a few uW at tt, 3.0 GHz); the data nodes do not toggle
*   once the kicks are released.
.subckt kicksync ck1 ck2 req1 req2 kick1 kick2 vdd vss
* ---- channel 1: clock buffer: ckn = NOT ck, cki = ck, both full swing; each drives 2 flip-flops ----
Ncb1p_1 ckn_1 ck1 vdd vdd pmos_rvt l=20n nfin=2    $ 2 fins: one light load on the phase buffer (its output stage has 4 fins)
Ncb1n_1 ckn_1 ck1 vss vss nmos_rvt l=20n nfin=2    $ 2 fins
Ncb2p_1 cki_1 ckn_1 vdd vdd pmos_rvt l=20n nfin=2  $ 2 fins: drives 4 TG and 4 keeper gates of 1 fin
Ncb2n_1 cki_1 ckn_1 vss vss nmos_rvt l=20n nfin=2  $ 2 fins
* ---- channel 1: request: set = req, setn = NOT req ----
Nrqp_1 setn_1 req1 vdd vdd pmos_rvt l=20n nfin=1   $ 1 fin: drives 2 NAND gates; the set's own delay does not time the release
Nrqn_1 setn_1 req1 vss vss nmos_rvt l=20n nfin=1   $ 1 fin
* ---- channel 1: s1: master m1 (holds NOT kick), gate a1 = NAND(m1, setn) = kick; slave x1 (kick), gate y1 = NOR(x1, set) = NOT kick ----
Nm1tn_1 vdd ckn_1 m1_1 vss nmos_rvt l=20n nfin=1   $ master TG, D tied to vdd ('no kick'), transparent while ck is low
Nm1tp_1 vdd cki_1 m1_1 vdd pmos_rvt l=20n nfin=1   $ master TG, PMOS half (passes the 1)
Nm1a_1 a1_1 m1_1 vdd vdd pmos_rvt l=20n nfin=1     $ NAND(m1, setn): parallel PMOS, 1 fin
Nm1b_1 a1_1 setn_1 vdd vdd pmos_rvt l=20n nfin=1   $ NAND parallel PMOS on setn: a1 = 1 (kick) while req is high
Nm1c_1 a1_1 m1_1 w1_1 vss nmos_rvt l=20n nfin=2    $ NAND series NMOS, 2 fins each (two in series act as one)
Nm1d_1 w1_1 setn_1 vss vss nmos_rvt l=20n nfin=2   $ NAND series NMOS on setn
Nk1a_1 m1_1 a1_1 k1p_1 vdd pmos_rvt l=20n nfin=1   $ master keeper (clocked inverter, on while ck is high), 1 fin: holds only
Nk1b_1 k1p_1 ckn_1 vdd vdd pmos_rvt l=20n nfin=1   $ keeper clock PMOS
Nk1c_1 m1_1 a1_1 k1n_1 vss nmos_rvt l=20n nfin=1   $ keeper NMOS
Nk1d_1 k1n_1 cki_1 vss vss nmos_rvt l=20n nfin=1   $ keeper clock NMOS
Ns1tn_1 a1_1 cki_1 x1_1 vss nmos_rvt l=20n nfin=1  $ slave TG, on while ck is high
Ns1tp_1 a1_1 ckn_1 x1_1 vdd pmos_rvt l=20n nfin=1  $ slave TG, PMOS half
Ns1a_1 y1_1 x1_1 z1_1 vdd pmos_rvt l=20n nfin=2    $ NOR(x1, set): series PMOS, 2 fins each (two in series act as one)
Ns1b_1 z1_1 req1 vdd vdd pmos_rvt l=20n nfin=2     $ NOR series PMOS on set
Ns1c_1 y1_1 x1_1 vss vss nmos_rvt l=20n nfin=1     $ NOR parallel NMOS
Ns1d_1 y1_1 req1 vss vss nmos_rvt l=20n nfin=1     $ NOR parallel NMOS on set: y1 = 0 (kick) while req is high
Nk2a_1 x1_1 y1_1 k2p_1 vdd pmos_rvt l=20n nfin=1   $ slave keeper (clocked inverter, on while ck is low), 1 fin
Nk2b_1 k2p_1 cki_1 vdd vdd pmos_rvt l=20n nfin=1   $ keeper clock PMOS
Nk2c_1 x1_1 y1_1 k2n_1 vss nmos_rvt l=20n nfin=1   $ keeper NMOS
Nk2d_1 k2n_1 ckn_1 vss vss nmos_rvt l=20n nfin=1   $ keeper clock NMOS
* ---- channel 1: s2: D = y1 (NOT kick of s1); master m2, gate a2; slave x2, gate y2 (same cell) ----
Nm2tn_1 y1_1 ckn_1 m2_1 vss nmos_rvt l=20n nfin=1  $ master TG
Nm2tp_1 y1_1 cki_1 m2_1 vdd pmos_rvt l=20n nfin=1  $ master TG, PMOS half
Nm2a_1 a2_1 m2_1 vdd vdd pmos_rvt l=20n nfin=1     $ NAND(m2, setn) parallel PMOS
Nm2b_1 a2_1 setn_1 vdd vdd pmos_rvt l=20n nfin=1   $ NAND parallel PMOS on setn
Nm2c_1 a2_1 m2_1 w2_1 vss nmos_rvt l=20n nfin=2    $ NAND series NMOS
Nm2d_1 w2_1 setn_1 vss vss nmos_rvt l=20n nfin=2   $ NAND series NMOS on setn
Nk3a_1 m2_1 a2_1 k3p_1 vdd pmos_rvt l=20n nfin=1   $ master keeper
Nk3b_1 k3p_1 ckn_1 vdd vdd pmos_rvt l=20n nfin=1   $ keeper clock PMOS
Nk3c_1 m2_1 a2_1 k3n_1 vss nmos_rvt l=20n nfin=1   $ keeper NMOS
Nk3d_1 k3n_1 cki_1 vss vss nmos_rvt l=20n nfin=1   $ keeper clock NMOS
Ns2tn_1 a2_1 cki_1 x2_1 vss nmos_rvt l=20n nfin=1  $ slave TG
Ns2tp_1 a2_1 ckn_1 x2_1 vdd pmos_rvt l=20n nfin=1  $ slave TG, PMOS half
Ns2a_1 y2_1 x2_1 z2_1 vdd pmos_rvt l=20n nfin=2    $ NOR(x2, set) series PMOS
Ns2b_1 z2_1 req1 vdd vdd pmos_rvt l=20n nfin=2     $ NOR series PMOS on set
Ns2c_1 y2_1 x2_1 vss vss nmos_rvt l=20n nfin=1     $ NOR parallel NMOS
Ns2d_1 y2_1 req1 vss vss nmos_rvt l=20n nfin=1     $ NOR parallel NMOS on set
Nk4a_1 x2_1 y2_1 k4p_1 vdd pmos_rvt l=20n nfin=1   $ slave keeper
Nk4b_1 k4p_1 cki_1 vdd vdd pmos_rvt l=20n nfin=1   $ keeper clock PMOS
Nk4c_1 x2_1 y2_1 k4n_1 vss nmos_rvt l=20n nfin=1   $ keeper NMOS
Nk4d_1 k4n_1 ckn_1 vss vss nmos_rvt l=20n nfin=1   $ keeper clock NMOS
* ---- channel 1: output: kick = NOT y2, one inverter into the kick device's gate (8 fins) and the wire ----
Nd1p_1 kick1 y2_1 vdd vdd pmos_rvt l=20n nfin=2    $ 2 fins: the kick gate's ~0.5 fF in a few ps
Nd1n_1 kick1 y2_1 vss vss nmos_rvt l=20n nfin=2    $ 2 fins: the release (kick falling) is this NMOS
* ---- channel 1: wire loads of the local nets ----
Cw1_1 ckn_1 vss {cwire}
Cw2_1 cki_1 vss {cwire}
Cw3_1 setn_1 vss {cwire}
Cw4_1 m1_1 vss {cwire}
Cw5_1 a1_1 vss {cwire}
Cw6_1 w1_1 vss {cwire}
Cw7_1 k1p_1 vss {cwire}
Cw8_1 k1n_1 vss {cwire}
Cw9_1 x1_1 vss {cwire}
Cw10_1 y1_1 vss {cwire}
Cw11_1 z1_1 vss {cwire}
Cw12_1 k2p_1 vss {cwire}
Cw13_1 k2n_1 vss {cwire}
Cw14_1 m2_1 vss {cwire}
Cw15_1 a2_1 vss {cwire}
Cw16_1 w2_1 vss {cwire}
Cw17_1 k3p_1 vss {cwire}
Cw18_1 k3n_1 vss {cwire}
Cw19_1 x2_1 vss {cwire}
Cw20_1 y2_1 vss {cwire}
Cw21_1 z2_1 vss {cwire}
Cw22_1 k4p_1 vss {cwire}
Cw23_1 k4n_1 vss {cwire}
* ---- channel 2: clock buffer: ckn = NOT ck, cki = ck, both full swing; each drives 2 flip-flops ----
Ncb1p_2 ckn_2 ck2 vdd vdd pmos_rvt l=20n nfin=2    $ as channel 1
Ncb1n_2 ckn_2 ck2 vss vss nmos_rvt l=20n nfin=2    $ as channel 1
Ncb2p_2 cki_2 ckn_2 vdd vdd pmos_rvt l=20n nfin=2  $ as channel 1
Ncb2n_2 cki_2 ckn_2 vss vss nmos_rvt l=20n nfin=2  $ as channel 1
* ---- channel 2: request: set = req, setn = NOT req ----
Nrqp_2 setn_2 req2 vdd vdd pmos_rvt l=20n nfin=1   $ as channel 1
Nrqn_2 setn_2 req2 vss vss nmos_rvt l=20n nfin=1   $ as channel 1
* ---- channel 2: s1: master m1 (holds NOT kick), gate a1 = NAND(m1, setn) = kick; slave x1 (kick), gate y1 = NOR(x1, set) = NOT kick ----
Nm1tn_2 vdd ckn_2 m1_2 vss nmos_rvt l=20n nfin=1   $ as channel 1
Nm1tp_2 vdd cki_2 m1_2 vdd pmos_rvt l=20n nfin=1   $ as channel 1
Nm1a_2 a1_2 m1_2 vdd vdd pmos_rvt l=20n nfin=1     $ as channel 1
Nm1b_2 a1_2 setn_2 vdd vdd pmos_rvt l=20n nfin=1   $ as channel 1
Nm1c_2 a1_2 m1_2 w1_2 vss nmos_rvt l=20n nfin=2    $ as channel 1
Nm1d_2 w1_2 setn_2 vss vss nmos_rvt l=20n nfin=2   $ as channel 1
Nk1a_2 m1_2 a1_2 k1p_2 vdd pmos_rvt l=20n nfin=1   $ as channel 1
Nk1b_2 k1p_2 ckn_2 vdd vdd pmos_rvt l=20n nfin=1   $ as channel 1
Nk1c_2 m1_2 a1_2 k1n_2 vss nmos_rvt l=20n nfin=1   $ as channel 1
Nk1d_2 k1n_2 cki_2 vss vss nmos_rvt l=20n nfin=1   $ as channel 1
Ns1tn_2 a1_2 cki_2 x1_2 vss nmos_rvt l=20n nfin=1  $ as channel 1
Ns1tp_2 a1_2 ckn_2 x1_2 vdd pmos_rvt l=20n nfin=1  $ as channel 1
Ns1a_2 y1_2 x1_2 z1_2 vdd pmos_rvt l=20n nfin=2    $ as channel 1
Ns1b_2 z1_2 req2 vdd vdd pmos_rvt l=20n nfin=2     $ as channel 1
Ns1c_2 y1_2 x1_2 vss vss nmos_rvt l=20n nfin=1     $ as channel 1
Ns1d_2 y1_2 req2 vss vss nmos_rvt l=20n nfin=1     $ as channel 1
Nk2a_2 x1_2 y1_2 k2p_2 vdd pmos_rvt l=20n nfin=1   $ as channel 1
Nk2b_2 k2p_2 cki_2 vdd vdd pmos_rvt l=20n nfin=1   $ as channel 1
Nk2c_2 x1_2 y1_2 k2n_2 vss nmos_rvt l=20n nfin=1   $ as channel 1
Nk2d_2 k2n_2 ckn_2 vss vss nmos_rvt l=20n nfin=1   $ as channel 1
* ---- channel 2: s2: D = y1 (NOT kick of s1); master m2, gate a2; slave x2, gate y2 (same cell) ----
Nm2tn_2 y1_2 ckn_2 m2_2 vss nmos_rvt l=20n nfin=1  $ as channel 1
Nm2tp_2 y1_2 cki_2 m2_2 vdd pmos_rvt l=20n nfin=1  $ as channel 1
Nm2a_2 a2_2 m2_2 vdd vdd pmos_rvt l=20n nfin=1     $ as channel 1
Nm2b_2 a2_2 setn_2 vdd vdd pmos_rvt l=20n nfin=1   $ as channel 1
Nm2c_2 a2_2 m2_2 w2_2 vss nmos_rvt l=20n nfin=2    $ as channel 1
Nm2d_2 w2_2 setn_2 vss vss nmos_rvt l=20n nfin=2   $ as channel 1
Nk3a_2 m2_2 a2_2 k3p_2 vdd pmos_rvt l=20n nfin=1   $ as channel 1
Nk3b_2 k3p_2 ckn_2 vdd vdd pmos_rvt l=20n nfin=1   $ as channel 1
Nk3c_2 m2_2 a2_2 k3n_2 vss nmos_rvt l=20n nfin=1   $ as channel 1
Nk3d_2 k3n_2 cki_2 vss vss nmos_rvt l=20n nfin=1   $ as channel 1
Ns2tn_2 a2_2 cki_2 x2_2 vss nmos_rvt l=20n nfin=1  $ as channel 1
Ns2tp_2 a2_2 ckn_2 x2_2 vdd pmos_rvt l=20n nfin=1  $ as channel 1
Ns2a_2 y2_2 x2_2 z2_2 vdd pmos_rvt l=20n nfin=2    $ as channel 1
Ns2b_2 z2_2 req2 vdd vdd pmos_rvt l=20n nfin=2     $ as channel 1
Ns2c_2 y2_2 x2_2 vss vss nmos_rvt l=20n nfin=1     $ as channel 1
Ns2d_2 y2_2 req2 vss vss nmos_rvt l=20n nfin=1     $ as channel 1
Nk4a_2 x2_2 y2_2 k4p_2 vdd pmos_rvt l=20n nfin=1   $ as channel 1
Nk4b_2 k4p_2 cki_2 vdd vdd pmos_rvt l=20n nfin=1   $ as channel 1
Nk4c_2 x2_2 y2_2 k4n_2 vss nmos_rvt l=20n nfin=1   $ as channel 1
Nk4d_2 k4n_2 ckn_2 vss vss nmos_rvt l=20n nfin=1   $ as channel 1
* ---- channel 2: output: kick = NOT y2, one inverter into the kick device's gate (8 fins) and the wire ----
Nd1p_2 kick2 y2_2 vdd vdd pmos_rvt l=20n nfin=2    $ as channel 1
Nd1n_2 kick2 y2_2 vss vss nmos_rvt l=20n nfin=2    $ as channel 1
* ---- channel 2: wire loads of the local nets ----
Cw1_2 ckn_2 vss {cwire}
Cw2_2 cki_2 vss {cwire}
Cw3_2 setn_2 vss {cwire}
Cw4_2 m1_2 vss {cwire}
Cw5_2 a1_2 vss {cwire}
Cw6_2 w1_2 vss {cwire}
Cw7_2 k1p_2 vss {cwire}
Cw8_2 k1n_2 vss {cwire}
Cw9_2 x1_2 vss {cwire}
Cw10_2 y1_2 vss {cwire}
Cw11_2 z1_2 vss {cwire}
Cw12_2 k2p_2 vss {cwire}
Cw13_2 k2n_2 vss {cwire}
Cw14_2 m2_2 vss {cwire}
Cw15_2 a2_2 vss {cwire}
Cw16_2 w2_2 vss {cwire}
Cw17_2 k3p_2 vss {cwire}
Cw18_2 k3n_2 vss {cwire}
Cw19_2 x2_2 vss {cwire}
Cw20_2 y2_2 vss {cwire}
Cw21_2 z2_2 vss {cwire}
Cw22_2 k4p_2 vss {cwire}
Cw23_2 k4n_2 vss {cwire}
.ends kicksync
