# clkpath: a spurious first edge from phbuf at the start of a uic run

Seen: scratch run of one phbuf and one divider from initial conditions (uic), tt: the phbuf gave
a full rising edge at 38 ps, before its source had started, and the divider counted it, so the
.ic recipe's "first rise of out at edge s+1" held only when that edge was counted.

Cause: with uic the first time point moved the phbuf's input node g from the set vdd/2 to
0.37 V, above I1's threshold (0.3475 V at tt); I1's output a fell through I2's threshold and
the chain produced an edge, then the bias settled back.

Fix: the benches set g 30 mV below vdd/2 and a 0.1 V above it, so a settles toward its bias from
above and never crosses I2's (lower) threshold; the ring sources start after 0.3 ns (div, fcnt)
or 0.5 ns (pmux). The first edge is then the source's (benches/div.sp checks the recipe: out
first rises at the 2nd edge of in for count 1).
