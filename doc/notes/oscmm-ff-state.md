# osc_mm: the state run at ff stopped with 'timestep too small'

Seen (ff, run mm_ff, `OSCMM_JOBS=1 signoff sim signoff/sucil.toml osc_mm --corner ff --out
build/mm_ff`, commit 85ac0dc, schematic): after the band search (band and vctrl found in two
runs) the nominal state run (the whole deck from the start recipe, 8 ns at 5 ps) stopped at
0.206 ns with 'Timestep too small ... trouble with node "vctrl"', and the bench ended there.

Cause: the same stop as the seed runs' at tt (doc/notes/oscmm-timestep.md), whose cause is not
found; here in the nominal deck, in its first nanosecond from the start recipe. Like the seeds'
stops it lands 1.4 ps after a point of the 5 ps grid (0.2064 ns here; 4.2114, 4.2614, 5.9214
and, in scratch runs with other options, 3.8814 and 1.2314 ns at tt). The state run went to
osc.run_deck alone, which retries only a failed operating point, not a stopped transient.

Fix: the state run goes through run_retry as the seed runs do (once more at 2.5 ps when it stops
so), keeping the operating-point alternatives for each attempt. Rerun: run mm_ff2
(doc/osc-mm.md).
