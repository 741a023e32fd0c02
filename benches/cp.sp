* cp bench: Iup, Idn, their mismatch and the leakage with en low, over the vctrl window
* Assumed vctrl window: 0.25 to 0.45 V (the ring's design window is 0.28 to 0.38 V at tt,
*   doc/osc-design.md; the window here adds margin for the other corners).
* vbn: in place of the ring's replica bias (another block), a diode-connected NMOS fed by a
*   current: a 2-device lvt stack of 8 fins (the ring tail's flavour and stack) fed by 56 uA,
*   7 uA a fin, the tail's density at 3.0 GHz, tt (vbn = 0.43 V there, as in doc/osc-design.md).
*   The current is the same at every corner; in the IP, repbias moves it with the ring.
* Control inputs come through kit inverters (real drivers). Five pumps sit side by side, one per
*   state, their outputs held by one stepped source through a 0 V ammeter each.
* The run is a transient from a supply ramp (uic): vout steps 0.25, 0.30 ... 0.45 V, 3 ns a step,
*   and each current is averaged over the last 1 ns of its step. (A DC sweep was not used: at ff,
*   -40 C the operating-point solution of this deck fails in gmin stepping with NaN; see
*   doc/notes/pump-cp-dc-op.md.) The five pumps:
*   A up=1 dn=0 en=1 (Iup, current sunk from vout)   B up=0 dn=1 en=1 (Idn, sourced into vout)
*   C up=1 dn=1 en=0 (leak, en low)                  D up=0 dn=0 en=0 (leak, en low)
*   E up=0 dn=0 en=1 (leak, pump idle)
*   F the pump (en low) loading the loop filter (spice/lpf.sp, its next stage) from 0 V, with
*     pre high from 2 ns to 12 ns and vpre held at 0.35 V by a bench source: time for the C1 node
*     and vout to come within 1 mV of vpre (t_pre_nz_ns, t_pre_vout_ns, from pre's rising edge),
*     and the step that releasing pre leaves on vout (charge of the switches' channels and
*     gate overlap; vout at 16 ns minus vpre: pre_release_mv) and its drift to 20 ns with the
*     pump off (pre_drift_mv).
.option method=trap
.include spice/cp.sp
.include spice/lpf.sp
Vdd vdd 0 pwl(0 0 1n {vdd})
Vss vss 0 0
* ---- vbn: diode-connected NMOS fed by a current (stands in for repbias) ----
Ib  vdd vbn pwl(0 0 1n 56u)
Nbd1 vbn vbn nbd vss nmos_lvt l=20n nfin=8
Nbd2 nbd vbn vss vss nmos_lvt l=20n nfin=8
Cnbd nbd 0 {cwire}
Cvbn vbn 0 {cwire}
* ---- static control levels through kit inverters (hi = inverter of 0 V, lo = of vdd) ----
Vlo slo 0 0
Vhi shi 0 pwl(0 0 1n {vdd})
Xihi vss vdd slo hi INVx1_ASAP7_75t_R
Xilo vss vdd shi lo INVx1_ASAP7_75t_R
Chi hi 0 {cwire}
Clo lo 0 {cwire}
* ---- vout: one stepped source, a 0 V ammeter per pump ----
Vo vo 0 pwl(0 0 1n 0.25 8n 0.25 8.02n 0.30 11n 0.30 11.02n 0.35 14n 0.35 14.02n 0.40 17n 0.40 17.02n 0.45 20n 0.45)
VmA vo oA 0
VmB vo oB 0
VmC vo oC 0
VmD vo oD 0
VmE vo oE 0
XA hi lo hi vbn oA vdd vss cp
XB lo hi hi vbn oB vdd vss cp
XC hi hi lo vbn oC vdd vss cp
XD lo lo lo vbn oD vdd vss cp
* pump E on its own supply source: its quiescent current is the pump's supply current
VddE vddE 0 pwl(0 0 1n {vdd})
XE lo lo hi vbn oE vddE vss cp
* ---- F: pump off into the loop filter, preset by pre ----
Vpre vpre 0 0.35
Vps spre 0 pwl(0 {vdd} 2n {vdd} 2.02n 0 12n 0 12.02n {vdd})
Xpre vss vdd spre pre INVx1_ASAP7_75t_R
Cpre pre 0 {cwire}
XF lo lo lo vbn oF vdd vss cp
XLF oF pre vpre vss lpf
CoF oF 0 {cwire}
.control
set num_threads=1
tran 1p 20n uic
let iup = i(VmA)
let idn = -i(VmB)
let lkc = abs(i(VmC))
let lkd = abs(i(VmD))
let lke = abs(i(VmE))
let ivde = -i(VddE)
* plateau k (vout = 0.25 + 0.05 k) ends at 8 + 3 k ns; average over its last 1 ns
let nok = 0
let vw = vector(5)
let iu = vector(5)
let id = vector(5)
let lk1 = vector(5)
let lk2 = vector(5)
let lk3 = vector(5)
let k = 0
while k < 5
  let te = 8e-9 + 3e-9 * k
  let ts = te - 1e-9
  meas tran mu avg iup from=$&ts to=$&te
  meas tran md avg idn from=$&ts to=$&te
  meas tran mc avg lkc from=$&ts to=$&te
  meas tran mdd avg lkd from=$&ts to=$&te
  meas tran me avg lke from=$&ts to=$&te
  meas tran mv avg v(vo) from=$&ts to=$&te
  if length(mu) = 0 or length(md) = 0 or length(mc) = 0 or length(mdd) = 0 or length(me) = 0 or length(mv) = 0
    echo "ERROR: a pump current at vout step $&k was not measured"
    quit 1
  end
  let vw[k] = mv
  let iu[k] = mu
  let id[k] = md
  let lk1[k] = mc
  let lk2[k] = mdd
  let lk3[k] = me
  let k = k + 1
end
meas tran ivdd_e avg ivde from=13n to=14n
meas tran tpre when v(pre)=0.35 rise=1
meas tran tnz when v(xlf.nz)=0.349 rise=1
meas tran tvo when v(oF)=0.349 rise=1
meas tran vvo16 find v(oF) at=16n
meas tran vvo20 find v(oF) at=20n
if length(tpre) = 0 or length(tnz) = 0 or length(tvo) = 0 or length(vvo16) = 0 or length(vvo20) = 0
  echo "ERROR: loop-filter preset not measured (did not settle within 1 mV?)"
  quit 1
end
let t_pre_nz_ns = (tnz - tpre) * 1e9
let t_pre_vout_ns = (tvo - tpre) * 1e9
let pre_release_mv = 1e3 * (vvo16 - 0.35)
let pre_drift_mv = 1e3 * (vvo20 - vvo16)
meas tran vsup avg v(vdd) from=13n to=14n
if length(ivdd_e) = 0 or length(vsup) = 0
  echo "ERROR: pump supply current not measured"
  quit 1
end
* sanity: Iup and Idn must be positive (sink and source) and in a plausible range
if vecmin(iu) < 1e-6 or vecmin(id) < 1e-6
  echo "ERROR: a pump current is below 1 uA: pump not working"
  quit 1
end
let mm = 100 * abs(iu - id) / ((iu + id) / 2)
let iup_lo_ua = iu[0] * 1e6
let iup_mid_ua = iu[2] * 1e6
let iup_hi_ua = iu[4] * 1e6
let idn_lo_ua = id[0] * 1e6
let idn_mid_ua = id[2] * 1e6
let idn_hi_ua = id[4] * 1e6
let iup_span_pct = 100 * (vecmax(iu) - vecmin(iu)) / iu[2]
let idn_span_pct = 100 * (vecmax(id) - vecmin(id)) / id[2]
let mm_mid_pct = 100 * (iu[2] - id[2]) / ((iu[2] + id[2]) / 2)
let mm_max_pct = vecmax(mm)
let leak_enlo_na = vecmax(lk1) * 1e9
let leak_enlo0_na = vecmax(lk2) * 1e9
let leak_idle_na = vecmax(lk3) * 1e9
let p_uw = ivdd_e * vsup * 1e6
echo "window_lo_v = 0.25"
echo "window_hi_v = 0.45"
print iup_lo_ua iup_mid_ua iup_hi_ua
print idn_lo_ua idn_mid_ua idn_hi_ua
print iup_span_pct idn_span_pct
print mm_mid_pct mm_max_pct
print leak_enlo_na leak_enlo0_na leak_idle_na
print p_uw
print t_pre_nz_ns t_pre_vout_ns pre_release_mv pre_drift_mv
.endc
.end
