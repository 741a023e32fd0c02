# logic: at ss the coarse choice read a phase the pump had not yet brought home

Seen: the model bench at ss (`signoff sim signoff/sucil.toml model --corner ss`, run mL2_ss on
main at 03f02f0): every N = 12 cold start (9 of 9) and every N = 12 start of the R5 sweep (24 of
24) ended in cal_fail, cause 4 (no flip in the DCDL search after two nudges); cold_start_us 6.0
(the time-out), so relock had no lock to lose and loop_bw_mhz was the fit's point at code 0. The
N = 8 to 11 starts locked in 2.90 to 3.40 us, with one or two nudges.

How it was found: scratch runs of the logic bench (this RTL, `+case=cold_n12 +trace=2`) and of
the model (built from this RTL, the bench's 45 cold and 48 R5 runs) on the parameter files that
the model bench wrote in runs mL2_ss, mL2_tt and mL2_ff; no ngspice. They reproduce the bench's
figures (ss: 9 fails at N = 12, tt 2.588 us, ff 2.884 us).

Cause: not, in the first place, the phsnap lag that the note "logic: the coarse choice's phsnap
lag is the typical corner's" suspected. At ss, N = 12, the band plan puts 3.0 GHz at vctrl
0.252 V, 48 mV under the band-search level (0.300 V), so the pump slews vctrl for the whole of
ACQ (640 ns) and leaves the ring 128 ps off its balance when ACQ ends. The tail then decays with
about 113 ns (the filter's zero R C1 is 167 ns at ss, 132 ns at tt). The acquisition check (8
readings within one step of the first) passed 68 ns later with the ring still 70 ps (five steps)
off; the coarse choice read that phase, moved the selection four positions the wrong way
(selection 4 where 23 was right), and the loop settled five steps from where the choice had
aimed. The end checks saw no flip, and two nudges (the most the search allowed) moved only two
of the five steps: cal_fail. At tt and ff the phase had settled within 2 ps before ACQ ended.
The lag came second: with the phase at rest, the reset value 22 (57.3 ps) still left ss (lag
67.3 ps, the phase buffer's 53.5 ps and the sampler's aperture 13.9 ps) and ff (38.9 ps) a
nudge at about half the starts.

Fix (rtl/sucil_ctrl.sv, rtl/sucil_regs.sv):
1. The acquisition check waits for the phase to rest: 32 readings in a row (128 ns) within one
   half step of the first (the readings' own quantisation), with a time-out of 768 cycles
   (cause 3). ACQ (the check's earliest start) resets to 96 cycles instead of 160: the check
   cannot pass while cycles slip, and at tt and ff the phase is at rest before 160.
2. The end checks of the DCDL search run half-way through each settle as well (early end
   checks; the DCDL moves only samp, so the loop settles on meanwhile). No flip there nudges at
   once; a flip lets the settle end and the SAR follow. The range (26 to 41 ps) is longer than a
   step, so a nudge decided half-way is never wrong by more than a step. A cal_fail (cause 4 or
   5) is only decided by the end checks at the end of a settle.
3. Up to three nudges in one direction (two before): the lag's spread over the corners and the
   coarse choice's rounding need two.
4. The settle follows the move: SETTLE (reset 96 instead of 128) after two positions or more,
   half after one, an eighth after none.
5. snap_lag resets to 24 (62.5 ps): toward the slow corner, where the cold start has least time;
   the fast corner then nudges once at 36 of 45 starts, with time to spare.

Scratch model runs, worst cold start (ns) over the 45 cold starts, and nudges:

| step | ss | tt | ff |
|---|---|---|---|
| as merged | 9 fails (N = 12), N = 8 to 11 up to 3400 | 2588 | 2884 |
| 1 (check of 32 readings, ACQ 160, SETTLE 128) | 3412, no fail | 2688 | 2980 |
| 1 and 4 (settle by the move) | 3256 | 2688 | 2972 |
| pump at code 3 during ACQ (tried, not kept: the slips, not the pump's current, hold the slew) | 3300 | 2684 | 2972 |
| 1, 2, 3, 4, snap_lag 22 | 2952 (15 nudges) | 2640 | 2668 (22 nudges) |
| the same, snap_lag 20 / 24 | 2952 / 2888 | 2636 / 2640 | 2668 / 2668 |
| the same, snap_lag 24, ACQ 96, SETTLE 96 (kept) | 2804 (0 nudges) | 2416 | 2284 (36 nudges) |

The logic bench on its own typical parameters (tb/params_tt.txt) passes all its cases with the
fix, and its new case lag_slow (snap_lag written 9, about two steps short of the plant's lag)
locks after one nudge in 2.3 us. The model bench's runs at the three corners are the figures
that judge it (doc/logic.md, doc/model.md).

Not fixed: a lag measured in place. Nudges cost about 0.2 us each (with three, a start at ss locked in 3.29 us in a
scratch run of lag_slow on the ss file); a lag learned from the sampler's flip at the first lock
would spare restarts and writes of N their nudges, but not the first cold start, and was not
built.
