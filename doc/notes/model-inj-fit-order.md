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
spread over the coefficients), of order 3 where its rising zeros (the lock points a half period)
are as many as the samples themselves show in order of x around the half period, else order 2
if that holds (else order 3, both counts printed). On the same samples the largest miss falls
to 0.24 to 0.37 ps of shift, order 3 at every corner and N. At ff, N = 12 the samples show two
rising sign changes, one at the no-shift point and one near x = +-1/2, where a pulse falls
half-way between the crossings (g(-0.314) = +0.006, g(+0.436) = -0.013: run s3f_ff); the fit
keeps both. A first version of the rule demanded a single lock point, judged the second one a
fit artefact and stopped the ff run (s3f_ff, "no fit through the no-shift point keeps one
lock point"). The bench prints the order, the largest miss and both counts
(inj_nN_fit_order, inj_nN_fit_resid_ps, inj_nN_lock_points, inj_nN_lock_points_samples).

Tried first: pulses half a reference period apart to halve the injection runs' cost (run
exp_tt_0.5, tt): at N = 8 the shifts came out of sign and size unlike those a reference period
apart (the ring has not settled in 2 ns at 2 GHz), so the runs keep a reference period.
