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

Fix: the bench's decks set `.option noopiter`, which skips the direct iteration and starts with
gmin stepping. Both failing decks of osc_tt_A (-40 C) and six decks that had passed (tt 25 C scan,
tuning, fixed and start runs; -40 C scan runs) then found their operating point with no warning
(scratch reruns of the bench's decks, 10 ps each). Tried first and dropped: `.option rshunt=1e12`
(passed, with singular-matrix warnings left), `klu` (same), more gmin or source steps and itl1=500
(failed), one more NMOS fin in the phase buffer's I2 or PMOS fin in I3 (passed some decks and
failed others: a circuit change for a solver's start is not a fix).
Other decks that hold the rings with .ic (benches/inj.sp, the loop bench) have the same start;
their owners were told.
