* pregen bench: the four preset levels of vctrl, their settling into the loop filter, the current
*   while presetting and what is left when pre falls
* The preset generator (spice/pregen.sp) drives its next stage, the loop filter (spice/lpf.sp,
*   136 pF through its preset switches), whose vout also carries the charge pump (spice/cp.sp,
*   en low, code 0), as in the IP while pre is high. pre and pre_sel come from ideal sources with
*   20 ps edges through two kit inverters each; pregen has its own supply source, whose current is
*   the string's.
* Sequence (from a supply ramp, uic; vctrl starts at 0 V):
*   2 ns pre rises, level 0; 602 ns level 1; 1002 ns level 2; 1402 ns level 3; 1802 ns pre falls;
*   run ends at 2202 ns.
* Figures: each level on vctrl at the end of its window (lvlK_v, and as a fraction of the supply,
*   lvlK_frac); the gain-reading step L1 - L0 (step10_mv; as a fraction of vdd, step10_frac); the
*   time to come within 1 mV of each level (t_pre0_ns from 0 V, t_sel1_ns, t_sel2_ns, t_sel3_ns
*   from the change of pre_sel); the string's current while pre is high (i_pre_ua) and pregen's
*   supply current after pre has fallen (i_off_na); the step on vctrl when pre falls
*   (release_mv) and its drift over the next 390 ns with the pump off (drift_mv).
* CPU: about 3 minutes a corner on this machine beside other runs (doc/loop-design.md gives each run's figure).
.option method=trap
.include spice/pregen.sp
.include spice/lpf.sp
.include spice/cp.sp
Vdd vdd 0 pwl(0 0 1n {vdd})
Vddg vddg 0 pwl(0 0 1n {vdd})
Vss vss 0 0
* ---- time-step aid (not part of the circuit): a source on its own node whose corners, every
*   2 ps for 150 ps after each pre and pre_sel edge, hold ngspice's step there to 2 ps. Without
*   it ngspice stopped with "timestep too small" about 25 ps after a pre_sel edge at one corner
*   or another (doc/notes/pump-pregen-timestep.md); a 2 ps step everywhere costs 5 times the CPU. ----
Vbk bk 0 pwl(0 0 1.998n 0 2.000n 1m 2.002n 0 2.004n 1m 2.006n 0 2.008n 1m 2.010n 0 2.012n 1m 
+ 2.014n 0 2.016n 1m 2.018n 0 2.020n 1m 2.022n 0 2.024n 1m 2.026n 0 2.028n 1m 2.030n 0 
+ 2.032n 1m 2.034n 0 2.036n 1m 2.038n 0 2.040n 1m 2.042n 0 2.044n 1m 2.046n 0 2.048n 1m 
+ 2.050n 0 2.052n 1m 2.054n 0 2.056n 1m 2.058n 0 2.060n 1m 2.062n 0 2.064n 1m 2.066n 0 
+ 2.068n 1m 2.070n 0 2.072n 1m 2.074n 0 2.076n 1m 2.078n 0 2.080n 1m 2.082n 0 2.084n 1m 
+ 2.086n 0 2.088n 1m 2.090n 0 2.092n 1m 2.094n 0 2.096n 1m 2.098n 0 2.100n 1m 2.102n 0 
+ 2.104n 1m 2.106n 0 2.108n 1m 2.110n 0 2.112n 1m 2.114n 0 2.116n 1m 2.118n 0 2.120n 1m 
+ 2.122n 0 2.124n 1m 2.126n 0 2.128n 1m 2.130n 0 2.132n 1m 2.134n 0 2.136n 1m 2.138n 0 
+ 2.140n 1m 2.142n 0 2.144n 1m 2.146n 0 2.148n 1m 601.998n 0 602.000n 1m 602.002n 0 
+ 602.004n 1m 602.006n 0 602.008n 1m 602.010n 0 602.012n 1m 602.014n 0 602.016n 1m 602.018n 0 
+ 602.020n 1m 602.022n 0 602.024n 1m 602.026n 0 602.028n 1m 602.030n 0 602.032n 1m 602.034n 0 
+ 602.036n 1m 602.038n 0 602.040n 1m 602.042n 0 602.044n 1m 602.046n 0 602.048n 1m 602.050n 0 
+ 602.052n 1m 602.054n 0 602.056n 1m 602.058n 0 602.060n 1m 602.062n 0 602.064n 1m 602.066n 0 
+ 602.068n 1m 602.070n 0 602.072n 1m 602.074n 0 602.076n 1m 602.078n 0 602.080n 1m 602.082n 0 
+ 602.084n 1m 602.086n 0 602.088n 1m 602.090n 0 602.092n 1m 602.094n 0 602.096n 1m 602.098n 0 
+ 602.100n 1m 602.102n 0 602.104n 1m 602.106n 0 602.108n 1m 602.110n 0 602.112n 1m 602.114n 0 
+ 602.116n 1m 602.118n 0 602.120n 1m 602.122n 0 602.124n 1m 602.126n 0 602.128n 1m 602.130n 0 
+ 602.132n 1m 602.134n 0 602.136n 1m 602.138n 0 602.140n 1m 602.142n 0 602.144n 1m 602.146n 0 
+ 602.148n 1m 1001.998n 0 1002.000n 1m 1002.002n 0 1002.004n 1m 1002.006n 0 1002.008n 1m 
+ 1002.010n 0 1002.012n 1m 1002.014n 0 1002.016n 1m 1002.018n 0 1002.020n 1m 1002.022n 0 
+ 1002.024n 1m 1002.026n 0 1002.028n 1m 1002.030n 0 1002.032n 1m 1002.034n 0 1002.036n 1m 
+ 1002.038n 0 1002.040n 1m 1002.042n 0 1002.044n 1m 1002.046n 0 1002.048n 1m 1002.050n 0 
+ 1002.052n 1m 1002.054n 0 1002.056n 1m 1002.058n 0 1002.060n 1m 1002.062n 0 1002.064n 1m 
+ 1002.066n 0 1002.068n 1m 1002.070n 0 1002.072n 1m 1002.074n 0 1002.076n 1m 1002.078n 0 
+ 1002.080n 1m 1002.082n 0 1002.084n 1m 1002.086n 0 1002.088n 1m 1002.090n 0 1002.092n 1m 
+ 1002.094n 0 1002.096n 1m 1002.098n 0 1002.100n 1m 1002.102n 0 1002.104n 1m 1002.106n 0 
+ 1002.108n 1m 1002.110n 0 1002.112n 1m 1002.114n 0 1002.116n 1m 1002.118n 0 1002.120n 1m 
+ 1002.122n 0 1002.124n 1m 1002.126n 0 1002.128n 1m 1002.130n 0 1002.132n 1m 1002.134n 0 
+ 1002.136n 1m 1002.138n 0 1002.140n 1m 1002.142n 0 1002.144n 1m 1002.146n 0 1002.148n 1m 
+ 1401.998n 0 1402.000n 1m 1402.002n 0 1402.004n 1m 1402.006n 0 1402.008n 1m 1402.010n 0 
+ 1402.012n 1m 1402.014n 0 1402.016n 1m 1402.018n 0 1402.020n 1m 1402.022n 0 1402.024n 1m 
+ 1402.026n 0 1402.028n 1m 1402.030n 0 1402.032n 1m 1402.034n 0 1402.036n 1m 1402.038n 0 
+ 1402.040n 1m 1402.042n 0 1402.044n 1m 1402.046n 0 1402.048n 1m 1402.050n 0 1402.052n 1m 
+ 1402.054n 0 1402.056n 1m 1402.058n 0 1402.060n 1m 1402.062n 0 1402.064n 1m 1402.066n 0 
+ 1402.068n 1m 1402.070n 0 1402.072n 1m 1402.074n 0 1402.076n 1m 1402.078n 0 1402.080n 1m 
+ 1402.082n 0 1402.084n 1m 1402.086n 0 1402.088n 1m 1402.090n 0 1402.092n 1m 1402.094n 0 
+ 1402.096n 1m 1402.098n 0 1402.100n 1m 1402.102n 0 1402.104n 1m 1402.106n 0 1402.108n 1m 
+ 1402.110n 0 1402.112n 1m 1402.114n 0 1402.116n 1m 1402.118n 0 1402.120n 1m 1402.122n 0 
+ 1402.124n 1m 1402.126n 0 1402.128n 1m 1402.130n 0 1402.132n 1m 1402.134n 0 1402.136n 1m 
+ 1402.138n 0 1402.140n 1m 1402.142n 0 1402.144n 1m 1402.146n 0 1402.148n 1m 1801.998n 0 
+ 1802.000n 1m 1802.002n 0 1802.004n 1m 1802.006n 0 1802.008n 1m 1802.010n 0 1802.012n 1m 
+ 1802.014n 0 1802.016n 1m 1802.018n 0 1802.020n 1m 1802.022n 0 1802.024n 1m 1802.026n 0 
+ 1802.028n 1m 1802.030n 0 1802.032n 1m 1802.034n 0 1802.036n 1m 1802.038n 0 1802.040n 1m 
+ 1802.042n 0 1802.044n 1m 1802.046n 0 1802.048n 1m 1802.050n 0 1802.052n 1m 1802.054n 0 
+ 1802.056n 1m 1802.058n 0 1802.060n 1m 1802.062n 0 1802.064n 1m 1802.066n 0 1802.068n 1m 
+ 1802.070n 0 1802.072n 1m 1802.074n 0 1802.076n 1m 1802.078n 0 1802.080n 1m 1802.082n 0 
+ 1802.084n 1m 1802.086n 0 1802.088n 1m 1802.090n 0 1802.092n 1m 1802.094n 0 1802.096n 1m 
+ 1802.098n 0 1802.100n 1m 1802.102n 0 1802.104n 1m 1802.106n 0 1802.108n 1m 1802.110n 0 
+ 1802.112n 1m 1802.114n 0 1802.116n 1m 1802.118n 0 1802.120n 1m 1802.122n 0 1802.124n 1m 
+ 1802.126n 0 1802.128n 1m 1802.130n 0 1802.132n 1m 1802.134n 0 1802.136n 1m 1802.138n 0 
+ 1802.140n 1m 1802.142n 0 1802.144n 1m 1802.146n 0 1802.148n 1m)
Rbk bk 0 1k
* ---- static levels through kit inverters ----
Vhi shi 0 pwl(0 0 1n {vdd})
Xlo vss vdd shi lo INVx1_ASAP7_75t_R
Clo lo 0 {cwire}
* ---- pre and pre_sel: sources, then two kit inverters each ----
Vpr spr 0 pwl(0 0 2n 0 2.02n {vdd} 1802n {vdd} 1802.02n 0)
Vs0 ss0 0 pwl(0 0 602n 0 602.02n {vdd} 1002n {vdd} 1002.02n 0 1402n 0 1402.02n {vdd})
Vs1 ss1 0 pwl(0 0 1002n 0 1002.02n {vdd})
Xpa vss vdd spr pra INVx1_ASAP7_75t_R
Xpb vss vdd pra pre INVx1_ASAP7_75t_R
Xs0a vss vdd ss0 s0a INVx1_ASAP7_75t_R
Xs0b vss vdd s0a sel0 INVx1_ASAP7_75t_R
Xs1a vss vdd ss1 s1a INVx1_ASAP7_75t_R
Xs1b vss vdd s1a sel1 INVx1_ASAP7_75t_R
Cpra pra 0 {cwire}
Cpre pre 0 {cwire}
Cs0a s0a 0 {cwire}
Csel0 sel0 0 {cwire}
Cs1a s1a 0 {cwire}
Csel1 sel1 0 {cwire}
* ---- the preset generator, the filter and the pump (off) ----
Xg pre sel0 sel1 vpre prl vddg vss pregen
Xf vc prl vpre vss lpf
Cprl prl 0 {cwire}
Xp lo lo lo lo lo vc vdd vss cp
Cvpre vpre 0 {cwire}
Cvc vc 0 {cwire}
.control
set num_threads=1
save v(vdd) v(vc) v(vpre) i(vddg)
tran 5p 2202n 0 20p uic
meas tran vsup avg v(vdd) from=1700n to=1800n
if length(vsup) = 0
  echo "ERROR: supply not measured"
  quit 1
end
* ---- levels: vctrl averaged over the last 10 ns of each window ----
meas tran l0 avg v(vc) from=592n to=602n
meas tran l1 avg v(vc) from=992n to=1002n
meas tran l2 avg v(vc) from=1392n to=1402n
meas tran l3 avg v(vc) from=1792n to=1802n
if length(l0) = 0 or length(l1) = 0 or length(l2) = 0 or length(l3) = 0
  echo "ERROR: a preset level was not measured"
  quit 1
end
* each level must be flat at the end of its window (settled): under 0.2 mV over its last 50 ns
meas tran d0 pp v(vc) from=552n to=602n
meas tran d1 pp v(vc) from=952n to=1002n
meas tran d2 pp v(vc) from=1352n to=1402n
meas tran d3 pp v(vc) from=1752n to=1802n
if length(d0) = 0 or length(d1) = 0 or length(d2) = 0 or length(d3) = 0
  echo "ERROR: a level's flatness was not measured"
  quit 1
end
if d0 > 2e-4 or d1 > 2e-4 or d2 > 2e-4 or d3 > 2e-4
  echo "ERROR: a preset level has not settled within its window"
  quit 1
end
let lvl0_v = l0
let lvl1_v = l1
let lvl2_v = l2
let lvl3_v = l3
let lvl0_frac = l0 / vsup
let lvl1_frac = l1 / vsup
let lvl2_frac = l2 / vsup
let lvl3_frac = l3 / vsup
let step10_mv = 1e3 * (l1 - l0)
let step10_frac = (l1 - l0) / vsup
* the levels must come in their order (L0 < L3 < L1 < L2), or a select line is swapped
if l0 >= l3 or l3 >= l1 or l1 >= l2
  echo "ERROR: preset levels out of order"
  quit 1
end
* ---- settling: last entry into +-1 mV of the level (rising steps from below, falling from above;
*      0 V to L0, L0 to L1 and L1 to L2 rise, L2 to L3 falls) ----
let b0 = l0 - 1e-3
let b1 = l1 - 1e-3
let b2 = l2 - 1e-3
let b3 = l3 + 1e-3
meas tran e0 when v(vc)=$&b0 cross=last from=2n to=602n
meas tran e1 when v(vc)=$&b1 cross=last from=602n to=1002n
meas tran e2 when v(vc)=$&b2 cross=last from=1002n to=1402n
meas tran e3 when v(vc)=$&b3 cross=last from=1402n to=1802n
if length(e0) = 0 or length(e1) = 0 or length(e2) = 0 or length(e3) = 0
  echo "ERROR: preset settling not measured"
  quit 1
end
let t_pre0_ns = 1e9 * e0 - 2
let t_sel1_ns = 1e9 * e1 - 602
let t_sel2_ns = 1e9 * e2 - 1002
let t_sel3_ns = 1e9 * e3 - 1402
* ---- current: while presetting (level 0, settled) and after pre has fallen ----
meas tran ion avg i(vddg) from=500n to=600n
meas tran ioff avg i(vddg) from=2100n to=2200n
if length(ion) = 0 or length(ioff) = 0
  echo "ERROR: pregen supply current not measured"
  quit 1
end
let i_pre_ua = -1e6 * ion
let i_off_na = -1e9 * ioff
* ---- release: step on vctrl when pre falls, then drift with the pump off ----
meas tran vrel find v(vc) at=1812n
meas tran vend find v(vc) at=2202n
if length(vrel) = 0 or length(vend) = 0
  echo "ERROR: release step or drift not measured"
  quit 1
end
let release_mv = 1e3 * (vrel - l3)
let drift_mv = 1e3 * (vend - vrel)
print lvl0_v lvl1_v lvl2_v lvl3_v
print lvl0_frac lvl1_frac lvl2_frac lvl3_frac step10_mv step10_frac
print t_pre0_ns t_sel1_ns t_sel2_ns t_sel3_ns
print i_pre_ua i_off_na release_mv drift_mv
.endc
.end
