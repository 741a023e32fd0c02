* pgen bench: pulse width, pulse centre against samp, and gating by en (transistors, schematic).
* Source: a 500 MHz reference (20 ps edges) through a kit buffer (the IP's input buffer) into the
*   DCDL at code 16 (its real driver) into pgen.
* Loads: pulse_b drives the real injection switch (spice/injsw.sp) across a stage-like pair of
*   nodes (3 GHz antiphase sines, 0.55 V mean, 0.15 V amplitude, through 2 kohm: about the ring's
*   output impedance); samp drives the sampler's clock input and phsnap's clock input.
* en is high for the first two rising edges and low for the third.
* Prints: pgen_width_ps (pulse_b low, vdd/2 to vdd/2), pgen_centre_err_ps (samp's rising edge
*   minus the centre of pulse_b, signed; 2nd edge), pgen_centre_err1_ps (1st edge),
*   pgen_delay_ps (in to the pulse centre), pgen_gated (1 if pulse_b stays above 0.9 vdd with
*   en low while samp still rises), pgen_samp_rise_ps, pgen_pulse_fall_ps (10-90 %).
.option method=trap klu rshunt=1e9
.include spice/dcdl.sp
.include spice/pgen.sp
.include spice/injsw.sp
.include spice/sampler.sp
.include spice/phsnap.sp
Vdd vdd 0 {vdd}
Vss vss 0 0
Vref rsrc 0 pulse(0 {vdd} 0.3n 20p 20p 980p 2n)
Xbuf vss vdd rsrc ref BUFx2_ASAP7_75t_R
Cref ref 0 {cwire}
Vhi hi 0 {vdd}
Rc hi d4 {1k*rscale}
Xdl ref vss vss vss vss d4 din vdd vss dcdl
Cd4 d4 0 {cwire}
Cdin din 0 {cwire}
Ven ens 0 pwl(0 {vdd} 3.5n {vdd} 3.52n 0)
Ren ens en {1k*rscale}
Cen en 0 {cwire}
Xdut din en pb samp vdd vss pgen
* start values for the operating point (ngspice's solver fails on this deck without them at ff:
* doc/notes/injtime-op-convergence.md); the logic levels that in = 0 sets
.nodeset v(din)=0 v(pb)={vdd} v(samp)=0 v(ref)=0 v(xdut.c0)={vdd} v(xdut.ed)={vdd} v(xdut.m6)={vdd}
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
.control
set num_threads=1
tran 1p 5.3n
* a failed measure keeps its old value: every figure starts from a sentinel and is checked
let tin1 = -1
let tf1 = -1
let tr1 = -1
let ts1 = -1
let tin2 = -1
let tf2 = -1
let tr2 = -1
let ts2 = -1
let ts3 = -1
let pbmin3 = -1
let sr1 = -1
let sr2 = -1
let pf1 = -1
let pf2 = -1
let vh = v(vdd)[0]/2
let v90 = v(vdd)[0]*0.9
let v10 = v(vdd)[0]*0.1
meas tran tin1 when v(din)=$&vh rise=1
meas tran tf1 when v(pb)=$&vh fall=1
meas tran tr1 when v(pb)=$&vh rise=1
meas tran ts1 when v(samp)=$&vh rise=1
meas tran tin2 when v(din)=$&vh rise=2
meas tran tf2 when v(pb)=$&vh fall=2
meas tran tr2 when v(pb)=$&vh rise=2
meas tran ts2 when v(samp)=$&vh rise=2
meas tran ts3 when v(samp)=$&vh rise=3
meas tran pbmin3 min v(pb) from=4.1n to=5.3n
meas tran sr1 when v(samp)=$&v10 rise=2
meas tran sr2 when v(samp)=$&v90 rise=2
meas tran pf1 when v(pb)=$&v90 fall=2
meas tran pf2 when v(pb)=$&v10 fall=2
if tin1 lt 0 or tf1 lt 0 or tr1 lt 0 or ts1 lt 0 or tin2 lt 0 or tf2 lt 0 or tr2 lt 0 or ts2 lt 0 or ts3 lt 0 or pbmin3 lt 0 or sr1 lt 0 or sr2 lt 0 or pf1 lt 0 or pf2 lt 0
  echo "ERROR: a pgen measure failed"
  quit 1
end
let width_ps = (tr2 - tf2) * 1e12
let err_ps = (ts2 - (tf2 + tr2)/2) * 1e12
let err1_ps = (ts1 - (tf1 + tr1)/2) * 1e12
let dly_ps = ((tf2 + tr2)/2 - tin2) * 1e12
let gated = 0
if pbmin3 gt v90 and ts3 gt 4.1n
  let gated = 1
end
let srise_ps = (sr2 - sr1) * 1e12
let pfall_ps = (pf2 - pf1) * 1e12
echo "pgen_width_ps = $&width_ps"
echo "pgen_centre_err_ps = $&err_ps"
echo "pgen_centre_err1_ps = $&err1_ps"
echo "pgen_delay_ps = $&dly_ps"
echo "pgen_gated = $&gated"
echo "pgen_samp_rise_ps = $&srise_ps"
echo "pgen_pulse_fall_ps = $&pfall_ps"
.endc
.end
