# SUCIL logic: sequencer, registers, reset test and bench

The logic is rtl/sucil_ctrl.sv (module `sucil_ctrl`, ports as the architecture's interface
fixes them) and the blocks it instantiates, one a file:

| file | block |
|---|---|
| rtl/sucil_ctrl.sv | the sequencer, the coarse choice, the DCDL search, the background trim, lock and loss handling, the output register |
| rtl/sucil_regs.sv | the register block (address map below) |
| rtl/sucil_fcnt.sv | the band-search count: two counters in fcnt_q's own clock domain, one on each of its edges, each handed over by hold and toggle |
| rtl/sucil_loss.sv | the loss-of-reference detector on the divided clock fb |
| rtl/sucil_snapdec.sv | reading a phsnap word: one contiguous run of 10 to 14 ones, its crossing position |
| rtl/sucil_sync.sv, rtl/sucil_rstsync.sv | two-flop synchroniser; reset synchroniser |

Everything runs on the reference clock (250 MHz) except the counter sides of sucil_fcnt (both
edges of fcnt_q, up to 900 MHz) and the divider side of sucil_loss (clock fb). `make rtl-check` reads the
RTL into Yosys (read_slang), synthesises it (generic cells) and fails on any Yosys warning, on a
latch and on a multiple or conflicting driver (`check -assert`). Run here (`make rtl-check`, last
commit of this work): no warning, no latch, 5243 generic cells, 592 flip-flops (with the count
on both edges of fcnt_q; 5137 and 569 with one edge).

## Sequence and the timing of each step

The band search's preset level follows N (a change made after the runs of this note): level 0
(L0 = 0.45 vdd) for N >= 11 and level 1 (0.51 vdd) for N <= 10, and the gain count 0.06 vdd above
it (level 1 or level 2, 0.57 vdd); "L0" and "L1" below are those two levels of the N in use. The
model bench found that a single level at 0.53 vdd left no band near 3.0 GHz at ss, and a single
level at 0.45 vdd none near 2.0 GHz at ff (the oscillator's band plan puts the band-search point
at vdd - 0.365 V: 0.300 V at ss, 0.370 V at ff). The logic bench passes with it (21 cases, 0
failures; `signoff sim signoff/sucil.toml logic --corner tt`, run logic_L2).

The sequence follows the architecture ("Logic") with the fixes of design review R4, R6, R7, R15,
R19 and second review cases 2 and 5. Times are in reference cycles (4 ns); the durations
measured are from the logic bench on the model (`signoff sim signoff/sucil.toml logic --corner
tt`, plant parameters tb/params_tt.txt: typical-corner figures typed in from the block benches'
runs of the design as merged, each run named in tb/params_tt.py), case cold_n12 (N = 12, a
seeded start phase, a wrong port map at start).

| state | what the logic does | length | measured (model, N = 12) |
|---|---|---|---|
| PRESET | pre high at pre_sel 0 (vctrl held at L0, the band-search point), pump, injection and limiter off, PFD held in reset, band 8, DCDL code 16 | 32 cycles: pregen takes vctrl from 0 V to L0 with a time constant of 20 / 27 / 15 ns (tt / ss / ff; within 1 mV in 120 / 158 / 90 ns, pregen bench), so at the first band count, 148 ns after pre rises, vctrl is within 0.3 mV of L0 at tt and 1.5 mV at ss | 128 ns |
| BAND | binary search over the 16 bands on the fcnt count in a 32-cycle window, both edges of fcnt_q counted (target 16 N counts, +-1 count is +-0.5 % at N = 12); band 0 is counted only if every trial was too slow; of the two bands that bracket the target the one counted nearer it. No band brackets N x 250 MHz (the slowest band above the target, or the fastest below it, by more than band_tol/64 of it): cal_fail (cause 2). A ring that gives no count reads 0 | 4 or 5 windows of 44 cycles (2 band settle, 3 prescaler start, 32 window, about 7 for the handover) | 696 ns (4 windows; 700 ns at N = 8) |
| KHOLD, KREL1, KREL2 | after the band search, so that the main ring runs inside 2.0 to 3.0 GHz when kicksync retimes the kicks (the kick's design notes, "Sequence"): kick_req 11 (both auxiliary rings held) for 4 cycles, then kick_req[0] falls, 3 cycles later kick_req[1]; 2 cycles after that pre_sel goes to 1 (L1), so vctrl settles at the gain level while the mode settles (12 cycles) and is checked | 4 + 3 + 12 | 76 ns |
| ORDER | 8 phsnap readings, one a cycle, the ring free-running: every word must hold one contiguous run of 10 to 14 ones around the 24 ports (second review, case 5). Any other word: kick again (pre_sel back to 0, the rings held 16 cycles while vctrl returns to L0); the third failed check is cal_fail (cause 1) | 8 | 32 ns |
| GAIN | the chosen band counted again at L1 (pre_sel 1, on its way there since KREL2): G = the difference of the two counts, the oscillator's gain over the two levels (R15). The count starts once pre_sel has been 1 for 16 cycles (64 ns: 3.9 mV from L1 at ss, which the 128 ns count averages to 0.8 mV, G 2 % low against one count of G, 3 to 6 % at N = 12). icp = 3 if 12 G < T0 N, 2 if < T1 N, 1 if < T2 N, else 0 (thresholds in registers, reset between the corners' counts); back to pre_sel 0 | 44 + 4 after the order check | 180 ns |
| ACQ, ACQCHK | pre low, PFD reset released at mid-period, pump on, injection off: frequency acquisition for at least ACQ cycles (96), then 32 readings in a row (128 ns) within one half step of the window's first: the phase has come to rest, not merely slowed (the loop's tail after the slips decays with about the filter's zero R C1, 100 to 170 ns from ff to ss; the first cut's 8 readings within one step passed at ss with the ring still 70 ps off, failure note "logic: at ss the coarse choice read a phase the pump had not yet brought home"); no such window in 768 cycles of checking: cal_fail (cause 3) | at least 96 + 32 | 388 + 128 ns |
| COARSE, MOVE, SETTLE | one phsnap reading (R4) gives the crossing of phase 0 against samp; the selection that brings the nearer crossing (phase 0 rising or falling) to the middle of the DCDL's range is chosen; the selection moves one position a cycle (at most 6); the loop settles once: SETTLE (96) after two positions or more, half of it after one, an eighth after none | 1 + up to 6 + SETTLE | 24 + 388 ns (5 moves; the early end checks inside the settle) |
| DLO, DHI | the sampler read at both ends of the DCDL's range (code 0, samp_half 0; code 31, samp_half 1), first half-way through each settle (the early end checks: the DCDL moves only samp, so the loop settles on meanwhile), then at its end unless the early checks saw the flip. A flip lies between them: the SAR follows the settle. No flip: the crossing lies outside (the phsnap lag that snap_lag stands for is off at this corner, or the coarse choice rounded the other way), or the sampler is stuck (R19); the selection is nudged one step the way the sign points at once and settles half of SETTLE, with its own early checks; the range (26 to 41 ps) is longer than a step, so a nudge decided half-way is wrong by one step at most, except at a few placements at N = 8 with pump code 1, where the phase is still farther off half-way after six moves and the start ends in cal_fail (pending search_n8_code1; failure note "logic: a gain count one off moved the loop's bandwidth out of 4 to 6 MHz"). At most three nudges in one direction: no flip at the end of a settle after three, or a change of direction there, is cal_fail (cause 4); a sign the wrong way round at both ends there is cal_fail (cause 5) | 2 decisions of 6 cycles | 48 ns, inside the settle |
| SAR | 5 decisions, each at samp_half 1: successive approximation to the nearest code | 5 x 6 | 120 ns |
| INJ | injection on; lock when 16 readings in a row agree within one step (else cal_fail, cause 6, after 256 cycles) | 16 | 64 ns |
| LOCKED | lim_en on; background trim (its samples at two edges in 16 whose pulse is withheld); loss, trip and lock monitors | | |
| RECOVER | see "Loss, trip and recovery" | | |
| FAIL | cal_fail: pump, injection and limiter off, pre high, PFD in reset, until a restart or a reset | | |

Cold start, reset (or a write of N) to lock, from the register LOCKTIME: 2.096 to 2.380 us at
N = 8 to 12 (`signoff sim signoff/sucil.toml logic --corner tt --out build/lU_tt`: the logic
bench on the model, tb/params_tt.txt; printed as lock_us_n8 .. n12), and at most 2.461 us over
96 placements of the crossing (case coarse_sweep, from the start of the case). No start in
those runs needed a nudge. A nudge costs one move, half of SETTLE and the end checks inside it,
about 0.2 us; the case nudge, forced two steps off, locked 2.437 us after its restart with two
nudges, and the case lag_slow (snap_lag written 9, about two steps short of the plant's lag)
2.297 us with one. At ss and ff a start may need a nudge, since snap_lag (below) is one value
for every corner (failure notes "logic: the coarse choice's phsnap lag is the typical corner's"
and "logic: at ss the coarse choice read a phase the pump had not yet brought home"). The model
bench, with the plant measured at each corner and this RTL, 45 cold starts a corner (N = 8 to
12, seeded start phases, every start port map; runs mU_tt, mU_ss, mU_ff): see "Model bench at
the three corners" below.

### The cold-start budget

| step | architecture's plan (ns) | this RTL, model run at N = 12 (ns) |
|---|---|---|
| reset and preset | 150 | 128 |
| band search (4 windows at N = 12 and at N = 8 here) | 580 | 696 |
| mode set and order check (the gain level settling meanwhile) | (in the first row) | 108 |
| gain count (R15, R19) | 144 | 180 |
| frequency acquisition (ACQ 96 cycles, then the check's 32 readings) | 650 | 516 |
| coarse choice, moves, one settle (the early end checks inside it) | 520 | 412 |
| DCDL search (R19: 5 decisions; the end checks ran inside the settle) | 100 | 120 |
| injection on, lock detect | 200 | 64 |
| total | 2344 (limit 3000, target 2500) | 2220 (LOCKTIME; the steps above from the same case's state changes, trace of `+case=cold_n12 +trace=1`) |

The waits for pregen (PRESET 32 cycles, 16 cycles at L1 before the gain count) cost 64 ns
against the first cut's (which waited 4 cycles for a preset that settled in 5 ns); the kicks,
now after the band search, overlap the wait for L1. ACQ and SETTLE are registers sized on the
model. ACQ is the earliest start of the acquisition check, which then waits until the phase has
come to rest: at tt and ff the slips end and the phase settles within ACQ, while at ss and N = 12
the pump slews vctrl 48 mV below the band-search level and the tail takes the check to about
1.0 us (model bench ss). SETTLE (96 cycles, 384 ns): in a traced scratch run of this bench on the model
bench's ss file (N = 12), the ring, 96 ps from its balance after a coarse move of 4 positions,
was within 0.3 ps of its end 348 ns later; the SAR at samp_half 1 rounds to the nearest code; the background trim takes up what is left (every search in the logic bench
within 0.6 ps of the crossing). An order retry adds 31 cycles (124 ns). The worst cold start
over N, start phases, port maps and corners is the model bench's row cold_start (the model's
part), which runs this RTL.

### Model bench at the three corners

`signoff sim signoff/sucil.toml model --corner C --out build/mD_C` (the bench as committed with
this RTL, whose count takes both edges of fcnt_q; the plant measured on the schematic in the same
run, its sampler reading the crossing's direction inside a pulse as the bench's own injection
runs show; the figures are the model's):

| figure | tt | ss | ff |
|---|---|---|---|
| cold_start_us (row cold_start, <= 3): worst over 45 starts; by N = 8 / 9 / 10 / 11 / 12 (us) | 2.444: 2.224 / 2.444 / 2.320 / 2.392 / 2.228 | 2.744: 2.456 / 2.744 / 2.728 / 2.740 / 2.708 | 2.292: 2.236 / 2.120 / 2.196 / 2.292 / 2.280 |
| starts without lock; starts with one nudge (none needed two) | 0; 6 | 0; 11 | 0; 36 |
| relock_ns (row relock, <= 200): worst over 8 loss starts, 20 us after lock, by N = 8 / 9 / 10 / 11 / 12 (ns) | 56: 56 / 52 / 48 / 36 / 48 | 240: 240 / 52 / 56 / 88 / 172 | 52: 52 / 52 / 52 / 52 / 52 |
| 1 us loss (second review case 2), N = 12: relocked, time (ns) | yes, 670.8 | yes, 1342.8 | yes, 1102.8 |
| loop_bw_mhz (row loop_bandwidth, 4 to 6) at the first N = 12 start; phase margin (deg) | 5.70; 62.5 | 5.52; 61.4 | 4.63; 61.4 |
| loop_bw_count_mhz (row loop_bandwidth_count, 4 to 6): nine N = 12 starts at G - 1, G, G + 1; the worst case | 4.03 (G 26 read, at 27 code 1) | 5.52 (code 3 at every G) | 4.63 (code 1 at every G) |
| pump code the logic chose (gain G it read) at the first N = 12 start; Icp; Kv there | 2 (26); 46.4 uA; 9.71 GHz/V | 3 (17); 55.6 uA; 6.99 GHz/V | 1 (28); 39.2 uA; 10.37 GHz/V |
| pulse against its no-shift point, N = 12, 1 us after lock (ps) | 3.99 | -11.12 | 4.65 |
| trim_inj_err_ps (row inj_after_trim, <= 3): the same 20 us after lock, worst over N = 8 to 12 (N = 12) (ps) | 7.55 (3.38) | 17.32 (-10.88) | 5.71 (4.88) |
| largest move of the DCDL code from lock to 20 us on (steps); runs whose trim asked past an end | 1; 0 | 1; 0 | 1; 1 (N = 12, the search's code 31) |
| the sampler inside a pulse: window (half periods); decisions reading the crossing's direction, the ring | 0.198; 5, 3 | 0.174; 4, 4 | 0.191; 5, 3 |
| R5 worst residual after trim, N = 8 / N = 12 (ps); starts without lock, N = 8 / 12 | 8.32 / 4.62; 1 / 0 | 20.56 / 11.92; 0 / 0 | 5.98 / 5.56; 0 / 0 |
| dcdl_range (ps); div_ratios_ok | 31.42; 5 | 40.73; 5 | 26.30; 5 |
| CPU (s), wall (s) of the whole bench | 527, 245 | 551, 255 | 650, 305 |

The rows cold_start, loop_bandwidth, loop_bandwidth_count, dcdl_range and divider_ratios are met
at the three corners, relock at tt and ff; at ss relock misses at N = 8 (240 ns; N = 12 172 ns):
the trimmed pulse stands 11 to 17 ps from its no-shift point there (design review R16, pending
noshift_mark), so the ring drifts 3 to 4.5 ps a cycle while pump and injection are off, and the
pump's share of the recovery leaves vctrl off, which the locked loop gives back slowly (failure
note "logic: relock at ss was slow after the recovery's wait", with four attempts). The row
inj_after_trim misses at every corner for the same reason: the trim holds the code the search
chose (one step at most in 20 us), and the search aims the sampler's decision at the crossing,
which lies off the no-shift point by an amount that moves with corner and N. The R5 sweep's
start at tt without lock (N = 8, the divider 114.6 ps late) is the search's fault at N = 8 with
pump code 1 (pending search_n8_code1), which the thresholds now give tt at N = 8.

## Coarse choice and DCDL search

The phsnap word, read at samp, holds a run of ones; the run's last riser and last faller give
the crossing position p2 in half steps (rtl/sucil_snapdec.sv). phsnap reads the buffered
phases, which lag the ring by the phase buffer's delay, so the logic compares p2 with a target
shifted by snap_lag (register SELOVR[13:8], in units of Tref/1536 = 2.604 ps; reset 24 = 62.5
ps) converted to half steps at N. The lag is the phase buffer's delay and the sampler's
aperture: 38.9 / 52.1 / 67.3 ps at ff / tt / ss in the model bench's parameter files (runs
mL2_ff, mL2_tt, mL2_ss), so no one value serves every corner; where it misses, the DCDL search's
nudges follow it (at most three). Scratch runs of the model bench's 45 cold starts a corner on
those files, with this RTL's acquisition check and early end checks (ACQ 160, SETTLE 128 then):
snap_lag 20 / 22 / 24 nudged 38 / 15 / 0 starts at ss and 13 / 22 /
36 at ff, none at tt; 24 lies toward the slow corner, where the cold start has least time to
spare (failure notes "logic: the coarse choice's phsnap lag is the typical corner's" and "logic:
at ss the coarse choice read a phase the pump had not yet brought home"):
m2 = (snap_lag N + 16) / 32. The run's ends are the last edges before the sampling instant, on
average half a step early, so the crossing is taken half a step later than p2 (failure note
"logic: the coarse choice landed a step off and cost a nudge"). A selection one position up makes the divider take a later phase, so in
lock the ring sits one step earlier against samp, and p2 grows by 2. The target is the rising
crossing of phase 0 (at p2 = -m2) or its falling crossing (24 - m2), whichever is nearer; the
move is at most 6 positions. The sampler's sign is read against the crossing chosen: for a
rising crossing q = 0 (phase 0 still low) means the crossing is later than samp.

The DCDL search runs with injection off and the pump locked, so the code moves only the
sampling instant. Each decision sets the code (at mid-period), waits 3 cycles (the code reaches
the DCDL before the next reference edge, the sampler decides after it, the logic takes q one
edge later) and takes the majority of three samples. With samp_half 1 every decision is made
half a DCDL step later, so the successive approximation ends on the code nearest the crossing.

## Background trim, and what it needs from pgen

In lock the trim reads the sampler 8 cycles at samp_half 0 and 8 at samp_half 1, a sample at
the end of each, and moves the code one step when 8 such pairs in a row agree (both say the
crossing is later: up; both earlier: down); a pair that disagrees means the crossing lies
between the two sampling instants, and the code stays. Each sample is the sampler's decision
at a reference edge whose pulse the logic withholds (inj_en low for that edge alone: two edges
in 16, at frame cycles 5 and 13), so that it reads the ring's own crossing, as the DCDL search
does with injection off. With a pulse on, the sampler decides inside the pulse (samp leads its
centre by 4 to 8 ps, the StrongARM decides 7 to 14 ps after samp) while the injection switch
holds stage 1 at the sign of the transition under way: the inj bench at tt read q = 1 with the
pulse centred 25 ps before to 25 ps after a rising crossing, and the flip between 10 ps before
and the crossing with the pulse withheld (failure note "logic: in lock the background trim
walked the DCDL code to 0"). It moves at most one step in 512 ns:
faster, it chased the ring, which follows the pulse faster than the pump's integrator
re-centres it (failure note "logic: the background trim chased the ring to the end of the DCDL
range"). It is frozen outside LOCKED, and off with
CTRL.trim_dis or a forced DCDL code; then no pulse is withheld. A move past an end of the DCDL range sets INFO.trim_end.

pgen as merged moves samp by half a DCDL step with samp_half high (0.522 ps of a 1.013 ps
step, pgen bench tt) and never the pulse; samp_half 0 samples at the point the code stands for,
samp_half 1 half a step later. The successive approximation, made at samp_half 1, therefore
rounds to the nearest code. In lock a pair that disagrees (the crossing within that half step)
holds the code; a crossing in the other half of the step makes the trim move one step and
back, at most once in 512 ns (1 ps of pulse timing; the bench's lock checks allow 3 steps). It
would hold still at every crossing only with the two instants a whole step apart, half a step
either side of the code's point, which pgen's one-sided half step cannot give.

The trim aims the sampler's decision at the crossing; injection holds the ring where a pulse
moves nothing, so samp must lead that point by the sampler's aperture (design review R16).
pgen's samp now leads the pulse centre by 5.6 ps in place and the sampler decides 9.49 ps after
samp's edge (trim bench tt): the decision falls 0.69 ps (N = 12) and 0.93 ps (N = 8) before the
crossing at the no-shift point (inj bench tt; tb/params_tt.txt). In the last bench run (the
logic bench on tb/params_tt.txt, whose plant's sampler reads the crossing's direction inside a
pulse as the model bench measured it at tt) the pulse stood 0.39 to 0.91 ps from the no-shift
point in every lock check, the code moved by at most one step in 1 us, and in case trim_hold
by at most one step in 20 us. At ss the no-shift point lies about 7 ps from the sampler's flip
(doc/injtime-design.md, pending `noshift_mark`): this bench runs the typical corner only; the
model bench's row inj_after_trim holds the pulse against it at every corner.

## Loss, trip and recovery (design review R6; second review case 2)

- The loss detector (rtl/sucil_loss.sv): the reference side toggles a flip-flop on each falling
  reference edge, half a period from the rising edges the PFD compares; the divider side,
  clocked by fb, synchronises it and flags a loss when an fb period passes without a toggle, 8
  to 12 ns after the first missing edge. In lock, with ref and fb within a few ps, the toggle
  moves 2 ns before each fb edge, so no loss is flagged by chance (case no_false_loss: fb and
  refi at most 1.79 ps apart over 4 us, no loss). It is armed from the coarse choice on, once
  the pump holds fb on the reference (during acquisition fb runs at another rate); a loss seen
  from then until lock starts calibration again (case loss_calibrating).
- While the reference is gone the logic has no clock, so the flag itself forces inj_en, cp_en
  and lim_en low (the outputs are gated with it): the pump is off and no returning edge injects
  into a ring that has drifted. The PFD's limiter has already cut the pump within 150 ps.
- On a loss seen once the reference is back, on a PFD limiter trip (pfd_trip, synchronised), or
  on 4 readings in a row more than 3 steps (T/8) from the lock point, the logic goes to RECOVER:
  injection, lim_en and the pump off, trim frozen; the PFD is reset for one reference period
  at once (mid-period to mid-period) and the pump enabled after it, so that it starts when the
  divider side has cleared the loss flag (the flag gates the pump, as it did when it rose; after
  a trip with no loss the pump starts one period after the reset); the detector is re-armed
  once the flag is seen clear; the pump runs with the limiter off until 2 readings in a row lie
  within three steps of the lock point (an eighth of an output cycle; injection pulls the right
  way from within a quarter); injection comes back; after 16 readings within one step, lim_en
  and locked. A second loss restarts the recovery; no relock in 2047 cycles, or an fb that does
  not run, restarts calibration. The first cut waited 8 more cycles (two clean edges) and a
  cycle more before the PFD reset, and 4 readings within two steps before injection: at ss the
  ring drifted meanwhile (the pulse stands off its no-shift point there, design review R16) and
  the pump's share of the recovery left vctrl off, so relock took 908 ns (failure note "logic:
  relock at ss was slow after the recovery's wait", four attempts).

Logic bench on the model (`signoff sim signoff/sucil.toml logic --corner tt`, tb/params_tt.txt,
run lA_tt, the RTL whose trim withholds its sampled pulses), N = 12: after 20 ns losses starting
at 0.15, 0.45 and 0.75 of the
reference period the logic was locked again 105.0 to 107.4 ns after the reference returned,
after a 1 us loss 133.6 ns, after a 250 ps reference step (a trip with no missing edge) 38.2 ns.
The ring's phase, measured against where it stands 1.2 us later, came within 2 ps 49.0 to 51.4
ns after the 20 ns losses, 253.6 ns after the 1 us loss and 674.2 ns after the 250 ps step (the
pump moves the ring's phase by the whole step). The relock row (200 ns, phase within 2 ps) is the model
bench's figure.

## Registers (reference clock; 4-bit address, 16-bit data)

| addr | name | access | fields [reset] |
|---|---|---|---|
| 0x0 | CTRL | rw | [0] hold: stay in preset [0]; [1] trim_dis [0]; [2] ovr_band, [3] ovr_sel, [4] ovr_dcdl, [5] ovr_icp [0]: take the code from OVR/SELOVR instead of searching; [15] restart (write 1; reads 0) |
| 0x1 | NDIV | rw | [3:0] N, 8 to 12 [12]; a write of 8 to 12 restarts calibration (R7); any other value is refused (N kept, STATUS.bad_write) |
| 0x2 | OVR | rw | [3:0] band [8]; [5:4] icp [1]; [12:8] dcdl [16] |
| 0x3 | SELOVR | rw | [4:0] sel [0] (24 to 31 stored as 23); [13:8] snap_lag [24] |
| 0x4 | ACQ | rw | [11:0] cycles of frequency acquisition before the check [96] |
| 0x5 | SETTLE | rw | [11:0] cycles the loop settles after a move of two positions or more [96]; half after one, an eighth after none |
| 0x6 | GAINT01 | rw | [7:0] T0 [22]; [15:8] T1 [27] |
| 0x7 | GAINT2 | rw | [7:0] T2 [40]; [13:8] band_tol in 1/64 of the target count [12] |
| 0x8 | STATUS | ro | [4:0] state; [5] locked; [6] cal_fail; [7] loss_seen; [8] trip_seen; [10:9] order retries; [13:11] cal_fail cause (1 order, 2 band, 3 acquisition, 4 no flip, 5 sign, 6 lock); [14] recovering; [15] bad_write |
| 0x9 | CODES | ro | [3:0] band; [8:4] sel; [13:9] dcdl; [15:14] icp |
| 0xA | COUNTS | ro | [8:0] count of the chosen band at pre_sel 0; [15:9] gain G (saturated at 127) |
| 0xB | EVENTS | ro | [7:0] losses, trips and lost locks seen in lock; [15:8] recoveries completed |
| 0xC | LOCKTIME | ro | reference cycles from the last restart to lock (saturates) |
| 0xD | INFO | ro | [3:0] N in use; [4] crossing polarity (1 falling); [10:5] p2 at lock; [12:11] nudges; [13] trim_end |

The state codes: 1 PRESET, 2 KHOLD, 3 KREL1, 4 KREL2, 5 ORDER, 6 BAND, 7 GAIN, 8 ACQ, 9 ACQCHK,
10 COARSE, 11 MOVE, 12 SETTLE, 13 DLO, 14 DHI, 15 SAR, 16 INJ, 17 LOCKED, 18 RECOVER, 19 FAIL.
The count (sucil_fcnt) takes both edges of fcnt_q: fcnt's /4 is a 2-bit Johnson counter, so
each half of fcnt_q is two ring cycles, and a second counter side on the falling edge, with its
own synchroniser of the window, makes each count twice as fine in the same 32 cycles (16 N - 2
at the target: the edge at which each side clears is not counted). G at N = 12 is then about 17
to 30, good to one count. The gain thresholds' reset values sit between the counts that the
corners read at N = 12 in the model bench, with a count's room each side, so that each corner
gets the code that holds 4 to 6 MHz (the loop's design notes, "The rule for the logic"): T0 22
(ss reads 17 to 19 and needs code 3; tt reads 25 or 26), T1 27 (tt at most 26, code 2; ff at
least 28, code 1), T2 40 (no corner near it; code 0 only for a gain half as large again as
ff's). The model bench's row loop_bandwidth_count takes the code the rule gives one count
either side of each start's G (runs mD_tt, mD_ss, mD_ff: 4.03 / 5.52 / 4.63 MHz, met; the
failure note "logic: a gain count one off moved the loop's bandwidth out of 4 to 6 MHz" has
the counts before, when one count in 13 left ss at 3.98 MHz and ff at 6.86 MHz). The loop
bench mirrors this rule and the count (scripts/sucil.py, logic_icp, logic_count; its test
holds the mirror to the RTL's reset values and target). band_tol resets to 12/64 (18.75 %): the
oscillator's band plan needs the band search to accept an end band that misses the target by
up to 15.4 % (3.0 GHz at ss, band 0) plus a count of 0.5 to 0.8 % (the oscillator's design
notes, "Operating points"). In the last bench run (tb/params_tt.txt; `signoff sim signoff/sucil.toml logic --corner tt`, run
lgD) the cold starts read G =
18, 19, 21, 24, 26 at N = 8 to 12 and set icp 1, 2, 2, 2, 2; the band search's counts came
within 6 of the targets 16 N (198 for 192 at N = 12).

## Clock domains and codes

- Every analog-facing output, locked and cal_fail among them, is registered on the falling edge
  of clk_ref: codes change half a period from the edges that the PFD compares, that the DCDL
  delays and that the multiplexer's select register (retimed on fb) takes. Injection and the
  pump never change in the middle of a pulse, and cal_fail never shows beside a pump still on
  (failure note "logic: cal_fail showed for 2 ns beside a pump still on"). The bench's model counts selection changes inside the
  select register's unsafe window and multiplexer switches onto a high phase: none in any case.
- The fcnt count crosses by hold and toggle (rtl/sucil_fcnt.sv); N changes only in PRESET (a
  write of N restarts calibration); the selection enters the divider's domain through pmux's own
  register, one position a move; single-bit levels (pfd_trip, the loss flag, the window, arm)
  pass two-flop synchronisers.
- Reset: rst_n asserts every flip-flop at once and is released through a synchroniser in each
  domain; a domain whose clock is stopped stays in reset until it runs.

## Reset test (bench `reset`, tb/reset_tb.sv in Icarus)

rst_n low from time 0 with the reference clock running and every analog input and the write
data unknown: each output bit must be 0 or 1 after the reset edge, after falling and rising
clock edges in reset, and for 400 cycles after release with the inputs idle and every register
read. It prints unknown_bits (distinct output bits ever unknown) and checks, and exits non-zero
on any unknown. `signoff sim signoff/sucil.toml reset --corner tt --out build/rU_tt` (commit 50773b9):
unknown_bits = 0 over 809 checks, cpu_s 0.09 (row reset_known met). A copy with one output flip-flop's reset removed gave unknown_bits =
1 and a non-zero exit.

## Logic bench (bench `logic`, tb/logic_tb.sv in Verilator)

tb/logic.sh builds the RTL with the model's plant (model/sucil_plant.sv) and the bench's own
reference source, runs every case in one simulation and prints failures, cases,
cal_fail_flagged and lock_us_nN. Each failed check prints "FAIL case: what". The plant's
parameters: tb/params_tt.txt, the typical corner typed in from the block benches' runs of the
design as merged (generated by tb/params_tt.py, which names the run behind each figure: the
rings from the osc bench's tuning points, pgen, the sampler in place, injection, PFD, pump with
its current code, preset generator; blocks unchanged since the model bench's own tt run take
that run's figures, typed into the generator from model/params_tt.txt as committed at 5e8e962).
That file was measured before the new rings, pgen's samp timing, the pump code and the preset
generator were merged, and the bench does not read it (failure note "logic: the bench ran on parameters older than the
design"). Another file can be given with LOGIC_PARAMS. The plant's sampler reads the crossing's
direction for a decision made inside a pulse centred within samp_pulse_x (0.198 half periods,
typed from the model bench's tt run) of a crossing, as the model bench's injection runs show it
on transistors. Cases (23):

| case | what it plants | what it checks |
|---|---|---|
| cold_n8 .. cold_n12 | cold start at each N from a seeded start phase and divider count and a wrong port map, N written by the register | lock within 3 us (LOCKTIME), N at ndiv, icp as the R15 rule gives it from G (COUNTS) and the thresholds the registers hold, every kick request released with the ring within 12/64 of N x fref (kicksync's start-up range), the DCDL search leaves samp within 1.5 DCDL steps of the crossing, lock held 3 us, then over 1 us: N output cycles every reference cycle, drift under 2 ps over 10 cycles, the sampler reads both signs at the edges without a pulse, the code within 3 steps and off the range's ends, injection pulses, no selection change in the unsafe window, no runt |
| coarse_sweep | the divider's delay lengthened by k T/48, k = 0 .. 47, at N = 8 and N = 12 (every selection, both polarities, the wrap 23|0) | lock within 3 us, at most one nudge, the search within 1.5 steps of the crossing, no unsafe selection change |
| nudge | after a lock, the selection forced two steps off (SELOVR) the way that puts the crossing outside the DCDL's range | the search nudges, locks, samp within 1.5 steps |
| trim_hold | a cold start at N = 8 and at N = 12, then 20 us in lock with the background trim acting (its sampler reading the crossing's direction inside a pulse) | the code moves by at most 2 steps from its value at lock, INFO.trim_end clear, the pulse within 3 ps of its no-shift point after 20 us, lock quality over the last microsecond |
| cal_fail_high, cal_fail_low | a 500 MHz reference at N = 12 (6.0 GHz), a 62.5 MHz one at N = 8 (0.5 GHz): no band brackets N x fref | cal_fail, cause 2, pump, injection and limiter off and pre high, and still so 400 ns later |
| order_retry | a wrong map that the first kicks leave as it is (the plant's kick stand-in, like kicksync, holds a ring while its request is high and releases it after the request falls; the planted failure is cleared once both first releases have been judged) | one retry, lock, lock quality |
| order_wrong_maps | each of the 8 wrong maps (aux rings inverted, swapped, all in phase), no kick taking | cal_fail, cause 1, pump and injection off |
| order_duty_spacing | phsnap sees duty 0.45, 0.55, 0.52 and each port +-3 ps off (seeded) | lock with no order retry |
| stuck_sampler_0, _1 | the sampler's q stuck at 0, at 1 | cal_fail (cause 4 or 5, after three nudges), pump and injection off |
| lag_slow | a cold start at N = 12 with SELOVR.snap_lag written 9 (23.4 ps, about two steps short of the plant's lag, the way the slow corner's longer lag stands against the reset value): the coarse choice lands past the DCDL's range | at least one nudge, lock within 3 us of the restart, samp within 1.5 DCDL steps of the crossing, lock quality |
| loss_20ns | 20 ns reference losses in lock starting at 0.15, 0.45, 0.75 of the period | 1 ns before the return inj_en, cp_en, lim_en low; locked again with lim_en, injection and pump on within 3 us; a recovery counted; a PFD reset after the return, released at mid-period; lock quality |
| loss_1us | a 1 us loss (second review, case 2) | the same |
| loss_calibrating | a 20 ns loss while the loop settles after the coarse move | pump and injection off 1 ns before the return, calibration starts again, lock within 3 us of the restart |
| pfd_long_pulse | the reference's phase steps by 250 ps: an over-long PFD pulse with no missing edge | the limiter trips, lock and lim_en drop, recovery as above, STATUS trip_seen and not loss_seen |
| n_write | in lock at N = 12, N = 10 written | calibration restarts (pre high, pump and injection off), locks at N = 10 within 3 us, lock quality |
| no_false_loss | in lock at N = 12 for 4 us | fb and refi within 5 ps (the case's condition), no loss or trip flagged |
| registers | reset values (GAINT01 and GAINT2 among them), a read-back, a refused N = 13, then the codes of a lock forced through OVR and SELOVR with the searches skipped | values, bad_write, lock with exactly the forced codes, the forced code never moves |

`signoff sim signoff/sucil.toml logic --corner tt --out build/lA_tt` (model, tb/params_tt.txt;
the RTL whose trim withholds its sampled pulses): cases = 23, failures = 0, cal_fail_flagged =
1, lock_us_n8 .. n12 = 2.096, 2.360, 2.380, 2.292, 2.220, cpu_s 48.2 (the Verilator build about
20 s of it); trim_hold: the code 22 to 21 at N = 8 and 29 to 29 at N = 12 over 20 us, the pulse
0.47 and 0.84 ps from its no-shift point. Rows logic_bench, logic_cases and cal_fail_flagged
met. The same bench with the RTL before that change (a scratch copy): 24 failures, trim_hold's
code 22 to 0 and 29 to 1 (failure note "logic: in lock the background trim walked the DCDL code
to 0"). The check of the kick releases, applied to
the RTL of the commit before the band search moved ahead of the kicks, failed in cold_n10 ..
cold_n12 and coarse_sweep at N = 12 (two releases each at band 8, 1.91 GHz, against 2.5 to
3.0 GHz targets; scratch run of the bench with that RTL).

## The logic fault

tests/faults/logic_loss_keeps_injection.patch (a [[fault]] with fails = "spec:logic_bench"): the
loss flag no longer gates inj_en, so injection stays on through a loss. Applied to a copy of
the worktree as committed and run there with `signoff sim signoff/sucil.toml logic --corner tt`:
failures = 4 (clean copy: 0), all four "inj_en 1 cp_en 0 lim_en 0 1 ns before the reference
returns" in loss_20ns (three losses) and loss_1us; row logic_bench missed. The clean copy
passing and the patched copy missing is what signoff's faults check counts as a catch;
`signoff run` itself was not run here.
