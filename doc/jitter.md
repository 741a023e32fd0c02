# SUCIL random-jitter budget (an ESTIMATE)

Bench `jitter` (budget/jitter.py, a command bench in signoff/sucil.toml; tests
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

1. **Operating point.** Three tuning runs (scripts/model.py's ring decks) and a degree-2
   bit-weighted fit: the band and vctrl at 3.0 GHz and Kvco there; band 3 at the middle vctrl is
   held against the fit (ring_check_err_pct).
2. **ISF.** The oscillator (tro, repbias, 24 phase buffers) at that point, 20 charge kicks of
   0.2 fC (6 ps triangles) into the main ring's stage-1 outp (ph0), three periods plus 1/20 of a
   period apart, so they walk once across the cycle; the same deck without kicks runs beside it.
   Each kick's shift is the step, crossing by crossing, in the difference between the two runs,
   of the three rings' stage-1 differential crossings (their mean: the coupled rings' common
   phase), crossings within two periods after a kick left out. Gamma = shift / charge, s/C,
   positive for a later edge.
3. **Ring device noise.** One stage (dcell, its two capbanks at the band, the injection-switch
   dummy, two phase buffers with their loads, 40 fF of coupling to AC ground at cs) copied at the
   20 kicks' phases, inputs and outputs held at the run's voltages one cycle before the first
   kick. Each copy's output is y = Gamma_p i(outp) + Gamma_n i(outn) (noiseless controlled
   sources), Gamma_n(x) = Gamma_p(x + 1/2); .noise (sparse solver: KLU breaks .noise) gives
   |y(f)|; S_y = 12 mean |y|^2 over the cycle (the 12 stages are equal by symmetry), and the free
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
   C2 from scripts/model.py's pump deck and filter reader in the same run.
6. **Injection path.** The reference buffer, the DCDL at code 16 and the pulse generator: each
   node's noise (.noise integrated to 10 THz, the mean of the path's two static states) over its
   slew at vdd/2 in the path's own transient, summed with weight 1 before the pulse generator
   splits the edge and 1/4 on each of the edges that start and end the pulse (the pulse's centre
   is their mean): sigma_c a reference edge, white, S_tau = 2 sigma_c^2 / fref.
7. **Injection strength.** beta at N = 12 from scripts/model.py's injection decks and fit (pgen's
   own pulse through the DCDL into the running oscillator); rate w_i = -ln(1 - beta) fref.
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
empty, garbled, non-finite or wrong-column noise output fails.

## Figures

Runs: `signoff sim signoff/sucil.toml jitter --corner C --out build/jit_C` (schematic, ESTIMATE),
at the commit named. Runs jit_ss and jit_tt ran side by side
(`JITTER_JOBS=1`, one ngspice each) with the code of commit 6a5db5a. The ss row is the binding
one. At ff the run jit_ff (same commit) stopped in a stage deck's operating point at -40 C
(doc/notes/jitter-ff-op.md) after printing the figures before it: band 7 at 0.3929 V, Kvco
-11.39 GHz/V (fit), pump code 1, 39.1 uA, 5.02 MHz, 62.0 degrees, beta 0.345 (16.8 MHz),
Gamma rms / mean / peak 0.690 / -0.142 / 1.283 ps/fC, 936 s of CPU; the stage decks now carry
rshunt = 1e9 ohm, with which the failed deck completed when run again by hand; ff was not run
again, so jitter_stretch has no ff figure yet.

| figure | tt (jit_tt) | ss (jit_ss) | ff (jit_ff) |
|---|---|---|---|
| band, vctrl at 3.0 GHz (V) | 2, 0.3476 | 0, 0.2533 | not measured |
| Kvco from the fit / from the ISF (GHz/V) | -10.37 / -10.46 | -6.82 / -7.68 | not measured |
| K_vbn (GHz/V, ISF and .ac) | 10.58 | 10.82 | not measured |
| pump code, Icp (uA), bandwidth (MHz), margin (deg) | 1, 31.5, 4.27, 62.5 | 3, 55.6, 5.40, 61.6 | not measured |
| beta at N = 12, injection bandwidth w_i / 2 pi (MHz) | 0.336, 16.3 | 0.251, 11.5 | not measured |
| Gamma rms / mean / peak (ps/fC) | 0.781 / -0.069 / 1.358 | 0.734 / 0.160 / 1.354 | not measured |
| free-running ring L(1 MHz) (dBc/Hz) | -84.3 | -85.4 | not measured |
| output L(1 MHz) (dBc/Hz) | -106.3 | -102.7 | not measured |
| PFD reset overlap (ps); injection path sigma a reference edge (fs) | 54.0; 241 | 74.3; 440 | not measured |
| ring (after injection and loop), ps rms (% of variance) | 0.814 (30.7) | 0.873 (14.3) | not measured |
| replica bias (vbn) | 1.125 (58.7) | 2.083 (81.7) | not measured |
| filter resistor | 0.433 (8.7) | 0.401 (3.0) | not measured |
| charge pump | 0.123 (0.7) | 0.140 (0.4) | not measured |
| injection path (DCDL, pulse generator) | 0.087 (0.4) | 0.133 (0.3) | not measured |
| reference (-150 dBc/Hz assumed), apart | 0.136 (0.9) | 0.128 (0.3) | not measured |
| **rj_ps, 10 kHz to 40 MHz (all sources)** | **1.468** | **2.306** | not measured |
| rj without the reference (the IP alone) | 1.462 | 2.302 | not measured |
| cpu_s | 590 | 640 | not measured |

Row `jitter` (4 ps at ss): met, 2.31 ps; `jitter_stretch` (3 ps): met at tt and ss. An earlier ss
run with 24 kicks from 2.5 ns (jit_ss2, commit bbf11c2 plus the 24-kick settings) gave 2.34 ps
and 641 s of CPU. The plot doc/plots/phase_noise.png is jit_ss's phase_noise.csv
(`make jitter-plot`, budget/plot_phase_noise.py).

## What the budget shows

- The replica bias is the largest source at every corner run (59 % of the variance at tt, 82 % at
  ss): vbn feeds all 12 tails at once, so its noise moves the frequency coherently with a gain
  of about 10.8 GHz/V, larger than Kvco itself, and the loop and the injection remove it only
  below their bandwidths. Without it the ss figure would be about 1.0 ps, the architecture's
  target. A filter on vbn inside the replica bias (an RC after the master device, well below
  the replica loop's crossover) is the cheapest cure; it belongs to the oscillator's owner
  (spice/repbias.sp) and is not built here.
- The ISF's Kvco agrees with the fit's within 1 % at tt and 13 % at ss: the ISF's scale holds.
  Its peak (1.35 ps/fC, just after ph0's falling crossing) is about a third of a hand estimate
  of 1/(C slew) for one ring node (about 4 ps/fC, not simulated): the three coupled rings share a
  kick's shift.
- The injection path's sigma (240 fs at tt, 440 fs at ss a reference edge) is larger than the
  architecture's first cut assumed, but it reaches the output only below the injection's
  bandwidth: 0.09 to 0.13 ps.
- The pump's share is small because it is on only for the PFD's reset overlap (54 to 74 ps of
  4 ns).

## What is not in it (open)

- The phase buffers' and fabric drivers' own jitter after the ring (the buffers load the ring
  and their noise into the ring's nodes is in the stage deck; their output edges' own noise is
  not), the divider and PFD's timing noise, the pump's noise while it is off.
- The injection as a continuous correction rate: right well below fref / 2 = 125 MHz; the band
  ends at 40 MHz.
- The ISF resolved to 1/20 of a period: its peak after ph0's falling crossing is narrow
  (doc/notes/jitter-isf-peak.md); the ISF run at 111 points a cycle (3 ps), under the 200 that
  known.md asks for jitter, for the bench's cost; the kicked and the reference runs share the
  step, so the step's own error cancels in their difference; a halving check was not run.
- The injection path's node noise is each node's sampled kT/C-like noise at rest over its slew,
  not the switching devices' noise during the edge.
- The ring's flicker share is an upper bound (mean of squares).
- The pump code is the one nearest 5 MHz at this operating point, which can differ from the
  logic's choice from its gain count (tt: code 1, 4.27 MHz here; the model bench's logic chose
  code 2).
- The doubled wire load (0.3 fF) was not run.

Design failures met on the way: doc/notes/jitter-*.md.
