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

Earlier CI runs, with each bench's CPU and wall, are in the note "CI runs before the loop's
in-run injection reading" (doc/notes/). The present run's table is below.

(filled in from the CI run of this change)
