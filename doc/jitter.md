# SUCIL random-jitter budget (an ESTIMATE)

Bench `jitter` (budget/jitter.py, a command bench of signoff/sucil.toml, run by `signoff run` in
CI at tt, ss and ff; `make jitter`; from the CI run of commit 5ce478e to the merge of the
mismatch bench's split it stood in a separate configuration outside CI, for CI's wall, with the
same bench files; tests
tests/test_jitter.py; plot budget/plot_phase_noise.py). Rows: `jitter` (jitter.rj_ps at most
4 ps at ss, binding) and `jitter_stretch` (at most 3 ps, every corner, printed). Every figure on
this page is an **estimate** built from simulated sensitivities and small-signal device noise on
the schematic (transistors, ASAP7 predictive models, 0.15 fF on every local net): ngspice has no
periodic noise analysis and its devices are silent in a transient, so no figure here is the
jitter of a noiseless run.

## Method

The noise analysis follows the impulse-sensitivity view that "A 0.8~1.3 GHz Multi-phase
Injection-locked PLL Using Capacitive Coupled Multi-ring Oscillator with Reference Spur
Suppression" (R. Wang and F. F. Dai) takes for its rings (section III, phase noise of the coupled
rings and of injection locking): the free-running rings' noise is high-passed by the injection,
and the reference's and the injection path's timing pass to the output inside the injection's
bandwidth. At the corner signoff gives, the bench simulates on transistors:

1. **Operating point.** scripts/model.py's ring tuning decks in two passes. Pass 1: bands 0, 1,
   2, 4, 8 and 15 stepped at the middle vctrl of the corner's window; the bit-weighted terms
   there (the four bits, none, and the cross term of band 15) give every band's frequency, and
   the band nearest 3.0 GHz is chosen. Pass 2: that band alone at the window's low, middle and
   high vctrl; the quadratic through the three points gives vctrl at 3.0 GHz and Kvco there.
   Pass 2's curve at the middle vctrl against pass 1's bit terms for the band is printed
   (ring_check_err_pct).
2. **ISF.** The oscillator (tro, repbias, 24 phase buffers) at that point runs first without
   kicks; then the same deck with 20 charge kicks of 0.2 fC (6 ps triangles) into the main
   ring's stage-1 outp (ph0), kick k at phase (k + 1/2)/20 of every second period of the first
   run (from ph0's rising differential crossings after 2 ns), so that they sit evenly round the
   ring's own cycle (doc/notes/jitter-isf-phases.md); both at a 3 ps step (111 points a cycle;
   halving check below).
   Each kick's shift is the step, crossing by crossing, in the difference between the two runs,
   of the three rings' stage-1 differential crossings (their mean: the coupled rings' common
   phase), crossings within 1.5 periods after a kick left out. Gamma = shift / charge, s/C,
   positive for a later edge.
3. **Ring device noise.** One stage (dcell, its two capbanks at the band, the injection-switch
   dummy, two phase buffers with their loads, 40 fF of coupling to AC ground at cs) copied at the
   20 kicks' phases, inputs and outputs held at the run's voltages one cycle before the first
   kick, one copy a deck (doc/notes/jitter-ff-op.md). Each copy's output is y = Gamma_p i(outp)
   + Gamma_n i(outn) (noiseless controlled sources), Gamma_n(x) = Gamma_p(x + 1/2); .noise
   (sparse solver: KLU breaks .noise) gives |y(f)|; S_y = 12 mean |y|^2 over the cycle (the 12 stages are equal by symmetry), and the free
   ring's S_phi = (2 pi f0)^2 S_y / (2 pi f)^2. This is exact for white noise; for flicker the
   mean of squares bounds the squared mean that sets its upconversion, so the ring's flicker
   share is an upper bound.
4. **Check of the ISF's scale.** The same copies' .ac response to vctrl and to vbn gives
   K = -f0 12 mean(y / v); with the replica's dvbn/dvctrl (.ac of repbias loading 12 tails) the
   ISF's Kvco must agree with the fit's within 35 % or the bench fails (a slip of 2, 2 pi or
   1e3 in Gamma is caught).
5. **Tracking loop.** The pump's noise current with UP and DN on (.noise of cp at the code whose
   bandwidth is nearest 5 MHz at N = 12), times its duty (the PFD's measured reset overlap a
   reference period); the filter resistor's 4 k T R (R from the netlist, with rscale, at the
   corner's temperature); the replica bias's noise at vbn (.noise, 12 tails on vbn). Icp, R, C1,
   C2 from scripts/model.py's pump deck and filter reader in the same run; the reset overlap from
   scripts/model.py's PFD deck run to its reference edge 3 (read at edges 1 and 2).
6. **Injection path.** The reference buffer, the DCDL at code 16 and the pulse generator: each
   node's noise (.noise integrated to 10 THz, the mean of the path's two static states) over its
   slew at vdd/2 in the path's own transient, summed with weight 1 before the pulse generator
   splits the edge and 1/4 on each of the edges that start and end the pulse (the pulse's centre
   is their mean): sigma_c a reference edge, white, S_tau = 2 sigma_c^2 / fref.
7. **Injection strength.** beta at N = 12 from scripts/model.py's injection decks, plan and fit
   (pgen's own pulse through the DCDL into the running oscillator, eight pulses 12 periods
   apart), at the band and vctrl of item 1; rate w_i = -ln(1 - beta) fref. Two shorter
   injection runs were tried and taken back (doc/notes/jitter-inj-gap.md).
8. **Reference.** -150 dBc/Hz flat at 250 MHz (architecture), times N^2; printed apart.

With G(s) = Icp Z(s) Kv / (N s) and D(s) = s (1 + G) + w_i, the output phase takes: the ring
s / D, the reference (s G + w_i) / D, the injection path w_i / D, the pump's current
2 pi Kv Z / D, the filter resistor 2 pi Kv Z_C2 / (R + Z_C1 + Z_C2) / D, vbn 2 pi K_vbn / D.
Jitter = sqrt(integral of S_phi, 10 kHz to 40 MHz) / (2 pi 3.0 GHz); L = S_phi / 2.

Known-answer tests (tests/test_jitter.py, no ngspice): white FM noise through the injection
alone against a / fi (atan(f2/fi) - atan(f1/fi)); a flat phase noise; a sinusoidal ISF giving
A^2/2 S_i and its L(1 MHz); the ISF recovered from synthetic crossings with a slow settling in
both runs, and its sign (a later edge is positive); each conversion (dBc/Hz and S_phi, rad and s,
the edge jitter's density, beta's rate) with a slip of 2, 2 pi or 10 log caught; a missing,
empty, garbled, non-finite or wrong-column noise output fails; the band terms from pass 1's six
bands (either order; a band missing, twice or not a number fails) and the band chosen on either
side of 3.0 GHz; pass 2's quadratic, its vctrl at a frequency and its Kvco (a point short, two
at one vctrl, a band that does not reach the frequency fail); the kicks' times on a ring 0.27 %
slow (every (k + 1/2)/20 of the cycle, 2.05 periods apart; too few or falling crossings fail);
the PFD's
reset overlap from synthetic UP and DN pulses (edge 0 left out; a missing or unended pulse
fails).

## Figures

Final runs (schematic, ESTIMATE), at commit 4238d5a, the last of the bench's code and
figures' sources (the branch was rebased onto main twice; every commit on this page is named by
its hash on the branch as it stands, and every run was made at the commit of the same subject
before the last rebase; main's commits brought in by the rebases change benches/inj.sp,
benches/trim.sp, scripts/sucil.py, the osc_mm bench (scripts/oscmm.py, its plot, tests and
fault), the Makefile's osc-mm targets, signoff/sucil.toml's osc_mm entries, docs and pending
rows, none of which the jitter bench reads):

- jit_tt_h and jit_ss_h side by side, each with `JITTER_JOBS=1` (one ngspice at a time):
  `JITTER_JOBS=1 signoff sim signoff/sucil.toml jitter --corner tt --out build/jit_tt_h`, and the
  same with `--corner ss --out build/jit_ss_h`; then jit_ff_h alone (two ngspice at a time):
  `signoff sim signoff/sucil.toml jitter --corner ff --out build/jit_ff_h`.

They printed every figure of the table below to its last digit as the runs jit_tt_g, jit_ss_g
and jit_ff_g had (made the same way, with `JITTER_JOBS=1`, at commit a267a08; the commits after
it change only comments and docs). Only their CPU differs, with the machine's load (other
workers' runs on the 8 cores): 751 / 801 / 1064 s (tt / ss / ff, runs _h) against 582 / 603 /
615 s (runs _g).

| figure | tt (jit_tt_h, jit_tt_g) | ss (jit_ss_h, jit_ss_g) | ff (jit_ff_h, jit_ff_g) |
|---|---|---|---|
| band, vctrl at 3.0 GHz (V) | 2, 0.3467 | 0, 0.2533 | 7, 0.3930 |
| Kvco from the fit / from the ISF (GHz/V) | -10.51 / -10.30 | -6.82 / -7.57 | -11.34 / -11.86 |
| K_vbn (GHz/V, ISF and .ac) | 9.27 | 7.91 | 7.69 |
| pump code, Icp (uA), bandwidth (MHz), margin (deg) | 1, 31.5, 4.33, 62.5 | 3, 55.6, 5.40, 61.6 | 1, 39.1, 5.00, 61.9 |
| beta at N = 12, injection bandwidth w_i / 2 pi (MHz) | 0.335, 16.2 | 0.251, 11.5 | 0.345, 16.9 |
| ISF run's frequency (GHz) | 3.0093 | 2.9919 | 3.0032 |
| Gamma rms / mean / peak (ps/fC) | 0.785 / -0.094 / 1.348 | 0.803 / -0.058 / 1.350 | 0.669 / -0.099 / 1.136 |
| free-running ring L(1 MHz) (dBc/Hz) | -84.2 | -83.8 | -84.4 |
| output L(1 MHz) (dBc/Hz) | -106.8 | -104.1 | -109.2 |
| PFD reset overlap (ps); injection path sigma a reference edge (fs) | 54.0; 241 | 74.3; 440 | 40.5; 142 |
| ring (after injection and loop), ps rms (% of variance) | 0.819 (35.8) | 1.053 (30.4) | 0.719 (52.6) |
| replica bias (vbn) | 0.984 (51.7) | 1.524 (63.7) | 0.529 (28.5) |
| filter resistor | 0.439 (10.3) | 0.401 (4.4) | 0.389 (15.4) |
| charge pump | 0.124 (0.8) | 0.140 (0.5) | 0.108 (1.2) |
| injection path (DCDL, pulse generator) | 0.087 (0.4) | 0.133 (0.5) | 0.051 (0.3) |
| reference (-150 dBc/Hz assumed), apart | 0.136 (1.0) | 0.128 (0.5) | 0.140 (2.0) |
| **rj_ps, 10 kHz to 40 MHz (all sources)** | **1.369** | **1.909** | **0.991** |
| rj without the reference (the IP alone) | 1.362 | 1.905 | 0.981 |
| cpu_s, runs _g (_h) | 582 (751) | 603 (801) | 615 (1064) |

Row `jitter` (4 ps at ss): met, 1.91 ps; `jitter_stretch` (3 ps): met at tt, ss and ff
(0.99 ps). The plot doc/plots/phase_noise.png is jit_ss_g's phase_noise.csv
(budget/plot_phase_noise.py, as `make jitter-plot` runs it on build/jit_ss).

Earlier figures (commit 9cfd1dd, runs jit_ss and jit_tt, kicks placed by the nominal period):
2.306 ps at ss and 1.468 at tt. The final figures are lower mainly because the kicks now sit
evenly round the ring's own cycle: placed by the nominal 3.0 GHz period they covered only 0.77
of the cycle at ss, leaving out the stretch before ph0's rising crossing where Gamma is most
negative, so the mean of Gamma, and with it K_vbn and the replica bias's share, came out too
large (doc/notes/jitter-isf-phases.md). At ss, with the same beta (0.2511), the old code's run
jit_ss_old gives 2.305 ps and K_vbn 10.82 GHz/V, the final code 1.909 ps and 7.91 GHz/V; at ff
run jit_ff3 (commit ca63c50, the kicks by the nominal period, which there walked past the whole
cycle) gave 1.124 ps and K_vbn 11.06 GHz/V, the final code 0.991 ps and 7.69 GHz/V, with the
ISF's Kvco 5 % from the fit's against 14 %.

## Cost: what was cut, and what it moved

The bound set for this bench is about 400 s of CPU a corner: the last measured CI run took 290.1
CPU-minutes without this bench ("SUCIL: what each run costs, and what CI runs", section "The
sign-off run", commit ca1568a) against 360,
and three corners at 400 s add 20 CPU-minutes; the osc_mm bench merged into main since adds
about 33 more at tt (1964 s, its own pending row osc_mm_cost), which leaves less room, not more. The bench's CPU moves with the machine's load by
a quarter or more: the same injection deck at ss took 173 s of CPU in run jit_ss_old and 218 s
in run jit_ss_g. So each cut is given by what it shortens (simulated time, which does not depend
on the load) and by runs side by side.

| run | before (ns simulated, ff) | after | CPU before / after (s) |
|---|---|---|---|
| ring tuning | 3 decks, 24.0 ns (18 band windows) | 4 decks, 14.0 ns (pass 1: 6 bands; pass 2: 3 x 1) | ss 171 / 105 (jit_ss_old / jit_ss_f, side by side) |
| ISF, kicked and without kicks | 2 x 22.65 ns | 2 x 17.0 ns | ss 265 / 213 (jit_ss_old / jit_ss_g, not side by side) |
| PFD deck | 10 ns | 4 ns | ss 40 / 21 (jit_ss_old / jit_ss_f) |
| stage .noise decks | 4 decks of 5 copies | 20 decks of 1 | ss 6.5 / 5.2 (jit_ss_old / jit_ss_f) |
| injection (free 2.5 ns + 8 pulses) | 36.8 ns at 2.5 ps | unchanged | ff 336 (jit_ff3) |

Whole bench at ss side by side: 710 s before (jit_ss_old: the code of commit aed015a, run from
a copy of that commit's tree, `JITTER_JOBS=1 signoff sim signoff/sucil.toml jitter --corner ss
--out build/jit_ss_old`) against 526 s with commit 1cda8d8 (jit_ss_f, beside it; that commit's
four-pulse injection run since taken back, which saved about 50 s of the old run's 193). The final runs
took 582 (tt), 603 (ss) and 615 (ff) s (runs _g), and 751, 801 and 1064 s (runs _h, the same
code), beside other runs: over the 400 s bound at every corner (signoff/pending, jitter_cost).
What is left is the ISF's two runs (213 to 288 s at ss) and the injection runs (190 to 305 s at
ss, 279 to 496 s at ff at their 2.5 ps step), which no cut tried here could shorten without
moving beta or Gamma (below).

What each change moved (ff unless named; the same corner, seed and setup, one change at a time):

- **Stage copies, one a deck** (commit ca63c50; also the ff fix, doc/notes/jitter-ff-op.md):
  nothing: a copy alone gave the same .noise spectrum and .ac responses as in a five-copy deck
  to 10 digits (scratch deck of run jit_ff2's copy 6).
- **Kicks two periods apart, crossings 1.5 periods after a kick left out** (three and 2 before;
  commit aca19d1): at ff, rj_ps 1.1238 (jit_ff3) to 1.1362 (jit_ff4), +1.1 %; Gamma rms 0.690
  to 0.686 ps/fC, its peak 1.283 to 1.138. At ss with the kicks evenly placed (final code, and the
  same code with three periods and 2 run from a copy of its tree: run jit_ss_sp3, `signoff sim
  signoff/sucil.toml jitter --corner ss --out build/jit_ss_sp3`): rj_ps 1.8876 (three periods)
  to 1.9089 (jit_ss_g), +1.1 %; K_vbn 7.85 to 7.91 GHz/V, Gamma rms 0.793 to 0.803 ps/fC; the
  two ISF runs 2 x 24.0 ns to 2 x 17.0 ns, 256 s to 213 s of CPU (not side by side).
- **Ring in two passes** (commit 1cda8d8): at ff band 7 both, vctrl 0.39288 to 0.39298 V, Kvco
  -11.394 to -11.337 GHz/V; rj_ps 1.1362 (jit_ff4) to 1.1368 (the budget worked again by a
  scratch script from jit_ff6's files with jit_ff4's beta put back; the same script gives each
  run's own printed figure to 1e-4 ps), +0.05 %. At ss pass 2 measured band 0 at the same three vctrl points as before: Kvco -6.8240
  GHz/V both, nothing moved.
- **PFD deck to its edge 3** (commit 1cda8d8): the reset overlap 40.5172 ps from the short deck
  and from the whole deck's file (ff, scratch run of the short deck beside jit_ff3's file); pump_on
  40.52 ps in every ff run.
- **Taken back:** injection pulses 4 periods apart (beta 0.345 to 0.501, rj -26 % at ff); the
  injection run's first four pulses with beta from a line through them (beta 0.251 to 0.153 at
  ss); both in doc/notes/jitter-inj-gap.md. The path's noise at 1 point a decade instead of 2
  saved nothing (20.1 s in a scratch run against 20 to 24 s in the runs: each of its 48
  analyses' operating point costs, not the points).

## Halving check of the ISF step

`make jitter-isf-half` (JITTER_ISF_HALF=1: both ISF runs at 1.5 ps, 222 points a cycle, the rest
as in CI) at ss, run jit_ss_half (commit a267a08; `JITTER_JOBS=1 make jitter-isf-half`), against
jit_ss_g at 3 ps (jit_ss_half ran beside jit_ff_g, jit_ss_g beside jit_tt_g):

| figure at ss | 3 ps (jit_ss_g) | 1.5 ps (jit_ss_half) |
|---|---|---|
| ISF run's frequency (GHz) | 2.99193 | 2.99270 |
| Gamma rms / mean / peak (ps/fC) | 0.803 / -0.058 / 1.350 | 0.800 / -0.043 / 1.330 |
| K_vbn (GHz/V); the ISF's Kvco over the fit's | 7.91; 1.110 | 8.93; 1.150 |
| ring share (ps rms) | 1.053 | 1.050 |
| replica bias share (ps rms) | 1.524 | 1.719 |
| **rj_ps** | **1.909** | **2.067** (+8.3 %) |
| CPU of the two ISF runs; the whole run (s) | 213; 603 | 268; 596 |

The ring's own share and Gamma's rms hold to 0.4 %; Gamma's mean does not (-0.058 against
-0.043 ps/fC), and K_vbn, which rests on it (a small difference of Gamma's positive and negative
stretches), moves 13 %, and the replica bias's share with it: at 3 ps the ss figure is about 8 %
low. The row's margin is far larger (4 ps against 2.07), so the bench keeps the 3 ps step in CI
and this check stands as its error; a 0.75 ps run was not made, so whether 1.5 ps has settled
is not known. The halved step cost the two ISF runs a quarter more CPU (268 against 213 s,
both beside other runs), not twice as much.

## What the budget shows

- The replica bias is the largest source at tt and ss (52 % and 64 % of the variance; 29 % at
  ff, where the ring's own noise is 53 %): vbn feeds all 12 tails at once, so its noise moves
  the frequency coherently with a gain of 7.7 to 9.3 GHz/V (K_vbn), about as large as Kvco, and
  the loop and the injection remove it only below their bandwidths. Without it the ss figure would be about
  1.15 ps. A filter on vbn inside the replica bias (an RC after the master device, well below
  the replica loop's crossover) is the cheapest cure; it belongs to the oscillator's owner
  (spice/repbias.sp) and is not built here.
- The ISF's Kvco agrees with the fit's within 2 % at tt, 11 % at ss and 5 % at ff: the
  ISF's scale holds. Its peak (1.35 ps/fC at tt and ss, just after ph0's falling crossing) is
  about a third of a hand estimate of 1/(C slew) for one ring node (about 4 ps/fC, not
  simulated): the three coupled rings share a kick's shift.
- The injection path's sigma (240 fs at tt, 440 fs at ss a reference edge) is larger than the
  architecture's first cut assumed, but it reaches the output only below the injection's
  bandwidth: 0.09 to 0.13 ps.
- The pump's share is small because it is on only for the PFD's reset overlap (40 to 74 ps of
  4 ns).

## What is not in it (open)

- The phase buffers' and fabric drivers' own jitter after the ring (the buffers load the ring
  and their noise into the ring's nodes is in the stage deck; their output edges' own noise is
  not), the divider and PFD's timing noise, the pump's noise while it is off.
- The injection as a continuous correction rate: right well below fref / 2 = 125 MHz; the band
  ends at 40 MHz.
- The ISF resolved to 1/20 of a period: its peak after ph0's falling crossing is narrow
  (doc/notes/jitter-isf-peak.md); the ISF runs at 111 points a cycle (3 ps), under the 200 that
  "Known on this machine" (section ngspice) asks for jitter, for the bench's cost; the halving
  check above is run outside CI (`make jitter-isf-half`), at ss only: the ring's share holds,
  but Gamma's mean, K_vbn and the replica bias's share move 13 % and rj_ps 8 % (1.909 against
  2.067 ps) with the step halved.
- The injection path's node noise is each node's sampled kT/C-like noise at rest over its slew,
  not the switching devices' noise during the edge.
- The ring's flicker share is an upper bound (mean of squares).
- The pump code is the one nearest 5 MHz at this operating point, which can differ from the
  logic's choice from its gain count (tt: code 1, 4.33 MHz here; the model bench's logic chose
  code 2).
- The doubled wire load (0.3 fF) was not run.
- The cost: over the 400 s bound at every corner (section Cost above; signoff/pending,
  jitter_cost).

Design failures met on the way: doc/notes/jitter-*.md.
