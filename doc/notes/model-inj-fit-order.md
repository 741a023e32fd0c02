# model: the injection fit missed its own samples by up to 3.7 ps of shift

Seen (model bench, runs s3d_tt, s3d_ss, s3e_ff; the injection samples recomputed from each run's
inj12 and inj8 data): the order-2 Fourier fit of g(x), its constant term moved afterwards so that
it passes through the no-shift point found from the samples near it, missed the samples by up to
2.0 / 2.8 / 3.7 ps of shift (tt / ss / ff, the worse of N = 12 and 8); at tt, N = 12, 0.012 of a
half period (2 ps) at x = -0.11, where the loop's pulses land after a loss.

Cause: the shape is far from a sine: flat on the early side of the no-shift point, steep on the
late side (doc/notes/model-relock-drift.md gives the samples), and moving the fit's constant term
to pass through the no-shift point puts the whole misfit on the samples near it.

Fix: the fit through the no-shift point as a constraint (least squares with g(x0) = 0, the error
spread over the coefficients), of order 3 where the result keeps a single rising zero a half
period (one lock point, as every run shows), else order 2. On the same samples the largest miss
falls to 0.24 to 0.37 ps of shift with order 3 (five of six fits), 1.9 ps with order 2 (ff,
N = 12, where order 3 made a second rising zero in the 0.25-wide gap between two samples). The
bench prints the order and the largest miss (inj_nN_fit_order, inj_nN_fit_resid_ps).

Tried first: pulses half a reference period apart to halve the injection runs' cost (run
exp_tt_0.5, tt): at N = 8 the shifts came out of sign and size unlike those a reference period
apart (the ring has not settled in 2 ns at 2 GHz), so the runs keep a reference period.
