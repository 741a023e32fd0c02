* ringdiv_fit (behavioural stand-in, benches only, never the IP): the phase buffer, the phase
* multiplexer and the feedback divider together, as the loop bench's settling run needs them:
* XSPICE's d_fdiv counting the main ring's stage-1 upward differential crossings, its delay
* fitted at the corner to the whole transistor deck (stage-1 crossing to fb: phase buffer,
* multiplexer at the chosen selection with the selection's own phase, divider; scripts/sucil.py
* writes the .param lines; this file holds only the equations).
* Ports: inp inn (the main ring's stage-1 outputs), out (fb), vdd vss.
* Counting: the output rises rd_d + 5 ps (half the output bridge's 10 ps ramp) after the input
*   crossing that completes rd_n counts, plus the input bridge's detection (up to one simulator
*   step late: the fitted delay takes off half a step); rd_i is the count the run starts at:
*   the first output edge comes at input crossing number (rd_n - rd_i) mod rd_n, counted from 0.
* Loads: rd_cin on each input (the sampler's and the phase buffers' gates are elsewhere: the
*   ring stand-in's own loads are fitted into it).
.subckt ringdiv inp inn out vdd vss
Cinp inp vss {rd_cin}
Cinn inn vss {rd_cin}
Bd d vss V=0.5+v(inp)-v(inn)
Aad [d] [din] rda
Adv din dout rdd
Ada [dout] [o] rdo
Ro o out 100
.model rda adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1e-15 fall_delay=1e-15)
.model rdd d_fdiv(div_factor={rd_n} high_cycles={floor(rd_n/2)} i_count={rd_i}
+ rise_delay={rd_d} fall_delay={rd_d})
.model rdo dac_bridge(out_low=0 out_high={rd_vdd} t_rise=10p t_fall=10p)
.ends ringdiv
