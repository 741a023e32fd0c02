* dcdl bench: delay from in to out at every code 0..31, in one transient run.
* The reference (a 2 GHz pulse, 20 ps edges) reaches the DCDL through a kit buffer (the IP's
* input buffer). Code k is set, through 1 kohm, 0.3 period before the (k+1)-th rising edge of in;
* the delay is timed from in to out at vdd/2 on rising edges. The output is loaded by pgen, its next
* stage (en high; pgen's outputs carry a small inverter each). Prints dcdl_range_ps (code 31 minus code 0), dcdl_step_max_ps (largest step
* between adjacent codes), dcdl_step_min_ps and monotonic (1 if every step is positive).
.option method=trap klu rshunt=1e9 gminsteps=0
.include spice/dcdl.sp
Vdd vdd 0 {vdd}
Vss vss 0 0
Vref rsrc 0 pulse(0 {vdd} 0.1n 20p 20p 230p 0.5n)
Xbuf vss vdd rsrc inb BUFx2_ASAP7_75t_R
Cin inb 0 {cwire}
Rd0 d0s d0 {1k*rscale}
Rd1 d1s d1 {1k*rscale}
Rd2 d2s d2 {1k*rscale}
Rd3 d3s d3 {1k*rscale}
Rd4 d4s d4 {1k*rscale}
Vd0 d0s 0 pwl(0 0 0.35n 0 0.37n {vdd} 0.85n {vdd} 0.87n 0 1.35n 0 1.37n {vdd} 1.85n {vdd} 1.87n 0 2.35n 0 2.37n {vdd} 2.85n {vdd} 2.87n 0 3.35n 0 3.37n {vdd} 3.85n {vdd} 3.87n 0 4.35n 0 4.37n {vdd} 4.85n {vdd} 4.87n 0 5.35n 0 5.37n {vdd} 5.85n {vdd} 5.87n 0 6.35n 0 6.37n {vdd} 6.85n {vdd} 6.87n 0 7.35n 0 7.37n {vdd} 7.85n {vdd} 7.87n 0 8.35n 0 8.37n {vdd} 8.85n {vdd} 8.87n 0 9.35n 0 9.37n {vdd} 9.85n {vdd} 9.87n 0 10.35n 0 10.37n {vdd} 10.85n {vdd} 10.87n 0 11.35n 0 11.37n {vdd} 11.85n {vdd} 11.87n 0 12.35n 0 12.37n {vdd} 12.85n {vdd} 12.87n 0 13.35n 0 13.37n {vdd} 13.85n {vdd} 13.87n 0 14.35n 0 14.37n {vdd} 14.85n {vdd} 14.87n 0 15.35n 0 15.37n {vdd})
Vd1 d1s 0 pwl(0 0 0.85n 0 0.87n {vdd} 1.85n {vdd} 1.87n 0 2.85n 0 2.87n {vdd} 3.85n {vdd} 3.87n 0 4.85n 0 4.87n {vdd} 5.85n {vdd} 5.87n 0 6.85n 0 6.87n {vdd} 7.85n {vdd} 7.87n 0 8.85n 0 8.87n {vdd} 9.85n {vdd} 9.87n 0 10.85n 0 10.87n {vdd} 11.85n {vdd} 11.87n 0 12.85n 0 12.87n {vdd} 13.85n {vdd} 13.87n 0 14.85n 0 14.87n {vdd})
Vd2 d2s 0 pwl(0 0 1.85n 0 1.87n {vdd} 3.85n {vdd} 3.87n 0 5.85n 0 5.87n {vdd} 7.85n {vdd} 7.87n 0 9.85n 0 9.87n {vdd} 11.85n {vdd} 11.87n 0 13.85n 0 13.87n {vdd})
Vd3 d3s 0 pwl(0 0 3.85n 0 3.87n {vdd} 7.85n {vdd} 7.87n 0 11.85n 0 11.87n {vdd})
Vd4 d4s 0 pwl(0 0 7.85n 0 7.87n {vdd})
Cd0 d0 0 {cwire}
Cd1 d1 0 {cwire}
Cd2 d2 0 {cwire}
Cd3 d3 0 {cwire}
Cd4 d4 0 {cwire}
Xdut inb d0 d1 d2 d3 d4 out vdd vss dcdl
Cout out 0 {cwire}
.include spice/pgen.sp
Ven en 0 {vdd}
Xld out en vss pbl sampl vdd vss pgen
Cpbl pbl 0 {cwire}
Csampl sampl 0 {cwire}
* pgen outputs carry a 4-fin gate each (injsw and sampler-like loads)
Nlp1 pbx pbl vdd vdd pmos_rvt l=20n nfin=2
Nln1 pbx pbl vss vss nmos_rvt l=20n nfin=2
Nlp2 sbx sampl vdd vdd pmos_rvt l=20n nfin=2
Nln2 sbx sampl vss vss nmos_rvt l=20n nfin=2
Cpbx pbx 0 {cwire}
Csbx sbx 0 {cwire}
.control
set num_threads=1
tran 1p 16.1n
let vh = v(vdd)[0]/2
let k = 0
let dly = vector(32)
while k lt 32
  let r = k + 1
  let dk = -1
  meas tran dk trig v(inb) val=$&vh rise=$&r targ v(out) val=$&vh rise=$&r
  if dk lt 0
    echo "ERROR: delay at code $&k not measured"
    quit 1
  end
  let dly[k] = dk
  let k = k + 1
end
let step = dly[1,31] - dly[0,30]
let mono = 1
if vecmin(step) le 0
  let mono = 0
end
let range_ps = (dly[31] - dly[0]) * 1e12
let smax_ps = vecmax(step) * 1e12
let smin_ps = vecmin(step) * 1e12
let d0_ps = dly[0] * 1e12
print dly
echo "dcdl_delay0_ps = $&d0_ps"
echo "dcdl_range_ps = $&range_ps"
echo "dcdl_step_max_ps = $&smax_ps"
echo "dcdl_step_min_ps = $&smin_ps"
echo "monotonic = $&mono"
.endc
.end
