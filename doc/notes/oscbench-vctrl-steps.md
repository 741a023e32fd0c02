# osc bench: vctrl stepped inside a run never settled

Seen: osc bench at tt (schematic, transistors; scratch run of the bench's tuning deck at 08:13
UTC), four bands a run with vctrl stepped by PWL through five points, 0.8 ns to settle and
1.6 ns to measure each: the period drifted by 2 to 19 % across most windows (band 0 at vctrl
0.454 V: 19 %), and the band-0 frequency at 0.407 V read 3.85 GHz in the stepped run against
2.73 GHz in a run held at that vctrl.

Cause: a vctrl step moves vbn only through the replica-bias loop, whose dominant pole (Cy,
500 fF, crossover near 30 MHz by spice/repbias.sp's header) takes several ns to settle; the ring
follows vbn. Band-code steps do not touch that loop.

Fix: one tuning run per vctrl point (two, each with half of the bands and its own step), the
band code stepped by PWL inside it, each run started from the operating point at its vctrl, so
the replica bias starts settled. Each point's period must not drift over 1 % across its window
(DRIFT_TOL), else the bench fails. With this, band-code
steps settled in 0.6 ns (drift under 0.4 % at tt, same scratch run).
