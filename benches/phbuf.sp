* phbuf bench: a ring output at 2.0, 3.0 and 3.6 GHz, vctrl 0.20 to 0.46 V, into phbuf with its
* real loads; prints duty, delay, swing and power (transistors, schematic).
* Source: a sine from vctrl to vdd (a 4-stage differential ring's output is close to a sine)
* through 2 kohm x rscale (the symmetric load's output resistance) into 3 fF x cscale (ring node), so the input
* has a real source impedance and slope.
* Loads on each phbuf: one kit BUFx4 on its own supply vddf with 10 fF after it (fabric driver),
* one pmux input (the tristate input pair of spice/pmux.sp: 2+2 fins), one phsnap input (kit
* INVxp67 plus 2 fF of gate and wire).
* Cases: 1 = 3.0 GHz, vctrl 0.33 V (near the 3.0 GHz operating point at tt; own supply, gives the power figure)
*        2 = 2.0 GHz, vctrl 0.20 V   3 = 2.0 GHz, vctrl 0.46 V (the ends of the osc bench's window:
*        4 = 3.6 GHz, vctrl 0.20 V   5 = 3.6 GHz, vctrl 0.46 V  swing 0.2 to 0.5 V)
.option method=trap
.include spice/phbuf.sp
Vdd vdd 0 {vdd}
Vdn vdn 0 {vdd}
Vddf vddf 0 {vdd}
Vss vss 0 0
.param f1=3.0e9 vc1=0.33 f2=2.0e9 vc2=0.20 f3=2.0e9 vc3=0.46 f4=3.6e9 vc4=0.20 f5=3.6e9 vc5=0.46
.csparam vdd_v={vdd} f1={f1} f2={f2} f3={f3} f4={f4} f5={f5} vc1={vc1} vc2={vc2} vc3={vc3} vc4={vc4} vc5={vc5}
Vs1 s1 0 sin({(vdd+vc1)/2} {(vdd-vc1)/2} {f1})
Vs2 s2 0 sin({(vdd+vc2)/2} {(vdd-vc2)/2} {f2})
Vs3 s3 0 sin({(vdd+vc3)/2} {(vdd-vc3)/2} {f3})
Vs4 s4 0 sin({(vdd+vc4)/2} {(vdd-vc4)/2} {f4})
Vs5 s5 0 sin({(vdd+vc5)/2} {(vdd-vc5)/2} {f5})
.subckt ringnode s r
Rs s r {2k*rscale}
Cr r 0 {3f*cscale}
.ends ringnode
.subckt loads o vdd vddf vss
Xfab vss vddf o fy BUFx4_ASAP7_75t_R
Cfy fy 0 {10f*cscale}
Nmp x o vdd vdd pmos_rvt l=20n nfin=2
Nmn x o vss vss nmos_rvt l=20n nfin=2
Cx x 0 {cwire}
Xsn vss vdd o sy INVxp67_ASAP7_75t_R
Csn o 0 {2f*cscale}
Csy sy 0 {cwire}
Cwo o 0 {cwire}
.ends loads
Xr1 s1 r1 ringnode
Xr2 s2 r2 ringnode
Xr3 s3 r3 ringnode
Xr4 s4 r4 ringnode
Xr5 s5 r5 ringnode
Xb1 r1 o1 vdn vss phbuf
Xb2 r2 o2 vdd vss phbuf
Xb3 r3 o3 vdd vss phbuf
Xb4 r4 o4 vdd vss phbuf
Xb5 r5 o5 vdd vss phbuf
Xl1 o1 vdn vddf vss loads
Xl2 o2 vdd vddf vss loads
Xl3 o3 vdd vddf vss loads
Xl4 o4 vdd vddf vss loads
Xl5 o5 vdd vddf vss loads
.control
set num_threads=1
tran 0.5p 8n
let vh = vdd_v/2
let tw = 4n
let fr = vector(5)
let vc = vector(5)
let fr[0] = f1
let fr[1] = f2
let fr[2] = f3
let fr[3] = f4
let fr[4] = f5
let vc[0] = vc1
let vc[1] = vc2
let vc[2] = vc3
let vc[3] = vc4
let vc[4] = vc5
let duty = vector(5)
let dly = vector(5)
let okc = 0
let k = 1
while k <= 5
  let vmid = (vdd_v + vc[k-1])/2
* sentinels: a failed meas keeps the old value, so each is reset before it is measured
  let tr1 = -1
  let tf1 = -1
  let tr2 = -1
  let ti = -1
  let vmax = 99
  let vmin = 99
  meas tran tr1 when v(o$&k)=$&vh rise=1 td=$&tw
  if tr1 < 0
    echo "ERROR: case $&k: no rising edge of out after $&tw s"
    quit 1
  end
  meas tran tf1 when v(o$&k)=$&vh fall=1 td=$&tr1
  if tf1 < 0
    echo "ERROR: case $&k: no falling edge of out"
    quit 1
  end
  meas tran tr2 when v(o$&k)=$&vh rise=1 td=$&tf1
  meas tran ti when v(r$&k)=$&vmid rise=1 td=$&tw
  meas tran vmax max v(o$&k) from=$&tw to=8n
  meas tran vmin min v(o$&k) from=$&tw to=8n
  if tr2 < 0 | ti < 0 | vmax > 9 | vmin > 9
    echo "ERROR: case $&k: an edge or level not measured"
    quit 1
  end
  let tp = 1/fr[k-1]
  let per = tr2 - tr1
  let duty[k-1] = 100*(tf1 - tr1)/per
  let d = tr1 - ti
  while d < 0
    let d = d + tp
  end
  while d >= tp
    let d = d - tp
  end
  let dly[k-1] = d
  let good = 1
  if abs(per/tp - 1) > 0.01
    echo "case $&k: output period $&per s differs from the input's $&tp s"
    let good = 0
  end
  if vmax < 0.95*vdd_v | vmin > 0.05*vdd_v
    echo "case $&k: output not full swing"
    let good = 0
  end
  if duty[k-1] < 45 | duty[k-1] > 55
    echo "case $&k: duty outside 45 to 55 %"
    let good = 0
  end
  let okc = okc + good
  let fg = fr[k-1]/1e9
  let vcp = vc[k-1]
  let dk = duty[k-1]
  let dps = d*1e12
  echo "case $&k: f = $&fg GHz, vctrl = $&vcp V, duty = $&dk %, delay = $&dps ps, out $&vmin to $&vmax V"
  let k = k + 1
end
* power of the nominal buffer (case 1) over 9 whole periods; its BUFx4 runs on vddf, not counted
let t9 = 4n + 9/f1
let idn = 1
meas tran idn avg i(Vdn) from=4n to=$&t9
if idn > 0
  echo "ERROR: supply current of case 1 not measured"
  quit 1
end
let pw = -idn*vdd_v*1e6
let d1 = duty[0]
let dl1 = dly[0]*1e12
let dmin = vecmin(duty)
let dmax = vecmax(duty)
echo "duty_pct = $&d1"
echo "duty_min_pct = $&dmin"
echo "duty_max_pct = $&dmax"
echo "delay_ps = $&dl1"
echo "power_uw = $&pw"
echo "cases_ok = $&okc"
.endc
.end
