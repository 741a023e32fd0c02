# SUCIL: what each run costs, and what CI runs

CI (`.ci/run`) runs the project's tests and then `signoff run signoff/sucil.toml -j $(nproc)`:
every bench of that configuration at every corner, side by side, and every [[fault]]'s reruns.
It must end within 45 minutes of wall and 300 core-minutes of CPU on a quiet day of this 8-core
machine, so that a day 2.4 times slower still ends inside CI's 120-minute stop (the design review
of the fourth landing, R21; a later machine may have fewer cores). The day's speed is read from a
bench whose files did not change between two runs (the model bench here), run for run.

## Block benches: out of CI

The block benches (one plain ngspice deck a block: repbias, inj, trim, phbuf, pmux, div, fcnt,
pfd, cp, pregen, pgen, dcdl, sampler, phsnap, kicksync) feed the datasheet and the blocks'
design notes; no row of the specification reads them (the two rows that rest on blocks,
dcdl_range and divider_ratios, are measured inside the model bench at every corner, through the
same netlists). They live in benches/blocks.toml (the sign-off configuration plus these benches)
and run by `make blocks` at every corner; their figures are recorded in each block's design note.
They left `signoff run` because of their cost, measured at tt, one bench at a time beside the
other runs (`/usr/bin/time signoff sim signoff/sucil.toml B --corner tt`, before the
move; user CPU, seconds):

| bench | CPU (s) | wall (s) |
|---|---|---|
| repbias | 240 | 240 |
| inj | 694 | 698 |
| trim | 385 | 386 |
| phbuf | 26 | 27 |
| pmux | 1010 | 1012 |

These five alone take 39 CPU-minutes at one corner. The blocks' design notes give the others
from their own runs (one thread, beside other runs): pfd 832 / 690 / 789 s, cp 136 / 129 / 117 s,
pregen 170 / 163 / 142 s at tt / ss / ff (the pump's design note, "SUCIL loop design"); pgen 73 /
58 / 50 s, dcdl 20 / 25 / 33 s, sampler 439 / 122 / 164 s (the injection timing note); div about
6 to 7 minutes and fcnt about 20 s a corner (the clock path note). phsnap and kicksync were not
timed. In all the block benches take well over an hour of CPU a corner, three to four hours over
the three corners: more than CI's whole budget.

## Runs that no row judges: out of CI (design review R27)

- osc bench: the fixed-capacitance point, its half-step twin and the right-map control start
  left the bench (nothing judged f_fixed_ghz, step_halving_ppm or order_errors_right; the
  step-halving check is now `make osc-step-check`, judged, outside CI). Run hosc_tt (`signoff
  sim signoff/sucil.toml osc --corner tt`, commit 3fc7070, schematic, beside the loop and osc_mm
  benches of other work on the machine): cpu_s 787 s (scan 57, tuning 255, nine starts 474) and
  6.9 minutes of wall, every osc row met at tt, against 1287 s in the CI run of commit ca1568a.
  Most of that gap is the day's speed: the same tuning runs took 336 s and the ten starts 581 s
  in run osc_tt_F (doc/osc-design.md); the runs taken out cost about 40 s of it (the fixed pair
  22 s there, and the 5 ns control about 3 % of the starts' simulated time).

## The sign-off run

Measured in one whole run of `.ci/run` in a clean clone with an empty HOME, a copy of shared/
beside it as CI has (commit 09daa28, 8 cores, nothing else running; `/usr/bin/time -v bash
.ci/run`, started 05:07 UTC on 23 December): exit 0, SIGNOFF OPEN, **39 minutes 5 s of wall and
254.8 minutes of CPU** (15232 s user, 56 s system): inside the 45 minutes and the 300
CPU-minutes. The day was close to the quiet one: the osc bench, whose files did not change, took
955 / 862 / 934 / 1042 s against 915 / 830 / 890 / 1019 s on the quiet day of commit 4a627ae
(+2 to +5 %), and 1089 / 991 / 1065 / 1190 s in the CI run of commit 1789341 (14 to 15 % more
than here; doc/notes/ci-time-history.md). Commit 09daa28 changes documents only against
1789341; the figures compared with that run's recorded ones are the same (the report's 25
figures, the loop's at tt, the model's at ff, the jitter at every corner). The tests (508, 20 s), the
installs and signoff's other checks took the first minutes; the spec check 2059 s (20 of 33
items passed, every other on the open list); the faults check 261 s (3 of 3 caught).

Each bench's run (folder build/signoff/sucil/spec/BENCH/CORNER; CPU as the bench prints it in
cpu_s):

| bench | corner | CPU (s) | against commit 4a627ae's quiet day | what it printed |
|---|---|---|---|---|
| osc | tt / ss (125 C) / ss (-40 C) / ff | 955 / 862 / 934 / 1042 | +4 / +4 / +5 / +2 % | every row met |
| osc_mm | tt / ss / ff | 1008 / 700 / 1522 | +2 / +5 / -2 % | 12.42 / 13.22 / 12.05 ps (phase_spacing missed; pending) |
| osc_nom | tt / ss / ff | 180 / 168 / 262 | +3 / +6 / -7 % | 0.411 / 0.530 / 0.322 ps (met) |
| model | tt / ss / ff | 592 / 623 / 731 (wall about 826 / 835 / 1092 s) | (the bench changed since); 12 to 14 % under commit 1789341's run | every row met but relock at ss (240 ns) and the own row inj_after_trim (7.55 / 17.32 / 5.71 ps); pending; loop_bw_count 4.03 / 5.52 / 4.63 MHz (met) |
| jitter | tt / ss / ff | 332 / 329 / 393 | +3 / +2 / -2 % | 1.369 / 1.909 / 0.991 ps (met) |
| loop | tt | 3796 (wall about 29 minutes) | 5342 on the whole-transistor path | every row met at tt but inj_timing (3.97 ps) and model_agreement (29.5 %); pending |
| loop | ss, ff | under 1 each | | stops at once by design (SUCIL_CORNERS; pending loop_cost) |
| logic, reset | | 39 | | 23 cases, 0 failures; unknown_bits 0 |
| faults | | 261 s of wall after the spec check | | all three caught |

The loop at tt (the two-run path) printed the same figures as in the runs of commits bb53a39,
3ed1167 and 1789341 (band 3, gain count 26, code 2). The spec check's wall was set by osc_mm at
ff (its seed runs at nice 10 and its reruns at 2.5 ps), then the faults' 4.4 minutes.

## The plan recounted from these costs (issue "Every locked row at every corner inside CI's hour", item 6)

The loop bench's two-run path, a corner (CPU s; tt from the CI run of commit bb53a39 on its slow day, ss and
ff from development runs t6_ss and t7_ff with 9 to 11 ngspice runs on the 8 cores; doc/loopbench.md
section 13):

| part | tt (CI) | ss (t6_ss) | ff (t7_ff) |
|---|---|---|---|
| pre-stage (band scans, operating point, wrelax, sampler decks, balance, trim_a and trim_a2, xfer, trim_b) | about 1060 | about 1070 | about 1110 |
| settling run (stand-ins, 160 ns) | 408 | 403 | 504 |
| lock (whole deck, 36 ns) | 648 | 727 | 788 |
| lstep (whole deck, 56 ns) | 983 | 1073 | 1226 |
| pump (whole deck, 80 ns; tt only in CI) | 1430 | | |
| the corner | 4524 | about 3270 | about 3630 |

The loop at ss and ff would add about 115 CPU-minutes to this run: about 420 on this day, about
345 on a quiet one, over the 300. The whole deck's cost a ns is the lever. By device count
(scripts on the netlists of this commit: sucil_ana holds about 1820 devices, the rings and their
phase buffers about 450 more) phsnap (390) and pmux (382) are about 37 % of the whole deck; a
phsnap of 12 sense flops (the other 12 phases are the complements) and a 12:1 multiplexer with
a polarity choice would take about 270 devices out, about 13 % of the deck's devices, not the
40 % written here before (that figure took the two blocks' whole share as saved). The pre-stage's
trim runs go once the next issue's in-place calibration replaces them (about 500 s a corner), and
the pump run at tt could take ten edges instead of twenty (about 700 s). On a quiet day the loop
at three corners would come to about 150 CPU-minutes as built (tt about 62, ss and ff about 45
each, taking the development runs' crowding off), the whole run about 340; with the trim runs
replaced and the shorter pump run about 115 and 305; with the leaner phsnap and pmux as well
(about 13 % off the whole-deck runs, about 1800 s of them a corner) about 100 and 290, at the
budget's edge again. Not built in this session (signoff/pending loop_cost, ci_margin).
