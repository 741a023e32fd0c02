# osc bench: no operating point at tt, -40 C, for one adverse start

Seen: `signoff sim signoff/sucil.toml osc --corner tt --at temp=-40,125` (run for the second
review's case 4, the band held over temperature): at -40 C the start `start_map_s0i10` stopped
with "Transient op failed, timestep too small" after gmin and source stepping failed, so the bench
exited non-zero and printed no figure; at 125 C every run went through. The same bench at the ff
corner (-40 C, fast models) goes through.

Cause: not found; it was not looked into in this session. The other benches met the same kind of
marginal operating point on these models (injtime-op-convergence.md, loop-start.md), and the
blocks' benches that start from initial conditions (uic) avoid it.

Fix: none yet. Listed as open (band_drift_margin); the corners that the sign-off runs (tt 25 C,
ss 125 C, ff -40 C) are not affected.
