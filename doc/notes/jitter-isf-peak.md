# jitter: a smooth fit of the ISF missed its peak at the falling crossing

Seen (tt, ISF run of jit_tt1, 24 kicks of 0.2 fC into ph0): Gamma is near -0.8 ps/fC at ph0's
rising crossing, 0.1 to 0.6 ps/fC across the high half, and jumps to 5 ps/fC within 1/24 of a
period after the falling crossing (x = 0.51), then falls back over a third of a period. A Fourier
series of order 6 through the 24 samples missed them by 0.61 ps/fC rms against 1.43 ps/fC rms of
Gamma itself, and would have spread the peak over the cycle.
Fix: no smoothing fit. The stage's bias points are the kicks' own phases, so Gamma_p there is the
sample itself; Gamma_n(x) = Gamma_p(x + 1/2) is interpolated linearly between neighbouring samples
round the cycle (each within about 0.01 of a period of a sample). What stays: the peak is
resolved to 1/24 of a period; a finer sweep (more kicks) costs in proportion (doc/jitter.md).
