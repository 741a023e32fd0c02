* dcdl (behavioural stand-in, benches only): delay dl0_b + code * dstep_b, code = d4..d0.
* Ports: in d0 d1 d2 d3 d4 out vdd vss. Five binary sections, each a delay taken or bypassed.
.subckt dcdl in d0 d1 d2 d3 d4 out vdd vss
.param dl0_b=30p dstep_b=1p
Aad [in d0 d1 d2 d3 d4] [x0 c0 c1 c2 c3 c4] dl_adc
Ab0 x0 y0 dl_b0
Ab1 x1 y1 dl_b1
Ab2 x2 y2 dl_b2
Ab3 x3 y3 dl_b3
Ab4 x4 y4 dl_b4
Ai0 c0 c0b dl_inv
Ai1 c1 c1b dl_inv
Ai2 c2 c2b dl_inv
Ai3 c3 c3b dl_inv
Ai4 c4 c4b dl_inv
Aa0 [x0 c0b] p0 dl_and
Ac0 [y0 c0] q0 dl_and
Ao0 [p0 q0] x1 dl_or
Aa1 [x1 c1b] p1 dl_and
Ac1 [y1 c1] q1 dl_and
Ao1 [p1 q1] x2 dl_or
Aa2 [x2 c2b] p2 dl_and
Ac2 [y2 c2] q2 dl_and
Ao2 [p2 q2] x3 dl_or
Aa3 [x3 c3b] p3 dl_and
Ac3 [y3 c3] q3 dl_and
Ao3 [p3 q3] x4 dl_or
Aa4 [x4 c4b] p4 dl_and
Ac4 [y4 c4] q4 dl_and
Ao4 [p4 q4] x5 dl_or
Afin x5 x6 dl_fix
Ada [x6] [out] dl_dac
.model dl_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model dl_b0 d_buffer(rise_delay={dstep_b} fall_delay={dstep_b})
.model dl_b1 d_buffer(rise_delay={2*dstep_b} fall_delay={2*dstep_b})
.model dl_b2 d_buffer(rise_delay={4*dstep_b} fall_delay={4*dstep_b})
.model dl_b3 d_buffer(rise_delay={8*dstep_b} fall_delay={8*dstep_b})
.model dl_b4 d_buffer(rise_delay={16*dstep_b} fall_delay={16*dstep_b})
.model dl_inv d_inverter(rise_delay=1p fall_delay=1p)
.model dl_and d_and(rise_delay=1p fall_delay=1p)
.model dl_or d_or(rise_delay=1p fall_delay=1p)
.model dl_fix d_buffer(rise_delay={dl0_b} fall_delay={dl0_b})
.model dl_dac dac_bridge(out_low=0 out_high={vdd} t_rise=10p t_fall=10p)
.ends dcdl
