# osc_mm: seed runs stopped with 'timestep too small' at vctrl

Seen (tt, run mm_tt, 8 seeds, 5 ps step, schematic): seeds 7001, 7002 and 7006 stopped at
4.26, 4.21 and 5.92 ns with 'Timestep too small ... trouble with node "vctrl"'; run_retry
ran them again at 2.5 ps and they finished. The three stopped attempts cost 232 s of CPU and the
three reruns 414 s, 46 % of the bench's 1394 s.

Tried on seed 7002's deck (scratch runs build/scr_itl, each the bench's own deck with one
option changed): `.option itl4=40` stopped at the same 4.2114 ns, as did `pivrel=1e-6` and
`gmin=1e-11`; `method=gear` stopped at 3.27 ns (seed 7001) and a 4.5 ps step at 1.90 ns.
At the stop the waveforms hold nothing unusual: vctrl steady at 0.34726 V, vbn moving by
under 0.1 mV, the buffers and phsnap switching as in any cycle (every node written over
4.0 to 4.21 ns, scratch run s7002a).

Cause: not found. The stop does not move with the Newton limits, the pivots or gmin, so it is no
single slow Newton solve; it moves with the step and the method. It comes with the seed's
devices (the nominal run from the same state ran through at 5 ps).

Fix for now: run_retry reruns a run that stops so once at half the step (2.5 ps), which ran all
three through. Its cost stands in the bench's CPU (doc/osc-mm.md). Open: the cause.
