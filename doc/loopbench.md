# The loop bench: what each run costs, and the flow

The loop bench (`signoff sim signoff/sucil.toml loop`, scripts/sucil.py) runs the whole SUCIL
deck on transistors: every leaf block of the IP (spice/) plus the levels above, a bench reference
driver and the fabric loads. This page gives what each kind of run costs on this machine (8
cores shared with other work), where the time goes, and the flow that replaced the first cut's,
with its CPU and wall plan per corner. Every figure names its run; all are from the schematic
(transistors) at the typical corner (tt, 0.70 V, 25 C) unless it says otherwise. CPU times are
one ngspice thread's user + system time; on this machine a run's CPU time itself grows with the
load beside it (the same 1.5 ns of the whole deck took 34 s of CPU at a load average near 6 and
52 s near 11), so every figure gives the load it was measured at.

## 1. The first cut's runs (before this change)

The first cut's flow (commit ad74d06, scripts/sucil.py) ran, at tt, one after another:
three free runs of the whole deck side by side (22 ns each, 200 points an output cycle, each
started from the stand-in operating point with uic, measured from 10 ns after the rings had
relaxed), two or more check runs one at a time (22 ns each, the same start), then the settled
run (7 ns of relaxation, then 20 reference cycles with the loop closed: 87 ns) beside the
step-halving run (a check run again at 400 points a cycle, 22 ns).

| run (first cut) | simulated | points a cycle | wall, run alone | wall beside the other benches (review of the first loop) |
|---|---|---|---|---|
| free run (x3, side by side) | 22 ns each | 200 | about 8 min each | 15 min |
| check run (x2, one at a time) | 22 ns each | 200 | 9 and 8 min | 13 and 16 min |
| step-halving run | 22 ns | 400 | (beside the settled run) | 23 min |
| settled run | 87 ns | 200 | 41 min | over 50 min, stopped by the 95-minute time-out |
| whole bench | | | about 75 min | over 95 min (time-out) |

The wall times "run alone" are the first cut's own log (README, datasheet); "beside the other
benches" are the review's rerun in a clean clone (design review R13). Those runs were not
repeated here (the plan allows the whole 75-minute bench once, and its per-run costs follow
from the per-ns figures below: 22 ns x 25 to 34 s = 9 to 12.5 CPU minutes a free or check run,
87 ns x 25 to 34 s = 36 to 49 CPU minutes for the settled run).

## 2. The whole deck per simulated ns, and where the time goes

Scratch decks written by the bench's own deck code (Loop.free_deck of the first cut), tt, free
run (pump and injection off), one thread, trap; CPU seconds per simulated ns, measured over the
1.5 ns segments that follow the first 1 ns (ngspice's own `rusage` at `stop when` points):

| points an output cycle (step) | CPU s / ns, load ~6 (runs c200s, c100s) | CPU s / ns, load ~11 (runs q2) | Newton iterations a step |
|---|---|---|---|
| 400 (0.83 ps) | (ring deck only: 11 s/ns, run `half` of the flow below, load ~6) | | |
| 200 (1.67 ps) | 22.7 and 24.9 | 34.4 | 4.0 |
| 100 (3.33 ps) | 13.6 and 13.3 | 23.0 | 4.5 |
| 50 (6.67 ps) | fails: "timestep too small" (doc/notes/loop-50-points.md) | | |

Where the time goes (ngspice `rusage all`, same runs): evaluating the devices ("matrix load")
takes 85 to 87 % of the analysis time, factoring and solving the matrix about 9 %. The deck has
4842 equations: 1195 circuit nodes, 31 source branches and 3616 inner nodes of the 1808
BSIM-CMG devices (two each, `#di` and `#t`). Every device is evaluated at every Newton iteration
of every step, so a block's share of the CPU time is its share of the devices:

| block | devices | share |
|---|---|---|
| phsnap | 390 | 21.6 % |
| pmux | 382 | 21.1 % |
| tro (3 rings, capbanks, injection switches) | 228 | 12.6 % |
| phbuf x24 | 192 | 10.6 % |
| div | 182 | 10.1 % |
| pfd | 104 | 5.8 % |
| fabric drivers x24 (kit BUFx4, schematic netlist) | 96 | 5.3 % |
| pgen | 52 | 2.9 % |
| fcnt | 50 | 2.8 % |
| cp | 37 | 2.0 % |
| dcdl | 33 | 1.8 % |
| sampler | 27 | 1.5 % |
| repbias | 21 | 1.2 % |
| reference input buffer, bench reference driver (kit inverters) | 12 | 0.7 % |
| lpf (preset switches) | 2 | 0.1 % |

Check by leaving blocks out (scratch runs `b200_*`, each block in turn replaced by its
benches/behav stand-in, only to measure; 1.5 ns at 200 points a cycle continuing a 0.5 ns state,
load 10 to 11): CPU s for the segment, whole deck 51.5; tro out 37.0; pmux out 46.4; phsnap out
47.2; dcdl, pgen, fcnt, repbias, div, pfd, sampler out 55 to 66 (above the whole deck's own
figure: the load moved more than these blocks weigh). The cp and lpf stand-ins left no start
state (their operating point failed) and were not measured. Under load the scatter (about
+-20 %) hides any block under ~10 %; the device count is the figure to plan with.

## 3. Starting a run from an earlier run

Two ways were tried on the whole deck at tt (scratch runs `snap`, `st1`, `st2_*`):

- ngspice's snapshot commands (`snsave` at 1.5 ns, then `snload` of the same circuit in a new
  ngspice and `resume`): the continued run did not follow the run that went on in one piece:
  its periods came out about 1.5 ps shorter, and its fifth stage-1 crossing after the restart
  lay 6.6 ps from the other's. ngspice's source calls these commands "very experimental"; they
  do not continue these decks faithfully, and they cannot change the step or a source, which
  the flow needs.
- every node's voltage at the end of the earlier run (ngspice's `wrnodev`, `.ic v(node) = value`
  for every node) as .ic in the next deck. With uic the devices' inner nodes (`#di`, which .ic
  cannot reach) start at 0 V and kicked the ring by 27 ps; without uic, an operating point with
  every node held by its .ic settles only those inner nodes (3 iterations), and the continued
  run crossed zero within 1 fs of the run that went on in one piece over 2.5 ns (tt, 200 points
  a cycle). This is what the bench does.

A continued run at the same vctrl needs no relaxation: its period was flat to 4e-6 from its
first reference period (scratch run `drift`, ring deck, 24 ns from the end of rop2 at
0.3445001 V: 333.4261, 333.4247, 333.4249, 333.4252, 333.4251 ps a cycle, each over one
reference period). After a move of vctrl the rings take a few ns to settle (about a fifth of a
move's effect was still to come 2 to 6 ns after an 85 uV move); the operating-point search
therefore makes each move smaller than the last.

## 4. The flow (scripts/sucil.py, this change)

See the docstring of scripts/sucil.py for the steps. The runs at tt, and what each cost, from
`python3 scripts/sucil.py loop` run at tt with the environment that signoff gives a command
bench (SIGNOFF_HEADER and SIGNOFF_NETLIST from a `signoff sim` of this branch), outside `signoff
sim` itself, in run folders build/flow3 to build/flow8 (load average 6 to 11 beside other
simulations):

| run | deck | simulated | points a cycle | CPU | wall | what reads it |
|---|---|---|---|---|---|---|
| start0 (operating point of the stand-in deck) | stand-ins for dcdl, pgen, sampler, pmux, div, pfd, phsnap | op | | ~2 s | ~3 s | the start of wrelax and rrelax |
| wrelax (from the start, uic) | whole | 6 ns | 200 | 197 s | 199 s | the first choice of selection; the check run's digital state |
| rrelax (from the start, uic), beside wrelax | ring | 10 ns | 200 | 73 to 90 s | 94 to 111 s | first frequency point |
| rop0 .. rop4 (each continues the last) | ring | 6 ns each | 200 | 36 to 61 s each | 36 to 85 s each | operating point to 2e-5 (5 runs at tt) |
| half, beside release | ring | 6 ns | 400 | 66 to 80 s | 69 to 92 s | step_halving_rel |
| release | ring | 1.5 ns | 200 | 11 to 13 s | 15 to 27 s | preset_release_mv |
| rop100_0, rop100_1 | ring | 6 ns each | 100 | 23 to 30 s each | 25 to 30 s each | the pump run's operating point |
| check0, check1 | whole | 11 ns each | 200 | 294 to 336 s each | 297 to 337 s each | frequency (whole deck), selection and code, sampler |
| settle, beside pump (whole-transistor path) | whole | 44.9 ns | 200 | 1341 s | 1567 s | start error, first 10 edges (injection on) |
| pump | whole | 84.9 ns | 100 | 1472 s | 1692 s | injection-off step response, vctrl's direction |
| settled, beside pump_half (whole-transistor path) | whole | 40.25 ns | 200 | 1177 s | 1512 s | drift, count, spurs, injection error, power |
| pump_half | whole | 16.9 ns | 200 | 521 s | 836 s | the pump run's step-halving check |
| xfer (two-run path) | ring | 25.5 ns | 200 | 156 to 192 s | 170 to 196 s | the injection's phase transfer (stand-in fit) |
| bcal (two-run path) | rings and divider as stand-ins | 2.2 ns | 200 | 46 s | 46 s | the stand-ins' fb timing against the check run's (one delay correction) |
| bsettle (two-run path) | rings and divider as stand-ins | 41.2 ns | 200 | 1004 to 1011 s | 1004 to 1012 s | start error, first 10 edges (behavioural) |
| tsettled (two-run path) | whole | 41.2 ns (45.2 ns from this change on: one cycle more) | 200 | 1184 s | 1185 s | count, correction, spurs, injection error, power |

Each later folder reused the earlier one's runs whose deck text had not changed (a development
aid outside the bench); where a run ran in more than one folder the table gives the range. The
bench has not yet run in one piece under `signoff sim` with this flow.

Per simulated ns from these runs: the whole deck 27 to 31 s of CPU at 200 points a cycle
(check runs, settle), 17.3 s at 100 (pump); the ring deck 6 to 10 s at 200, 4 to 5 s at 100,
11 to 13 s at 400: the ring deck costs about a third of the whole deck, as its devices (604
of 1808) say.

What changed against the first cut, and what each change saved at tt:
- no run relaxes the rings again: only wrelax and rrelax start from the stand-in state; a
  free run of the first cut (22 ns, of which 10 ns relaxation) becomes a 6 ns run of the ring
  deck (about 45 s of CPU against about 9 to 12 minutes);
- the operating point is searched on the ring deck (a third of the cost) and confirmed on the
  whole deck by the check run, which it needs anyway; the ring deck runs 1.5e-5 fast against the
  whole deck at tt (check0 against rop4), more than the 1e-5 that would let it stand alone, so the
  check runs move vctrl by the whole deck's own error (check1: -7.3e-6);
- the step-halving check is a 6 ns ring-deck run (66 to 80 s) instead of a 22 ns whole-deck run
  at 400 points a cycle (23 minutes beside the other benches);
- the injection-off step run runs at 100 points a cycle from its own operating point (50
  points a cycle fails: doc/notes/loop-50-points.md), with a short check at 200;
- runs go side by side in pairs (JOBS = 2 here, the plan's limit; CI may set SUCIL_JOBS).

## 5. Plan per corner (CPU and wall)

Measured at tt (the table above, load 6 to 11), CPU minutes and minutes of wall at JOBS = 2;
ss and ff are not run yet (the band plan and Kvco change with the oscillator's repairs) and are
planned at the same cost, which the first ss and ff runs must confirm.

| stage | runs | CPU min | wall min |
|---|---|---|---|
| start | start0, wrelax beside rrelax then rop0 .. rop4 | 8.5 | 5.5 |
| step checks | half beside release, rop100 x2 | 2.4 | 1.8 |
| check runs | check0, check1 (one when the first choice holds) | 10.7 | 10.7 |
| two-run path (SUCIL_PATH=two) | xfer, bcal, bsettle, tsettled, beside pump then pump_half | 63 | 42 to 45 (xfer, bcal, bsettle, tsettled in a row beside pump) |
| whole-transistor path (the default, `make loop`) | settle then settled, beside pump then pump_half | 75 | 50 (settle then settled beside pump then pump_half) |
| corner, two-run path | | 85 | 60 to 63 |
| corner, whole-transistor path | | 97 | 68 to 72 |

So the flow does not yet fit the plan's budget (150 to 200 core-minutes and 45 minutes of wall
for the three corners): at three corners side by side it needs 255 to 290 core-minutes and over
an hour of wall. The two-run path saves little here (section 6), and at tt its transistor cycles
start off lock, so the bench's default stays the whole-transistor path. What each remaining lever is worth, from the same figures:

- the injection-off step run (pump) is the largest single run: 85 ns at 100 points a cycle,
  25 CPU minutes. At 50 points a cycle it would take about half, but the whole deck stops there
  (doc/notes/loop-50-points.md); making 50 points a cycle run is worth about 12 CPU minutes a
  corner.
- the settling run of the two-run path still carries every block but the rings and the
  divider: about 77 % of the whole deck's devices. It saves less than the specification's
  two-run path expects, since phsnap (390 devices) and pmux (382) together are 43 % of every
  whole-deck run (section 2); a cheaper phsnap or pmux (their owners' choice) cuts every
  whole-deck run by as much as they shrink.
- the operating point on the ring deck takes five runs at tt because each move of vctrl leaves
  a few ns of settling; a first point from a settled relaxation (or the model's vctrl and gain)
  would save two or three of them (2 CPU minutes).
- one check run instead of two when the first choice is right: wrelax's prediction was 7.3 ps
  off at tt (its rings had not settled their phase buffers' self-bias), so the first check run
  moved the selection; 5.5 CPU minutes.
- CI may run the loop bench with SUCIL_JOBS = 3: the pump run then no longer shares a pair, and
  the wall time of a corner drops to the longer of the pump run (28 min) and the rest.

## 6. What the flow gave at tt

From the whole-transistor path (build/flow5, SUCIL_PATH=whole; schematic, tt). Figures marked
"recomputed" come from that run's waveforms through this change's final measurement code (phase
errors timed half a reference period before each reference edge, sucil.phase_errors; the
injection error against the ring's own crossing, measure.inj_err_free_ps), which the run
itself printed with the earlier code:

| figure | value |
|---|---|
| operating point (whole deck, check1) | vctrl 0.3444574 V, f -7.3e-6 from 3.0 GHz |
| ring deck against whole deck (rop4 against check0, same vctrl) | -1.49e-5 (the ring deck fast) |
| oscillator gain from the last two ring-deck points | -14.5 GHz/V (rop2, rop3) to -18.7 GHz/V (rop3, rop4) |
| step halving (ring deck, 400 against 200 points a cycle) | 1.05e-4 (limit 1e-4: step_halving_ok = 0) |
| 100 against 200 points a cycle (ring deck, same vctrl) | -3.04e-4; the pump run's own operating point +4.1e-5 |
| preset release, pump off | -0.164 mV |
| choice | selection 6, DCDL code 12, predicted error -0.30 ps |
| start error (recomputed) | 25.6 ps (printed by the run: 13.7 ps, timed on the edge that the first pulse delays) |
| lock drift, last 10 cycles | 0.54 ps |
| cycles a reference cycle | 12 and 12 |
| spur, auxiliary / main ring | -47.8 / -42.4 dBc (aux 5.5 dB under the main ring) |
| injection error: node's crossing (inj_err_ps) / ring's own crossing (recomputed) | 18.1 / 1.45 ps (doc/notes/loop-inj-err.md) |
| pulse width in place, samp against the pulse's centre | 78.4 ps, -1.47 ps |
| PFD in lock (buffered reference - fb), vctrl's move over the settled run | -3.0 ps, -0.010 mV (the right sign) |
| power from vdd | 2.05 mW |

Phase error at each of the first 20 reference edges after the loop closes (ps; recomputed;
against the mean of the last 10; injection on: settle then settled):
-25.60 -14.76 -7.79 -3.49 -1.00 0.30 0.86 0.99 0.90 0.73 0.54 0.36 0.20 0.08 -0.02 -0.10 -0.17
-0.24 -0.29 -0.35.

The injection-off step (pump run, 100 points a cycle, build/flow6, the final code's close time;
its halving check pump_half of build/flow9): phase error at each of the first 20 edges (ps; the
step less what the output has caught up, timed half a reference period before each edge, this
change's final code): 25.00 24.38 23.39 21.85 20.25 18.39 16.65 14.90 13.30 11.78 10.47 9.20
8.16 7.23 6.37 5.65 5.09 4.65 4.26 3.92. vctrl rose 0.053 mV over the first ten edges (the
right way for a later reference; vctrl_right_way = 1) and the halving check moved the first
three edges' timing by 0.15 ps (0.38 ps in build/flow5's pair, with the earlier close time).

From the two-run path at tt (build/flow8: xfer, bcal, bsettle, tsettled; the pump runs of
build/flow6 and build/flow9, whose decks are the same; figures through this change's final
measurement code, tsettled judged over 9 cycles, since it ran one cycle short of 10, which this
change fixes):

| figure | value | run |
|---|---|---|
| injection phase transfer: fitted no-shift point, slope, fit residual | -4.0 ps, 0.30, 2.4 ps | xfer (ring deck, transistors) |
| the stand-ins' fb against the transistors' | -2.83 ps, taken into the divider stand-in's delay | bcal (stand-ins) |
| start error; where the settling run ends | 36.7 ps; the reference 16.3 ps from its balanced place, vctrl -0.087 mV | bsettle (stand-ins, behavioural) |
| cycles a reference cycle | 12 and 12 | tsettled (transistors) |
| lock drift over 9 cycles | 5.6 ps (over the 2 ps limit: started off lock) | tsettled |
| correction of the right sign | 1 (vctrl -0.027 mV against a PFD error of -2.8 ps) | tsettled |
| spur, auxiliary / main | -54.3 / -41.5 dBc (read while the phase still moved) | tsettled |
| injection error: node's crossing / ring's own crossing | 17.9 / 2.0 ps, still moving 4.5 ps | tsettled |
| power | 2.06 mW | tsettled |

Why the settling run ends off the transistors' lock point: in bsettle the ring stand-in's lock
sat at x = +1 ps (pulse after the crossing) against -2.4 ps on transistors, from the fit's
residual, and pulse_b fell 116.3 ps after the reference edge against 104.3 ps in the
transistor deck: the stand-in loads gb with 5 fF (tf_cg, an estimate of the injection switch's
gate), which delays pgen's pulse by 12 ps. Next step: fit tf_cg from the xfer run's pulse timing
(the ring deck has the real switch), then rerun.

## 7. This session: the bench end to end at tt; ff; ss stopped after the band scans

What changed in scripts/sucil.py (each failure has its note in doc/notes/):
- the merged analog top: the start-state deck carries rshunt 1 Gohm, retried at 0.1 Gohm
  (ss, ff), every transient 10 Gohm (kicksync; doc/notes/loop-kicksync-op.md); the pgen
  stand-in takes the half-step input;
- the trim aims the sampler's decision (samp plus its aperture, measured at the corner with
  the model's own sampler decks) at stage 1's falling crossing; the sampler's three decisions
  in the trim run choose the code as the logic's sign search does, and each is judged against
  the waveform an aperture after samp (doc/notes/loop-sampler-aperture.md);
- the injection's phase-transfer fit drops one misread pulse (doc/notes/loop-xfer-outlier.md);
- fixed code lists for the two operating-point searches (the decks no longer depend on which
  thread runs first); slow bands measured over the band's whole stretch (ss); the two-run
  path's stand-in count set before its parameters (a crash found by reading, not yet run);
- model_agreement runs the model's step pair (scripts/model.py step_params,
  measure_pump_pfd, step_pair at this corner, in one of the bench's slots).

How the runs were made: `signoff sim signoff/sucil.toml loop --corner tt --out
build/s3_tt2` ran the bench as far as the trim run (it then crashed on the trim run, fixed
since); the rest ran as `python3 scripts/sucil.py loop` with the environment that signoff gives
a command bench at that corner (its header and netlist), through a development wrapper that
is not committed: it reuses an earlier run's output where the deck text is the same, byte
for byte, and shares 4 ngspice slots between the corners (the plan's limit). So: tt in run
folder build/d3_tt (SUCIL_PATH=whole; scans, operating-point runs, wrelax, balance, half and
xfer reused from build/s3_tt2, whose costs are given), ff in build/d7_ff (auto path; the
pre-stage reused from earlier ff folders of the same code), ss in build/d5_ss (stopped after
the band scans and the first operating-point runs to leave the cores to tt and ff). The bench
has not run in one piece under `signoff sim` at any corner. Load average 8.5 to 11 throughout
(other simulations; this bench's ngspice at nice 5).

### Runs at tt and what each cost (schematic, tt 0.70 V 25 C)

| run | deck | simulated | points a cycle | CPU s | wall s | run folder |
|---|---|---|---|---|---|---|
| start0 .. start4 (start-state operating points) | stand-ins | op | | about 5 to 80 each | | s3_tt2 |
| scan0, scan1 (band scans at the two preset levels, side by side) | ring | 10.5 ns each | 100 | 76, 74 | 96, 96 | s3_tt2 |
| rop_0 .. rop_3 (operating point, converged at the 4th: +1.8e-6) | ring | 5.4 ns each | 200 | 82, 77, 61, 68 | 183, 100, 61, 68 | s3_tt2 |
| rop100_0 .. rop100_3 (the coarse step's point: -7.5e-6) | ring | 5.4 ns each | 100 | 47, 55, 44, 39 | 103, 115, 50, 40 | s3_tt2 |
| wrelax | whole | 6 ns | 200 | 200 | 319 | s3_tt2 |
| sampler (the model's sampler decks, 2 sweeps) | sampler alone | 2 x 17.2 ns | 0.5 ps step | about 25 | 29 to 73 | d3_tt |
| balance (PFD and pump) | 3 x PFD + pump | 9.3 ns | 200 | 57 | 133 | s3_tt2 |
| half (step halving) | ring | 5.4 ns | 400 | 124 | 273 | s3_tt2 |
| xfer (phase transfer, 11 pulses) | ring | 23.5 ns | 200 | 311 | 477 | s3_tt2 |
| trim_a (check run) | whole | 6.3 ns | 200 | 273 | 275 | d3_tt |
| trim_b (trim run on the sampler) | whole | 10.9 ns | 200 | 478 | 653 | d3_tt |
| settled (the step with injection on: 20 edges) | whole | 80.0 ns | 100 | 1564 | 2167 | d3_tt |
| inlock (10 cycles started at the equilibrium) | whole | 44.0 ns | 200 | 1504 | 2025 | d3_tt |
| pump (the step, injection off, pump on: 20 edges) | whole | 80.0 ns | 100 | 1630 | 2050 | d3_tt |
| pump_half (its halving check, 3 edges) | whole | 12.0 ns | 200 | 462 | 577 | d3_tt |
| model (measure_pump_pfd, Verilator build, two step runs) | | | | about 60 | about 90 | d3_tt |
| the corner in all | | | | about 7500 (125 min) | about 80 min | |

The whole-deck runs cost 25 to 45 s of CPU a simulated ns at 200 points a cycle and 20 s at
100 in these runs, more than section 4's 17 to 31 s: the load was higher. The closed runs are
70 % of the corner (5160 s); the pre-stage about 2300 s.

So the bench is over its budget by about 2.5 times in CPU (brief: about 50 CPU-minutes a
corner) and over the 35 minutes of wall a corner: CI at three corners would need about 375
CPU-minutes for this bench alone, more than the whole run's 360. Not mended this session.
The levers, largest first (figures from the table):
- the injection-off step (pump, 1630 s) and the injection-on step (settled, 1564 s) each take
  80 ns at 100 points a cycle: 50 points a cycle (doc/notes/loop-50-points.md) would halve
  both if the whole deck ran there;
- inlock (1504 s) repeats 10 cycles at 200 points a cycle only for the spurs and the
  injection's timing: 4 cycles would read both (the spur at 250 MHz needs one reference
  period) and save about 900 s, if lock drift and the count stay with the settled run;
- the two-run path's settling run keeps phsnap and pmux on transistors (43 % of the whole
  deck's devices): with their stand-ins as well (neither acts while the loop settles: the
  selection is held, phsnap is not read) it would cost about a quarter of the settled run;
- trim_b (478 s) waits up to a reference period for its first edge: a grid placed just after
  trim_a's end saves about a third of it.

### What the bench gave at tt (build/d3_tt, whole-transistor path, schematic)

| figure | value | row |
|---|---|---|
| band, pump code (as the logic chooses them) | band 1 (counts 101 / 94 against 96 +- 9), icp 2 (gain count 14) | |
| operating point | vctrl 0.3682601 V, whole deck +4.5e-6 from 3.0 GHz (trim_a); Kvco -13.1 GHz/V (ring deck, last two points) | |
| sampler's aperture (model's sampler decks) | 9.00 ps after samp | |
| selection, code from the sampler / from the timing | 18, 3 / 3 (2.13): trim_agree 1; decisions 1, 0, 0 at codes 2, 4, 3 | |
| sampler against the waveform an aperture after samp | 2 of 3 agree (code 2: q = 1, waveform 0) | |
| injection phase transfer (xfer) | no-shift point -8.66 ps, slope 0.240, residual 2.67 ps (one pulse dropped); pulse 79.0 ps wide, centre 6.86 ps after samp | |
| start error | 27.2 ps | start_error (min 20): met |
| lock drift, last 10 cycles | 0.68 ps (in-lock run: 0.70 ps) | lock_typical, lock_corners (max 2): met |
| cycles a reference cycle | 12 and 12 (in-lock run: 12 and 12) | count_typical, count_corners: met |
| spur, auxiliary / main | -50.9 / -42.7 dBc, 8.24 dB apart | spur_aux (max -35): met; spur_aux_below_main (stretch, min 8): met |
| injection error against the no-shift point / the ring's crossing / the node's crossing | 6.92 / 1.74 / 20.9 ps; moving 0.20 ps over the last cycles (limit 0.3) | inj_timing (max 3): missed |
| power from vdd | 1.65 mW | power (max 12): met |
| step halving (ring deck, 400 against 200 points) | 1.27e-4 (limit 1e-4: step_halving_ok 0) | |
| injection-off step: vctrl's move, first ten edges; halving check | +0.104 mV (the right way); 0.22 ps over 3 edges | |
| in-lock run: PFD error against the balance, vctrl's move | -0.44 ps, -0.015 mV (correction_right_sign 0: the move is the integrator settling from the start, not the PFD's 0.4 ps) | |
| model against transistors, injection on / off | 5.0 % / 25.5 % of the start error | model_agreement (max 20): missed |

Phase error at the first 20 edges (ps), injection on (settled run, against its final phase):
-27.24 -16.57 -8.96 -4.19 -1.40 0.22 0.79 0.89 0.79 0.61 0.42 0.25 0.12 0.02 -0.05 -0.10
-0.13 -0.15 -0.17 -0.19; the model from the same start: -26.90 -16.99 -10.14 -5.57 -2.64 -0.90
0.02 0.41 0.50 0.43 0.31 0.18 0.07 -0.01 -0.06 -0.09 -0.10 -0.10 -0.10 -0.09.
Injection off, pump on (the step less what the output has caught up): 25.00 24.45 22.95 20.40
17.49 14.62 11.81 9.28 6.76 4.60 3.06 1.56 0.49 -0.26 -0.90 -1.44 -1.79 -1.99 -2.09 -2.13; the
model: 25.00 23.67 20.76 17.06 13.14 9.34 5.89 2.89 0.38 -1.65 -3.24 -4.44 -5.31 -5.91 -6.28
-6.49 -6.57 -6.56 -6.48 -6.36. vctrl rose the same in both over ten edges (+0.104 / +0.105 mV),
but the model's first edges catch up about 2.4 times as fast: its proportional path (Icp R
Kvco) is stronger than the transistors' (repbias's pole between vctrl and the rings' bias, or
the pump's charge for a short PFD pulse, are the candidates; asked of the model's owner).
doc/plots/lock.png was first made from this run's settled run (scripts/plot_lock.py on
build/d3_tt); it now comes from run rm6_tt (section 13).

Why inj_timing misses: the sampler's flip puts its decision (samp + 9.0 ps) on the crossing,
which puts the pulse centre at samp + 6.86 ps = 2.1 ps before the crossing (0.45 ps before it
at the chosen code's step); the in-place transfer's no-shift point lies 8.66 ps before it. pgen
builds samp's lead for a no-shift point at -4.55 ps (inj bench), itself 4 ps from this fit,
whose zero is poorly fixed (slope 0.24: 1 ps of one pulse's shift moves it 4 ps). The attempts
are in doc/notes/loop-inj-err.md.

### The two-run path: its settling run alone, 4 edges (tt)

Under the load of these runs the auto rule predicts the whole-transistor settled run at 47
minutes of wall at tt (trim_a and trim_b's wall a ns), over the specification's 30: in CI the
bench will take the two-run path at every corner. That path has not run in one piece this
session. Its settling run was run alone (scratch run d9_bs: the tt pre-stage of d3_tt, then
bsettle with N_EDGES = 4 through a development wrapper that skips the other closed runs): it ran
16.0 ns at 100 points a cycle in 277 s of CPU, 17 s a ns against the whole deck's 20 (phsnap
and pmux stay transistors: doc/loopbench.md section 2), and its phase errors against its own
last edge were -24.9, -13.8, -5.0, 0 ps (the whole-transistor settled run's first edges: -27.2,
-16.6, -9.0, -4.2 against its final phase). The crash it would have hit (the divider stand-in's
count read before it was set) was found by reading and mended before this run.

### What the bench gave at ff (build/d8_ff, 0.735 V, -40 C; whole-transistor path, schematic)

The pre-stage reused ff runs of the same code (d4_ff, d7_ff; their costs: scans 77 and 80 s,
rop runs 50 to 88 s each, wrelax 211 s, trim_a 301 s, half 147 s, xfer 319 s, balance 52 s);
the path came out "whole" because the development wrapper reports a reused run's wall as 0,
which the auto rule read (trim_a's own 390 s for 6.3 ns would have chosen the two-run path).
The closed runs cost: settled 1657 s of CPU (2050 s wall), inlock 1522 s (1922), pump 1681 s
(2062), pump_half 479 s (704); the corner about 7200 s of CPU in all.

| figure | value | row |
|---|---|---|
| band, pump code | band 7 (counts 102 / 97), icp 1 (gain count 18); Kvco -12.6 GHz/V between the levels, -11.8 at the point | |
| operating point | vctrl 0.3932479 V, whole deck -1.8e-5 (trim_a) | |
| sampler's aperture; code from the sampler / from the timing | 6.39 ps; 14 / 14 (decisions 1, 0, 0 at codes 13, 15, 14; 2 of 3 agree with the waveform) | |
| injection phase transfer | no-shift point -14.2 ps, slope 0.19, residual 12.7 ps (pulses near the waveform's peaks, x = -74 and -61 ps, read -28.7 and +15.2 ps); pulse 57.7 ps | |
| start error; lock drift; cycles | 27.2 ps; 0.057 ps (in-lock run 0.094 ps); 12 and 12 | start_error, lock_corners, count_corners: met |
| spur, auxiliary / main | -58.8 / -44.1 dBc (14.7 dB apart) | spur_aux: met |
| injection error against the fitted no-shift point / the ring's crossing | 13.5 / 0.64 ps, moving 0.12 ps | inj_timing: missed (the fit's zero is not to be trusted at ff) |
| power | 2.27 mW | |
| injection-off step: vctrl; halving | +0.099 mV (the right way); 0.08 ps | |
| model against transistors, injection on / off | 29.2 % / 15.9 % | model_agreement: missed |

Injection on (transistors): -27.21 -15.69 -7.85 -3.47 -1.05 -0.07 0.30 0.36 0.31 0.22 0.15
0.09 0.04 0.01 -0.01 -0.03 -0.04 -0.06 -0.07 -0.09; the model: -28.44 -20.63 -15.27 -11.41
-8.51 -6.32 -4.64 -3.35 -2.36 -1.61 -1.04 -0.61 -0.29 -0.05 0.12 0.25 0.34 0.40 0.44 0.46 (the
model's injection pulls in slower: its transfer is the bench's fit, whose slope near the zero
is 0.19 and whose residual is 12.7 ps). Injection off: 25.00 24.23 22.28 19.78 17.23 14.59
12.06 9.60 7.53 5.51 3.72 2.18 0.88 -0.30 -1.08 -1.79 -2.32 -2.74 -3.08 -3.31; the model:
25.00 23.89 21.58 18.73 15.73 12.79 10.01 7.46 5.15 3.09 1.26 -0.35 -1.76 -2.98 -4.03 -4.93
-5.69 -6.32 -6.85 -7.28.

ss was not run past its band scans (build/d5_ss; doc/notes/loop-ss-band-search.md): the cores
went to tt and ff. Its closed-loop rows stay pending.

## 8. The CI run at tt and the mended bench (run lt1)

In the CI run of commit 3e302cd the bench ran at tt only (SUCIL_CORNERS, since its cost holds
CI's budget once; ss and ff stop at once) and its whole course took 7090 s of CPU and 50 minutes
of wall, but the loop did not lock: the selection chosen from wrelax left the crossing 54 ps
outside the DCDL's range (doc/notes/loop-sel-recheck.md). The mended bench chooses the selection
again from the check run and repeats it there. Run lt1 (`signoff sim signoff/sucil.toml loop
--corner tt --out build/lt1`, commit 32fc744, schematic, the machine otherwise idle; 6781 s of
CPU, 2734 s of wall):

| figure | value | row |
|---|---|---|
| band, pump code, selection, code (sampler; timing) | 3, 2, 17 (after 22), 19 (19; 18) | |
| start error | 28.4 ps | start_error: met |
| lock drift, last 10 cycles; in-lock run | 1.05 ps; 1.22 ps | lock_typical, lock_corners: met at tt |
| cycles a reference cycle | 12 and 12 | count_typical, count_corners: met at tt |
| spur, auxiliary / main | -41.2 / -37.2 dBc (3.97 dB apart) | spur_aux: met at tt; spur_aux_below_main (stretch): missed |
| injection error against the no-shift point / the ring's crossing; its movement | 5.50 / 5.34 ps; 0.11 ps | inj_timing: missed |
| power | 2.02 mW | power: met |
| injection-off step: vctrl's move; halving check | +0.109 mV; 0.07 ps | |
| model against transistors, injection on / off | 14.4 % / 10.1 % | model_agreement: met at tt |

Costs by run (s of CPU = wall): scans 71 and 74, operating-point runs 36 to 66 each, wrelax 173,
half 91, xfer 231, trim_a 245, trim_a2 264, trim_b 486, pump_half 427, and the closed runs
settled 1418, pump 1422 and inlock 1449 side by side (command.log of the run lists
every run).

## 9. This session: cheaper runs, the logic's own pump code, the three corners

What changed in scripts/sucil.py (each failure has its note in doc/notes/):
- every transient deck carried `.option klu noopiter` for most of the session: the operating
  point that each continued run solves went from about 100 s to about 30 s of CPU, the transient
  about 30 % faster on an idle machine; the bench went back to the sparse solver, keeping
  noopiter (the operating point in about half its CPU), on the belief that KLU read the rings
  4.3 % faster; the cause was noopiter itself on the uic scan decks (the start, not the solver:
  doc/notes/loop-klu.md, pending scan_start). Every run in the tables below except the last CI
  run (README, doc/ci-time.md) is a KLU run;
- the in-lock run judges 4 reference cycles instead of 10 (spurs, injection timing, power; lock
  drift and count come from the settled run on this path), after 4 lead cycles that it does not
  judge (doc/notes/loop-inlock-lead.md): 32 ns instead of 44;
- the operating-point search takes its gain only from points 1e-4 V apart and may use nine runs
  (ss: doc/notes/loop-op-noise.md); the runs at 100 points a cycle time their DCDL codes too (ff:
  doc/notes/loop-dcdl-codes.md);
- the band and pump-code rules use the RTL's reset values (T0 T1 T2 = 10 14 20, band_tol 12;
  doc/notes/loop-logic-mirror.md), held to rtl/sucil_regs.sv by a test;
- 67 points a cycle for the step runs was tried and stopped at ff (doc/notes/loop-50-points.md):
  the coarse step stays at 100.

Runs (`signoff sim signoff/sucil.toml loop --corner C --out build/NAME` with SUCIL_CORNERS=C,
schematic; run side by side with each other and with model and osc runs, load 7 to 13 on the 8
cores, so every CPU figure here is inflated against an idle machine):

| run | commit | corner | how it ended | CPU s | wall s |
|---|---|---|---|---|---|
| ltt3 | 7eef71a | tt | every transient ran; the model's step decks then stopped (the model's pump DC deck on KLU: singular matrix; that deck is on the sparse solver since) | 6010 | about 3100 |
| lss3 | 150b5a3 | ss | figures printed, then failed: the in-lock injection error moved 0.302 ps over 4 cycles after 1 | 5825 | |
| lff5 | ef3772c | ff | stopped: 67 points a cycle, "Timestep too small" in the first operating-point run | | |
| ltt7 | c7c982f | tt | figures printed, then failed: the in-lock injection error moved 0.433 ps over 4 cycles after 2 | 5923 | 2442 |
| lss6 | 8fdddc0 | ss | figures printed, then failed: moved 0.434 ps over 4 cycles after 2 | 5600 | |
| lff7 | c7c982f | ff | stopped: the settled run on KLU, "Timestep too small" at 7.1 ns (no sparse retry then) | 3480 before it | |

What the runs gave (the figures that the bench printed before it failed on the in-lock
movement; the rows are judged in the CI run, README):

| figure | tt (ltt7) | ss (lss6) |
|---|---|---|
| band, pump code (gain count), selection, code (sampler; timing) | 4, 2 (12), 17, 16 (no flip over the three codes; 16) | 0, 3 (9), 10, 26 (no flip; 26) |
| start error (ps) | 24.6 | 25.8 |
| lock drift over the last 10 cycles (ps); cycles a reference cycle | 0.49; 12 and 12 | 1.89; 12 and 12 |
| spur, auxiliary / main (dBc) | -40.1 / -36.2 | -33.3 / -30.3 |
| injection error against the no-shift point / the ring's crossing (ps) | 3.06 / 6.09 | 13.8 / 6.77 |
| power (mW) | 2.24 | 1.84 |
| model against transistors, injection on / off (%) | 8.9 / 7.3 | 14.1 / 4.3 |
| injection-off step: vctrl's move (mV); halving check (ps) | +0.118; 0.16 | +0.142; 0.24 |

At ss the settled run's phase error swings back through zero to -0.84 ps at the 20th edge (the
pump's slow tail) and the in-lock pulses move the other way, -7.02, -6.95, -6.72, -6.39 ps: there
the movement is the loop's own tail, not the injection's pull, so more lead cycles may not
serve; ss stays out of CI for its cost in any case, and its spur (-33.3 dBc) and injection timing
miss their rows (the pulse stands off its no-shift point there: noshift_mark, design review
R16).

Costs by run at tt (ltt7, s of CPU / wall): scans 61 and 61, operating-point runs 35 to 104
each, wrelax 216, balance 41, half 95, trim_a 183, xfer 242, trim_b 360; then side by side
inlock 856 (24 ns; 32 ns now, about 300 s more), pump_half 406, settled 1461, pump 1452. Against
run lt1 (section 8, idle machine, sparse solver): the pre-stage 898 s of wall instead of 1283,
the closed runs about as long (the load), the whole 2442 s of wall instead of 2734 and 5923 s of
CPU instead of 6781.

## 10. The trim's code table, the scans' first band, KLU again, and ff's sampler step

What changed in scripts/sucil.py (each with its note in doc/notes/):
- the transient decks are back on `.option klu noopiter`; a deck that stops on "Timestep too
  small" is run once more on the sparse solver (noopiter kept), whatever its exit code
  (doc/notes/loop-klu.md);
- the code table's fit takes the coarse (100 points a cycle) runs' constant offset apart from the
  LSB's weight, and the crossing is carried to the trim run's decision at the 3.0 GHz period, so
  the trim run's three codes bracket the sampler's flip (doc/notes/loop-trim-sampler.md);
- the band scans hold their first band 8 ns and fail if its frequency still moves over 1 % in
  its last two windows (scan_settle_pct; doc/notes/loop-scan-start.md);
- the model bench stops after its block stage when the divider misses a ratio, printing that
  stage's figures (the divider fault then costs one stage, not three whole model runs).

Runs (`SUCIL_CORNERS=C signoff sim signoff/sucil.toml loop --corner C --out build/NAME`, commit
dd034fc, before the scan change; KLU; SUCIL_JOBS 2 to 3; run side by side with each other and with
other benches' runs, load 8 to 12 on the 8 cores, so the CPU figures are inflated against an idle
machine; schematic):

| run | corner | how it ended | CPU s | wall s |
|---|---|---|---|---|
| ltt10 | tt | passed | 6844 | 4120 (1130 before the closed runs) |
| lss10 | ss | figures printed, then failed: the in-lock injection error moved 0.762 ps over its 4 cycles (pulses -7.57 to -6.43 ps) | 6507 | |
| lff10 | ff | stopped: the settled and pump runs stopped on "Timestep too small" on KLU (7.13 and 11.13 ns) and again on the sparse retry | 5400 | |

| figure | tt (ltt10) | ss (lss10) |
|---|---|---|
| trim codes (sampler q) → code chosen | 18, 20, 19 (1, 0, 0) → 19, by the sampler's flip (timing 18.73) | flip at 25 |
| band, pump code | 4, 2 | 0, 3 |
| start error (ps) | 25.9 | 25.2 |
| lock drift over the last 10 cycles (ps); cycles a reference cycle | 0.46; 12 and 12 | 1.80; 12 |
| spur, auxiliary / main (dBc) | -42.36 / -37.58 (4.78 dB under) | -33.35 |
| injection error against the no-shift point (ps); in-lock movement (ps) | 0.67; 0.108 | 14.0; 0.762 |
| power (mW) | 2.24 | 1.84 |
| model against transistors, injection on / off (%) | 4.97 / 7.25 | 12.37 / 4.28 |
| injection-off step: vctrl's move (mV); halving check (ps) | +0.118; 0.165 | +0.142; 0.239 |

At ff (lff10) the sampler chose code 17 by its flip (the sampler at code 16 disagreed with the
waveform), band 12, pump code 1, transfer slope 0.812; the in-lock (32 ns) and pump_half runs
ran.

With a time point placed 3 ps before each samp edge (step_breaks; doc/notes/loop-ff-sampler-step.md)
every run ran at ff: run lff11 (commit 67ee454 with that change, ff, 10603 s of CPU, 4059 s of
wall; settled 2786, pump 2797, in-lock 1962, pump_half 679 s). It then failed on the in-lock
movement (13.8 ps), and its figures show the loop at ff does not yet hold the injection:

| figure | ff (lff11) |
|---|---|
| band, pump code, selection, code (sampler; timing) | 12, 1, 22, 17 (17; 17) |
| no-shift point from the crossing; transfer slope; pulse from the no-shift point (ps) | +9.09; 1.051; -10.46 |
| settled run, phase error at the reference edges (ps) | -108.4, -89.1, -80.0, ... -31.0 at the 10th, then 0.9 to -1.8 |
| start error; lock drift (ps); cycles a reference cycle | 108.4; 5.93; 12 |
| in-lock run: pulse centre against the ring's crossing at its last 4 pulses (ps) | -32.4, -37.5, -43.9, -53.6 |
| spur, auxiliary / main (dBc) | -25.6 / -23.2 |
| injection error (ps); power (mW) | 51.0; 3.29 |
| model against transistors, injection on / off (%) | 81.2 / 6.6 |
| injection-off step: vctrl's move (mV); halving check (ps) | +0.107; 0.177 |

The injection-off step (pump alone) agrees with the model within 6.6 % and its halving check
holds; with injection on, the ring takes ten reference cycles to pull in from 108 ps (the model
expects one), and in the in-lock run the pulses walk away from the crossing by 5 to 10 ps a
cycle. The pulse stands 10.5 ps before its no-shift point at ff (design review R16, pending
noshift_mark, as at ss), where the injection's pull is weak. The start error, 108 ps against
the step's 25, says more: the injection moved the ring about 83 ps from where the pump had
balanced it in the trim run, so at ff the selection and code that choose_code predicted (sel 22,
code 17, the sampler's decision +0.30 ps from the falling crossing) put the PFD's balance point
far from the point where the injection holds the ring, and in the in-lock run, with both on, the
two pull apart. Why the prediction misses at ff by so much was not found (read: this run's
command log, figures and the selection lines of its trim_b, settled and in-lock decks, which all
hold sel 22; no run made to find it). One clue for the next run: 83 ps is a quarter of the
ring's period (333 ps), that is six selection steps or two stage delays. Not mended in this
session.

Found since (doc/notes/loop-ff-start.md, from lff11's waveforms and two 16.5 ns runs of its
decks, schematic): the transfer fit had dropped as misread the one xfer pulse near the crossing
(x -12.3 ps, P -2.43 ps, between its neighbours' -2.82 and +7.11 ps); without it the fit put a
pull of -10.4 ps at the code's point and the closed runs started 0.78 mV above the operating
point, the ring 10 ps a cycle slow, where the injection at ff takes back 3.2 ps a cycle at
most. The ring slid and was held about a quarter period on (75 to 81 ps after the crossing).
fit_transfer now drops a pulse only if it also lies outside its neighbours' shifts; from that
start (vctrl 0.3264754 V) the step run's pulses come back to the crossing in two to three
cycles. The whole loop at ff has not been rerun with it.

With the sampler's own code the injection error at tt fell from 2.76 ps (CI run of commit
ca1568a) to 0.67 ps. At ss the pulse stands -12.1 ps from its no-shift point (design review R16,
pending noshift_mark), and the in-lock pulses still move (the loop's own tail, section 9).

Cost at tt (ltt10, s of CPU): settled 1681, pump 1591, in-lock 1233, pump_half 503, trim_b 375,
xfer 346, trim_a 238. About 87 CPU-minutes a corner even on KLU: three corners do not fit CI's
360 (pending loop_cost); `make loop-corners` runs them.

Two more ss runs: lss11 (commit c465fca) stopped after its band scans on too few crossings in
the slowest band's window (doc/notes/loop-scan-start.md; each further band is held 2.0 ns
since); lss12 (commit 2342097, the same command) ran its scans and pre-stage (band 0, pump code 3; the trim's sampler read 1, 1, 0 at codes 24,
26, 25, each agreeing with the waveform's sign an aperture after samp, so no single flip, and the
code came from the timing, 25 (24.95); the pulse -8.13 ps from its no-shift point) and was stopped in its
closed runs to leave the machine to the CI run; it gave no loop figures.

## 11. tt at band 3, and the ff rerun that ran out of time

Two runs of commit 2a90cdd (fit_transfer's drop rule of section 10), side by side with each
other and with two block-bench runs (load 9 to 12 on the 8 cores; every CPU figure is inflated
against an idle machine, and each run took 1.7 to 2 times the CPU of the same run in ltt10):

| run | command | how it ended | CPU s | wall s |
|---|---|---|---|---|
| ltt13 | `signoff sim signoff/sucil.toml loop --corner tt --out build/ltt13` | every row met but inj_timing (26.8 ps) | 14260 | 6389 (2948 before the closed runs) |
| lff12 | `SUCIL_CORNERS=ff nice -n 5 signoff sim signoff/sucil.toml loop --corner ff --out build/lff12` | stopped by signoff's 110-minute time-out in its closed runs | 7927 at the stop | 6602 |

What ltt13 gave (schematic, tt):

| figure | ltt13 |
|---|---|
| band (counts 99 / 93 at bands 3 / 4 against 96), pump code, selection, code (sampler; timing) | 3, 2, 17, 18 (18; 18, 17.40) |
| start error; lock drift over the last 10 cycles (ps); cycles a reference cycle | 22.48; 0.136; 12 and 12 |
| spur, auxiliary / main (dBc); auxiliary under main (dB) | -53.07 / -44.88; 8.18 |
| in-lock pulses against the ring's crossing, last 4 (ps); movement | 2.82, 2.87, 2.81, 2.72; 0.081 |
| injection error against the fitted no-shift point / the ring's crossing (ps) | 26.81 / 2.81 |
| power (mW) | 2.02 |
| model against transistors, injection on / off (%) | 18.88 / 10.86 |
| injection-off step: vctrl's move (mV); halving check (ps) | +0.114; 0.046 |

The loop at tt locks, holds and has its lowest spurs yet, but the transfer fit put the no-shift
point 24.0 ps before the crossing (its settled pulses cross zero between -38 and -22 ps), where
the inj bench at the same band and the model bench put it 3 to 7 ps before it; the xfer run also
reads one pulse whose ring is still moving, and the five-term fit does not follow the transfer's
flat stretch at band 3 (doc/notes/loop-xfer-unsettled.md).
Band 3 rather than 4 comes from the scans' longer first band (section 10): the counts at the two
bands tie against the target. Not mended in this session.

Cost at tt (ltt13, s of CPU / wall): scans 288 and 284, operating-point runs 95 to 171 each,
wrelax 405, balance 108, half 263, trim_a 457, xfer 701, trim_a2 478, trim_b 951; then side by
side settled 3045 / 3390, pump 3094 / 3439, inlock 2244 / 2574, pump_half 905 / 1225. Against
ltt10 (section 10) each run took 1.7 to 2 times the CPU.

lff12 reached its closed runs (band 12, pump code 1, code 17 from the sampler and the timing;
transfer fit: no-shift point +3.13 ps, one pulse dropped; the code's pulse -4.52 ps from it),
which at nice 5 beside ltt13 had run about an hour when signoff's time-out stopped the bench:
no loop figure at ff, and the drop rule of section 10 is not yet confirmed by a whole ff run.

The CI run of commit 518a52f (`.ci/run`, doc/ci-time.md) ran the loop at tt on the same decks and
printed the same figures to every digit shown above (13412 s of CPU, 93.6 minutes of wall, the
machine otherwise running only CI's own benches).

## 12. The injection error read in the run; beta on transistors; checks judged (design review R22, R27, R32)

What changed in scripts/sucil.py (the failure behind it: note "loop: the injection error read
from a transfer fit, and from a run that starts off its balance"):
- inj_err_ps is read in the in-lock run (inlock_reading): P, the phase each judged pulse restores
  (the jump between the lines through the ring's stage-1 crossings before and after it, 1.2 ns
  after the pulse to 0.2 ns before the next; measure.restored_phase), and x, the pulse against
  the ring's crossing from the line before it at the ring's own period. A pulse restores
  P = beta (x - x0); the pump takes the ring to where the PFD balances, where the pulse lies
  x_code from the crossing (the trim run's own timing), so the figure is x_code - x0 =
  P / beta + (x_code - x), the mean over the judged pulses; P / beta alone is printed as
  inj_err_run_ps. The transfer fit (xfer) now sets only the closed runs' starting vctrl.
- beta is measured on the whole transistor deck where the trim is made: after its four judged
  cycles the in-lock run steps the DCDL code one up, one down and back, a reference cycle each
  (11 reference cycles in all, 44 ns at 200 points a cycle); each stepped pulse's move is timed
  against its reference edge, and beta is the change in what it restores, against the last
  judged pulse, over its move less the ring's own move since the steps began
  (measure.beta_from_steps). The bench fails where up and down differ by more than 30 %.
- The main ring's spur that P implies, 20 log10(f P), is printed beside the measured one.
- The step-halving runs half (ring deck, 400 points a cycle) and pump_half (three edges at 200
  points a cycle), whose checks nothing judged (R27), left the bench. Every check that it prints
  is judged (bench_failures): a band that no count brackets, the injection-off step's vctrl
  moving the wrong way, the injection-on step's output not following the reference over its
  first ten edges (the wrong sign, or less than a fifth of the 25 ps step to judge: before, the
  correction was forced to 1 when the error was under 0.05 ps), the injection error still moving
  over 0.3 ps over the judged pulses, and beta's two directions more than 30 % apart.
- The model's step runs take their delays from trim_b at the corner (refbuf, phbuf, the
  multiplexer at the chosen selection, the divider; the DCDL's cancels in the pulse's placement)
  in place of tt values typed in.

Runs (schematic; this machine ran fast that day: the tt pre-stage took about 0.4 of the CPU of
run ltt13's):

| run | command | CPU s | what |
|---|---|---|---|
| base_tt | `signoff sim signoff/sucil.toml loop --corner tt --out build/base_tt` (commit 2a9b06d: the bench before this change) | 5361 (wall 2700) | every row met at tt but inj_timing (the fit's 26.8 ps); its in-lock run read with the new functions in note "loop: the injection error read from a transfer fit..." |
| l13_ss, l13_ff | `SUCIL_CORNERS=C SUCIL_JOBS=3 signoff sim signoff/sucil.toml loop --corner C --out build/l13_C` (this change's decks, its first reading) | 4941 (ss), 5526 (ff) | every run made; ss stopped on its reading (the ringing below), ff on its first correction rule (vctrl's move, which follows the start offset: replaced by the output's move) |
| r1_tt | the bench of this change at tt, every deck of base_tt that is the same byte for byte taken from base_tt (a development wrapper, not committed): only the in-lock run simulated | 1144 (the in-lock run 1080) | beta against the judged pulses' mean: 0.291 up, 0.450 down |
| r5_tt, r5_ss, r5_ff | the bench of this commit on r1_tt's and l13's runs, every deck reused (the figures computed again); at ss the line check set to 1 ps by the wrapper (scratch) | about 60 to 80 each (the model's step runs) | below |

What they gave (schematic; ss from the scratch reading, not sound: its windows do not settle):

| figure | tt (r5_tt) | ss (r5_ss, scratch) | ff (r5_ff) |
|---|---|---|---|
| band, pump code, selection, code (sampler; timing) | 3, 2, 17, 18 (18; 18) | 0, 3, 10, 25 (none; 25) | 12, 1, 22, 17 (17; 17) |
| start error (ps); lock drift, last 10 cycles of the settled run (ps); cycles a reference cycle | 22.48; 0.136; 12 and 12 | 22.97; 1.63; 12 and 12 | 31.16; 1.58; 12 and 12 |
| spur auxiliary / main (dBc); the main spur that P implies | -53.91 / -44.72; -39.90 | -34.13 / -30.89; -49.72 | -36.24 / -33.56; -45.16 |
| P, the judged pulses (ps); from the windows' period | 3.386, 3.396, 3.372, 3.337; 3.30 | 1.057, 1.078, 1.100, 1.117; 1.54 | -1.768, -1.842, -1.873, -1.876; -1.94 |
| beta up / down (% apart) | 0.328 / 0.412 (22.5) | 0.102 / 0.099 (2.7) | 0.228 / 0.183 (21.9) |
| x_code; x, the judged pulses (ps) | -2.31; 3.55, 3.57, 3.50, 3.39 | -5.44; -6.41, -5.84, -5.34, -4.92 | -1.39; -10.86, -11.17, -11.30, -11.30 |
| inj_err_ps (at the balance); its move; this run's own P / beta | 3.30; 0.016; 9.28 | 11.01; 0.585; 10.8 | 0.83; 0.061; -8.9 |
| correction: the output's move over ten edges after the 25 ps step (ps) | +22.61 | +23.78 | +31.76 |
| model against transistors, injection on / off (%) | 19.27 / 11.22 | 4.34 / 8.14 | 31.95 / 5.64 |
| the model's delays measured on trim_b: refbuf, phbuf, multiplexer at the selection, divider (ps) | 14.5, 67.6, 257.8, 33.5 | 20.0, 88.0, 169.1, 44.6 | 10.7, 50.4, 321.4, 25.6 |
| power (mW) | 2.02 | 1.85 | 3.29 |
| the bench | passes every check | fails: the reading's line check (0.25 ps), and the error still moves 0.585 ps | passes every check |

Read at tt: the error at the balance stays within 3.28 to 3.30 ps over the judged pulses while
this run's own offset is 9.3 ps (the start from the transfer fit, 8.85e-4 off free-running);
3.30 ps misses inj_timing's 3 ps (pending). At ff the loop passes every check of the bench for
the first time, with inj_timing, spur_aux and lock met there; model_agreement misses (31.9 %).
At ss the in-lock run is not in lock yet: x slides 0.5 ps a cycle, and the ring's crossings
between pulses carry a slow oscillation of about 0.27 ps (period about 2 ns) that does not settle
in a reference period, so the jump moves with the guard (1.06 / 0.73 / -0.05 ps at 1.2 / 1.5 /
1.8 ns) and the reading fails its line check: no sound injection figure at ss.
The measured main spur stands 5 to 19 dB above what P implies at every corner: the main port is
the injected stage's own buffer, so each pulse also moves the edges near it, which the ring's
phase between pulses does not show.
In CI the loop bench runs at tt only, as before (its cost below): the rows at ss and ff stand in
signoff/pending with these development figures.

The CI run of commit 4a627ae (`.ci/run`, doc/ci-time.md) ran the loop at tt on the same decks and
printed run r5_tt's figures to every digit shown above (5342 s of CPU, 37.6 minutes of wall beside
the other benches); the bench of the later commit that changed only comments and dropped an
unprinted figure reads the same figures again from run r1_tt's runs (run r7_tt).

## 13. The specification's two runs (issue "Every locked row at every corner inside CI's hour", item 1; design review R21, R28 to R30)

What the bench does now (scripts/sucil.py, closed_runs_two; the default, which CI runs; `make
loop` keeps the whole-transistor settled run, SUCIL_PATH=whole):
- Every run is at 100 points a cycle (the 200-point chain of operating points is gone; the
  issue's rule: 100 points unless a judged halving check says otherwise). The operating point's
  ring-deck runs step the DCDL codes 16 and 8, 4 and 2, 1 and 31 first, which fix every bit's
  weight in the code table; the table refuses a set of codes that leaves a weight free (note
  "loop: the two-run path's first runs...").
- The codes come from the transistor search at the corner as before (band scans, trim_a,
  trim_b with the sampler). xfer (the ring deck's transfer run) now fits the ring stand-in's
  injection and the settling run's starting vctrl.
- bsettle, the settling run: sucil_ana with the three rings, their injection and phase buffers
  as one fitted phase oscillator (benches/behav/tro_fit.sp: 3.0 GHz at the operating point on
  the whole deck, the gain between the band scan's levels, the transfer fit), the phase buffer,
  multiplexer and divider as one counter of stage 1's crossings with the whole deck's delay from
  stage 1 to fb (benches/behav/ringdiv_fit.sp; its count from trim_b's end), phsnap, fcnt,
  kicksync and the fabric drivers left out; the reference buffer, PFD, pump, filter, preset
  generator, replica bias, DCDL, pgen and sampler on transistors. From trim_b's end with its
  codes, the reference 25 ps later than the balance, injection on, 40 reference cycles: the
  start error (its first edge) and the lock drift (its last ten). About 2.2 to 3 s of CPU a ns.
- Then two whole-deck runs side by side from trim_b's transistor state with vctrl and the
  filter's zero node from the settling run's end and the reference placed where the settling
  run left stage 1 against refi: lock (two cycles, four judged cycles in lock: spurs, power, the
  injection error; then the DCDL code one up, one down and back: beta) and lstep (three cycles
  in lock, the reference 25 ps later, ten cycles and the one that closes them: the count, the
  correction's sign and the edges the model is compared with). Beside them at tt (CI) or every
  corner (`make loop-corners`), the injection-off, pump-on step on the whole deck (pump, 20
  edges). One run in series would have set the bench's wall (19 cycles at about 16 s of CPU a
  ns); side by side the longer, lstep, takes 14 cycles.
- Every transistor run in lock keeps injection on at every reference edge and the DCDL code held:
  it stands for the cycles between two samples of the logic's background trim, which withholds
  the pulse at two edges in 16 so that the sampler reads the ring's own crossing (doc/logic.md,
  "Background trim"; pending loop_trim_withheld). The codes are the search's; in the model the
  trim then holds them within one step over 20 us (doc/model.md, runs mA_C).
- beta is read against the lock's own settling carried on (measure.settling_base: the last step
  between the judged pulses, shrinking by the ratio of the last two): in run t6_tt the judged
  pulses still settled by 0.07, 0.057, 0.047 ps a cycle, and against the last judged pulse beta
  up and down read 0.331 / 0.214 (43 % apart, the bench failed); against the settling 0.300 /
  0.280 (6.7 %). Known-answer tests: an exponential approach in both signs, a settling lock with
  steps in both orders (tests/test_measure.py).
- An in-lock reading that fails its own line check prints no injection figure (inj_timing then
  has no value at that corner and fails) and leaves the bench's other figures standing.
- A run that stops on "Timestep too small" on the sparse solver too runs once more with a first
  step of 0.1 ps (the xfer run at ff; note "loop: the two-run path's first runs...").

Runs (schematic and stand-ins; development runs beside one another, 9 to 11 ngspice processes on
the 8 cores, so each run's CPU reads high; `SUCIL_CORNERS=C signoff sim signoff/sucil.toml loop
--corner C`, each later run taking from the earlier the decks that were the same byte for byte
(a development wrapper, not committed)):

| run | what | CPU of the runs it made (s) |
|---|---|---|
| t2_tt, t2_ss, t2_ff | the first cut: pre-stage at 100 points, settling runs | pre-stage 1200 / 1071 / 1110 (tt / ss / ff), bsettle 351 to 364 |
| t3_* | the whole deck's two runs: tt stopped on the count's missing edge, ss on its reading, ff on "Timestep too small" (the code table) | lock 533 to 562, lstep 759 to 804 |
| t6_tt, t6_ss, t7_ff | commit 206e53e's decks | bsettle 463 / 403 / 504, lock 749 / 727 / 788, lstep 1092 / 1073 / 1226, pump 1530 (tt) |
| r6_tt, r6_ss, r7_ff | commit 206e53e's bench on those runs, every deck reused (the figures read again with beta against the settling) | the model's step runs only |
| rm6_tt | the main job's whole-transistor path (`make loop`) on t6_tt's pre-stage and pump | settled 1451, inlock 886 |

What they gave (two-run path, schematic; start error and lock drift from the settling run with
stand-ins):

| figure | tt (r6_tt; CI) | ss (r6_ss) | ff (r7_ff) |
|---|---|---|---|
| band, pump code, selection, code (sampler) | 3, 2, 16, 30 (30) | 0, 3, 10, 25 (no flip) | 12, 1, 22, 14 (no flip) |
| start error; lock drift over the settling run's last 10 cycles (ps) | 29.81; 0.827 | 28.72; 0.534 | 29.20; 0.524 |
| cycles a reference cycle, the 10 after the step | 12 and 12 | 12 and 12 | 12 and 12 |
| spur auxiliary / main (dBc); apart (dB); main as P implies | -39.59 / -35.99; 3.61; -54.79 | -36.55 / -32.64; 3.92; (no reading) | -41.95 / -37.26; 4.69; -62.43 |
| P, the judged pulses (ps) | -0.700 -0.630 -0.573 -0.526 | (the reading fails: 0.249 ps off a line) | -0.382 -0.253 -0.195 -0.178 |
| beta up / down (% apart) | 0.300 / 0.280 (6.7) | | 0.270 / 0.277 (2.3) |
| inj_err_ps at the balance | 3.97 | no value | 2.45 |
| the step on the whole deck: first error; the ten edges (ps) | -25.49: -16.10 -9.76 -5.55 -2.86 -1.46 -0.70 -0.35 -0.30 -0.41 | -28.12: -23.05 -17.94 -14.00 -10.92 -8.58 -7.00 -5.86 -5.17 -4.83 | -25.83: -14.91 -8.42 -4.81 -2.75 -1.64 -1.16 -0.84 -0.70 -0.72 |
| model against transistors: injection on (ten edges) / off (20) | 29.55 / 8.60 % | 42.99 % | 19.31 % |
| power (mW) | 2.02 | 1.85 | 3.30 |
| the bench's own checks | every one passes | every one passes (no injection figure) | every one passes |

The main job's whole-transistor path on the same pre-stage (run rm6_tt, tt): start error 30.85
ps, lock drift 1.81 ps over the settled run's last ten cycles, 12 and 12, spurs -36.91 / -34.82
dBc, inj_err_ps 3.47 (beta 0.293 / 0.228, 25 % apart), model 28.3 %, power 2.02 mW.

Read:
- The settling run settles within five edges at every corner (the stand-in's injection is
  strong), then follows the pump's slow part; at ss an overshoot of 3 ps decays over 30 cycles.
- The whole deck after the step recovers more slowly than the stand-in and than the model: at
  ss 4.8 ps is left after ten edges. The model's and the stand-in's injection come from the
  transfer fit on the ring deck (slope 0.61 at tt, 0.24 at ss), while the beta stepped in the
  loop reads 0.29 at tt (0.10 at ss in the earlier whole-path run): the fit is about twice too
  strong, so model_agreement misses at tt (29.5 %) and ss (43 %). A fit to the in-place
  calibration bench is the next issue's (R23, R29).
- The spurs at the ports read 14 to 18 dB higher than in the 200-point in-lock run of the
  earlier state (r5_tt: -53.91 / -44.72 dBc; code 18 at selection 17 there, code 30 at selection
  16 here), while the ring's injected node (stage 1's crossings) reads alike (-44.1 against
  -41.0 dBc from its crossings; a linear or a cubic reading of the crossings gives the same).
  The step is not the cause: a scratch copy of t6_tt's lock run at 200 points a cycle, from the
  same state (build/h200_tt, `ngspice -b`, 36 ns), reads -37.69 / -41.67 dBc (main / auxiliary)
  against -36.01 / -39.58 at 100 points: 1.7 and 2.1 dB, the halving check of the spurs (not a
  judged run of the bench: pending step_halving). What in the new state raises the ports' spur
  is not found yet (the code near the DCDL's end, the selection, the start from the settling
  run).
- At ss and ff the trim's sampler does not flip over its three codes at 100 points (pending
  trim_sampler): the code comes from the timing there.

The CI run of commit bb53a39 (doc/ci-time.md) ran this path at tt.
