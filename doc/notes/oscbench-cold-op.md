# osc bench: no operating point at -40 C

Seen (osc bench, schematic, transistors):
- `signoff sim signoff/sucil.toml osc --corner tt --at temp=-40,125` (run for the second review's
  case 4, first loads): at -40 C the start `start_map_s0i10` stopped with "Transient op failed,
  timestep too small" after gmin and source stepping failed; at 125 C every run went through.
- Scratch decks of the bench's tuning runs (first loads, tt, -40 C, vctrl 0.28 to 0.40 V): every
  one failed the same way, each log pointing at a phase buffer's input node ("singular matrix:
  check node xpb15.g").
- `signoff sim signoff/sucil.toml osc --corner tt` with the loads of doc/osc-design.md (run
  osc_tt_A, which also ran the bench at tt, -40 C for the row range_high_cold): scan1 and scan5 at
  -40 C stopped the same way, so the bench gave no figure there.

Cause: the failing runs' logs end with every node voltage at NaN: the operating point's first
step, a direct Newton iteration from 0 V on every node with the 24 phase ports held by .ic, drives
the cold device models to NaN, and gmin and source stepping then start from that state and fail.
The same decks find the operating point without the .ic (a plain `op`), and with the first loads
some passed or failed with one more fin in one of the phase buffer's inverters: a marginal
start, not a circuit with no operating point.

First fix, not enough: the bench's decks set `.option noopiter`, which skips the direct
iteration and starts with gmin stepping. Both failing decks of osc_tt_A then found their operating
point, and the osc bench ran at tt, ss and ff at both temperature ends (runs osc_tt_D, osc_ss_D,
osc_ff_D). A scratch deck of the same circuit with the phase buffers on their own supply (ff,
-40 C, 0.735 V: the power run of doc/osc-design.md) still stopped the same way, with "singular
matrix: check nodes xpb19.g and vddb#branch"; without noopiter it passed, and with it plus a
.nodeset of the buffers' inner nodes it passed, while the same .nodeset made two other decks fail:
the start was marginal, not fixed.

Cause, second look: the phase buffer's input node g has only its 1 Mohm feedback resistor at DC
(1 uS) in a matrix whose other entries are mS (the ring's and the buffers' devices). During gmin
stepping the sparse solver refuses such a small entry as a pivot (ngspice's pivrel, 1e-3 by
default) and reports the matrix singular at g; the step fails and the NaN follows.

Fix: `.option noopiter pivrel=1e-6` in every deck the bench writes (bench_core). Scratch reruns
(10 ps each) of 75 decks of the bench (tt -40 C, ss -40 C, ff) and the three failing decks above:
78 of 78 found their operating point (19 with a singular-matrix warning that gmin stepping then
got past, which the bench's log check accepts only when "stepping completed" follows); with
pivrel=1e-6 alone 76 of 78, with noopiter alone the power deck failed. Tried and dropped:
`.option rshunt=1e12` (passed, warnings left), `klu` (same), more gmin or source steps and
itl1=500 (failed), one more NMOS fin in the buffer's I2 or PMOS fin in I3 (passed some decks,
failed others: a circuit change for a solver's start is not a fix).
Other decks that hold the rings with .ic and carry phase buffers (benches/inj.sp, the loop
bench, the kick runs) have the same start; their owners were told.

Third look (after the merge that gave injsw its kick inverter and PMOS clamp, 24 cells in the rings):
- Seen: `signoff sim signoff/sucil.toml osc --corner ss` (run osc_ss_E0, the bench's decks with
  `.option method=trap noopiter pivrel=1e-6`): at -40 C the tuning run tune3a (bands 0 to 7 at
  vctrl 0.3825 V) stopped with "Transient op failed, timestep too small" after gmin and source
  stepping failed, every node at NaN; so bands 0 to 7 had 4 of 5 vctrl points, f_high_ghz was not
  printed and the row range_high_cold gave no value. The 125 C half passed.
- Scratch reruns of that run's decks (operating point and 20 ps each): with nothing added, tune3a
  failed and 5 of 6 other decks printed "singular matrix" before gmin stepping got past it; with
  rshunt=1e10 (the start decks' option) tune3a passed but scan1, tune0a and tune1b failed, each at
  "singular matrix: check nodes xtro.xr0.xi3.kb and vdd#branch" (the new inverter's output); with
  rshunt=1e12, and separately with klu, all 6 passed with no singular warning.
- Cause: the same marginal start as above (gmin stepping from a NaN-prone cold first point), now
  with 24 more nodes (kb) whose only DC path at the first gmin step is a one-fin device.
- First fix of this look, not enough: `.option method=trap noopiter pivrel=1e-6 rshunt=1e12` in
  every deck the bench writes (bench_core; 1 pA/V from each node, 1e-6 of the phase buffers'
  feedback conductance). Scratch reruns of all 26 decks of osc_ss_E0's -40 C point passed
  (build/scr/opfail, m40c), and the bench at ss passed at both ends (run osc_ss_F) and at tt
  (osc_tt_F); at ff, -40 C (run osc_ff_F) the tuning run tune3b then stopped the same way, at
  "singular matrix: check nodes xpb19.g and vdd#branch". Each option moves which deck of some
  thirty fails: the start is marginal, and a deck that fails fails every time (the runs are
  deterministic).
- Fix: keep rshunt=1e12, and run a deck that stops at its operating point (gmin and source
  stepping failed, or "Transient op failed") once more with the KLU solver added to the same
  option line (run_deck, op_failed, with_op_fallback in scripts/osc.py; its first log kept as
  NAME.op1.log and a note printed). Scratch runs: KLU with rshunt=1e12 found ff -40 C tune3b's operating
  point with no singular warning (KLU alone passed it with one), and KLU alone passed the six ss
  -40 C decks tried above, tune3a among them. Only the operating point is retried: any other error, or a second failure, fails the
  bench as before (tests/test_osc_cost.py). Runs that pass first time are the same decks as
  before, so osc_tt_F and osc_ss_F stand; ff was rerun with it (osc_ff_G).

At the merge of the crossing work with the kick retimer's work, both had mended the same failure
in scripts/osc.py in two ways: this note's rshunt = 1e12 with one KLU rerun, and the kick work's
operating-point retries (doc/notes/oscbench-start-op.md: the deck run again with the point sought
other ways, and decks written without pivrel). The merged bench keeps the latter, whose runs
(osc_tt_H, osc_ss_H at 125 and -40 C, osc_ff_H) met phase_order at every corner; the osc runs of
doc/crossings.md were made with the former and were not rerun with the merged bench.
