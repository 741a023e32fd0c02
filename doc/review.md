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
| R4 coarse selection by binary search; band-search resolution | one phsnap reading for the coarse choice (phsnap built; the logic that reads it is not); fcnt prescaler for band search; logic cases for every edge placement and a stuck sampler | fcnt built (ratio 4.0004 / 3.9994 / 4.0006 at 3.0 GHz, fcnt bench tt/ss/ff); phsnap built; the logic and its cases: pending |
| R5 DCDL range at ff and timing limit at ss | DCDL of MOS-gate loads; dcdl bench prints the ff range, the largest ss step and monotonicity; pgen's half-step input (`half`, top port `samp_half`) moves samp by half a DCDL step, pgen bench prints it against one step; model sweep across every coarse boundary | built: range 26.29 ps at ff (31.45 tt, 40.79 ss), largest step 1.329 ps at ss (1.017 tt, 0.854 ff), monotonic at tt/ss/ff (dcdl bench); half step 0.522 / 0.675 / 0.446 ps = 0.515 / 0.513 / 0.519 of a step at samp, the pulse unmoved (pgen bench tt/ss/ff): half a step at ss 0.66 ps against 0.8; the row `dcdl_range` waits for the model bench; the model sweep: pending (model) |
| R6 reference loss: pump slip and false lock | PFD limiter (pfd bench: trip time, hold until rst_n, reference-loss drift with the pump into the filter); model relock over N and loss start; logic case with ref and fb within +-5 ps | limiter built: whole pulse on a trip 144 / 186 / 110 ps (pfd bench tt/ss/ff; at ss over the 150 ps the architecture plans, pending `limiter_ss`), held until rst_n at every corner, vctrl moves 0.10 to 0.21 mV over an 8 ns loss; model relock and logic case: pending (model, logic not built); second review case 2 (limiter latch after a long loss): pending `limiter_recovery` |
| R7 multi-bit codes and mux switching | pmux select register retimed on the divider side, one position a move; pmux bench moves the select through +1, -1, 23 to 0 and 0 to 23 and counts each divider period; logic cases for a move and an N write | pmux built: period_errors 0 over 26 moves at tt/ss/ff (pmux bench); the sweep of the select change over one output period is not run (pending in `pmux_sweep`); logic cases: pending |
| R8 simulation plan against CI time | each bench prints its own CPU time (osc, loop: `cpu_s`); the CI log keeps them | built: osc 874 / 733 / 902 s CPU (tt/ss/ff), over its 12 core-minute plan at tt and ff; loop at tt: about 75 minutes of wall time (free runs 8, two check runs 9 and 8, settled run 41 when run alone), over its 20-minute plan; the sign-off command's first 60-minute time-out stopped it |
| R9 band plan margin on coverage | osc bench prints each band's fine range and the frequency at a fixed capacitance (ff/ss spread across corners) | built: fine range 99.8-103 / 61.1-64.6 / 138-142 % (tt/ss/ff), ff/ss spread 1.54 at fixed C (osc bench `f_fixed_ghz`); doubled wire load not yet rerun by the bench (pending `wire2x`) |
| R10 injection timing off by seven times its limit; the sampler not seen working in place | trim bench (benches/trim.sp, the blocks in place with the rings, injection off): one reference edge a code 0 to 31, then a vernier at the flip; prints the decisions and the waveform's sign at samp for every code, fails unless the decision changes exactly once; the 21.6 ps read in a pulse run at the no-shift point (doc/notes/injtime-pulse-width.md) | built: the decision changes once over the 32 codes at tt, ss and ff (first code 7 / 6 / 7), the sampler flipping with samp 9.49 / 13.64 / 7.21 ps before the crossing (its aperture: doc/notes/injtime-sampler-aperture.md); the loop's 21.6 ps is mostly the clamp of stage 1 under the pulse (16.2 ps read at perfect timing, tt); the trim in a running loop and inj_timing at every corner: the loop's (pending) |
| R16 the trim aims at the crossing, not at the point where a pulse moves nothing | inj bench (benches/inj.sp): pgen's own pulse through the DCDL on gb, beta(offset) over the half period and the no-shift point at N = 12 and N = 8; samp's lead over the pulse built into pgen so that the sampler's flip (trim bench) marks it | built; not met at ss: samp against the no-shift point +0.69 / -7.11 / -0.76 ps at tt / ss / ff (N = 12; +0.89 / -4.42 / +0.77 at N = 8) against 0.7: the no-shift point moves with the corner by about 6 ps (-4.55 / +1.16 / -2.30 ps from the crossing at N = 12), which no delay in pgen follows; three attempts in doc/notes/injtime-noshift.md; pending `noshift_mark` |
| R20 injection characterised with a pulse the IP never makes | inj bench drives gb with pgen through the DCDL (no PWL pulse), prints the width in place; the pulse measured in the whole deck and in the loop's settled deck; ending the pulse from a ring phase considered | built: width in place 78.6 / 110 / 57.6 ps (tt/ss/ff, at 3.0 and 2.0 GHz), 78.4 to 78.6 ps in the whole deck and the loop's settled deck (tt): the 135 ps was not reproduced (doc/notes/injtime-pulse-width.md); a pulse ended by a ring phase: not done, its costs in doc/injtime-design.md |
