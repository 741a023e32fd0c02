* kicksync: kick retimer of SUCIL (design review R14, second review case 1).
* The logic only requests kicks, on the reference clock and asynchronously to the rings.
* kicksync holds each auxiliary ring's kick while its request is high, and releases it at a
* rising edge of a buffered main-ring phase, so that the release falls at a set phase of the
* main ring whatever its frequency.
* Ports (in this order):
*   in0 .. in23  the 24 buffered phases (phbuf outputs, full CMOS), port index = phase index.
*                in21 (ph21: main ring stage 4 outn, T/8 before ph0) times kick1 and in0 (ph0:
*                main ring stage 1 outp) times kick2; every input, used or not, carries the same
*                gate load (5 NMOS and 2 PMOS fins), so all 24 phase buffers are loaded alike.
*   req1 req2    kick requests from the logic (kick_req[0], kick_req[1]; full CMOS, reference
*                clock domain, active high)
*   kick1 kick2  kicks into the auxiliary rings (the tro's kick1 kick2; active high: held, the
*                ring stops; released, it restarts from the held state)
*   vdd vss
* Function, each channel (request req, clock ck = its phase input, kick):
*   req rises -> kick rises at once (asynchronous set of both flip-flops and of the release
*     gate; no clock is needed, so a request holds the ring even before the main ring runs);
*   req falls -> s1 (D tied to 'no kick') clears at the next falling edge of ck, s2 at the
*     following one, which arms the release gate (y2 high) within half a period; the kick then
*     falls at the next rising edge of ck, through one discharging stack whose clocked device's
*     gate is ck itself.
*   The release is thus a rising edge of the chosen phase plus the phase buffer's delay (about
*   48 ps at tt, 3 GHz) and the stack's (about 12 ps): a fixed part of about 60 ps at tt (79 at
*   ss, 42 at ff), a larger share of a short period. The phases (in21, in0) and the kick
*   device's held state (spice/injsw.sp) were chosen together so that each release falls inside
*   its window over the start-up frequency range at tt, ss and ff (doc/kick-design.md, with the
*   runs and the margins).
* Metastability: req is asynchronous to ck. Only s1 can go metastable (its set is released at
*   an arbitrary instant against ck's edge); s2 samples it a whole ring period later (>= 180 ps
*   at 5.5 GHz against a resolution time constant of a few ps), and s2 never sees its input
*   change at its own edge. A late resolution of s1 delays the release by one ring period, which
*   lands at the same phase. s2's output changes within half a period after a falling edge, so
*   the release gate is armed while ck is low and fires only at a rising edge.
* Flip-flops: static transmission-gate master-slave (the cell of phsnap and the divider), with
*   an asynchronous set: the master's gate is NAND(m, setn), the slave's NOR(x, set); both
*   keepers are clocked inverters. The master holds NOT kick, the slave kick. s1's D is setn
*   (NOT req), not the rail: a transmission gate with both sides on vdd left the operating point
*   singular at ff.
* Release gate: kick is pulled up while y2 (armed) is low; once armed, a 2-device NMOS stack
*   (y2, the phase) discharges it at the phase's rising edge; a keeper switched off by the phase
*   holds it high until then and a keeper enabled by y2 holds it low afterwards, so neither
*   fights a transition.
* DC state: with a request high every node of its channel is set. With the requests low and the
*   clocks idle the latches hold what they hold: a deck that starts from an operating point gives
*   .ic v(X.m1_1) = v(X.m2_1) = v(X.m1_2) = v(X.m2_2) = vdd, v(X.x1_1) = v(X.x2_1) = v(X.x1_2) =
*   v(X.x2_2) = 0 and 0 on kick1 kick2 ('no kick'). A run from uic with every node at 0 V starts
*   with a short kick (the pull-up's gate starts low), released at the phase's first rising
*   edges. At -40 C (ff) the stack nodes between two off devices (a NAND with both inputs low)
*   have too little leakage for the operating point: decks with kicksync carry .option
*   rshunt=1e10 (0.1 nA/V) or hold those nodes (doc/notes/kick-cold-op.md).
* Wire loads: every local net carries {cwire}; the ports get theirs at the level above.
* Budget: no share in the architecture's table; the input inverters and the clock buffers toggle
*   at the ring frequency (a few uW at tt, 3.0 GHz); the flip-flops' data and the kicks do not
*   toggle once released.
.subckt kicksync in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 in16 in17 in18 in19 in20 in21 in22 in23 req1 req2 kick1 kick2 vdd vss
* ---- channel 1: clock buffer for the flip-flops: ckn = NOT in21, cki = in21 (the release takes in21 itself) ----
Ni1p_1 ckn_1 in21 vdd vdd pmos_rvt l=20n nfin=1    $ 1 fin: light load on the phase buffer; drives 8 clock gates and Ni2
Ni1n_1 ckn_1 in21 vss vss nmos_rvt l=20n nfin=1    $ 1 fin
Ni2p_1 cki_1 ckn_1 vdd vdd pmos_rvt l=20n nfin=1   $ 1 fin: the other 8 clock gates
Ni2n_1 cki_1 ckn_1 vss vss nmos_rvt l=20n nfin=1   $ 1 fin
* ---- channel 1: request: set = req1, setn = NOT req1 ----
Nrqp_1 setn_1 req1 vdd vdd pmos_rvt l=20n nfin=1   $ 1 fin: drives 2 NAND gates; the set's own delay does not time the release
Nrqn_1 setn_1 req1 vss vss nmos_rvt l=20n nfin=1   $ 1 fin
* ---- channel 1: s1, captures at in21's falling edge: master m1 (NOT kick), a1 = NAND(m1, setn) = kick; slave x1 (kick), y1 = NOR(x1, set) ----
Nm1tn_1 setn_1 cki_1 m1_1 vss nmos_rvt l=20n nfin=1 $ master TG, D = setn: no kick once the request is low (a D tied to the rail left the operating point singular at ff); transparent while in21 is high
Nm1tp_1 setn_1 ckn_1 m1_1 vdd pmos_rvt l=20n nfin=1 $ master TG, PMOS half (passes the 1)
Nm1a_1 a1_1 m1_1 vdd vdd pmos_rvt l=20n nfin=1     $ NAND(m1, setn): parallel PMOS, 1 fin
Nm1b_1 a1_1 setn_1 vdd vdd pmos_rvt l=20n nfin=1   $ NAND parallel PMOS on setn: a1 = 1 (kick) while req1 is high
Nm1c_1 a1_1 m1_1 w1_1 vss nmos_rvt l=20n nfin=2    $ NAND series NMOS, 2 fins each (two in series act as one)
Nm1d_1 w1_1 setn_1 vss vss nmos_rvt l=20n nfin=2   $ NAND series NMOS on setn
Nk1a_1 m1_1 a1_1 k1p_1 vdd pmos_rvt l=20n nfin=1   $ master keeper (clocked inverter, on while in21 is low), 1 fin: holds only
Nk1b_1 k1p_1 cki_1 vdd vdd pmos_rvt l=20n nfin=1   $ keeper clock PMOS
Nk1c_1 m1_1 a1_1 k1n_1 vss nmos_rvt l=20n nfin=1   $ keeper NMOS
Nk1d_1 k1n_1 ckn_1 vss vss nmos_rvt l=20n nfin=1   $ keeper clock NMOS
Ns1tn_1 a1_1 ckn_1 x1_1 vss nmos_rvt l=20n nfin=1  $ slave TG, on while in21 is low
Ns1tp_1 a1_1 cki_1 x1_1 vdd pmos_rvt l=20n nfin=1  $ slave TG, PMOS half
Ns1a_1 y1_1 x1_1 z1_1 vdd pmos_rvt l=20n nfin=2    $ NOR(x1, set): series PMOS, 2 fins each (two in series act as one)
Ns1b_1 z1_1 req1 vdd vdd pmos_rvt l=20n nfin=2     $ NOR series PMOS on set
Ns1c_1 y1_1 x1_1 vss vss nmos_rvt l=20n nfin=1     $ NOR parallel NMOS
Ns1d_1 y1_1 req1 vss vss nmos_rvt l=20n nfin=1     $ NOR parallel NMOS on set: y1 = 0 (kick) while req1 is high
Nk2a_1 x1_1 y1_1 k2p_1 vdd pmos_rvt l=20n nfin=1   $ slave keeper (clocked inverter, on while in21 is high), 1 fin
Nk2b_1 k2p_1 ckn_1 vdd vdd pmos_rvt l=20n nfin=1   $ keeper clock PMOS
Nk2c_1 x1_1 y1_1 k2n_1 vss nmos_rvt l=20n nfin=1   $ keeper NMOS
Nk2d_1 k2n_1 cki_1 vss vss nmos_rvt l=20n nfin=1   $ keeper clock NMOS
* ---- channel 1: s2 (same cell), D = y1: master m2, a2; slave x2, y2 = NOT kick ('armed' when high) ----
Nm2tn_1 y1_1 cki_1 m2_1 vss nmos_rvt l=20n nfin=1  $ master TG
Nm2tp_1 y1_1 ckn_1 m2_1 vdd pmos_rvt l=20n nfin=1  $ master TG, PMOS half
Nm2a_1 a2_1 m2_1 vdd vdd pmos_rvt l=20n nfin=1     $ NAND(m2, setn) parallel PMOS
Nm2b_1 a2_1 setn_1 vdd vdd pmos_rvt l=20n nfin=1   $ NAND parallel PMOS on setn
Nm2c_1 a2_1 m2_1 w2_1 vss nmos_rvt l=20n nfin=2    $ NAND series NMOS
Nm2d_1 w2_1 setn_1 vss vss nmos_rvt l=20n nfin=2   $ NAND series NMOS on setn
Nk3a_1 m2_1 a2_1 k3p_1 vdd pmos_rvt l=20n nfin=1   $ master keeper
Nk3b_1 k3p_1 cki_1 vdd vdd pmos_rvt l=20n nfin=1   $ keeper clock PMOS
Nk3c_1 m2_1 a2_1 k3n_1 vss nmos_rvt l=20n nfin=1   $ keeper NMOS
Nk3d_1 k3n_1 ckn_1 vss vss nmos_rvt l=20n nfin=1   $ keeper clock NMOS
Ns2tn_1 a2_1 ckn_1 x2_1 vss nmos_rvt l=20n nfin=1  $ slave TG
Ns2tp_1 a2_1 cki_1 x2_1 vdd pmos_rvt l=20n nfin=1  $ slave TG, PMOS half
Ns2a_1 y2_1 x2_1 z2_1 vdd pmos_rvt l=20n nfin=2    $ NOR(x2, set) series PMOS
Ns2b_1 z2_1 req1 vdd vdd pmos_rvt l=20n nfin=2     $ NOR series PMOS on set
Ns2c_1 y2_1 x2_1 vss vss nmos_rvt l=20n nfin=1     $ NOR parallel NMOS
Ns2d_1 y2_1 req1 vss vss nmos_rvt l=20n nfin=1     $ NOR parallel NMOS on set
Nk4a_1 x2_1 y2_1 k4p_1 vdd pmos_rvt l=20n nfin=1   $ slave keeper
Nk4b_1 k4p_1 ckn_1 vdd vdd pmos_rvt l=20n nfin=1   $ keeper clock PMOS
Nk4c_1 x2_1 y2_1 k4n_1 vss nmos_rvt l=20n nfin=1   $ keeper NMOS
Nk4d_1 k4n_1 cki_1 vss vss nmos_rvt l=20n nfin=1   $ keeper clock NMOS
* ---- channel 1: release gate: kick1 falls at the first rising edge of in21 once y2 is high ----
Nga_1 kick1 y2_1 vdd vdd pmos_rvt l=20n nfin=2     $ pull-up while armed (y2) is low (request, hold): 2 fins raise the kick gate in a few ps
Ngb_1 kick1 y2_1 g1_1 vss nmos_rvt l=20n nfin=4    $ release stack, armed: 4 fins each, the two in series act as 2
Ngc_1 g1_1 in21 vss vss nmos_rvt l=20n nfin=4      $ release stack, clocked by the phase itself: the release is one stack delay after in21 rises
Ngkp_1 kb_1 kick1 vdd vdd pmos_rvt l=20n nfin=1    $ kb = NOT kick, for the keepers; 1 fin
Ngkn_1 kb_1 kick1 vss vss nmos_rvt l=20n nfin=1    $ 1 fin
Nhk1_1 kick1 kb_1 h1_1 vdd pmos_rvt l=20n nfin=1   $ high keeper: holds the kick high between arming and the edge (armed, in21 low)
Nhk2_1 h1_1 in21 vdd vdd pmos_rvt l=20n nfin=1     $ high keeper off while in21 is high, so it does not fight the release
Nlk1_1 kick1 kb_1 l1_1 vss nmos_rvt l=20n nfin=1   $ low keeper: holds the kick low after the release while the clock runs
Nlk2_1 l1_1 y2_1 vss vss nmos_rvt l=20n nfin=1     $ low keeper only while armed, so a new request does not fight it
* ---- channel 1: wire loads of the local nets ----
Cw1_1 cki_1 vss {cwire}
Cw2_1 ckn_1 vss {cwire}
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
Cw24_1 g1_1 vss {cwire}
Cw25_1 kb_1 vss {cwire}
Cw26_1 h1_1 vss {cwire}
Cw27_1 l1_1 vss {cwire}
* ---- channel 2: clock buffer for the flip-flops: ckn = NOT in0, cki = in0 (the release takes in0 itself) ----
Ni1p_2 ckn_2 in0 vdd vdd pmos_rvt l=20n nfin=1     $ as channel 1
Ni1n_2 ckn_2 in0 vss vss nmos_rvt l=20n nfin=1     $ as channel 1
Ni2p_2 cki_2 ckn_2 vdd vdd pmos_rvt l=20n nfin=1   $ as channel 1
Ni2n_2 cki_2 ckn_2 vss vss nmos_rvt l=20n nfin=1   $ as channel 1
* ---- channel 2: request: set = req2, setn = NOT req2 ----
Nrqp_2 setn_2 req2 vdd vdd pmos_rvt l=20n nfin=1   $ as channel 1
Nrqn_2 setn_2 req2 vss vss nmos_rvt l=20n nfin=1   $ as channel 1
* ---- channel 2: s1, captures at in0's falling edge: master m1 (NOT kick), a1 = NAND(m1, setn) = kick; slave x1 (kick), y1 = NOR(x1, set) ----
Nm1tn_2 setn_2 cki_2 m1_2 vss nmos_rvt l=20n nfin=1 $ as channel 1
Nm1tp_2 setn_2 ckn_2 m1_2 vdd pmos_rvt l=20n nfin=1 $ as channel 1
Nm1a_2 a1_2 m1_2 vdd vdd pmos_rvt l=20n nfin=1     $ as channel 1
Nm1b_2 a1_2 setn_2 vdd vdd pmos_rvt l=20n nfin=1   $ as channel 1
Nm1c_2 a1_2 m1_2 w1_2 vss nmos_rvt l=20n nfin=2    $ as channel 1
Nm1d_2 w1_2 setn_2 vss vss nmos_rvt l=20n nfin=2   $ as channel 1
Nk1a_2 m1_2 a1_2 k1p_2 vdd pmos_rvt l=20n nfin=1   $ as channel 1
Nk1b_2 k1p_2 cki_2 vdd vdd pmos_rvt l=20n nfin=1   $ as channel 1
Nk1c_2 m1_2 a1_2 k1n_2 vss nmos_rvt l=20n nfin=1   $ as channel 1
Nk1d_2 k1n_2 ckn_2 vss vss nmos_rvt l=20n nfin=1   $ as channel 1
Ns1tn_2 a1_2 ckn_2 x1_2 vss nmos_rvt l=20n nfin=1  $ as channel 1
Ns1tp_2 a1_2 cki_2 x1_2 vdd pmos_rvt l=20n nfin=1  $ as channel 1
Ns1a_2 y1_2 x1_2 z1_2 vdd pmos_rvt l=20n nfin=2    $ as channel 1
Ns1b_2 z1_2 req2 vdd vdd pmos_rvt l=20n nfin=2     $ as channel 1
Ns1c_2 y1_2 x1_2 vss vss nmos_rvt l=20n nfin=1     $ as channel 1
Ns1d_2 y1_2 req2 vss vss nmos_rvt l=20n nfin=1     $ as channel 1
Nk2a_2 x1_2 y1_2 k2p_2 vdd pmos_rvt l=20n nfin=1   $ as channel 1
Nk2b_2 k2p_2 ckn_2 vdd vdd pmos_rvt l=20n nfin=1   $ as channel 1
Nk2c_2 x1_2 y1_2 k2n_2 vss nmos_rvt l=20n nfin=1   $ as channel 1
Nk2d_2 k2n_2 cki_2 vss vss nmos_rvt l=20n nfin=1   $ as channel 1
* ---- channel 2: s2 (same cell), D = y1: master m2, a2; slave x2, y2 = NOT kick ('armed' when high) ----
Nm2tn_2 y1_2 cki_2 m2_2 vss nmos_rvt l=20n nfin=1  $ as channel 1
Nm2tp_2 y1_2 ckn_2 m2_2 vdd pmos_rvt l=20n nfin=1  $ as channel 1
Nm2a_2 a2_2 m2_2 vdd vdd pmos_rvt l=20n nfin=1     $ as channel 1
Nm2b_2 a2_2 setn_2 vdd vdd pmos_rvt l=20n nfin=1   $ as channel 1
Nm2c_2 a2_2 m2_2 w2_2 vss nmos_rvt l=20n nfin=2    $ as channel 1
Nm2d_2 w2_2 setn_2 vss vss nmos_rvt l=20n nfin=2   $ as channel 1
Nk3a_2 m2_2 a2_2 k3p_2 vdd pmos_rvt l=20n nfin=1   $ as channel 1
Nk3b_2 k3p_2 cki_2 vdd vdd pmos_rvt l=20n nfin=1   $ as channel 1
Nk3c_2 m2_2 a2_2 k3n_2 vss nmos_rvt l=20n nfin=1   $ as channel 1
Nk3d_2 k3n_2 ckn_2 vss vss nmos_rvt l=20n nfin=1   $ as channel 1
Ns2tn_2 a2_2 ckn_2 x2_2 vss nmos_rvt l=20n nfin=1  $ as channel 1
Ns2tp_2 a2_2 cki_2 x2_2 vdd pmos_rvt l=20n nfin=1  $ as channel 1
Ns2a_2 y2_2 x2_2 z2_2 vdd pmos_rvt l=20n nfin=2    $ as channel 1
Ns2b_2 z2_2 req2 vdd vdd pmos_rvt l=20n nfin=2     $ as channel 1
Ns2c_2 y2_2 x2_2 vss vss nmos_rvt l=20n nfin=1     $ as channel 1
Ns2d_2 y2_2 req2 vss vss nmos_rvt l=20n nfin=1     $ as channel 1
Nk4a_2 x2_2 y2_2 k4p_2 vdd pmos_rvt l=20n nfin=1   $ as channel 1
Nk4b_2 k4p_2 ckn_2 vdd vdd pmos_rvt l=20n nfin=1   $ as channel 1
Nk4c_2 x2_2 y2_2 k4n_2 vss nmos_rvt l=20n nfin=1   $ as channel 1
Nk4d_2 k4n_2 cki_2 vss vss nmos_rvt l=20n nfin=1   $ as channel 1
* ---- channel 2: release gate: kick2 falls at the first rising edge of in0 once y2 is high ----
Nga_2 kick2 y2_2 vdd vdd pmos_rvt l=20n nfin=2     $ as channel 1
Ngb_2 kick2 y2_2 g1_2 vss nmos_rvt l=20n nfin=4    $ as channel 1
Ngc_2 g1_2 in0 vss vss nmos_rvt l=20n nfin=4       $ as channel 1
Ngkp_2 kb_2 kick2 vdd vdd pmos_rvt l=20n nfin=1    $ as channel 1
Ngkn_2 kb_2 kick2 vss vss nmos_rvt l=20n nfin=1    $ as channel 1
Nhk1_2 kick2 kb_2 h1_2 vdd pmos_rvt l=20n nfin=1   $ as channel 1
Nhk2_2 h1_2 in0 vdd vdd pmos_rvt l=20n nfin=1      $ as channel 1
Nlk1_2 kick2 kb_2 l1_2 vss nmos_rvt l=20n nfin=1   $ as channel 1
Nlk2_2 l1_2 y2_2 vss vss nmos_rvt l=20n nfin=1     $ as channel 1
* ---- channel 2: wire loads of the local nets ----
Cw1_2 cki_2 vss {cwire}
Cw2_2 ckn_2 vss {cwire}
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
Cw24_2 g1_2 vss {cwire}
Cw25_2 kb_2 vss {cwire}
Cw26_2 h1_2 vss {cwire}
Cw27_2 l1_2 vss {cwire}
* ---- dummy loads on the other 22 phases: an inverter with the gates that a channel hangs on its
* ---- phase (NMOS: Ni1n and Ngc, 5 fins; PMOS: Ni1p and Nhk2, 2 fins), its output loaded like the
* ---- channel's clock node, so every phase buffer sees the same load. (Bare MOS gates, drain, source
* ---- and bulk on one net, left the operating point singular at ff; an unloaded output stalled
* ---- the transient's time step: doc/notes/kick-dummy-loads.md) ----
Nd1n dn1 in1 vss vss nmos_rvt l=20n nfin=5         $ dummy, NMOS, 5 fins (Ni1n 1 + Ngc 4)
Nd1p dn1 in1 vdd vdd pmos_rvt l=20n nfin=2         $ dummy, PMOS, 2 fins (Ni1p 1 + Nhk2 1)
Cd1 dn1 vss {1e-15*cscale}                         $ the clock node's load (about 10 fin gates, estimate)
Cwd1 dn1 vss {cwire}
Nd2n dn2 in2 vss vss nmos_rvt l=20n nfin=5         $ as above
Nd2p dn2 in2 vdd vdd pmos_rvt l=20n nfin=2         $ as above
Cd2 dn2 vss {1e-15*cscale}                         $ as above
Cwd2 dn2 vss {cwire}
Nd3n dn3 in3 vss vss nmos_rvt l=20n nfin=5         $ as above
Nd3p dn3 in3 vdd vdd pmos_rvt l=20n nfin=2         $ as above
Cd3 dn3 vss {1e-15*cscale}                         $ as above
Cwd3 dn3 vss {cwire}
Nd4n dn4 in4 vss vss nmos_rvt l=20n nfin=5         $ as above
Nd4p dn4 in4 vdd vdd pmos_rvt l=20n nfin=2         $ as above
Cd4 dn4 vss {1e-15*cscale}                         $ as above
Cwd4 dn4 vss {cwire}
Nd5n dn5 in5 vss vss nmos_rvt l=20n nfin=5         $ as above
Nd5p dn5 in5 vdd vdd pmos_rvt l=20n nfin=2         $ as above
Cd5 dn5 vss {1e-15*cscale}                         $ as above
Cwd5 dn5 vss {cwire}
Nd6n dn6 in6 vss vss nmos_rvt l=20n nfin=5         $ as above
Nd6p dn6 in6 vdd vdd pmos_rvt l=20n nfin=2         $ as above
Cd6 dn6 vss {1e-15*cscale}                         $ as above
Cwd6 dn6 vss {cwire}
Nd7n dn7 in7 vss vss nmos_rvt l=20n nfin=5         $ as above
Nd7p dn7 in7 vdd vdd pmos_rvt l=20n nfin=2         $ as above
Cd7 dn7 vss {1e-15*cscale}                         $ as above
Cwd7 dn7 vss {cwire}
Nd8n dn8 in8 vss vss nmos_rvt l=20n nfin=5         $ as above
Nd8p dn8 in8 vdd vdd pmos_rvt l=20n nfin=2         $ as above
Cd8 dn8 vss {1e-15*cscale}                         $ as above
Cwd8 dn8 vss {cwire}
Nd9n dn9 in9 vss vss nmos_rvt l=20n nfin=5         $ as above
Nd9p dn9 in9 vdd vdd pmos_rvt l=20n nfin=2         $ as above
Cd9 dn9 vss {1e-15*cscale}                         $ as above
Cwd9 dn9 vss {cwire}
Nd10n dn10 in10 vss vss nmos_rvt l=20n nfin=5      $ as above
Nd10p dn10 in10 vdd vdd pmos_rvt l=20n nfin=2      $ as above
Cd10 dn10 vss {1e-15*cscale}                       $ as above
Cwd10 dn10 vss {cwire}
Nd11n dn11 in11 vss vss nmos_rvt l=20n nfin=5      $ as above
Nd11p dn11 in11 vdd vdd pmos_rvt l=20n nfin=2      $ as above
Cd11 dn11 vss {1e-15*cscale}                       $ as above
Cwd11 dn11 vss {cwire}
Nd12n dn12 in12 vss vss nmos_rvt l=20n nfin=5      $ as above
Nd12p dn12 in12 vdd vdd pmos_rvt l=20n nfin=2      $ as above
Cd12 dn12 vss {1e-15*cscale}                       $ as above
Cwd12 dn12 vss {cwire}
Nd13n dn13 in13 vss vss nmos_rvt l=20n nfin=5      $ as above
Nd13p dn13 in13 vdd vdd pmos_rvt l=20n nfin=2      $ as above
Cd13 dn13 vss {1e-15*cscale}                       $ as above
Cwd13 dn13 vss {cwire}
Nd14n dn14 in14 vss vss nmos_rvt l=20n nfin=5      $ as above
Nd14p dn14 in14 vdd vdd pmos_rvt l=20n nfin=2      $ as above
Cd14 dn14 vss {1e-15*cscale}                       $ as above
Cwd14 dn14 vss {cwire}
Nd15n dn15 in15 vss vss nmos_rvt l=20n nfin=5      $ as above
Nd15p dn15 in15 vdd vdd pmos_rvt l=20n nfin=2      $ as above
Cd15 dn15 vss {1e-15*cscale}                       $ as above
Cwd15 dn15 vss {cwire}
Nd16n dn16 in16 vss vss nmos_rvt l=20n nfin=5      $ as above
Nd16p dn16 in16 vdd vdd pmos_rvt l=20n nfin=2      $ as above
Cd16 dn16 vss {1e-15*cscale}                       $ as above
Cwd16 dn16 vss {cwire}
Nd17n dn17 in17 vss vss nmos_rvt l=20n nfin=5      $ as above
Nd17p dn17 in17 vdd vdd pmos_rvt l=20n nfin=2      $ as above
Cd17 dn17 vss {1e-15*cscale}                       $ as above
Cwd17 dn17 vss {cwire}
Nd18n dn18 in18 vss vss nmos_rvt l=20n nfin=5      $ as above
Nd18p dn18 in18 vdd vdd pmos_rvt l=20n nfin=2      $ as above
Cd18 dn18 vss {1e-15*cscale}                       $ as above
Cwd18 dn18 vss {cwire}
Nd19n dn19 in19 vss vss nmos_rvt l=20n nfin=5      $ as above
Nd19p dn19 in19 vdd vdd pmos_rvt l=20n nfin=2      $ as above
Cd19 dn19 vss {1e-15*cscale}                       $ as above
Cwd19 dn19 vss {cwire}
Nd20n dn20 in20 vss vss nmos_rvt l=20n nfin=5      $ as above
Nd20p dn20 in20 vdd vdd pmos_rvt l=20n nfin=2      $ as above
Cd20 dn20 vss {1e-15*cscale}                       $ as above
Cwd20 dn20 vss {cwire}
Nd22n dn22 in22 vss vss nmos_rvt l=20n nfin=5      $ as above
Nd22p dn22 in22 vdd vdd pmos_rvt l=20n nfin=2      $ as above
Cd22 dn22 vss {1e-15*cscale}                       $ as above
Cwd22 dn22 vss {cwire}
Nd23n dn23 in23 vss vss nmos_rvt l=20n nfin=5      $ as above
Nd23p dn23 in23 vdd vdd pmos_rvt l=20n nfin=2      $ as above
Cd23 dn23 vss {1e-15*cscale}                       $ as above
Cwd23 dn23 vss {cwire}
.ends kicksync
