* trim bench: the sampler in place, across a sweep of the DCDL code with injection off, as the
* logic's DCDL search uses it (transistors, schematic; design review R10).
* Circuit: benches/inplace.inc: the reference through its driver and the IP's input buffer, the
*   DCDL, pgen (en low: no pulse; samp keeps running), the sampler on the main ring's stage-1
*   outputs (r0, r12), phsnap's clock input on samp, the three rings with repbias, phase buffers
*   and their next stages; near 3.0 GHz (parameter nsel = 12, the default: tt band 3 at 0.34 V,
*   ss band 0 at 0.25 V, ff band 11 at 0.33 V, doc/osc-design.md; ss band 1 at 0.30 V, the
*   first cut's, runs the present rings at 2.47 GHz: doc/notes/inj-ss-order.md) or near 2.0 GHz
*   (nsel = 8: tt band 9 at 0.34 V, ss band 5 at 0.27 V, ff band 15 at 0.395 V, as the inj
*   bench; 0.30 and 0.37 V ran the ring at the ss and ff supplies out of the bench's 8 % since the
*   band plan's change: runs trim8_ss, trim8_ff, trim8b_ff; 2.03 and 2.05 GHz now, runs trim8b_ss,
*   trim8c_ff).
* Reference rate: each samp edge is made from its own reference edge; here the reference has one
*   edge every two ring periods (about 1.5 GHz) instead of every twelve, so that the 32 codes take
*   21 ns, not 128. Every node of the DCDL, pgen and the
*   sampler has settled long before the next edge (pgen's chain spans about 0.1 ns, the sampler
*   precharges in tens of ps); the rings run free (injection off) and do not see the rate.
* Method: run 1 (2.8 ns + 7.2 periods, codes 0 then 31) measures the ring's period T from the
*   rising zero crossings of stage 1 (r0 - r12) after 2.8 ns and samp's delay at codes 0 and 31. Run 2 sets
*   the reference period to 2 T, so that every samp edge meets the ring at the same phase but for
*   the DCDL, and places the reference so that code 16 (by a line through codes 0 and 31) puts
*   samp on a rising crossing after 3 ns; the code counts 0, 1, .. 31, one a reference cycle,
*   switched while in is low. At each samp edge: the sampler's decision q (read 0.45 reference
*   period later), the sign of r0 - r12 at the edge, and x = samp edge minus the nearest rising
*   crossing (measured, so the sweep's own drift does not enter). Run 3 holds the code at the
*   decision's flip and moves samp 0.3 ps a cycle earlier against the ring (period 2 T - 0.3 ps,
*   T from run 2's second half) across the flip.
* Prints: trim_f_ghz, trim_q_flips (changes of q over the 32 codes: 1 for a working sampler;
*   the bench fails otherwise), trim_sign_flips (the same for the waveform's sign at samp),
*   trim_q_flip_code and trim_sign_flip_code (first code of the new value), trim_agree (codes at
*   which q equals the waveform's sign at samp's edge), trim_step_ps (mean change of x a code:
*   the DCDL step plus the sweep's drift), trim_drift_ps (x's change over the codes less the DCDL
*   range of run 1), trim_flip_coarse_ps (mean of x either side of the flip in run 2),
*   trim_flip_samp_ps (the same from the vernier: samp minus the crossing where q flips, so the
*   sampler decides as if it sampled -trim_flip_samp_ps after samp), trim_q<k>, trim_x<k>_ps.
* CPU: about 6 to 7 minutes a corner here (tt 395 s, ss 330 s, ff 359 s).
.option method=trap klu rshunt=1e9 gminsteps=0
.include spice/tro.sp
.include spice/repbias.sp
.include spice/phbuf.sp
.include spice/dcdl.sp
.include spice/pgen.sp
.include spice/sampler.sp
.param tr=1n tdl=1.5n enh=0 ctr=0 cfix=-1 hh=0 nsel=12
.param corner={vdd < 0.68 ? 1 : (vdd > 0.72 ? 2 : 0)}
.param band={nsel == 12 ? (corner == 1 ? 0 : (corner == 2 ? 11 : 3)) : (corner == 1 ? 5 : (corner == 2 ? 15 : 9))}
.param vci={nsel == 12 ? (corner == 1 ? 0.25 : (corner == 2 ? 0.33 : 0.34)) : (corner == 1 ? 0.27 : (corner == 2 ? 0.395 : 0.34))}
.param cb0={band - 2*floor(band/2)} cb1={floor(band/2) - 2*floor(band/4)}
.param cb2={floor(band/4) - 2*floor(band/8)} cb3={floor(band/8)}
* code slot j runs from tcs + j tr to tcs + (j+1) tr; the reference edge sits a quarter into it
.param tcs={tdl - 0.25*tr}
* ctr = 0: every bit toggles each slot (codes 0, 31, 0, ...); ctr = 1: a binary count, bit k
* toggling every 2^k slots (codes 0, 1, .. 31); cfix >= 0: the code held at cfix
.param m0={ctr > 0.5 ? 1 : 1} m1={ctr > 0.5 ? 2 : 1} m2={ctr > 0.5 ? 4 : 1}
.param m3={ctr > 0.5 ? 8 : 1} m4={ctr > 0.5 ? 16 : 1}
.param hold={cfix > -0.5 ? 1 : 0}
.param f0={cfix - 2*floor(cfix/2)} f1={floor(cfix/2) - 2*floor(cfix/4)}
.param f2={floor(cfix/4) - 2*floor(cfix/8)} f3={floor(cfix/8) - 2*floor(cfix/16)}
.param f4={floor(cfix/16)}
.csparam vdd_v={vdd}
.csparam nsel_v={nsel}
.include benches/inplace.inc
Vd0 d0s 0 pulse({hold*f0*vdd} {(hold ? f0 : 1)*vdd} {tcs + m0*tr} 20p 20p {m0*tr - 20p} {2*m0*tr})
Vd1 d1s 0 pulse({hold*f1*vdd} {(hold ? f1 : 1)*vdd} {tcs + m1*tr} 20p 20p {m1*tr - 20p} {2*m1*tr})
Vd2 d2s 0 pulse({hold*f2*vdd} {(hold ? f2 : 1)*vdd} {tcs + m2*tr} 20p 20p {m2*tr - 20p} {2*m2*tr})
Vd3 d3s 0 pulse({hold*f3*vdd} {(hold ? f3 : 1)*vdd} {tcs + m3*tr} 20p 20p {m3*tr - 20p} {2*m3*tr})
Vd4 d4s 0 pulse({hold*f4*vdd} {(hold ? f4 : 1)*vdd} {tcs + m4*tr} 20p 20p {m4*tr - 20p} {2*m4*tr})
.control
set num_threads=1
setplot const
let vh = vdd_v/2
set v_vh = "$&vh"
let qv = vector(32)*0
let sv = vector(32)*0
let xv = vector(32)*0
let nv = 14
let qw = vector(14)*0
let xw = vector(14)*0
* ---- run 1: the ring's period and the samp delay at codes 0 and 31 ----
let tn = 1/(nsel_v*250e6)
let tstep = 1.667e-12
set v_tstep = "$&tstep"
let tp0 = 1.5e-9
let tr1 = 1e-9
alterparam ctr = 0
alterparam cfix = -1
alterparam tr = $&tr1
alterparam tdl = $&tp0
reset
let tend1 = 2.8e-9 + 7.2*tn
tran $v_tstep $&tend1
let dph = v(r0) - v(r12)
let ta = -1
let tb = -1
let s0 = -1
let s31 = -1
meas tran ta when dph=0 rise=1 from=2.8e-9
meas tran tb when dph=0 rise=7 from=2.8e-9
meas tran s0 when v(samp)=$v_vh rise=1 from=0.4e-9
meas tran s31 when v(samp)=$v_vh rise=2 from=0.4e-9
if ta lt 0 or tb lt 0 or s0 lt 0 or s31 lt 0
  echo "ERROR: run 1: a measure failed"
  quit 1
end
let tper = (tb - ta)/6
* the rings must run in order: ring 1 (r4 - r16) lags ring 0 (r0 - r12) by 60 degrees and ring 2
* (r8 - r20) by 120 degrees, each within half a phase step
let dp1 = v(r4) - v(r16)
let dp2 = v(r8) - v(r20)
let o1 = -1
let o2 = -1
meas tran o1 when dp1=0 rise=1 from=$&ta
meas tran o2 when dp2=0 rise=1 from=$&ta
let ph1 = (o1 - ta)/tper*360
let ph2 = (o2 - ta)/tper*360
if o1 lt 0 or o2 lt 0 or abs(ph1 - 60) gt 7.5 or abs(ph2 - 120) gt 7.5
  echo "ERROR: the rings do not run in order (ring 1 at $&ph1, ring 2 at $&ph2 degrees)"
  quit 1
end
if abs(tper/const.tn - 1) gt 0.08
  echo "ERROR: the ring's period is more than 8 % from its target"
  quit 1
end
let drange = s31 - const.tr1 - s0
* samp's delay at code 16 (a line through codes 0 and 31), and the first rising crossing after
* 3 ns that a reference edge can meet with it (run 2 starts there, past most of the start's slow
* settling of the ring's period)
let s16 = s0 + drange*16/31
let kk = ceil((3e-9 + (s16 - const.tp0) - ta)/tper)
let tgt = ta + kk*tper
set v_tper = "$&tper"
set v_drange = "$&drange"
let tr2 = 2*tper
let tdl2 = tgt - (s16 - const.tp0)
set v_tr2 = "$&tr2"
set v_tdl2 = "$&tdl2"
* ---- run 2: the sweep over codes 0 .. 31, one a reference cycle ----
setplot const
alterparam ctr = 1
alterparam tr = $v_tr2
alterparam tdl = $v_tdl2
reset
let tend = $v_tdl2 + 32*$v_tr2
tran $v_tstep $&tend
let dph = v(r0) - v(r12)
let k = 0
while k lt 32
  let kr = k + 1
  let ts = -1
  meas tran ts when v(samp)=$v_vh rise=$&kr from=0.4e-9
  if ts lt 0
    echo "ERROR: run 2: samp edge $&k not measured"
    quit 1
  end
  let tq = ts + 0.45*$v_tr2
  let qk = -1
  let sk = -10
  meas tran qk find v(q) at=$&tq
  meas tran sk find dph at=$&ts
  let tfr = ts - 0.5*$v_tper
  let tc = -1
  meas tran tc when dph=0 rise=1 from=$&tfr
  if qk lt -0.1 or sk lt -5 or tc lt 0
    echo "ERROR: run 2: decision or crossing $&k not measured"
    quit 1
  end
  let const.qv[k] = qk gt $v_vh
  let const.sv[k] = sk gt 0
  let const.xv[k] = ts - tc
  let k = k + 1
end
* the ring's period over run 2's second half, past the start's slow settling, for run 3
let tq1 = -1
let tq2 = -1
let tfq = $v_tdl2 + 12*$v_tr2
meas tran tq1 when dph=0 rise=1 from=$&tfq
meas tran tq2 when dph=0 rise=31 from=$&tfq
if tq1 lt 0 or tq2 lt 0
  echo "ERROR: run 2: the ring's period not measured"
  quit 1
end
let tper2 = (tq2 - tq1)/30
set v_tper2 = "$&tper2"
setplot const
let qflips = 0
let sflips = 0
let qcode = -1
let scode = -1
let agree = 0
let k = 0
while k lt 32
  if qv[k] = sv[k]
    let agree = agree + 1
  end
  if k gt 0
    if qv[k] ne qv[k-1]
      let qflips = qflips + 1
      if qcode lt 0
        let qcode = k
      end
    end
    if sv[k] ne sv[k-1]
      let sflips = sflips + 1
      if scode lt 0
        let scode = k
      end
    end
  end
  let k = k + 1
end
if qflips ne 1
  echo "ERROR: the sampler's decision changed $&qflips times over the codes (1 expected)"
  quit 1
end
* ---- run 3: vernier at code qcode, from run 2's first slot (which meets the ring at the phase
* of every slot but for the drift of run 1's period): the reference period 2 T - 0.3 ps (T from
* run 2's second half) moves samp 0.3 ps earlier against the ring each cycle, from about 1 ps
* after x(qcode) down past x(qcode - 1) ----
let vstep = 0.3e-12
let tdl3 = $v_tdl2 + 1.0e-12
let tr3 = 2*$v_tper2 - vstep
set v_tr3 = "$&tr3"
alterparam ctr = 1
alterparam cfix = $&qcode
alterparam tr = $&tr3
alterparam tdl = $&tdl3
reset
let tend = tdl3 + nv*tr3
tran $v_tstep $&tend
let dph = v(r0) - v(r12)
let k = 0
while k lt const.nv
  let kr = k + 1
  let ts = -1
  meas tran ts when v(samp)=$v_vh rise=$&kr from=0.4e-9
  let tq = ts + 0.45*$v_tr3
  let qk = -1
  meas tran qk find v(q) at=$&tq
  let tfr = ts - 0.5*$v_tper
  let tc = -1
  meas tran tc when dph=0 rise=1 from=$&tfr
  if ts lt 0 or qk lt -0.1 or tc lt 0
    echo "ERROR: run 3: cycle $&k not measured"
    quit 1
  end
  let const.qw[k] = qk gt $v_vh
  let const.xw[k] = ts - tc
  let k = k + 1
end
* ---- figures ----
setplot const
let wflips = 0
let wk = -1
let k = 1
while k lt nv
  if qw[k] ne qw[k-1]
    let wflips = wflips + 1
    let wk = k
  end
  let k = k + 1
end
if wflips ne 1
  echo "ERROR: the vernier's decisions changed $&wflips times (1 expected)"
  quit 1
end
let f_ghz = 1e-9/$v_tper
let step_ps = (xv[31] - xv[0])/31*1e12
let drift_ps = ((xv[31] - xv[0]) - $v_drange)*1e12
let xf_ps = (xw[wk] + xw[wk - 1])/2*1e12
let xc_ps = (xv[qcode] + xv[qcode - 1])/2*1e12
echo "trim_f_ghz = $&f_ghz"
echo "trim_q_flips = $&qflips"
echo "trim_sign_flips = $&sflips"
echo "trim_q_flip_code = $&qcode"
echo "trim_sign_flip_code = $&scode"
echo "trim_agree = $&agree"
echo "trim_step_ps = $&step_ps"
echo "trim_drift_ps = $&drift_ps"
echo "trim_flip_coarse_ps = $&xc_ps"
echo "trim_flip_samp_ps = $&xf_ps"
let k = 0
while k lt 32
  let qq = qv[k]
  let xx = xv[k]*1e12
  set kk = "$&k"
  echo "trim_q{$kk} = $&qq"
  echo "trim_x{$kk}_ps = $&xx"
  let k = k + 1
end
.endc
.end
