# jitter: the ISF's kicks did not walk the whole cycle (placed by the nominal 3.0 GHz period)

Seen (ss, runs jit_ss_old and jit_ss_f side by side, `JITTER_JOBS=1 signoff sim
signoff/sucil.toml jitter --corner ss --out build/...`, the code of commits aed015a and 1cda8d8):
with the kicks two periods apart instead of three, K_vbn (the oscillator's gain from vbn through
the ISF) fell from 10.82 to 8.09 GHz/V and the mean of Gamma from 0.160 to 0.119 ps/fC, and
rj_ps with the old run's beta from 2.305 to 1.852 ps. Reading the old run's crossings again with
the new run's window (crossings 1.5 to 2.05 periods after each kick; a scratch script)
left the mean of Gamma at 0.160, so the window was not the cause.
Cause: the kicks were (KICK_SPACING + 1/20) nominal 3.0 GHz periods apart, but the ISF run's
ring ran at 2.992 GHz at the fit's vctrl for 3.0 GHz (0.27 % slow; the tuning decks run at a
4 ps step, the ISF deck at 3 ps); each kick fell about 0.008 (three periods apart) or 0.006
(two) of a period short of its 1/20 step, and the 20 kicks covered
only 0.77 (three periods apart) or 0.83 (two) of the cycle, leaving 0.23 or 0.17 of it, around
ph0's rising crossing where Gamma is steepest, to linear interpolation, and sampling the narrow
peak after the falling crossing at different points in the two runs (1.07 and 1.21 ps/fC about
it in one, 1.44 and 0.47 in the other). The bench's means over the bias points (S_y, K, and so
the replica bias's share, 70 to 80 % of the variance at ss) take the points as evenly spread.
Fix (commit a267a08): the run without kicks runs first, and kick k sits at phase
(k + 1/2) / 20 of the period that starts at ph0's rising crossing number i0 + 2k of that run
(kick_times): the kicks sit evenly round the ring's own cycle whatever its frequency. The kicked
run is the same deck with the kicks added, so their phases hold to the kicks' own shifts
(0.3 ps at most). Cost: the two ISF runs no longer run side by side (the run without kicks runs
beside the injection runs instead); no CPU is added.
