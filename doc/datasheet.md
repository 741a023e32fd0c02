# SUCIL datasheet (schematic and model; not drawn)

SUCIL: a 24-phase injection-locked ring PLL, 2.0 to 3.0 GHz from a 250 MHz reference, on ASAP7
at 0.7 V. Every figure names its run and says whether it comes from the schematic (transistors,
ASAP7 predictive models, 0.15 fF on every local net, no layout), from the loop model (model/,
fitted to the schematic in the same run) or from a calculation. "CI run" is `signoff run
signoff/sucil.toml` as `.ci/run` runs it in a clean clone, at commit 1789341 (run folder
build/signoff/sucil/spec/BENCH/CORNER); its osc, osc_mm, jitter and loop figures are the same to
the digits shown as in the CI run of commit bb53a39, which earlier versions of this sheet named,
and its osc figures as in the CI runs of commits 4a627ae, 518a52f and ca1568a. Limits are the specification's; the open items are in
signoff/pending. This is not a release: see "Open" at the end.

## Operating conditions

| item | value |
|---|---|
| supply | 0.7 V +-5 % (IP supply vdd; fabric drivers on their own supply vddf) |
| temperature | -40 to 125 C |
| reference | 250 MHz, full CMOS, through the IP's own input buffer |
| N | 8 to 12 (output 2.0 to 3.0 GHz in 250 MHz steps) |
| outputs | 24 phases, 15 degrees apart, each from a kit BUFx4 fabric driver |
| corners run | tt 0.70 V 25 C; ss 0.665 V 125 C (and -40 C for range_high_cold and phase_order_cold), R +15 %, C +10 %; ff 0.735 V -40 C, R -15 %, C -10 % |

## Ports

Analog top (spice/sucil_ana.sp): ref; ph0 to ph23; vctrl (observe); band b0 to b3; selection s0
to s4; DCDL d0 to d4; N n0 to n3; cp_en, icp0, icp1 (pump-current code); inj_en; lim_en; pre,
pre_sel0, pre_sel1 (preset level, made inside the IP by pregen); rst_n (PFD reset); pfd_trip (the
PFD limiter's trip); kreq1, kreq2 (kick requests, retimed inside by kicksync); samp_half (pgen's
half step); q (sampler); q0 to q23 (phase snapshot); fcnt_en, fcnt_q; vdd, vddf, vss.

Logic (rtl/sucil_ctrl.sv, reference clock): clk_ref, rst_n, a register port (reg_we, reg_addr,
reg_wdata, reg_rdata), samp_q, snap[23:0], fcnt_q, fb, pfd_trip in; the codes and controls above
out, with locked and cal_fail. Registers, sequence and timing: doc/logic.md.

## Modes

Reset and preset; band search (at 0.45 vdd for N >= 11 and 0.51 vdd for N <= 10); kicks through
kicksync and the order check; the oscillator's gain and the pump-current code; frequency
acquisition on the pump; coarse phase choice from one phsnap reading; DCDL search on the
sampler; injection on, then background trim (its samples at two reference edges in 16 whose
pulse is withheld, so that the sampler reads the ring's own crossing); lock; on a loss of the
reference or a limiter trip, recovery (injection and limiter off, PFD reset when the reference
is back, pump, then injection and limiter). cal_fail with pump and injection off when no band brackets N x 250 MHz, the order
stays wrong after three kicks, or the sampler never flips. Overrides for every code by register.

## Oscillator (osc bench, schematic; CI run)

| figure | limit | tt | ss 125 C | ss -40 C | ff |
|---|---|---|---|---|---|
| lowest frequency reached (GHz) | <= 2.0 | 0.897 | 0.706 | 0.694 | 1.346 |
| highest frequency reached (GHz) | >= 3.0 | 5.226 | 3.285 | 3.786 | 8.381 |
| smallest overlap of adjacent bands (%) | >= 10 | 95.2 | 91.6 | 95.0 | 96.3 |
| fine range of a band (%) | | 86.9 to 87.9 | 64.9 to 65.7 | 80.1 to 84.1 | 94.7 to 96.9 |
| usable vctrl window (V) | | 0.20 to 0.50 | 0.21 to 0.45 | 0.18 to 0.45 | 0.20 to 0.53 |
| ports out of order after the ten adverse starts (kicks through kicksync) | 0 | 0 | 0 | 0 | 0 |
| CPU of the bench (s; CI run of commit 09daa28, a day close to the quiet one: doc/ci-time.md) | | 955 | 862 | 934 | 1042 |

Kvco at 3.0 GHz: -9.60 (tt, band 3), -6.92 (ss, band 0), -10.09 (ss -40 C, band 0), -10.85 GHz/V
(ff, band 9), from the osc bench's tuning points (doc/osc-design.md names the runs). The
crossings (slow and cold, fast and hot at low supply, passives against devices): doc/crossings.md.

## Blocks and the loop model (model bench: schematic block decks, then the model; CI run)

| figure | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| DCDL range, code 0 to 31 (ps) | >= 20.9 | 31.42 | 40.73 | 26.30 | schematic |
| DCDL largest step (ps); monotonic | | 1.016; yes | 1.330; yes | 0.852; yes | schematic |
| samp's move with samp_half (ps) | | 0.528 | 0.671 | 0.414 | schematic |
| divider: ratios 8 to 12 right at 3.0 GHz | 5 | 5 | 5 | 5 | schematic |
| multiplexer code-to-delay spread (ps) | | 0.54 | 0.92 | 0.47 | schematic |
| PFD limiter: whole pulse on a trip (ps) | | 106.0 | 136.2 | 81.5 | schematic |
| injection at N = 12: beta; no-shift point against the crossing (ps); pulse width (ps) | | 0.316; -7.39; 80.5 | 0.252; +3.24; 111.0 | 0.357; -7.00; 58.5 | schematic, fit |
| band the logic chose at N = 12; pump code; Icp (uA); Kv (GHz/V) | | 3; 2; 46.4; 9.71 | 0; 3; 55.6; 6.99 | 12; 1; 39.2; 10.37 | model with the RTL; schematic figures |
| tracking-loop bandwidth (MHz; own row 4 to 6); phase margin (deg) | | 5.70; 62.5 | 5.52; 61.4 | 4.63; 61.4 | calculation on the fit |
| the same at the pump code the logic's rule gives one count either side of the gain count G, worst over the nine N = 12 starts (MHz; own row loop_bandwidth_count 4 to 6); G read | | 4.03 (G + 1: code 1); 25, 26 | 5.52; 17 to 19 | 4.63; 28 to 30 | calculation on the fit, model with the RTL |
| cold start, worst over N = 8 to 12, start phases and port maps (us) | <= 3 | 2.444 | 2.744 | 2.292 | model with the RTL |
| relock after a 20 ns loss, 20 us into lock with the trim acting, then codes held (ns) | <= 200 | 56 | 240 (missed, N = 8) | 52 | model with the RTL |
| relock after a 1 us loss (second review case 2; ns) | | 671 | 1343 | 1103 | model with the RTL |
| injection pulse against its no-shift point 20 us into lock, worst over N = 8 to 12 (ps; own row inj_after_trim); DCDL code's largest move in that time (steps) | <= 3 | 7.55 (missed); 1 | 17.32 (missed); 1 | 5.71 (missed); 1 | model with the RTL |
| selection changes in the multiplexer's unsafe window; runts | 0 | 0; 0 | 0; 0 | 0; 0 | model |
| CPU of the bench (s) | | 674 | 713 | 854 | |

## Logic (rtl/; CI run and `make rtl-check`)

| figure | limit | value | run |
|---|---|---|---|
| logic bench: failed checks; cases; cal_fail flagged | 0; >= 8; >= 1 | 0; 23; 1 | logic bench (Verilator, around the model at tt's typed parameters, tb/params_tt.txt) |
| reset test: unknown output bits | 0 | 0 | reset test (Icarus) |
| Yosys: latches, multiple drivers, warnings; generic cells; flip-flops | 0 | 0; 5243; 592 | `make rtl-check` at commit 1789341 (the RTL of its CI run) |
| area and power of the routed logic | | not yet (the OpenROAD flow is not built) | |

## Loop at 3.0 GHz, N = 12 (loop bench: the specification's two runs; schematic and stand-ins)

The settling run (the oscillator and dividers as stand-ins fitted at the corner, every other
block on transistors, 40 reference cycles from the transistor search's codes with the reference
25 ps off) gives the start error and the lock drift; the whole transistor deck, started from its
state, gives the rest: four cycles in lock (spurs, injection error, power), the DCDL code stepped
(beta), and in a run beside it ten cycles after a 25 ps reference step (count, correction, the
model's agreement). Every run at 100 points a cycle (doc/loopbench.md section 13). tt: the CI runs
of commits bb53a39, 3ed1167 and 1789341 (`signoff run`, the same figures); in `signoff run` the bench runs at tt only (its cost:
doc/ci-time.md); ss and ff are development runs t6_ss and t7_ff (`SUCIL_CORNERS=C signoff sim
signoff/sucil.toml loop --corner C`, the same decks), read as runs r6_ss and r7_ff. The injection error is the pulse against the point where a pulse moves nothing, at the
PFD's balance: P / beta + (x_code - x), P the phase each pulse restores, beta stepped on
transistors.

| figure | limit | tt (CI run) | ss (run t6_ss) | ff (run t7_ff) |
|---|---|---|---|---|
| band; pump code; selection; DCDL code | | 3; 2; 16; 30 (the sampler's flip) | 0; 3; 10; 25 (the timing's: no flip) | 12; 1; 22; 14 (the timing's: no flip) |
| start error, settling run (ps) | >= 20 | 29.81 | 28.72 | 29.20 |
| lock drift over the settling run's last 10 reference cycles (ps) | <= 2 | 0.827 | 0.534 | 0.524 |
| output cycles a reference cycle, the 10 after the step (whole deck) | 12 | 12, 12 | 12, 12 | 12, 12 |
| reference spur, auxiliary ring; main ring (dBc); the main spur that P implies | <= -35 | -39.59; -35.99; -54.79 | -36.55; -32.64; (no reading) | -41.95; -37.26; -62.43 |
| injection timing error (ps); P a pulse (ps); beta up / down | <= 3 | 3.97 (missed); -0.70 to -0.53; 0.300 / 0.280 | missed: 4.42 ps at N = 12 by the in-place trim and inj benches; the in-lock reading fails its line check | 2.45 (t7_ff: the code set from the timing, the trim not acting); after the trim missed in the model: 4.88 ps at N = 12 (inj_after_trim); P -0.38 to -0.18; beta 0.270 / 0.277 |
| correction: the output's move over ten edges after a 25 ps later reference (ps) | | +25.08 | +23.29 | +25.11 |
| injection-off step: vctrl's move over ten edges (mV, the right way) | | +0.114 | (not run) | (not run) |
| model against transistors, injection on (ten edges); injection off (20 edges) (% of the start error) | <= 20 | 29.55 (missed); 8.60 | 42.99 (missed) | 19.31 |
| power from the IP supply (mW) | <= 12 | 2.02 | 1.85 | 3.30 |

The whole-transistor settled run at tt (`make loop`, run rm6_tt): start error 30.85 ps, lock
drift 1.81 ps, 12 and 12 cycles, spurs -36.91 / -34.82 dBc, injection error 3.47 ps, model
28.3 %, power 2.02 mW.

## Phases' mismatch (osc_mm bench, schematic)

The oscillator with its 24 phase buffers and their next stages at 3.0 GHz, every device with
delvtrand of sigvt1/sqrt(nfin), 8 fixed seeds (7001 to 7008), the spacing error taken by port
index from the buffers' outputs (doc/osc-mm.md). The CI run of commit 4a627ae (`signoff run
signoff/sucil.toml`; the nominal figure from the short bench osc_nom); the shares from runs
mm_tt2, mm_ss3, mm_ff3 (the same design).

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| worst spacing error, 8 seeds (ps) | <= 3 | 12.42 (missed) | 13.22 (missed) | 12.05 (missed) |
| the same, nominal devices (own row phase_spacing_nominal, ps) | <= 1 | 0.411 | 0.530 | 0.322 |
| the rings' share; the buffers' share, worst seed (ps) | | 6.3; 12.8 | 6.4; 11.8 | 6.5; 11.9 |
| the bench's CPU in CI (s): osc_mm; osc_nom | | 991; 174 | 673; 159 | 1546; 283 |

The rings sit offset as wholes by up to 3.3 ps (the 20 fF coupling capacitors), and each phase
buffer moves its port by 1.7 to 2.6 ps rms (its 2-fin inverters); neither is resized yet.

## Random jitter (jitter bench, ESTIMATE)

An estimate, never the jitter of a noisy transient: the ring's impulse sensitivity function from
20 charge kicks on transistors, device noise from .noise at the cycle's bias points, the tracking
loop's and the injection path's noise through the loop and injection transfer functions, the
reference assumed flat at -150 dBc/Hz (doc/jitter.md). The figures: the CI run of commit
4a627ae (`signoff run signoff/sucil.toml`), the same as runs jit_tt_h, jit_ss_h, jit_ff_h of
commit 4238d5a's bench files; the shares and L(1 MHz) from those runs.

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| random jitter 10 kHz to 40 MHz at 3.0 GHz (ps rms; row jitter at ss, jitter_stretch every corner) | <= 4 at ss; 3 (stretch) | 1.369 | 1.909 | 0.991 |
| output L(1 MHz) (dBc/Hz) | | -106.8 | -104.1 | -109.2 |
| largest share | | replica bias 51.7 % | replica bias 63.7 % | ring 52.6 % |
| the bench's CPU in CI (s) | | 321 | 324 | 401 |

The ISF's halving check at ss (1.5 ps against 3 ps) raised the figure 8.3 % (2.067 ps, run
jit_ss_half).

## Plots

- doc/plots/tuning.png: tuning curves (every band) at ss (125 and -40 C), tt and ff, generated by
  scripts/plot_tuning.py from the osc bench's runs (doc/osc-design.md names them).
- doc/plots/lock.png: the lock transient (phase error against the reference, vctrl), generated by
  scripts/plot_lock.py from the whole-transistor settled run at tt of `make loop` (run rm6_tt,
  commit 206e53e's decks, band 3, schematic).
- doc/plots/inj_shift.png: the injection's phase shift against the pulse's offset, generated by
  scripts/plot_inj.py from the inj bench (doc/injtime-design.md).
- doc/plots/phase_noise.png: phase noise by source at ss (an estimate), generated by
  budget/plot_phase_noise.py from run jit_ss_g (`make jitter-plot`).
- doc/plots/osc_mm.png: the spacing error by port at each seed, generated by
  scripts/plot_oscmm.py from runs mm_tt2 and mm_ss3.
- Not yet made: the model against the transistors on the phase step (its figures are in
  doc/loopbench.md, sections 7 to 10).

## Open

signoff/pending lists every open item with its reason; the main ones: the phases' mismatch (about
four times its limit at every corner); the injection timing at tt (3.97 ps: the trim aims at the
crossing, not at the point where a pulse moves nothing), at ss, and at ff after the trim (model);
the model's agreement at tt and ss (its injection, fitted on the ring deck, is about twice beta
stepped in the loop); the slow corner's relock (240 ns at N = 8); the pulse against its no-shift
point 20 us into lock in the model (row inj_after_trim: 7.5 / 17.3 / 5.7 ps, the same cause as the
injection timing); the loop at ss and ff, which `signoff run` does not reach for its cost; the
oscillator and model benches' cost; the logic's OpenROAD flow; the doubled-wire-load report.
