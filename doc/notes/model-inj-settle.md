# model: the injection fit at N = 8 put the no-shift point half a period away

Seen: the model bench's first injection fit (the reference off lock at a fixed rate, the shift of
each pulse from lines fitted to the crossings of the gaps between pulses, five periods skipped
after each pulse) gave at N = 8 a no-shift point of -120 ps (half period 251 ps) and a fit whose
samples scattered (typical corner); the model then held the loop 110 ps from the pulse (R5
sweep residual at N = 8). At N = 12 it gave a slope of 0.14 against the inj bench's 0.32.

Cause: after a pulse the three rings take about five periods to settle again (periods of
307, 357, 336, 334.6 ps against 334.3 at N = 12; at N = 8 up to 529 against 503 ps five periods
on), so at N = 8 the gaps held almost no settled crossings and their lines took in the
transient; the free Fourier fit of order 3 through ten scattered samples then had a spurious
rising zero that the rule "the steepest rising zero" picked.

Fix: (1) the phase a pulse leaves is read where the next pulse meets it: the mean offset of the
last two crossings before the next pulse from the free ring's grid (the same as the loop sees);
(2) a free run of the same deck first gives the exact free period and phase, and the pulses are
placed on it: three heading for the expected no-shift point from above, a jump, two from below,
then six sweeping the half period; (3) the no-shift point from a line through the samples near
it, the Fourier fit of order 2 giving the shape, and of several rising zeros the one nearest.
