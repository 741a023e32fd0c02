* cp: current-steering charge pump of the tracking loop
* Ports: up dn en vbn vout vdd vss   (architecture order)
*   up    from the PFD, full CMOS, active high: SINKS Icp from vout. Output frequency rises as
*         vctrl falls (symmetric loads), so UP pulls vout (vctrl) DOWN.
*   dn    from the PFD, full CMOS, active high: SOURCES Icp into vout (vctrl rises)
*   en    full CMOS; low steers both currents into their dump paths: the pump is off and vout sees
*         only the off steering switches (high impedance)
*   vbn   the ring tails' bias from the replica bias (repbias); Icp is a stacked copy of a tail
*         fin, so it tracks the ring current
*   vout  the control voltage (vctrl), loaded by lpf; window assumed 0.25 to 0.45 V (the ring's
*         design window is 0.28 to 0.38 V, doc/osc-design.md)
* Topology:
*   1. Nbr (NMOS lvt 2-stack on vbn, the ring tail's flavour and stack: 3 fins against the tail's
*      32) sets I0, about 21 uA at tt. Its drain sits at vbp, a fixed voltage, so I0 does not
*      move with vout.
*   2. I0 feeds a PMOS diode stack (vbp). A PMOS copy feeds an NMOS diode stack (vb2). The pump's
*      source is a PMOS copy on vbp, its sink an NMOS copy on vb2. Both diodes run at a low
*      current density (small overdrive), so sink and source stay saturated from 0.25 to 0.45 V
*      even at ss, 0.665 V; vbp and vb2 sit near 0.36 V, inside the window, so up and down
*      currents match best at its middle. Stacks of 3 raise the output resistance.
*   3. Each current is steered either to vout or to a dump path: the sink through an NMOS to vdd,
*      the source through a PMOS to vss. Each dump device works as a follower that holds its
*      steering node (ns, ps) near 0.4 V, near the window, so little charge is shared at a switch;
*      dump currents flow vdd to vss and never touch vout.
*   4. The two gates of each steering pair come from one NAND node, one through an inverter and
*      one through an always-on transmission gate of about the same delay, so they cross together.
* Power: 4 x I0 from vdd (reference, mirror, sink, source), about 60 uW at tt; part of the
*   0.3 mW budget of PFD + pump + DCDL + pgen.
.subckt cp up dn en vbn vout vdd vss
* ---- 1. reference: copy of the ring tail's bias, NMOS lvt 2-stack of 3 fins ----
Nbr1 nb1 vbn vss vss nmos_lvt l=20n nfin=3   $ ring tail's flavour and stack (lvt, 2 x 32 fins): 3 fins copy 3/32 of a tail, about 21 uA at tt
Nbr2 vbp vbn nb1 vss nmos_lvt l=20n nfin=3   $ stack top; drain at vbp (fixed, about 0.38 V)
* ---- 2a. PMOS diode stack (vbp) ----
Npb1 pb1 vbp vdd vdd pmos_lvt l=20n nfin=24  $ lvt, 24 fins: about 0.9 uA/fin, small overdrive; sets vbp near the window's middle
Npb2 pb2 vbp pb1 vdd pmos_lvt l=20n nfin=24  $ stack of 3: output resistance of the source copy
Npb3 vbp vbp pb2 vdd pmos_lvt l=20n nfin=24  $ stack top, diode connected
* ---- 2b. PMOS copy into the NMOS diode stack (vb2) ----
Npc1 pc1 vbp vdd vdd pmos_lvt l=20n nfin=24  $ equal to the diode: copies I0
Npc2 pc2 vbp pc1 vdd pmos_lvt l=20n nfin=24  $ stack
Npc3 vb2 vbp pc2 vdd pmos_lvt l=20n nfin=24  $ stack top, drain at vb2 (about 0.36 V, like vout)
Nnd1 nd1 vb2 vss vss nmos_lvt l=20n nfin=10  $ NMOS diode, lvt 10 fins: 2 uA/fin, vb2 near the window's middle, sink saturates near 0.15 V
Nnd2 nd2 vb2 nd1 vss nmos_lvt l=20n nfin=10  $ stack of 3
Nnd3 vb2 vb2 nd2 vss nmos_lvt l=20n nfin=10  $ stack top, diode connected
* ---- 2c. the pump's sink (vb2) and source (vbp) ----
Nsk1 nk1 vb2 vss vss nmos_lvt l=20n nfin=10  $ sink: equal to the NMOS diode stack
Nsk2 nk2 vb2 nk1 vss nmos_lvt l=20n nfin=10  $ stack
Nsk3 ns  vb2 nk2 vss nmos_lvt l=20n nfin=10  $ stack top; ns is the sink's steering node
Nsp1 np1 vbp vdd vdd pmos_lvt l=20n nfin=24  $ source: equal to the PMOS diode stack
Nsp2 np2 vbp np1 vdd pmos_lvt l=20n nfin=24  $ stack
Nsp3 ps  vbp np2 vdd pmos_lvt l=20n nfin=24  $ stack top; ps is the source's steering node
* ---- 3. steering switches ----
Nsu  vout ug  ns  vss nmos_lvt  l=20n nfin=6  $ UP to vout: lvt, 6 fins: drop of a few mV at 0.25 V, ss
Ndu  vdd  ugb ns  vss nmos_slvt l=20n nfin=6  $ UP dump to vdd: slvt follower holds ns near vdd - 0.3 V
Nsd  vout dg  ps  vdd pmos_lvt  l=20n nfin=12 $ DN to vout: lvt, 12 fins: small drop at 0.45 V, ss
Ndd  vss  dgb ps  vdd pmos_rvt  l=20n nfin=12 $ DN dump to vss: rvt follower holds ps near Vsg, about 0.37 V
* ---- 4. UP steering: nu = NAND(up, en); ug = INV(nu); ugb = nu through an on TG ----
Nnu1 nu   up  vdd vdd pmos_rvt l=20n nfin=2  $ NAND pull-up: 2 fins drive ug's inverter and the TG
Nnu2 nu   en  vdd vdd pmos_rvt l=20n nfin=2  $ NAND pull-up
Nnu3 nu   up  nu3 vss nmos_rvt l=20n nfin=2  $ NAND series pull-down
Nnu4 nu3  en  vss vss nmos_rvt l=20n nfin=2  $ NAND series pull-down
Nug1 ug   nu  vdd vdd pmos_rvt l=20n nfin=2  $ inverter to the 6-fin UP switch
Nug2 ug   nu  vss vss nmos_rvt l=20n nfin=2  $ inverter
Ntu1 ugb  vdd nu  vss nmos_rvt l=20n nfin=2  $ always-on TG: about one inverter's delay, so ug and ugb cross together
Ntu2 ugb  vss nu  vdd pmos_rvt l=20n nfin=2  $ always-on TG, PMOS half
* ---- 4. DN steering: nd = NAND(dn, en); dgb = INV(nd); dg = nd through an on TG ----
Nnd5 nd   dn  vdd vdd pmos_rvt l=20n nfin=2  $ NAND pull-up
Nnd6 nd   en  vdd vdd pmos_rvt l=20n nfin=2  $ NAND pull-up
Nnd7 nd   dn  nd7 vss nmos_rvt l=20n nfin=2  $ NAND series pull-down
Nnd8 nd7  en  vss vss nmos_rvt l=20n nfin=2  $ NAND series pull-down
Ndg1 dgb  nd  vdd vdd pmos_rvt l=20n nfin=2  $ inverter to the 12-fin DN dump switch
Ndg2 dgb  nd  vss vss nmos_rvt l=20n nfin=2  $ inverter
Ntd1 dg   vdd nd  vss nmos_rvt l=20n nfin=2  $ always-on TG to the DN switch gate (active low)
Ntd2 dg   vss nd  vdd pmos_rvt l=20n nfin=2  $ always-on TG, PMOS half
* ---- wire load on every local net ----
Cw01 nb1 vss {cwire}
Cw02 vbp vss {cwire}
Cw03 pb1 vss {cwire}
Cw04 pb2 vss {cwire}
Cw05 pc1 vss {cwire}
Cw06 pc2 vss {cwire}
Cw07 vb2 vss {cwire}
Cw08 nd1 vss {cwire}
Cw09 nd2 vss {cwire}
Cw10 nk1 vss {cwire}
Cw11 nk2 vss {cwire}
Cw12 ns vss {cwire}
Cw13 np1 vss {cwire}
Cw14 np2 vss {cwire}
Cw15 ps vss {cwire}
Cw16 nu vss {cwire}
Cw17 nu3 vss {cwire}
Cw18 ug vss {cwire}
Cw19 ugb vss {cwire}
Cw20 nd vss {cwire}
Cw21 nd7 vss {cwire}
Cw22 dgb vss {cwire}
Cw23 dg vss {cwire}
.ends cp
