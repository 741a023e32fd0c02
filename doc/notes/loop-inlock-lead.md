# loop: at ss the in-lock run's injection error still moved 0.302 ps

Seen (run lss3, `signoff sim signoff/sucil.toml loop --corner ss`, schematic, the in-lock run
judging 4 reference cycles after 1): the bench stopped with "in-lock run: the injection error
still moves 0.302 ps (limit 0.3 ps)". The run starts at the equilibrium that the injection's
phase-transfer fit predicts at the chosen code; at ss that fit puts the pulse 12 ps before its
no-shift point (inj_pred_ps -12.1), where a pulse still moves the ring, and the run heads for
its own equilibrium from there: the mean of the last two pulses' offsets lay 0.302 ps from the
first two's. With ten cycles judged (before this session) the halves lay five cycles apart and
the first cycles weighed less.

Cause: four judged cycles begin one cycle after a start that is only as close to the
equilibrium as the transfer fit allows.

Then seen (run ltt7, `signoff sim signoff/sucil.toml loop --corner tt`, on the KLU solver that the
bench has left since (doc/notes/loop-klu.md), two cycles before the four judged): 0.433 ps at tt, the four pulses' offsets against the ring's crossing -6.46, -6.16,
-5.95, -5.81 ps: a geometric approach (each step about 0.68 of the one before) to about -5.5 ps,
the start about 1 ps from it.

Fix: the in-lock run runs four cycles before the four it judges (INLOCK_LEAD = 4; by that
approach the movement falls to about 0.1 ps at tt); the limit of 0.3 ps on the movement stays,
and so does the rule that the bench fails while it is exceeded. The in-lock run's 32 ns stay
shorter than the settled and pump runs beside it (80 ns at half the points a cycle), so the
bench's wall does not move; its CPU grows by about 300 s a corner.
Not fixed: the injection's timing at ss itself (inj_timing, noshift_mark in signoff/pending).
