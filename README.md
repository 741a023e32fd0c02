# SUCIL: a 24-phase injection-locked ring PLL, 2.0 to 3.0 GHz, on ASAP7 at 0.7 V

SUCIL is clock IP: the fabric clock of a switch ASIC's network-on-chip. From a 250 MHz reference
and an integer N of 8 to 12 it makes 2.0 to 3.0 GHz in 250 MHz steps, on 24 phases 15 degrees
apart, each with its own fabric driver. Its oscillator is three 4-stage differential rings with
replica-biased symmetric loads, coupled by capacitors at their common-source nodes; the reference
is injected into the main ring only, so the auxiliary rings carry a lower reference spur. This
follows "A 0.8~1.3 GHz Multi-phase Injection-locked PLL Using Capacitive Coupled Multi-ring
Oscillator with Reference Spur Suppression" (R. Wang and F. F. Dai), sections II and III. A
charge-pump loop tracks frequency; a DCDL and a 24:1 phase multiplexer time the injection. It is a
pre-layout design on the kit's predictive models: every figure here is from the schematic
(transistors), and nothing is drawn.

This is a first cut: every analog block is transistors, the loop has been closed on transistors
at the typical corner, and much of the specification is still open (the list is
`signoff/pending`; see "Status" below).

## Block diagram

```
 ref 250M ─┬─────────────────────────────► PFD(limiter) ─► CP ─► LPF ──┬── vctrl ──► TRO loads
           │                                ▲ fb            (en)  (pre) └─► REPBIAS ─ vbn ─► TRO tails
           └─► DCDL(5b) ─► PGEN ─ pulse_b ─► INJSW (PMOS, main ring stage 1; PMOS dummies elsewhere)
                             └─ samp ─┬─► SAMPLER ◄── main ring stage-1 outputs (the injected node)
                                      └─► PHSNAP  ◄── 24 buffered phases (order check, coarse choice)
 TRO: 3 rings x 4 diff stages, CS-coupled, band[3:0] ─► CAPBANK at all 24 outputs
   24 ring phases ─► PHBUF x24 ─┬─► fabric drivers (kit BUFx4 on their own supply)
                                ├─► PMUX 24:1 (retimed select) ─► DIV /N ─► fb
                                └─► (one phase) FCNT prescaler ─► band-search count
 LOGIC (ref clock): sequencer, mode check, band search, coarse choice, DCDL trim, lock and loss
   detect, registers ──► band, sel, dcdl, N, cp_en, inj_en, lim_en, pre, kick   (not built yet)
```

## Results

Each figure names the run that made it; all are from the schematic (transistors, ASAP7 models,
0.15 fF on every local net, no layout). "loop" figures come from one run of the loop bench at the
typical corner, `signoff sim signoff/sucil.toml loop --corner tt` (the settled run that `signoff sim signoff/sucil.toml loop --corner tt` wrote and started (operating point vctrl 0.344453 V at 2.999966 GHz free-running, band 3, selection 18, DCDL code 13, divider preset 6, step-halving check 8.5e-5). The sign-off command stopped that bench at its 60-minute time-out during the settled run; the same deck (settled.sp) was then run to its end by ngspice alone, and its figures computed by the bench's own code. The bench's time-out is now set to 95 minutes; the whole bench has not yet run to its end in one piece).

| figure | limit | value | run (schematic, transistors) | status |
|---|---|---|---|---|
| lowest frequency reached (GHz) | <= 2.0 | 0.582 / 0.587 / 0.506 | osc bench, tt / ss / ff | met |
| highest frequency reached (GHz) | >= 3.0 | 5.315 / 3.435 / 8.411 | osc bench, tt / ss / ff | met |
| smallest band overlap (%) | >= 10 | 94.3 / 86.6 / 97.5 | osc bench, tt / ss / ff | met |
| ports out of order after adverse starts | 0 | 24 / 24 / 24 | osc bench, tt / ss / ff | missed (no kick retimer yet) |
| lock drift over the last 10 reference cycles (ps) | <= 2 | 0.25 | loop settled run, tt | met |
| output cycles per reference cycle, fewest / most | 12 / 12 | 12 / 12 | loop settled run, tt | met |
| start error (ps) | >= 20 | 20.7 | loop settled run, tt | met |
| reference spur, auxiliary ring (dBc) | <= -35 | -45.5 | loop settled run, tt | met |
| reference spur, main ring (dBc) |  | -44.7 | loop settled run, tt |  |
| injection timing error (ps) | <= 3 | 21.6 | loop settled run, tt | missed |
| power from the IP supply (mW) | <= 12 | 2.06 | loop settled run, tt | met |
| loop at ss and ff |  | not run | loop bench | open (two-run path not built) |
| phase spacing with mismatch, cold start, relock, jitter, logic, flow |  | not built |  | open |

Block figures (block benches, `make blocks`; each block's design note in doc/ gives its run):
DCDL range 40.8 ps at ss and 26.3 ps at ff, largest step 1.34 ps at ss (dcdl bench);
divider ratios 8 to 12 right at 3.0 and 3.6 GHz at every corner (div bench); multiplexer
code-to-delay spread 0.33 / 0.45 / 0.25 ps at tt / ss / ff (pmux bench); PFD reset pulse 54 ps,
no dead zone, whole pulse on a limiter trip 109 / 140 / 84 ps at tt / ss / ff (pfd bench); pump
current 21.4 uA at code 0, x1.47 a code, at tt (cp bench); preset levels 0.47 to 0.59 vdd (pregen
bench);
injection strength beta 0.32 / 0.28 / 0.30 at tt / ss / ff (inj bench); replica-bias start-up
15 ns at tt (repbias bench). Tuning curves: doc/plots/tuning.png (generated by
scripts/plot_tuning.py from the osc runs); lock transient: doc/plots/lock.png (generated by
scripts/plot_lock.py from the loop run).

## Two commands

    make loop     # the main job: the whole transistor loop at the typical corner (about an hour)
    make test     # the project's own tests (pytest); .ci/run calls this

`make osc`, `make blocks` and `make wire2x` run the oscillator bench, the block benches and the
doubled-wire-load rerun at every corner; `make signoff` runs the sign-off below.

## Sign-off

The project needs the sign-off command `signoff` (installed on the design machines; `signoff
help`). `signoff run signoff/sucil.toml` runs the project's benches at the typical, slow and fast
corners and holds each figure to the specification's limits, which live in
`signoff/sucil.limits.toml`, an unchanged copy of the locked limits. Its last line is the verdict:
only **SIGNOFF PASS** is signed off. Today the run ends **SIGNOFF OPEN**: everything that fails
stands in `signoff/pending` with its reason, and CI (`.ci/run`) prints that list.

## Status

Built: every analog leaf block as transistors (spice/), the levels above (ring4, tro, sucil_ana),
the oscillator bench (`osc`), the loop bench (`loop`, typical corner), block benches, the
project's measurement code with its tests. Not built yet (each stands in `signoff/pending`):
the loop model and its bench, the jitter budget, the mismatch bench, the logic with its bench,
reset test and flow, the four faults, the loop at the slow and fast corners (two-run path), a
kick retimer for start-up, the doubled-wire-load report. The design review's findings and what
answers each: doc/review.md; the second review's cases: doc/design_review.rst. Design failures
met on the way, each with its cause and fix: doc/notes/.

## Repository

spice/ blocks and levels above; benches/ block benches (plain ngspice decks) and the
behavioural stand-ins used while the loop was closed (benches/behav/, not part of the IP);
scripts/ the oscillator and loop benches, the measurement code and plot generators;
signoff/ the sign-off configuration, the limits copy and the open items; tests/ pytest;
doc/ design notes, plots, failure notes and the review table.
