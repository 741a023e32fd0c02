# loop: the whole deck and the ring deck stop at 50 points a cycle

Seen (tt, scratch decks written by scripts/sucil.py's own deck code, one thread, trap, maximum
step T/50 = 6.67 ps): every run stopped with ngspice's "Timestep too small" within the first
nanosecond, and the bench would have read a short waveform:

| deck | start | stopped at | node ngspice names |
|---|---|---|---|
| whole deck, free run | stand-in operating point, uic | 1.18 ns (after the first reference edge) | xr1.n_m0_d (the bench's reference driver, kit INVx1 from the extracted netlist) |
| whole deck, kit inverters from the kit's schematic netlist (.cdl) | the same | 24 ps | ra (the same driver's output) |
| ring deck, free run (rop50_0 of the loop bench) | the end state of a 200-point run, held by .ic through an operating point | 35 ps | b0 (band bit, 1 kohm from its source) |
| the same, `.option itl4=50` | the same | 35 ps | b0 |
| the same, print step 1.67 ps (maximum step still 6.67 ps) | the same | 49 ps | xr2.n_m0_d |
| the same, `.option method=gear` | the same | 49 ps | xr2.n_m0_d |
| the same, `.option xmu=0.4`, `xmu=0.2` | the same | 62 ps, 42 ps | b0 |

The same decks at 100 points a cycle (3.33 ps) and at 200 run to their end. A continued run at
50 points a cycle from a 0.5 ns state did run to 1 ns once (a short scratch deck of the whole
deck); the longer ones above did not.

Cause: not found. The nodes ngspice names are bench nets and kit-cell nets far from any activity
at those instants (a static band bit, an idle reference driver), which points at the step-size
control of the whole system rather than at one device; the step is cut by eight each time until
it reaches its floor.

Fix: the loop bench's coarse step is 100 points a cycle (POINTS_COARSE) wherever no spur or
timing is read, with its own operating point solved on the ring deck at that step and a check at
200 points a cycle; the cost of that choice is in doc/loopbench.md. Open: 50 points a cycle would
halve the injection-off step run's cost.

Later (scratch copies of run lt1's pump deck, 8 ns, with the bench's klu noopiter,
doc/notes/loop-klu.md): 50 points a cycle still stopped ("Timestep too small" at 2.72 ns on the
reference driver's inner node); 67 points a cycle (4.98 ps) ran the 8 ns in 99 s of transient
against 143 s at 100 points, and 80 points in 107 s. The step runs (settled, pump) and their
operating point now run at 67 points a cycle (POINTS_COARSE); the pump run's step-halving check
(its first three edges again at 200 points a cycle) judges that step in every run.

Then seen (run lff5, `signoff sim signoff/sucil.toml loop --corner ff`, POINTS_COARSE = 67): the
ring deck's first operating-point run at 67 points a cycle stopped at 1.12 ns with "Timestep too
small", ngspice naming node b0 (a static band bit, 1 kohm from its source), as the 50-point
runs did at tt. The coarse step is back at 100 points a cycle. A guess not tried: the static
code lines and the kit cells' extracted inner nodes are stiff against a 5 ps step (a time
constant of picoseconds), where the trapezoidal rule rings without damping.
