# SUCIL kick retimer and mode setting: design note

Design review R1 and R14, second review case 1, row phase_order. Blocks: spice/kicksync.sp (the
retimer, new), the kick devices of spice/injsw.sp; benches: benches/kicksync.sp (block bench) and
the adverse starts of the osc bench (scripts/osc.py). Every figure here is from the schematic
(transistors, the kit's models), unless it says otherwise, and names its run.

## The problem

The rings are coupled at their common-source nodes, which carry the second harmonic, so eight
port maps (the two auxiliary rings inverted, swapped, or both) and the all-in-phase state are
stable; one is right. A kick holds an auxiliary ring stopped; released at the right main-ring
phase, the ring restarts into the right map. The logic runs on the 250 MHz reference and knows
nothing of a ring period near 0.33 ns, so it only requests kicks; kicksync times each release
from a buffered main-ring phase.

## Sequence (what the logic must do)

1. Raise both requests (kick_req = 11). Each kick rises at once (asynchronous set; no clock
   needed) and stops its ring within about 0.5 ns. Hold at least one reference period.
2. Drop kick_req[0]. kicksync releases kick1 at a rising edge of the buffered ph21 (main ring
   stage 4 outn, T/8 before ph0), one to three ring periods later. Ring 1 restarts and settles in
   quadrature with the main ring (0.25 T behind it) within about 1.5 ns.
3. At least one reference period later, drop kick_req[1]. kicksync releases kick2 at a rising
   edge of the buffered ph0. The three rings settle into the right map within about 1.5 ns.
4. Wait at least 8 ns (two reference periods) before phsnap's order check: the phase buffers of
   the rings that were held recover from the held levels, and until then their outputs sit a few
   ps off (doc/notes/kick-phbuf-recovery.md); at ss, -40 C the buffered spacing error still
   reaches half a step 5.5 ns after kick_req[1] falls and about 0.3 step 7 ns after it
   (doc/notes/oscbench-order-cold.md). The logic waits 12 reference periods (48 ns).
5. Do this with the ring inside the start-up range (below). The logic (rtl/sucil_ctrl.sv) kicks
   before band search, at band 8 and the band-search preset vpre = vdd - 0.365 V: 1.55 to
   1.57 GHz at ss (-40 and 125 C), 2.17 to 2.19 GHz at tt (25 and -40 C), 3.10 GHz at ff (band 8
   at vpre read off the tuning points of the osc bench runs osc_ss_E, osc_ssc_G, osc_tt_E and
   osc_ff_G). A kick at a band far from that range (band 0 at ff runs at 5 to 8 GHz) is not
   covered.

## Windows (runs W)

Runs W were made with the ring loads before the oscillator's load and band repair
(doc/osc-design.md, "Load and band plan"); the osc bench runs below are the check with today's
rings. Runs W: scratch transients, plain ngspice, tro with repbias and a phase buffer on each of the 24
phases (the osc bench's own `bench_core`), transistors, both kicks held from t = 0, each released
by a PWL source at p periods after an upward crossing of ph0 - ph12 (the main ring's stage 1),
step 2 ps; the map judged from the rings' differential outputs 3.5 to 5 ns after the release.
kick1 is released with ring 2 held; kick2 after ring 1 has settled.

With the kick clamping both outputs (spice/injsw.sp; doc/notes/kick-held-state.md):

| point (corner, vctrl, band, f) | kick1: right map for p | kick2: right map for p |
|---|---|---|
| tt, 0.365 V, 1, 3.15 GHz (osc bench start) | 0.0 to 0.30 (0.35, 0.4 wrong) | 0.1 to 0.3 (0.0, 0.4 wrong) |
| ss, 0.345 V, 0, 2.82 GHz (osc bench start) | 0.0 to 0.30 (0.35 wrong) | 0.1 to 0.3 (0.0, 0.4 wrong) |
| ff, 0.385 V, 5, 3.06 GHz (osc bench start) | 0.0 to 0.30 (0.35 wrong) | 0.1 to 0.3 (0.0, 0.4 wrong) |
| tt, 0.34 V, 3, 3.08 GHz | 0.0, 0.2 (0.4 wrong) | 0.1 to 0.3 (0.05, 0.35 wrong) |
| ss, 0.31 V, 1, 2.98 GHz | 0.0, 0.2 (0.4 wrong) | 0.2 to 0.325 (0.1, 0.35 wrong) |
| ff, 0.334 V, 11, 3.00 GHz | 0.0, 0.2 (0.4 wrong) | 0.15 to 0.35 (0.125, 0.4 wrong) |
| tt, 0.34 V, 9, 1.95 GHz | | 0.1 to 0.3 (0.0, 0.4 wrong) |
| tt, 0.29 V, 0, 5.30 GHz | | 0.2, 0.3 (0.1, 0.4 wrong) |

Kick1 before the crossing (same runs, tt, 0.365 V, band 1, 3.15 GHz): p = 0.85, 0.90 and 0.95
(that is -0.15 to -0.05) right, 0.60 and 0.80 wrong, so kick1's window there is -0.15 to 0.30,
nearly half a period; kick2's, a quarter.

A wrong kick1 ends ring 1 in quadrature the other way (0.75 T); a wrong kick2 ends in the swapped
map (below the window) or with ring 2 inverted (above it). The kick2 window is narrow, about a
quarter period, because ring 2 must restart behind ring 1 but not half a period away: the right
map's basin in the symmetric three-ring system.

With the first kick (outp pulled down alone, 8 fins) the windows moved with the corner, later at
ff than at tt, against the retimer's delay, which is shorter at ff (doc/notes/kick-held-state.md).

## kicksync (spice/kicksync.sp)

Each channel: two static master-slave flip-flops with an asynchronous set (the request), both
clocked on the falling edge of the channel's phase, and a release gate: the kick is pulled up
while the second flip-flop's output (armed) is low, and discharged by a two-device stack (armed,
the phase itself) at the first rising edge of the phase once armed. The request is asynchronous
to the ring: only the first flip-flop can go metastable, and it has a whole ring period to
resolve; a late resolution delays the release by one period, at the same phase (bench case B).
The release is a rising edge of the phase plus the phase buffer's delay and one stack delay,
with no flip-flop delay in it. Every one of the 24 inputs carries the same gate load (dummies on
the 22 unused phases, doc/notes/kick-dummy-loads.md): a load on two phases only would delay
those two buffered phases by 0.26 to 1.4 ps against the others (scratch, phbuf with 1 to 4 fin
inverters added, tt and ss), a systematic spacing error.

Release delay after the clocking phase's own ring crossing, and the release phase p (periods
after ph0's crossing), at fa, fb, fc = 1.5, 3.0, 4.0 GHz (kicksync bench as committed, `signoff
sim signoff/sucil.toml kicksync --corner C --out build/ks_C_H`, schematic; the ring is a sine
stand-in through 2 kohm and 3 fF into the phase buffers with their real loads):

| corner | kick1 delay (ps) 1.5 / 3.0 / 4.0 GHz | kick2 delay (ps) | kick1 p | kick2 p | p spread over 4 request phases (B) | hold (ps) | longest request-to-release (ns) | kick low after release (V) | cases ok |
|---|---|---|---|---|---|---|---|---|---|
| tt (ks_tt_H) | 59.3 / 60.2 / 58.3 | 59.3 / 60.2 / 58.4 | -0.036 / 0.056 / 0.108 | 0.089 / 0.181 / 0.234 | 0.0001 | 26.5 | 1.65 | 0.009 | 3 |
| ss (ks_ss_H) | 83.0 / 79.5 / 76.6 | 83.0 / 79.5 / 76.6 | -0.000 / 0.114 / 0.181 | 0.124 / 0.239 / 0.306 | 0.0004 | 33.4 | 1.67 | 0.008 | 3 |
| ff (ks_ff_H) | 37.7 / 44.3 / 43.7 | 37.7 / 44.3 / 43.7 | -0.068 / 0.008 / 0.050 | 0.057 / 0.133 / 0.175 | 0.0001 | 21.5 | 1.63 | 0.011 | 3 |

The release does not hang on when the request fell (spread 1e-4 of a period over four request
phases), and one stack and the phase buffer make the whole delay, so p grows with f at a fixed
delay; the longest request-to-release, 1.65 ns, is the 1.5 GHz case (s1, s2 and the release edge
take up to three periods there).

## Margins

Release phase p (periods after the main ring's stage-1 crossing) = phase offset + delay x f:
kick1 from ph21 (-0.125), kick2 from ph0 (0).

Where the releases fall against the windows, at the points where kicks happen: the osc bench's
start points (today's rings, releases read in place, runs above) and the logic's kick point,
band 8 at vpre (p from the kicksync bench's delay at that frequency; no run of today's rings
there). Windows: runs W (rings before the load repair): kick1 -0.15 to 0.30 (tt, 3.15 GHz; 0.0 to
0.30 tried at the other points); kick2 0.1 to 0.3 at the start points of that time and at tt,
1.95 GHz, 0.2 to 0.325 at ss 0.31 V band 1, 0.15 to 0.35 at ff 0.334 V band 11.

| point | f (GHz) | kick1 p | kick2 p | source | outcome |
|---|---|---|---|---|---|
| tt, osc bench start (band 2, 0.350 V) | 2.97 | 0.037 to 0.040 | 0.165 | osc_tt_H, in place | right map, all 9 starts |
| ss, osc bench start (band 0, 0.330 V) | 2.46 | 0.057 to 0.059 | 0.183 to 0.184 | osc_ss_H, in place | right map, all 9 |
| ss -40 C, osc bench start (band 0, 0.315 V) | 2.43 | 0.071 to 0.073 | 0.194 to 0.195 | osc_ss_H, in place | right map, all 9 |
| ff, osc bench start (band 8, 0.365 V) = logic's point | 3.16 | 0.002 to 0.003 | 0.130 | osc_ff_H, in place | right map, all 9 |
| tt, logic's point (band 8, 0.335 V) | 2.18 | 0.005 | 0.130 | ks_tt_H delay, interpolated | right map with p2 = 0.13 (runs W on today's rings, below; not through kicksync) |
| ss, logic's point (band 8, 0.300 V) | 1.56 | 0.005 | 0.129 | ks_ss_H delay | right map with p2 = 0.13 (as above) |

Kick1 lands 0.15 T or more inside its window everywhere (its lower edge, -0.15 at tt, was not
measured at the other points). Kick2 lands 0.03 T above the lower edge of the windows measured
at the old start points (0.1), and under the lower edges measured at ss 0.31 V band 1 (0.2) and
ff 0.334 V band 11 (0.15): at ff today's rings took 0.130 at the logic's own point and ended in
the right map in every start, but at tt and ss the logic's point (0.13) sits at the low side of
what the bench's starts (0.165 to 0.195) showed. In place, at the same frequency, releases fall
0.015 to 0.02 T earlier than the bench's sine stand-in gives (tt, 3.0 GHz: 0.039 against 0.056).
Runs W on today's rings at the logic's points (scratch, the same method as runs W: tro,
repbias and 24 phase buffers, kick1 released by a PWL source at p = 0.01, kick2 at p2 about
4.5 ns later, map read from the rings' differential outputs over the last 1.5 ns of a 9.5 ns
run, step 2 ps; tt 0.335 V band 8, 2.07 GHz before the kicks and 2.17 GHz after; ss 125 C,
0.300 V band 8, 1.51 and 1.57 GHz):

| point | kick2 p2 = 0.05 | 0.13 | 0.20 |
|---|---|---|---|
| tt, band 8, 0.335 V | wrong (rings 1 and 2 swapped) | right | right |
| ss 125 C, band 8, 0.300 V | wrong (ring 2 at 0.388 T, not settled) | right (rings at 0.153 and 0.324 T, within 0.03 of 1/6 and 1/3, still settling) | right |

So the release the kicksync bench gives there (0.13) is right at both, with the window's lower
edge somewhere between 0.05 and 0.13: the margin on that side is under 0.08 T and not measured
closer. If it proves thin, kick2 can take a later phase (ph1 or ph2, 15 or 30 degrees later,
+0.04 or +0.08 T) at the cost of the margin on ff's upper side.

## The osc bench with the retimer

Runs of the osc bench as committed (`signoff sim signoff/sucil.toml osc --corner C [--at
temp=T] --out build/osc_C_H`, OSC_JOBS=1, beside other simulations), transistors,
schematic. Each adverse start requests both kicks at a seeded random time, drops kick_req[0] one
reference period later and kick_req[1] one period after that; the releases are kicksync's. The
release phases are periods after the main ring's stage-1 upward crossing, over the nine starts
with requests (seven wrong maps, all in phase, supply ramp); the start band is the one nearest
3.0 GHz at the window's middle, its frequency read from the right-map control's last 2 ns.

| run | start band, vctrl, f | kick1 released at | kick2 released at | order_errors (control, 7 maps, in phase, ramp) | f_low / f_high (GHz) | overlap_min (%) | cpu_s |
|---|---|---|---|---|---|---|---|
| tt 25 C (osc_tt_H) | 2, 0.350 V, 2.97 GHz | 0.037 to 0.040 T | 0.165 to 0.166 T | 0 in every start | 0.897 / 5.226 | 95.2 | 1089 |
| ss 125 C (osc_ss_H) | 0, 0.330 V, 2.46 GHz | 0.057 to 0.059 T | 0.183 to 0.184 T | 0 in every start | 0.706 / 3.285 | 91.6 | 871 |
| ss -40 C (osc_ss_H) | 0, 0.315 V, 2.43 GHz | 0.071 to 0.073 T | 0.194 to 0.195 T | 0 in every start | 0.694 / 3.786 | 95.0 | 939 |
| ff -40 C (osc_ff_H) | 8, 0.365 V, 3.16 GHz | 0.002 to 0.003 T | 0.130 T | 0 in every start | 1.346 / 8.381 | 96.3 | 1189 |

Rows: phase_order (0 ports) met at tt, ss (125 and -40 C) and ff; range_low, range_high, band_overlap met in every run,
range_high_cold (ss, -40 C) met, 3.786 GHz. No deck needed a second operating-point start in these
runs (no NAME_opK files). At ff the start band (8 at 0.365 V) is the logic's own kick point (band
8 at vpre = 0.370 V, 3.10 GHz); at tt and ss the logic kicks lower, at 2.2 and 1.6 GHz (see
"Margins").

Earlier runs on the way (kept for the notes): osc_tt_E (tt, before the second operating-point
start: tt 25 C met, 0 ports; every start at tt, -40 C found no operating point,
doc/notes/oscbench-start-op.md), osc_ss_E (ss 125 C, 0 ports, starts at 8.1 ps), osc_ssc_F (ss
-40 C: 1 port wrong in two starts, judged too early, doc/notes/oscbench-order-cold.md),
osc_ff_F and osc_ff_G (ff: transients stopped with pivrel, then at 6.5 ps,
doc/notes/oscbench-start-op.md, doc/notes/oscbench-start-cost.md), osc_ssc_G (ss -40 C, 0 ports
at 8.4 ps with the longer settle).

## Cost

The osc bench a run (cpu_s of the runs above, each beside other simulations): tt 1089 s,
ss 871 s, ss -40 C 939 s, ff 1189 s; by run kind (dc, fixed, scan, start, tune): tt 0 / 19 / 60 /
646 / 363, ss 0 / 24 / 55 / 505 / 286, ss -40 C 0 / 18 / 59 / 541 / 320, ff 0 / 16 / 70 / 741 / 361.
That is over the 10 CPU-minutes a corner of issue 6 by 4.5 to 10 minutes (pending osc_cost). The
ten start runs are most of it: each map start is now about 17 ns at 5 ps (one reference period
of hold, one between the two releases, 8.5 ns of recovery and order window after the last), the
supply ramp 43.6 ns, and the start decks cost about 15 ms of CPU a point. What was tried, and
what was left because it would drop a start or read the order somewhere else:
doc/notes/oscbench-start-cost.md. A step of 50 points a cycle (6.5 to 8.4 ps) ran at tt and ss
but stopped three starts at ff, so the starts keep 5 ps.

`signoff sim ... osc --corner tt` also runs the bench at tt, -40 C, and `--corner ff` runs it
twice (at ff and at ff, -40 C, the same conditions): the row range_high_cold's at = {temp = -40}
is applied at every corner although the row names ss alone. If `signoff run` does the same, CI
runs the osc bench six times (about 100 CPU-minutes at the figures above) where four runs (tt,
ss, ss -40 C, ff) hold every row; the runs above used `--at` to run each condition once.

The kicksync bench (one deck, three kicksync instances, 18.4 ns at 2 ps):
137.6 / 128.3 / 129.3 s of CPU (user) at tt / ss / ff, 130 to 143 s of wall, run by
`/usr/bin/time` around `signoff sim` beside other simulations.

## Still open

- osc_cost: the osc bench takes 871 to 1189 s of CPU a run against 10 minutes (Cost, above).
- The windows of runs W were measured with the rings before the load and band repair; they were
  not run again in full with today's rings. Today's rings were run with the retimer only at the
  osc bench's start points (all nine starts right at tt, ss, ss -40 C and ff), and kick2 alone at
  three phases at the logic's points at tt and ss (Margins).
- Kick2's margin at the logic's kick points: 0.13 T there is right on today's rings at tt and ss
  (three scratch runs each, Margins), with the window's lower edge between 0.05 and 0.13 T, not
  measured closer; the kicks there were not run through kicksync in the osc bench.
- The osc bench kicks at the band nearest 3.0 GHz at the window's middle; the logic kicks at band 8
  at vpre before band search. Either the bench follows the logic's point (a change of F_START and
  the start vctrl in scripts/osc.py, four runs) or the logic kicks after band search; the logic's
  and an open choice.
- In `signoff sim`, the row range_high_cold's at = {temp = -40} runs the osc bench at every
  corner at -40 C (Cost); whether `signoff run` does the same was not checked here.
