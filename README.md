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
signoff/sucil.toml`, commit 518a52f, run folders build/signoff/sucil/spec/BENCH/CORNER) unless the
row names another run. In `signoff run` the loop bench runs at tt only (its cost, doc/ci-time.md);
at ss and ff it stops at once and its rows there are pending; its development runs at ss and ff
are named in the row. "schematic" means transistors (ASAP7 predictive models, 0.15 fF on every
local net, no layout), "model" the loop model fitted to the schematic in the same run. Corners:
tt 0.70 V 25 C; ss 0.665 V 125 C (and -40 C where named), R +15 %, C +10 %; ff 0.735 V -40 C,
R -15 %, C -10 %.

| row | limit | tt | ss | ff | source | status |
|---|---|---|---|---|---|---|
| range_low: lowest frequency reached (GHz) | <= 2.0 | 0.897 | 0.706 | 1.346 | schematic, osc bench | met |
| range_high: highest frequency reached (GHz) | >= 3.0 | 5.226 | 3.285 | 8.381 | schematic, osc bench | met |
| range_high_cold: the same at ss, -40 C (GHz) | >= 3.0 | | 3.786 | | schematic, osc bench | met |
| band_overlap (%) | >= 10 | 95.2 | 91.6 | 96.3 | schematic, osc bench | met |
| phase_order: ports out of order after the adverse starts | 0 | 0 | 0 (0 at -40 C) | 0 | schematic, osc bench (kicks through kicksync) | met |
| dcdl_range (ps) | >= 20.9 | 31.4 | 40.7 | 26.3 | schematic, model bench | met |
| divider_ratios (of 8 to 12) | 5 | 5 | 5 | 5 | schematic, model bench | met |
| cold_start (us) | <= 3 | 2.416 | 2.804 | 2.284 | model (RTL as the logic) | met |
| relock after 20 ns (ns) | <= 200 | 56 | 264 (N = 8) | 52 | model | missed at ss, pending |
| loop_bandwidth (own row, MHz) | 4 to 6 | 5.70 | 5.52 | 4.63 | model | met |
| logic_bench failures; cases; cal_fail flagged | 0; >= 8; >= 1 | 0; 22; 1 | | | logic bench (RTL in Verilator around the model) | met |
| reset_known: unknown output bits | 0 | 0 | | | reset test (Icarus) | met |
| lock drift over the last 10 reference cycles (ps; lock_typical, lock_corners) | <= 2 | 0.136 | 1.80 (run lss10) | 5.93 (run lff11) | schematic, loop bench | met at tt; missed at ff; ss, ff pending |
| output cycles a reference cycle (count_typical, count_corners) | 12 | 12 and 12 | 12 (lss10) | 12 and 12 (lff11) | schematic, loop bench | met at tt |
| start error of the settled run (ps) | >= 20 | 22.5 | 25.2 (lss10) | 108.4 (lff11) | schematic, loop bench | met at tt |
| reference spur, auxiliary ring (dBc); main ring | <= -35 | -53.07; -44.88 (8.18 dB apart) | -33.35 (lss10) | -25.6; -23.2 (lff11) | schematic, loop bench | met at tt; missed at ss and ff |
| injection timing error (ps) | <= 3 | 26.8 against the fitted no-shift point, 2.81 against the ring's crossing (2.76 in the CI run of commit ca1568a, at band 4) | 14.0 (lss10) | 51.0 (lff11) | schematic, loop bench | missed at every corner, pending (tt: doc/notes/loop-xfer-unsettled.md) |
| power from the IP supply at 3.0 GHz (mW) | <= 12 | 2.02 | | | schematic, loop bench | met |
| model against transistors on a 25 ps reference step (% of the start error) | <= 20 | 18.9 (injection off 10.9) | 12.4 (lss10) | 81.2 (lff11) | model and schematic, loop bench | met at tt; missed at ff (cause found and mended in the bench, doc/notes/loop-ff-start.md; not rerun whole) |
| phase_spacing: worst spacing error among the 24 phases, 8 seeds (ps) | <= 3 | 12.4 (run mm_tt2) | 13.22 (mm_ss3) | 12.05, 6 of 8 seeds (mm_ff3, unfinished) | schematic, osc_mm bench (benches/long.toml, outside CI) | missed, pending |
| phase_spacing_nominal (own row, nominal devices; ps) | <= 1 | 0.411 (mm_tt2) | 0.530 (mm_ss3) | 0.32 (mm_ff3, read from its files) | schematic, osc_mm bench (outside CI) | met at tt and ss |
| jitter: random jitter 10 kHz to 40 MHz at 3.0 GHz (ps; row at ss; jitter_stretch 3 ps every corner) | <= 4 | 1.369 (run jit_tt_h) | 1.909 (jit_ss_h) | 0.991 (jit_ff_h) | ESTIMATE (ISF and .noise on the schematic), jitter bench (benches/long.toml, outside CI) | met in development runs; pending in CI |
| flow rows | | | | | not built | pending |

The ss and ff columns of the loop rows are development runs (`SUCIL_CORNERS=C signoff sim
signoff/sucil.toml loop --corner C`, schematic): lss10 (ss, commit dd034fc) printed its figures
and then failed on its in-lock movement (0.762 ps against 0.3); lff11 (ff, commit 67ee454 with
the step breaks of doc/notes/loop-ff-sampler-step.md) ran every run for the first time at ff and
then failed on the in-lock movement (13.8 ps): at ff the loop does not yet hold the injection
(the pulse 10.5 ps before its no-shift point, the start error 108 ps; doc/loopbench.md section
10). The cause at ff was found since in the bench, not the circuit: its transfer fit dropped the
one pulse near the crossing and started the closed runs 0.78 mV off (doc/notes/loop-ff-start.md);
the fit is mended, and the whole ff run with it (lff12) was stopped by its time-out, so the ff
column still holds lff11's figures. The osc_mm and jitter rows come from development runs of benches that live outside `signoff
run` (benches/long.toml; doc/osc-mm.md, doc/jitter.md): beside the loop bench they took CI past
its 60 minutes of wall (doc/ci-time.md).

Faults: a divider decode slip (tests/faults/circuit_div_load_bit.patch) moves divider_ratios in
the model bench, and a loss that leaves injection on (tests/faults/logic_loss_keeps_injection.patch)
fails the logic bench: both caught in the CI run (signoff's faults check, 472 s). A ring
coupling capacitor between the wrong stages (tests/faults/circuit_tro_cc_wrong_stage.patch) is
aimed at phase_spacing_nominal: caught at tt in a scratch signoff run of that row (6.304 ps
against 1); it is a [[fault]] of benches/long.toml, outside CI with its bench.

Each bench's wall time in the CI run of commit 518a52f: osc 37.7 to 41.9 minutes a corner (four
runs side by side, at nice 10), model 26.8 / 28.0 / 31.8 minutes (tt / ss / ff, nice 10), loop
93.6 minutes at tt (0 at ss and ff, where it stops by design), logic and reset about 2 minutes,
faults 1.3 minutes; the whole `.ci/run` 96 minutes 8 s of wall and 476 CPU-minutes, over CI's 60
minutes and 360 CPU-minutes: this machine ran about twice as slow as on the day of the CI run of
commit ca1568a (56 minutes 49 s, 290 CPU-minutes, the same benches but the loop's scans), and
the loop bench's cost is the open item loop_cost (doc/ci-time.md). At tt the loop now takes band
3 where it took band 4 (its scans read settled frequencies since commit 67ee454; the two bands
tie against the count target): it locks with lower spurs, but its transfer fit puts the no-shift
point 24 ps before the crossing, and inj_timing reads 26.8 ps (doc/loopbench.md section 11).

Plots: doc/plots/tuning.png (tuning curves at every corner; scripts/plot_tuning.py from the osc
bench's runs), doc/plots/lock.png (the lock transient; scripts/plot_lock.py from the settled run
at tt of the CI run of commit 15df341, the same figures as the last CI run's), doc/plots/inj_shift.png (injection phase shift; scripts/plot_inj.py), doc/plots/osc_mm.png (spacing error by port at each seed; scripts/plot_oscmm.py
from runs mm_tt2 and mm_ss3), doc/plots/phase_noise.png (phase noise by source at ss, an
estimate; budget/plot_phase_noise.py from run jit_ss_g).

## Two commands

    make loop     # the main job: the whole transistor loop at the typical corner (about 40 minutes here)
    make test     # the project's own tests (pytest); .ci/run calls this

Other targets: `make signoff` (the sign-off below), `make osc` and `make model-bench` (the
oscillator and model benches at every corner), `make loop-corners` (the loop bench at tt, ss
and ff; CI runs it at tt only), `make blocks` (the block benches, benches/blocks.toml, not in
CI), `make osc-mm` and `make jitter` (the mismatch and jitter benches, benches/long.toml, not in
CI), `make logic-bench`, `make reset-test`, `make rtl-check`, `make crossings`, `make wire2x`.

## Sign-off

The project needs the sign-off command `signoff` (installed on the design machines; `signoff
help`). `signoff run signoff/sucil.toml` runs the project's benches at the typical, slow and fast
corners and holds each figure to the specification's limits, which live in
`signoff/sucil.limits.toml`, an unchanged copy of the locked limits; the project's own rows add
to them in signoff/sucil.toml. Its last line is the verdict: only **SIGNOFF PASS** is signed off.
Today the run ends **SIGNOFF OPEN**: everything that fails stands in `signoff/pending` with its
reason, and CI (`.ci/run`) prints that list. It is not a release: rows of the specification are
still missed (the slow corner's relock, spur and injection timing; the loop at ff; the phases'
mismatch; the loop, mismatch and jitter benches at every corner in `signoff run`) or not built
(the logic's flow, the doubled wire load).

## Status

Built: every analog leaf block as transistors (spice/), the levels above (ring4, tro, sucil_ana),
the kick retimer (kicksync), the preset generator and the pump's current code; the logic (rtl/,
SystemVerilog, Yosys-clean) with its self-checking bench and reset test (tb/); the loop model
(model/, SystemVerilog in Verilator) and its bench, which measures the blocks through the
netlists at each corner and runs the model with the RTL as its logic; the oscillator bench; the
loop bench on the whole transistor deck (typical corner in CI, ss and ff by `make loop-corners`); two faults (a divider decode slip
caught by the model bench, a loss that leaves injection on caught by the logic bench); the
oscillator mismatch bench (osc_mm) and the random-jitter budget (budget/, bench jitter), both in
benches/long.toml outside CI, and a second circuit fault aimed at the former. Not built (each
stands in `signoff/pending`): the logic's OpenROAD flow and its fault, the doubled-wire-load
report. The design review's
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
