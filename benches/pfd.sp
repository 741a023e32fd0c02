* pfd bench: dead zone, reset pulse width, limiter trip time and hold, the trip port, rst_n release
* Every PFD input comes from an ideal source with 20 ps edges through two kit inverters (real
*   edges, real source impedance); every PFD drives a charge pump (its next stage, spice/cp.sp,
*   en high, current code 0) whose vout is held at 0.35 V by a source through a 0 V ammeter, so
*   the charge that each comparison delivers is measured. Each pump makes its own current
*   (cp.sp's resistor-referenced reference). Every trip port carries {cwire}.
* Instances (reference: rising edges at 1, 5, 9 ... 21 ns, 250 MHz):
*   z0, zp2, zm2, zp10, zm10  fb edge at 0, +2, -2, +10, -10 ps from ref (positive: fb late, ref
*        leads, UP wider); lim_en high, as in lock, so they also show that normal pulses do not
*        trip the limiter. Figures from the comparison at 9 ns (third edge).
*   zp20, zm20  fb edge at +20 and -20 ps, lim_en high: the phase error that the logic may leave
*        when it sets lim_en (doc/loop-design.md) must not trip the limiter (false trips read on
*        the trip port of z0, zp10, zm10, zp20, zm20 over the whole run).
*   lu   lim_en high; the fb edge at 9 ns is missing: UP trips the limiter. Figures: detection
*        time (up rising to the limiter's tripn falling: lim_det_ps), own delay (tripn falling
*        to up falling: lim_own_ps), the whole UP pulse (lim_trip_ps); the trip port rising
*        (up rising to trip rising: trip_set_ps), held high through the hold window, and falling
*        after the rst_n pulse (rst_n falling to trip falling: trip_clear_ps); the largest up and
*        dn in the hold window 9.5-18.5 ns, while ref and fb edges arrive at 13 and 17 ns (must
*        stay low); rst_n pulsed low 18.5-19.0 ns (mid-period); pulses again at the 21 ns edges.
*   ld   the same with the ref edge at 9 ns missing: DN trips.
*   ln   lim_en low, the fb edge at 9 ns missing: UP stays high until the fb edge at 13 ns
*        (the limiter is off); its trip port must stay low.
*   lf   reference lost: ref edges at 9 and 13 ns missing, fb running, lim_en high; the pump
*        drives the loop filter (spice/lpf.sp, preset to 0.35 V by pre until 8 ns from a bench
*        source at its vpre port) instead of a held node. Figures: vctrl's change from 8.9 ns to
*        16.9 ns (loss_dv_mv: the trip's charge and the leakage while held) and its largest
*        excursion in that window (loss_peak_mv).
* CPU: about 14 minutes a corner on this machine beside other runs (doc/loop-design.md gives each run's figure).
.option method=trap
* The run starts from a supply ramp (uic), rst_n low: on these models the deck's operating point
*   fails in gmin stepping (doc/notes/pump-cp-dc-op.md).
.include spice/pfd.sp
.include spice/cp.sp
.include spice/lpf.sp
Vdd vdd 0 pwl(0 0 0.3n {vdd})
Vss vss 0 0
* ---- static levels through kit inverters ----
Vlo slo 0 0
Xhi vss vdd slo hi INVx1_ASAP7_75t_R
Chi hi 0 {cwire}
Vlo2 slo2 0 pwl(0 0 0.3n {vdd})
Xlo vss vdd slo2 lo INVx1_ASAP7_75t_R
Clo lo 0 {cwire}
* ---- rst_n: low until 0.5 ns (all); the limiter instances get a second low pulse 18.5-19.0 ns ----
Vr0 sr0 0 pwl(0 0 0.5n 0 0.52n {vdd})
Vr1 sr1 0 pwl(0 0 0.5n 0 0.52n {vdd} 18.5n {vdd} 18.52n 0 19n 0 19.02n {vdd})
Xr0a vss vdd sr0 r0a INVx1_ASAP7_75t_R
Xr0b vss vdd r0a rsta INVx1_ASAP7_75t_R
Xr1a vss vdd sr1 r1a INVx1_ASAP7_75t_R
Xr1b vss vdd r1a rstl INVx1_ASAP7_75t_R
Cr0a r0a 0 {cwire}
Cr1a r1a 0 {cwire}
Crsta rsta 0 {cwire}
Crstl rstl 0 {cwire}
* ---- vout held at 0.35 V (the middle of the ring's vctrl window) ----
Vo vo 0 0.35

* ---- sources: reference and the fb of each dead-zone instance (20 ps edges, 4 ns) ----
Vref sref 0 pulse(0 {vdd} 1n 20p 20p 1.98n 4n)
Vfb_z0 sfb_z0 0 pulse(0 {vdd} 1000p 20p 20p 1.98n 4n)
Vfb_zp2 sfb_zp2 0 pulse(0 {vdd} 1002p 20p 20p 1.98n 4n)
Vfb_zm2 sfb_zm2 0 pulse(0 {vdd} 998p 20p 20p 1.98n 4n)
Vfb_zp10 sfb_zp10 0 pulse(0 {vdd} 1010p 20p 20p 1.98n 4n)
Vfb_zm10 sfb_zm10 0 pulse(0 {vdd} 990p 20p 20p 1.98n 4n)
Vfb_zp20 sfb_zp20 0 pulse(0 {vdd} 1020p 20p 20p 1.98n 4n)
Vfb_zm20 sfb_zm20 0 pulse(0 {vdd} 980p 20p 20p 1.98n 4n)
Vrefmiss srefm 0 pwl(0 0 1n 0 1.02n {vdd} 3n {vdd} 3.02n 0 5n 0 5.02n {vdd} 7n {vdd} 7.02n 0 13n 0 13.02n {vdd} 15n {vdd} 15.02n 0 17n 0 17.02n {vdd} 19n {vdd} 19.02n 0 21n 0 21.02n {vdd} 23n {vdd} 23.02n 0)
Vrefloss srefl 0 pwl(0 0 1n 0 1.02n {vdd} 3n {vdd} 3.02n 0 5n 0 5.02n {vdd} 7n {vdd} 7.02n 0 17n 0 17.02n {vdd} 19n {vdd} 19.02n 0 21n 0 21.02n {vdd} 23n {vdd} 23.02n 0)
Vfbmiss sfbm 0 pwl(0 0 1n 0 1.02n {vdd} 3n {vdd} 3.02n 0 5n 0 5.02n {vdd} 7n {vdd} 7.02n 0 13n 0 13.02n {vdd} 15n {vdd} 15.02n 0 17n 0 17.02n {vdd} 19n {vdd} 19.02n 0 21n 0 21.02n {vdd} 23n {vdd} 23.02n 0)
* -- instance z0 --
Xa_r_z0 vss vdd sref rr_z0 INVx1_ASAP7_75t_R
Xb_r_z0 vss vdd rr_z0 ref_z0 INVx1_ASAP7_75t_R
Xa_f_z0 vss vdd sfb_z0 ff_z0 INVx1_ASAP7_75t_R
Xb_f_z0 vss vdd ff_z0 fb_z0 INVx1_ASAP7_75t_R
Xp_z0 ref_z0 fb_z0 rsta hi up_z0 dn_z0 t_z0 vddp0 vss pfd
* z0's PFD on its own supply source: its current gives the PFD's power
Vddp0 vddp0 0 pwl(0 0 0.3n {vdd})
Xc_z0 up_z0 dn_z0 hi lo lo o_z0 vdd vss cp
Vm_z0 vo o_z0 0
Crr_z0 rr_z0 0 {cwire}
Cref_z0 ref_z0 0 {cwire}
Cff_z0 ff_z0 0 {cwire}
Cfb_z0 fb_z0 0 {cwire}
Cup_z0 up_z0 0 {cwire}
Cdn_z0 dn_z0 0 {cwire}
Ct_z0 t_z0 0 {cwire}
* -- instance zp2 --
Xa_r_zp2 vss vdd sref rr_zp2 INVx1_ASAP7_75t_R
Xb_r_zp2 vss vdd rr_zp2 ref_zp2 INVx1_ASAP7_75t_R
Xa_f_zp2 vss vdd sfb_zp2 ff_zp2 INVx1_ASAP7_75t_R
Xb_f_zp2 vss vdd ff_zp2 fb_zp2 INVx1_ASAP7_75t_R
Xp_zp2 ref_zp2 fb_zp2 rsta hi up_zp2 dn_zp2 t_zp2 vdd vss pfd
Xc_zp2 up_zp2 dn_zp2 hi lo lo o_zp2 vdd vss cp
Vm_zp2 vo o_zp2 0
Crr_zp2 rr_zp2 0 {cwire}
Cref_zp2 ref_zp2 0 {cwire}
Cff_zp2 ff_zp2 0 {cwire}
Cfb_zp2 fb_zp2 0 {cwire}
Cup_zp2 up_zp2 0 {cwire}
Cdn_zp2 dn_zp2 0 {cwire}
Ct_zp2 t_zp2 0 {cwire}
* -- instance zm2 --
Xa_r_zm2 vss vdd sref rr_zm2 INVx1_ASAP7_75t_R
Xb_r_zm2 vss vdd rr_zm2 ref_zm2 INVx1_ASAP7_75t_R
Xa_f_zm2 vss vdd sfb_zm2 ff_zm2 INVx1_ASAP7_75t_R
Xb_f_zm2 vss vdd ff_zm2 fb_zm2 INVx1_ASAP7_75t_R
Xp_zm2 ref_zm2 fb_zm2 rsta hi up_zm2 dn_zm2 t_zm2 vdd vss pfd
Xc_zm2 up_zm2 dn_zm2 hi lo lo o_zm2 vdd vss cp
Vm_zm2 vo o_zm2 0
Crr_zm2 rr_zm2 0 {cwire}
Cref_zm2 ref_zm2 0 {cwire}
Cff_zm2 ff_zm2 0 {cwire}
Cfb_zm2 fb_zm2 0 {cwire}
Cup_zm2 up_zm2 0 {cwire}
Cdn_zm2 dn_zm2 0 {cwire}
Ct_zm2 t_zm2 0 {cwire}
* -- instance zp10 --
Xa_r_zp10 vss vdd sref rr_zp10 INVx1_ASAP7_75t_R
Xb_r_zp10 vss vdd rr_zp10 ref_zp10 INVx1_ASAP7_75t_R
Xa_f_zp10 vss vdd sfb_zp10 ff_zp10 INVx1_ASAP7_75t_R
Xb_f_zp10 vss vdd ff_zp10 fb_zp10 INVx1_ASAP7_75t_R
Xp_zp10 ref_zp10 fb_zp10 rsta hi up_zp10 dn_zp10 t_zp10 vdd vss pfd
Xc_zp10 up_zp10 dn_zp10 hi lo lo o_zp10 vdd vss cp
Vm_zp10 vo o_zp10 0
Crr_zp10 rr_zp10 0 {cwire}
Cref_zp10 ref_zp10 0 {cwire}
Cff_zp10 ff_zp10 0 {cwire}
Cfb_zp10 fb_zp10 0 {cwire}
Cup_zp10 up_zp10 0 {cwire}
Cdn_zp10 dn_zp10 0 {cwire}
Ct_zp10 t_zp10 0 {cwire}
* -- instance zm10 --
Xa_r_zm10 vss vdd sref rr_zm10 INVx1_ASAP7_75t_R
Xb_r_zm10 vss vdd rr_zm10 ref_zm10 INVx1_ASAP7_75t_R
Xa_f_zm10 vss vdd sfb_zm10 ff_zm10 INVx1_ASAP7_75t_R
Xb_f_zm10 vss vdd ff_zm10 fb_zm10 INVx1_ASAP7_75t_R
Xp_zm10 ref_zm10 fb_zm10 rsta hi up_zm10 dn_zm10 t_zm10 vdd vss pfd
Xc_zm10 up_zm10 dn_zm10 hi lo lo o_zm10 vdd vss cp
Vm_zm10 vo o_zm10 0
Crr_zm10 rr_zm10 0 {cwire}
Cref_zm10 ref_zm10 0 {cwire}
Cff_zm10 ff_zm10 0 {cwire}
Cfb_zm10 fb_zm10 0 {cwire}
Cup_zm10 up_zm10 0 {cwire}
Cdn_zm10 dn_zm10 0 {cwire}
Ct_zm10 t_zm10 0 {cwire}
* -- instance zp20 --
Xa_r_zp20 vss vdd sref rr_zp20 INVx1_ASAP7_75t_R
Xb_r_zp20 vss vdd rr_zp20 ref_zp20 INVx1_ASAP7_75t_R
Xa_f_zp20 vss vdd sfb_zp20 ff_zp20 INVx1_ASAP7_75t_R
Xb_f_zp20 vss vdd ff_zp20 fb_zp20 INVx1_ASAP7_75t_R
Xp_zp20 ref_zp20 fb_zp20 rsta hi up_zp20 dn_zp20 t_zp20 vdd vss pfd
Xc_zp20 up_zp20 dn_zp20 hi lo lo o_zp20 vdd vss cp
Vm_zp20 vo o_zp20 0
Crr_zp20 rr_zp20 0 {cwire}
Cref_zp20 ref_zp20 0 {cwire}
Cff_zp20 ff_zp20 0 {cwire}
Cfb_zp20 fb_zp20 0 {cwire}
Cup_zp20 up_zp20 0 {cwire}
Cdn_zp20 dn_zp20 0 {cwire}
Ct_zp20 t_zp20 0 {cwire}
* -- instance zm20 --
Xa_r_zm20 vss vdd sref rr_zm20 INVx1_ASAP7_75t_R
Xb_r_zm20 vss vdd rr_zm20 ref_zm20 INVx1_ASAP7_75t_R
Xa_f_zm20 vss vdd sfb_zm20 ff_zm20 INVx1_ASAP7_75t_R
Xb_f_zm20 vss vdd ff_zm20 fb_zm20 INVx1_ASAP7_75t_R
Xp_zm20 ref_zm20 fb_zm20 rsta hi up_zm20 dn_zm20 t_zm20 vdd vss pfd
Xc_zm20 up_zm20 dn_zm20 hi lo lo o_zm20 vdd vss cp
Vm_zm20 vo o_zm20 0
Crr_zm20 rr_zm20 0 {cwire}
Cref_zm20 ref_zm20 0 {cwire}
Cff_zm20 ff_zm20 0 {cwire}
Cfb_zm20 fb_zm20 0 {cwire}
Cup_zm20 up_zm20 0 {cwire}
Cdn_zm20 dn_zm20 0 {cwire}
Ct_zm20 t_zm20 0 {cwire}
* -- instance lu --
Xa_r_lu vss vdd sref rr_lu INVx1_ASAP7_75t_R
Xb_r_lu vss vdd rr_lu ref_lu INVx1_ASAP7_75t_R
Xa_f_lu vss vdd sfbm ff_lu INVx1_ASAP7_75t_R
Xb_f_lu vss vdd ff_lu fb_lu INVx1_ASAP7_75t_R
Xp_lu ref_lu fb_lu rstl hi up_lu dn_lu t_lu vdd vss pfd
Xc_lu up_lu dn_lu hi lo lo o_lu vdd vss cp
Vm_lu vo o_lu 0
Crr_lu rr_lu 0 {cwire}
Cref_lu ref_lu 0 {cwire}
Cff_lu ff_lu 0 {cwire}
Cfb_lu fb_lu 0 {cwire}
Cup_lu up_lu 0 {cwire}
Cdn_lu dn_lu 0 {cwire}
Ct_lu t_lu 0 {cwire}
* -- instance ld --
Xa_r_ld vss vdd srefm rr_ld INVx1_ASAP7_75t_R
Xb_r_ld vss vdd rr_ld ref_ld INVx1_ASAP7_75t_R
Xa_f_ld vss vdd sref ff_ld INVx1_ASAP7_75t_R
Xb_f_ld vss vdd ff_ld fb_ld INVx1_ASAP7_75t_R
Xp_ld ref_ld fb_ld rstl hi up_ld dn_ld t_ld vdd vss pfd
Xc_ld up_ld dn_ld hi lo lo o_ld vdd vss cp
Vm_ld vo o_ld 0
Crr_ld rr_ld 0 {cwire}
Cref_ld ref_ld 0 {cwire}
Cff_ld ff_ld 0 {cwire}
Cfb_ld fb_ld 0 {cwire}
Cup_ld up_ld 0 {cwire}
Cdn_ld dn_ld 0 {cwire}
Ct_ld t_ld 0 {cwire}
* -- instance ln --
Xa_r_ln vss vdd sref rr_ln INVx1_ASAP7_75t_R
Xb_r_ln vss vdd rr_ln ref_ln INVx1_ASAP7_75t_R
Xa_f_ln vss vdd sfbm ff_ln INVx1_ASAP7_75t_R
Xb_f_ln vss vdd ff_ln fb_ln INVx1_ASAP7_75t_R
Xp_ln ref_ln fb_ln rsta lo up_ln dn_ln t_ln vdd vss pfd
Xc_ln up_ln dn_ln hi lo lo o_ln vdd vss cp
Vm_ln vo o_ln 0
Crr_ln rr_ln 0 {cwire}
Cref_ln ref_ln 0 {cwire}
Cff_ln ff_ln 0 {cwire}
Cfb_ln fb_ln 0 {cwire}
Cup_ln up_ln 0 {cwire}
Cdn_ln dn_ln 0 {cwire}
Ct_ln t_ln 0 {cwire}
* -- instance lf: reference lost, pump into the loop filter --
Xa_r_lf vss vdd srefl rr_lf INVx1_ASAP7_75t_R
Xb_r_lf vss vdd rr_lf ref_lf INVx1_ASAP7_75t_R
Xa_f_lf vss vdd sref ff_lf INVx1_ASAP7_75t_R
Xb_f_lf vss vdd ff_lf fb_lf INVx1_ASAP7_75t_R
Xp_lf ref_lf fb_lf rstl hi up_lf dn_lf t_lf vdd vss pfd
Xc_lf up_lf dn_lf hi lo lo vf vdd vss cp
Xl_lf vf pre_lf vpre_lf vss lpf
Vvpre vpre_lf 0 0.35
Vpref spref 0 pwl(0 0 8n 0 8.02n {vdd})
Xpre_lf vss vdd spref pre_lf INVx1_ASAP7_75t_R
Crr_lf rr_lf 0 {cwire}
Cref_lf ref_lf 0 {cwire}
Cff_lf ff_lf 0 {cwire}
Cfb_lf fb_lf 0 {cwire}
Cup_lf up_lf 0 {cwire}
Cdn_lf dn_lf 0 {cwire}
Ct_lf t_lf 0 {cwire}
Cvf vf 0 {cwire}
Cpre_lf pre_lf 0 {cwire}
.control
set num_threads=1
save v(vdd) v(vf) v(up_lf) v(dn_lf) i(vddp0) v(xp_lu.tripn) v(xp_ld.tripn) v(t_z0) v(t_zp10) v(t_zm10) v(t_zp20) v(t_zm20) v(t_lu) v(t_ld) v(t_ln) v(rstl) v(up_z0) v(dn_z0) i(vm_z0) v(up_zp2) v(dn_zp2) i(vm_zp2) v(up_zm2) v(dn_zm2) i(vm_zm2) v(up_zp10) v(dn_zp10) i(vm_zp10) v(up_zm10) v(dn_zm10) i(vm_zm10) v(up_lu) v(dn_lu) i(vm_lu) v(up_ld) v(dn_ld) i(vm_ld) v(up_ln) v(dn_ln) i(vm_ln) v(up_zp20) v(dn_zm20)
tran 1p 22n uic
meas tran vsup avg v(vdd) from=21n to=22n
if length(vsup) = 0
  echo "ERROR: supply not measured"
  quit 1
end
let vh = 0.5 * vsup
let nbad = 0
* ---- dead zone: widths and charge of the comparison at 9 ns ----
foreach n z0 zp2 zm2 zp10 zm10
  meas tran upw_$n trig v(up_$n) val=$&vh rise=3 targ v(up_$n) val=$&vh fall=3
  meas tran dnw_$n trig v(dn_$n) val=$&vh rise=3 targ v(dn_$n) val=$&vh fall=3
  meas tran q_$n integ i(vm_$n) from=8.8n to=10.8n
end
* every figure above must exist
if length(upw_z0) = 0 or length(dnw_z0) = 0 or length(q_z0) = 0
  echo "ERROR: dead-zone figures at 0 ps not measured"
  quit 1
end
if length(upw_zp2) = 0 or length(dnw_zp2) = 0 or length(q_zp2) = 0
  echo "ERROR: dead-zone figures at +2 ps not measured"
  quit 1
end
if length(upw_zm2) = 0 or length(dnw_zm2) = 0 or length(q_zm2) = 0
  echo "ERROR: dead-zone figures at -2 ps not measured"
  quit 1
end
if length(upw_zp10) = 0 or length(dnw_zp10) = 0 or length(q_zp10) = 0
  echo "ERROR: dead-zone figures at +10 ps not measured"
  quit 1
end
if length(upw_zm10) = 0 or length(dnw_zm10) = 0 or length(q_zm10) = 0
  echo "ERROR: dead-zone figures at -10 ps not measured"
  quit 1
end
let rst_pulse_ps = 1e12 * (upw_z0 + dnw_z0) / 2
let dz_diff_0_ps = 1e12 * (upw_z0 - dnw_z0)
let dz_diff_p2_ps = 1e12 * (upw_zp2 - dnw_zp2)
let dz_diff_m2_ps = 1e12 * (upw_zm2 - dnw_zm2)
let dz_diff_p10_ps = 1e12 * (upw_zp10 - dnw_zp10)
let dz_diff_m10_ps = 1e12 * (upw_zm10 - dnw_zm10)
* charge sunk from vout (positive: vctrl pulled down) at each offset, in fC
let q_0_fc = 1e15 * q_z0
let q_p2_fc = 1e15 * q_zp2
let q_m2_fc = 1e15 * q_zm2
let q_p10_fc = 1e15 * q_zp10
let q_m10_fc = 1e15 * q_zm10
* slope of charge against phase inside +-2 ps and over +-10 ps (uA = fC/ns); a dead zone makes
* the first smaller than the second
let kpd_2_ua = 1e6 * (q_zp2 - q_zm2) / 4e-12
let kpd_10_ua = 1e6 * (q_zp10 - q_zm10) / 20e-12
let dz_gain_ratio = kpd_2_ua / kpd_10_ua
print rst_pulse_ps dz_diff_0_ps dz_diff_p2_ps dz_diff_m2_ps dz_diff_p10_ps dz_diff_m10_ps
print q_0_fc q_p2_fc q_m2_fc q_p10_fc q_m10_fc
print kpd_2_ua kpd_10_ua dz_gain_ratio
* ---- limiter, UP side ----
meas tran lim_up_w trig v(up_lu) val=$&vh rise=3 targ v(up_lu) val=$&vh fall=3
meas tran lim_det trig v(up_lu) val=$&vh rise=3 targ v(xp_lu.tripn) val=$&vh fall=1
meas tran lim_own trig v(xp_lu.tripn) val=$&vh fall=1 targ v(up_lu) val=$&vh fall=3
meas tran lim_det_d trig v(dn_ld) val=$&vh rise=3 targ v(xp_ld.tripn) val=$&vh fall=1
meas tran lim_dn_w trig v(dn_ld) val=$&vh rise=3 targ v(dn_ld) val=$&vh fall=3
meas tran lu_hold_up max v(up_lu) from=9.5n to=18.5n
meas tran lu_hold_dn max v(dn_lu) from=9.5n to=18.5n
meas tran ld_hold_up max v(up_ld) from=9.5n to=18.5n
meas tran ld_hold_dn max v(dn_ld) from=9.5n to=18.5n
meas tran lu_rel_up max v(up_lu) from=20.9n to=22n
meas tran lu_rel_dn max v(dn_lu) from=20.9n to=22n
meas tran ld_rel_up max v(up_ld) from=20.9n to=22n
meas tran ld_rel_dn max v(dn_ld) from=20.9n to=22n
meas tran ln_up_w trig v(up_ln) val=$&vh rise=3 targ v(up_ln) val=$&vh fall=3
if length(lim_up_w) = 0 or length(lim_dn_w) = 0 or length(ln_up_w) = 0 or length(lim_det) = 0 or length(lim_own) = 0 or length(lim_det_d) = 0
  echo "ERROR: limiter pulse widths not measured"
  quit 1
end
if length(lu_hold_up) = 0 or length(lu_hold_dn) = 0 or length(ld_hold_up) = 0 or length(ld_hold_dn) = 0
  echo "ERROR: limiter hold levels not measured"
  quit 1
end
if length(lu_rel_up) = 0 or length(lu_rel_dn) = 0 or length(ld_rel_up) = 0 or length(ld_rel_dn) = 0
  echo "ERROR: limiter release levels not measured"
  quit 1
end
let lim_trip_ps = 1e12 * lim_up_w
let lim_trip_dn_ps = 1e12 * lim_dn_w
let lim_trip_max_ps = lim_trip_ps
if lim_trip_dn_ps > lim_trip_max_ps
  let lim_trip_max_ps = lim_trip_dn_ps
end
let lim_det_ps = 1e12 * lim_det
let lim_det_dn_ps = 1e12 * lim_det_d
let lim_own_ps = 1e12 * lim_own
* margin of the detection over the normal pulse at zero error (the shorter side's detection)
let lim_det_min_ps = lim_det_ps
if lim_det_dn_ps < lim_det_min_ps
  let lim_det_min_ps = lim_det_dn_ps
end
let lim_margin_ps = lim_det_min_ps - rst_pulse_ps
* ---- trip port: set after the trip, held through the hold window, cleared by rst_n ----
meas tran tset_u trig v(up_lu) val=$&vh rise=3 targ v(t_lu) val=$&vh rise=1 td=8n
meas tran tset_d trig v(dn_ld) val=$&vh rise=3 targ v(t_ld) val=$&vh rise=1 td=8n
meas tran tclr_u trig v(rstl) val=$&vh fall=1 td=8n targ v(t_lu) val=$&vh fall=1 td=8n
meas tran tclr_d trig v(rstl) val=$&vh fall=1 td=8n targ v(t_ld) val=$&vh fall=1 td=8n
meas tran thold_u min v(t_lu) from=9.5n to=18.5n
meas tran thold_d min v(t_ld) from=9.5n to=18.5n
meas tran tpre_u max v(t_lu) from=2n to=8.9n
meas tran tpre_d max v(t_ld) from=2n to=8.9n
meas tran taft_u max v(t_lu) from=19.5n to=22n
meas tran taft_d max v(t_ld) from=19.5n to=22n
if length(tset_u) = 0 or length(tset_d) = 0 or length(tclr_u) = 0 or length(tclr_d) = 0
  echo "ERROR: trip port edges not measured"
  quit 1
end
if length(thold_u) = 0 or length(thold_d) = 0 or length(tpre_u) = 0 or length(tpre_d) = 0 or length(taft_u) = 0 or length(taft_d) = 0
  echo "ERROR: trip port levels not measured"
  quit 1
end
let trip_set_ps = 1e12 * tset_u
if tset_d > tset_u
  let trip_set_ps = 1e12 * tset_d
end
let trip_clear_ps = 1e12 * tclr_u
if tclr_d > tclr_u
  let trip_clear_ps = 1e12 * tclr_d
end
* trip_ok: 1 when both tripped PFDs' trip ports were low before the trip, high through the whole
* hold window and low again after the rst_n pulse
let trip_ok = 0
if tpre_u < vh and tpre_d < vh and thold_u > vh and thold_d > vh and taft_u < vh and taft_d < vh
  let trip_ok = 1
end
let hold_max = lu_hold_up
if lu_hold_dn > hold_max
  let hold_max = lu_hold_dn
end
if ld_hold_up > hold_max
  let hold_max = ld_hold_up
end
if ld_hold_dn > hold_max
  let hold_max = ld_hold_dn
end
let lim_hold_max_v = hold_max
* held: 1 when neither output of either tripped PFD rose above vdd/2 in the hold window
let lim_held = 0
if hold_max < vh
  let lim_held = 1
end
* released: 1 when both outputs of both PFDs pulse again at the first edges after rst_n
let rel_min = lu_rel_up
if lu_rel_dn < rel_min
  let rel_min = lu_rel_dn
end
if ld_rel_up < rel_min
  let rel_min = ld_rel_up
end
if ld_rel_dn < rel_min
  let rel_min = ld_rel_dn
end
let lim_released = 0
if rel_min > vh
  let lim_released = 1
end
let nolim_up_ps = 1e12 * ln_up_w
meas tran ipfd avg i(vddp0) from=5n to=21n
meas tran tr_z0 max v(t_z0) from=2n to=22n
meas tran tr_zp10 max v(t_zp10) from=2n to=22n
meas tran tr_zm10 max v(t_zm10) from=2n to=22n
meas tran tr_zp20 max v(t_zp20) from=2n to=22n
meas tran tr_zm20 max v(t_zm20) from=2n to=22n
meas tran tr_ln max v(t_ln) from=2n to=22n
if length(ipfd) = 0 or length(tr_z0) = 0 or length(tr_zp10) = 0 or length(tr_zm10) = 0 or length(tr_zp20) = 0 or length(tr_zm20) = 0 or length(tr_ln) = 0
  echo "ERROR: PFD supply current or false-trip check not measured"
  quit 1
end
let p_pfd_uw = -ipfd * vsup * 1e6
* false trips: instances whose trip port rose during normal comparisons (0 to 20 ps apart) or
* with the limiter off (ln)
let dz_false_trips = 0
foreach n tr_z0 tr_zp10 tr_zm10 tr_zp20 tr_zm20 tr_ln
  if $n > vh
    let dz_false_trips = dz_false_trips + 1
  end
end
* the pulses at +-20 ps (UP of zp20, DN of zm20): the longest in-lock pulses the bench shows
meas tran w20u trig v(up_zp20) val=$&vh rise=3 targ v(up_zp20) val=$&vh fall=3
meas tran w20d trig v(dn_zm20) val=$&vh rise=3 targ v(dn_zm20) val=$&vh fall=3
if length(w20u) = 0 or length(w20d) = 0
  echo "ERROR: pulses at +-20 ps not measured"
  quit 1
end
let pulse_20_ps = 1e12 * w20u
if w20d > w20u
  let pulse_20_ps = 1e12 * w20d
end
print p_pfd_uw dz_false_trips
meas tran vf_a find v(vf) at=8.9n
meas tran vf_b find v(vf) at=16.9n
meas tran vf_max max v(vf) from=8.9n to=16.9n
meas tran vf_min min v(vf) from=8.9n to=16.9n
meas tran lf_dn_w trig v(dn_lf) val=$&vh rise=3 targ v(dn_lf) val=$&vh fall=3
if length(vf_a) = 0 or length(vf_b) = 0 or length(vf_max) = 0 or length(vf_min) = 0 or length(lf_dn_w) = 0
  echo "ERROR: reference-loss figures not measured"
  quit 1
end
* the preset must have set vctrl near 0.35 V before the loss, or the figures mean nothing
if abs(vf_a - 0.35) > 0.01
  echo "ERROR: loop filter not preset to 0.35 V before the loss"
  quit 1
end
let loss_dv_mv = 1e3 * (vf_b - vf_a)
let loss_peak_mv = 1e3 * (vf_max - vf_a)
if vf_a - vf_min > vf_max - vf_a
  let loss_peak_mv = 1e3 * (vf_min - vf_a)
end
let loss_dn_ps = 1e12 * lf_dn_w
let loss_vctrl_v = vf_a
print loss_vctrl_v loss_dn_ps loss_dv_mv loss_peak_mv
print lim_det_ps lim_det_dn_ps lim_own_ps lim_trip_ps lim_trip_dn_ps lim_trip_max_ps lim_margin_ps pulse_20_ps lim_hold_max_v lim_held lim_released nolim_up_ps
print trip_set_ps trip_clear_ps trip_ok
.endc
.end
