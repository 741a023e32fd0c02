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

Seen again with each seed in two segments (tt, run hmm_tt, `signoff sim benches/long.toml osc_mm
--corner tt --out build/hmm_tt`, commit 32d2cdd, schematic): no settling segment (0 to 4.0 ns)
stopped; the measurement segments, each started from its seed's state written at 4.0 ns, stopped
at 0.2614, 0.2114 and 1.9214 ns (seeds 7001, 7002, 7006), that is at 4.2614, 4.2114 and
5.9214 ns of the seed's time, the instants at which the same seeds stopped in run mm_tt, run
whole; and seeds 7007 and 7008 at 5.6864 and 5.9664 ns, which ran through in runs mm_tt and
mm_tt2 (seeds settling 3.5 ns, runs to 6.5 ns). Each was run again alone at 2.5 ps and went
through. So the three old stops follow the seed's own waveform, not the start of a run: a
restart from a written state 0.2 ns before one meets it again at the same instant. The two new
ones show that the restart is not the whole run to the bit (the device-internal nodes are solved
anew and the integration's history starts again) and that whether a seed meets a stop is
sensitive to that; their figures differ from run mm_tt2's by 0.19 ps at most. Cause still not
found; the split makes each stop cost its own segment (doc/notes/oscmm-cpu.md).
