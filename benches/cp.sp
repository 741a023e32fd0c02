* cp bench: Icp at each current code, Iup and Idn over the vctrl window, mismatch, leakage, power
* Window: vout 0.25 to 0.45 V (the rings' vctrl window is about 0.29 to 0.48 V over the corners,
*   doc/osc-design.md; the preset levels of pregen sit at 0.47 to 0.59 vdd).
* Each pump makes its own current (cp.sp's resistor-referenced reference), so the run also shows
*   that the reference starts from a supply ramp at every code. Control inputs come through kit
*   inverters (real drivers). The pumps sit side by side, their outputs held by one stepped source
*   through a 0 V ammeter each:
*   A0..A3  up=1 dn=0 en=1, code 0..3 (Iup, current sunk from vout)
*   B0..B3  up=0 dn=1 en=1, code 0..3 (Idn, sourced into vout)
*   C       up=1 dn=1 en=0, code 3 (leakage, en low)    D  up=0 dn=0 en=0, code 3 (leakage, en low)
*   E       up=0 dn=0 en=1, code 3 (leakage, pump idle)
*   P0, P3  up=0 dn=0 en=1, codes 0 and 3, each on its own supply source: the pump's supply current
* The run is a transient from a supply ramp (uic): vout steps 0.25, 0.30 ... 0.45 V, 3 ns a step,
*   and each current is averaged over the last 1 ns of its step. (A DC sweep was not used: at ff,
*   -40 C the operating-point solution of such a deck fails in gmin stepping with NaN; see
*   doc/notes/pump-cp-dc-op.md.)
* Figures: icpK_ua, the mean of Iup and Idn at 0.35 V at code K; ratio_K (Icp at code K over code
*   K-1, planned 1.5); icp0_r_ua_v, Icp at code 0 times rscale over vdd, which the reference holds
*   the same at every corner (the bandwidth goes as Icp R); Iup and Idn at the window's ends at
*   codes 0 and 3; mismatch at 0.35 V and its worst over the window at each code; leakage; power at
*   codes 0 and 3.
* CPU: about 2 minutes a corner on this machine beside other runs (doc/loop-design.md gives each run's figure).
.option method=trap
.include spice/cp.sp
Vdd vdd 0 pwl(0 0 1n {vdd})
Vss vss 0 0
* ---- static control levels through kit inverters (hi = inverter of 0 V, lo = of vdd) ----
Vlo slo 0 0
Vhi shi 0 pwl(0 0 1n {vdd})
Xihi vss vdd slo hi INVx1_ASAP7_75t_R
Xilo vss vdd shi lo INVx1_ASAP7_75t_R
Chi hi 0 {cwire}
Clo lo 0 {cwire}
* ---- vout: one stepped source, a 0 V ammeter per pump ----
Vrs nrs 0 {rscale}
Vo vo 0 pwl(0 0 1n 0.25 8n 0.25 8.02n 0.30 11n 0.30 11.02n 0.35 14n 0.35 14.02n 0.40 17n 0.40 17.02n 0.45 20n 0.45)
*  pump  up dn en icp0 icp1 vout
XA0 hi lo hi lo lo oA0 vdd vss cp
XA1 hi lo hi hi lo oA1 vdd vss cp
XA2 hi lo hi lo hi oA2 vdd vss cp
XA3 hi lo hi hi hi oA3 vdd vss cp
XB0 lo hi hi lo lo oB0 vdd vss cp
XB1 lo hi hi hi lo oB1 vdd vss cp
XB2 lo hi hi lo hi oB2 vdd vss cp
XB3 lo hi hi hi hi oB3 vdd vss cp
XC hi hi lo hi hi oC vdd vss cp
XD lo lo lo hi hi oD vdd vss cp
XE lo lo hi hi hi oE vdd vss cp
XP0 lo lo hi lo lo oP0 vddP0 vss cp
XP3 lo lo hi hi hi oP3 vddP3 vss cp
VddP0 vddP0 0 pwl(0 0 1n {vdd})
VddP3 vddP3 0 pwl(0 0 1n {vdd})
VmA0 vo oA0 0
VmA1 vo oA1 0
VmA2 vo oA2 0
VmA3 vo oA3 0
VmB0 vo oB0 0
VmB1 vo oB1 0
VmB2 vo oB2 0
VmB3 vo oB3 0
VmC vo oC 0
VmD vo oD 0
VmE vo oE 0
VmP0 vo oP0 0
VmP3 vo oP3 0
.control
set num_threads=1
tran 2p 20n uic
* plateau k (vout = 0.25 + 0.05 k) ends at 8 + 3 k ns; average over its last 1 ns
let iu0 = vector(5)
let iu1 = vector(5)
let iu2 = vector(5)
let iu3 = vector(5)
let id0 = vector(5)
let id1 = vector(5)
let id2 = vector(5)
let id3 = vector(5)
let lk = vector(5)
let k = 0
while k < 5
  let te = 8e-9 + 3e-9 * k
  let ts = te - 1e-9
  meas tran u0 avg i(vma0) from=$&ts to=$&te
  meas tran u1 avg i(vma1) from=$&ts to=$&te
  meas tran u2 avg i(vma2) from=$&ts to=$&te
  meas tran u3 avg i(vma3) from=$&ts to=$&te
  meas tran d0 avg i(vmb0) from=$&ts to=$&te
  meas tran d1 avg i(vmb1) from=$&ts to=$&te
  meas tran d2 avg i(vmb2) from=$&ts to=$&te
  meas tran d3 avg i(vmb3) from=$&ts to=$&te
  meas tran lkc avg i(vmc) from=$&ts to=$&te
  meas tran lkd avg i(vmd) from=$&ts to=$&te
  meas tran lke avg i(vme) from=$&ts to=$&te
  if length(u0) = 0 or length(u1) = 0 or length(u2) = 0 or length(u3) = 0 or length(d0) = 0 or length(d1) = 0 or length(d2) = 0 or length(d3) = 0
    echo "ERROR: a pump current at vout step $&k was not measured"
    quit 1
  end
  if length(lkc) = 0 or length(lkd) = 0 or length(lke) = 0
    echo "ERROR: a leakage current at vout step $&k was not measured"
    quit 1
  end
* Iup is sunk (positive into the ammeter), Idn sourced (negative)
  let iu0[k] = u0
  let iu1[k] = u1
  let iu2[k] = u2
  let iu3[k] = u3
  let id0[k] = -d0
  let id1[k] = -d1
  let id2[k] = -d2
  let id3[k] = -d3
  let lk[k] = abs(lkc)
  if abs(lkd) > lk[k]
    let lk[k] = abs(lkd)
  end
  if abs(lke) > lk[k]
    let lk[k] = abs(lke)
  end
  let k = k + 1
end
* sanity: every Iup and Idn positive and above 1 uA, or the pump (or its reference) is not working
let imin = vecmin(iu0)
foreach v iu1 iu2 iu3 id0 id1 id2 id3
  if vecmin($v) < imin
    let imin = vecmin($v)
  end
end
if imin < 1e-6
  echo "ERROR: a pump current is below 1 uA: pump or its reference not working"
  quit 1
end
meas tran ip0 avg i(vddp0) from=13n to=14n
meas tran ip3 avg i(vddp3) from=13n to=14n
meas tran vsup avg v(vdd) from=13n to=14n
if length(ip0) = 0 or length(ip3) = 0 or length(vsup) = 0
  echo "ERROR: pump supply current not measured"
  quit 1
end
* Icp at 0.35 V (step 2) for each code: the mean of Iup and Idn
let icp0_ua = 1e6 * (iu0[2] + id0[2]) / 2
let icp1_ua = 1e6 * (iu1[2] + id1[2]) / 2
let icp2_ua = 1e6 * (iu2[2] + id2[2]) / 2
let icp3_ua = 1e6 * (iu3[2] + id3[2]) / 2
let ratio_1 = icp1_ua / icp0_ua
let ratio_2 = icp2_ua / icp1_ua
let ratio_3 = icp3_ua / icp2_ua
* the corner's rscale, read from a bench node that carries it
meas tran rsc avg v(nrs) from=13n to=14n
if length(rsc) = 0
  echo "ERROR: rscale not read"
  quit 1
end
let icp0_r_ua_v = icp0_ua * rsc / vsup
* each code's up/down mismatch at 0.35 V and its worst over the window, in %
let mm0 = 100 * (iu0 - id0) / ((iu0 + id0) / 2)
let mm1 = 100 * (iu1 - id1) / ((iu1 + id1) / 2)
let mm2 = 100 * (iu2 - id2) / ((iu2 + id2) / 2)
let mm3 = 100 * (iu3 - id3) / ((iu3 + id3) / 2)
let mm0_mid_pct = mm0[2]
let mm1_mid_pct = mm1[2]
let mm2_mid_pct = mm2[2]
let mm3_mid_pct = mm3[2]
let mm0_max_pct = vecmax(abs(mm0))
let mm1_max_pct = vecmax(abs(mm1))
let mm2_max_pct = vecmax(abs(mm2))
let mm3_max_pct = vecmax(abs(mm3))
* the window's ends at codes 0 and 3, against 0.35 V (compliance), in %
let iup0_lo_pct = 100 * (iu0[0] / iu0[2] - 1)
let idn0_hi_pct = 100 * (id0[4] / id0[2] - 1)
let iup3_lo_pct = 100 * (iu3[0] / iu3[2] - 1)
let idn3_hi_pct = 100 * (id3[4] / id3[2] - 1)
let leak_na = vecmax(lk) * 1e9
let p0_uw = -ip0 * vsup * 1e6
let p3_uw = -ip3 * vsup * 1e6
echo "window_lo_v = 0.25"
echo "window_hi_v = 0.45"
print icp0_ua icp1_ua icp2_ua icp3_ua
print ratio_1 ratio_2 ratio_3 icp0_r_ua_v
print mm0_mid_pct mm1_mid_pct mm2_mid_pct mm3_mid_pct
print mm0_max_pct mm1_max_pct mm2_max_pct mm3_max_pct
print iup0_lo_pct idn0_hi_pct iup3_lo_pct idn3_hi_pct
print leak_na p0_uw p3_uw
.endc
.end
