* fcnt bench: the gated /4 prescaler fed from a phbuf at 3.0 GHz and at 3.6 GHz (transistors,
* schematic). Prints ratio (input frequency over q's, at 3.0 GHz), ratio_3g6 (at 3.6 GHz),
* runts (q pulses shorter than 1.9 input periods, both runs) and edges_gated (q edges while en
* is low, both runs).
* Source: a ring output (sine from vctrl = 0.40 V to vdd through 2 kohm into 3 fF) into a phbuf
* whose output drives in. en, from a PWL through 1 kohm (the logic's flip-flop), is high from
* 0.5 to 6.05 ns, low to 8.03 ns, high again to the end: its edges fall anywhere in the
* input's cycle, so the gate must neither cut nor add a pulse. Load on q: a kit INVxp67 (the
* logic's counter clock pin) and 1 fF of wire.
* Start: every latch set by .ic (any counter state is legal), run from initial conditions.
.option method=trap
.include spice/phbuf.sp
.include spice/fcnt.sp
Vdd vdd 0 {vdd}
Vdq vdq 0 {vdd}
Vss vss 0 0
.param fa=3.0e9 fb=3.6e9 vcn=0.40
.csparam vdd_v={vdd} fa={fa} fb={fb}
Vsa sa 0 sin({(vdd+vcn)/2} {(vdd-vcn)/2} {fa})
Vsb sb 0 sin({(vdd+vcn)/2} {(vdd-vcn)/2} {fb})
Ven ens 0 pwl(0 0 0.5n 0 0.52n {vdd} 6.05n {vdd} 6.07n 0 8.03n 0 8.05n {vdd})
Ren ens en 1k
Cen en 0 {cwire}
Rsa sa ra 2k
Cra ra 0 3f
Xba ra ia vdd vss phbuf
Cia ia 0 {cwire}
Xfa ia en qa vdq vss fcnt
Xla vss vdd qa la INVxp67_ASAP7_75t_R
Cqa qa 0 1f
Rsb sb rb 2k
Crb rb 0 3f
Xbb rb ib vdd vss phbuf
Cib ib 0 {cwire}
Xfb ib en qb vdd vss fcnt
Xlb vss vdd qb lb INVxp67_ASAP7_75t_R
Cqb qb 0 1f
.ic v(ra)={(vdd+vcn)/2} v(xba.g)={vdd/2} v(xba.a)={vdd/2} v(xba.b)=0 v(xba.c)={vdd} v(ia)=0
.ic v(rb)={(vdd+vcn)/2} v(xbb.g)={vdd/2} v(xbb.a)={vdd/2} v(xbb.b)=0 v(xbb.c)={vdd} v(ib)=0
.ic v(xfa.inb)={vdd} v(xfa.ind)=0 v(xfa.l)=0 v(xfa.lb)={vdd} v(xfa.gckb)={vdd} v(xfa.gck)=0
.ic v(qa)=0 v(xfa.qn)={vdd} v(xfa.m1)=0 v(xfa.m1b)={vdd} v(xfa.r)=0 v(xfa.rn)={vdd} v(xfa.m2)=0 v(xfa.m2b)={vdd}
.ic v(xfb.inb)={vdd} v(xfb.ind)=0 v(xfb.l)=0 v(xfb.lb)={vdd} v(xfb.gckb)={vdd} v(xfb.gck)=0
.ic v(qb)=0 v(xfb.qn)={vdd} v(xfb.m1)=0 v(xfb.m1b)={vdd} v(xfb.r)=0 v(xfb.rn)={vdd} v(xfb.m2)=0 v(xfb.m2b)={vdd}
.control
set num_threads=1
tran 1p 14n uic
let vh = vdd_v/2
let runts = 0
let gated = 0
let rat = vector(2)
let k = 0
while k < 2
  if k = 0
    let tin = 1/fa
    let nm = 1
  else
    let tin = 1/fb
    let nm = 2
  end
* ratio: q's period over in's, averaged over 3 q periods inside the first enabled window
  let ta = -1
  let tb = -1
  if k = 0
    meas tran ta when v(qa)=$&vh rise=1 td=0.6n
    meas tran tb when v(qa)=$&vh rise=4 td=0.6n
  else
    meas tran ta when v(qb)=$&vh rise=1 td=0.6n
    meas tran tb when v(qb)=$&vh rise=4 td=0.6n
  end
  if ta < 0 | tb < 0
    echo "ERROR: run $&nm: q does not toggle"
    quit 1
  end
  if tb > 6.05n
    echo "ERROR: run $&nm: q too slow to time 3 periods before en falls"
    quit 1
  end
  let rat[k] = (tb - ta)/3/tin
* every q edge from 0.5 ns to the last one: pulse widths, and edges while en is low
  let tlast = -1
  if k = 0
    meas tran tlast when v(qa)=$&vh cross=LAST
  else
    meas tran tlast when v(qb)=$&vh cross=LAST
  end
  if tlast < 0
    echo "ERROR: run $&nm: no edge of q"
    quit 1
  end
  let tprev = 0.5n
  let nedge = 1
  let more = 1
  while more = 1
    let te = -1
    if k = 0
      meas tran te when v(qa)=$&vh cross=$&nedge td=0.5n
    else
      meas tran te when v(qb)=$&vh cross=$&nedge td=0.5n
    end
    if te < 0
      echo "ERROR: run $&nm: edge $&nedge of q not found before the last one"
      quit 1
    end
    if nedge > 1
      if te - tprev < 1.9*tin
        echo "run $&nm: q pulse of $&te - $&tprev s is a runt"
        let runts = runts + 1
      end
    end
    let tlo = 6.07n + 2*tin
    if te > tlo & te < 8.03n
      echo "run $&nm: q edge at $&te s while en is low"
      let gated = gated + 1
    end
    let tprev = te
    let nedge = nedge + 1
    if te >= tlast | nedge > 200
      let more = 0
    end
  end
  if nedge < 10
    echo "ERROR: run $&nm: only $&nedge q edges"
    quit 1
  end
  let k = k + 1
end
* supply power of the 3.0 GHz prescaler, running and idle
let ipa = 1
let ipb = 1
meas tran ipa avg i(Vdq) from=2n to=6n
meas tran ipb avg i(Vdq) from=6.6n to=8n
if ipa > 0 | ipb > 0
  echo "ERROR: prescaler supply current not measured"
  quit 1
end
let pwa = -ipa*vdd_v*1e6
let pwb = -ipb*vdd_v*1e6
let r0 = rat[0]
let r1 = rat[1]
echo "ratio = $&r0"
echo "ratio_3g6 = $&r1"
echo "runts = $&runts"
echo "edges_gated = $&gated"
echo "power_uw = $&pwa"
echo "power_idle_uw = $&pwb"
.endc
.end
