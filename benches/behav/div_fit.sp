* div_fit (behavioural stand-in, benches only, never the IP): the feedback divider as XSPICE's
* d_fdiv between an input and an output bridge, its delay fitted from a transistor run at the
* corner (the loop bench's two-run path, scripts/sucil.py, writes the .param lines; this file
* holds only the equations).
* Ports: the transistor div's (in n0 n1 n2 n3 out vdd vss); N = df_n (the bench's N).
* Counting: the output rises df_d + 5 ps (half the output bridge's 10 ps ramp) after the input
*   edge that completes N counts, plus the input bridge's detection (up to one simulator step
*   late: the fitted delay takes off half a step); df_i is the count the run starts at: the
*   first output edge comes at input edge number N - df_i (d_fdiv's i_count).
* Loads: df_cin on the input (the divider's first gates).
.subckt div in n0 n1 n2 n3 out vdd vss
Rn0 n0 vss 1g
Rn1 n1 vss 1g
Rn2 n2 vss 1g
Rn3 n3 vss 1g
Cin in vss {df_cin}
Aad [in] [din] dfa
Adv din dout dfd
Ada [dout] [o] dfo
Ro o out 100
.model dfa adc_bridge(in_low={0.5*df_vdd} in_high={0.5*df_vdd} rise_delay=1e-15 fall_delay=1e-15)
.model dfd d_fdiv(div_factor={df_n} high_cycles={floor(df_n/2)} i_count={df_i}
+ rise_delay={df_d} fall_delay={df_d})
.model dfo dac_bridge(out_low=0 out_high={df_vdd} t_rise=10p t_fall=10p)
.ends div
