# SUCIL review table

One line for each finding of the plan's design review ("SUCIL design review of the plan",
findings R1 to R9), with the test or run in this project that answers it and its status. "built"
means the test or run exists and was run as named (its figure may still miss its limit; then the
row stands in signoff/pending with its best figure); "pending" means it is not built yet, with
the reason. Every figure is from the schematic (transistors) unless it says model.

| finding | what answers it | status |
|---|---|---|
| R1 wrong phase order; replica-bias dead state | osc bench (`scripts/osc.py`): starts from each of the 7 wrong port maps, all rings in phase and a supply ramp from 0, phases by port index; measurement tests on a deliberately swapped and a reversed port set (tests/test_measure.py, tests/test_osc.py); repbias bench: time to steady vbn and to oscillation from a supply ramp; start-up device in repbias; kick device in injsw | built; `phase_order` met at tt, ss (125 and -40 C) and ff: 0 ports in every start, the kicks requested through kicksync at seeded random times (osc bench runs osc_tt_H, osc_ss_H, osc_ff_H; doc/kick-design.md). repbias: vbn steady in 15.3 / 28.9 / 17.5 ns, oscillation at 14.4 / 25.6 / 8.8 ns (tt/ss/ff). Logic cases for a wrong order: the logic's (rtl/, logic bench) |
| R2 mux, divider, injection switch on reduced-swing nodes | injsw is a PMOS driven low with PMOS dummies; inj bench prints beta at every corner; pmux, div, fcnt and phsnap take the phbuf outputs; div bench runs from a phbuf | built: beta 0.323 / 0.277 / 0.298 (inj bench tt/ss/ff); div divides 8 to 12 right at 3.0 and 3.6 GHz at every corner (div bench) |
| R3 settled transistor loop from model presets | loop bench (`scripts/sucil.py loop`): operating point on transistors (three free runs, then check runs to 1e-4), DCDL timed and the sampler's sign checked on transistors, divider preset, step-halving check, then the settled run | built at tt (operating point 0.344453 V, 2.999966 GHz, step halving 8.5e-5; settled run: drift 0.25 ps, 12 to 12 cycles a reference cycle); at ss and ff the bench stops with an error: the two-run path is not built (pending) |
| R4 coarse selection by binary search; band-search resolution | one phsnap reading for the coarse choice, then one selection step a reference cycle and one settle (rtl/sucil_ctrl.sv); fcnt prescaler counted in its own clock domain for band search; logic bench cases for every edge placement (coarse_sweep: the crossing moved by k T/48, k = 0 to 47, at N = 8 and 12: every selection, both polarities, the wrap 23|0) and for a sampler stuck at 0 and at 1 (stuck_sampler_0, _1) | fcnt built (ratio 4.0004 / 3.9994 / 4.0006 at 3.0 GHz, fcnt bench tt/ss/ff); phsnap built; logic built: coarse_sweep locked every placement in at most 2.736 us with no nudge, the DCDL search leaving samp at most 0.50 ps from the crossing; both stuck samplers end in cal_fail with pump and injection off; cold start 2.556 to 2.740 us at N = 8 to 12 (logic bench, `signoff sim signoff/sucil.toml logic --corner tt`, model with tb/params_tt.txt, typed from the block benches of the design as merged) |
| R5 DCDL range at ff and timing limit at ss | DCDL of MOS-gate loads; dcdl bench prints the ff range, the largest ss step and monotonicity; pgen's half-step input (`half`, top port `samp_half`) moves samp by half a DCDL step, pgen bench prints it against one step; model sweep across every coarse boundary | built: range 26.29 ps at ff (31.45 tt, 40.79 ss), largest step 1.329 ps at ss (1.017 tt, 0.854 ff), monotonic at tt/ss/ff (dcdl bench); half step 0.522 / 0.675 / 0.446 ps = 0.515 / 0.513 / 0.519 of a step at samp, the pulse unmoved (pgen bench tt/ss/ff): half a step at ss 0.66 ps against 0.8; the row `dcdl_range` waits for the model bench; the model sweep: pending (model) |
| R6 reference loss: pump slip and false lock | PFD limiter (pfd bench: whole pulse on a trip, margin of the detection over the normal pulse, no trip at +-20 ps, hold until rst_n, the trip port, reference-loss drift with the pump into the filter); model relock over N and loss start; logic case with ref and fb within +-5 ps | limiter built: whole pulse on a trip 108.7 / 140.2 / 83.5 ps (pfd bench tt/ss/ff, worse side; inside 150 ps at every corner), the pump cut two gates after the detection (13 to 24 ps), detection 27.9 to 38.3 ps longer than the normal pulse and no trip at +-20 ps of error, charge slope near zero 0.98 to 1.03 of the slope at +-10 ps (no dead zone), held until rst_n at every corner, slip on a trip 11 to 15 ps by calculation (doc/loop-design.md); trip port pfd_trip to the logic (second review case 2): high 84 to 142 ps after the long pulse began, held, cleared 21 to 39 ps after rst_n (trip_ok = 1 at tt/ss/ff); logic: loss detector on fb sampling a toggle made half a reference period from the compared edges; the loss flag gates injection, pump and lim_en while the reference is gone; case no_false_loss: fb and refi at most 1.79 ps apart over 4 us in lock, no loss flagged; cases loss_20ns (three starting points) and loss_1us: injection, pump and lim_en off before the return, PFD reset at mid-period, locked again 153 to 186 ns after the return (logic bench on the model, tb/params_tt.txt, tt); the planted fault logic_loss_keeps_injection (injection not gated by the loss flag) raises the bench's failures from 0 to 4, all in these cases (patched copy, same command); model relock row: the model bench; second review case 2: see its own line |
| R7 multi-bit codes and mux switching | pmux select register retimed on the divider side, one position a move; pmux bench moves the select through +1, -1, 23 to 0 and 0 to 23 and counts each divider period; logic cases for a move and an N write | pmux built: period_errors 0 over 26 moves at tt/ss/ff (pmux bench); the sweep of the select change over one output period is not run (pending in `pmux_sweep`); logic: codes change at mid-period (falling-edge output register), the selection one position a move, the fcnt count by hold and toggle, N only in preset; case n_write: a write of N = 10 in lock restarts calibration, locked at N = 10 2.545 us later; no selection change inside the select register's unsafe window and no runt in any case of the logic bench (model) |
| R8 simulation plan against CI time | each bench prints its own CPU time (osc, loop: `cpu_s`); the CI log keeps them | built: osc 1089 / 871 / 1189 s CPU (tt/ss/ff, runs osc_tt_H, osc_ss_H, osc_ff_H; 939 s at ss -40 C), over its 10-minute target: the ten adverse starts with kicks through kicksync take 505 to 741 s of it (pending `osc_cost`, doc/notes/oscbench-start-cost.md); loop at tt: about 75 minutes of wall time (free runs 8, two check runs 9 and 8, settled run 41 when run alone), over its 20-minute plan; the sign-off command's first 60-minute time-out stopped it |
| R9 band plan margin on coverage | osc bench prints each band's fine range and its ends (the frequency at a fixed capacitance, which no row judged, left the bench in design review R27); the bench at tt, ss (125 and -40 C), ff, at the crossings and with 0.3 fF of wire at ss (125 and -40 C) (doc/crossings.md) | built: fine range 87-88 / 65-66 (ss 125 C) / 80-84 (ss -40 C) / 95-97 % (tt / ss / ss / ff, runs osc_tt_F, osc_ss_F, osc_ff_G); closest row range_high at ss 125 C, 3.285 GHz (9.5 % over 3.0); at every crossing the four range rows hold; with 0.3 fF range_high 3.202 GHz at ss 125 C and 3.691 GHz at ss -40 C (runs wire2x_osc_ss, wire2x_osc_sc; -2.5 % each) |
| R14 kicks not timed to the ring | kicksync (spice/kicksync.sp, transistors): each kick held at once on its request and released at a rising edge of a buffered main-ring phase (kick1 ph21, kick2 ph0), the logic only requesting; kicksync bench (benches/kicksync.sp): release phase at 1.5, 3.0 and 4.0 GHz, a train of requests meeting the ring at four phases, hold and release checks; osc bench requests both kicks through it at seeded random times from every adverse start | built; order 0 ports at tt, ss (125 and -40 C) and ff (runs osc_tt_H, osc_ss_H, osc_ff_H); release phases and margins in doc/kick-design.md; windows of runs W measured with the rings before the load repair (listed there) |
| second review case 1: kick released at fixed times | as R14: the release timed by kicksync from the main ring's phase at any start-up frequency (kicksync bench 1.5 to 4.0 GHz); the logic's sequence in doc/kick-design.md (hold one reference period, release ring 1, then ring 2, order check after the buffers recover) | built; met in the osc bench at every corner (as R14); the logic kicks at band 8 at vpre (1.6 to 3.1 GHz), the osc bench at the band nearest 3.0 GHz: listed in doc/kick-design.md, Still open |
| R11 rings slowest cold at ss (temperature inversion) | row range_high_cold (osc bench at ss, -40 C, run by every `signoff sim ... osc --corner ss`); every block bench once at the crossings (slow and cold, fast and hot at 0.665 V, passives against devices): doc/crossings.md, which names each run and whether it is of today's netlists; row phase_order_cold (osc bench at ss, -40 C, no extra run); loads with a fixed share that cancels the rings' temperature drift (doc/osc-design.md) | built: range_high_cold 3.786 GHz (osc_ss_F, ss -40 C); osc, repbias and phbuf rerun at sc, fh, sp, fp on today's netlists: the range rows hold at every crossing; phase_order_cold 1 port (a spacing still settling after the kicks; pending then, the kick retimer's timing; 0 in the merged bench's run osc_ss_H); repbias's replica error -8.5 mV at fh against its 6 mV plan (listed); the bench's cold operating point mended (doc/notes/oscbench-cold-op.md); other owners' blocks that stop, miss or ran on older netlists are listed (phsnap, pfd, cp, pgen, dcdl, sampler; inj, pregen, trim, kicksync not run; signoff/pending xing_*) |
| R15 tracking bandwidth wanders over the corners | pump current from a resistor-referenced reference (Icp R holds over rscale) with a 2-bit code the logic sets from the gain it counts between two preset levels made inside the IP (pregen); cp bench prints Icp per code at each corner, pregen bench the levels; bandwidth and phase margin per code and corner by calculation (scripts/loopbw.py, with tests); the model bench's loop_bw_mhz row | pump and preset built: Icp 21.4 uA x 1.47^code at tt, Icp0 x rscale / vdd within 1.6 % over tt/ss/ff (cp bench); levels 0.470 / 0.500 / 0.530 / 0.590 vdd within 0.002 vdd over the corners (pregen bench); by calculation, at the code the logic sets, 5.15 / 4.56 / 5.45 MHz and 59.0 / 59.2 / 58.4 degrees with the sampling lag at tt/ss/ff with today's Kv, 4.8 to 5.9 MHz at half of it, but 3.3 MHz at ss at a third (doc/loop-design.md); the model's loop_bw_mhz row met at tt, ss and ff: 5.70 / 5.52 / 4.63 MHz (model bench, runs mU_tt, mU_ss, mU_ff; R15 (model) below) |
| R15 (oscillator) bands carry little of the range; Kvco about -19 GHz/V | loads whose vctrl-controlled share is smaller (doc/osc-design.md, "Load and band plan"); Kvco at 3.0 GHz from the osc bench's own tuning points | built: Kvco -9.60 / -6.92 / -10.85 GHz/V at tt / ss / ff (-10.09 at ss -40 C; runs osc_tt_F, osc_ss_F, osc_ff_G; was -18.8 / -11.9 / -18.4), band step 7.4 % at code 0; the bandwidth row (loop_bw_mhz) and the pump's current code: doc/model.md and doc/loop-design.md |
| second review case 4: no fine range kept for drift after band search | drift with the band held from runs at every combination of -40 / 25 / 125 C and 0.665 / 0.70 / 0.735 V at tt, ss, ff; every start and drift pair checked against that condition's window (doc/osc-design.md) | built: smallest margin 43 mV (ss, 3.0 GHz, band 0), given the band-search point vdd - 0.365 V and a band_tol of at least 11/64 (the logic's and the pump's parts); from runs before injsw's kick devices, which moved vctrl at 3.0 GHz by at most 1 mV (osc_*_F against osc_*_D) |
| R19 cold start past 3 us with the new checks | the stuck-sampler test inside the DCDL search (both ends of the range read, half-way through each settle and at its end: no flip is a nudge, at most three, then cal_fail), the gain from a second count of the chosen band at the second preset level, an acquisition check that waits for the phase to rest, ACQ and SETTLE in registers; logic bench cases nudge, lag_slow, stuck_sampler_0/_1, cold_n8 .. cold_n12 | built: cold start 2.096 to 2.380 us without a nudge on the logic bench (tb/params_tt.txt, tt; budget in "SUCIL logic", section "The cold-start budget"); model bench 2.416 / 2.804 / 2.284 us at tt / ss / ff over 45 starts a corner, every start locked, at most one nudge (runs mU_tt, mU_ss, mU_ff, commit 946fc36; model). At ss the first cut's acquisition check passed with the ring five steps off its balance and every N = 12 start ended in cal_fail (failure note "logic: at ss the coarse choice read a phase the pump had not yet brought home"); the coarse choice's phsnap lag (snap_lag, reset 24 = 62.5 ps) is one value for corners whose lag runs 39 to 67 ps, and the nudges follow it (note "logic: the coarse choice's phsnap lag is the typical corner's"); the gain thresholds T0 / T1 / T2 = 10 / 14 / 20 (T0 was 9: at ss G = 9 chose code 2 and 3.97 MHz), band_tol 12/64 |
| second review case 2: limiter latch after a long loss | the logic's recovery (RECOVER): on a trip (pfd_trip), a loss or a lost lock it clears injection and lim_en, resets the PFD for one period once the reference is back (mid-period to mid-period), runs the pump with the limiter off from when the loss flag has cleared until phsnap shows the phase within three steps (an eighth of a cycle) twice, then injection, then lim_en once the lock holds; logic bench cases loss_20ns, loss_1us, pfd_long_pulse | logic built: every case relocks (locked again 38 to 134 ns after the return, the trip case with trip_seen and no loss; logic bench, tt, tb/params_tt.txt, run lU_tt); the PFD's trip port is built (pfd_trip in the analog top; pfd bench: high 84 to 142 ps after the long pulse began, held until rst_n, cleared 21 to 39 ps after it, trip_ok = 1 at tt/ss/ff); the model bench's relock after 20 ns losses 52 / 240 / 52 ns and after a 1 us loss 671 / 1343 / 1047 ns at tt / ss / ff, 20 us into lock with the trim acting, then the codes held (runs mA_C; model): at ss over the 200 ns row, the pulse standing 10 to 17 ps off its no-shift point there (R16); four attempts at the recovery's timing in doc/notes/logic-relock-ss.md |
| second review case 5: the order check demanding exactly 12 ones | rtl/sucil_snapdec.sv accepts one contiguous run of 10 to 14 ones around the 24 ports; logic bench cases order_duty_spacing (duty 0.45, 0.55, 0.52, each port +-3 ps), order_wrong_maps (each of the 8 wrong maps), order_retry | built: no false order failure with duty and spacing errors; every wrong map ends in cal_fail after three kicks; a retried kick locks; the logic requests kicks only after the band search, and the bench checks that every release finds the ring within 12/64 of N x fref (kicksync's start-up range) (logic bench on the model, tt) |

Findings of the review of the first transistor loop (R10 to R20) that the loop bench answers;
the others are their blocks' owners'. Figures: schematic, tt, scratch runs of the loop bench's
own code with signoff's environment (doc/loopbench.md names each run).

| finding | what answers it | status |
|---|---|---|
| R10 injection timing 7x its limit; nothing trims in the running loop | the trim runs on the transistor sampler in place (trim_b: pump on at the balance, injection off, three codes one a reference cycle; the code chosen by the decisions as the logic's sign search does, confirmed against the timing's prediction); each decision judged against the waveform an aperture after samp (the aperture from the model's sampler decks at the corner; doc/notes/loop-sampler-aperture.md: the sampler's '0s' were the bench reading the waveform at samp); inj_err_ps now against the fitted no-shift point | run at tt (d3_tt) and ff (d8_ff): at tt the sampler chose code 3 as the timing did (decisions 1, 0, 0 at codes 2, 4, 3); inj_err_ps 6.92 ps at tt (1.74 ps against the ring's crossing); pending inj_timing (doc/notes/loop-inj-err.md) |
| R12 lock shown by injection alone; pump barely exercised | the pump run (injection off, pump on, reference 25 ps later, 20 edges at 100 points a cycle, its own halving check at 200); vctrl moving the wrong way fails the bench; both steps' phase errors against the model's same steps (model_agreement) | run at tt (d3_tt): vctrl +0.104 mV over ten edges (the right way), the error 25.0 to -2.1 ps over 20 edges, halving 0.22 ps; the model 25.5 % off on this step (5.0 % with injection on); pending model_agreement |
| second review case 3: no pump-alone run | as R12: the pump run (injection off, pump on, a reference 25 ps later) on the whole transistor deck, vctrl moving the wrong way failing the bench, its step-halving check, and the model's same step (model_agreement) | built at tt and ff (runs d3_tt, d8_ff: vctrl +0.104 / +0.099 mV over ten edges, the right way; halving 0.22 / 0.08 ps); the model's first edges catch up about 2.4 times as fast at tt (25.5 %, pending model_agreement); ss not run (pending pump_alone_run, loop_cost) |
| R13 the loop's cost leaves no room for the corners | every run continues an earlier run's end state; operating point on the ring deck; runs side by side; costs in doc/loopbench.md | not met at three corners: the operating point straight into gmin stepping (doc/notes/loop-klu.md) and an in-lock run judging 4 cycles after 4 (doc/loopbench.md section 9) brought the bench to 98 CPU-minutes and 38 minutes of wall at tt in the CI run of commit 15df341 (KLU), and on the sparse solver to 123 CPU-minutes and 49 minutes in the CI run of commit ca1568a, the whole CI run 56.8 minutes and 290 CPU-minutes; a second corner (about 120 CPU-minutes) does not fit, so `signoff run` runs the loop at tt only (SUCIL_CORNERS) and its rows at ss and ff stand in signoff/pending (loop_cost); `make loop-corners` runs all three (ss: run lss6 printed its figures and failed on the in-lock movement; ff: run lff7 stopped on the KLU solver); the block benches left `signoff run` for benches/blocks.toml (doc/ci-time.md) |
| R16 trim aims at the crossing; injection holds where a pulse moves nothing | the injection's phase transfer in place (xfer: 11 pulses across the half period, one misread pulse dropped: doc/notes/loop-xfer-outlier.md); inj_err_ps measured against its no-shift point | measured: no-shift point -8.66 ps at tt (slope 0.24, residual 2.7 ps), -14.2 ps at ff (residual 12.7 ps: pulses near the waveform's peaks misread); the trim aims the sampler's flip, pgen's lead sets where the pulse lands (noshift_mark); a pulse is dropped only where it also lies outside its neighbours' shifts (at ff the dropped pulse was the one near the crossing and started the closed runs 0.78 mV off: doc/notes/loop-ff-start.md, tests in tests/test_sucil.py); at tt at band 3 the fit puts the no-shift point -24.0 ps (CI run of commit 518a52f), 20 ps from the inj bench at that band, one pulse read while its ring still moves: doc/notes/loop-xfer-unsettled.md, not mended |
| R17 a trim in a running loop and R12's steps cost hours | the injection-off step at 100 points a cycle (50 fails: doc/notes/loop-50-points.md) from its own operating point, with a 200-point check on 3 edges | run at tt: pump run 80 ns, 1630 s of CPU (d3_tt); the trim run 10.9 ns, 478 s |
| R18 offset per millivolt ten times the plan's | FREQ_TOL 2e-5 on the whole deck at the run's own step; closed runs start at the predicted equilibrium; the bench fails while inj_err moves over 0.3 ps | run at tt: +4.5e-6 (trim_a, whole deck), inj_err_move_ps 0.20 ps (d3_tt) |

Findings of the same review that the injection timing blocks answer (dcdl, pgen, sampler; the
inj and trim benches with the blocks in place, benches/inplace.inc). Figures: schematic, tt / ss /
ff, `signoff sim signoff/sucil.toml BENCH --corner C` (doc/injtime-design.md names each).

| finding | what answers it | status |
|---|---|---|
| R10 injection timing off by seven times its limit; the sampler not seen working in place | trim bench (benches/trim.sp, the blocks in place with the rings, injection off): one reference edge a code 0 to 31, then a vernier at the flip; prints the decisions and the waveform's sign at samp for every code, fails unless the decision changes exactly once; the 21.6 ps read in a pulse run at the no-shift point (doc/notes/injtime-pulse-width.md) | built: the decision changes once over the 32 codes at tt, ss and ff (first code 7 / 6 / 7), the sampler flipping with samp 9.49 / 13.64 / 7.21 ps before the crossing (its aperture: doc/notes/injtime-sampler-aperture.md); the loop's 21.6 ps is mostly the clamp of stage 1 under the pulse (16.2 ps read at perfect timing, tt); the trim in a running loop and inj_timing at every corner: the loop's (pending) |
| R16 the trim aims at the crossing, not at the point where a pulse moves nothing | inj bench (benches/inj.sp): pgen's own pulse through the DCDL on gb, beta(offset) over the half period and the no-shift point at N = 12 and N = 8; samp's lead over the pulse built into pgen so that the sampler's flip (trim bench) marks it | built; not met at ss: samp against the no-shift point +0.69 / -7.11 / -0.76 ps at tt / ss / ff (N = 12; +0.94 / -4.42 / +0.77 at N = 8) against 0.7: the no-shift point moves with the corner by about 6 ps (-4.55 / +1.16 / -2.30 ps from the crossing at N = 12), which no delay in pgen follows; three attempts in doc/notes/injtime-noshift.md; pending `noshift_mark` |
| R20 injection characterised with a pulse the IP never makes | inj bench drives gb with pgen through the DCDL (no PWL pulse), prints the width in place; the pulse measured in the whole deck and in the loop's settled deck; ending the pulse from a ring phase considered | built: width in place 78.6 / 110 / 57.6 ps (tt/ss/ff, at 3.0 and 2.0 GHz), 78.4 to 78.6 ps in the whole deck and the loop's settled deck (tt): the 135 ps was not reproduced (doc/notes/injtime-pulse-width.md); a pulse ended by a ring phase: not done, its costs in doc/injtime-design.md |

Findings that the model bench answers (scripts/sucil.py model; figures from the model fitted to the
blocks' transistor runs at each corner, doc/model.md names each run).

| finding | what answers it | status |
|---|---|---|
| R15 (model) bands carry little; tracking bandwidth wanders | model bench prints loop_bw_mhz at N = 12 from the pump as built (its current at the code the logic chose, at that vctrl), the filter read from the netlist and the ring's gain from its fit, with the gain G the logic read (loop_gain_g); row loop_bandwidth (4 to 6 MHz) in signoff/sucil.toml | merged netlists and the logic of commit 4149ff1: 5.70 MHz at tt (code 2, G 13, Kv 9.7 GHz/V), 5.52 MHz at ss (code 3, G 9, Kv 7.0), 4.63 MHz at ff (code 1, G 14, Kv 10.4), phase margin 61 to 62 degrees (runs mU_tt, mU_ss, mU_ff; model, calculation on the fit): row loop_bandwidth met at the three corners. With T0 at 9, ss chose code 2 at G 9: 3.97 MHz (scripts/model.py's loop_bw on run mL2_ss's parameter file at that start's codes; scratch); with the RTL before its final thresholds, tt chose code 2 at G 14 and 6.15 MHz (doc/notes/model-loop-bw-code.md) |
| R20 (model) injection characterised with a pulse the IP never makes | model bench: pgen's own pulse through the DCDL into gb of the oscillator with its phase buffers, a free run first, then 8 pulses placed on it (4 heading for the no-shift point from both sides, 4 sweeping the half period), at N = 12 and N = 8, every corner; g(x) fitted over the half period through the no-shift point (least squares under g(x0) = 0, order 3 where its lock points are as many as the samples show; doc/notes/model-inj-fit-order.md) | built: pulse width in place 80.5 / 111.0 / 58.5 ps (tt / ss / ff, N = 12; the loop's 135 ps not reproduced in this deck); no-shift point at N = 12 -7.39 / +3.24 / -7.00 ps, at N = 8 -10.64 / -22.54 / -7.70 ps from the crossing, slope there 0.32 / 0.25 / 0.36 (N = 12); the fits miss their samples by at most 0.24 to 0.38 ps of shift; at ff, N = 12 the samples show a second lock point near x = +-1/2 (runs s3i_tt, s3i_ss, s3i_ff; schematic, fit) |
| R12 (model) the model runs the same steps as the transistor loop | scripts/model.py step_response / step_pair (held codes, the reference 25 ps later, injection on, and injection off with the pump on), from the start the loop bench measures (err_ps against the PFD balance, vctrl, C1's node), with parameters from the loop bench's own figures (step_params) or the bench's pump and PFD decks (measure_pump_pfd); the output timed half a reference period before each edge as the loop bench's phase_errors times it; agreement_pct | built and tested (tests/test_model.py: known answers, the injection-alone step against its exact map within 0.01 ps, the pump-alone step's direction); the loop bench calls it (its model_agreement figure is the loop bench's) |
| R16 (model) the pulse against the point where it moves nothing, in lock | model bench prints lock_inj_off_ps_n12 (the pulse against its no-shift point 1 us after lock) and the R5 sweep's worst over 24 target positions at N = 8 and 12 | the trimmed pulse sits 3.6 ps (tt, N = 12), 4.6 ps (ff) after the no-shift point, 7.5 ps at N = 8 tt, 16.1 ps at N = 8 ss; R5 worst 8.0 / 16.9 ps at N = 8 (tt / ss; ff no N = 8 lock) (runs s3i_tt, s3i_ss, s3i_ff): the trim puts samp's decision on the crossing while the no-shift point lies -22.5 to +3.2 ps from it; relock at N = 8 follows (doc/notes/model-relock-drift.md); samp's timing does not yet carry the difference (pending `noshift_mark`) |
| second review case 2 (model) a 1 us loss | model bench: at N = 12 a cold start, 20 us in lock with the trim acting, the codes held, a 1 us loss, the phase watched 3 us (loss1us_relock_ns, loss1us_locked) | relocks after 671 ns at tt, 1343 ns at ss and 1047 ns at ff (runs mA_tt, mA_ss, mA_ff; model) |
| issue 6 item 8 circuit fault | [[fault]] circuit_div_load_bit (tests/faults/circuit_div_load_bit.patch: the divider's load decode for count bit 1 takes ratio bit n0), aimed at divider_ratios | caught on a patched copy at tt (before pregen's new levels): div_ratios_ok 3 (N = 9 divides by 11, N = 10 by 8), row divider_ratios missed; the same run's cold starts at those N fail (5 of 45) (`signoff sim signoff/sucil.toml model --corner tt` in the copy, run fault_tt: 562 s of CPU, 298 s of wall) |
| issue 7 item 2 (and R15: the share of filter, pump and bias noise) random jitter at 3.0 GHz | jitter bench (budget/jitter.py, bench `jitter`): ISF from 20 charge kicks in one transient, placed evenly round the ring's own cycle from the same deck run first without kicks, against that run; .noise of a ring stage at the kicks' phases, the ISF's Kvco checked against the fit's (35 %), pump, filter resistor and replica-bias noise through the loop and injection transfers with Icp, filter, Kvco and beta measured in the same run, the injection path's timing noise, the reference apart; known-answer tests (tests/test_jitter.py); doc/jitter.md | built, ESTIMATE: rj 1.91 ps at ss (row jitter met, 4 ps), 1.37 ps at tt, 0.99 ps at ff (jitter_stretch met, 3 ps); the replica bias's vbn noise is 64 % of the variance at ss, 52 % at tt, 29 % at ff (runs jit_tt_h, jit_ss_h, jit_ff_h, `signoff sim signoff/sucil.toml jitter --corner C`, commit 4238d5a, the same figures as runs jit_*_g of commit a267a08; schematic); halving the ISF step moves the ss figure +8 % (run jit_ss_half); cost 582 / 603 / 615 s of CPU (runs _g; 751 / 801 / 1064 s in runs _h, under a heavier load) against about 400 (pending `jitter_cost`) |
| issue 7 item 1 phases' mismatch at 3.0 GHz | osc_mm bench (scripts/oscmm.py): the oscillator with its 24 phase buffers and their next stages, every device with delvtrand of sigvt1/sqrt(nfin), 8 fixed seeds, worst spacing error by port index from the buffers' outputs; rows phase_spacing (3 ps, the specification's) and phase_spacing_nominal (1 ps, the project's); tests/test_oscmm.py | missed: 12.4 ps at tt (run mm_tt2), 13.22 ps at ss (mm_ss3), 12.05 ps at ff from 6 of 8 seeds (mm_ff3, stopped at 40 minutes), schematic; nominal 0.41 / 0.53 ps; the buffers' share up to about 12 ps, the rings' up to 6.5 ps; nothing resized yet (doc/osc-mm.md); not in CI (benches/long.toml, pending osc_mm_cost) |
| issue 7 item 4 a second circuit fault | [[fault]] circuit_tro_cc_wrong_stage (tests/faults/circuit_tro_cc_wrong_stage.patch: the coupling capacitor Cc12_3 of spice/tro.sp from stage 3 of ring 1 to stage 4 of ring 2), aimed at phase_spacing_nominal | caught at tt in a scratch signoff run of the row alone, 2 seeds: 6.304 ps against 1 (build/fault_tt, doc/osc-mm.md); a [[fault]] of benches/long.toml (osc_mm and jitter, outside CI for its wall: pending osc_mm_cost, fault_circuit) |

Findings of the review of the fourth landing (R21 to R32). This issue's part (every locked row at
every corner inside CI's time) answers R21, R22, R27 to R30 and R32; R23 to R26 and R31 belong to
the next issue (the phases' spacing and the injection's calibration in place). Figures:
schematic (and stand-ins where named); runs named in doc/loopbench.md sections 12 and 13,
doc/osc-mm.md and doc/ci-time.md.

| finding | what answers it | status |
|---|---|---|
| R21 every locked row at every corner does not fit CI | osc_mm (8 seeds, tt / ss / ff), its short nominal bench osc_nom with the ring-coupling fault, and the jitter bench back in signoff/sucil.toml; the runs that nothing judged left the osc and loop benches (R27); CI's -j at least 12 so that the loop bench starts at once; the specification's two runs built (the settling run with the oscillator and dividers as fitted stand-ins, then the whole deck from its state; scripts/sucil.py closed_runs_two; doc/loopbench.md section 13), every run at 100 points a cycle; the cost table in doc/ci-time.md | partly: phase_spacing and jitter get their values in CI at their corners; the loop's two runs run in CI at tt (CI run of commit bb53a39) and at ss and ff in development runs t6_ss and t7_ff (about 55 to 60 CPU-minutes a corner beside other runs): three corners do not fit the 300 CPU-minutes, so the loop rows at ss and ff stay pending (loop_cost) |
| R22 the injection error read from an ill-conditioned fit | inj_err_ps read in the in-lock run: P, the jump between the ring's crossing lines around each pulse (measure.restored_phase, 1.2 ns guard), over beta measured on transistors, referred to the PFD's balance (P / beta + x_code - x); the main spur that P implies printed; known-answer tests: a synthetic ring with a known step per pulse in both signs and in both orders, a window holding an unnamed disturbance, a glitch, a slip, offsets at the ring's own period (tests/test_measure.py), a synthetic in-lock run with a known P, beta and no-shift point (tests/test_sucil.py) | built: tt 3.30 ps (P 3.34 to 3.40 ps a pulse; the fit had read 26.8), ff 0.83 ps; ss no sound reading (the ring does not settle between pulses: pending inj_reading_ss); on the two-run path (CI at tt, commit bb53a39) 3.97 ps at tt and 2.45 ps at ff (run r7_ff), the whole deck started from the settling run's state, which itself starts where the fit predicts (pending xfer_start); note loop-inj-restored |
| R27 checks that cannot fail; delays typed in | osc: the fixed-capacitance pair and the right-map start left CI, their step check a make target, judged; loop: half and pump_half left the bench, every printed check judged in bench_failures (a band not bracketed, the pump's direction, the injection-on step's correction on the output's move, the error's movement, beta's two directions), with tests that each must fail; the model's step runs take refbuf, phbuf, multiplexer and divider delays measured on the whole deck at the corner (Loop.step_delays, with a known-answer test); osc_mm names the step each segment ran at | built; KICK_PS and SNAP_CQ_PS stay estimates (pending model_estimates); sampler_flip and trim_agree printed, not judged (pending loop_unjudged) |
| R28 the settling run cannot carry the logic's searches | the settling run starts from the transistor search's codes (preset) with the reference 25 ps off and runs 40 cycles; phsnap, fcnt and kicksync left out of its deck, the oscillator (rings, phase buffers, injection) and the dividers (multiplexer, divider) as stand-ins fitted at the corner (benches/behav/tro_fit.sp, ringdiv_fit.sp); 2.2 to 3 s of CPU a ns | built: start error and lock drift from it at tt in CI and at ss and ff in runs t6_ss, t7_ff (29.8 / 28.7 / 29.2 ps; 0.83 / 0.53 / 0.52 ps) |
| R29 transistor cycles inherit a calibration made on the behavioural ring | the codes come from the transistor trim at the corner (trim_b, the sampler's decisions) and the settling run takes them as presets; its injection is fitted to the ring deck's transfer run (xfer) at the corner | partly: the fit's slope is about twice beta stepped in the loop (0.61 against 0.29 at tt), which model_agreement shows (29.5 % at tt); no check of the settling run's codes, which runs no search (pending r29_code_check); the in-place calibration bench is the next issue's (R23) |
| R30 inj_timing read after the reference step reads the pump's recovery | inj_timing, the spurs and power are read over four judged cycles of the whole-deck run in lock (lock.sp) after two lead cycles, beta from the three cycles after them; the reference step in a second whole-deck run beside it from the same state (lstep.sp): the count, the correction's sign and the model's agreement | built: tt in CI (3.97 ps), ff 2.45 ps (run r7_ff), ss no reading (pending inj_reading_ss) |
| background trim read the pulse, not the crossing | samples at edges with the pulse withheld; model's sampler inside a pulse (samp_pulse_x); logic case trim_hold; row inj_after_trim | built: code within one step over 20 us (runs mA_C); note logic-trim-pulsed |
| gain count one off moved the bandwidth | fcnt counts both edges; thresholds between the corners' counts; row loop_bandwidth_count (G - 1 to G + 1); counter's known answers | built: 4.03 / 5.52 / 4.63 MHz (runs mD_C); failure note on the gain count |
| injection timing shown met at ff, the trim not acting | README, datasheet, pending inj_timing and the Sign-off list name the code's source (the timing) and the model's after-trim 4.88 ps (N = 12) | documents only; ff missed after the trim |
| R32 beta has no sound source | beta stepped on transistors in the in-lock run (one DCDL code up, one down, then back), each pulse's move timed in the run, the ring's own move since the steps taken out, against the lock's own settling carried on from the judged pulses (measure.settling_base, measure.beta_from_steps; known-answer tests in tests/test_measure.py); the bench fails where the two directions differ by more than 30 % | built: 0.300 / 0.280 at tt (6.7 % apart; against the last judged pulse they read 43 % apart), 0.270 / 0.277 at ff (2.3 %; runs r6_tt, r7_ff); no reading at ss |
