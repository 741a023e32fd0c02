* pfd (behavioural stand-in, benches only): tri-state PFD of two XSPICE flip-flops
* Ports: ref fb rst_n lim_en up dn trip vdd vss (the transistor block's order). lim_en is ignored
* and trip stays low (1 Mohm to vss): the stand-in has no limiter.
* Reset path: AND of both outputs, 30 ps, or rst_n low.
.subckt pfd ref fb rst_n lim_en up dn trip vdd vss
Aad [ref fb rst_n vdd] [dref dfb drst dhi] pfd_adc
Ainv drst drstb pfd_inv
Aand [dup ddn] dboth pfd_and
Aor [dboth drstb] dclr pfd_or
Aff1 dhi dref null dclr dup nup pfd_dff
Aff2 dhi dfb null dclr ddn ndn pfd_dff
Ada [dup ddn] [up dn] pfd_dac
Rlim lim_en vss 1meg
Rtrip trip vss 1meg
.model pfd_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model pfd_inv d_inverter(rise_delay=1p fall_delay=1p)
.model pfd_and d_and(rise_delay=30p fall_delay=5p)
.model pfd_or d_or(rise_delay=1p fall_delay=1p)
.model pfd_dff d_dff(clk_delay=5p set_delay=5p reset_delay=5p rise_delay=1p fall_delay=1p)
.model pfd_dac dac_bridge(out_low=0 out_high={vdd} t_rise=10p t_fall=10p)
.ends pfd
