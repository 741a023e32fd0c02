# loop: at ff the code table put the chosen pulse 43 ps off the sampler's flip

Seen (ff: 0.735 V, -40 C; run d7_ff of doc/loopbench.md section 7): the trim run's decisions
flipped between codes 13 and 15 (q = 1, 0, 0 at codes 13, 15, 14), so at code 14 the sampler
decides on the crossing and pgen's pulse centre (5.29 ps after samp, aperture 6.39 ps) lies
about 1 ps before it; but the bench put the pulse centre 43.5 ps before the crossing, predicted
the loop 3.7e-3 off free-running and started its closed runs 0.93 mV above the operating point.
Those runs were stopped.

Cause: the pulse centre was taken from the code table (samp's delay from the reference pin for
each code: the mean where the whole deck timed the code, else a line on the code's bits fitted
over every code timed), and codes 13 to 15 had been timed on the whole deck only through the
fit. The sampler's own trim run had their samp edges and was not used for it.

Fix: the pulse centre at the chosen code comes from the trim run's own samp edge at that code
(the table only if the code was not in the trim run). Rerun at ff (d8_ff): the pulse centre
-0.05 ps from the ring's crossing, as the flip says. The tt run (d3_tt) used the table and put
it at -0.45 ps, consistent with its flip.
