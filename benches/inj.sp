* inj bench: what one injection pulse does to the ring against where it lands, with the IP's own
* pulse (transistors, schematic; design review R16, R20).
* Circuit: benches/inplace.inc, the injection timing blocks in place: the reference through its
*   driver and the IP's input buffer, the DCDL (code 16), pgen, whose pulse_b drives gb (the main
*   ring's stage-1 injection switch), the sampler and phsnap's clock input on samp, the three rings
*   with repbias, phase buffers and their next stages. The reference runs at 250 MHz: one rising
*   edge, hence one pulse, falls in each run.
* Frequencies: N = 12 (near 3.0 GHz) and N = 8 (near 2.0 GHz), band and vctrl from the corner's
*   supply: 3.0 GHz tt band 3 at 0.34 V, ss band 0 at 0.25 V, ff band 11 at 0.33 V
*   (doc/osc-design.md; ss band 1 at 0.30 V, the first cut's, runs the present rings at 2.47 GHz);
*   2.0 GHz tt band 9 at 0.34 V, ss band 5 at 0.27 V, ff band 15 at 0.395 V.
*   The bench fails if the ring runs more than 8 % from 3.0 or 2.0 GHz or out of order.
* Method, for each frequency: run R has injection off (en low) and gives the ring's undisturbed
*   rising zero crossings of stage 1 (r0 - r12), its period T and the samp edge. Each further run
*   has en high and the reference moved so that the pulse centre (pulse_b's low time at vdd/2)
*   lands at an offset e from the undisturbed crossing tc: e = -T/4 .. +T/6 in steps of T/12 (the
*   whole half period: the switch shorts outp to outn, so its effect repeats every half period and
*   +T/4 is -T/4), then two runs (three at N = 8) that refine the zero of d between the nearest
*   offsets of opposite d: at the bracket's midpoint while it is wider than 20 ps, else on the
*   line through it; while no such pair is measured, halfway from the offset of least d to its
*   neighbour of lesser d. Each run's phase shift d is the mean change of the rising crossings 4
*   and 5 periods after tc against run R (positive: the ring is later). The offset e and the samp
*   edge are measured in that run, never assumed. Step 1.667 ps for both frequencies.
* The point where a pulse moves nothing (d = 0 with d rising through zero: the stable lock point of
*   injection alone, within T/8 of the crossing) is interpolated between the two nearest measured
*   offsets of opposite d.
* Prints, for N = 12 (prefix inj12_) and N = 8 (inj8_): f_ghz, t_ps, width_ps (pulse_b low, at
*   vdd/2), noshift_ps (pulse centre minus crossing where d = 0), noshift_samp_ps (samp's edge
*   minus crossing there), beta (slope dd/de there), and the table off<k>_ps (e) and
*   shift<k>_ps (d), k = 0 .. 5 the coarse offsets, then the refining runs.
* The sampler with the pulse on and withheld, N = 12 only: ten runs more, the pulse centre placed
*   -25, -10, 0, +10, +25 ps from the undisturbed rising crossing, each with en high and with en
*   low (DCDL code 16, half 0); prints inj12_qoff<j>_ps (the placement measured with en high),
*   inj12_qon<j> and inj12_qfree<j> (the decision with the pulse on and withheld).
* CPU: about 9.5 minutes a corner here (inj tt 574 s, ss 549 s before N = 8 took T/12 steps).
.option method=trap klu rshunt=1e9 gminsteps=0
.include spice/tro.sp
.include spice/repbias.sp
.include spice/phbuf.sp
.include spice/dcdl.sp
.include spice/pgen.sp
.include spice/sampler.sp
.param nsel=12 tdl=1.5n tr=4n enh=0 hh=0
.param corner={vdd < 0.68 ? 1 : (vdd > 0.72 ? 2 : 0)}
.param band={nsel == 12 ? (corner == 1 ? 0 : (corner == 2 ? 11 : 3)) : (corner == 1 ? 5 : (corner == 2 ? 15 : 9))}
.param vci={nsel == 12 ? (corner == 1 ? 0.25 : (corner == 2 ? 0.33 : 0.34)) : (corner == 1 ? 0.27 : (corner == 2 ? 0.395 : 0.34))}
.param cb0={band - 2*floor(band/2)} cb1={floor(band/2) - 2*floor(band/4)}
.param cb2={floor(band/4) - 2*floor(band/8)} cb3={floor(band/8)}
.csparam vdd_v={vdd}
.include benches/inplace.inc
* DCDL at code 16 (d4 high), the middle of its range
Vd0 d0s 0 0
Vd1 d1s 0 0
Vd2 d2s 0 0
Vd3 d3s 0 0
Vd4 d4s 0 {vdd}
.control
set num_threads=1
* bookkeeping lives in the const plot; each run's measures are copied there after it
setplot const
let vh = vdd_v/2
set v_vh = "$&vh"
let ntab = 9
let tab_e = vector(18)*0
let tab_d = vector(18)*0
let tab_s = vector(18)*0
let res = vector(12)*0
* the sampler's decision with the pulse on and withheld, N = 12 (below): placement, q on, q off
let nq = 5
let tab_qe = vector(5)*0
let tab_qon = vector(5)*0
let tab_qoff = vector(5)*0
let nr = vector(2)*0
let in = 0
while in lt 2
  setplot const
  if in = 0
    alterparam nsel = 12
    let tn = 1/3e9
    let ncoarse = 6
    let cstep = 1/12
  else
    alterparam nsel = 8
    let tn = 1/2e9
    let ncoarse = 6
    let cstep = 1/12
  end
  let nrun = ncoarse + 2 + in
  * one step setting for both frequencies: 1.667 ps (200 points a cycle at 3.0 GHz; a 2.5 ps step
  * stopped with "timestep too small" at vctrl at ff near 2.0 GHz)
  let tstep = 1.667e-12
  let tp0 = 1.2e-9
  let tend = tp0 + 0.2e-9 + 6.6*tn
  * run R runs longer, so that a ring whose period is up to about 25 % long still gives its five
  * periods and fails on the frequency check below, not on a missing crossing
  let tendr = tp0 + 0.2e-9 + 7.5*tn
  set v_tn = "$&tn"
  set v_tstep = "$&tstep"
  set v_tp0 = "$&tp0"
  * ---- run R: injection off ----
  alterparam enh = 0
  alterparam tdl = $v_tp0
  reset
  tran $v_tstep $&tendr
  let dph = v(r0) - v(r12)
  let tsr = -1
  meas tran tsr when v(samp)=$v_vh rise=1 from=0.4e-9
  if tsr lt 0
    echo "ERROR: run R: no samp edge"
    quit 1
  end
  let tfrom = tsr - $v_tn/2
  let tc0 = -1
  meas tran tc0 when dph=0 rise=1 from=$&tfrom
  * the 4th and 5th crossings after tc0, counted from the same point as tc0 (rises 5 and 6), so
  * that the period holds at any ring speed; counted from tc0 + 3.5 target periods, a ring with a
  * period 21 % long (ss) gave 4 periods for 5, a period 20 % short and phases 25 % large
  * (doc/notes/inj-ss-order.md)
  let c1 = -1
  let c2 = -1
  meas tran c1 when dph=0 rise=5 from=$&tfrom
  meas tran c2 when dph=0 rise=6 from=$&tfrom
  if tc0 lt 0 or c1 lt 0 or c2 lt 0
    echo "ERROR: run R: stage-1 crossings not measured"
    quit 1
  end
  let tper = (c2 - tc0)/5
  * the pulse runs read crossings 4 and 5 after tc0 from midway between crossings 3 and 4
  let tm = c1 - tper/2
  * the rings must run in order: ring 1 (r4 - r16) lags ring 0 (r0 - r12) by 60 degrees and ring 2
  * (r8 - r20) by 120 degrees, each within half a phase step
  let dp1 = v(r4) - v(r16)
  let dp2 = v(r8) - v(r20)
  let o1 = -1
  let o2 = -1
  meas tran o1 when dp1=0 rise=1 from=$&tc0
  meas tran o2 when dp2=0 rise=1 from=$&tc0
  let ph1 = (o1 - tc0)/tper*360
  let ph2 = (o2 - tc0)/tper*360
  if o1 lt 0 or o2 lt 0 or abs(ph1 - 60) gt 7.5 or abs(ph2 - 120) gt 7.5
    echo "ERROR: the rings do not run in order (ring 1 at $&ph1, ring 2 at $&ph2 degrees)"
    quit 1
  end
  let fr = 1/tper
  if abs(fr*$v_tn - 1) gt 0.08
    echo "ERROR: the ring runs at $&fr Hz, more than 8 % from the target"
    quit 1
  end
  set v_tsr = "$&tsr"
  set v_tc0 = "$&tc0"
  set v_tm = "$&tm"
  set v_c1 = "$&c1"
  set v_c2 = "$&c2"
  set v_tper = "$&tper"
  setplot const
  let res[6*in] = 1/$v_tper
  let res[6*in + 1] = $v_tper
  * pulse centre minus samp: first guess, then as measured in the last run
  let cs = 1.4e-12
  * ---- pulse runs ----
  let k = 0
  while k lt nrun
    setplot const
    if k lt ncoarse
      let etar = (k - floor(ncoarse/2))*cstep*$v_tper
    else
      * refine: between the nearest points of opposite d (d rising), the midpoint while they are
      * more than 20 ps apart, then the straight line through them
      let best = -1
      let bw = 1
      let j = 0
      while j lt k
        let i = 0
        while i lt k
          let ej = tab_e[9*in + j]
          let ei = tab_e[9*in + i]
          let dj = tab_d[9*in + j]
          let di = tab_d[9*in + i]
          if ej lt ei and dj le 0 and di gt 0 and (ei - ej) lt bw and abs(ej) lt $v_tper/6 and abs(ei) lt $v_tper/6
            let bw = ei - ej
            let etar = ej - dj*(ei - ej)/(di - dj)
            if bw gt 20e-12
              let etar = (ej + ei)/2
            end
            let best = j
          end
          let i = i + 1
        end
        let j = j + 1
      end
      if best lt 0
        * no rising zero bracketed yet (at ss near 2.0 GHz the T/12 grid stepped over a dip of d
        * below zero about 1 ps deep, doc/notes/inj-ss-order.md): the next run goes halfway from
        * the offset of least d (within T/6) to its neighbour of lesser d; the point itself is
        * still found only between measured offsets of opposite d
        let im = -1
        let dm = 1
        let j = 0
        while j lt k
          if abs(tab_e[9*in + j]) lt $v_tper/6 and tab_d[9*in + j] lt dm
            let dm = tab_d[9*in + j]
            let im = j
          end
          let j = j + 1
        end
        if im ge 0
          let em = tab_e[9*in + im]
          let elo = -1
          let ehi = 1
          let dlo = 1
          let dhi = 1
          let j = 0
          while j lt k
            let ej = tab_e[9*in + j]
            if ej lt em and ej gt elo
              let elo = ej
              let dlo = tab_d[9*in + j]
            end
            if ej gt em and ej lt ehi
              let ehi = ej
              let dhi = tab_d[9*in + j]
            end
            let j = j + 1
          end
          if elo gt -1 and (dlo le dhi or ehi ge 1)
            let etar = (em + elo)/2
            let best = im
          end
          if ehi lt 1 and (dhi lt dlo or elo le -1)
            let etar = (em + ehi)/2
            let best = im
          end
        end
      end
      if best lt 0
        echo "ERROR: no offset where the pulse moves nothing (no rising zero of d)"
        quit 1
      end
    end
    let tdl = $v_tp0 + ($v_tc0 + etar - cs - $v_tsr)
    let tend = $v_tc0 + 5.6*$v_tper + abs(etar) + 0.05e-9
    set v_k = "$&k"
    alterparam enh = 1
    alterparam tdl = $&tdl
    reset
    tran $v_tstep $&tend
    let dph = v(r0) - v(r12)
    let gf = -1
    let gr = -1
    let ts = -1
    let d1 = -1
    let d2 = -1
    meas tran gf when v(gb)=$v_vh fall=1 from=0.4e-9
    meas tran gr when v(gb)=$v_vh rise=1 from=$&gf
    meas tran ts when v(samp)=$v_vh rise=1 from=0.4e-9
    meas tran d1 when dph=0 rise=1 from=$v_tm
    meas tran d2 when dph=0 rise=2 from=$v_tm
    if gf lt 0 or gr lt 0 or ts lt 0 or d1 lt 0 or d2 lt 0
      echo "ERROR: pulse run $v_k: a measure failed"
      quit 1
    end
    let cen = (gf + gr)/2
    let const.cs = cen - ts
    let const.tab_e[9*const.in + const.k] = cen - $v_tc0
    let const.tab_d[9*const.in + const.k] = ((d1 - $v_c1) + (d2 - $v_c2))/2
    let const.tab_s[9*const.in + const.k] = ts - $v_tc0
    let const.res[6*const.in + 2] = gr - gf
    let e_ps = (cen - $v_tc0)*1e12
    let d_ps = ((d1 - $v_c1) + (d2 - $v_c2))/2*1e12
    echo "# run $v_k: e = $&e_ps ps, d = $&d_ps ps"
    setplot const
    let k = k + 1
  end
  * ---- the sampler's decision with the pulse on and withheld (N = 12) ----
  * The logic reads the sampler on the cycles whose pulse it withholds (its background trim):
  * with the pulse on, the sampler decides inside it (samp leads the pulse centre by a few ps and
  * the StrongARM decides about 10 ps after samp), where the injection switch holds stage 1. One
  * reference edge a run, DCDL code 16, half 0; the pulse centre placed qoff_ps[j] from the
  * undisturbed rising crossing tc0, once with en high (q on) and once with en low (q off, the
  * would-be centre from samp's edge and the last pulse run's centre-to-samp cs). q is read 0.25
  * ns after samp's edge; a level between 0.2 and 0.8 vdd fails the bench.
  if in = 0
    let qoffs = vector(5)
    let qoffs[0] = -25e-12
    let qoffs[1] = -10e-12
    let qoffs[2] = 0
    let qoffs[3] = 10e-12
    let qoffs[4] = 25e-12
    let j = 0
    while j lt nq
      let m = 0
      while m lt 2
        setplot const
        let tdl = $v_tp0 + ($v_tc0 + qoffs[j] - cs - $v_tsr)
        let tend = $v_tsr + (tdl - $v_tp0) + 0.3e-9
        set v_j = "$&j"
        alterparam enh = $&m
        alterparam tdl = $&tdl
        reset
        tran $v_tstep $&tend
        let ts = -1
        let qv = -1
        meas tran ts when v(samp)=$v_vh rise=1 from=0.4e-9
        if ts lt 0
          echo "ERROR: sampler run $v_j: no samp edge"
          quit 1
        end
        let tq = ts + 0.25e-9
        meas tran qv find v(q) at=$&tq
        if qv lt 0
          echo "ERROR: sampler run $v_j: q not measured"
          quit 1
        end
        if qv gt 0.2*$v_vh*2 and qv lt 0.8*$v_vh*2
          echo "ERROR: sampler run $v_j: q at $&qv V, undecided"
          quit 1
        end
        let qb = qv gt $v_vh
        if m = 1
          let gf = -1
          let gr = -1
          meas tran gf when v(gb)=$v_vh fall=1 from=0.4e-9
          meas tran gr when v(gb)=$v_vh rise=1 from=$&gf
          if gf lt 0 or gr lt 0
            echo "ERROR: sampler run $v_j: no pulse at gb"
            quit 1
          end
          let const.tab_qe[const.j] = (gf + gr)/2 - $v_tc0
          let const.tab_qon[const.j] = qb
        else
          let const.tab_qoff[const.j] = qb
        end
        setplot const
        let m = m + 1
      end
      let j = j + 1
    end
  end
  * ---- the point where the pulse moves nothing ----
  let best = -1
  let bw = 1
  let j = 0
  while j lt nrun
    let i = 0
    while i lt nrun
      let ej = tab_e[9*in + j]
      let ei = tab_e[9*in + i]
      let dj = tab_d[9*in + j]
      let di = tab_d[9*in + i]
      if ej lt ei and dj le 0 and di gt 0 and (ei - ej) lt bw and abs(ej) lt $v_tper/8 and abs(ei) lt $v_tper/8
        let bw = ei - ej
        let e0 = ej - dj*(ei - ej)/(di - dj)
        let s0 = tab_s[9*in + j] + (tab_s[9*in + i] - tab_s[9*in + j])*(e0 - ej)/(ei - ej)
        let slope = (di - dj)/(ei - ej)
        let best = j
      end
      let i = i + 1
    end
    let j = j + 1
  end
  if best lt 0
    echo "ERROR: no offset where the pulse moves nothing"
    quit 1
  end
  let res[6*in + 3] = e0
  let res[6*in + 4] = s0
  let res[6*in + 5] = slope
  let nr[in] = nrun
  let in = in + 1
end
* ---- figures ----
setplot const
let in = 0
while in lt 2
  if in = 0
    set pf = inj12
  else
    set pf = inj8
  end
  let f_ghz = res[6*in]*1e-9
  let t_ps = res[6*in + 1]*1e12
  let w_ps = res[6*in + 2]*1e12
  let e0_ps = res[6*in + 3]*1e12
  let s0_ps = res[6*in + 4]*1e12
  let b = res[6*in + 5]
  echo "{$pf}_f_ghz = $&f_ghz"
  echo "{$pf}_t_ps = $&t_ps"
  echo "{$pf}_width_ps = $&w_ps"
  echo "{$pf}_noshift_ps = $&e0_ps"
  echo "{$pf}_noshift_samp_ps = $&s0_ps"
  echo "{$pf}_beta = $&b"
  let k = 0
  while k lt nr[in]
    let ek = tab_e[9*in + k]*1e12
    let dk = tab_d[9*in + k]*1e12
    set kk = "$&k"
    echo "{$pf}_off{$kk}_ps = $&ek"
    echo "{$pf}_shift{$kk}_ps = $&dk"
    let k = k + 1
  end
  let in = in + 1
end
let j = 0
while j lt nq
  let qe_ps = tab_qe[j]*1e12
  let qa = tab_qon[j]
  let qb = tab_qoff[j]
  set jj = "$&j"
  echo "inj12_qoff{$jj}_ps = $&qe_ps"
  echo "inj12_qon{$jj} = $&qa"
  echo "inj12_qfree{$jj} = $&qb"
  let j = j + 1
end
.endc
.end
