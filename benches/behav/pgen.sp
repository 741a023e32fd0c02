* pgen (behavioural stand-in, benches only): active-low pulse of pw_b at each rising edge of in,
* gated by en; samp rises samp_lead before the pulse's centre (the transistor pgen leads by the
* sampler's aperture less the no-shift offset: 5.4 ps at tt, pgen bench). The half-step input is
* read as a logic level and ignored (the stand-in never steps samp by half a DCDL step).
* Ports (as spice/pgen.sp): in en half pulse_b samp vdd vss.
.subckt pgen in en half pulse_b samp vdd vss
.param pw_b=80p samp_lead=5.4p
Aad [in en] [din den] pg_adc
Adl din dinb pg_dly
Aand [din dinb den] dp pg_and
Ainv dp dpb pg_inv0
Ams din dsm pg_half
Ada [dpb dsm] [pulse_b samp] pg_dac
.model pg_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model pg_dly d_inverter(rise_delay={pw_b} fall_delay={pw_b})
.model pg_and d_and(rise_delay=10p fall_delay=10p)
.model pg_inv0 d_inverter(rise_delay=1p fall_delay=1p)
.model pg_half d_buffer(rise_delay={10p+1p+pw_b/2-samp_lead} fall_delay={10p+1p+pw_b/2-samp_lead})
.model pg_dac dac_bridge(out_low=0 out_high={vdd} t_rise=10p t_fall=10p)
.ends pgen
