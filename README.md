# SUCIL: a 24-phase injection-locked ring PLL, 2.0 to 3.0 GHz, on ASAP7 at 0.7 V

SUCIL is clock IP: the fabric clock of a switch ASIC's network-on-chip. From a 250 MHz reference
and an integer N of 8 to 12 it makes 2.0 to 3.0 GHz in 250 MHz steps, on 24 phases 15 degrees
apart, each with its own fabric driver. Its oscillator is three 4-stage differential rings with
replica-biased symmetric loads, coupled by capacitors at their common-source nodes; the reference
is injected into the main ring only, so the auxiliary rings carry a lower reference spur. This
follows "A 0.8~1.3 GHz Multi-phase Injection-locked PLL Using Capacitive Coupled Multi-ring
Oscillator with Reference Spur Suppression" (R. Wang and F. F. Dai), sections II and III. A
charge-pump loop tracks frequency; a DCDL and a 24:1 phase multiplexer time the injection, which
the sampler trims; a logic block on the reference clock calibrates and supervises the loop. It is
a pre-layout design on the kit's predictive models: every circuit figure here is from the
schematic (transistors) or from the loop model fitted to it, and nothing analog is drawn.

## Block diagram

```
 ref 250M ─┬───────────────────────────────► PFD (limiter, trip) ─► CP (Icp code) ─► LPF ──┬── vctrl ─► TRO loads
           │                                  ▲ fb                                 PREGEN ┘  └► REPBIAS ─ vbn ─► TRO tails
           └─► DCDL (5 b) ─► PGEN ─ pulse_b ─► INJSW (PMOS, main ring stage 1; PMOS dummies elsewhere)
                  (half step) └─ samp ─┬─► SAMPLER ◄── main ring stage-1 outputs (the injected node)
                                       └─► PHSNAP  ◄── 24 buffered phases (order check, coarse choice)
 TRO: 3 rings x 4 differential stages, CS-coupled, band[3:0] ─► CAPBANK at all 24 outputs
   24 ring phases ─► PHBUF x24 ─┬─► fabric drivers (kit BUFx4 on their own supply) ─► ph0..ph23
                                ├─► PMUX 24:1 (retimed select) ─► DIV /N ─► fb
                                ├─► FCNT prescaler (one phase) ─► band-search count
                                └─► KICKSYNC (ph21, ph0) ─► kick1, kick2 (auxiliary rings' start-up kicks)
 LOGIC (rtl/, reference clock): sequence, band search, order check, gain count and Icp code, coarse
   choice, DCDL search and background trim, lock and loss detection, recovery, registers
   ──► band, sel, dcdl, N, icp, pre_sel, cp_en, inj_en, lim_en, pre, pfd_rst_n, kick_req, samp_half
```

## Results

Figures of the CI run (`.ci/run` in a clean clone with an empty HOME: `signoff run
signoff/sucil.toml`, commit 1789341, run folders build/signoff/sucil/spec/BENCH/CORNER; its loop,
osc, osc_mm, osc_nom and jitter figures are those of the CI run of commit bb53a39 to every digit)
unless the cell names another run. The loop rows come from the specification's two runs (a settling run with
the oscillator and dividers as stand-ins fitted at the corner, then the whole transistor deck
from its state: doc/loopbench.md section 13). In `signoff run` the loop bench runs at tt only
(its cost, doc/ci-time.md); at ss and ff it stops at once and its rows there are pending; the ss
and ff cells of the loop rows are development runs of the same bench, t6_ss and t7_ff
(`SUCIL_CORNERS=C signoff sim signoff/sucil.toml loop --corner C`, commit 206e53e's decks), read
as runs r6_ss and r7_ff. "schematic" means transistors (ASAP7 predictive models, 0.15 fF on
every local net, no layout), "stand-ins" the settling run's fitted behavioural oscillator and
dividers (benches/behav/, not the IP), "model" the loop model fitted to the schematic in the same
run, "estimate" the jitter budget. Corners: tt 0.70 V 25 C; ss 0.665 V 125 C (and -40 C where
named), R +15 %, C +10 %; ff 0.735 V -40 C, R -15 %, C -10 %.

| row | limit | tt | ss | ff | source | status |
|---|---|---|---|---|---|---|
| range_low: lowest frequency reached (GHz) | <= 2.0 | 0.897 | 0.706 | 1.346 | schematic, osc bench | met |
| range_high: highest frequency reached (GHz) | >= 3.0 | 5.226 | 3.285 | 8.381 | schematic, osc bench | met |
| range_high_cold: the same at ss, -40 C (GHz) | >= 3.0 | | 3.786 | | schematic, osc bench | met |
| band_overlap (%) | >= 10 | 95.2 | 91.6 | 96.3 | schematic, osc bench | met |
| phase_order: ports out of order after the adverse starts | 0 | 0 | 0 (0 at -40 C) | 0 | schematic, osc bench (kicks through kicksync) | met |
| phase_spacing: worst spacing error among the 24 phases, 8 seeds (ps) | <= 3 | 12.42 | 13.22 | 12.05 | schematic, osc_mm bench | missed at every corner, pending |
| phase_spacing_nominal (own row, nominal devices; ps) | <= 1 | 0.411 | 0.530 | 0.322 | schematic, osc_nom bench | met |
| dcdl_range (ps) | >= 20.9 | 31.4 | 40.7 | 26.3 | schematic, model bench | met |
| divider_ratios (of 8 to 12) | 5 | 5 | 5 | 5 | schematic, model bench | met |
| cold_start (us) | <= 3 | 2.444 | 2.744 | 2.292 | model (RTL as the logic) | met |
| relock after 20 ns, 20 us into lock with the trim acting, then codes held (ns) | <= 200 | 56 | 240 (N = 8) | 52 | model | missed at ss, pending |
| loop_bandwidth (own row, MHz) | 4 to 6 | 5.70 | 5.52 | 4.63 | model | met |
| loop_bandwidth_count (own row): the same over the nine N = 12 starts, each at its gain count G and one count either side (MHz) | 4 to 6 | 4.03 | 5.52 | 4.63 | model | met |
| inj_after_trim (own row): pulse against its no-shift point 20 us into lock, worst over N = 8 to 12 (ps) | <= 3 | 7.55 (N = 12: 3.38) | 17.32 (N = 12: -10.88) | 5.71 (N = 12: 4.88) | model | missed at every corner, pending |
| logic_bench failures; cases; cal_fail flagged | 0; >= 8; >= 1 | 0; 23; 1 | | | logic bench (RTL in Verilator around the model) | met |
| reset_known: unknown output bits | 0 | 0 | | | reset test (Icarus) | met |
| lock drift over the last 10 reference cycles (ps; lock_typical, lock_corners) | <= 2 | 0.827 | 0.534 (t6_ss) | 0.524 (t7_ff) | stand-ins and schematic, the settling run | met at tt in CI; ss, ff pending (not in CI) |
| output cycles a reference cycle, the 10 after a 25 ps step (count_typical, count_corners) | 12 | 12 and 12 | 12 and 12 (t6_ss) | 12 and 12 (t7_ff) | schematic, whole deck (lstep) | met at tt in CI |
| start error of the settling run (ps) | >= 20 | 29.81 | 28.72 (t6_ss) | 29.20 (t7_ff) | stand-ins and schematic, the settling run | met at tt in CI |
| reference spur, auxiliary ring (dBc); main ring; main ring as P implies | <= -35 | -39.59; -35.99; -54.79 (3.61 dB apart) | -36.55; -32.64 (t6_ss) | -41.95; -37.26; -62.43 (t7_ff) | schematic, whole deck in lock at 100 points a cycle | met at every corner; the stretch row's 8 dB apart missed |
| injection timing error at the PFD's balance (ps) | <= 3 | 3.97 (P -0.70 to -0.53 ps a pulse, beta 0.29) | missed: 4.42 ps at N = 12 by the in-place trim and inj benches; the in-lock reading fails its line check | 2.45 (t7_ff: the code set from the timing, the trim not acting); after the trim missed in the model: 4.88 ps at N = 12 (inj_after_trim) | schematic, whole deck in lock (P / beta + x_code - x, beta stepped on transistors) | missed at tt and ss; at ff missed after the trim in the model; pending |
| power from the IP supply at 3.0 GHz (mW) | <= 12 | 2.02 | 1.85 (t6_ss) | 3.30 (t7_ff) | schematic, whole deck in lock | met |
| model against transistors on a 25 ps reference step (% of the start error) | <= 20 | 29.55 (injection off 8.60) | 42.99 (t6_ss) | 19.31 (t7_ff) | model and schematic | missed at tt and ss, pending |
| jitter: random jitter 10 kHz to 40 MHz at 3.0 GHz (ps; row at ss; jitter_stretch 3 ps every corner) | <= 4 | 1.369 | 1.909 | 0.991 | ESTIMATE (ISF and .noise on the schematic), jitter bench | met |
| flow rows | | | | | not built | pending |

The whole-transistor settled run at tt, the main job (`make loop`, run rm6_tt on the same
pre-stage, schematic): start error 30.85 ps, lock drift 1.81 ps, 12 and 12 cycles, spurs -36.91 /
-34.82 dBc, inj_err_ps 3.47, model 28.3 %, power 2.02 mW. Every run is now at 100 points a cycle (a
scratch run of the same state at 200 points moved the spurs by 1.7 and 2.1 dB); the ports' spurs
read 14 to 18 dB above the earlier state's, for a cause not found yet; the model's injection,
fitted on the ring deck, is about twice as strong as beta stepped in the loop (doc/loopbench.md
section 13; pending step_halving, sucil:spec:model_agreement).

Faults: a divider decode slip (tests/faults/circuit_div_load_bit.patch) moves divider_ratios in
the model bench, a loss that leaves injection on (tests/faults/logic_loss_keeps_injection.patch)
fails the logic bench, and a ring coupling capacitor between the wrong stages
(tests/faults/circuit_tro_cc_wrong_stage.patch) moves phase_spacing_nominal (osc_nom bench):
all three caught in the CI run (signoff's faults check, 271 s).

Each bench's CPU in the CI run of commit 09daa28 (doc/ci-time.md has each run's table; the commit
changes documents only against 1789341, and the figures compared there are the same): osc 862 to 1042 s
a corner, osc_mm 700 / 1008 / 1522 s (ss / tt / ff), osc_nom 168 to 262 s, model 592 / 623 / 731 s
(tt / ss / ff), jitter 329 to 393 s, loop 3796 s at tt (about 29 minutes of wall), logic and reset
39 s, faults 261 s of wall after the spec check. The whole `.ci/run` took 39 minutes 5 s of wall and
254.8 CPU-minutes: inside the 45 minutes and 300 CPU-minutes, on a day when the unchanged osc bench
took 2 to 5 % more CPU than on the quiet day of the CI run of commit 4a627ae (signoff/pending
ci_margin). The loop at ss and ff would not fit: the recount of the plan is in doc/ci-time.md.

## Two commands

    make loop     # the main job: the whole transistor loop at the typical corner (about 40 minutes here)
    make test     # the project's own tests (pytest); .ci/run calls this

Other targets: `make signoff` (the sign-off below), `make osc` and `make model-bench` (the
oscillator and model benches at every corner), `make loop-corners` (the loop bench at tt, ss
and ff; CI runs it at tt only), `make blocks` (the block benches, benches/blocks.toml, not in
CI), `make osc-mm`, `make osc-nom` and `make jitter` (the mismatch and jitter benches at every
corner, as CI runs them), `make osc-mm-64`, `make osc-step-check`, `make logic-bench`, `make reset-test`, `make rtl-check`, `make crossings`, `make wire2x`.

## Sign-off

The project needs the sign-off command `signoff` (installed on the design machines; `signoff help`).
`signoff run signoff/sucil.toml` runs the project's benches at the typical, slow and fast corners
and holds each figure to the specification's limits, which live in `signoff/sucil.limits.toml`, an
unchanged copy of the locked limits; the project's own rows add to them in signoff/sucil.toml. Its
last line is the verdict: only **SIGNOFF PASS** is signed off. Today the run ends **SIGNOFF OPEN**:
everything that fails stands in `signoff/pending` with its reason, and CI (`.ci/run`) prints that
list. It is not a release: rows of the specification are still missed (the phases' spacing at every
corner; the injection timing at tt and ss, and at ff after the trim (model); the model's agreement
at tt; the slow corner's relock; the project's row inj_after_trim; the loop rows at ss and ff, which
`signoff run` does not reach: the loop bench runs at tt only, for its cost) or not built (the
logic's flow, the doubled wire load).

## Status

Built: every analog leaf block as transistors (spice/), the levels above (ring4, tro, sucil_ana),
the kick retimer (kicksync), the preset generator and the pump's current code; the logic (rtl/,
SystemVerilog, Yosys-clean) with its self-checking bench and reset test (tb/); the loop model
(model/, SystemVerilog in Verilator) and its bench, which measures the blocks through the
netlists at each corner and runs the model with the RTL as its logic; the oscillator bench; the
loop bench by the specification's two runs (a settling run with the oscillator and dividers as
fitted stand-ins, then the whole transistor deck from its state; typical corner in CI, ss and ff
by `make loop-corners`; the whole-transistor settled run is `make loop`), which reads the
injection error in its own run with beta stepped on transistors; three faults (a
divider decode slip caught by the model bench, a loss that leaves injection on caught by the
logic bench, a ring coupling capacitor between the wrong stages caught by the nominal mismatch
bench); the oscillator mismatch bench (osc_mm, with its short nominal bench osc_nom) and the
random-jitter budget (budget/, bench jitter), all in `signoff run`. Not built (each stands in
`signoff/pending`): the loop at ss and ff inside CI's budget, the logic's OpenROAD flow and its
fault, the doubled-wire-load report. The design review's
findings and what answers each: doc/review.md; the second review's cases: doc/design_review.rst;
the crossings of every block bench: doc/crossings.md; what each run costs and what CI runs:
doc/ci-time.md. Design failures met on the way, each with its cause and fix: doc/notes/.

## Repository

spice/ blocks and levels above; benches/ block benches (plain ngspice decks, benches/blocks.toml)
and the behavioural stand-ins used while the loop is closed (benches/behav/, not part of the IP);
rtl/ the logic; tb/ its bench and reset test; model/ the loop model; scripts/ the oscillator,
model and loop benches, the measurement code and plot generators; signoff/ the sign-off
configuration, the limits copy and the open items; tests/ pytest (tests/faults/: the planted
faults' patches); doc/ datasheet, design notes, plots, failure notes and the review table.
