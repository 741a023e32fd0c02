# SUCIL oscillator core: design note

Blocks: `spice/dcell.sp`, `spice/capbank.sp`, `spice/injsw.sp`, `spice/repbias.sp`, `spice/phbuf.sp`
and the levels above `spice/ring4.sp` and `spice/tro.sp`; benches `scripts/osc.py` (bench `osc`),
`benches/repbias.sp`, `benches/phbuf.sp` (and `benches/inj.sp`, the injection timing part's). Every
figure below is from the schematic (transistors, ASAP7 predictive models, no layout) and names the
run that made it; "scratch" runs are plain ngspice decks in build/ (not in the repository) made
from the osc bench's own deck pieces (`osc.bench_core`, `osc.deck_tuning`, `osc.point_figures`)
with a header like the one signoff writes. Design failures met on the way: doc/notes/osc-*.md and
doc/notes/oscbench-*.md. The crossings of every block bench: doc/crossings.md.

## Operating points (for the loop, pump, injection and model work)

The band-search point, band, vctrl and Kvco at 3.0 GHz of each corner, from the osc bench's own
tuning points (tuning.csv of each run: 5 vctrl points a band across the usable window): a quadratic
through the three points of a band nearest 3.0 GHz gives vctrl there and Kvco as its slope (scratch
analysis of the runs' files, build/scr/optab.py); the band is the one whose 3.0 GHz vctrl lies
nearest the band-search point. Runs: `OSC_JOBS=1 signoff sim -j 1 signoff/sucil.toml osc --corner
C [--at temp=T] --out build/osc_C_F` (osc_ff_G at ff), schematic, with injsw's kick devices and
kicksync in the netlist. The sign: frequency rises as vctrl falls.

| corner | usable window (V) | band-search point vpre (V) | band at 3.0 GHz | vctrl at 3.0 GHz (V) | Kvco (GHz/V) | Kvco / f (1/V) | run |
|---|---|---|---|---|---|---|---|
| tt 0.70 V 25 C | 0.20 to 0.50 | 0.335 | 3 | 0.328 | -9.60 | -3.20 | osc_tt_F (`--corner tt --at temp=25`) |
| ss 0.665 V 125 C | 0.21 to 0.45 | 0.300 | 0 | 0.251 | -6.92 | -2.31 | osc_ss_F (`--corner ss`) |
| ss 0.665 V -40 C | 0.18 to 0.45 | 0.300 | 0 | 0.258 | -10.09 | -3.36 | osc_ss_F (`--corner ss`) |
| ff 0.735 V -40 C | 0.20 to 0.53 | 0.370 | 9 | 0.366 | -10.85 | -3.62 | osc_ff_G (`--corner ff --at temp=-40`) |

- The runs before injsw carried its kick devices (osc_tt_D, osc_ss_D, osc_ff_D, same method) gave
  band 3 at 0.328 V and -9.62 GHz/V at tt, band 0 at 0.252 V and -6.94 GHz/V at ss 125 C, band 0
  at 0.258 V and -10.11 GHz/V at ss -40 C, band 9 at 0.366 V and -10.87 GHz/V at ff: the kick
  devices moved vctrl by at most 1 mV and Kvco by under 0.3 %. The scratch runs of the first
  version of this table (f at the 3.0 GHz point and 20 mV either side, 2 ps step, before the kick
  devices) gave -9.77 / -6.99 / -10.31 / -11.42 GHz/V, and power at 3.0 GHz (3 rings and repbias
  from vdd, phase buffers on their own supply) of 1.72 / 1.56 / 1.54 / 2.33 mW at tt / ss 125 C /
  ss -40 C / ff; power was not rerun with the kick devices (they are off in a running ring).
- Before the load change: tt band 3 at 0.344 V, -18.8 GHz/V, 1.93 mW; ss band 1 at 0.308 V,
  -11.9 GHz/V; ff band 11 at 0.334 V, -18.4 GHz/V (scratch runs).
- Band-search point: vpre = vdd - 0.365 V (vdd-referenced, so that the supply moves it with the
  rings' swing; second review case 4 below). At it the band search must accept an end band that
  misses the target by up to 15.4 % (3.0 GHz at ss, band 0) and 14.9 % (2.0 GHz at ff, band 15):
  the logic's band_tol needs at least 11/64 (17.2 %, with the count's 1 to 1.6 %) against its reset
  value 6/64 (9.4 %).
- vbn is now 0.29 to 0.46 V over the window and corners (was 0.37 to 0.58 V): the tail is an lvt
  2-stack of 64 fins (was 32). A mirror of the tail carries k/64 of a tail's current per k fins
  (lvt 2-stack); the pump's Icp, mirrored "3/32 of one tail" before, halves unless its mirror
  doubles. The loop's Icp R Kv product and the bandwidth follow the new Kvco (R15).

## Topology and sizes

- **tro**: three 4-stage differential rings (ring4); ring 0 is the main ring, rings 1 and 2 are
  auxiliary. 20 fF (x cscale) between the common-source nodes of equal stages of rings 0-1,
  1-2 and 2-0 (12 capacitors). The cs nodes carry the second harmonic; the coupling places the
  rings' outputs 60 degrees apart, giving 24 phases 15 degrees apart (after Wang and Dai,
  "A 0.8~1.3 GHz Multi-phase Injection-locked PLL Using Capacitive Coupled Multi-ring
  Oscillator with Reference Spur Suppression", section III.B). Unchanged.
- **dcell**: NMOS pair slvt 32 fins; on each side a load of two shares: a symmetric pair (a
  diode-connected slvt PMOS of 6 fins beside a vctrl-gated one of 6 fins) and a fixed share (an
  slvt PMOS of 2 fins with its gate at vss); tail lvt 2-stack of 64 fins at vbn. Swing vdd to
  vctrl; frequency rises as vctrl falls. (Was: symmetric pair of 12 + 12 fins, tail 2 x 32.)
- **capbank** (one at each of the 24 outputs): fixed 25.5 fF plus 2.6 fF x {1,2,4,8}, each
  switched to vss by an lvt NMOS of 3 fins a unit, each unit's node held by a keeper resistor
  (615, 308, 154, 77 kohm x rscale, R x Cu = 1.6 ns). Code 0 fastest. (Was 24 fF + 3.7 fF units.)
- **injsw** (one at each stage): PMOS lvt 24 fins across outp/outn, gate gb active low; kick
  NMOS lvt 8 fins from outp to vss with a gate-off twin on outn, and (the kick retimer's change,
  merged after the load change) a PMOS lvt of 8 fins pulling outn up while the kick is held, its
  gate-off twin on outp and a 1-fin inverter driving its gate; in the cells whose kick is tied to
  vss (all but stage 1 of rings 1 and 2) they are off.
- **repbias**: half-scale replica half-stage (pair 16; loads 3 + 3 + fixed 1; tail 2 x 32);
  amplifier stage 1 a PMOS pair (slvt 4 fins) with an NMOS mirror of 2 fins, stage 2 a PMOS
  current source (rvt 6 fins) into a diode-connected lvt 2-stack master of 8 fins, which the
  tails mirror (vbn low impedance); dominant pole 500 fF on stage 1's output; start-up device.
- **phbuf**: unchanged (AC coupling, self-biased inverter and three inverters).

## Load and band plan (design review R9, R11, R15; second review case 4)

What was wrong (runs of the first cut): at ss and 0.665 V the rings ran about a fifth slower
at -40 C than at 125 C (R11), and at tt 3.0 GHz needed vctrl 0.33 V at -40 C and 0.37 V at 125 C
with the band held; Kvco near -19 GHz/V (R15, R18). Both come from the symmetric load working
near threshold: the load's current at |Vgs| = vdd - vctrl of 0.3 to 0.4 V rises steeply with
temperature and with vdd - vctrl.

What changed:
1. A fixed share in each load: a PMOS with its gate at vss works at |Vgs| = vdd, far above the
   zero-temperature-coefficient point, so its current falls with temperature while the
   symmetric pair's rises. Sized so that the two cancel near the middle of the window, the fixed
   share also takes part of the current away from vctrl's control: Kvco / f falls from about
   -6.1 to -3.3 /V at tt. Scratch DC sweeps of a fully switched stage and the replica (I/Vsw as a
   frequency proxy, checked against transients within 3 %) compared the symmetric pair alone,
   gate-at-vss PMOS of 2 to 12 fins (single and 2-stack, slvt, lvt, rvt) and a resistor share
   (2 to 6 kohm): a resistor dilutes Kvco but leaves the temperature drift in vctrl terms as it
   was; too strong a PMOS share over-compensates (the 125 C curve then needs vctrl below the
   window) and makes the supply drift large; 2 fins beside 6 + 6 was the choice.
2. A tail of 2 x 64 fins (lvt 2-stack, kept for flicker): the tail saturates with less voltage,
   so the replica holds the low level down to vctrl of 0.18 to 0.21 V (was 0.29 to 0.30 V): the
   window now reaches the larger swings at which the rings drift least with temperature.
3. The replica amplifier's balance at 125 C: with the master at 4 fins (a tail / 16) the
   stage's low level sat up to 32 mV under vctrl in the middle of the window at 125 C, and the
   osc bench's ss window started at 0.355 V (run osc_ss_C, doc/notes/osc-repbias-hot-offset.md);
   master 8 fins, mirror 2 fins and Np2 6 fins keep the error within 6 mV there (scratch DC
   sweeps, 8 conditions).
4. The band bank: smaller units (2.6 fF, step 7.4 % at code 0 against 12 %), placed so that
   band 0 at the window's low end passes 3.0 GHz at ss, 125 C (the slowest condition at the low
   end now) and band 15 at the high end stays under 2.0 GHz at ff.

The drift with the band held, from runs (scratch transients at every combination of -40, 25,
125 C and 0.665, 0.70, 0.735 V, each corner's process and passives, vctrl on a 40 mV grid from
the replica's low end; the osc bench's checks on every point; build/scr/drift.py):

| corner, band | target | vctrl for the target at 25 C, 0.70 V (V) | f at that vctrl, -40 / 25 / 125 C at 0.70 V (GHz) | f at that vctrl, 0.665 / 0.735 V at 25 C (GHz) | vctrl for the target over all 9 conditions (V) |
|---|---|---|---|---|---|
| tt, 4 | 3.0 | 0.307 | 3.056 / 3.000 / 3.040 (-0.5 %) | 2.622 / 3.373 (+28.6 %) | 0.266 to 0.354 |
| tt, 11 | 2.0 | 0.316 | 2.040 / 2.000 / 2.028 (-0.6 %) | 1.742 / 2.256 (+29.5 %) | 0.274 to 0.363 |
| ss, 0 | 3.0 | 0.292 | 3.082 / 3.000 / 3.019 (-2.1 %) | 2.640 / 3.351 (+26.9 %) | 0.251 to 0.341 |
| ss, 5 | 2.0 | 0.313 | 2.048 / 2.000 / 2.024 (-1.2 %) | 1.746 / 2.251 (+28.9 %) | 0.272 to 0.361 |
| ff, 10 | 3.0 | 0.308 | 3.051 / 3.000 / 3.043 (-0.3 %) | 2.613 / 3.384 (+29.5 %) | 0.267 to 0.355 |
| ff, 15 | 2.0 | 0.364 | 1.984 / 2.000 / 2.107 (+6.2 %) | 1.711 / 2.302 (+34.6 %) | 0.320 to 0.422 |

So with the band held, temperature moves the vctrl a target needs by 5 to 8 mV over -40 to
125 C (17 mV for 2.0 GHz at ff; the first cut: 40 to 57 mV), and the supply moves it by 1.15 to
1.2 times its own change (82 to 88 mV for 0.665 to 0.735 V), most of which the window follows,
since its upper end is set by the swing (vdd - vctrl).

Second review case 4, worked from the same runs (build/scr/case4.py): at every start condition
(each of the 9) the band search at vpre = vdd - 0.365 V picks the band counted nearest the target
(any band within two counts of the nearest, the count being 1/96 at 3.0 GHz and 1/64 at 2.0 GHz,
end bands included); then at every drift condition (each of the 9) the vctrl the target needs in
that band must lie inside that condition's window (replica low end from the bench's DC rule at
that condition; upper end vdd - 0.215 V, the largest swing limit the osc bench found). Other
bands than the two run come from the bench's band ratios at the same vctrl (tuning.csv of
osc_tt_D, osc_ss_D, osc_ff_D). Smallest margin to a window end, over all 81 start and drift pairs:

| corner | 3.0 GHz | 2.0 GHz | worst pair (start -> drift) |
|---|---|---|---|
| tt | 61 mV | 70 mV | 125 C 0.735 V -> 125 C 0.665 V (band 4 for 3.0 GHz) |
| ss | 43 mV | 66 mV | -40 C 0.665 V -> 125 C 0.665 V (band 0: 0.253 V against the low end 0.210 V) |
| ff | 81 mV | 98 mV | -40 C 0.665 V -> 125 C 0.735 V (band 15: 0.422 V against the high end 0.520 V) |

Case 4 holds with at least 43 mV (14 % of frequency at ss) to spare, given the band-search point
and band_tol above. With a resistor divider for vpre (vpre = 0.48 vdd) the margins fall to 43 /
41 mV and the end-band miss grows to 22 %; a fixed vpre does worse. The row band_drift_margin is
therefore removed from signoff/pending; the check is a scratch analysis (a table of runs), not a
bench, and its inputs are named above.

## The osc bench (scripts/osc.py), corners

`OSC_JOBS=1 signoff sim -j 1 signoff/sucil.toml osc --corner C [--at temp=T] --out build/osc_C_F`
(`--corner ss` runs both 125 C and -40 C, the latter for the row range_high_cold; at tt and ff one
point each; osc_ff_G at ff, after the bench's KLU rerun of a failed operating point):

| run | window (V) | f_low (GHz) | f_high (GHz) | overlap_min (%) | fine range (%) | order errors (ports) | cpu_s |
|---|---|---|---|---|---|---|---|
| tt 25 C (osc_tt_F) | 0.20 to 0.50 | 0.897 | 5.226 | 95.2 | 87 to 88 | 0 | 1019 |
| tt 25 C (hosc_tt, after R27) | 0.20 to 0.50 | 0.8966 | 5.226 | 95.2 | 87 to 88 | 0 | 787 |
| ss 125 C (osc_ss_F) | 0.21 to 0.45 | 0.706 | 3.285 | 91.6 | 65 to 66 | 0 | 910 |
| ss -40 C (osc_ss_F) | 0.18 to 0.45 | 0.694 | 3.786 | 95.0 | 80 to 84 | 1 | 972 |
| ff -40 C (osc_ff_G) | 0.20 to 0.53 | 1.346 | 8.381 | 96.3 | 95 to 97 | 0 | 1075 |

Rows: range_low (<= 2.0 GHz), range_high (>= 3.0 GHz), range_high_cold (>= 3.0 GHz at ss,
-40 C) and band_overlap (>= 10 %) met in every run; the closest is range_high at ss, 125 C
(3.285 GHz, 9.5 % over). phase_order (kicks through kicksync, the kick retimer's part) is met at
tt, ss and ff; at ss and -40 C one port is still settling when the order window opens (row
phase_order_cold, pending; doc/crossings.md). The runs before the kick devices (osc_tt_D,
osc_ss_D, osc_ff_D: f_high 5.242 / 3.293 / 3.796 / 8.411 GHz) differ by under 0.4 %.

The doubled wire load and the crossings: doc/crossings.md.

### What each run feeds (design review R27)

Every run of the bench that CI runs feeds a row: the DC sweep (the replica's end of the window)
and the scan (the swing's end, and the frequencies that size the tuning runs' windows and steps)
set the window; the ten tuning runs (two a vctrl point, bands 0..7 and 8..15) give f_low_ghz,
f_high_ghz and overlap_min_pct (range_low, range_high, range_high_cold, band_overlap); the nine
adverse starts (seven wrong port maps, all rings in phase, the supply ramp) give order_errors
(phase_order, phase_order_cold). The window, vbn, each band's fine range and ends and cpu_s are
printed for the design notes and the review and judged by no row.

Three runs whose results no row judged left the bench: the fixed-capacitance point (band 0 at
the window's middle with cscale held at 1, f_fixed_ghz, meant for an ff/ss spread that nothing
computed), its half-step twin (step_halving_ppm, judged by nothing) and the start from the right
port map (a control without requests, order_errors_right, outside the worst that phase_order
reads). The step-halving check stays, judged, outside CI: `make osc-step-check` (OSC_STEP_CHECK=1;
STEP_CORNERS, default tt) runs the bench with the two tuning runs that give f_high (bands 0..7 at
the window's low end) and f_low (bands 8..15 at its upper end) again at half their step, prints
step_check_ppm (the largest move of a band point's frequency, signed) and fails when a point
moves over 0.3 % (a twentieth of the smallest range margin measured, range_high with 0.3 fF of
wire at ss, 125 C: 6.7 %) or is not measured at both steps.

Run hosc_tt (`signoff sim signoff/sucil.toml osc --corner tt --out build/hosc_tt`, commit 3fc7070,
schematic) gave the bench's figures at tt unchanged (tables above and below) with cpu_s 787 s;
signoff adds a -40 C run of the bench at --corner tt for the rows at -40 C (which CI reads at ss
only), and that run was stopped so that one corner ran at a time.

The step-halving check at tt, run hosc_step_tt (`OSC_STEP_CHECK=1 signoff sim
signoff/sucil.toml osc --corner tt --at temp=25 --out build/hosc_step_tt`, commit 3fc7070's
bench, schematic; the make target's command with the temperature pinned, so that signoff adds no
-40 C run): passed, step_check_ppm = +1470 (band 0 at the window's low end, the point that gives
f_high, 5.226 GHz, read 0.147 % faster at half the step; bands 1 to 7 there +1232 to +480 ppm;
bands 8 to 15 at the upper end +450 to +229 ppm, band 15, f_low, +229), within the 0.3 %: at
50 points a cycle the bench reads frequencies slightly low, most at the top of the range, which
errs on the safe side for range_high. Every other figure as in run hosc_tt; cpu_s 897 s (the two
half-step runs 98 s). The per-band moves come from the run's files read by the bench's own
functions (scratch).

## The osc bench's cost (issue item 3)

cpu_s a corner was 1102 s at tt (first run of this work, osc_tt_A: 10 scan runs over the wider
window) and 874 / 733 / 902 s before it (tt/ss/ff). Changed in the bench's own parts (the kick
and adverse-start code untouched):
- the scan runs top-down from the window's upper end and adds only the low end and the middle
  (3 runs where it ran every 30 mV: 10 at tt);
- a tuning point's frequency comes from the ring node ph0 crossing the middle of its swing both
  ways (whole periods rise to rise and fall to fall, exact whatever the duty), and its drift from
  the half-periods in even groups, so 2.5 periods hold enough edges; the window stays 3.05
  periods (tests/test_osc.py holds it to 3);
- a tuning run's step is 1/50 of its fastest cycle up to 10 ps (was capped at 5 ps; 15 ps stopped
  at -40 C with "timestep too small" at vctrl, run osc_tt_B);
- T_INIT 1.5 ns (was 2.0), T_BAND 0.4 ns (was 0.6), T_MEAS_MIN 0.5 ns (was 1.0): with the new
  loads the period drift after 1.2 ns of start and 0.3 ns after a code change stays at or below
  0.18 % and 0.41 % (run osc_tt_A re-read), against the bench's 1 % check.
- The bench prints its CPU by run kind as a note. Runs osc_tt_D / osc_ss_D / osc_ff_D (before
  kicksync) and osc_tt_F / osc_ss_F / osc_ff_G (kicks through kicksync):

| run | dc | scan | tune | fixed | start (kick retimer's part) | cpu_s |
|---|---|---|---|---|---|---|
| tt 25 C (D) | 0 | 100 | 294 | 20 | 345 | 760 |
| ss 125 C (D) | 0 | 55 | 319 | 23 | 327 | 726 |
| ss -40 C (D) | 0 | 56 | 367 | 21 | 345 | 790 |
| ff -40 C (D) | 0 | 93 | 355 | 21 | 333 | 802 |
| tt 25 C (F) | 0 | 78 | 336 | 22 | 581 | 1019 |
| ss 125 C (F) | 0 | 73 | 333 | 16 | 487 | 910 |
| ss -40 C (F) | 0 | 70 | 303 | 19 | 579 | 972 |
| ff -40 C (G) | 0 | 97 | 362 | 19 | 596 | 1075 |
| tt 25 C (hosc_tt, after R27: no fixed runs, nine starts) | 0 | 57 | 255 | - | 474 | 787 |

The scan, tuning and fixed points take 392 to 478 s a point (ff: with one KLU rerun); the ten
adverse starts through kicksync 487 to 596 s (327 to 369 s before kicksync: its 24 gates and latches sit in every start
deck). Keeping the 5 vctrl points of every band, every figure and 50 steps a cycle, the tuning runs
cannot shrink much further (80 points x (settle + 2.5 to 3 periods) is near their floor). Under 10
minutes a point needs the start runs under about 200 s: listed for the kick retimer's part (key osc_cost).

## Replica bias (repbias bench, loop gain)

repbias bench at the crossings (doc/crossings.md, runs xing_repbias_sc, _fh, _sp, _fp, today's
netlists; the bench's preset resistor and capacitor now carry rscale and cscale): every measure
succeeds; t_osc 8.5 to 17.1 ns; replica error outside the 6 mV below at fh (-6.9 / -8.5 mV at
0.33 / 0.45 V) and at sp and the ss corner (-6.6 mV at 0.45 V): listed (key xing_repbias).
The repbias bench at tt, ss and ff was not rerun after injsw's kick devices (its runs in this
worktree, blk_repbias_*, predate them and are not quoted).

- Loop gain (scratch AC run, loop broken at Np2's gate by 1 MH and 1 F, 12 static dcells on vbn)
  at -40 and 125 C and vctrl 0.2 / 0.3 / 0.4 V, tt, ss, ff: crossover 17 to 200 MHz, phase margin
  73 to 109 degrees, DC loop gain 9 dB (ff, 125 C, 0.2 V: the window's low end) to 40 dB.
- Replica error (stage low level minus vctrl, scratch DC sweeps with the bench's own deck) within
  6 mV between 0.24 V and the upper end at every condition of those sweeps; it rises to 10 mV at
  the window's low end, which the bench's rule sets there. The crossing runs above found it
  outside at hot, low supply on fast devices (fh), which the sweeps had not run.

## Injection strength (inj bench, the injection timing part's; run, not edited)

The inj bench's figures are the injection timing part's (doc/injtime-design.md); its runs in this
worktree (blk_inj_tt, _ss, _ff) predate injsw's kick devices and are not quoted here.

## Still open

- phase_order at ss and -40 C (the sc crossing): 1 port still settling when the order window
  opens (row phase_order_cold, pending; the start runs' timing is the kick retimer's part).
- The replica error at fh (-8.5 mV at the window's upper end; key xing_repbias).
- The inj bench's operating points are those of the first cut (tt code 3 at 0.34 V, ss code 1 at
  0.30 V, ff code 11 at 0.33 V); the new 3.0 GHz points are in the first table.
- Phase spacing with mismatch (osc_mm bench, not built).
- The logic's band_tol (at least 11/64) and the band-search point vpre = vdd - 0.365 V: the
  logic's and the pump's parts.
