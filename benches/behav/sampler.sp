* sampler (behavioural stand-in, benches only): sign of inp - inn taken at clk's rising edge.
* Ports: clk inp inn q vdd vss.
.subckt sampler clk inp inn q vdd vss
Bcmp c vss V={vdd}*0.5*(1+tanh((v(inp)-v(inn))/1m))
Aad [clk c vdd] [dclk dc dhi] sa_adc
Aff dc dclk null null dq ndq sa_dff
Ada [dq] [q] sa_dac
.model sa_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model sa_dff d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=1p fall_delay=1p)
.model sa_dac dac_bridge(out_low=0 out_high={vdd} t_rise=10p t_fall=10p)
.ends sampler
