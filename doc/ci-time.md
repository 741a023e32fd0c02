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

### The CI run of the final commit (0f59427)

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

## The plan recounted from these costs (issue "Every locked row at every corner inside CI's hour", item 6)

Costs of the loop bench's runs at one corner on this day (runs base_tt and the CI run at tt,
l13_ss and l13_ff beside other runs; doc/loopbench.md section 12), CPU seconds:

| part | tt | ss | ff |
|---|---|---|---|
| pre-stage (band scans, operating points, wrelax, sampler decks, balance, trim_a and trim_a2, xfer, trim_b) | about 1670 | about 1620 | about 1600 |
| settled (whole deck, 80 ns at 100 points a cycle) | 1236 | 1111 | 1364 |
| pump (the same, injection off) | 1234 | 1123 | 1337 |
| in-lock (whole deck, 44 ns at 200 points a cycle) | 1204 | 1087 | 1230 |
| the corner | 5342 | 4941 | 5526 |

The loop at ss and ff on today's whole-transistor path would add about 175 CPU-minutes to the
280 measured: 455, over the 300. The specification's two runs at every corner (a settling run
with the oscillator and dividers behavioural, about 4 s of CPU a simulated ns, 30 to 50
reference cycles: 500 to 800 s; then the whole deck for about 19 reference cycles, 76 ns at 100
points a cycle: about 1160 s), with today's pre-stage, come to about 3500 s a corner: 3 x 58 +
20 (the injection-off step at tt) = about 195 CPU-minutes for the loop, and about 370 for the
whole run. It fits only with the whole deck cheaper (phsnap and pmux are 37 % of its devices:
12 sense flops and a 12:1 multiplexer with a polarity choice would take about 40 % off every
whole-deck nanosecond, about 800 s a corner) and the pre-stage cut (the transfer run xfer,
about 240 s, goes once the settling run gives the start; the next issue's in-place calibration
replaces trim_a, trim_a2 and trim_b, about 700 s): about 2000 s a corner, the loop about 120
CPU-minutes over three corners and the whole run about 295. Not built in this session
(signoff/pending loop_cost).
