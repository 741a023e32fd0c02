* pgen bench: pulse width, samp against the pulse centre, the half-step option, gating by en, and
* power (transistors, schematic).
* Source: a 500 MHz reference (20 ps edges) through two kit inverters (the bench's driver) and the
*   IP's own input buffer (kit INVx1, INVx2) into the DCDL (its real driver), then pgen.
* Loads: pulse_b drives the real injection switch (spice/injsw.sp) across a stage-like pair of
*   nodes (3 GHz antiphase sines, 0.55 V mean, 0.15 V amplitude, through 2 kohm: about the ring's
*   output impedance); samp drives the sampler's clock input and phsnap's clock input.
* Start: the supplies rise from 0 in the first 50 ps and the run starts from there (uic): no
*   operating point is solved (ngspice's failed on this deck at tt and ff:
*   doc/notes/injtime-op-convergence.md); every node has settled long before the first edge.
* Edges (reference rising at 0.3 + 2k ns): 1 settles; 2 is the reference case (code 16, half 0,
*   en high); 3 code 17 (one DCDL step later); 4 code 16 with half high; 5 en low.
* Prints: pgen_width_ps (pulse_b low, vdd/2 to vdd/2, edge 2), pgen_samp_centre_ps (samp's rising
*   edge minus the centre of pulse_b, signed, edge 2), pgen_delay_ps (DCDL out to the pulse
*   centre), pgen_step_ps (samp's move from code 16 to 17, against the DCDL's input: one DCDL step),
*   pgen_half_ps (samp's move with half high), pgen_half_ratio (pgen_half_ps / pgen_step_ps: 0.5
*   is half a step), pgen_pulse_half_ps (the pulse centre's move with half high: 0 expected),
*   pgen_gated (1 if pulse_b stays above 0.9 vdd with en low while samp still rises),
*   pgen_samp_rise_ps, pgen_pulse_fall_ps (10-90 %), pgen_energy_fj (pgen's own supply over
*   one reference cycle (2.2 to 3.45 ns: edge 2 up and down, before the code moves), pgen_power_uw (that energy at 250 MHz), dcdl_energy_fj and
*   dcdl_power_uw (the same for the DCDL at code 16, on its own supply).
.option method=trap klu rshunt=1e9
.include spice/dcdl.sp
.include spice/pgen.sp
.include spice/injsw.sp
.include spice/sampler.sp
.include spice/phsnap.sp
Vdd vdd 0 pwl(0 0 50p {vdd})
Vdb vdb 0 pwl(0 0 50p {vdd})
Vdp vdp 0 pwl(0 0 50p {vdd})
Vdc vdc 0 pwl(0 0 50p {vdd})
Vss vss 0 0
Vref rsrc 0 pulse(0 {vdd} 0.3n 20p 20p 980p 2n)
Xb1 vss vdb rsrc ra INVx1_ASAP7_75t_R
Xb2 vss vdb ra refp INVx2_ASAP7_75t_R
Xrb1 vss vdd refp refa INVx1_ASAP7_75t_R
Xrb2 vss vdd refa ref INVx2_ASAP7_75t_R
Cra ra 0 {cwire}
Crefp refp 0 {cwire}
Crefa refa 0 {cwire}
Cref ref 0 {cwire}
* DCDL code 16 (d4 high) throughout; d0 high for edge 3 only; half high for edge 4 only; en low
* from edge 5 (each changed while in is low, through 1 kohm)
Vd4 d4s 0 {vdd}
Rd4 d4s d4 {1k*rscale}
Vd0 d0s 0 pwl(0 0 3.5n 0 3.52n {vdd} 5.5n {vdd} 5.52n 0)
Rd0 d0s d0 {1k*rscale}
* the DCDL on its own supply vdc (same voltage) for its power figure
Xdl ref d0 vss vss vss d4 din vdc vss dcdl
Cd0 d0 0 {cwire}
Cd4 d4 0 {cwire}
Cdin din 0 {cwire}
Ven ens 0 pwl(0 {vdd} 7.5n {vdd} 7.52n 0)
Ren ens en {1k*rscale}
Cen en 0 {cwire}
Vhf hfs 0 pwl(0 0 5.5n 0 5.52n {vdd} 7.5n {vdd} 7.52n 0)
Rhf hfs hf {1k*rscale}
Chf hf 0 {cwire}
* pgen on its own supply vdp (same voltage) for its power figure
Xdut din en hf pb samp vdp vss pgen
Cpb pb 0 {cwire}
Csamp samp 0 {cwire}
* pulse_b load: the injection switch on a stage-like node pair
Vsp sp 0 sin(0.55 0.15 3g 0 0 90)
Vsn sn 0 sin(0.55 0.15 3g 0 0 270)
Rsp sp op {2k*rscale}
Rsn sn on {2k*rscale}
Cop op 0 {cwire}
Con on 0 {cwire}
Xinj op on pb vss vdd vss injsw
* samp load: the sampler's clock and phsnap's clock input (their inputs held, outputs open)
Vcm cm 0 0.55
Xsa samp cm cm sq vdd vss sampler
Csq sq 0 {cwire}
XPH 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 samp
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 vdd vss phsnap
.csparam vdd_v={vdd}
.control
set num_threads=1
tran 1p 9.3n uic
* a failed measure keeps its old value: every figure starts from a sentinel and is checked
let vh = vdd_v/2
let v90 = vdd_v*0.9
let v10 = vdd_v*0.1
set v_vh = "$&vh"
let nbad = 0
let tin = vector(5)
let trf = vector(5)
let tf = vector(5)
let tr = vector(5)
let ts = vector(5)
let k = 0
while k lt 4
  let t0 = 0.25e-9 + k*2e-9
  let a = -1
  let b = -1
  let c = -1
  let d = -1
  let e = -1
  meas tran e when v(ref)=$v_vh rise=1 from=$&t0
  meas tran a when v(din)=$v_vh rise=1 from=$&t0
  meas tran b when v(pb)=$v_vh fall=1 from=$&t0
  meas tran c when v(pb)=$v_vh rise=1 from=$&t0
  meas tran d when v(samp)=$v_vh rise=1 from=$&t0
  if a lt 0 or b lt 0 or c lt 0 or d lt 0 or e lt 0
    let nbad = nbad + 1
  end
  let tin[k] = a
  let trf[k] = e
  let tf[k] = b
  let tr[k] = c
  let ts[k] = d
  let k = k + 1
end
let ts5 = -1
let pbmin5 = -1
let sr1 = -1
let sr2 = -1
let pf1 = -1
let pf2 = -1
let eng = -1
meas tran ts5 when v(samp)=$v_vh rise=1 from=8.25e-9
meas tran pbmin5 min v(pb) from=8.25e-9 to=9.3e-9
meas tran sr1 when v(samp)=$&v10 rise=1 from=2.25e-9
meas tran sr2 when v(samp)=$&v90 rise=1 from=2.25e-9
meas tran pf1 when v(pb)=$&v90 fall=1 from=2.25e-9
meas tran pf2 when v(pb)=$&v10 fall=1 from=2.25e-9
meas tran eng integ i(vdp) from=2.2e-9 to=3.45e-9
let engd = -1
meas tran engd integ i(vdc) from=2.2e-9 to=3.45e-9
if nbad gt 0 or ts5 lt 0 or pbmin5 lt 0 or sr1 lt 0 or sr2 lt 0 or pf1 lt 0 or pf2 lt 0 or eng eq -1 or engd eq -1
  echo "ERROR: a pgen measure failed"
  quit 1
end
let width_ps = (tr[1] - tf[1])*1e12
let cen1 = (tf[1] + tr[1])/2
let cen2 = (tf[2] + tr[2])/2
let cen3 = (tf[3] + tr[3])/2
let sc_ps = (ts[1] - cen1)*1e12
let dly_ps = (cen1 - tin[1])*1e12
let st_ps = ((ts[2] - trf[2]) - (ts[1] - trf[1]))*1e12
let half_ps = ((ts[3] - trf[3]) - (ts[1] - trf[1]))*1e12
let ph_ps = ((cen3 - trf[3]) - (cen1 - trf[1]))*1e12
let ratio = half_ps/st_ps
let gated = 0
if pbmin5 gt v90
  let gated = 1
end
let srise_ps = (sr2 - sr1)*1e12
let pfall_ps = (pf2 - pf1)*1e12
let e_fj = -eng*vdd_v*1e15
let p_uw = e_fj*1e-15*250e6*1e6
echo "pgen_width_ps = $&width_ps"
echo "pgen_samp_centre_ps = $&sc_ps"
echo "pgen_delay_ps = $&dly_ps"
echo "pgen_step_ps = $&st_ps"
echo "pgen_half_ps = $&half_ps"
echo "pgen_half_ratio = $&ratio"
echo "pgen_pulse_half_ps = $&ph_ps"
echo "pgen_gated = $&gated"
echo "pgen_samp_rise_ps = $&srise_ps"
echo "pgen_pulse_fall_ps = $&pfall_ps"
echo "pgen_energy_fj = $&e_fj"
echo "pgen_power_uw = $&p_uw"
let ed_fj = -engd*vdd_v*1e15
let pd_uw = ed_fj*1e-15*250e6*1e6
echo "dcdl_energy_fj = $&ed_fj"
echo "dcdl_power_uw = $&pd_uw"
.endc
.end
