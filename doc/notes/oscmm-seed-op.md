# osc_mm: a seed's operating point failed where the nominal deck's converged

Seen (tt, scratch decks made by scripts/oscmm.py's own deck functions from the header and
netlist of run mm_dev1, `OSCMM_SEEDS=1 signoff sim signoff/sucil.toml osc_mm --corner tt --out
build/mm_dev1`, band 3, vctrl 0.328 V, 5 ps): the whole flat deck (1613 devices) with seed
7001's delvtrand on every device, started from the operating point with the start recipe of
spice/tro.sp (.ic on the 24 ring nodes), went through dynamic gmin stepping, true gmin stepping,
source stepping and the transient operating point, and stopped with every node at NaN after
about 200 s of CPU; the same deck at half the step did the same. The nominal deck (no delvtrand)
converged by dynamic gmin stepping. Three other ways to seek the point (rshunt 1e9, a direct
Newton step first, the fcnt start state left out) were still in gmin stepping after 80 s of CPU
each and were stopped.

Cause: the operating point of the whole deck is a hard problem (24 self-biased 1 Mohm loops in
the phase buffers, the storage nodes of pmux, phsnap, fcnt, kicksync and the sampler, the
replica bias's start-up); which gmin path reaches it depends on the devices, and a failing
attempt costs minutes at this size (doc/notes/loop-klu.md saw about 100 s a point on the loop
deck too).

Fix: only the nominal deck seeks an operating point from the start recipe (the state run); each
seed starts from an operating point in which every node is held at the settled nominal state
(.ic on all of them, a direct Newton step first), moved by the seed's own DC shift of the nodes
that keep one (doc/notes/oscmm-state-start.md). That point converges at once.
