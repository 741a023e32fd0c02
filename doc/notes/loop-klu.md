# loop: every continued run spent about 100 s of CPU in its operating point

Seen (tt, scratch copies of run lt1's pump deck, `signoff sim signoff/sucil.toml loop --corner
tt`, one thread each, four side by side, the machine otherwise idle but for them): the deck
that starts from trim_b's end state (.ic on all 1324 nodes, operating point, no uic) spent 99 s
of its 101 s in the operating point for 0.1 ns of transient. ngspice's log: "Using SPARSE 1.3
as Direct Linear Solver", "Starting dynamic gmin stepping", 251 iterations for the operating
point. Every continued run of the loop bench (operating-point runs, trim runs, the closed runs)
did the same; the bench ran about eight whole-deck operating points a corner.

| deck (0.1 ns, or 8 ns, of pump.sp) | CPU s | of it, transient s | iterations |
|---|---|---|---|
| as written (sparse), 0.1 ns | 101.0 | 2.7 | 367 |
| .option klu, 0.1 ns | 67.4 | 2.2 | 367 |
| .option klu itl1=15, 0.1 ns | 37.1 | 1.8 | 367 |
| .option klu noopiter, 0.1 ns | 29.5 | 2.1 | 266 |
| .nodeset of the same values beside .ic (sparse), 0.1 ns | 172.3 | 1.6 | 368 |
| as written (sparse), 8 ns at 100 points a cycle | 311.5 | 210.8 | 10732 |
| .option klu, 8 ns at 100 points a cycle | 186.4 | 143.0 | 10732 |

The operating point's node voltages (the "Initial Transient Solution" table, 1383 entries) are
the same in all four 0.1 ns decks to 7e-13 V. The direct Newton attempt before gmin stepping
never converges on these decks (the devices' inner nodes start at zero; the .nodeset did not
help), so noopiter loses nothing.

Cause: the default sparse solver, and an operating point that first spends 100 iterations on a
direct attempt that fails.

Fix: every transient deck of the loop bench carries `.option klu noopiter`, the balance deck
(uic, no operating point) `klu`. The model and osc benches tried KLU too (runs mk_tt2 and ok_tt
at tt: the same figures, and no CPU saved beside the loop runs: model 657 s against 649 s in the
CI run of commit 3e302cd, osc 1041 / 1096 s at tt / tt -40 C against 1058 s); they were not run
at ss and ff with it, and went back to the sparse solver before the CI run. Still open: at 50 points a cycle
both solvers stop with "Timestep too small" (8 ns runs: sparse at 2.03 ns, klu at 2.72 ns on
the reference driver's inner node), so doc/notes/loop-50-points.md stands.

Then seen (run ltt2, `signoff sim signoff/sucil.toml loop --corner tt`, with klu noopiter in
every deck): the start-state deck (an operating point from nothing, the stand-ins' XSPICE
bridges in place) ended with NaN on the supplies and "Timestep too small" at both of its
shunts, and the bench stopped. That deck keeps the sparse solver and its direct first attempt;
only the transient decks (which start from an earlier run's state) carry klu noopiter.

And in the model bench (run mk_tt, `signoff sim signoff/sucil.toml model --corner tt`, klu on
every deck): the pump's DC deck, which carries no shunt (it reads the pump's leakage), reported
"singular matrix" on the pump's inner nodes, which the bench counts as a failure; that deck
keeps the sparse solver.

Then seen (run lff7, `signoff sim signoff/sucil.toml loop --corner ff`, klu noopiter on the
transient decks, 100 points a cycle): the settled run stopped at 7.13 ns with "Timestep too
small" on the reference driver's inner node (xr1.n_m0_d, a kit inverter's extracted net), the
failure that 50 and 67 points a cycle show (doc/notes/loop-50-points.md); the same deck's
predecessors at ff on the sparse solver (run d8_ff) ran to their end. A run whose KLU deck stops
so now runs once more with the sparse solver (sparse_retry_text in scripts/sucil.py), both
runs' CPU counted. That retry has not yet run at ff (the session's time went to the CI run).

Seen after the CI run of commit 15df341 (reading its band scans at tt against run lt1's, the
same netlists and scan decks but for the solver): at the band-search level the scans read band 0
at 3.9712 GHz on KLU against 3.8091 GHz on the sparse solver (+4.3 %), band 3 at 3.1678 against
3.1153 (+1.7 %), band 15 at 1.6796 against 1.6790 (+0.04 %); the band the logic's rule chose
moved from 3 to 4 (counts 101 and 94 about the target 96 in both). The scans run at 100 points
a 3 GHz cycle, fewer at the fast bands (75 at 4 GHz), and no step-halving check judges them; the
operating point is solved afterwards at 200 points (halving check 5.7e-5) and the whole deck
checked (trim_a, -4.2e-5), so the loop's figures do not rest on the scans' accuracy, but the band
choice does. Not mended: pending scan_step.

Then (scratch copies of the CI run's scan deck at tt, `ngspice -b`, the option line alone
changed): the band scan read on each option line, at each step and tolerance (GHz, bands 0, 3,
6, 9, 12, 15):

| options, points a cycle, reltol | band frequencies |
|---|---|
| klu noopiter, 100, default | 3.9712 3.1678 2.6093 2.2077 1.9073 1.6796 |
| klu noopiter, 200, default | 3.9739 3.1691 2.6100 2.2081 1.9077 1.6797 |
| klu noopiter, 100, 1e-4 | 3.9712 3.1678 2.6093 2.2077 1.9073 1.6796 |
| sparse, 100, default | 3.8091 3.1153 2.5928 2.2024 1.9050 1.6790 |
| sparse, 200, default | 3.8113 3.1165 2.5934 2.2028 1.9054 1.6792 |
| sparse, 100, 1e-4 | 3.8092 3.1153 2.5928 2.2024 1.9050 1.6790 |
| sparse noopiter, 100, default | 3.9712 3.1678 2.6093 2.2077 1.9073 1.6796 |
| klu (no noopiter), 100, default | 3.8091 3.1153 2.5928 2.2024 1.9050 1.6790 |

Neither the step nor the tolerance moves a figure by more than 0.07 %, and the solver moves
none: noopiter does, by 4.3 % at band 0, 1.7 % at band 3 and 0.04 % at band 15, the bands read
in that order from the start. The scan deck starts with uic from the start state; with noopiter
the first point of the transient is solved another way, and the rings come out of the start on
another path. That the difference fades band by band says the scan reads the first bands before
the rings have settled from their start (SCAN_FIRST 2.5 ns), so the band the logic's rule
chooses (3 or 4 at tt, counts 101 and 94 about the target 96) rests on the start (pending
scan_start). Found only after the bench had gone back to the sparse solver on the belief that
KLU was the cause (commit ca1568a); the bench keeps the sparse solver (the default of every
other bench) and noopiter, so the KLU speed-up is given up, and the runs of this session on KLU
with noopiter read the same scans as the bench does now.
