# logic: the background trim chased the ring to the end of the DCDL range

Seen: logic bench on the model (typed tt parameters), case coarse_sweep at N = 8: with the trim
moving a step every 64 reference cycles, in 47 of 48 placements the sampler read one sign only
1 us after lock and the code had run to 30 or 31, or was still running.

Cause: with injection on the ring follows the pulse within a few reference cycles; the pump's
integrator takes 0.3 to 1 us to bring the ring back to its PFD balance. A trim step faster than
that moves the pulse, the ring follows it, the sampler still sees the crossing on the same side,
and the trim steps again. In these parameters samp sits at the pulse centre, 7.5 ps (x0) from
the point where a pulse moves nothing, so the loop's true equilibrium puts samp 3 to 5 ps from
the crossing before the pulse, which the trim can reach only as fast as the pump settles.

Fix: the trim moves at most one step in 512 ns (8 agreeing pairs of 16-cycle frames), and the
search's own precision is judged where injection is first enabled (the bench's search_err). Not
fixed by the logic: at N = 8 the equilibrium still lies past code 31 in case cold_n8, whose
search ended at code 27; with samp placed at the no-shift point (R16, pgen's timing) the same
case holds code 20 to 21 with both signs read (scratch parameter file). INFO.trim_end now flags a
trim that asks to move past either end.
