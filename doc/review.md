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
| R5 DCDL range at ff and timing limit at ss | DCDL of MOS-gate loads; dcdl bench prints the ff range and the largest ss step; model sweep across every coarse boundary | dcdl built: range 26.3 ps at ff, largest step 1.34 ps at ss, monotonic (dcdl bench, before its last bench edit; tt not rerun); the row `dcdl_range` waits for the model bench; the model sweep: pending (model not built); the half-step option of pgen: not built; model bench (`signoff sim signoff/sucil.toml model --corner tt|ss|ff`, schematic): DCDL range 31.4 / 40.8 / 26.3 ps, largest step 1.02 / 1.33 / 0.85 ps (row dcdl_range met at every corner); model sweep (24 target positions over one output period, every coarse boundary and 23|0, cold start and trim by the RTL each): worst residual (pulse against its no-shift point) 7.82 ps at N = 8 ff and 4.83 ps at N = 12 ss, where 20 of 24 did not lock (band search at ss, see the cold_start row): over 3 ps for the reason of R16 (the trim aims at the crossing) |
| R6 reference loss: pump slip and false lock | PFD limiter (pfd bench: trip time, hold until rst_n, reference-loss drift with the pump into the filter); model relock over N and loss start; logic case with ref and fb within +-5 ps | limiter built: whole pulse on a trip 144 / 186 / 110 ps (pfd bench tt/ss/ff; at ss over the 150 ps the architecture plans, pending `limiter_ss`), held until rst_n at every corner, vctrl moves 0.10 to 0.21 mV over an 8 ns loss; logic: loss detector on fb sampling a toggle made half a reference period from the compared edges; the loss flag gates injection, pump and lim_en while the reference is gone; case no_false_loss: fb and refi at most 4.46 ps apart over 4 us in lock, no loss flagged; cases loss_20ns (three starting points) and loss_1us: injection, pump and lim_en off before the return, PFD reset at mid-period, locked again 155 to 194 ns after the return (logic bench on the model, typed tt parameters); model relock row: the model bench; second review case 2: see its own line; model relock (model bench, codes held, 20 ns losses starting at 8 points of the reference period, N = 8 to 12): 93 to 168 ns at tt, 632 to 1432 ns at ss (N = 12 did not lock), 84 to 296 ns at ff (over 200 at N = 8 and 9): the trimmed pulse sits up to 7 ps off its no-shift point (R16) and the pump's integrator takes the slow part (row relock pending at ss and ff) |
| R7 multi-bit codes and mux switching | pmux select register retimed on the divider side, one position a move; pmux bench moves the select through +1, -1, 23 to 0 and 0 to 23 and counts each divider period; logic cases for a move and an N write | pmux built: period_errors 0 over 26 moves at tt/ss/ff (pmux bench); the sweep of the select change over one output period is not run (pending in `pmux_sweep`); logic: codes change at mid-period (falling-edge output register), the selection one position a move, the fcnt count by hold and toggle, N only in preset; case n_write: a write of N = 10 in lock restarts calibration, locked at N = 10 2.461 us later; no selection change inside the select register's unsafe window and no runt in any case of the logic bench (model) |
| R8 simulation plan against CI time | each bench prints its own CPU time (osc, loop: `cpu_s`); the CI log keeps them | built: osc 874 / 733 / 902 s CPU (tt/ss/ff), over its 12 core-minute plan at tt and ff; loop at tt: about 75 minutes of wall time (free runs 8, two check runs 9 and 8, settled run 41 when run alone), over its 20-minute plan; the sign-off command's first 60-minute time-out stopped it |
| R9 band plan margin on coverage | osc bench prints each band's fine range and the frequency at a fixed capacitance (ff/ss spread across corners) | built: fine range 99.8-103 / 61.1-64.6 / 138-142 % (tt/ss/ff), ff/ss spread 1.54 at fixed C (osc bench `f_fixed_ghz`); doubled wire load not yet rerun by the bench (pending `wire2x`) |
| R19 cold start past 3 us with the new checks | the stuck-sampler test inside the DCDL search (both ends of the range read first: no flip is a nudge, then cal_fail), the gain from a second count of the chosen band at the second preset level, ACQ and SETTLE in registers; logic bench cases nudge, stuck_sampler_0/_1, cold_n8 .. cold_n12 | built: cold start 2.472 to 2.480 us without a nudge (budget in "SUCIL logic", section "The cold-start budget"; logic bench on the model, typed tt parameters); a forced selection two steps off locks after two nudges in 3.361 us; at a 4 MHz bandwidth about 2.77 us estimated, about 3.2 us with a nudge (over the limit: the model bench's cold_start row judges it) |
| second review case 2: limiter latch after a long loss | the logic's recovery (RECOVER): on a trip (pfd_trip), a loss or a lost lock it clears injection and lim_en, resets the PFD once the reference is back (mid-period), runs the pump until phsnap shows the phase within two steps, then injection, then lim_en; logic bench cases loss_20ns, loss_1us, pfd_long_pulse | logic built: every case relocks (locked again 106 to 194 ns after the return, the trip case with trip_seen and no loss); the PFD's trip port in the analog top and the model bench's 1 us relock figure are the pump's and the model's (pending `limiter_recovery`); model bench (RTL on the fitted model, codes held, N = 12): after a 1 us loss the loop relocks to within 2 ps in 1299 ns at tt and 615 ns at ff; at ss the N = 12 cold start before it did not lock (band search) |
| second review case 5: the order check demanding exactly 12 ones | rtl/sucil_snapdec.sv accepts one contiguous run of 10 to 14 ones around the 24 ports; logic bench cases order_duty_spacing (duty 0.45, 0.55, 0.52, each port +-3 ps), order_wrong_maps (each of the 8 wrong maps), order_retry | built: no false order failure with duty and spacing errors; every wrong map ends in cal_fail after three kicks; a retried kick locks (logic bench on the model) |
| R15 bands carry little; tracking bandwidth wanders | model bench prints loop_bw_mhz at N = 12 from the pump as built (its current at the code the logic chose, at that vctrl), the filter read from the netlist and the ring's gain from its fit; row loop_bandwidth (4 to 6 MHz) in signoff/sucil.toml | built: 4.44 / 3.03 / 6.46 MHz at tt / ss / ff, phase margin 62 to 63 degrees (model bench, schematic figures, first pump with Icp from the ring's bias); the row is missed at ss and ff until the pump with a current code is in the netlist (pending) |
| R20 injection characterised with a pulse the IP never makes | model bench: pgen's own pulse through the DCDL into gb of the oscillator with its phase buffers, a free run first, then 8 pulses placed on it (4 heading for the no-shift point from both sides, 4 sweeping the half period), at N = 12 and N = 8, every corner; g(x) fitted over the half period (order-2 Fourier series through the no-shift point from the samples near it) | built: pulse width in place 79.3 / 110.8 / 57.5 ps (tt / ss / ff; the loop's 135 ps not reproduced in this deck); no-shift point at N = 12 -6.96 / -6.50 / -6.95 ps, at N = 8 -11.06 / -1.62 / -12.41 ps, slope there 0.33 / 0.20 / 0.42 (N = 12) (model bench, schematic) |
