* div (behavioural stand-in, benches only): XSPICE d_fdiv by div_b (12); n0..n3 ignored.
* Ports: in n0 n1 n2 n3 out vdd vss. Rising output edge every div_b rising input edges.
.subckt div in n0 n1 n2 n3 out vdd vss
.param div_b=12 div_i=0 div_d=40p
Aad [in] [din] div_adc
Adv din dout div_f
Ada [dout] [out] div_dac
Rn0 n0 vss 1meg
Rn1 n1 vss 1meg
Rn2 n2 vss 1meg
Rn3 n3 vss 1meg
.model div_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model div_f d_fdiv(div_factor={div_b} high_cycles={div_b/2} i_count={div_i} rise_delay={div_d} fall_delay={div_d})
.model div_dac dac_bridge(out_low=0 out_high={vdd} t_rise=15p t_fall=15p)
.ends div
