# osc_mm: how a seed's run starts settled

Four failures on the way, each seen at tt in runs of the bench or scratch decks made by its own
functions (band 2 or 3, vctrl near 0.33 to 0.35 V, 5 ps step, transistors, schematic).

1. **The start recipe leaves the phase buffers' coupling capacitors charged off.** From the .ic of
   spice/tro.sp (each ring node at its value on the running waveform), the operating point charges
   each buffer's 3 fF coupling capacitor to that instantaneous value, not to the waveform's mean.
   Nominal devices, 10 ns (scratch run mm1/nom): the spacing error by port followed a first
   harmonic over the port index, worst 8.1 ps over 0.6 to 1.8 ns, 3.4 ps at 1.8 to 3.0, 1.2 ps at
   3.6 to 4.8, 0.5 ps at 6.0 to 7.2 ns: a decay of about 1.5 ns, the coupling node's
   Rf / (1 + A) x Cc. Fix: one nominal run (the state run) is taken to 8 ns and every node written
   at its end; the seeds start there.
2. **A start under uic from that state was wrong.** With uic every device-internal node (the
   model's #di, #si, which .ic cannot name) starts at 0 V; run mm_dev3 (`OSCMM_SEEDS=2 signoff
   sim signoff/sucil.toml osc_mm --corner tt --out build/mm_dev3`) then stopped with 'timestep too
   small' at vctrl in two runs and gave seed 7001 at 3.127 GHz with 80 ps errors. Fix: the seeds
   start from an operating point with every node held by .ic at the state (no uic), which solves
   the internal nodes; with a direct Newton step first it converges at once.
3. **Held at the nominal values, the replica bias and the buffers' coupling nodes settled
   inside the run.** Scratch runs st/s7002r and st/s7002M (seed 7002, 10 ns): with the replica
   bias held at the nominal state the frequency drifted 3.069 to 3.047 GHz over 2.4 ns (its
   loop's dominant pole on Cy); with the coupling nodes moved by each buffer's DC self-bias shift
   (an operating point of the buffers alone), their means still drifted by up to 5.5 mV over 4 ns
   (xpb9.g 351.5 to 357.0 mV) with about 1.3 ns: under a large signal the self-bias point is not
   the DC one, and the seed's spacing errors moved by up to 2 ps over that time. Planned fix, not
   built: a driven helper run of the replica bias and the 24 buffers alone (each buffer driven
   as benches/phbuf.sp drives one, the coupling node's mean over its last nanosecond). As built
   (scripts/oscmm.py, bias_deck): the helper is an operating point of the replica bias and the
   24 buffers alone with the seed's devices (inputs held at the ring's mean), and the seed starts
   from the nominal state moved by the helper's seed-minus-nominal difference of the coupling
   nodes and the replica bias's nodes; what the large signal moves beyond that settles inside
   the run's first T_SETTLE (3.5 ns, 4.5 ns since the ss runs: doc/notes/oscmm-ss-settle.md),
   and settle_ps checks it (doc/osc-mm.md).
4. **Without rshunt the runs stopped with 'timestep too small' at vctrl** (mm_dev3's two runs;
   st/s7002L at 4.2 ns). The state run carries `.option rshunt=1e10` (osc.START_OPTIONS); the seed
   decks now keep it, so they are the state's circuit. One 10 ns scratch run (st/s7002M) with it
   still stopped at 8.84 ns; a run that stops so is run again once at half the step (run_retry).

The settling check of every run (settle_ps: the spacing carried by the buffers' coupling nodes,
the two halves of the window against each other, per port; doc/notes/oscmm-settle-grid.md) says
whether a seed was settled; the figures of doc/osc-mm.md name their runs.
