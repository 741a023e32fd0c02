* div bench: /N for N = 8 to 12 with the divider fed from a phbuf (R2), at 3.0 GHz and at 3.6 GHz
* (transistors, schematic). Prints div_ratios_ok (ratios that divide right at 3.0 GHz) and
* div_ratios_ok_3g6 (the same at 3.6 GHz), the output rise delay and the power at N = 12, 3.0 GHz.
* Source: a ring output (sine from vctrl = 0.40 V to vdd through 2 kohm into 3 fF) into a phbuf,
* whose output drives the divider's in (through the pmux in the IP; here directly).
* Codes n3..n0 are tied through 1 kohm to vdd or vss. Load on out: two kit INVxp67 (2+2 fins each: the
* clock input of the PFD's flip-flop and of the pmux's select register) and 1 fF of wire; no
* flip-flop is used as the load, since an unset latch leaves the operating point undetermined.
* Start state: the .ic recipe of spice/div.sp (the full one, for uic) with s = 1 for every ratio,
* so out must first rise at the 2nd rising edge of in; each ratio is then timed over 3 output
* periods. The run starts from these initial conditions (uic): an operating point of ten latched
* dividers takes ngspice minutes to find, or fails. The phbufs start at their bias (g, a at vdd/2)
* the sources start after 0.3 ns, so that every node has settled from its initial value before
* the first edge of in.
.option method=trap
.include spice/phbuf.sp
.include spice/div.sp
Vdd vdd 0 {vdd}
Vd12 vd12 0 {vdd}
Vss vss 0 0
.param fa=3.0e9 fb=3.6e9 vcn=0.40
.csparam vdd_v={vdd} fa={fa} fb={fb}
Vsa sa 0 sin({(vdd+vcn)/2} {(vdd-vcn)/2} {fa} 0.3n)
Vsb sb 0 sin({(vdd+vcn)/2} {(vdd-vcn)/2} {fb} 0.3n)
Rta ta sa 1
Rtb tb sb 1
Rhi hi vdd 1k
Rlo lo vss 1k
* ratio 8 at fa
Rs1 sa r1 2k
Cr1 r1 0 3f
Xb1 r1 i1 vdd vss phbuf
Ci1 i1 0 {cwire}
Xd1 i1 lo lo lo hi o1 vdd vss div
Xp1 vss vdd o1 pq1 INVxp67_ASAP7_75t_R
Xm1 vss vdd o1 mq1 INVxp67_ASAP7_75t_R
Co1 o1 0 1f
.ic v(xd1.c0)={1*vdd} v(xd1.c0b)={0*vdd} v(xd1.m0)={1*vdd} v(xd1.m0b)={0*vdd} v(xd1.c1)={0*vdd} v(xd1.c1b)={1*vdd} v(xd1.m1)={0*vdd} v(xd1.m1b)={1*vdd} v(xd1.c2)={0*vdd} v(xd1.c2b)={1*vdd} v(xd1.m2)={0*vdd} v(xd1.m2b)={1*vdd} v(xd1.c3)={0*vdd} v(xd1.c3b)={1*vdd} v(xd1.m3)={0*vdd} v(xd1.m3b)={1*vdd} v(o1)={0*vdd} v(xd1.outb)={1*vdd} v(xd1.mo)={0*vdd} v(xd1.mob)={1*vdd} v(xd1.ck)=0 v(xd1.ckb)={vdd} v(i1)=0 v(xb1.g)={vdd/2-0.03} v(xb1.a)={vdd/2+0.1} v(xb1.b)=0 v(xb1.c)={vdd} v(r1)={(vdd+vcn)/2}
* ratio 9 at fa
Rs2 sa r2 2k
Cr2 r2 0 3f
Xb2 r2 i2 vdd vss phbuf
Ci2 i2 0 {cwire}
Xd2 i2 hi lo lo hi o2 vdd vss div
Xp2 vss vdd o2 pq2 INVxp67_ASAP7_75t_R
Xm2 vss vdd o2 mq2 INVxp67_ASAP7_75t_R
Co2 o2 0 1f
.ic v(xd2.c0)={1*vdd} v(xd2.c0b)={0*vdd} v(xd2.m0)={1*vdd} v(xd2.m0b)={0*vdd} v(xd2.c1)={0*vdd} v(xd2.c1b)={1*vdd} v(xd2.m1)={0*vdd} v(xd2.m1b)={1*vdd} v(xd2.c2)={0*vdd} v(xd2.c2b)={1*vdd} v(xd2.m2)={0*vdd} v(xd2.m2b)={1*vdd} v(xd2.c3)={0*vdd} v(xd2.c3b)={1*vdd} v(xd2.m3)={0*vdd} v(xd2.m3b)={1*vdd} v(o2)={0*vdd} v(xd2.outb)={1*vdd} v(xd2.mo)={0*vdd} v(xd2.mob)={1*vdd} v(xd2.ck)=0 v(xd2.ckb)={vdd} v(i2)=0 v(xb2.g)={vdd/2-0.03} v(xb2.a)={vdd/2+0.1} v(xb2.b)=0 v(xb2.c)={vdd} v(r2)={(vdd+vcn)/2}
* ratio 10 at fa
Rs3 sa r3 2k
Cr3 r3 0 3f
Xb3 r3 i3 vdd vss phbuf
Ci3 i3 0 {cwire}
Xd3 i3 lo hi lo hi o3 vdd vss div
Xp3 vss vdd o3 pq3 INVxp67_ASAP7_75t_R
Xm3 vss vdd o3 mq3 INVxp67_ASAP7_75t_R
Co3 o3 0 1f
.ic v(xd3.c0)={1*vdd} v(xd3.c0b)={0*vdd} v(xd3.m0)={1*vdd} v(xd3.m0b)={0*vdd} v(xd3.c1)={0*vdd} v(xd3.c1b)={1*vdd} v(xd3.m1)={0*vdd} v(xd3.m1b)={1*vdd} v(xd3.c2)={0*vdd} v(xd3.c2b)={1*vdd} v(xd3.m2)={0*vdd} v(xd3.m2b)={1*vdd} v(xd3.c3)={0*vdd} v(xd3.c3b)={1*vdd} v(xd3.m3)={0*vdd} v(xd3.m3b)={1*vdd} v(o3)={0*vdd} v(xd3.outb)={1*vdd} v(xd3.mo)={0*vdd} v(xd3.mob)={1*vdd} v(xd3.ck)=0 v(xd3.ckb)={vdd} v(i3)=0 v(xb3.g)={vdd/2-0.03} v(xb3.a)={vdd/2+0.1} v(xb3.b)=0 v(xb3.c)={vdd} v(r3)={(vdd+vcn)/2}
* ratio 11 at fa
Rs4 sa r4 2k
Cr4 r4 0 3f
Xb4 r4 i4 vdd vss phbuf
Ci4 i4 0 {cwire}
Xd4 i4 hi hi lo hi o4 vdd vss div
Xp4 vss vdd o4 pq4 INVxp67_ASAP7_75t_R
Xm4 vss vdd o4 mq4 INVxp67_ASAP7_75t_R
Co4 o4 0 1f
.ic v(xd4.c0)={1*vdd} v(xd4.c0b)={0*vdd} v(xd4.m0)={1*vdd} v(xd4.m0b)={0*vdd} v(xd4.c1)={0*vdd} v(xd4.c1b)={1*vdd} v(xd4.m1)={0*vdd} v(xd4.m1b)={1*vdd} v(xd4.c2)={0*vdd} v(xd4.c2b)={1*vdd} v(xd4.m2)={0*vdd} v(xd4.m2b)={1*vdd} v(xd4.c3)={0*vdd} v(xd4.c3b)={1*vdd} v(xd4.m3)={0*vdd} v(xd4.m3b)={1*vdd} v(o4)={0*vdd} v(xd4.outb)={1*vdd} v(xd4.mo)={0*vdd} v(xd4.mob)={1*vdd} v(xd4.ck)=0 v(xd4.ckb)={vdd} v(i4)=0 v(xb4.g)={vdd/2-0.03} v(xb4.a)={vdd/2+0.1} v(xb4.b)=0 v(xb4.c)={vdd} v(r4)={(vdd+vcn)/2}
* ratio 12 at fa
Rs5 sa r5 2k
Cr5 r5 0 3f
Xb5 r5 i5 vdd vss phbuf
Ci5 i5 0 {cwire}
Xd5 i5 lo lo hi hi o5 vd12 vss div
Xp5 vss vdd o5 pq5 INVxp67_ASAP7_75t_R
Xm5 vss vdd o5 mq5 INVxp67_ASAP7_75t_R
Co5 o5 0 1f
.ic v(xd5.c0)={1*vdd} v(xd5.c0b)={0*vdd} v(xd5.m0)={1*vdd} v(xd5.m0b)={0*vdd} v(xd5.c1)={0*vdd} v(xd5.c1b)={1*vdd} v(xd5.m1)={0*vdd} v(xd5.m1b)={1*vdd} v(xd5.c2)={0*vdd} v(xd5.c2b)={1*vdd} v(xd5.m2)={0*vdd} v(xd5.m2b)={1*vdd} v(xd5.c3)={0*vdd} v(xd5.c3b)={1*vdd} v(xd5.m3)={0*vdd} v(xd5.m3b)={1*vdd} v(o5)={0*vdd} v(xd5.outb)={1*vdd} v(xd5.mo)={0*vdd} v(xd5.mob)={1*vdd} v(xd5.ck)=0 v(xd5.ckb)={vdd} v(i5)=0 v(xb5.g)={vdd/2-0.03} v(xb5.a)={vdd/2+0.1} v(xb5.b)=0 v(xb5.c)={vdd} v(r5)={(vdd+vcn)/2}
* ratio 8 at fb
Rs6 sb r6 2k
Cr6 r6 0 3f
Xb6 r6 i6 vdd vss phbuf
Ci6 i6 0 {cwire}
Xd6 i6 lo lo lo hi o6 vdd vss div
Xp6 vss vdd o6 pq6 INVxp67_ASAP7_75t_R
Xm6 vss vdd o6 mq6 INVxp67_ASAP7_75t_R
Co6 o6 0 1f
.ic v(xd6.c0)={1*vdd} v(xd6.c0b)={0*vdd} v(xd6.m0)={1*vdd} v(xd6.m0b)={0*vdd} v(xd6.c1)={0*vdd} v(xd6.c1b)={1*vdd} v(xd6.m1)={0*vdd} v(xd6.m1b)={1*vdd} v(xd6.c2)={0*vdd} v(xd6.c2b)={1*vdd} v(xd6.m2)={0*vdd} v(xd6.m2b)={1*vdd} v(xd6.c3)={0*vdd} v(xd6.c3b)={1*vdd} v(xd6.m3)={0*vdd} v(xd6.m3b)={1*vdd} v(o6)={0*vdd} v(xd6.outb)={1*vdd} v(xd6.mo)={0*vdd} v(xd6.mob)={1*vdd} v(xd6.ck)=0 v(xd6.ckb)={vdd} v(i6)=0 v(xb6.g)={vdd/2-0.03} v(xb6.a)={vdd/2+0.1} v(xb6.b)=0 v(xb6.c)={vdd} v(r6)={(vdd+vcn)/2}
* ratio 9 at fb
Rs7 sb r7 2k
Cr7 r7 0 3f
Xb7 r7 i7 vdd vss phbuf
Ci7 i7 0 {cwire}
Xd7 i7 hi lo lo hi o7 vdd vss div
Xp7 vss vdd o7 pq7 INVxp67_ASAP7_75t_R
Xm7 vss vdd o7 mq7 INVxp67_ASAP7_75t_R
Co7 o7 0 1f
.ic v(xd7.c0)={1*vdd} v(xd7.c0b)={0*vdd} v(xd7.m0)={1*vdd} v(xd7.m0b)={0*vdd} v(xd7.c1)={0*vdd} v(xd7.c1b)={1*vdd} v(xd7.m1)={0*vdd} v(xd7.m1b)={1*vdd} v(xd7.c2)={0*vdd} v(xd7.c2b)={1*vdd} v(xd7.m2)={0*vdd} v(xd7.m2b)={1*vdd} v(xd7.c3)={0*vdd} v(xd7.c3b)={1*vdd} v(xd7.m3)={0*vdd} v(xd7.m3b)={1*vdd} v(o7)={0*vdd} v(xd7.outb)={1*vdd} v(xd7.mo)={0*vdd} v(xd7.mob)={1*vdd} v(xd7.ck)=0 v(xd7.ckb)={vdd} v(i7)=0 v(xb7.g)={vdd/2-0.03} v(xb7.a)={vdd/2+0.1} v(xb7.b)=0 v(xb7.c)={vdd} v(r7)={(vdd+vcn)/2}
* ratio 10 at fb
Rs8 sb r8 2k
Cr8 r8 0 3f
Xb8 r8 i8 vdd vss phbuf
Ci8 i8 0 {cwire}
Xd8 i8 lo hi lo hi o8 vdd vss div
Xp8 vss vdd o8 pq8 INVxp67_ASAP7_75t_R
Xm8 vss vdd o8 mq8 INVxp67_ASAP7_75t_R
Co8 o8 0 1f
.ic v(xd8.c0)={1*vdd} v(xd8.c0b)={0*vdd} v(xd8.m0)={1*vdd} v(xd8.m0b)={0*vdd} v(xd8.c1)={0*vdd} v(xd8.c1b)={1*vdd} v(xd8.m1)={0*vdd} v(xd8.m1b)={1*vdd} v(xd8.c2)={0*vdd} v(xd8.c2b)={1*vdd} v(xd8.m2)={0*vdd} v(xd8.m2b)={1*vdd} v(xd8.c3)={0*vdd} v(xd8.c3b)={1*vdd} v(xd8.m3)={0*vdd} v(xd8.m3b)={1*vdd} v(o8)={0*vdd} v(xd8.outb)={1*vdd} v(xd8.mo)={0*vdd} v(xd8.mob)={1*vdd} v(xd8.ck)=0 v(xd8.ckb)={vdd} v(i8)=0 v(xb8.g)={vdd/2-0.03} v(xb8.a)={vdd/2+0.1} v(xb8.b)=0 v(xb8.c)={vdd} v(r8)={(vdd+vcn)/2}
* ratio 11 at fb
Rs9 sb r9 2k
Cr9 r9 0 3f
Xb9 r9 i9 vdd vss phbuf
Ci9 i9 0 {cwire}
Xd9 i9 hi hi lo hi o9 vdd vss div
Xp9 vss vdd o9 pq9 INVxp67_ASAP7_75t_R
Xm9 vss vdd o9 mq9 INVxp67_ASAP7_75t_R
Co9 o9 0 1f
.ic v(xd9.c0)={1*vdd} v(xd9.c0b)={0*vdd} v(xd9.m0)={1*vdd} v(xd9.m0b)={0*vdd} v(xd9.c1)={0*vdd} v(xd9.c1b)={1*vdd} v(xd9.m1)={0*vdd} v(xd9.m1b)={1*vdd} v(xd9.c2)={0*vdd} v(xd9.c2b)={1*vdd} v(xd9.m2)={0*vdd} v(xd9.m2b)={1*vdd} v(xd9.c3)={0*vdd} v(xd9.c3b)={1*vdd} v(xd9.m3)={0*vdd} v(xd9.m3b)={1*vdd} v(o9)={0*vdd} v(xd9.outb)={1*vdd} v(xd9.mo)={0*vdd} v(xd9.mob)={1*vdd} v(xd9.ck)=0 v(xd9.ckb)={vdd} v(i9)=0 v(xb9.g)={vdd/2-0.03} v(xb9.a)={vdd/2+0.1} v(xb9.b)=0 v(xb9.c)={vdd} v(r9)={(vdd+vcn)/2}
* ratio 12 at fb
Rs10 sb r10 2k
Cr10 r10 0 3f
Xb10 r10 i10 vdd vss phbuf
Ci10 i10 0 {cwire}
Xd10 i10 lo lo hi hi o10 vdd vss div
Xp10 vss vdd o10 pq10 INVxp67_ASAP7_75t_R
Xm10 vss vdd o10 mq10 INVxp67_ASAP7_75t_R
Co10 o10 0 1f
.ic v(xd10.c0)={1*vdd} v(xd10.c0b)={0*vdd} v(xd10.m0)={1*vdd} v(xd10.m0b)={0*vdd} v(xd10.c1)={0*vdd} v(xd10.c1b)={1*vdd} v(xd10.m1)={0*vdd} v(xd10.m1b)={1*vdd} v(xd10.c2)={0*vdd} v(xd10.c2b)={1*vdd} v(xd10.m2)={0*vdd} v(xd10.m2b)={1*vdd} v(xd10.c3)={0*vdd} v(xd10.c3b)={1*vdd} v(xd10.m3)={0*vdd} v(xd10.m3b)={1*vdd} v(o10)={0*vdd} v(xd10.outb)={1*vdd} v(xd10.mo)={0*vdd} v(xd10.mob)={1*vdd} v(xd10.ck)=0 v(xd10.ckb)={vdd} v(i10)=0 v(xb10.g)={vdd/2-0.03} v(xb10.a)={vdd/2+0.1} v(xb10.b)=0 v(xb10.c)={vdd} v(r10)={(vdd+vcn)/2}
.control
set num_threads=1
tran 2p 13.5n uic
let vh = vdd_v/2
let okA = 0
let okB = 0
let k = 1
while k <= 10
  if k <= 5
    let nn = k + 7
    let tin = 1/fa
  else
    let nn = k + 2
    let tin = 1/fb
  end
* sentinels: a failed meas keeps the old value
  let ti2 = -1
  let to1 = -1
  let to2 = -1
  let to3 = -1
  let to4 = -1
  meas tran ti2 when v(i$&k)=$&vh rise=2
  meas tran to1 when v(o$&k)=$&vh rise=1
  meas tran to2 when v(o$&k)=$&vh rise=2
  meas tran to3 when v(o$&k)=$&vh rise=3
  meas tran to4 when v(o$&k)=$&vh rise=4
  if ti2 < 0 | to1 < 0 | to2 < 0 | to3 < 0 | to4 < 0
    echo "ERROR: divider $&k (N = $&nn): an edge of in or out not measured"
    quit 1
  end
  let good = 1
  let dfirst = to1 - ti2
  if dfirst < 0 | dfirst > tin/2
    echo "divider $&k (N = $&nn): first rise of out not at the 2nd edge of in (preset recipe)"
    let good = 0
  end
  let r1 = (to2 - to1)/tin
  let r2 = (to3 - to2)/tin
  let r3 = (to4 - to3)/tin
  if abs(r1 - nn) > 0.05 | abs(r2 - nn) > 0.05 | abs(r3 - nn) > 0.05
    let good = 0
  end
  let dps = dfirst*1e12
  let fg = 1e-9/tin
  echo "divider $&k: f_in = $&fg GHz, N = $&nn, periods/T_in = $&r1 $&r2 $&r3, in-to-out $&dps ps"
  if k <= 5
    let okA = okA + good
  else
    let okB = okB + good
  end
  if k = 5
    let dly12 = dfirst
    let t12a = to1
    let t12b = to4
  end
  let k = k + 1
end
* power of the N = 12 divider at 3.0 GHz over 3 output periods
let ip = 1
meas tran ip avg i(Vd12) from=$&t12a to=$&t12b
if ip > 0
  echo "ERROR: divider supply current not measured"
  quit 1
end
let pw = -ip*vdd_v*1e6
let dl = dly12*1e12
echo "div_ratios_ok = $&okA"
echo "div_ratios_ok_3g6 = $&okB"
echo "delay_ps = $&dl"
echo "power_uw = $&pw"
.endc
.end
