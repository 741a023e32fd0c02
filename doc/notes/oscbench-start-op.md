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

Then, with the second start in place (`signoff sim signoff/sucil.toml osc --corner ss --at
temp=-40 --out build/osc_ssc_F` and `--corner ff --out build/osc_ff_F`, commit aea689d): at
ss, -40 C one tuning deck (tune3a) found its operating point with neither start and went on
only with rshunt added (it carried none; rshunt in turn stopped three other decks at the same
corner: scan1, tune0a, tune1b); at ff every operating point was found, but six transients
(tune3b, four map starts, the ramp start) stopped part-way with "Timestep too small ... trouble
with node vctrl". The same decks without pivrel = 1e-6 ran past the points where they had
stopped (tune3b to 3 ns, map_s0i01 to 7 ns, the ramp to 13 ns; scratch copies of the run's
decks). The bench's decks had carried pivrel = 1e-6 since doc/notes/oscbench-cold-op.md's fix;
the runs behind that fix were 10 ps long, and the osc bench's ff runs before it (osc_ff_D) had
none. Without pivrel (noopiter kept), the operating point was found for 15 of 15 tuning, scan
and fixed decks of the ss, -40 C and ff runs and 13 of 15 of tt, -40 C, and for 9 of 9 start
decks at tt, ss and ff at both temperatures (and at ff 20 mV below the window's middle).

Cause: the operating point of these decks is a marginal start, as in
doc/notes/oscbench-cold-op.md: 24 self-biased phase buffers (their input nodes reached only
through 1 Mohm) and, with the retimer, 24 more gate loads and two latches on the buffers'
outputs. Which start finds the solution (gmin stepping first or a direct Newton step, pivots
down to 1e-6 of the column's largest or the default 1e-3, a 1e10 ohm shunt on every node or
none) changes with the corner, the temperature and the held values, not with the circuit's
function: every failing deck has an operating point that another start finds. A small pivrel
also makes the transient's own Newton steps less stable: at ff it stopped them.

Fix: every transient deck of the bench is written with noopiter alone (start decks also with
rshunt 1e10, as before); a deck whose log shows that no operating point was found ("Transient
op failed" or "operating point could not be simulated") is run again with the next of the other
seven combinations of a direct first Newton step, pivrel = 1e-6 and rshunt toggled
(scripts/osc.py op_alternatives), until one finds it; every failed attempt's deck and log are
kept (NAME_opK.sp, NAME_opK.log) and its CPU counted in cpu_s (about 11 s each). Only the
operating point's start changes: the circuit's devices, the step and every check stay the same;
a transient that stops, or any other error, fails the bench as before, and so does the last
attempt's failure. Results of the bench with this: doc/kick-design.md, "The osc bench with the
retimer".
