# osc bench: the start decks with the retimer found no operating point at tt, -40 C

Seen: `signoff sim signoff/sucil.toml osc --corner tt --out build/osc_tt_E` (the bench with
kicksync in its start decks, each start deck with `.option noopiter pivrel=1e-6` and
rshunt = 1e10): at 25 C every figure came, phase_order 0 ports; at -40 C (the same command's run
for range_high_cold) all nine start decks that begin from an operating point (the right-map
control, the seven wrong maps, all in phase) stopped with "Dynamic gmin stepping failed ... source
stepping failed ... Transient op failed, timestep too small", most logs pointing at a phase
buffer's node ("check node xpb7.a"). The supply-ramp start (uic, no operating point) and every
tuning, scan and fixed-capacitance deck at -40 C ran.

Bisected on scratch copies of the bench's own start decks (`osc.deck_start`, 20 ps runs, the
operating point alone):

| deck change (tt, -40 C, vctrl 0.34 V, band 2) | start decks that found the operating point |
|---|---|
| none (as the bench wrote them) | 0 of 9 |
| no rshunt | 0 of 9 |
| no .ic on kicksync's latches | 0 of 9 |
| kicksync replaced by 1 kohm on each kick net | 9 of 9 |
| no noopiter (a first direct Newton step) | 9 of 9 |
| no noopiter and no rshunt | 0 of 9 |

Without noopiter every start deck also found its operating point at tt 25 C, ss 125 C, ss -40 C
and ff (-40 C) at the window's middle (9 of 9 each), and at tt -40 C and ss -40 C 20 mV either
side of it; but at ff 20 mV below it four of nine (map_s1i01, map_s1i10, map_s1i11, inphase)
failed, which the decks as written (with noopiter) passed, 9 of 9.

Cause: the operating point of these decks is a marginal start, as in
doc/notes/oscbench-cold-op.md: 24 self-biased phase buffers (their input nodes reached only
through 1 Mohm) and, with the retimer, 24 more gate loads and two latches on the buffers'
outputs. Which start (direct Newton first, or gmin stepping first) reaches the solution changes
with the corner, the temperature and the held values, not with the circuit's function: every
failing deck has an operating point that the other start finds.

Fix: a start deck whose log shows that no operating point was found ("Transient op failed" or
"operating point could not be simulated") is run once more with the direct first Newton step
(scripts/osc.py op_alternative; the first attempt's deck and log kept as NAME_op1.sp and
NAME_op1.log, both attempts' CPU counted in cpu_s). Only the operating point's start changes:
the circuit, rshunt, pivrel, the step and every check stay; a second failure, or any other error,
fails the bench as before. Tuning, scan and fixed decks keep their single start. Results of the
bench with this: doc/kick-design.md, "The osc bench with the retimer".
