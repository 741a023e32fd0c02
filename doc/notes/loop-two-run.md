# loop: the two-run path's first runs at 100 points a cycle: the DCDL table at ff left a bit free

Seen (runs t2_ff and t3_ff, `SUCIL_CORNERS=tt,ss,ff signoff sim signoff/sucil.toml loop --corner
ff`, the two-run path of issue 13 item 1 with every run at 100 points a cycle, schematic): the
trim run's sampler read 0 at all three codes (13, 15, 14), so the code came from the timing;
then both whole-deck runs from the settling run's state (lock and lstep) stopped with "Timestep
too small" at 7.10 ns, on KLU and again on the sparse solver (node xr1.n_m0_d, the reference
driver's inner node; on KLU node b0 at 11.10 ns). The time point that step_breaks places 3 ps
before each samp edge (doc/notes/loop-ff-sampler-step.md) lay 48 ps before samp instead:
trim_b's breaks at 2.670, 6.671, 10.67 ns against samp at 2.718, 6.720, 10.718 ns.

Cause: the DCDL code table (Loop.code_delay, a least-squares fit of samp's delay on the code's
bits, the ring deck's offset and, before, the coarse step's offset). With every run at one step
the operating point runs on one chain, three ring-deck runs timing codes 0, 31, 1, 24, 3 and 5,
in which bits 3 and 4 appear only together; the whole deck timed only 16 and 20 at ff. Those
eight codes leave bit 3, bit 4 and the whole deck's offset short of one equation; numpy's
least-squares answer split them its own way and put codes 13 to 15 48 ps early. At tt (whole
deck 15 and 19) and ss (a fourth ring-deck run, 9 and 17) the same fit was fixed by the other
codes, and the breaks fell 3 to 4 ps before samp (runs t3_tt, t3_ss). Before, the ring deck ran a
second chain at 100 points a cycle with 16, 8, 4, 2, 12 and 20, which fixed them.

Fix (scripts/sucil.py): the operating point's runs step 16 and 8, 4 and 2, 1 and 31 first (each
bit alone, then all), and the first chain runs at least three runs (OP_MIN_RUNS); code_delay
refuses a set of timed codes whose fit leaves any weight free (the matrix's rank), with a test of
t3_ff's codes (which must fail) and of the new order.

# loop: at ff the ring deck's transfer run stopped 7.6 ps in, on both solvers

Seen (run t4_ff, the same bench after the fix above): xfer (the ring deck from the operating
point's last run, eleven isolated pulses) stopped with "Timestep too small" at 7.6 ps on KLU and
on the sparse solver, node xr1.n_m0_d (the bench's first reference driver, a kit inverter from
the extracted netlist). The same deck of run t2_ff (other codes in the operating point's runs)
had stopped on KLU and run through on the sparse solver.

Tried on scratch copies of t5_ff's deck (`ngspice -b`, one change each, 40 s each): the
reference source started at the level its parent ended at (high: the parent, rop_2, ended 0.4
ns after a rise) still stopped at 7.6 ps, and so did the reference drivers' nodes left out of
the .ic, gmin = 1e-15, and the direct Newton attempt before gmin stepping. The same deck cut to
0.3 ns ran through, so the stop depends on the run's length, through the step ngspice starts
with. A first step of 0.1 ps (.tran's first argument; the step cap of 3.33 ps unchanged), trtol
= 1, xmu = 0.4 and gear integration each ran through.

Cause: not found in full. The run's first step, set from the .tran line, enters the first
reference driver's switching with the operating point's held nodes just released; a smaller
first step does not.

Fix (scripts/sucil.py): a run that stops on "Timestep too small" on the sparse solver too runs
once more with a first step of 0.1 ps (small_start_retry_text; the cap, the integration and the
tolerances unchanged; the bench prints the retry), with its test. The reference source of xfer
now starts at its parent's level as well (kept: it removes a needless edge at the start, though
it did not cure the stop).

# loop: the step run's count needs one edge more

Seen (run t3_tt, the first whole run of the two-run path at tt): the bench stopped with "10
reference edges bound 9 periods, need n_last = 10": the step run (lstep) ran STEP_LEAD + N_AFTER
reference edges, and the count over the N_AFTER cycles after the step needs the edge that closes
the last. Fix: lstep runs one edge more (4 ns), and the bench checks that edge is there.

# loop: beta up and down 43 % apart at tt, the lock still settling

Seen (run t6_tt, the two-run path at tt, commit 206e53e's decks before its last change; and the
main job's whole path on the same pre-stage, run m6_tt): the bench failed its beta check, 0.331
up against 0.214 down (43 % apart; the whole path 0.331 / 0.147, 77 %), where at 200 points a
cycle in the earlier state (run r5_tt) they were 23 % apart.

Cause: the judged pulses restored -0.700, -0.630, -0.573, -0.526 ps: the lock was still settling
by 0.05 to 0.07 ps a cycle (the whole deck starts from the settling run's state, whose stand-in
injection is stronger than the transistors'). beta was read against the last judged pulse, so
the settling carried on into the stepped pulses and added to the step up and took from the step
down.

Fix (scripts/measure.py settling_base, used by inlock_reading): the stepped pulses are read
against the judged pulses' approach carried on (the last step between them, shrinking by the
ratio of the last two, held in [0, 0.9]). With it: tt 0.300 / 0.280 (6.7 %), ff 0.270 / 0.277
(2.3 %), the whole path at tt 0.293 / 0.228 (25 %) (runs r6_tt, r7_ff, rm6_tt, every deck
reused). Tests: an exponential approach in both signs, a step that changes sign, a settling
lock with steps in both orders (tests/test_measure.py). No limit moved: the 30 % check stands.
