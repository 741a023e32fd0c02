* cp: current-steering charge pump of the tracking loop, with a resistor-referenced current and
*   a 2-bit current code (design review R15)
* Ports: up dn en icp0 icp1 vout vdd vss
*   up    from the PFD, full CMOS, active high: SINKS Icp from vout. Output frequency rises as
*         vctrl falls (symmetric loads), so UP pulls vout (vctrl) DOWN.
*   dn    from the PFD, full CMOS, active high: SOURCES Icp into vout (vctrl rises)
*   en    full CMOS; low steers both currents into their dump paths: the pump is off and vout sees
*         only the off steering switches (high impedance)
*   icp0 icp1  current code (full CMOS, icp0 = LSB), set by the logic from the oscillator gain it
*         measures: Icp = Icp0 x 1.5^code, code = icp0 + 2 icp1 (1, 1.5, 2.25, 3.375)
*   vout  the control voltage (vctrl), loaded by lpf
* Why a resistor-referenced current: the bandwidth goes as Icp R Kv / N. A copy of the ring
*   tails' bias (the first pump) made Icp follow the ring current, which at 3.0 GHz follows the
*   band capacitance, so Icp Kv moved by 2x between ss and ff. Here Icp = a vdd / R_ref with R_ref
*   of the same kind as the filter's R, so Icp R does not move with rscale, and the code (chosen
*   from the measured gain) takes out Kv. The supply drops out too: the preset levels between
*   which the logic measures the gain are fractions of vdd as well (see doc/loop-design.md).
* Topology:
*   1. Reference (V to I without an amplifier): Nm1 (diode-connected NMOS stack, source at the
*      divider tap va) and Nm2 (the same stack, gate tied to Nm1's, source at xr over Rref)
*      carry equal currents, forced by the PMOS mirror on vp0. Equal devices at equal currents
*      have equal Vgs, so v(xr) = v(va) and I0 = v(xr) / Rref. Nm1's current returns through the
*      divider: v(va) = a vdd + I0 (Rt || Rb), hence I0 = a vdd / (Rref - Rt || Rb), a ratio of
*      resistors times vdd. The loop is self-starting: with no current, Nm2's gate stands v(va)
*      higher against its source than Nm1's does.
*   2. Code: a PMOS copy of vp0 (2 units, plus 1 unit switched in by icp0: x1.5) feeds the NMOS
*      diode vb2 (9 units, of which 5 are switched out by icp1: x9/4 = x2.25). The sink copies
*      vb2, and through an NMOS copy and the PMOS diode vbp, so does the source. Units are switched
*      at their gates (tied to the diode node through a transmission gate, or held off), so no
*      switch sits in a current path.
*   3. Steering: each current goes either to vout or to a dump path: the sink through an NMOS to
*      vdd, the source through a PMOS to vss. Each dump device works as a follower that holds its
*      steering node (ns, ps) near the window, so little charge is shared at a switch.
*   4. The two gates of each steering pair come from one NAND node, one through an inverter and
*      one through an always-on transmission gate of about the same delay, so they cross together.
* Power: 53 uW at code 0, 130 uW at code 3 (tt, benches/cp.sp): the divider, 3 to 4 I0 and 2 Icp.
.subckt cp up dn en icp0 icp1 vout vdd vss
* ---- 1. reference: I0 = a vdd / (Rref - Rt||Rb), a = 1/7, Rt||Rb = 10 kOhm: 4.80 uA at tt ----
Rt   vdd va  {70k*rscale}                        $ divider top: a = Rb/(Rt+Rb) = 1/7, 0.1 V at tt; 70k keeps its current near 9 uA
Rb   va  vss {11.667k*rscale}                    $ divider bottom: Rt||Rb = 10 kOhm
Rref xr  vss {30.85k*rscale}                     $ I0 = 0.1 V/(30.85k - 10k) = 4.80 uA at tt; v(xr) = v(va), about 0.148 V; sets the code's centre (doc/loop-design.md)
Nm1a va  vg  m1a vss nmos_lvt l=20n nfin=4       $ Nm1: diode-connected lvt 2-stack on the tap; 4 fins: a scratch sweep of the reference alone gave I0 within 1.5 % of the ideal at tt, ss, ff
Nm1b m1a vg  vg  vss nmos_lvt l=20n nfin=4       $ stack top, drain = gate
Nm2a xr  vg  m2a vss nmos_lvt l=20n nfin=4       $ Nm2: equal to Nm1; equal current and size give v(xr) = v(va)
Nm2b m2a vg  vp0 vss nmos_lvt l=20n nfin=4       $ stack top, drain at the PMOS diode
Np0a p0a vp0 vdd vdd pmos_lvt l=20n nfin=4       $ PMOS diode vp0 (I0), 2-stack
Np0b vp0 vp0 p0a vdd pmos_lvt l=20n nfin=4       $ stack top, diode
Np1a p1a vp0 vdd vdd pmos_lvt l=20n nfin=4       $ copy into Nm1: forces Nm1's current equal to Nm2's
Np1b vg  vp0 p1a vdd pmos_lvt l=20n nfin=4       $ stack top
* ---- 2. code: copy A (2 units + icp0's unit) into the vb2 diode (4 fins + 5 fins off when icp1) ----
NpAa pAa vp0 vdd vdd pmos_lvt l=20n nfin=8       $ copy A, 2 units of vp0's 4 fins: 2 I0 = 9.6 uA
NpAb vb2 vp0 pAa vdd pmos_lvt l=20n nfin=8       $ stack top, into the vb2 diode
NpSa pSa g0  vdd vdd pmos_lvt l=20n nfin=4       $ icp0's unit: + I0 (x1.5) when its gate g0 is tied to vp0
NpSb vb2 g0  pSa vdd pmos_lvt l=20n nfin=4       $ stack top
NtAn g0  c0  vp0 vss nmos_lvt l=20n nfin=2       $ TG vp0 -> g0, on when icp0 (c0 = icp0, c0b its complement)
NtAp g0  c0b vp0 vdd pmos_lvt l=20n nfin=2       $ TG, PMOS half
NoA  g0  c0  vdd vdd pmos_lvt l=20n nfin=2       $ holds g0 at vdd (unit off) when icp0 is low
Nd1a d1a vb2 vss vss nmos_lvt l=20n nfin=4       $ vb2 diode, fixed part: 4 fins (4 units of 1 fin), lvt 3-stack like the sink
Nd1b d1b vb2 d1a vss nmos_lvt l=20n nfin=4       $ stack
Nd1c vb2 vb2 d1b vss nmos_lvt l=20n nfin=4       $ stack top, diode
Nd2a d2a g1  vss vss nmos_lvt l=20n nfin=5      $ vb2 diode, switched part: 5 fins (5 units), on while icp1 is low; off, the diode is 4/9 as wide (x2.25)
Nd2b d2b g1  d2a vss nmos_lvt l=20n nfin=5      $ stack
Nd2c vb2 g1  d2b vss nmos_lvt l=20n nfin=5      $ stack top, drain on vb2
NtBn g1  c1b vb2 vss nmos_lvt l=20n nfin=2       $ TG vb2 -> g1, on when icp1 is low
NtBp g1  c1  vb2 vdd pmos_lvt l=20n nfin=2       $ TG, PMOS half
NoB  g1  c1  vss vss nmos_lvt l=20n nfin=2       $ holds g1 at vss (part off) when icp1 is high
NiAp c0b icp0 vdd vdd pmos_rvt l=20n nfin=2      $ c0b = not icp0
NiAn c0b icp0 vss vss nmos_rvt l=20n nfin=2      $ inverter
NiBp c0  c0b vdd vdd pmos_rvt l=20n nfin=2       $ c0: icp0 restored locally
NiBn c0  c0b vss vss nmos_rvt l=20n nfin=2       $ inverter
NiCp c1b icp1 vdd vdd pmos_rvt l=20n nfin=2      $ c1b = not icp1
NiCn c1b icp1 vss vss nmos_rvt l=20n nfin=2      $ inverter
NiDp c1  c1b vdd vdd pmos_rvt l=20n nfin=2       $ c1: icp1 restored locally
NiDn c1  c1b vss vss nmos_rvt l=20n nfin=2       $ inverter
* ---- 2b. copy B into the PMOS diode vbp (the source's bias) ----
NBa  nBa vb2 vss vss nmos_lvt l=20n nfin=5      $ copy B of vb2: 5 fins, a quarter of the sink's 20
NBb  nBb vb2 nBa vss nmos_lvt l=20n nfin=5      $ stack
NBc  vbp vb2 nBb vss nmos_lvt l=20n nfin=5      $ stack top, into vbp
Npb1 pb1 vbp vdd vdd pmos_lvt l=20n nfin=12      $ PMOS diode vbp: 12 fins, 1.7 uA a fin at code 3 (low overdrive: the source stays saturated at 0.45 V)
Npb2 pb2 vbp pb1 vdd pmos_lvt l=20n nfin=12      $ stack
Npb3 vbp vbp pb2 vdd pmos_lvt l=20n nfin=12      $ stack top, diode
* ---- 2c. the pump's sink (vb2) and source (vbp): Icp = 21 uA x 1.47^code at tt ----
Nsk1 nk1 vb2 vss vss nmos_lvt l=20n nfin=20      $ sink: 20 fins = 20/9 of the vb2 diode at codes 0, 1 and 20/4 at codes 2, 3; 1.2 to 4 uA a fin. Wider is worse: its drain capacitance at ns shares charge with vout at each switching (40 fins: 0.27 fC a comparison at ss, 20 fins: 0.15 fC)
Nsk2 nk2 vb2 nk1 vss nmos_lvt l=20n nfin=20      $ stack
Nsk3 ns  vb2 nk2 vss nmos_lvt l=20n nfin=20      $ stack top; ns is the sink's steering node
Nsp1 np1 vbp vdd vdd pmos_lvt l=20n nfin=47      $ source: 47/12 of the vbp diode: equal to the sink at 0.35 V between codes 0 and 1 (4 x the diode: 4.5 % high at tt, ss, ff)
Nsp2 np2 vbp np1 vdd pmos_lvt l=20n nfin=47      $ stack
Nsp3 ps  vbp np2 vdd pmos_lvt l=20n nfin=47      $ stack top; ps is the source's steering node
* ---- 3. steering switches (sized for code 3, 82 uA) ----
Nsu  vout ug  ns  vss nmos_lvt  l=20n nfin=18  $ UP to vout: lvt, 18 fins: its drop sets how far ns moves at each switching (6 fins: 0.23 fC a comparison at ss)
Ndu  vdd  ugb ns  vss nmos_slvt l=20n nfin=18  $ UP dump to vdd: slvt follower holds ns near vdd - 0.3 V; equal to the UP switch
Nsd  vout dg  ps  vdd pmos_lvt  l=20n nfin=36 $ DN to vout: lvt, 36 fins: small drop at 0.45 V, code 3
Ndd  vss  dgb ps  vdd pmos_rvt  l=20n nfin=36 $ DN dump to vss: rvt follower holds ps near Vsg; equal to the DN switch
* ---- 4. UP steering: nu = NAND(up, en); ug = INV(nu); ugb = nu through an on TG ----
Nnu1 nu   up  vdd vdd pmos_rvt l=20n nfin=4  $ NAND pull-up: 4 fins drive the 18- and 36-fin switches' gates
Nnu2 nu   en  vdd vdd pmos_rvt l=20n nfin=4  $ NAND pull-up: 4 fins drive the 18- and 36-fin switches' gates
Nnu3 nu   up  nu3 vss nmos_rvt l=20n nfin=8  $ NAND series pull-down, twice the pull-up's fins
Nnu4 nu3  en  vss vss nmos_rvt l=20n nfin=8  $ NAND series pull-down, twice the pull-up's fins
Nug1 ug   nu  vdd vdd pmos_rvt l=20n nfin=4  $ inverter to the UP switch
Nug2 ug   nu  vss vss nmos_rvt l=20n nfin=4  $ inverter
Ntu1 ugb  vdd nu  vss nmos_rvt l=20n nfin=4  $ always-on TG: about one inverter's delay, so ug and ugb cross together
Ntu2 ugb  vss nu  vdd pmos_rvt l=20n nfin=4  $ always-on TG, PMOS half
* ---- 4. DN steering: nd = NAND(dn, en); dgb = INV(nd); dg = nd through an on TG ----
Nnd5 nd   dn  vdd vdd pmos_rvt l=20n nfin=4  $ NAND pull-up: 4 fins drive the 18- and 36-fin switches' gates
Nnd6 nd   en  vdd vdd pmos_rvt l=20n nfin=4  $ NAND pull-up: 4 fins drive the 18- and 36-fin switches' gates
Nnd7 nd   dn  nd7 vss nmos_rvt l=20n nfin=8  $ NAND series pull-down, twice the pull-up's fins
Nnd8 nd7  en  vss vss nmos_rvt l=20n nfin=8  $ NAND series pull-down, twice the pull-up's fins
Ndg1 dgb  nd  vdd vdd pmos_rvt l=20n nfin=4  $ inverter to the DN dump switch
Ndg2 dgb  nd  vss vss nmos_rvt l=20n nfin=4  $ inverter
Ntd1 dg   vdd nd  vss nmos_rvt l=20n nfin=4  $ always-on TG to the DN switch gate (active low)
Ntd2 dg   vss nd  vdd pmos_rvt l=20n nfin=4  $ always-on TG, PMOS half
* ---- wire load on every local net ----
Cw01 va vss {cwire}
Cw02 xr vss {cwire}
Cw03 vg vss {cwire}
Cw04 m1a vss {cwire}
Cw05 m2a vss {cwire}
Cw06 vp0 vss {cwire}
Cw07 p0a vss {cwire}
Cw08 p1a vss {cwire}
Cw09 pAa vss {cwire}
Cw10 pSa vss {cwire}
Cw11 g0 vss {cwire}
Cw12 c0 vss {cwire}
Cw13 c0b vss {cwire}
Cw14 c1 vss {cwire}
Cw15 c1b vss {cwire}
Cw16 g1 vss {cwire}
Cw17 vb2 vss {cwire}
Cw18 d1a vss {cwire}
Cw19 d1b vss {cwire}
Cw20 d2a vss {cwire}
Cw21 d2b vss {cwire}
Cw22 nBa vss {cwire}
Cw23 nBb vss {cwire}
Cw24 vbp vss {cwire}
Cw25 pb1 vss {cwire}
Cw26 pb2 vss {cwire}
Cw27 nk1 vss {cwire}
Cw28 nk2 vss {cwire}
Cw29 ns vss {cwire}
Cw30 np1 vss {cwire}
Cw31 np2 vss {cwire}
Cw32 ps vss {cwire}
Cw33 nu vss {cwire}
Cw34 nu3 vss {cwire}
Cw35 ug vss {cwire}
Cw36 ugb vss {cwire}
Cw37 nd vss {cwire}
Cw38 nd7 vss {cwire}
Cw39 dgb vss {cwire}
Cw40 dg vss {cwire}
.ends cp
