# SUCIL review table

One line for each finding of the plan's design review ("SUCIL design review of the plan",
findings R1 to R9), with the test or run in this project that answers it and its status. "built"
means the test or run exists and was run as named (its figure may still miss its limit; then the
row stands in signoff/pending with its best figure); "pending" means it is not built yet, with
the reason. Every figure is from the schematic (transistors) unless it says model.

| finding | what answers it | status |
|---|---|---|
| R1 wrong phase order; replica-bias dead state | osc bench (`scripts/osc.py`): starts from each of the 7 wrong port maps, all rings in phase and a supply ramp from 0, phases by port index; measurement tests on a deliberately swapped and a reversed port set (tests/test_measure.py, tests/test_osc.py); repbias bench: time to steady vbn and to oscillation from a supply ramp; start-up device in repbias; kick device in injsw | built; `phase_order` missed at every corner (order_errors 24, osc bench tt/ss/ff): the bench's kicks fire at fixed times, and no block times a kick to a ring phase yet (second review, case 1; pending `kicksync`). repbias: vbn steady in 15.3 / 28.9 / 17.5 ns, oscillation at 14.4 / 25.6 / 8.8 ns (tt/ss/ff). Logic cases for a wrong order: pending (logic not built) |
| R2 mux, divider, injection switch on reduced-swing nodes | injsw is a PMOS driven low with PMOS dummies; inj bench prints beta at every corner; pmux, div, fcnt and phsnap take the phbuf outputs; div bench runs from a phbuf | built: beta 0.323 / 0.277 / 0.298 (inj bench tt/ss/ff); div divides 8 to 12 right at 3.0 and 3.6 GHz at every corner (div bench) |
| R3 settled transistor loop from model presets | loop bench (`scripts/sucil.py loop`): operating point on transistors (three free runs, then check runs to 1e-4), DCDL timed and the sampler's sign checked on transistors, divider preset, step-halving check, then the settled run | built at tt (operating point 0.344453 V, 2.999966 GHz, step halving 8.5e-5; settled run: drift 0.25 ps, 12 to 12 cycles a reference cycle); at ss and ff the bench stops with an error: the two-run path is not built (pending) |
| R4 coarse selection by binary search; band-search resolution | one phsnap reading for the coarse choice, then one selection step a reference cycle and one settle (rtl/sucil_ctrl.sv); fcnt prescaler counted in its own clock domain for band search; logic bench cases for every edge placement (coarse_sweep: the crossing moved by k T/48, k = 0 to 47, at N = 8 and 12: every selection, both polarities, the wrap 23|0) and for a sampler stuck at 0 and at 1 (stuck_sampler_0, _1) | fcnt built (ratio 4.0004 / 3.9994 / 4.0006 at 3.0 GHz, fcnt bench tt/ss/ff); phsnap built; logic built: coarse_sweep locked every placement in at most 2.505 us with no nudge, the DCDL search leaving samp at most 1.02 ps from the crossing; both stuck samplers end in cal_fail with pump and injection off; cold start 2.472 to 2.480 us at N = 8 to 12 (logic bench, `signoff sim signoff/sucil.toml logic`, model with typed tt parameters) |
| R5 DCDL range at ff and timing limit at ss | DCDL of MOS-gate loads; dcdl bench prints the ff range, the largest ss step and monotonicity; pgen's half-step input (`half`, top port `samp_half`) moves samp by half a DCDL step, pgen bench prints it against one step; model sweep across every coarse boundary | built: range 26.29 ps at ff (31.45 tt, 40.79 ss), largest step 1.329 ps at ss (1.017 tt, 0.854 ff), monotonic at tt/ss/ff (dcdl bench); half step 0.522 / 0.675 / 0.446 ps = 0.515 / 0.513 / 0.519 of a step at samp, the pulse unmoved (pgen bench tt/ss/ff): half a step at ss 0.66 ps against 0.8; the row `dcdl_range` waits for the model bench; the model sweep: pending (model) |
| R6 reference loss: pump slip and false lock | PFD limiter (pfd bench: whole pulse on a trip, margin of the detection over the normal pulse, no trip at +-20 ps, hold until rst_n, the trip port, reference-loss drift with the pump into the filter); model relock over N and loss start; logic case with ref and fb within +-5 ps | limiter built: whole pulse on a trip 108.7 / 140.2 / 83.5 ps (pfd bench tt/ss/ff, worse side; inside 150 ps at every corner), the pump cut two gates after the detection (13 to 24 ps), detection 27.9 to 38.3 ps longer than the normal pulse and no trip at +-20 ps of error, charge slope near zero 0.98 to 1.03 of the slope at +-10 ps (no dead zone), held until rst_n at every corner, slip on a trip 11 to 15 ps by calculation (doc/loop-design.md); trip port pfd_trip to the logic (second review case 2): high 84 to 142 ps after the long pulse began, held, cleared 21 to 39 ps after rst_n (trip_ok = 1 at tt/ss/ff); logic: loss detector on fb sampling a toggle made half a reference period from the compared edges; the loss flag gates injection, pump and lim_en while the reference is gone; case no_false_loss: fb and refi at most 4.46 ps apart over 4 us in lock, no loss flagged; cases loss_20ns (three starting points) and loss_1us: injection, pump and lim_en off before the return, PFD reset at mid-period, locked again 155 to 194 ns after the return (logic bench on the model, typed tt parameters); model relock row: the model bench; second review case 2: see its own line |
| R7 multi-bit codes and mux switching | pmux select register retimed on the divider side, one position a move; pmux bench moves the select through +1, -1, 23 to 0 and 0 to 23 and counts each divider period; logic cases for a move and an N write | pmux built: period_errors 0 over 26 moves at tt/ss/ff (pmux bench); the sweep of the select change over one output period is not run (pending in `pmux_sweep`); logic: codes change at mid-period (falling-edge output register), the selection one position a move, the fcnt count by hold and toggle, N only in preset; case n_write: a write of N = 10 in lock restarts calibration, locked at N = 10 2.461 us later; no selection change inside the select register's unsafe window and no runt in any case of the logic bench (model) |
| R8 simulation plan against CI time | each bench prints its own CPU time (osc, loop: `cpu_s`); the CI log keeps them | built: osc 760 / 726 / 802 s CPU (tt/ss/ff, runs osc_tt_D, osc_ss_D, osc_ff_D; 790 and 827 s for the -40 C runs at ss and tt), over its 10-minute target: the ten adverse starts take 327 to 369 s of it (pending `osc_cost`); loop at tt: about 75 minutes of wall time (free runs 8, two check runs 9 and 8, settled run 41 when run alone), over its 20-minute plan; the sign-off command's first 60-minute time-out stopped it |
| R9 band plan margin on coverage | osc bench prints each band's fine range, its ends and the frequency at a fixed capacitance; the bench at tt, ss (125 and -40 C), ff, at the crossings and with 0.3 fF of wire at ss (125 and -40 C) (doc/crossings.md) | built: fine range 87-88 / 65-66 (ss 125 C) / 80-84 (ss -40 C) / 95-97 % (tt / ss / ss / ff, runs osc_tt_F, osc_ss_F, osc_ff_G); closest row range_high at ss 125 C, 3.285 GHz (9.5 % over 3.0); at every crossing the four range rows hold; with 0.3 fF range_high 3.202 GHz at ss 125 C and 3.691 GHz at ss -40 C (runs wire2x_osc_ss, wire2x_osc_sc; -2.5 % each) |
| R11 rings slowest cold at ss (temperature inversion) | row range_high_cold (osc bench at ss, -40 C, run by every `signoff sim ... osc --corner ss`); every block bench once at the crossings (slow and cold, fast and hot at 0.665 V, passives against devices): doc/crossings.md, which names each run and whether it is of today's netlists; row phase_order_cold (osc bench at ss, -40 C, no extra run); loads with a fixed share that cancels the rings' temperature drift (doc/osc-design.md) | built: range_high_cold 3.786 GHz (osc_ss_F, ss -40 C); osc, repbias and phbuf rerun at sc, fh, sp, fp on today's netlists: the range rows hold at every crossing; phase_order_cold 1 port (a spacing still settling after the kicks; pending, kick helper's timing); repbias's replica error -8.5 mV at fh against its 6 mV plan (listed); the bench's cold operating point mended (doc/notes/oscbench-cold-op.md); other owners' blocks that stop, miss or ran on older netlists are listed (phsnap, pfd, cp, pgen, dcdl, sampler; inj, pregen, trim, kicksync not run; signoff/pending xing_*) |
| R15 tracking bandwidth wanders over the corners | pump current from a resistor-referenced reference (Icp R holds over rscale) with a 2-bit code the logic sets from the gain it counts between two preset levels made inside the IP (pregen); cp bench prints Icp per code at each corner, pregen bench the levels; bandwidth and phase margin per code and corner by calculation (scripts/loopbw.py, with tests); the model bench's loop_bw_mhz row | pump and preset built: Icp 21.4 uA x 1.47^code at tt, Icp0 x rscale / vdd within 1.6 % over tt/ss/ff (cp bench); levels 0.470 / 0.500 / 0.530 / 0.590 vdd within 0.002 vdd over the corners (pregen bench); by calculation, at the code the logic sets, 5.15 / 4.56 / 5.45 MHz and 59.0 / 59.2 / 58.4 degrees with the sampling lag at tt/ss/ff with today's Kv, 4.8 to 5.9 MHz at half of it, but 3.3 MHz at ss at a third (doc/loop-design.md); the model's loop_bw_mhz row: pending (model not built; `loop_bandwidth`) |
| R15 (oscillator) bands carry little of the range; Kvco about -19 GHz/V | loads whose vctrl-controlled share is smaller (doc/osc-design.md, "Load and band plan"); Kvco at 3.0 GHz from the osc bench's own tuning points | built: Kvco -9.60 / -6.92 / -10.85 GHz/V at tt / ss / ff (-10.09 at ss -40 C; runs osc_tt_F, osc_ss_F, osc_ff_G; was -18.8 / -11.9 / -18.4), band step 7.4 % at code 0; the bandwidth row (loop_bw_mhz) and the pump's current code: the model and pump helpers |
| second review case 4: no fine range kept for drift after band search | drift with the band held from runs at every combination of -40 / 25 / 125 C and 0.665 / 0.70 / 0.735 V at tt, ss, ff; every start and drift pair checked against that condition's window (doc/osc-design.md) | built: smallest margin 43 mV (ss, 3.0 GHz, band 0), given the band-search point vdd - 0.365 V and a band_tol of at least 11/64 (the logic's and pump helper's parts); from runs before injsw's kick devices, which moved vctrl at 3.0 GHz by at most 1 mV (osc_*_F against osc_*_D) |
| R19 cold start past 3 us with the new checks | the stuck-sampler test inside the DCDL search (both ends of the range read first: no flip is a nudge, then cal_fail), the gain from a second count of the chosen band at the second preset level, ACQ and SETTLE in registers; logic bench cases nudge, stuck_sampler_0/_1, cold_n8 .. cold_n12 | built: cold start 2.472 to 2.480 us without a nudge (budget in "SUCIL logic", section "The cold-start budget"; logic bench on the model, typed tt parameters); a forced selection two steps off locks after two nudges in 3.361 us; at a 4 MHz bandwidth about 2.77 us estimated, about 3.2 us with a nudge (over the limit: the model bench's cold_start row judges it) |
| second review case 2: limiter latch after a long loss | the logic's recovery (RECOVER): on a trip (pfd_trip), a loss or a lost lock it clears injection and lim_en, resets the PFD once the reference is back (mid-period), runs the pump until phsnap shows the phase within two steps, then injection, then lim_en; logic bench cases loss_20ns, loss_1us, pfd_long_pulse | logic built: every case relocks (locked again 106 to 194 ns after the return, the trip case with trip_seen and no loss); the PFD's trip port is built (pfd_trip in the analog top; pfd bench: high 84 to 142 ps after the long pulse began, held until rst_n, cleared 21 to 39 ps after it, trip_ok = 1 at tt/ss/ff); the model bench's 1 us relock figure is the model's (pending `limiter_recovery`) |
| second review case 5: the order check demanding exactly 12 ones | rtl/sucil_snapdec.sv accepts one contiguous run of 10 to 14 ones around the 24 ports; logic bench cases order_duty_spacing (duty 0.45, 0.55, 0.52, each port +-3 ps), order_wrong_maps (each of the 8 wrong maps), order_retry | built: no false order failure with duty and spacing errors; every wrong map ends in cal_fail after three kicks; a retried kick locks (logic bench on the model) |

Findings of the review of the first transistor loop (R10 to R20) that the loop bench answers;
the others are their blocks' owners'. Figures: schematic, tt, scratch runs of the loop bench's
own code with signoff's environment (doc/loopbench.md names each run).

| finding | what answers it | status |
|---|---|---|
| R10 injection timing 7x its limit; nothing trims in the running loop | cause found and kept in doc/notes/loop-inj-err.md: the figure reads the injected node's crossing, which the pulse itself moves (about 15.7 ps), plus the preset's release step (-0.164 mV, about 3 ps; now put back at every closed run's start); inj_err_ring_ps prints the error against the ring's own crossing; the pulse is 78.4 ps wide in place | built at tt: inj_err_ps 18.1 ps, inj_err_ring_ps 1.45 ps (whole-transistor settled run); the sampler-based trim is not built: the sampler does not yet follow the waveform in place (codes 9, 15, 12 at the PFD's balance: waveform signs 0, 1, 1, decisions 1, 1, 1); pending inj_timing |
| R12 lock shown by injection alone; pump barely exercised | the pump run (injection off, pump on, reference 25 ps later, 20 edges at 100 points a cycle, its own halving check at 200); vctrl moving the wrong way fails the bench; phase errors at the first 20 edges of both steps kept (steps.csv) | built at tt: vctrl_right_way 1 (+0.044 mV), the PFD's error 23.2 to 3.8 ps over 20 edges, pump_step_halving_ps 0.38; the model comparison waits for the model; ss and ff not run |
| R13 the loop's cost leaves no room for the corners | every run continues an earlier run's end state (wrnodev, .ic through an operating point; snsave/snload tried and unfaithful); operating point on the ring deck, confirmed by the whole deck's check run; step check on the ring deck; runs side by side; costs in doc/loopbench.md | built: about 80 CPU minutes and 60 minutes of wall a corner on the two-run path at tt (first cut: over 95 minutes at tt alone); still over the brief's 150 to 200 core-minutes and 45 minutes for three corners: levers listed in doc/loopbench.md |
| R16 trim aims at the crossing; injection holds where a pulse moves nothing | the injection's phase transfer in place (xfer run: pgen's pulse through the DCDL on the ring deck at the operating point, 12 pulses across the half period); no-shift point and slope printed | measured at tt: the transfer is nearly flat from 12 to 3 ps before the crossing, the fit's no-shift point -4.0 ps, slope 0.30; the trim still aims at the crossing (the sampler-based trim is not built) |
| R17 a trim in a running loop and R12's steps cost hours | the injection-off step at 100 points a cycle (50 fails: doc/notes/loop-50-points.md) from its own operating point, with a 200-point check on 3 edges; no run relaxes the rings again | built at tt: pump run 81 to 85 ns, 22 to 25 CPU minutes |
| R18 offset per millivolt ten times the plan's | FREQ_TOL 2e-5 on the whole deck at the run's own step (check runs move vctrl by the whole deck's error); every closed run starts from that point plus the measured preset release; the coarse step's own operating point; inj_err_move_ps printed | built at tt: -7.3e-6 (check1); ring deck 1.5e-5 fast against the whole deck; inj_err_move_ps 0.21 ps (the bench does not yet fail on it) |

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
| R15 (model) bands carry little; tracking bandwidth wanders | model bench prints loop_bw_mhz at N = 12 from the pump as built (its current at the code the logic chose, at that vctrl), the filter read from the netlist and the ring's gain from its fit; row loop_bandwidth (4 to 6 MHz) in signoff/sucil.toml | built: 4.44 / 3.03 / 6.46 MHz at tt / ss / ff, phase margin 62 to 63 degrees (model bench, schematic figures, first pump with Icp from the ring's bias); the row is missed at ss and ff until the pump with a current code is in the netlist (pending) |
| R20 (model) injection characterised with a pulse the IP never makes | model bench: pgen's own pulse through the DCDL into gb of the oscillator with its phase buffers, a free run first, then 8 pulses placed on it (4 heading for the no-shift point from both sides, 4 sweeping the half period), at N = 12 and N = 8, every corner; g(x) fitted over the half period (order-2 Fourier series through the no-shift point from the samples near it) | built: pulse width in place 79.3 / 110.8 / 57.5 ps (tt / ss / ff; the loop's 135 ps not reproduced in this deck); no-shift point at N = 12 -6.96 / -6.50 / -6.95 ps, at N = 8 -11.06 / -1.62 / -12.41 ps, slope there 0.33 / 0.20 / 0.42 (N = 12) (model bench, schematic) |
