# The preset generator's band-search level missed both ends of the range

Failure: with the band search at pregen's level 0 = 0.53 vdd (0.353 V at ss), the fastest band
made 2.305 GHz at ss, 23 % under 3.0 GHz and beyond the logic's band tolerance of 12/64, and every
N = 12 cold start of the model bench ended in cal_fail at band search (model bench, ss, runs
s3g_ss and s3i_ss). The loop bench's band scan at ss saw the same: no band bracketed 3.0 GHz.

Cause: the levels were set as the middle of the rings' vctrl window; the oscillator's band plan
puts the band-search point at vdd - 0.365 V (0.335 / 0.300 / 0.370 V at tt / ss / ff), where the
end bands still reach 3.0 GHz at ss and 2.0 GHz at ff with the tolerance the logic has.

First fix, not enough: level 0 at 0.45 vdd (0.315 / 0.299 / 0.331 V). ss then searched right at
N = 12, but at ff the slowest band made 2.623 GHz at 0.331 V, 31 % over 2.0 GHz, and every N = 8
cold start ended in cal_fail (model bench, ff, run s3i_ff).

Fix: a ladder of fractions of vdd can't follow vdd - 0.365 V over the corners, so the logic picks
the level by N: level 0 (0.45 vdd) for N >= 11, level 1 (0.51 vdd: 0.357 / 0.339 / 0.375 V) for
N <= 10, and counts the gain 0.06 vdd above the band-search level (level 1 or level 2, now 0.57
vdd), the step the pump's gain rule was worked for. Model bench runs mL2_tt, mL2_ss, mL2_ff
(`signoff sim signoff/sucil.toml model --corner C`) and the CI run: cold start 2.588 us at tt and
2.884 us at ff, band search right at ss; at ss every N = 12 start now stops later, in the DCDL
search (the coarse choice's fixed lag, doc/notes/logic-coarse-lag-corners.md), still pending.
