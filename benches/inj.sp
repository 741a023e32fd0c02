* inj bench: injection strength beta of the main ring's stage-1 switch (transistors, schematic).
* beta = the fraction of a phase error that one injection pulse removes, measured on the whole
* coupled oscillator (the three rings share the correction through the coupling), near 3.0 GHz.
* Circuit: spice/tro.sp biased by repbias, every phase loaded by a phbuf driving 2 fF; vctrl from
*   a source through 2 kohm into 2 pF; the rings start in order from tro.sp's .ic recipe.
*   Operating point near 3.0 GHz at each corner, chosen by the corner's supply (vdd):
*   tt code 3 at 0.34 V, ss code 1 at 0.30 V, ff code 11 at 0.33 V (doc/osc-design.md).
* Pulse: pulse_b reaches gb through a real edge: a PWL pulse (10 ps edges) into three kit
*   inverters (INVx1, INVx1, INVx2), so gb is an active-low pulse with the kit's own edges; its
*   width at gb (vdd/2 to vdd/2, printed as wgb_ps) is about a quarter of the measured period.
* Method: run 1 has no pulse and gives the period T and the crossing tc of ph0 - ph12 (stage 1
*   of the main ring, rising) that the pulse aims at. Runs 2 and 3 place the pulse's centre at gb
*   at tc + 0.06 T and tc - 0.06 T (aimed; the centre reached at gb is measured and used). The phase
*   shift d is the change of a crossing 14 periods after the pulse against run 1; then
*   beta = d / (centre - tc), and the printed beta is (d2 - d3) / (e2 - e3) over both signs.
* Prints: f_ghz, t_ps (period), wgb_ps (pulse width at gb), beta, beta_late and beta_early (each
*   side alone), err_late_ps and err_early_ps (pulse centre minus crossing), beta_4 (the same
*   from the crossing 4 periods after the pulse), lock_offset_ps (the pulse centre, against the
*   crossing, at which the fitted line gives no phase shift).
.option method=trap
.include spice/tro.sp
.param tp=1 wp=80p
.param vci={vdd < 0.68 ? 0.30 : (vdd > 0.72 ? 0.33 : 0.34)}
.param cb1={vdd < 0.68 ? 0 : 1} cb3={vdd > 0.72 ? 1 : 0}
.csparam vdd_v={vdd}
Vdd vdd 0 {vdd}
Vdb vdb 0 {vdd}
Vvc vcs 0 {vci}
Rvc vcs vctrl 2k
Cf vctrl 0 2p
Vb0 b0 0 {vdd}
Vb1 b1 0 {cb1*vdd}
Vb2 b2 0 0
Vb3 b3 0 {cb3*vdd}
Xrep vctrl vbn vdd 0 repbias
Xtro p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 p16 p17 p18 p19 p20 p21 p22 p23
+ vctrl vbn b0 b1 b2 b3 gb 0 0 vdd 0 tro
* pulse_b through kit inverters (real edges)
Vp pin 0 pwl(0 0 {tp} 0 {tp+10p} {vdd} {tp+10p+wp} {vdd} {tp+20p+wp} 0)
Xd1 0 vdd pin pa INVx1_ASAP7_75t_R
Xd2 0 vdd pa pbb INVx1_ASAP7_75t_R
Xd3 0 vdd pbb gb INVx2_ASAP7_75t_R
Cpa pa 0 {cwire}
Cpb pbb 0 {cwire}
Cgb gb 0 {cwire}
Cwv vctrl 0 {cwire}
Cwb vbn 0 {cwire}
* next stage of each phase: a phbuf driving 2 fF
Xq0 p0 q0 vdb 0 phbuf
Xq1 p1 q1 vdb 0 phbuf
Xq2 p2 q2 vdb 0 phbuf
Xq3 p3 q3 vdb 0 phbuf
Xq4 p4 q4 vdb 0 phbuf
Xq5 p5 q5 vdb 0 phbuf
Xq6 p6 q6 vdb 0 phbuf
Xq7 p7 q7 vdb 0 phbuf
Xq8 p8 q8 vdb 0 phbuf
Xq9 p9 q9 vdb 0 phbuf
Xq10 p10 q10 vdb 0 phbuf
Xq11 p11 q11 vdb 0 phbuf
Xq12 p12 q12 vdb 0 phbuf
Xq13 p13 q13 vdb 0 phbuf
Xq14 p14 q14 vdb 0 phbuf
Xq15 p15 q15 vdb 0 phbuf
Xq16 p16 q16 vdb 0 phbuf
Xq17 p17 q17 vdb 0 phbuf
Xq18 p18 q18 vdb 0 phbuf
Xq19 p19 q19 vdb 0 phbuf
Xq20 p20 q20 vdb 0 phbuf
Xq21 p21 q21 vdb 0 phbuf
Xq22 p22 q22 vdb 0 phbuf
Xq23 p23 q23 vdb 0 phbuf
* wire load of each phase net (wired here)
Cwp0 p0 0 {cwire}
Cwp1 p1 0 {cwire}
Cwp2 p2 0 {cwire}
Cwp3 p3 0 {cwire}
Cwp4 p4 0 {cwire}
Cwp5 p5 0 {cwire}
Cwp6 p6 0 {cwire}
Cwp7 p7 0 {cwire}
Cwp8 p8 0 {cwire}
Cwp9 p9 0 {cwire}
Cwp10 p10 0 {cwire}
Cwp11 p11 0 {cwire}
Cwp12 p12 0 {cwire}
Cwp13 p13 0 {cwire}
Cwp14 p14 0 {cwire}
Cwp15 p15 0 {cwire}
Cwp16 p16 0 {cwire}
Cwp17 p17 0 {cwire}
Cwp18 p18 0 {cwire}
Cwp19 p19 0 {cwire}
Cwp20 p20 0 {cwire}
Cwp21 p21 0 {cwire}
Cwp22 p22 0 {cwire}
Cwp23 p23 0 {cwire}
Cq0 q0 0 2f
Cq1 q1 0 2f
Cq2 q2 0 2f
Cq3 q3 0 2f
Cq4 q4 0 2f
Cq5 q5 0 2f
Cq6 q6 0 2f
Cq7 q7 0 2f
Cq8 q8 0 2f
Cq9 q9 0 2f
Cq10 q10 0 2f
Cq11 q11 0 2f
Cq12 q12 0 2f
Cq13 q13 0 2f
Cq14 q14 0 2f
Cq15 q15 0 2f
Cq16 q16 0 2f
Cq17 q17 0 2f
Cq18 q18 0 2f
Cq19 q19 0 2f
Cq20 q20 0 2f
Cq21 q21 0 2f
Cq22 q22 0 2f
Cq23 q23 0 2f
* start in order (tro.sp's recipe: v(ph k) = m - a sin(2 pi k / 24))
.param icm={(vdd+vci)/2} ica={0.4*(vdd-vci)}
.ic v(p0)={icm-ica*sin(0*3.14159265/12)} v(p1)={icm-ica*sin(1*3.14159265/12)} v(p2)={icm-ica*sin(2*3.14159265/12)}
+ v(p3)={icm-ica*sin(3*3.14159265/12)} v(p4)={icm-ica*sin(4*3.14159265/12)} v(p5)={icm-ica*sin(5*3.14159265/12)}
+ v(p6)={icm-ica*sin(6*3.14159265/12)} v(p7)={icm-ica*sin(7*3.14159265/12)} v(p8)={icm-ica*sin(8*3.14159265/12)}
+ v(p9)={icm-ica*sin(9*3.14159265/12)} v(p10)={icm-ica*sin(10*3.14159265/12)} v(p11)={icm-ica*sin(11*3.14159265/12)}
+ v(p12)={icm-ica*sin(12*3.14159265/12)} v(p13)={icm-ica*sin(13*3.14159265/12)} v(p14)={icm-ica*sin(14*3.14159265/12)}
+ v(p15)={icm-ica*sin(15*3.14159265/12)} v(p16)={icm-ica*sin(16*3.14159265/12)} v(p17)={icm-ica*sin(17*3.14159265/12)}
+ v(p18)={icm-ica*sin(18*3.14159265/12)} v(p19)={icm-ica*sin(19*3.14159265/12)} v(p20)={icm-ica*sin(20*3.14159265/12)}
+ v(p21)={icm-ica*sin(21*3.14159265/12)} v(p22)={icm-ica*sin(22*3.14159265/12)} v(p23)={icm-ica*sin(23*3.14159265/12)}
.control
set num_threads=1
* ---- run 1: no pulse ----
tran 2p 12n
let dph = v(p0) - v(p12)
meas tran ta when dph=0 rise=1 from=3n
meas tran tb when dph=0 rise=7 from=3n
let tper = (tb - ta)/6
meas tran tc when dph=0 rise=1 from=4n
let tref4 = tc + 3.5*tper
let tref14 = tc + 13.5*tper
meas tran r4 when dph=0 rise=1 from=$&tref4
meas tran r14 when dph=0 rise=1 from=$&tref14
* the kit inverters stretch the pulse by about 12 ps (run at tt): the PWL is that much shorter
let wpn = tper/4 - 12e-12
* aim: the PWL's half edge and the inverters' delay are about 31 ps at tt; run 2 measures the
* centre it reached, and run 3 corrects its aim by run 2's miss
let tp_late = tc + 0.06*tper - wpn/2 - 31e-12
let tp_early = tc - 0.06*tper - wpn/2 - 31e-12
* values carried to the next runs (vectors stay in their own plot)
set v_tper = $&tper
set v_tc = $&tc
set v_tref4 = $&tref4
set v_tref14 = $&tref14
set v_r4 = $&r4
set v_r14 = $&r14
set v_wpn = $&wpn
set v_late = $&tp_late
set v_early = $&tp_early
* ---- run 2: pulse late ----
alterparam wp = $v_wpn
alterparam tp = $v_late
reset
tran 2p 12n
let dph = v(p0) - v(p12)
let vgb = v(gb) - vdd_v/2
meas tran gf2 when vgb=0 fall=1
meas tran gr2 when vgb=0 rise=1 from=$&gf2
meas tran s4a when dph=0 rise=1 from=$v_tref4
meas tran s14a when dph=0 rise=1 from=$v_tref14
let e2 = (gf2 + gr2)/2 - $v_tc
let w2 = gr2 - gf2
let d4a = s4a - $v_r4
let d14a = s14a - $v_r14
set v_e2 = $&e2
set v_w2 = $&w2
set v_d4a = $&d4a
set v_d14a = $&d14a
let miss = e2 - 0.06*$v_tper
let tp_early2 = $v_early - miss
set v_early2 = $&tp_early2
* ---- run 3: pulse early ----
alterparam tp = $v_early2
reset
tran 2p 12n
let dph = v(p0) - v(p12)
let vgb = v(gb) - vdd_v/2
meas tran gf3 when vgb=0 fall=1
meas tran gr3 when vgb=0 rise=1 from=$&gf3
meas tran s4b when dph=0 rise=1 from=$v_tref4
meas tran s14b when dph=0 rise=1 from=$v_tref14
let e3 = (gf3 + gr3)/2 - $v_tc
let d4b = s4b - $v_r4
let d14b = s14b - $v_r14
* ---- figures ----
let f_ghz = 1e-9/$v_tper
let t_ps = $v_tper*1e12
let wgb_ps = $v_w2*1e12
let beta_late = $v_d14a/$v_e2
let beta_early = d14b/e3
let beta = ($v_d14a - d14b)/($v_e2 - e3)
let beta_4 = ($v_d4a - d4b)/($v_e2 - e3)
let err_late_ps = $v_e2*1e12
let err_early_ps = e3*1e12
let lock_offset_ps = ($v_e2 - $v_d14a/beta)*1e12
print f_ghz t_ps wgb_ps beta beta_late beta_early beta_4 err_late_ps err_early_ps lock_offset_ps
.endc
