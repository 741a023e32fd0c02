# inj bench at ss: the rings "out of order" 1.29 ns after the start

Seen: `signoff sim benches/blocks.toml inj --corner ss` (run inj8_ss, commit ead5b51, schematic)
stopped in its first run (N = 12, band 1 at 0.30 V): "the rings do not run in order (ring 1 at
74.85, ring 2 at 149.63 degrees)" against 60 and 120 within 7.5. Its log: tc0 = 1.2873 ns,
c1 = 2.5003 ns, c2 = 2.9047 ns, o1 = 1.3546 ns, o2 = 1.4218 ns.

## What was read

The inj bench deck (benches/inj.sp) and its circuit (benches/inplace.inc: operating point with the
rings balanced, a kick of 24 current pulses at 100 ps shaped like tro.sp's .ic recipe); the osc
bench's start (scripts/osc.py: the .ic of the 24 phases, T_INIT 1.5 ns for the phase buffers'
self-bias, the order judged over the last ns); "Injection timing blocks" (sections "In place" and
"samp against the no-shift point"), "Oscillator design" (section "Operating points"), and the notes
on the N = 8 vctrl and on the in-place operating point (injtime-n8-vctrl, injtime-op-convergence).

## Runs (scratch, the run inj8_ss deck copied to build/scr/, ngspice -b, one thread)

| run | start | band, vctrl | ring period | ring 1, ring 2 (degrees) |
|---|---|---|---|---|
| long_R (8 ns, injection off) | the bench's kick | 1, 0.30 V | 404.2 to 404.5 ps from 0.48 ns on | 59.7 to 60.0, 119.6 to 119.9 in every cycle from 0.48 ns |
| long_ic (8 ns) | tro.sp's .ic of the 24 phases, no kick (the osc bench's start) | 1, 0.30 V | 402.4 to 405.0 ps | 60.0 to 61.6, 119.7 to 122.2 |
| b0_25 (4 ns) | the bench's kick | 0, 0.25 V | 330.7 to 331.7 ps (3.015 GHz) | 59.7 to 60.0, 119.5 to 119.8 |

long_R reproduces the inj8_ss figures to the picosecond (crossings of ring 0 at 1.287, 2.500,
2.905 ns), and the rings there are in order in every cycle from the first: neither the start nor
the rings' modes are at fault. The osc bench's start (.ic) gives the same order, a little slower to
settle.

## Cause (in the bench, two parts)

1. The operating point: band 1 at 0.30 V at ss is the first cut's 3.0 GHz point. Since the rings'
   load change (merge of h-osc: fixed load share, Kvco about 2.2 times smaller) the ring runs
   there at 2.474 GHz (404.2 ps), 18 % below 3.0 GHz; the 3.0 GHz point at ss, 125 C is now band 0
   at 0.251 V (Oscillator design, "Operating points"). The earlier ss run of the inj bench (its
   CPU and 3.100 GHz in "Injection timing blocks") was on the rings before that change.
2. The period measure: run R took crossings 4 and 5 after tc0 as the first two rising crossings
   after tc0 + 3.5 target periods. That holds only for a ring within -12.5 % / +16.7 % of its
   target period. At 404.2 ps against 333.3 ps it took crossings 3 and 4, read the period as
   (c2 - tc0)/5 = 323.5 ps (3.09 GHz, inside the 8 % check, which the error hid), and scaled the
   rings' true 59.9 and 119.8 degrees by 404.2/323.5: 74.85 and 149.63.

## Fix (bench only; no check eased, the circuit untouched)

- inj bench, run R: crossings 4 and 5 counted from the same point as tc0 (rises 5 and 6 from it),
  tm midway between crossings 3 and 4 from the measured period, run R 7.5 target periods long (was
  6.6) so that a ring up to about 20 % slow fails on the 8 % frequency check, not a missing crossing.
  Within the old count's range (tt, ff) it reads the same crossings, so their figures do not move.
- inj and trim benches: N = 12 at ss at band 0, 0.25 V (3.015 GHz, run b0_25).
- Test: tests/test_inj_deck.py runs run R's block, taken from benches/inj.sp, on sine sources of
  known period and phase (the 404.2 ps case must fail on the frequency, at 2.474 GHz; swapped,
  inverted and in-phase rings fail on the order; no samp edge and a short run fail).

## The next stop at ss, near 2.0 GHz, and its fix

With the fix above, `signoff sim benches/blocks.toml inj --corner ss --out build/injfix_ss`
(this branch before the fallback below, schematic) ran every N = 12 run (3.015 GHz, rings at
59.9 and 119.7 degrees) and N = 8's run R (2.028 GHz, 59.9 and 119.7 degrees), then stopped after
its six coarse N = 8 runs: "no offset where the pulse moves nothing (no rising zero of d)". Its d
(ps) at e (ps): +20.50 at -117.1, +23.71 at -82.1, +1.72 at -41.1, +0.98 at -0.1, +14.06 at
+40.9, +13.95 at +82.2: positive at every coarse offset. A scratch scan from the same deck (N = 8
only, offsets set by hand, build/scr8/scan8.sp): -0.66 at -28.7, -0.73 at -28.0, -1.11 at -21.0,
-0.92 at -14.0, -0.20 at -7.0. So d dips about 1 ps below zero between -35 and -3 ps, and the
coarse grid's step (T/12 = 41 ps) stepped over the dip: the refining runs had no pair of opposite
d to start from. The ring itself has its no-shift point there, with a slope (beta) near 0.17, weaker
than at tt (0.33) and ff (0.36).

Fix (bench): while no rising pair is measured, a refining run goes halfway from the offset of
least d (within T/6) to its neighbour of lesser d; the no-shift point is still only taken between
measured offsets of opposite d with d rising, within T/8, else the bench fails as before. At ss,
N = 8 this puts the first refining run at about -20.5 ps (d < 0 in the scan), after which the
bench's own bracket rule runs. Where the coarse grid brackets the zero (tt, ff, ss at N = 12) no
run moves.

## After the fix

Deck of `signoff sim benches/blocks.toml inj --corner ss --out build/injfix2_ss` (this bench,
schematic). The signoff run met its time-out (20 minutes, set then; now 60) in its N = 8 runs on a
machine loaded by other runs, so the same deck was run by ngspice in two halves, build/scrH/
ss_n12.sp (the frequency loop stopped after N = 12) and ss_n8.sp (started at N = 8), `ngspice -b`,
one thread:

| figure | N = 12 | N = 8 |
|---|---|---|
| ring frequency (GHz) | 3.015 | 2.028 |
| ring 1, ring 2 behind ring 0 (degrees) | 59.9, 119.7 | 59.9, 119.7 |
| pulse width at gb (ps) | 109.95 | 110.19 |
| no-shift point, pulse centre minus crossing (ps) | -2.93 | -5.77 |
| the same for samp's edge (ps) | -10.55 | -13.43 |
| beta | 0.138 | 0.173 |

At N = 8 the refining runs went to -20.3 ps (d = -1.12 ps), -10.3 (-0.59) and -6.5 (-0.12), then
the zero was taken between -6.5 and -0.1 ps. Every check of the bench was met in both halves.

tt (`signoff sim benches/blocks.toml inj --corner tt --out build/injfix_tt`, this bench before the
refining fallback): run R in order at both frequencies (59.9 and 119.8 degrees at 2.884 GHz,
59.9 and 119.9 at 2.033 GHz), the new period count picking the same crossings as the old one, and
every N = 12 run and eight of N = 8's nine; then signoff's 30-minute time-out. The no-shift
points by the bench's rule from its printed offsets: -5.85 ps (N = 12, beta 0.331) and -5.95 ps
(N = 8, eight runs, beta 0.326). The tt figures in "Injection timing blocks" from before the
rings' load change (-4.55, -4.79 ps at 3.080 and 1.959 GHz) differ by the rings' change, not by
this fix: at tt neither part of the fix changes which crossings or offsets the bench uses.

The trim bench at ss at the new N = 12 point (`signoff sim benches/blocks.toml trim --corner ss
--out build/trimfix_ss`, schematic) ran to its end: 3.014 GHz, flip at -14.97 ps, so samp
against the no-shift point at ss is -4.42 ps at N = 12 and -0.80 ps at N = 8 (budget 0.7 ps;
pending noshift_mark).

Not done: a whole `signoff sim ... inj` run at ss or tt to its end (time-outs on the loaded
machine).
