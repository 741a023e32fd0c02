* kicksync bench: release phase of each kick across the start-up frequency range, the hold, and
* the release's independence of when the request falls (transistors, schematic).
* Phase inputs: for each case, the main ring's ph21 and ph0 (ph21 leads ph0 by T/8) as sines from
*   vctrl to vdd (a 4-stage differential ring's output is close to a sine) through 2 kohm (the
*   symmetric load's output resistance) into 3 fF (ring node), each into a phase buffer (phbuf)
*   with its other real loads: a kit BUFx4 fabric driver on vddf with 10 fF after it, one pmux
*   input (2+2 fins), one phsnap input (kit INVxp67 plus 2 fF), into kicksync's in21 and in0
*   (the inputs that clock kick1 and kick2); its other 22 inputs (dummy loads in the block) are
*   held at vss.
* Requests: the logic's kick_req[0] and kick_req[1] as PWL sources with 20 ps edges through
*   1 kohm, asynchronous to the ring. Loads on kick1 kick2: the next stage, an injsw cell (kick
*   device and clamp) whose outputs sit on stage-like nodes (2 kohm to the ring's mid level).
* Cases (all start from uic at t = 0; the phase buffers' self-bias settles by about 6 ns;
*   cases 1 and 3 are named A and C in the text, 1 and 3 in the node names):
*   A  f = fa (slowest start-up frequency: 1.5 GHz, under the logic's kick point at ss, band 8
*      at the band-search preset, 1.57 GHz in osc bench run osc_ss_E's tuning points; fb and fc
*      reach the start band of the osc bench near 3.0 GHz and beyond): requests high from t = 0
*      (kicks held while the phase buffers settle), req1 falls at 9.0 ns, req2 at 9.5 ns;
*   C  f = fc (fastest): the same;
*   B  f = fb (3.0 GHz): a train of NP request pulses on both requests, rising every 2.55 ns
*      from 8.0 ns (7.65 periods, so each pulse's fall meets the ring at another phase: 0,
*      0.65, 0.30, 0.95 of a period), high for 1.05 ns.
* Figures (the release phase p is (release - ring crossing) / T, in periods, taken in -0.5 to
*   0.5, where the release is kick's falling crossing of vdd/2 and the crossing is ph0's ring
*   node rising through its mid level; kicksync clocks kick1 from ph21 and kick2 from ph0):
*   p1_a p2_a p1_b p2_b p1_c p2_c  release phases at fa, fb (first pulse), fc
*   dly1_a_ps ... dly2_c_ps        the same as a delay after the clocking phase's own crossing,
*                                  ps (ph21's = ph0's - T/8 for kick1, ph0's for kick2)
*   p_spread_b                     largest difference of a kick's release phase over the NP
*                                  pulses of case B, periods (a release that hangs on when the
*                                  request fell, or a metastable retiming, shows here)
*   hold_ps                        longest time from a request's rise (mid-edge) to its kick
*                                  above vdd/2, over B's pulses (A and C are held from t = 0
*                                  and checked high just before their requests fall)
*   rel_max_ns                     longest time from a request's fall to its kick's release
*   kick_low_max_v                 highest kick level after the releases of A and C, and
*                                  between B's pulses (a kick that comes back, or is not
*                                  fully released)
*   cases_ok                       cases (A, B, C) whose every check passed
* A kick that does not rise, release or stay low ends the run with an error (quit 1).
.option method=trap rshunt=1e10
.include spice/phbuf.sp
.include spice/kicksync.sp
.include spice/injsw.sp
Vdd vdd 0 {vdd}
Vddf vddf 0 {vdd}
.param vc=0.36 fa=1.5e9 fb=3.0e9 fc=4.0e9 np=4 tpb=2.55e-9 thb=1.05e-9 tb0=8.0e-9
.csparam vdd_v={vdd} vc_v={vc} fa={fa} fb={fb} fc={fc} np_v={np} tpb={tpb} thb={thb} tb0={tb0}
* ---- the next stages of a phase buffer (as in the phbuf bench) ----
.subckt loads o vdd vddf vss
Xfab vss vddf o fy BUFx4_ASAP7_75t_R
Cfy fy vss 10f
Nmp x o vdd vdd pmos_rvt l=20n nfin=2
Nmn x o vss vss nmos_rvt l=20n nfin=2
Cx x vss {cwire}
Xsn vss vdd o sy INVxp67_ASAP7_75t_R
Csn o vss 2f
Csy sy vss {cwire}
Cwo o vss {cwire}
.ends loads
* ---- a main ring's ph0 and ph21 (T/8 earlier) at frequency f into their phase buffers ----
.subckt ring2ph b0 b21 r0 vdd vddf vss f=3e9
Vs0 s0 vss sin({(vdd+vc)/2} {(vdd-vc)/2} {f} 0)
Vs21 s21 vss sin({(vdd+vc)/2} {(vdd-vc)/2} {f} {0.875/f})
Rs0 s0 r0 2k
Cr0 r0 vss 3f
Rs21 s21 r21 2k
Cr21 r21 vss 3f
Xp0 r0 b0 vdd vss phbuf
Xp21 r21 b21 vdd vss phbuf
Xl0 b0 vdd vddf vss loads
Xl21 b21 vdd vddf vss loads
.ends ring2ph
* ---- the kick's next stage: injsw on stage-like outputs ----
.subckt kload kick vdd vss
Vm m vss {(vdd+vc)/2}
Rp m op 2k
Rn m on 2k
Xi op on vdd kick vdd vss injsw
Cwk kick vss {cwire}
.ends kload
* ---- case A (fa), case C (fc): one hold and release ----
XrA bA0 bA21 r01 vdd vddf 0 ring2ph f={fa}
XrC bC0 bC21 r03 vdd vddf 0 ring2ph f={fc}
VqA1 qA1s 0 pwl(0 {vdd} 8.99n {vdd} 9.01n 0)
VqA2 qA2s 0 pwl(0 {vdd} 9.49n {vdd} 9.51n 0)
VqC1 qC1s 0 pwl(0 {vdd} 8.99n {vdd} 9.01n 0)
VqC2 qC2s 0 pwl(0 {vdd} 9.49n {vdd} 9.51n 0)
RqA1 qA1s qA1 1k
RqA2 qA2s qA2 1k
RqC1 qC1s qC1 1k
RqC2 qC2s qC2 1k
XkA bA0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 bA21 0 0 qA1 qA2 k11 k21 vdd 0 kicksync
XkC bC0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 bC21 0 0 qC1 qC2 k13 k23 vdd 0 kicksync
XlA1 k11 vdd 0 kload
XlA2 k21 vdd 0 kload
XlC1 k13 vdd 0 kload
XlC2 k23 vdd 0 kload
* ---- case B (fb): NP request pulses, the fall sweeping the ring's phase ----
XrB bB0 bB21 r0B vdd vddf 0 ring2ph f={fb}
VqB qBs 0 pulse(0 {vdd} {tb0-10p} 20p 20p {thb-20p} {tpb} {np})
RqB1 qBs qB1 1k
RqB2 qBs qB2 1k
XkB bB0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 bB21 0 0 qB1 qB2 kB1 kB2 vdd 0 kicksync
XlB1 kB1 vdd 0 kload
XlB2 kB2 vdd 0 kload
Cwq1 qA1 0 {cwire}
Cwq2 qA2 0 {cwire}
Cwq3 qC1 0 {cwire}
Cwq4 qC2 0 {cwire}
Cwq5 qB1 0 {cwire}
Cwq6 qB2 0 {cwire}
.control
set num_threads=1
let tstop = tb0 + np_v*tpb + 0.2n
tran 2p $&tstop 0 2p uic
let vh = vdd_v/2
let vm = (vdd_v + vc_v)/2
let okc = 0
let holdw = 0
let relw = 0
let lowmax = 0
* ---- cases A and C ----
foreach cs 1 3
  if $cs eq 1
    let ff = fa
  else
    let ff = fc
  end
  let tp = 1/ff
  let good = 1
  let tc0 = -1
  meas tran tc0 when v(r0$cs)=$&vm rise=1 td=7n
  if tc0 < 0
    echo "ERROR: case $cs: no ring-node crossing after 7 ns"
    quit 1
  end
  foreach ch 1 2
    if $ch eq 1
      let tf = 9.0n
      let koff = -0.125
    else
      let tf = 9.5n
      let koff = 0
    end
    let tw = tf - 0.1n
    let kh = -1
    let tr = -1
    meas tran kh find v(k$ch$cs) at=$&tw
    meas tran tr when v(k$ch$cs)=$&vh fall=1 td=$&tf
    if kh < 0.9*vdd_v | tr < 0
      echo "ERROR: case $cs kick$ch: not held before its request fell, or not released"
      quit 1
    end
    let rd = tr - tf
    let relw = max(relw, rd)
    let x = (tr - tc0)/tp
    let p = x - floor(x)
    if p > 0.5
      let p = p - 1
    end
    let xd = p - koff
    let dly = (xd - floor(xd))*tp*1e12
    let t1 = tr + 50p
    let t2 = tstop - 10p
    let kl = 99
    meas tran kl max v(k$ch$cs) from=$&t1 to=$&t2
    if kl > 9
      echo "ERROR: case $cs kick$ch: level after the release not measured"
      quit 1
    end
    let lowmax = max(lowmax, kl)
    if kl > 0.1*vdd_v
      echo "case $cs kick$ch: kick comes back after its release ($&kl V)"
      let good = 0
    end
    if rd > 3.5*tp + 0.2n
      echo "case $cs kick$ch: release $&rd s after the request fell: over 3.5 periods"
      let good = 0
    end
    let fg = ff/1e9
    let rps = rd*1e12
    echo "case $cs kick$ch: f = $&fg GHz, release p = $&p of a period after ph0 (delay after its clock $&dly ps), $&rps ps after the request fell"
    if $cs eq 1
      if $ch eq 1
        let p1a = p
        let d1a = dly
      else
        let p2a = p
        let d2a = dly
      end
    else
      if $ch eq 1
        let p1c = p
        let d1c = dly
      else
        let p2c = p
        let d2c = dly
      end
    end
  end
  let okc = okc + good
end
* ---- case B: the pulse train ----
let tp = 1/fb
let good = 1
let tc0 = -1
meas tran tc0 when v(r0B)=$&vm rise=1 td=7n
if tc0 < 0
  echo "ERROR: case B: no ring-node crossing after 7 ns"
  quit 1
end
foreach ch 1 2
  if $ch eq 1
    let koff = -0.125
  else
    let koff = 0
  end
  let pmin = 9
  let pmax = -9
  let j = 0
  while j < np_v
    let trise = tb0 + j*tpb
    let tf = trise + thb
    let tw = trise - 0.1n
    let th = -1
    let tr = -1
    meas tran th when v(kB$ch)=$&vh rise=1 td=$&tw
    meas tran tr when v(kB$ch)=$&vh fall=1 td=$&tf
    if th < 0 | tr < 0
      echo "ERROR: case B kick$ch pulse $&j: not held or not released"
      quit 1
    end
    let hd = th - trise
    let holdw = max(holdw, hd)
    let rd = tr - tf
    let relw = max(relw, rd)
    let x = (tr - tc0)/tp
    let p = x - floor(x)
    if p > 0.5
      let p = p - 1
    end
    let xd = p - koff
    if j = 0
      let p0 = p
      if $ch eq 1
        let p1b = p
        let d1b = (xd - floor(xd))*tp*1e12
      else
        let p2b = p
        let d2b = (xd - floor(xd))*tp*1e12
      end
    end
    let dp = p - p0
    if dp > 0.5
      let dp = dp - 1
    end
    if dp < -0.5
      let dp = dp + 1
    end
    let pmin = min(pmin, dp)
    let pmax = max(pmax, dp)
    let t1 = tr + 50p
    let t2 = trise + tpb - 0.1n
    let kl = 99
    meas tran kl max v(kB$ch) from=$&t1 to=$&t2
    if kl > 9
      echo "ERROR: case B kick$ch pulse $&j: level after the release not measured"
      quit 1
    end
    let lowmax = max(lowmax, kl)
    if kl > 0.1*vdd_v
      let good = 0
    end
    if rd > 3.5*tp + 0.2n
      let good = 0
    end
    let rps = rd*1e12
    echo "case B kick$ch pulse $&j: release p = $&p, $&rps ps after the request fell"
    let j = j + 1
  end
  let spr = pmax - pmin
  if $ch eq 1
    let spr1 = spr
  else
    let spr2 = spr
  end
end
let spread = max(spr1, spr2)
if spread > 0.02
  echo "case B: the release phase moves with the request's timing"
  let good = 0
end
let okc = okc + good
let hps = holdw*1e12
let rns = relw*1e9
echo "p1_a = $&p1a"
echo "p2_a = $&p2a"
echo "p1_b = $&p1b"
echo "p2_b = $&p2b"
echo "p1_c = $&p1c"
echo "p2_c = $&p2c"
echo "dly1_a_ps = $&d1a"
echo "dly2_a_ps = $&d2a"
echo "dly1_b_ps = $&d1b"
echo "dly2_b_ps = $&d2b"
echo "dly1_c_ps = $&d1c"
echo "dly2_c_ps = $&d2c"
echo "p_spread_b = $&spread"
echo "hold_ps = $&hps"
echo "rel_max_ns = $&rns"
echo "kick_low_max_v = $&lowmax"
echo "cases_ok = $&okc"
.endc
.end
