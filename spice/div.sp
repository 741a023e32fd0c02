* div: static CMOS programmable divider, /N for N = 8 to 12 (13 to 15 load the same way; not run)
* Ports: in n0 n1 n2 n3 out vdd vss   (architecture order)
*   in     the selected phase (pmux output; in its bench, a phbuf output), full CMOS, up to
*          3.6 GHz at ss
*   n3..n0 N in binary (full CMOS levels, static while running); 8 = 1000 ... 12 = 1100
*   out    one rising edge every N rising edges of in, timed by a flip-flop on in (the PFD
*          compares this rising edge); high for N-3 input periods, low for 3; the rising edge
*          comes 39 ps (tt) after in's (benches/div.sp)
* Budget: divider + mux 0.6 mW at tt, 3.0 GHz (this divider: 12 uW at N = 12, benches/div.sp, tt).
*
* Topology: a synchronous down-counter c3..c0 that counts N, N-1, ..., 1 and loads N when it
*   is at 1 (tc = NOR3(c1,c2,c3): the count never holds 0, so c < 2 means c = 1; a state of
*   0 or 13..15 from a bad preset recovers within 16 input periods), and an output flip-flop
*   with D = c3 | c2 (c >= 4). All five flip-flops share one clock buffer (ck, ckb) and are
*   static transmission-gate master-slave cells with clocked keepers, written out below.
*   Longest path: c0 -> NOR3 (z3) -> INV -> AOI22 -> INV -> AOI22 -> INV -> master (seven gate
*   delays from a clock edge). benches/div.sp shows every ratio right at 3.6 GHz at ss; a
*   scratch run at ss (input from a kit BUFx2, N = 11 and 12) divided right at 5.5 GHz and
*   not at 6.5 GHz.
*
* State nets (for .ic), in an instance X:
*   X.c0 X.c1 X.c2 X.c3  count bits (slave outputs), X.c0b .. X.c3b their complements
*   X.m0 X.m1 X.m2 X.m3  master nodes (same polarity as the bit)
*   out, X.outb, X.mo    output flop: slave output (the port), its complement, master node
* Recipe for a start state: to make out rise at the (s+1)-th rising edge of in after t = 0
*   (1 <= s <= N), set the count to s: for each bit i of s, v(X.ci) = v(X.mi) = bit*vdd and
*   v(X.cib) = (1-bit)*vdd; and set o = 1 if 3 <= s <= N-1, else o = 0:
*   v(out) = v(X.mo) = o*vdd, v(X.outb) = (1-o)*vdd. The masters are set too, so the recipe
*   holds whether in starts high or low. Example, N = 12, s = 5 (out rises at the 6th edge):
*   .ic v(X.c0)=vdd v(X.c0b)=0 v(X.m0)=vdd v(X.c1)=0 v(X.c1b)=vdd v(X.m1)=0
*   +   v(X.c2)=vdd v(X.c2b)=0 v(X.m2)=vdd v(X.c3)=0 v(X.c3b)=vdd v(X.m3)=0
*   +   v(out)=vdd v(X.outb)=0 v(X.mo)=vdd
*   (write the numbers: 0.7 at tt, 0.665 at ss, 0.735 at ff, or {vdd})
* With uic (no operating point) set also v(X.mib) = (1-bit)*vdd, v(X.mob) = (1-o)*vdd and the
*   clock for in low: v(X.ck) = 0, v(X.ckb) = vdd, and hold in low until the logic has settled
*   (benches/div.sp starts its sources after 0.3 ns). An operating point of many latched
*   dividers can take ngspice minutes (doc/notes/clkpath-latch-op.md).
.subckt div in n0 n1 n2 n3 out vdd vss
* clock buffer shared by the five flip-flops
Nck1p ckb in vdd vdd pmos_rvt l=20n nfin=2   $ 2 fins: drives 20 fins of TG/keeper gates at 3.6 GHz
Nck1n ckb in vss vss nmos_rvt l=20n nfin=2   $ 2 fins
Nck2p ck ckb vdd vdd pmos_rvt l=20n nfin=3   $ 3 fins: ck is one inverter later than ckb; sized so the
Nck2n ck ckb vss vss nmos_rvt l=20n nfin=3   $ two phases cross within a few ps
* terminal count: tc = 1 when c = 1 (c1 = c2 = c3 = 0)
Ntcpa tcx c1 vdd vdd pmos_rvt l=20n nfin=3  $ tc = NOR3(c1,c2,c3); 3-stack PMOS, 3 fins for speed at ss
Ntcpb tcy c2 tcx vdd pmos_rvt l=20n nfin=3 $ 3-stack PMOS
Ntcpc tc c3 tcy vdd pmos_rvt l=20n nfin=3  $ 3-stack PMOS
Ntcna tc c1 vss vss nmos_rvt l=20n nfin=1   $ 1 fin
Ntcnb tc c2 vss vss nmos_rvt l=20n nfin=1   $ 1 fin
Ntcnc tc c3 vss vss nmos_rvt l=20n nfin=1   $ 1 fin
Ntcip tcb tc vdd vdd pmos_rvt l=20n nfin=1   $ tcb, 1 fin: four AOI22 inputs
Ntcin tcb tc vss vss nmos_rvt l=20n nfin=1   $ tcb, 1 fin: four AOI22 inputs
* bit 0: d0 = ~c0; next0 = tc ? n0 : d0
Nx0p1 x0x tc vdd vdd pmos_rvt l=20n nfin=2  $ x0 = ~next0; PMOS 2-stack, 2 fins
Nx0p2 x0x n0 vdd vdd pmos_rvt l=20n nfin=2  $ PMOS
Nx0p3 x0 tcb x0x vdd pmos_rvt l=20n nfin=2  $ PMOS
Nx0p4 x0 c0b x0x vdd pmos_rvt l=20n nfin=2  $ PMOS
Nx0n1 x0 tc x0a vss nmos_rvt l=20n nfin=2  $ NMOS 2-stack, 2 fins
Nx0n2 x0a n0 vss vss nmos_rvt l=20n nfin=2  $ NMOS
Nx0n3 x0 tcb x0b vss nmos_rvt l=20n nfin=2  $ NMOS
Nx0n4 x0b c0b vss vss nmos_rvt l=20n nfin=2  $ NMOS
Nx0ip d0n x0 vdd vdd pmos_rvt l=20n nfin=1   $ D of flip-flop 0
Nx0in d0n x0 vss vss nmos_rvt l=20n nfin=1   $ D of flip-flop 0
* bit 1: d1 = XNOR(c1, c0); next1 = tc ? n1 : d1
Ny1p1 y1x c1 vdd vdd pmos_rvt l=20n nfin=2  $ y1 = ~d1 = XOR(c1,c0); PMOS 2-stack, 2 fins
Ny1p2 y1x c0 vdd vdd pmos_rvt l=20n nfin=2  $ PMOS
Ny1p3 y1 c1b y1x vdd pmos_rvt l=20n nfin=2  $ PMOS
Ny1p4 y1 c0b y1x vdd pmos_rvt l=20n nfin=2  $ PMOS
Ny1n1 y1 c1 y1a vss nmos_rvt l=20n nfin=2  $ NMOS 2-stack, 2 fins
Ny1n2 y1a c0 vss vss nmos_rvt l=20n nfin=2  $ NMOS
Ny1n3 y1 c1b y1b vss nmos_rvt l=20n nfin=2  $ NMOS
Ny1n4 y1b c0b vss vss nmos_rvt l=20n nfin=2  $ NMOS
Ny1ip d1 y1 vdd vdd pmos_rvt l=20n nfin=1   $ d1
Ny1in d1 y1 vss vss nmos_rvt l=20n nfin=1   $ d1
Nx1p1 x1x tc vdd vdd pmos_rvt l=20n nfin=2  $ x1 = ~next1; PMOS 2-stack, 2 fins
Nx1p2 x1x n1 vdd vdd pmos_rvt l=20n nfin=2  $ PMOS
Nx1p3 x1 tcb x1x vdd pmos_rvt l=20n nfin=2  $ PMOS
Nx1p4 x1 d1 x1x vdd pmos_rvt l=20n nfin=2  $ PMOS
Nx1n1 x1 tc x1a vss nmos_rvt l=20n nfin=2  $ NMOS 2-stack, 2 fins
Nx1n2 x1a n1 vss vss nmos_rvt l=20n nfin=2  $ NMOS
Nx1n3 x1 tcb x1b vss nmos_rvt l=20n nfin=2  $ NMOS
Nx1n4 x1b d1 vss vss nmos_rvt l=20n nfin=2  $ NMOS
Nx1ip d1n x1 vdd vdd pmos_rvt l=20n nfin=1   $ D of flip-flop 1
Nx1in d1n x1 vss vss nmos_rvt l=20n nfin=1   $ D of flip-flop 1
* bit 2: d2 = c2 XOR z2, z2 = NOR(c0,c1); next2 = tc ? n2 : d2
Nz2pa z2x c0 vdd vdd pmos_rvt l=20n nfin=2  $ z2 = borrow into bit 2; 2-stack PMOS, 2 fins
Nz2pb z2 c1 z2x vdd pmos_rvt l=20n nfin=2  $ 2-stack PMOS
Nz2na z2 c0 vss vss nmos_rvt l=20n nfin=1   $ 1 fin
Nz2nb z2 c1 vss vss nmos_rvt l=20n nfin=1   $ 1 fin
Nz2ip z2b z2 vdd vdd pmos_rvt l=20n nfin=1   $ z2b
Nz2in z2b z2 vss vss nmos_rvt l=20n nfin=1   $ z2b
Ny2p1 y2x z2 vdd vdd pmos_rvt l=20n nfin=2  $ y2 = ~d2; PMOS 2-stack, 2 fins
Ny2p2 y2x c2b vdd vdd pmos_rvt l=20n nfin=2  $ PMOS
Ny2p3 y2 z2b y2x vdd pmos_rvt l=20n nfin=2  $ PMOS
Ny2p4 y2 c2 y2x vdd pmos_rvt l=20n nfin=2  $ PMOS
Ny2n1 y2 z2 y2a vss nmos_rvt l=20n nfin=2  $ NMOS 2-stack, 2 fins
Ny2n2 y2a c2b vss vss nmos_rvt l=20n nfin=2  $ NMOS
Ny2n3 y2 z2b y2b vss nmos_rvt l=20n nfin=2  $ NMOS
Ny2n4 y2b c2 vss vss nmos_rvt l=20n nfin=2  $ NMOS
Ny2ip d2 y2 vdd vdd pmos_rvt l=20n nfin=1   $ d2
Ny2in d2 y2 vss vss nmos_rvt l=20n nfin=1   $ d2
Nx2p1 x2x tc vdd vdd pmos_rvt l=20n nfin=2  $ x2 = ~next2; PMOS 2-stack, 2 fins
Nx2p2 x2x n2 vdd vdd pmos_rvt l=20n nfin=2  $ PMOS
Nx2p3 x2 tcb x2x vdd pmos_rvt l=20n nfin=2  $ PMOS
Nx2p4 x2 d2 x2x vdd pmos_rvt l=20n nfin=2  $ PMOS
Nx2n1 x2 tc x2a vss nmos_rvt l=20n nfin=2  $ NMOS 2-stack, 2 fins
Nx2n2 x2a n2 vss vss nmos_rvt l=20n nfin=2  $ NMOS
Nx2n3 x2 tcb x2b vss nmos_rvt l=20n nfin=2  $ NMOS
Nx2n4 x2b d2 vss vss nmos_rvt l=20n nfin=2  $ NMOS
Nx2ip d2n x2 vdd vdd pmos_rvt l=20n nfin=1   $ D of flip-flop 2
Nx2in d2n x2 vss vss nmos_rvt l=20n nfin=1   $ D of flip-flop 2
* bit 3: d3 = c3 XOR z3, z3 = NOR3(c0,c1,c2); next3 = tc ? n3 : d3
Nz3pa z3x c0 vdd vdd pmos_rvt l=20n nfin=3  $ z3 = borrow into bit 3; 3-stack PMOS, 3 fins for speed at ss
Nz3pb z3y c1 z3x vdd pmos_rvt l=20n nfin=3 $ 3-stack PMOS
Nz3pc z3 c2 z3y vdd pmos_rvt l=20n nfin=3  $ 3-stack PMOS
Nz3na z3 c0 vss vss nmos_rvt l=20n nfin=1   $ 1 fin
Nz3nb z3 c1 vss vss nmos_rvt l=20n nfin=1   $ 1 fin
Nz3nc z3 c2 vss vss nmos_rvt l=20n nfin=1   $ 1 fin
Nz3ip z3b z3 vdd vdd pmos_rvt l=20n nfin=1   $ z3b
Nz3in z3b z3 vss vss nmos_rvt l=20n nfin=1   $ z3b
Ny3p1 y3x z3 vdd vdd pmos_rvt l=20n nfin=2  $ y3 = ~d3; PMOS 2-stack, 2 fins
Ny3p2 y3x c3b vdd vdd pmos_rvt l=20n nfin=2  $ PMOS
Ny3p3 y3 z3b y3x vdd pmos_rvt l=20n nfin=2  $ PMOS
Ny3p4 y3 c3 y3x vdd pmos_rvt l=20n nfin=2  $ PMOS
Ny3n1 y3 z3 y3a vss nmos_rvt l=20n nfin=2  $ NMOS 2-stack, 2 fins
Ny3n2 y3a c3b vss vss nmos_rvt l=20n nfin=2  $ NMOS
Ny3n3 y3 z3b y3b vss nmos_rvt l=20n nfin=2  $ NMOS
Ny3n4 y3b c3 vss vss nmos_rvt l=20n nfin=2  $ NMOS
Ny3ip d3 y3 vdd vdd pmos_rvt l=20n nfin=1   $ d3
Ny3in d3 y3 vss vss nmos_rvt l=20n nfin=1   $ d3
Nx3p1 x3x tc vdd vdd pmos_rvt l=20n nfin=2  $ x3 = ~next3; PMOS 2-stack, 2 fins
Nx3p2 x3x n3 vdd vdd pmos_rvt l=20n nfin=2  $ PMOS
Nx3p3 x3 tcb x3x vdd pmos_rvt l=20n nfin=2  $ PMOS
Nx3p4 x3 d3 x3x vdd pmos_rvt l=20n nfin=2  $ PMOS
Nx3n1 x3 tc x3a vss nmos_rvt l=20n nfin=2  $ NMOS 2-stack, 2 fins
Nx3n2 x3a n3 vss vss nmos_rvt l=20n nfin=2  $ NMOS
Nx3n3 x3 tcb x3b vss nmos_rvt l=20n nfin=2  $ NMOS
Nx3n4 x3b d3 vss vss nmos_rvt l=20n nfin=2  $ NMOS
Nx3ip d3n x3 vdd vdd pmos_rvt l=20n nfin=1   $ D of flip-flop 3
Nx3in d3n x3 vss vss nmos_rvt l=20n nfin=1   $ D of flip-flop 3
* output: D = c3 | c2
Npopa pox c3 vdd vdd pmos_rvt l=20n nfin=2  $ po = ~(c >= 4); 2-stack PMOS, 2 fins
Npopb po c2 pox vdd pmos_rvt l=20n nfin=2  $ 2-stack PMOS
Npona po c3 vss vss nmos_rvt l=20n nfin=1   $ 1 fin
Nponb po c2 vss vss nmos_rvt l=20n nfin=1   $ 1 fin
Npoip don po vdd vdd pmos_rvt l=20n nfin=1   $ D of the output flip-flop
Npoin don po vss vss nmos_rvt l=20n nfin=1   $ D of the output flip-flop
* flip-flop f0: D = d0n, master m0, slave output c0
Nf0t1n d0n ckb m0 vss nmos_rvt l=20n nfin=1   $ master TG, 1 fin: the D gates are strong enough
Nf0t1p d0n ck m0 vdd pmos_rvt l=20n nfin=1    $ master TG
Nf0mip m0b m0 vdd vdd pmos_rvt l=20n nfin=1   $ master inverter, 1 fin: drives only the slave TG and keeper
Nf0min m0b m0 vss vss nmos_rvt l=20n nfin=1   $ master inverter, 1 fin: drives only the slave TG and keeper
Nf0k1p m0kp m0b vdd vdd pmos_rvt l=20n nfin=1  $ master keeper, 1 fin: holds only
Nf0k1q m0 ckb m0kp vdd pmos_rvt l=20n nfin=1   $ keeper on while ck high
Nf0k1m m0 ck m0kn vss nmos_rvt l=20n nfin=1    $ keeper on while ck high
Nf0k1n m0kn m0b vss vss nmos_rvt l=20n nfin=1  $ master keeper
Nf0t2n m0b ck c0b vss nmos_rvt l=20n nfin=1   $ slave TG, 1 fin
Nf0t2p m0b ckb c0b vdd pmos_rvt l=20n nfin=1  $ slave TG
Nf0sip c0 c0b vdd vdd pmos_rvt l=20n nfin=1   $ slave output inverter, 1 fin(s): drives the next-state logic
Nf0sin c0 c0b vss vss nmos_rvt l=20n nfin=1   $ slave output inverter, 1 fin(s): drives the next-state logic
Nf0k2p c0bkp c0 vdd vdd pmos_rvt l=20n nfin=1  $ slave keeper, 1 fin: holds only
Nf0k2q c0b ck c0bkp vdd pmos_rvt l=20n nfin=1   $ keeper on while ck low
Nf0k2m c0b ckb c0bkn vss nmos_rvt l=20n nfin=1  $ keeper on while ck low
Nf0k2n c0bkn c0 vss vss nmos_rvt l=20n nfin=1  $ slave keeper
* flip-flop f1: D = d1n, master m1, slave output c1
Nf1t1n d1n ckb m1 vss nmos_rvt l=20n nfin=1   $ master TG, 1 fin: the D gates are strong enough
Nf1t1p d1n ck m1 vdd pmos_rvt l=20n nfin=1    $ master TG
Nf1mip m1b m1 vdd vdd pmos_rvt l=20n nfin=1   $ master inverter, 1 fin: drives only the slave TG and keeper
Nf1min m1b m1 vss vss nmos_rvt l=20n nfin=1   $ master inverter, 1 fin: drives only the slave TG and keeper
Nf1k1p m1kp m1b vdd vdd pmos_rvt l=20n nfin=1  $ master keeper, 1 fin: holds only
Nf1k1q m1 ckb m1kp vdd pmos_rvt l=20n nfin=1   $ keeper on while ck high
Nf1k1m m1 ck m1kn vss nmos_rvt l=20n nfin=1    $ keeper on while ck high
Nf1k1n m1kn m1b vss vss nmos_rvt l=20n nfin=1  $ master keeper
Nf1t2n m1b ck c1b vss nmos_rvt l=20n nfin=1   $ slave TG, 1 fin
Nf1t2p m1b ckb c1b vdd pmos_rvt l=20n nfin=1  $ slave TG
Nf1sip c1 c1b vdd vdd pmos_rvt l=20n nfin=1   $ slave output inverter, 1 fin(s): drives the next-state logic
Nf1sin c1 c1b vss vss nmos_rvt l=20n nfin=1   $ slave output inverter, 1 fin(s): drives the next-state logic
Nf1k2p c1bkp c1 vdd vdd pmos_rvt l=20n nfin=1  $ slave keeper, 1 fin: holds only
Nf1k2q c1b ck c1bkp vdd pmos_rvt l=20n nfin=1   $ keeper on while ck low
Nf1k2m c1b ckb c1bkn vss nmos_rvt l=20n nfin=1  $ keeper on while ck low
Nf1k2n c1bkn c1 vss vss nmos_rvt l=20n nfin=1  $ slave keeper
* flip-flop f2: D = d2n, master m2, slave output c2
Nf2t1n d2n ckb m2 vss nmos_rvt l=20n nfin=1   $ master TG, 1 fin: the D gates are strong enough
Nf2t1p d2n ck m2 vdd pmos_rvt l=20n nfin=1    $ master TG
Nf2mip m2b m2 vdd vdd pmos_rvt l=20n nfin=1   $ master inverter, 1 fin: drives only the slave TG and keeper
Nf2min m2b m2 vss vss nmos_rvt l=20n nfin=1   $ master inverter, 1 fin: drives only the slave TG and keeper
Nf2k1p m2kp m2b vdd vdd pmos_rvt l=20n nfin=1  $ master keeper, 1 fin: holds only
Nf2k1q m2 ckb m2kp vdd pmos_rvt l=20n nfin=1   $ keeper on while ck high
Nf2k1m m2 ck m2kn vss nmos_rvt l=20n nfin=1    $ keeper on while ck high
Nf2k1n m2kn m2b vss vss nmos_rvt l=20n nfin=1  $ master keeper
Nf2t2n m2b ck c2b vss nmos_rvt l=20n nfin=1   $ slave TG, 1 fin
Nf2t2p m2b ckb c2b vdd pmos_rvt l=20n nfin=1  $ slave TG
Nf2sip c2 c2b vdd vdd pmos_rvt l=20n nfin=1   $ slave output inverter, 1 fin(s): drives the next-state logic
Nf2sin c2 c2b vss vss nmos_rvt l=20n nfin=1   $ slave output inverter, 1 fin(s): drives the next-state logic
Nf2k2p c2bkp c2 vdd vdd pmos_rvt l=20n nfin=1  $ slave keeper, 1 fin: holds only
Nf2k2q c2b ck c2bkp vdd pmos_rvt l=20n nfin=1   $ keeper on while ck low
Nf2k2m c2b ckb c2bkn vss nmos_rvt l=20n nfin=1  $ keeper on while ck low
Nf2k2n c2bkn c2 vss vss nmos_rvt l=20n nfin=1  $ slave keeper
* flip-flop f3: D = d3n, master m3, slave output c3
Nf3t1n d3n ckb m3 vss nmos_rvt l=20n nfin=1   $ master TG, 1 fin: the D gates are strong enough
Nf3t1p d3n ck m3 vdd pmos_rvt l=20n nfin=1    $ master TG
Nf3mip m3b m3 vdd vdd pmos_rvt l=20n nfin=1   $ master inverter, 1 fin: drives only the slave TG and keeper
Nf3min m3b m3 vss vss nmos_rvt l=20n nfin=1   $ master inverter, 1 fin: drives only the slave TG and keeper
Nf3k1p m3kp m3b vdd vdd pmos_rvt l=20n nfin=1  $ master keeper, 1 fin: holds only
Nf3k1q m3 ckb m3kp vdd pmos_rvt l=20n nfin=1   $ keeper on while ck high
Nf3k1m m3 ck m3kn vss nmos_rvt l=20n nfin=1    $ keeper on while ck high
Nf3k1n m3kn m3b vss vss nmos_rvt l=20n nfin=1  $ master keeper
Nf3t2n m3b ck c3b vss nmos_rvt l=20n nfin=1   $ slave TG, 1 fin
Nf3t2p m3b ckb c3b vdd pmos_rvt l=20n nfin=1  $ slave TG
Nf3sip c3 c3b vdd vdd pmos_rvt l=20n nfin=1   $ slave output inverter, 1 fin(s): drives the next-state logic
Nf3sin c3 c3b vss vss nmos_rvt l=20n nfin=1   $ slave output inverter, 1 fin(s): drives the next-state logic
Nf3k2p c3bkp c3 vdd vdd pmos_rvt l=20n nfin=1  $ slave keeper, 1 fin: holds only
Nf3k2q c3b ck c3bkp vdd pmos_rvt l=20n nfin=1   $ keeper on while ck low
Nf3k2m c3b ckb c3bkn vss nmos_rvt l=20n nfin=1  $ keeper on while ck low
Nf3k2n c3bkn c3 vss vss nmos_rvt l=20n nfin=1  $ slave keeper
* flip-flop fo: D = don, master mo, slave output out
Nfot1n don ckb mo vss nmos_rvt l=20n nfin=1   $ master TG, 1 fin: the D gates are strong enough
Nfot1p don ck mo vdd pmos_rvt l=20n nfin=1    $ master TG
Nfomip mob mo vdd vdd pmos_rvt l=20n nfin=1   $ master inverter, 1 fin: drives only the slave TG and keeper
Nfomin mob mo vss vss nmos_rvt l=20n nfin=1   $ master inverter, 1 fin: drives only the slave TG and keeper
Nfok1p mokp mob vdd vdd pmos_rvt l=20n nfin=1  $ master keeper, 1 fin: holds only
Nfok1q mo ckb mokp vdd pmos_rvt l=20n nfin=1   $ keeper on while ck high
Nfok1m mo ck mokn vss nmos_rvt l=20n nfin=1    $ keeper on while ck high
Nfok1n mokn mob vss vss nmos_rvt l=20n nfin=1  $ master keeper
Nfot2n mob ck outb vss nmos_rvt l=20n nfin=1   $ slave TG, 1 fin
Nfot2p mob ckb outb vdd pmos_rvt l=20n nfin=1  $ slave TG
Nfosip out outb vdd vdd pmos_rvt l=20n nfin=3   $ slave output inverter, 3 fins: drives the port's load (PFD, pmux clk)
Nfosin out outb vss vss nmos_rvt l=20n nfin=3   $ slave output inverter, 3 fins: drives the port's load (PFD, pmux clk)
Nfok2p outbkp out vdd vdd pmos_rvt l=20n nfin=1  $ slave keeper, 1 fin: holds only
Nfok2q outb ck outbkp vdd pmos_rvt l=20n nfin=1   $ keeper on while ck low
Nfok2m outb ckb outbkn vss nmos_rvt l=20n nfin=1  $ keeper on while ck low
Nfok2n outbkn out vss vss nmos_rvt l=20n nfin=1  $ slave keeper
* wire load on every local net
Cw0 ckb vss {cwire}
Cw1 ck vss {cwire}
Cw2 tcx vss {cwire}
Cw3 tcy vss {cwire}
Cw4 tc vss {cwire}
Cw5 tcb vss {cwire}
Cw6 x0x vss {cwire}
Cw7 x0a vss {cwire}
Cw8 x0b vss {cwire}
Cw9 x0 vss {cwire}
Cw10 d0n vss {cwire}
Cw11 y1x vss {cwire}
Cw12 y1a vss {cwire}
Cw13 y1b vss {cwire}
Cw14 x1x vss {cwire}
Cw15 x1a vss {cwire}
Cw16 x1b vss {cwire}
Cw17 y1 vss {cwire}
Cw18 d1 vss {cwire}
Cw19 x1 vss {cwire}
Cw20 d1n vss {cwire}
Cw21 z2x vss {cwire}
Cw22 y2x vss {cwire}
Cw23 y2a vss {cwire}
Cw24 y2b vss {cwire}
Cw25 x2x vss {cwire}
Cw26 x2a vss {cwire}
Cw27 x2b vss {cwire}
Cw28 z2 vss {cwire}
Cw29 z2b vss {cwire}
Cw30 y2 vss {cwire}
Cw31 d2 vss {cwire}
Cw32 x2 vss {cwire}
Cw33 d2n vss {cwire}
Cw34 z3x vss {cwire}
Cw35 z3y vss {cwire}
Cw36 y3x vss {cwire}
Cw37 y3a vss {cwire}
Cw38 y3b vss {cwire}
Cw39 x3x vss {cwire}
Cw40 x3a vss {cwire}
Cw41 x3b vss {cwire}
Cw42 z3 vss {cwire}
Cw43 z3b vss {cwire}
Cw44 y3 vss {cwire}
Cw45 d3 vss {cwire}
Cw46 x3 vss {cwire}
Cw47 d3n vss {cwire}
Cw48 pox vss {cwire}
Cw49 po vss {cwire}
Cw50 don vss {cwire}
Cw51 m0 vss {cwire}
Cw52 m0b vss {cwire}
Cw53 c0b vss {cwire}
Cw54 m0kp vss {cwire}
Cw55 m0kn vss {cwire}
Cw56 c0bkp vss {cwire}
Cw57 c0bkn vss {cwire}
Cw58 c0 vss {cwire}
Cw59 m1 vss {cwire}
Cw60 m1b vss {cwire}
Cw61 c1b vss {cwire}
Cw62 m1kp vss {cwire}
Cw63 m1kn vss {cwire}
Cw64 c1bkp vss {cwire}
Cw65 c1bkn vss {cwire}
Cw66 c1 vss {cwire}
Cw67 m2 vss {cwire}
Cw68 m2b vss {cwire}
Cw69 c2b vss {cwire}
Cw70 m2kp vss {cwire}
Cw71 m2kn vss {cwire}
Cw72 c2bkp vss {cwire}
Cw73 c2bkn vss {cwire}
Cw74 c2 vss {cwire}
Cw75 m3 vss {cwire}
Cw76 m3b vss {cwire}
Cw77 c3b vss {cwire}
Cw78 m3kp vss {cwire}
Cw79 m3kn vss {cwire}
Cw80 c3bkp vss {cwire}
Cw81 c3bkn vss {cwire}
Cw82 c3 vss {cwire}
Cw83 mo vss {cwire}
Cw84 mob vss {cwire}
Cw85 outb vss {cwire}
Cw86 mokp vss {cwire}
Cw87 mokn vss {cwire}
Cw88 outbkp vss {cwire}
Cw89 outbkn vss {cwire}
.ends div
