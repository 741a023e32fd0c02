* fcnt: gated /4 prescaler for the band search count
* Ports: in en q vdd vss   (architecture order)
*   in   one buffered phase (a phbuf output), full CMOS, up to 3.6 GHz at ss
*   en   full CMOS, from the logic (reference clock domain, asynchronous to in); high: count
*   q    in / 4, 50 % duty; the logic counts its rising edges over a 32-reference-cycle window
*        and latches the count at the window's end (band search +-1 %); q holds while en is low
* Budget: sampler + phsnap + fcnt 0.2 mW at tt (idle after calibration: en low, no clock runs).
*
* Topology: a clock gate (a latch, transparent while in is low, holds en; gck = in AND latched
*   en, so a change of en never cuts or adds a pulse of gck), then a 2-bit Johnson counter
*   (q' = ~r, r' = q) of two static transmission-gate master-slave flip-flops on gck: every
*   state is on the one 4-state cycle, so the counter needs no reset, and q toggles every two
*   periods of in.
*
* State nets (for .ic), in an instance X: X.q (the port) and X.qn, master X.m1, X.m1b; X.r,
*   X.rn, master X.m2, X.m2b; latch X.l (latched en) and X.lb; clocks X.inb, X.ind, X.gck,
*   X.gckb. Any (q, r) is a valid start; with uic set the latch to en's level and, for in low,
*   X.inb = vdd, X.ind = 0, X.gckb = vdd, X.gck = 0, and each master equal to its bit.
.subckt fcnt in en q vdd vss
* input buffer
Ni1p inb in vdd vdd pmos_rvt l=20n nfin=1   $ 1 fin: drives the latch's TG and keeper and i2
Ni1n inb in vss vss nmos_rvt l=20n nfin=1   $ 1 fin: drives the latch's TG and keeper and i2
Ni2p ind inb vdd vdd pmos_rvt l=20n nfin=2   $ 2 fins: drives the latch and the gate's NAND
Ni2n ind inb vss vss nmos_rvt l=20n nfin=2   $ 2 fins: drives the latch and the gate's NAND
* clock-gate latch: transparent while in is low
Nlt1n en inb l vss nmos_rvt l=20n nfin=1   $ latch TG, 1 fin: en is a slow signal
Nlt1p en ind l vdd pmos_rvt l=20n nfin=1   $ latch TG
Nlip lb l vdd vdd pmos_rvt l=20n nfin=1   $ latch inverter, 1 fin
Nlin lb l vss vss nmos_rvt l=20n nfin=1   $ latch inverter, 1 fin
Nlkp lkp lb vdd vdd pmos_rvt l=20n nfin=1  $ latch keeper, 1 fin: holds only
Nlkq l inb lkp vdd pmos_rvt l=20n nfin=1   $ keeper on while in high
Nlkm l ind lkn vss nmos_rvt l=20n nfin=1   $ keeper on while in high
Nlkn lkn lb vss vss nmos_rvt l=20n nfin=1  $ latch keeper
* gated clock: gckb = NAND(ind, l), gck = ~gckb
Ngp1 gckb ind vdd vdd pmos_rvt l=20n nfin=2  $ NAND PMOS, 2 fins: gckb drives 8 fins of clock gates
Ngp2 gckb l vdd vdd pmos_rvt l=20n nfin=2    $ NAND PMOS
Ngn1 gckb ind gx vss nmos_rvt l=20n nfin=3   $ NAND 2-stack NMOS, 3 fins
Ngn2 gx l vss vss nmos_rvt l=20n nfin=3      $ NAND 2-stack NMOS
Ngip gck gckb vdd vdd pmos_rvt l=20n nfin=2   $ gck, 2 fins: 8 fins of clock gates
Ngin gck gckb vss vss nmos_rvt l=20n nfin=2   $ gck, 2 fins: 8 fins of clock gates
* Johnson counter: q' = ~r (= rn), r' = q
* flip-flop fq: D = rn, master m1, output q, complement qn (slave node)
Nfqt1n rn gckb m1 vss nmos_rvt l=20n nfin=1   $ master TG, 1 fin: the D driver is strong enough
Nfqt1p rn gck m1 vdd pmos_rvt l=20n nfin=1    $ master TG
Nfqmip m1b m1 vdd vdd pmos_rvt l=20n nfin=1   $ master inverter, 1 fin: drives only the slave TG and keeper
Nfqmin m1b m1 vss vss nmos_rvt l=20n nfin=1   $ master inverter, 1 fin: drives only the slave TG and keeper
Nfqk1p m1kp m1b vdd vdd pmos_rvt l=20n nfin=1  $ master keeper, 1 fin: holds only
Nfqk1q m1 gckb m1kp vdd pmos_rvt l=20n nfin=1   $ keeper on while ck high
Nfqk1m m1 gck m1kn vss nmos_rvt l=20n nfin=1    $ keeper on while ck high
Nfqk1n m1kn m1b vss vss nmos_rvt l=20n nfin=1  $ master keeper
Nfqt2n m1b gck qn vss nmos_rvt l=20n nfin=1   $ slave TG, 1 fin
Nfqt2p m1b gckb qn vdd pmos_rvt l=20n nfin=1  $ slave TG
Nfqsip q qn vdd vdd pmos_rvt l=20n nfin=2   $ slave output inverter, 2 fin(s): the port q (the logic's counter) and flip-flop r
Nfqsin q qn vss vss nmos_rvt l=20n nfin=2   $ slave output inverter, 2 fin(s): the port q (the logic's counter) and flip-flop r
Nfqk2p qnkp q vdd vdd pmos_rvt l=20n nfin=1  $ slave keeper, 1 fin: holds only
Nfqk2q qn gck qnkp vdd pmos_rvt l=20n nfin=1   $ keeper on while ck low
Nfqk2m qn gckb qnkn vss nmos_rvt l=20n nfin=1  $ keeper on while ck low
Nfqk2n qnkn q vss vss nmos_rvt l=20n nfin=1  $ slave keeper
* flip-flop fr: D = q, master m2, output r, complement rn (slave node)
Nfrt1n q gckb m2 vss nmos_rvt l=20n nfin=1   $ master TG, 1 fin: the D driver is strong enough
Nfrt1p q gck m2 vdd pmos_rvt l=20n nfin=1    $ master TG
Nfrmip m2b m2 vdd vdd pmos_rvt l=20n nfin=1   $ master inverter, 1 fin: drives only the slave TG and keeper
Nfrmin m2b m2 vss vss nmos_rvt l=20n nfin=1   $ master inverter, 1 fin: drives only the slave TG and keeper
Nfrk1p m2kp m2b vdd vdd pmos_rvt l=20n nfin=1  $ master keeper, 1 fin: holds only
Nfrk1q m2 gckb m2kp vdd pmos_rvt l=20n nfin=1   $ keeper on while ck high
Nfrk1m m2 gck m2kn vss nmos_rvt l=20n nfin=1    $ keeper on while ck high
Nfrk1n m2kn m2b vss vss nmos_rvt l=20n nfin=1  $ master keeper
Nfrt2n m2b gck rn vss nmos_rvt l=20n nfin=1   $ slave TG, 1 fin
Nfrt2p m2b gckb rn vdd pmos_rvt l=20n nfin=1  $ slave TG
Nfrsip r rn vdd vdd pmos_rvt l=20n nfin=1   $ slave output inverter, 1 fin(s): drives nothing but its keeper
Nfrsin r rn vss vss nmos_rvt l=20n nfin=1   $ slave output inverter, 1 fin(s): drives nothing but its keeper
Nfrk2p rnkp r vdd vdd pmos_rvt l=20n nfin=1  $ slave keeper, 1 fin: holds only
Nfrk2q rn gck rnkp vdd pmos_rvt l=20n nfin=1   $ keeper on while ck low
Nfrk2m rn gckb rnkn vss nmos_rvt l=20n nfin=1  $ keeper on while ck low
Nfrk2n rnkn r vss vss nmos_rvt l=20n nfin=1  $ slave keeper
* wire load on every local net
Cw0 inb vss {cwire}
Cw1 ind vss {cwire}
Cw2 l vss {cwire}
Cw3 lb vss {cwire}
Cw4 lkp vss {cwire}
Cw5 lkn vss {cwire}
Cw6 gckb vss {cwire}
Cw7 gx vss {cwire}
Cw8 gck vss {cwire}
Cw9 m1 vss {cwire}
Cw10 m1b vss {cwire}
Cw11 qn vss {cwire}
Cw12 m1kp vss {cwire}
Cw13 m1kn vss {cwire}
Cw14 qnkp vss {cwire}
Cw15 qnkn vss {cwire}
Cw16 m2 vss {cwire}
Cw17 m2b vss {cwire}
Cw18 rn vss {cwire}
Cw19 r vss {cwire}
Cw20 m2kp vss {cwire}
Cw21 m2kn vss {cwire}
Cw22 rnkp vss {cwire}
Cw23 rnkn vss {cwire}
.ends fcnt
