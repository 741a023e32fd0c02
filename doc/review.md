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
| R5 DCDL range at ff and timing limit at ss | DCDL of MOS-gate loads; dcdl bench prints the ff range and the largest ss step; model sweep across every coarse boundary | dcdl built: range 26.3 ps at ff, largest step 1.34 ps at ss, monotonic (dcdl bench, before its last bench edit; tt not rerun); the row `dcdl_range` waits for the model bench; the model sweep: pending (model not built); the half-step option of pgen: not built |
| R6 reference loss: pump slip and false lock | PFD limiter (pfd bench: trip time, hold until rst_n, reference-loss drift with the pump into the filter); model relock over N and loss start; logic case with ref and fb within +-5 ps | limiter built: whole pulse on a trip 144 / 186 / 110 ps (pfd bench tt/ss/ff; at ss over the 150 ps the architecture plans, pending `limiter_ss`), held until rst_n at every corner, vctrl moves 0.10 to 0.21 mV over an 8 ns loss; model relock and logic case: pending (model, logic not built); second review case 2 (limiter latch after a long loss): pending `limiter_recovery` |
| R7 multi-bit codes and mux switching | pmux select register retimed on the divider side, one position a move; pmux bench moves the select through +1, -1, 23 to 0 and 0 to 23 and counts each divider period; logic cases for a move and an N write | pmux built: period_errors 0 over 26 moves at tt/ss/ff (pmux bench); the sweep of the select change over one output period is not run (pending in `pmux_sweep`); logic cases: pending |
| R8 simulation plan against CI time | each bench prints its own CPU time (osc, loop: `cpu_s`); the CI log keeps them | built: osc 760 / 726 / 802 s CPU (tt/ss/ff, runs osc_tt_D, osc_ss_D, osc_ff_D; 790 and 827 s for the -40 C runs at ss and tt), over its 10-minute target: the ten adverse starts take 327 to 369 s of it (pending `osc_cost`); loop at tt: about 75 minutes of wall time (free runs 8, two check runs 9 and 8, settled run 41 when run alone), over its 20-minute plan; the sign-off command's first 60-minute time-out stopped it |
| R9 band plan margin on coverage | osc bench prints each band's fine range, its ends and the frequency at a fixed capacitance; the bench at tt, ss (125 and -40 C), ff, at the crossings (doc/crossings.md) and with 0.3 fF of wire (ss, ff) | built: fine range 86-88 / 65-66 (ss 125 C) / 82-84 (ss -40 C) / 94-97 % (tt / ss / ss / ff, runs osc_tt_D, osc_ss_D, osc_ff_D); closest row range_high at ss 125 C, 3.293 GHz (9.8 % over 3.0); with 0.3 fF: see doc/crossings.md |
| R11 rings slowest cold at ss (temperature inversion) | row range_high_cold (osc bench at ss, -40 C, run by every `signoff sim ... osc --corner ss`); every block bench once at the crossings (slow and cold, fast and hot at 0.665 V, passives against devices): doc/crossings.md; loads with a fixed share that cancels the rings' temperature drift (doc/osc-design.md) | built: range_high_cold 3.796 GHz (osc_ss_D, ss -40 C); the rings now drift -2.1 to +6.2 % over -40 to 125 C at fixed vctrl and band (was about a fifth at ss); crossing table: doc/crossings.md, with the blocks that stop or miss there |
| R15 bands carry little of the range; Kvco about -19 GHz/V | loads whose vctrl-controlled share is smaller (doc/osc-design.md, "Load and band plan"); Kvco at 3.0 GHz from runs 20 mV either side | built: Kvco -9.8 / -7.0 / -11.4 GHz/V at tt / ss / ff (was -18.8 / -11.9 / -18.4), band step 7.4 % at code 0; the bandwidth row (loop_bw_mhz) and the pump's current code: the model and pump helpers |
| second review case 4: no fine range kept for drift after band search | drift with the band held from runs at every combination of -40 / 25 / 125 C and 0.665 / 0.70 / 0.735 V at tt, ss, ff; every start and drift pair checked against that condition's window (doc/osc-design.md) | built: smallest margin 43 mV (ss, 3.0 GHz, band 0), given the band-search point vdd - 0.365 V and a band_tol of at least 11/64 (the logic's and pump helper's parts) |
