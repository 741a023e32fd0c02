# SUCIL: what each run costs, and what CI runs

CI (`.ci/run`) runs the project's tests and then `signoff run signoff/sucil.toml -j $(nproc)`:
every bench of that configuration at every corner, side by side, and every [[fault]]'s reruns.
It must end within 60 minutes of wall and 360 core-minutes of CPU on this 8-core machine (CI
stops at 120 minutes; a later machine may have fewer cores).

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

Measured in one whole run of `.ci/run` in a clean clone with an empty HOME (commit ca1568a, 8
cores, nothing else running; `/usr/bin/time -v bash .ci/run`): 56 minutes 49 s of wall in all
and 290.1 minutes of user CPU (plus 0.8 of system). signoff's spec check took 2971 s and its
faults check 409 s; the tests (327, 23 s), the installs and signoff's other checks the rest.
Each bench's run (folder build/signoff/sucil/spec/BENCH/CORNER; CPU as the bench prints it in
cpu_s, wall from the run's start to its folder's last file):

| bench | corner | CPU (s) | wall (min) | what it printed |
|---|---|---|---|---|
| osc | tt | 1287 | 21.0 | every row met |
| osc | ss (125 C) | 1171 | 19.7 | every row met |
| osc | ss (-40 C, rows range_high_cold and phase_order_cold) | 1273 | 21.0 | every row met |
| osc | ff | 1399 | 22.1 | every row met |
| model | tt | 794 | 14.6 | every row met |
| model | ss | 850 | 15.6 | relock missed (264 ns; pending) |
| model | ff | 960 | 17.2 | every row met |
| loop | tt | 7400 | 48.8 | every row met at tt (inj_timing 2.76 ps) |
| loop | ss, ff | under 1 each | 0 | stops at once by design (SUCIL_CORNERS; pending loop_cost) |
| logic, reset | (no corner) | about 50 | about 1 | 22 cases, 0 failures; unknown_bits 0 |
| faults (circuit_div_load_bit: the model bench at three corners; logic_loss_keeps_injection: the logic bench) | | | 6.8 (409 s) | both caught |

The osc and model benches run their ngspice at nice 5 (scripts/osc.py, scripts/model.py NICE):
the loop bench sets the wall, and they give way to it. The loop bench at tt took 1203 s before
its closed runs and 1726 s for them (settled, pump, in-lock and pump_half side by side).

### Two CI runs stopped by hand (this session)

- Commit 5ce478e: the osc_mm bench (at tt, 8 seeds), the jitter bench (at ss) and the osc_mm
  circuit fault in signoff/sucil.toml, `-j 8`. signoff starts the bench runs in the order of the
  rows they serve (the locked limits: osc, osc_mm, model, then the loop's rows), so osc (four
  runs), osc_mm at tt and model (three) held the eight slots, and after 17 minutes the loop bench,
  whose chain sets the wall, had not started. Stopped.
- Commit 92607ca: the same with `-j 9` and the fault left out (signoff reruns a fault's bench
  after its spec check: osc_mm's rerun would have come after the loop's 50 minutes). The loop
  started at once, but beside osc, model (nice 5), osc_mm and jitter (nice 10), load average 15 to
  19 on the 8 cores, its pre-stage had not ended after 33 minutes (19 to 20 minutes in run ltt10
  and in the CI run of commit ca1568a). Stopped at 35 minutes.

- Commit d5ad88a (osc_mm and jitter outside, `-j 8`, the benches as in the CI run of commit
  ca1568a but for the loop bench's changes of this session): started at 12:53 UTC. At 37 minutes
  the osc bench's four runs were still in their tuning runs (19.7 to 22.1 minutes whole in the CI
  run of commit ca1568a; scripts/osc.py and the oscillator's netlists unchanged since) and the
  loop bench was still in its pre-stage (trim_b; 1203 s for the whole pre-stage then): the same
  work ran about 1.7 times slower than in that run, beside the same neighbours, so this machine
  was slower that day. The osc runs ended after 36 to 40 minutes with 2454 / 2237 / 2414 / 2662 s
  of CPU (tt, ss, ss -40 C, ff) against 1287 / 1171 / 1273 / 1399 s in the CI run of commit
  ca1568a, the same bench files; the loop's pre-stage took 40 minutes (trim_b 913 s of CPU,
  375 s in run ltt10; xfer 627 s, 346 s there). The run was stopped at 70 minutes with the
  loop's closed runs (started at 40 minutes) still going: no result.

So the osc_mm and jitter benches live in benches/long.toml (`make osc-mm`, `make jitter`),
outside `signoff run`, until the loop's cost or theirs is cut (signoff/pending osc_mm_cost,
jitter_cost).

### The CI run of commit 518a52f: green, 96 minutes

One whole run of `.ci/run` in a clean clone with an empty HOME (commit 518a52f, 8 cores, nothing
else running on the machine; `/usr/bin/time -v bash .ci/run`): exit 0, SIGNOFF OPEN, 1 hour 36
minutes 8 s of wall and 475.7 minutes of user CPU (plus 1.4 of system), against the 60 minutes
and 360 CPU-minutes that CI must keep: both missed. signoff's spec check took 5628 s and its
faults check 77 s (both faults caught; 409 s in the CI run of commit ca1568a: the divider fault's
reruns now stop after the divider's deck); the tests (439, 51 s), the installs and signoff's
other checks the rest. Each bench's run (CPU as the bench prints it in cpu_s; wall from the spec
check's start, 18:16 UTC, to the run folder's command log):

| bench | corner | CPU (s) | wall (min) | what it printed |
|---|---|---|---|---|
| osc | tt | 2424 | 39.6 | every row met |
| osc | ss (125 C) | 2226 | 37.7 | every row met |
| osc | ss (-40 C) | 2382 | 39.1 | every row met |
| osc | ff | 2668 | 41.9 | every row met |
| model | tt | 1505 | 26.8 | every row met |
| model | ss | 1586 | 28.0 | relock missed (264 ns; pending) |
| model | ff | 1878 | 31.8 | every row met |
| loop | tt | 13412 | 93.6 (its own count: 5539 s, 2553 s before the closed runs) | every row met at tt but inj_timing (26.8 ps; pending) |
| loop | ss, ff | under 1 each | 0 | stops at once by design (SUCIL_CORNERS; pending loop_cost) |
| logic, reset | (no corner) | 93 | about 2 | 22 cases, 0 failures; unknown_bits 0 |
| faults | | | 1.3 (77 s) | both caught |

The same benches took 1.8 to 2.0 times the CPU of the CI run of commit ca1568a (osc 1171 to 1399
s there, model 794 to 960, loop 7400), run for run, so this machine ran about twice as slow as on
that day; the loop at tt sets the wall alone (its pre-stage 43 minutes, its closed runs 50), and
the time-outs raised in commit 858a3ad were needed: the model runs took 26.8 to 31.8 minutes
against the 25 set before, and the osc run at ff 41.9 against 40. The loop's own time-out is 110
minutes. What would bring the run under 60 minutes on such a day is a loop bench of about half
its present cost (pending loop_cost); nothing in this session cut it.

### The landing CI run of commit a9d450f: failed after 103.5 minutes

The CI that ran on landing commit a9d450f (the configuration of commit d5ad88a above, the later
commits changing docs and the benches outside CI) failed after 6210 s: `signoff run` ended
SIGNOFF FAIL with the spec check failed and the faults check failed on circuit_div_load_bit,
"spec:divider_ratios fails without the fault too", so divider_ratios gave no passing figure in
the spec check. The part of that run's output that was read here does not name the failed rows
or the corner. In the CI run of commit d5ad88a on the day before (stopped by hand, above) the
model bench at tt was stopped by signoff at its 25-minute time-out while its injection run
inj12 was still going (its run folder's last file at 24 minutes 50 s; inj12 alone took 12
minutes of wall there against 106 to 161 s of CPU on a quieter machine), and the osc runs ended
after 36 to 40 minutes against their 40-minute time-out: a slower day of this machine (the
same bench files took 1.7 to 1.9 times the CPU of the CI run of commit ca1568a) puts both
benches at or past their time-outs.

What changed for it (commit 858a3ad): the osc and model benches' ngspice run at nice 10 instead
of 5, so that the loop bench's chain, which sets the wall, takes more of the machine; the model
bench's block stage runs three decks at once instead of two (its injection runs, which wait for
the free runs, stay two); and the time-outs, which guard a hung run, are 60 minutes for osc
and 40 for model (40 and 25 before), each with its reason in signoff/sucil.toml. No limit, row or
bench check changed. On a day as slow as that one the whole `signoff run` still takes well over
60 minutes: the loop bench's chain alone (pre-stage, then its closed runs side by side) took 40
minutes before its closed runs there, against 20 in the CI run of commit ca1568a.

### The CI run of commit 15df341 (the loop on the KLU solver)

46 minutes 37 s of wall and 250.4 minutes of user CPU: osc 1104 / 1012 / 1089 / 1212 s (tt, ss,
ss -40 C, ff), model 657 / 692 / 811 s, loop 5884 s and 38.3 minutes at tt with the same figures,
faults 472 s. The loop bench left KLU afterwards on a belief shown wrong since
(doc/notes/loop-klu.md); its speed is the lever to take back.

What a second loop corner would add: about 120 CPU-minutes (sparse) to the 290 and a second chain
of about 50 minutes beside the first: over the budget, so CI runs the loop at tt only.

### The CI run of commit 3e302cd (the session before)

Measured in one whole run of `.ci/run` in a clean clone with an empty HOME (commit 3e302cd, 8
cores, nothing else running; `time bash .ci/run`): 57 minutes 18 s of wall in all and 257.6
minutes of user CPU (plus 0.7 of system). signoff's spec check took 3045 s and its faults check
370 s; the tests, the installs and signoff's other checks the rest. Each bench's run (folder
build/signoff/sucil/spec/BENCH/CORNER; CPU as the bench prints it in cpu_s, wall from its
folder's first and last file):

| bench | corner | CPU (s) | wall (min) | what it printed |
|---|---|---|---|---|
| osc | tt | 1058 | 16 | every row met |
| osc | ss (125 C) | 977 | 15 | every row met |
| osc | ss (-40 C, rows range_high_cold and phase_order_cold) | 1041 | 16 | every row met |
| osc | ff | 1135 | 17 | every row met |
| model | tt | 649 | 10 | every row met |
| model | ss | 682 | 11 | cold_start, relock, loop_bandwidth missed (pending) |
| model | ff | 824 | 13 | every row met |
| loop | tt | 7090 | 50 | failed: the loop did not lock (the selection left the crossing 54 ps outside the DCDL's range; mended since, below) |
| loop | ss, ff | 0.3 each | 0 | stops at once by design (SUCIL_CORNERS; pending loop_cost) |
| logic | (no corner) | 50.5 | 1 | 21 cases, 0 failures |
| reset | (no corner) | 0.1 | 0 | unknown_bits 0 |
| faults (circuit_div_load_bit: the model bench at three corners; logic_loss_keeps_injection: the logic bench) | | | 6 (370 s) | both caught |

The loop bench at tt is the longest run and sets the whole run's wall: everything else ends
within 17 minutes. Its cost by run is in doc/loopbench.md; in this CI run its closed runs took
1527 to 1558 s each (settled, pump, inlock, side by side) after a 24-minute pre-stage. The
mended bench adds one check run (trim_a2, about 6 minutes) where the first selection misses the
DCDL's range, as it does at tt: run lt1 (`signoff sim signoff/sucil.toml loop --corner tt`,
commit 32fc744, the machine otherwise idle) took 6781 s of CPU and 2734 s of wall (1283 s before
the closed runs, trim_a2 264 s of it), and met lock_typical, count_typical, power, spur_aux,
start_error and model_agreement at tt. A whole `.ci/run` with the mended bench was not run here
(the session's time ran out); by the figures above it takes about 57 to 63 minutes of wall and
about 255 CPU-minutes, the loop at tt setting the wall.
