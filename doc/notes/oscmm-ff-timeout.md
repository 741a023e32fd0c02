# osc_mm: the ff run passed the bench's 40 minutes

Seen (ff, run mm_ff3, `OSCMM_JOBS=1 signoff sim signoff/sucil.toml osc_mm --corner ff --out
build/mm_ff3`, commit 8044a1b, schematic): signoff stopped the bench after its 40 minutes
("the command of bench osc_mm had not finished after 40 minutes"), in seed 7007's rerun; no
figure counts. Band 9, vctrl 0.36555 V were found in two runs; the state run, the nominal run and
every seed run up to then stopped with 'timestep too small' at 5 ps (the state at 0.21 ns, s7007
at 0.20 ns) and were rerun whole at 2.5 ps; the bias decks of seeds 7004 and 7008 took the
mid-supply guess (doc/notes/oscmm-ff-bias.md).

Cause: at ff nearly every run stops at the 5 ps step (doc/notes/oscmm-timestep.md), so each
costs its stopped attempt and a whole run at 2.5 ps, about twice and a half a clean run; with
one ngspice run at a time (OSCMM_JOBS=1, chosen so that the fault check could run beside it
within two processes) the 8 seeds did not fit in 40 minutes of wall.

Fix, not made in this session: at ff run the seeds at 2.5 ps from the start, or split each
seed's run at the end of its settling so that a stop reruns only its segment
(doc/notes/oscmm-cpu.md); and run it with two ngspice runs at once, as CI does. Not rerun.

Measured from the run's files by the bench's own functions (seed_figures, ring_errors; a
scratch script, so no verdict): nominal 0.32 ps (ring nodes 0.08 ps), seeds 7001 to 7006 10.29,
5.86, 11.18, 8.63, 8.86, 12.05 ps (worst 12.05 ps), settling 0.012 to 0.040 ps (all these runs
at 2.5 ps); seeds 7007 and 7008 not measured.

Rerun (ff, run hmm_ff, `signoff sim benches/long.toml osc_mm --corner ff --out build/hmm_ff`,
commit 1e6fee9 with each seed in two segments, two ngspice runs at once, schematic): finished in
841 s of wall (cpu_s 1420), spacing_err_ps 12.05, nominal 0.322 ps (doc/osc-mm.md). Every run
and both segments of every seed still stopped at 5 ps in their first 0.55 ns and were rerun at
2.5 ps, so the split saved little here (the stopped attempts, 220 s in all, are short anyway);
the second ngspice process is what brought the wall inside the 40 minutes.
