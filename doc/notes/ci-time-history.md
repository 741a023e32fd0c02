# Earlier CI runs: what each run cost

The sign-off run's earlier CI runs and the runs stopped by hand, moved here from "SUCIL: what
each run costs, and what CI runs" (the design review of the fourth landing, R21, and its issue's
item 6: the cost table keeps the present run, the history goes to a note). Each section is as it
was written after its run; the figures are those runs' own. The runs of commits 4a627ae and
0f59427 ran the loop at tt on the whole-transistor path, before the specification's two runs.

## The CI run of commit ca1568a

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

## The CI run of commit 4a627ae (the loop at tt on the whole-transistor path)

Measured in one whole run of `.ci/run` in a clean clone with an empty HOME, a copy of shared/
beside it as CI has (commit 4a627ae, 8 cores, nothing else running on the machine; `/usr/bin/time
-v bash .ci/run`, started 23:51 UTC on 21 December): exit 0, SIGNOFF OPEN, **43 minutes 27 s of
wall and 280.4 minutes of CPU** (16766 s user, 58 s system), inside the 45 minutes and 300
CPU-minutes. The tests (481, 20 s), the installs and signoff's other checks took the first
minute; signoff's spec check 2260 s (19 of 31 items passed, every other on the open list); its
faults check 322 s (3 of 3 caught). `signoff run` ran with `-j 12`, so the loop bench started at
once beside osc, osc_mm, model and jitter at ss. The day's speed: the model bench, whose files
did not change, took 581 / 614 / 720 s of CPU at tt / ss / ff, against 794 / 850 / 960 s in the
CI run of commit ca1568a and 1505 / 1586 / 1878 s in that of commit 518a52f, and about the
review's run at commit 2a9b06d (32 CPU-minutes for the three); a day 2.4 times slower would put
this run near 104 minutes of wall, inside CI's 120.

Each bench's run (folder build/signoff/sucil/spec/BENCH/CORNER; CPU as the bench prints it in
cpu_s; start and end of the run folder from the spec check's start, in minutes):

| bench | corner | CPU (s) | start, end (min) | what it printed |
|---|---|---|---|---|
| osc | tt | 915 | 0, 26.0 | every row met |
| osc | ss (125 C) | 830 | 0, 24.3 | every row met |
| osc | ss (-40 C) | 890 | 0, 25.8 | every row met |
| osc | ff | 1019 | 0, 27.4 | every row met |
| osc_mm | tt | 991 | 0, 28.7 | 12.42 ps (phase_spacing missed; pending) |
| osc_mm | ss | 673 | 0, 23.2 | 13.22 ps (missed) |
| osc_mm | ff | 1546 | 0, 33.9 | 12.05 ps (missed) |
| osc_nom | tt / ss / ff | 174 / 159 / 283 | 14.5 to 30.2 | 0.411 / 0.530 / 0.322 ps (phase_spacing_nominal met) |
| model | tt | 581 | 0, 13.1 | every row met |
| model | ss | 614 | 0, 14.0 | relock missed (264 ns; pending) |
| model | ff | 720 | 0, 16.4 | every row met |
| jitter | tt / ss / ff | 321 / 324 / 401 | 0 to 27.8 | 1.369 / 1.909 / 0.991 ps (jitter met at ss; stretch met) |
| loop | tt | 5342 | 0, 37.6 (its own count: 2224 s, 987 s before the closed runs) | every row met at tt but inj_timing (3.30 ps; pending) |
| loop | ss, ff | under 1 each | 0 | stops at once by design (SUCIL_CORNERS; pending loop_cost) |
| logic, reset | (no corner) | 38 | 14.1, 14.5 | 22 cases, 0 failures; unknown_bits 0 |
| faults (circuit_div_load_bit: the model bench's divider deck at three corners; logic_loss_keeps_injection: the logic bench; circuit_tro_cc_wrong_stage: osc_nom at three corners) | | | 322 s after the spec check | all three caught |

The loop bench at tt sets the wall: its closed runs (settled, pump and in-lock, side by side)
took 1204 to 1236 s each after a 16-minute pre-stage; everything else had ended by 34 minutes.
After this run the benches' time-outs, which guard a hung run, were set from its walls with room
for a day 2.4 times slower (osc 90 minutes, model 60, osc_mm 90, osc_nom 40, jitter 60, loop 110:
signoff/sucil.toml gives each its reason); no row, limit or bench check changed with them.

### The CI run of commit 0f59427

The same `.ci/run` again on the final commit of the session (the commits after 4a627ae change
comments, docs, one figure that was computed and never printed, and the benches' time-outs):
exit 0, SIGNOFF OPEN, 46 minutes 4 s of wall and 311.4 CPU-minutes (18620 s user, 63 s system),
spec check 2452 s (19 of 31 items passed), faults check 284 s (3 of 3 caught); the loop at tt
printed the same figures as in the run above (5764 s of CPU). The machine ran about 12 % slower
than an hour before: the unchanged model bench took 653 / 675 / 820 s against 581 / 614 / 720 s,
and every bench about as much more (osc 980 to 1182 s, osc_mm 790 / 1139 / 1655 s, osc_nom 196
to 301 s, jitter 363 to 462 s). So the run sits at the edge of the 45 minutes and 300
CPU-minutes: inside on the quieter of the two days' hours, just over on the other (signoff/pending
ci_margin).

## The CI run of commit bb53a39 (the specification's two runs, the loop at tt)

Measured in one whole run of `.ci/run` in a clean clone with an empty HOME, a copy of shared/
beside it as CI has (commit bb53a39, 8 cores; `/usr/bin/time -v bash .ci/run`, started 04:32 UTC
on 22 December; for its first 12 minutes one more ngspice run of this work ran beside it, the
scratch run build/h200_tt, about 12 CPU-minutes, not counted in the CPU below): exit 0, SIGNOFF
OPEN, **49 minutes 10 s of wall and 306.4 minutes of CPU** (18317 s user, 68 s system): over
the 45 minutes and 300 CPU-minutes. The machine ran slow that day: the benches whose files did
not change took 17 to 28 % more CPU than in the CI run of commit 4a627ae on a quiet day (model 695
/ 721 / 864 s against 581 / 614 / 720; osc 1137 / 1030 / 1117 / 1238 against 915 / 830 / 890 /
1019; osc_mm 1217 / 840 / 1926 against 991 / 673 / 1546; jitter 397 / 384 / 477 against 321 /
324 / 401), about 22 % in the mean. Taken back by that factor, the run comes to about 251
CPU-minutes and 40 minutes of wall, inside the budget, but that is an estimate, not a quiet
day's measurement (signoff/pending ci_margin). The tests (496, 24 s), the installs and signoff's
other checks took the first minute; the spec check 2609 s (19 of 31 items passed, every other
on the open list); the faults check 312 s (3 of 3 caught).

Each bench's run (folder build/signoff/sucil/spec/BENCH/CORNER; CPU as the bench prints it in
cpu_s):

| bench | corner | CPU (s) | against commit 4a627ae's quiet day | what it printed |
|---|---|---|---|---|
| osc | tt / ss (125 C) / ss (-40 C) / ff | 1137 / 1030 / 1117 / 1238 | +24 / +24 / +26 / +21 % | every row met |
| osc_mm | tt / ss / ff | 1217 / 840 / 1926 | +23 / +25 / +25 % | 12.42 / 13.22 / 12.05 ps (phase_spacing missed; pending) |
| osc_nom | tt / ss / ff | 213 / 198 / 362 | +22 / +25 / +28 % | 0.411 / 0.530 / 0.322 ps (met) |
| model | tt / ss / ff | 695 / 721 / 864 | +20 / +17 / +20 % | every row met but relock at ss (264 ns; pending) |
| jitter | tt / ss / ff | 397 / 384 / 477 | +24 / +19 / +19 % | 1.369 / 1.909 / 0.991 ps (met) |
| loop | tt | 4524 (wall 2033 s: pre-stage 593 s, then the closed runs) | 5342 on the whole-transistor path | every row met at tt but inj_timing (3.97 ps) and model_agreement (29.5 %); pending |
| loop | ss, ff | under 1 each | | stops at once by design (SUCIL_CORNERS; pending loop_cost) |
| logic, reset | | 52 | | 22 cases, 0 failures; unknown_bits 0 |
| faults | | 312 s of wall after the spec check | | all three caught |

### The CI run of commit 2171db3

The same `.ci/run` again, on the commit after bb53a39 (it changes documents and signoff/pending
only), nothing else running on the machine, started 05:26 UTC: exit 0, SIGNOFF OPEN, **46
minutes 19 s of wall and 299.5 CPU-minutes** (17901 s user, 67 s system): inside the 300
CPU-minutes, over the 45 minutes, on the same slow day (the model bench 698 / 743 / 866 s). The
spec check 2396 s (19 of 31 items passed), the faults check 354 s (3 of 3 caught). Each bench's
CPU: osc 1094 / 1011 / 1073 / 1220 s (tt / ss / ss -40 C / ff), osc_mm 1181 / 808 / 1754, osc_nom
199 / 182 / 316, model 698 / 743 / 866, jitter 381 / 392 / 465, loop at tt 4409 (bsettle 397,
lock 619, lstep 963, pump 1368; 32.9 minutes of wall), logic 50. The loop printed the same
figures as in the run above, to every digit.

## The CI run of commit 3ed1167 (the model bench's relock runs with 20 us of trim)

Measured in one whole run of `.ci/run` in a clean clone with an empty HOME, a copy of shared/
beside it as CI has (commit 3ed1167, 8 cores, nothing else running; `/usr/bin/time -v bash
.ci/run`, started 21:35 UTC on 22 December): exit 0, SIGNOFF OPEN, **44 minutes 51 s of wall
and 299.8 minutes of CPU** (17918 s user, 69 s system): inside the 45 minutes and the 300
CPU-minutes, on a day as slow as that of the CI run of commit bb53a39 (doc/notes/ci-time-history.md):
the osc bench, whose files did not change, took 1152 / 1045 / 1117 / 1240 s against 1137 / 1030 /
1117 / 1238 s then, and 915 / 830 / 890 / 1019 s on the quiet day of commit 4a627ae. So this is
not a quiet day's measurement either (signoff/pending ci_margin). The tests (503, 22 s),
the installs and signoff's other checks took the first minutes; the spec check 2393 s (19 of 32
items passed, every other on the open list); the faults check 270 s (3 of 3 caught).

Each bench's run (folder build/signoff/sucil/spec/BENCH/CORNER; CPU as the bench prints it in
cpu_s):

| bench | corner | CPU (s) | against commit 4a627ae's quiet day | what it printed |
|---|---|---|---|---|
| osc | tt / ss (125 C) / ss (-40 C) / ff | 1152 / 1045 / 1117 / 1240 | +26 / +26 / +26 / +22 % | every row met |
| osc_mm | tt / ss / ff | 1181 / 845 / 1672 | +19 / +26 / +8 % | 12.42 / 13.22 / 12.05 ps (phase_spacing missed; pending) |
| osc_nom | tt / ss / ff | 198 / 181 / 295 | +13 / +14 / +4 % | 0.411 / 0.530 / 0.322 ps (met) |
| model | tt / ss / ff | 744 / 780 / 906 | (the bench changed: its relock runs hold 20 us of lock more) | every row met but relock at ss (240 ns) and the own row inj_after_trim (7.00 / 17.32 / 5.71 ps); pending |
| jitter | tt / ss / ff | 381 / 408 / 455 | +19 / +26 / +13 % | 1.369 / 1.909 / 0.991 ps (met) |
| loop | tt | 4475 (wall 2033 s: 614 s before the closed runs) | 5342 on the whole-transistor path | every row met at tt but inj_timing (3.97 ps) and model_agreement (29.5 %); pending |
| loop | ss, ff | under 1 each | | stops at once by design (SUCIL_CORNERS; pending loop_cost) |
| logic, reset | | 52 | | 23 cases, 0 failures; unknown_bits 0 |
| faults | | 270 s of wall after the spec check | | all three caught |

The loop at tt (the two-run path) in the run of commit bb53a39 (this run's loop printed the same
figures to every digit), its runs' CPU in seconds: band scans 104 + 109, operating point
37 + 40 + 43, wrelax 104, balance 22, trim_a 126, xfer 161, trim_b 205, the settling run 408
(160 ns with the stand-ins), lock 648 (36 ns), lstep 983 (56 ns), pump 1430 (80 ns, injection
off); its wall 33.9 minutes, set by the pump run beside the settling and step runs. The spec
check's wall was set by osc_mm at ff (its seed runs at nice 10 and its reruns at 2.5 ps ended
about 43 minutes in), then the faults' 5.2 minutes.

## The CI run of commit 1789341 (the gain count on both edges of fcnt_q)

Measured in one whole run of `.ci/run` in a clean clone with an empty HOME, a copy of shared/
beside it as CI has (commit 1789341, 8 cores, nothing else running; `/usr/bin/time -v bash
.ci/run`, started 23:45 UTC on 22 December): exit 0, SIGNOFF OPEN, **43 minutes 58 s of wall
and 291.5 minutes of CPU** (17421 s user, 68 s system): inside the 45 minutes and the 300
CPU-minutes, on a day slower than the quiet one: the osc bench, whose files did not change,
took 1089 / 991 / 1065 / 1190 s against 915 / 830 / 890 / 1019 s on the quiet day of commit
4a627ae (+17 to +20 %), and 1152 / 1045 / 1117 / 1240 s in the CI run of commit 3ed1167 two
hours earlier (doc/notes/ci-time-history.md). So this is not a quiet day's
measurement (signoff/pending ci_margin). The tests (508, 24 s), the installs and signoff's other
checks took the first minutes; the spec check 2337 s (20 of 33 items passed, every other on the
open list); the faults check 271 s (3 of 3 caught).

Each bench's run (folder build/signoff/sucil/spec/BENCH/CORNER; CPU as the bench prints it in
cpu_s):

| bench | corner | CPU (s) | against commit 4a627ae's quiet day | what it printed |
|---|---|---|---|---|
| osc | tt / ss (125 C) / ss (-40 C) / ff | 1089 / 991 / 1065 / 1190 | +19 / +19 / +20 / +17 % | every row met |
| osc_mm | tt / ss / ff | 1168 / 789 / 1721 | +18 / +18 / +11 % | 12.42 / 13.22 / 12.05 ps (phase_spacing missed; pending) |
| osc_nom | tt / ss / ff | 202 / 186 / 325 | +15 / +17 / +15 % | 0.411 / 0.530 / 0.322 ps (met) |
| model | tt / ss / ff | 674 / 713 / 854 (wall 896 / 992 / 1282 s) | (the bench changed since) | every row met but relock at ss (240 ns) and the own row inj_after_trim (7.55 / 17.32 / 5.71 ps); pending; loop_bw_count 4.03 / 5.52 / 4.63 MHz (met) |
| jitter | tt / ss / ff | 393 / 376 / 466 | +22 / +16 / +16 % | 1.369 / 1.909 / 0.991 ps (met) |
| loop | tt | 4385 (wall about 33 minutes) | 5342 on the whole-transistor path | every row met at tt but inj_timing (3.97 ps) and model_agreement (29.5 %); pending |
| loop | ss, ff | under 1 each | | stops at once by design (SUCIL_CORNERS; pending loop_cost) |
| logic, reset | | 46 | | 23 cases, 0 failures; unknown_bits 0 |
| faults | | 271 s of wall after the spec check | | all three caught |

The loop at tt (the two-run path) printed the same figures as in the runs of commits bb53a39
and 3ed1167 (the band search now counts both edges of fcnt_q: counts 197 to 245 against a target
of 192, band 3, gain count 26, code 2, the same band and code as before), its runs' CPU in
seconds: band scans 102 + 107, operating point 38 + 40 + 39, wrelax 98, balance 22, trim_a 115,
xfer 138, trim_b 206, the settling run 403 (160 ns with the stand-ins), lock 619 (36 ns), lstep
948 (56 ns), pump 1397 (80 ns, injection off). The spec check's wall was set by osc_mm at ff
(its seed runs at nice 10 and its reruns at 2.5 ps), then the faults' 4.5 minutes.
