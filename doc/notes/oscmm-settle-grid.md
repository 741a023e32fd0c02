# osc_mm: the settling check read the step grid, not the circuit

Seen (tt, run mm_tt, `signoff sim signoff/sucil.toml osc_mm --corner tt --out build/mm_tt`,
8 seeds, schematic, commit e1a222c plus the two-process limit): the bench failed on its own
settling check for seed 7007 alone, its two half windows (1.5 ns each) 0.66 ps apart against the
0.3 ps tolerance; the other seeds read 0.13 to 0.29 ps and the nominal run 0.19 ps.

Cause: the buffered edges are about 12 ps long and the seed runs step at 5 ps, so each edge holds
two or three samples. The delay from one port's edge to the next port's, edge by edge, scattered by
0.24 ps (median over the ports, nominal run) in a pattern that follows the grid's phase against
the edge (it repeats every 3 periods at 3.0 GHz, 66.7 steps a period). At 2.5 ps (the two seeds
that run_retry reran there) it scattered by 0.04 to 0.06 ps; the same 2.5 ps data taken at every
other point gave 0.17 to 0.19 ps again, so most of it is the crossing's interpolation between
samples, the rest the integration. A cubic through four samples, a logistic through two or four
and a fitted edge template (scratch scripts on the runs' files) did no better than the linear
crossing. Seed 7007 ran at 2.9445 GHz, 67.9 steps a period: its grid phase moved by 0.08 step
a period, so each half window saw a different part of the pattern (the pairs of opposite errors
on neighbouring ports in its half difference are one edge read early or late). The whole
window's figure holds: the 2.5 ps and the decimated 5 ps data of seed 7001 gave the same errors
by port within 0.05 ps.

Fix: the settling check reads the phase buffers' coupling nodes (xpbK.g), each crossed at one
level (its mean over the window) in each half. They carry every slow state of the path, the ring's
relative phases and each buffer's self-bias point; the stages after them hold none over
nanoseconds. They are smooth (67 samples a period), so the grid does not show in them. The
tolerance stays 0.3 ps. The tests give a coupling node a phase drift and a creeping mean, and
a settled run reads under 0.02 ps. The spacing figures still come from the buffered outputs, by
port index.
