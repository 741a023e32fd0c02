* pregen: preset generator for the loop filter: four levels of vctrl, fractions of vdd
* Ports: pre pre_sel0 pre_sel1 vpre pre_lpf vdd vss
*   pre        from the logic, full CMOS, active high: the string draws current and the selected tap
*              drives vpre (the logic holds it high with the pump off)
*   pre_sel0 pre_sel1  level code (full CMOS, pre_sel0 = LSB), read while pre is high:
*              0: L0 = 0.45 vdd, the band-search point: the oscillator's band plan puts it at
*                 vdd - 0.365 V (0.300 V at ss, where 3.0 GHz needs band 0 at 0.252 V); 0.45 vdd
*                 is 0.299 V at ss, 0.315 V at tt, 0.331 V at ff. At 0.53 vdd (the first cut)
*                 the fastest band made 2.3 GHz at ss, beyond the logic's band tolerance, and every
*                 N = 12 cold start ended in cal_fail (model bench, ss)
*                 (the logic's band-search level for N >= 11)
*              1: L1 = 0.51 vdd: the band-search level for N <= 10 (0.375 V at ff, where the
*                 plan's point is 0.370 V; at 0.45 vdd the slowest band made 2.62 GHz at ff),
*                 and the gain level for N >= 11
*              2: L2 = 0.57 vdd: the gain level for N <= 10
*                 The logic counts the chosen band a second time 0.06 vdd above its band-search
*                 level (R15): the oscillator gain over the step of the first cut
*              3: L3 = 0.48 vdd, not used by the logic (a spare level)
*   vpre       to lpf's vpre port; floats (held by lpf's off switches) while pre is low
*   pre_lpf    pre buffered, to lpf's pre port: lpf's preset switches (2176 fins) load this
*              buffer, not the logic's output
* Why fractions of vdd: the pump's current (cp.sp) is a fraction of vdd over a resistor, so the
*   gain that the logic measures between L0 and L1 (a frequency step over 0.06 vdd) and the pump
*   current it sets from it carry vdd alike, and the bandwidth does not move with the supply.
* String: 500 Ohm in all (x rscale; the taps are ratios, so rscale does not move them), 1.4 mA
*   at tt while pre is high, none while pre is low (the footer opens and the taps rise to vdd).
*   The string's Thevenin resistance at a tap (about 125 Ohm) with the filter's 136 pF sets the
*   preset's settling: benches/pregen.sp prints it at each corner. A lower resistance settles
*   faster at the cost of current while pre is high; none is drawn in lock.
* Switches: the footer carries the string's current: 768 fins of rvt NMOS (about 7.6 / 11 / 5.6
*   Ohm at tt / ss / ff, counted in the lowest resistor; rvt leaks 40 times less than slvt while
*   pre is low). The tap switches carry no current once the filter has settled, so their
*   resistance only slows the settling: transmission gates of 256 + 256 slvt fins (about 30 Ohm
*   near mid-rail at ss), each enabled by a decode of pre and pre_sel (rvt gates).
* Budget: 1 mW at tt while pre is high (start-up only); leakage while pre is low.
.subckt pregen pre pre_sel0 pre_sel1 vpre pre_lpf vdd vss
* ---- string: vdd - R5 - t2 - R4 - t1 - R3 - t3 - R2 - t0 - R1 - nf - footer - vss ----
R5  vdd t2  {215*rscale}                         $ 0.43 of 500 Ohm: t2 = 0.57 vdd
R4  t2  t1  {30*rscale}                          $ 0.06: t1 = 0.51 vdd
R3  t1  t3  {15*rscale}                          $ 0.03: t3 = 0.48 vdd
R2  t3  t0  {15*rscale}                          $ 0.03: t0 = 0.45 vdd
R1  t0  nf  {217*rscale}                         $ 0.45 of 500 Ohm less the footer's 8 Ohm at tt
Nft nf  prd vss vss nmos_rvt l=20n nfin=768      $ footer: 768 fins (96 fingers of 8), 7.6 Ohm at tt; off, 0.25 uA at ss 125 C
* ---- pre buffered: prb, prd (footer, decode) and pre_lpf (the filter's switches) ----
Nb1p prb  pre vdd vdd pmos_rvt l=20n nfin=4      $ pre's only load here: one 4-fin inverter
Nb1n prb  pre vss vss nmos_rvt l=20n nfin=4      $ inverter
Nb2p prd  prb vdd vdd pmos_rvt l=20n nfin=16     $ drives the footer's 768 fins and the decode
Nb2n prd  prb vss vss nmos_rvt l=20n nfin=16     $ inverter
Nb3p pre_lpf prb vdd vdd pmos_rvt l=20n nfin=32  $ drives lpf's 2176 switch fins
Nb3n pre_lpf prb vss vss nmos_rvt l=20n nfin=32  $ inverter
* ---- decode: en_k = prd and (pre_sel == k); TG gates from two inverters after each NAND3 ----
Nip0 s0b pre_sel0 vdd vdd pmos_rvt l=20n nfin=2  $ s0b = not pre_sel0
Nin0 s0b pre_sel0 vss vss nmos_rvt l=20n nfin=2  $ inverter
Nip1 s1b pre_sel1 vdd vdd pmos_rvt l=20n nfin=2  $ s1b = not pre_sel1
Nin1 s1b pre_sel1 vss vss nmos_rvt l=20n nfin=2  $ inverter
* level 0 (t0): prd, s0b, s1b
Na0p1 nb0 prd vdd vdd pmos_rvt l=20n nfin=2     $ NAND3 pull-up
Na0p2 nb0 s0b vdd vdd pmos_rvt l=20n nfin=2  $ NAND3 pull-up
Na0p3 nb0 s1b vdd vdd pmos_rvt l=20n nfin=2  $ NAND3 pull-up
Na0n1 nb0 prd a0x vss nmos_rvt l=20n nfin=6     $ NAND3 series pull-down, three times the pull-up's fins
Na0n2 a0x s0b a0y vss nmos_rvt l=20n nfin=6  $ NAND3 series pull-down
Na0n3 a0y s1b vss vss nmos_rvt l=20n nfin=6  $ NAND3 series pull-down
Ne0p en0 nb0 vdd vdd pmos_rvt l=20n nfin=8      $ en0: drives the NMOS half (256 fins)
Ne0n en0 nb0 vss vss nmos_rvt l=20n nfin=8      $ inverter
Nf0p eb0 en0 vdd vdd pmos_rvt l=20n nfin=8      $ eb0: drives the PMOS half (256 fins)
Nf0n eb0 en0 vss vss nmos_rvt l=20n nfin=8      $ inverter
Ng0n vpre en0 t0 vss nmos_slvt l=20n nfin=256   $ tap switch, NMOS half: 256 slvt fins (32 fingers of 8), about 55 Ohm at mid-rail, ss
Ng0p vpre eb0 t0 vdd pmos_slvt l=20n nfin=256   $ tap switch, PMOS half: about 75 Ohm at mid-rail, ss
* level 1 (t1): prd, pre_sel0, s1b
Na1p1 nb1 prd vdd vdd pmos_rvt l=20n nfin=2     $ NAND3 pull-up
Na1p2 nb1 pre_sel0 vdd vdd pmos_rvt l=20n nfin=2  $ NAND3 pull-up
Na1p3 nb1 s1b vdd vdd pmos_rvt l=20n nfin=2  $ NAND3 pull-up
Na1n1 nb1 prd a1x vss nmos_rvt l=20n nfin=6     $ NAND3 series pull-down, three times the pull-up's fins
Na1n2 a1x pre_sel0 a1y vss nmos_rvt l=20n nfin=6  $ NAND3 series pull-down
Na1n3 a1y s1b vss vss nmos_rvt l=20n nfin=6  $ NAND3 series pull-down
Ne1p en1 nb1 vdd vdd pmos_rvt l=20n nfin=8      $ en1: drives the NMOS half (256 fins)
Ne1n en1 nb1 vss vss nmos_rvt l=20n nfin=8      $ inverter
Nf1p eb1 en1 vdd vdd pmos_rvt l=20n nfin=8      $ eb1: drives the PMOS half (256 fins)
Nf1n eb1 en1 vss vss nmos_rvt l=20n nfin=8      $ inverter
Ng1n vpre en1 t1 vss nmos_slvt l=20n nfin=256   $ tap switch, NMOS half: 256 slvt fins (32 fingers of 8), about 55 Ohm at mid-rail, ss
Ng1p vpre eb1 t1 vdd pmos_slvt l=20n nfin=256   $ tap switch, PMOS half: about 75 Ohm at mid-rail, ss
* level 2 (t2): prd, s0b, pre_sel1
Na2p1 nb2 prd vdd vdd pmos_rvt l=20n nfin=2     $ NAND3 pull-up
Na2p2 nb2 s0b vdd vdd pmos_rvt l=20n nfin=2  $ NAND3 pull-up
Na2p3 nb2 pre_sel1 vdd vdd pmos_rvt l=20n nfin=2  $ NAND3 pull-up
Na2n1 nb2 prd a2x vss nmos_rvt l=20n nfin=6     $ NAND3 series pull-down, three times the pull-up's fins
Na2n2 a2x s0b a2y vss nmos_rvt l=20n nfin=6  $ NAND3 series pull-down
Na2n3 a2y pre_sel1 vss vss nmos_rvt l=20n nfin=6  $ NAND3 series pull-down
Ne2p en2 nb2 vdd vdd pmos_rvt l=20n nfin=8      $ en2: drives the NMOS half (256 fins)
Ne2n en2 nb2 vss vss nmos_rvt l=20n nfin=8      $ inverter
Nf2p eb2 en2 vdd vdd pmos_rvt l=20n nfin=8      $ eb2: drives the PMOS half (256 fins)
Nf2n eb2 en2 vss vss nmos_rvt l=20n nfin=8      $ inverter
Ng2n vpre en2 t2 vss nmos_slvt l=20n nfin=256   $ tap switch, NMOS half: 256 slvt fins (32 fingers of 8), about 55 Ohm at mid-rail, ss
Ng2p vpre eb2 t2 vdd pmos_slvt l=20n nfin=256   $ tap switch, PMOS half: about 75 Ohm at mid-rail, ss
* level 3 (t3): prd, pre_sel0, pre_sel1
Na3p1 nb3 prd vdd vdd pmos_rvt l=20n nfin=2     $ NAND3 pull-up
Na3p2 nb3 pre_sel0 vdd vdd pmos_rvt l=20n nfin=2  $ NAND3 pull-up
Na3p3 nb3 pre_sel1 vdd vdd pmos_rvt l=20n nfin=2  $ NAND3 pull-up
Na3n1 nb3 prd a3x vss nmos_rvt l=20n nfin=6     $ NAND3 series pull-down, three times the pull-up's fins
Na3n2 a3x pre_sel0 a3y vss nmos_rvt l=20n nfin=6  $ NAND3 series pull-down
Na3n3 a3y pre_sel1 vss vss nmos_rvt l=20n nfin=6  $ NAND3 series pull-down
Ne3p en3 nb3 vdd vdd pmos_rvt l=20n nfin=8      $ en3: drives the NMOS half (256 fins)
Ne3n en3 nb3 vss vss nmos_rvt l=20n nfin=8      $ inverter
Nf3p eb3 en3 vdd vdd pmos_rvt l=20n nfin=8      $ eb3: drives the PMOS half (256 fins)
Nf3n eb3 en3 vss vss nmos_rvt l=20n nfin=8      $ inverter
Ng3n vpre en3 t3 vss nmos_slvt l=20n nfin=256   $ tap switch, NMOS half: 256 slvt fins (32 fingers of 8), about 55 Ohm at mid-rail, ss
Ng3p vpre eb3 t3 vdd pmos_slvt l=20n nfin=256   $ tap switch, PMOS half: about 75 Ohm at mid-rail, ss
* ---- wire load on every local net ----
Cw01 t0 vss {cwire}
Cw02 t1 vss {cwire}
Cw03 t2 vss {cwire}
Cw04 t3 vss {cwire}
Cw05 nf vss {cwire}
Cw06 prb vss {cwire}
Cw07 prd vss {cwire}
Cw08 s0b vss {cwire}
Cw09 s1b vss {cwire}
Cw10 nb0 vss {cwire}
Cw11 a0x vss {cwire}
Cw12 a0y vss {cwire}
Cw13 en0 vss {cwire}
Cw14 eb0 vss {cwire}
Cw15 nb1 vss {cwire}
Cw16 a1x vss {cwire}
Cw17 a1y vss {cwire}
Cw18 en1 vss {cwire}
Cw19 eb1 vss {cwire}
Cw20 nb2 vss {cwire}
Cw21 a2x vss {cwire}
Cw22 a2y vss {cwire}
Cw23 en2 vss {cwire}
Cw24 eb2 vss {cwire}
Cw25 nb3 vss {cwire}
Cw26 a3x vss {cwire}
Cw27 a3y vss {cwire}
Cw28 en3 vss {cwire}
Cw29 eb3 vss {cwire}
.ends pregen
