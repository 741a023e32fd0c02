* repbias bench: power-up of the replica bias and the three rings from a supply ramp from 0,
* then the replica's low level and vbn against vctrl (transistors, schematic).
* Circuit: spice/tro.sp (3 rings) biased by repbias; every phase loaded by its next stage, a
*   phbuf whose output drives 2 fF; vbn also loads a charge-pump-like mirror (4-stack, 2 fins).
*   vctrl comes from the loop filter's preset path: vpre through 2 kohm x rscale into 2 pF x cscale, vpre rising
*   with the supply (the filter's preset switch is on at power-up). Band code 3 (b0 = b1 = 1),
*   gb at vdd (no injection), kicks at 0: nothing breaks the rings' symmetry but the circuit.
* Supply: 0 V until 0.2 ns, ramp to vdd by 1.2 ns (the DC values serve the DC sweep only).
*   Repbias has its own source (Vddr), so its power is read apart from the rings'.
* Prints (each from a measure that must succeed, else the run fails):
*   t_vbn_ns      from the ramp's start until vbn stays within 2 % of its final value
*   t_osc_ns      from the ramp's start until ph0 - ph12 first reaches 90 % of its final peak
*   f_ghz         frequency over 6 periods from 55 ns (ph0 - ph12 upward crossings; 1.4 GHz at least)
*   vbn_fin       final vbn; ring_low_err_mv: ph0's low level minus vctrl, in oscillation
*   sn_v          start-up sense node at the end (low: the start-up device is off)
*   i_start_ua    current in the start-up device at the end
*   p_rings_mw    3 rings (the phbufs draw from Vdb, not counted), p_rep_mw: repbias
*   vbn_v_X, rep_err_mv_X  DC: vbn and the replica's low level minus vctrl at vctrl = X V (0.20,
*                 0.33, 0.45 V: near the ends and the middle of the osc bench's window at tt)
.option method=trap
.include spice/tro.sp
.param vc0=0.33
.csparam vdd_v={vdd}
Vdd vdd 0 dc {vdd} pwl(0 0 0.2n 0 1.2n {vdd})
Vddr vddr 0 dc {vdd} pwl(0 0 0.2n 0 1.2n {vdd})
Vdb vdb 0 dc {vdd} pwl(0 0 0.2n 0 1.2n {vdd})
Vpre vpre 0 dc {vc0} pwl(0 0 0.2n 0 1.2n {vc0})
Rpre vpre vctrl {2k*rscale}
Cf vctrl 0 {2p*cscale}
Xrep vctrl vbn vddr 0 repbias
Xtro p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 p16 p17 p18 p19 p20 p21 p22 p23
+ vctrl vbn vdd vdd 0 0 vdd 0 0 vdd 0 tro
* charge-pump mirror stand-in on vbn
Ncp1 m1 vbn 0 0 nmos_rvt l=20n nfin=2
Ncp2 m2 vbn m1 0 nmos_rvt l=20n nfin=2
Ncp3 m3 vbn m2 0 nmos_rvt l=20n nfin=2
Ncp4 vdd vbn m3 0 nmos_rvt l=20n nfin=2
Cm1 m1 0 {cwire}
Cm2 m2 0 {cwire}
Cm3 m3 0 {cwire}
Cvbn vbn 0 {cwire}
* next stage of each phase: a phbuf driving 2 fF
Xb0 p0 q0 vdb 0 phbuf
Xb1 p1 q1 vdb 0 phbuf
Xb2 p2 q2 vdb 0 phbuf
Xb3 p3 q3 vdb 0 phbuf
Xb4 p4 q4 vdb 0 phbuf
Xb5 p5 q5 vdb 0 phbuf
Xb6 p6 q6 vdb 0 phbuf
Xb7 p7 q7 vdb 0 phbuf
Xb8 p8 q8 vdb 0 phbuf
Xb9 p9 q9 vdb 0 phbuf
Xb10 p10 q10 vdb 0 phbuf
Xb11 p11 q11 vdb 0 phbuf
Xb12 p12 q12 vdb 0 phbuf
Xb13 p13 q13 vdb 0 phbuf
Xb14 p14 q14 vdb 0 phbuf
Xb15 p15 q15 vdb 0 phbuf
Xb16 p16 q16 vdb 0 phbuf
Xb17 p17 q17 vdb 0 phbuf
Xb18 p18 q18 vdb 0 phbuf
Xb19 p19 q19 vdb 0 phbuf
Xb20 p20 q20 vdb 0 phbuf
Xb21 p21 q21 vdb 0 phbuf
Xb22 p22 q22 vdb 0 phbuf
Xb23 p23 q23 vdb 0 phbuf
* wire load of each phase net (wired here)
Cwp0 p0 0 {cwire}
Cwp1 p1 0 {cwire}
Cwp2 p2 0 {cwire}
Cwp3 p3 0 {cwire}
Cwp4 p4 0 {cwire}
Cwp5 p5 0 {cwire}
Cwp6 p6 0 {cwire}
Cwp7 p7 0 {cwire}
Cwp8 p8 0 {cwire}
Cwp9 p9 0 {cwire}
Cwp10 p10 0 {cwire}
Cwp11 p11 0 {cwire}
Cwp12 p12 0 {cwire}
Cwp13 p13 0 {cwire}
Cwp14 p14 0 {cwire}
Cwp15 p15 0 {cwire}
Cwp16 p16 0 {cwire}
Cwp17 p17 0 {cwire}
Cwp18 p18 0 {cwire}
Cwp19 p19 0 {cwire}
Cwp20 p20 0 {cwire}
Cwp21 p21 0 {cwire}
Cwp22 p22 0 {cwire}
Cwp23 p23 0 {cwire}
Cq0 q0 0 2f
Cq1 q1 0 2f
Cq2 q2 0 2f
Cq3 q3 0 2f
Cq4 q4 0 2f
Cq5 q5 0 2f
Cq6 q6 0 2f
Cq7 q7 0 2f
Cq8 q8 0 2f
Cq9 q9 0 2f
Cq10 q10 0 2f
Cq11 q11 0 2f
Cq12 q12 0 2f
Cq13 q13 0 2f
Cq14 q14 0 2f
Cq15 q15 0 2f
Cq16 q16 0 2f
Cq17 q17 0 2f
Cq18 q18 0 2f
Cq19 q19 0 2f
Cq20 q20 0 2f
Cq21 q21 0 2f
Cq22 q22 0 2f
Cq23 q23 0 2f
Cwv vctrl 0 {cwire}
.control
set num_threads=1
save all @n.xrep.nss[ids]
tran 2p 60n 0 2p uic
meas tran vbn_fin avg v(vbn) from=55n to=60n
let evbn = abs(v(vbn)/vbn_fin - 1)
meas tran t_vbn_at when evbn=0.02 cross=last
let dph = v(p0) - v(p12)
meas tran dpk max dph from=55n to=60n
let dphn = dph/dpk
meas tran t_osc_at when dphn=0.9 rise=1
meas tran tc1 when dph=0 rise=1 from=55n
meas tran tc2 when dph=0 rise=7 from=55n
meas tran ph0_low min v(p0) from=55n to=60n
meas tran vc_fin avg v(vctrl) from=55n to=60n
meas tran sn_v avg v(xrep.sn) from=55n to=60n
meas tran i_start avg @n.xrep.nss[ids] from=55n to=60n
meas tran i_rings avg i(vdd) from=55n to=60n
meas tran i_rep avg i(vddr) from=55n to=60n
let t_vbn_ns = (t_vbn_at - 0.2e-9)*1e9
let t_osc_ns = (t_osc_at - 0.2e-9)*1e9
let f_ghz = 6/(tc2 - tc1)/1e9
let ring_low_err_mv = (ph0_low - vc_fin)*1000
let i_start_ua = abs(i_start)*1e6
let p_rings_mw = -i_rings*vdd_v*1000
let p_rep_mw = -i_rep*vdd_v*1000
print t_vbn_ns t_osc_ns f_ghz vbn_fin ring_low_err_mv sn_v i_start_ua p_rings_mw p_rep_mw
dc Vpre 0.18 0.48 0.01
let rerr = (v(xrep.rout) - v(vctrl))*1000
meas dc vbn_v_0p20 find v(vbn) at=0.20
meas dc vbn_v_0p33 find v(vbn) at=0.33
meas dc vbn_v_0p45 find v(vbn) at=0.45
meas dc rep_err_mv_0p20 find rerr at=0.20
meas dc rep_err_mv_0p33 find rerr at=0.33
meas dc rep_err_mv_0p45 find rerr at=0.45
.endc
