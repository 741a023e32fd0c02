# model: the band code's bits do not add

Seen: the first ring fit (periods of bands 0, 1, 2, 4 and 8 at five vctrl points, each band bit
its own term) predicted band 15 at 0.355 V 6.4 % off the measured frequency (model bench, tt).
At that point the single bits add 28.7, 59.6, 123.6 and 260.6 ps to band 0's 267.2 ps, 739.7 ps
in all, but band 15 measured 783.6 ps.

Cause: the period grows faster than the capacitance the bits add (per unit step 28.7, 29.8, 30.9
and 32.6 ps for bits 0 to 3): the stage's swing and current move with its load, so a sum of
single-bit terms misses the codes with several bits set.

Fix: a cross term, Pq(v) (b^2 - sum_bits 4^bit), which is zero for a single bit; band 15 is
measured at the lowest and the middle vctrl point to fit it (linear in vctrl), and band 3 at the
middle point checks the fit (ring_check_err_pct). ring_fit_err_pct and ring_check_err_pct are
printed by the bench at each corner.
