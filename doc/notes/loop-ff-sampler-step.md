# loop: at ff the closed runs stopped in the sampler's decision (step breaks)

Seen (run lff10, `SUCIL_CORNERS=ff signoff sim signoff/sucil.toml loop --corner ff --out
build/lff10`, commit dd034fc, schematic): the settled run (100 points a cycle, KLU) stopped with
"Timestep too small" at 7.13 ns, the pump run at 11.13 ns; the sparse retry of each stopped at
the same instants (settled 7.1334 ns, node b0; pump 11.13 ns, xr1.n_m0_d). KLU also warned of a
singular matrix at kicksync's internal node.

Scratch copies of that run's settled deck, 8 ns, `ngspice -b`, one thing changed each:

| copy | change | result |
|---|---|---|
| V0 | none | stopped at 7.1334 ns |
| V1 | a time point 3 ps before each samp edge | ran to 8 ns |
| V2 | gear integration | ran to 8 ns, but the feedback edge moved 9 ps: rejected |
| V3 | 200 points a cycle | ran to 8 ns |

Cause: each stop lies a few ps after a samp edge, in the sampler's regenerative decision (the
latch's nodes swing in a few ps). At 100 points a cycle the step entering the decision is
3.3 ps; a step that large, taken from the edge itself into the latch's flip, fails the local
truncation check repeatedly until the step underflows. At 200 points a cycle (1.7 ps) and with a
time point just before the edge it enters small.

Fix (scripts/sucil.py, step_breaks): each closed run (settled, pump, in-lock, pump_half) carries a
1 mV, 1 ps bump on a node of its own (1 kohm to ground, nothing else connected) 3 ps before each
samp edge, which makes ngspice place a breakpoint there and restart its step small. A simulation
aid only: no node of the IP or of the bench's drives sees it. The step of the runs stays 100
points a cycle (200 doubles their cost).

Run after the fix (lff11, `SUCIL_JOBS=3 SUCIL_CORNERS=ff signoff sim signoff/sucil.toml loop
--corner ff --out build/lff11`, commit 67ee454 with the fix, schematic): the settled and pump
runs ran their 80 ns on KLU without a retry (2786 and 2797 s of CPU, beside in-lock 1962 and
pump_half 679; 10603 s in all, 4059 s of wall). The bench then failed on what the runs showed of
the loop at ff (doc/loopbench.md section 10), not on the simulator.
