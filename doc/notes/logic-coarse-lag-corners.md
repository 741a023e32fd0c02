# logic: the coarse choice's phsnap lag is the typical corner's; at ss and ff starts need a nudge

Seen: scratch runs of the logic bench (this RTL, built by tb/logic.sh) with the plant parameter
files that the model bench wrote at ss and ff in its own earlier runs (`signoff sim
signoff/sucil.toml model --corner ss|ff`, before the new rings, pgen's samp timing and the pump
code were merged; their figures are the old design's, so these runs show a tendency, not the
design's corner figures). With SELOVR.snap_lag at its reset value 18 (46.9 ps): coarse_sweep at
ss, N = 12, 25 of 48 placements needed a nudge; at ff, N = 8, 41 of 48; cold starts at ss,
N = 10 to 12, and at ff, N = 8 and 9, each needed one nudge and took 3.0 to 3.19 us (nudge
settle 3/4 of SETTLE). Sweeping the register's reset value (coarse_sweep, placements that
needed a nudge, N = 8 / N = 12):

| snap_lag | tt (tb/params_tt.txt) | ss (model bench's ss file) | ff (model bench's ff file) |
|---|---|---|---|
| 14 (36.5 ps) | 24 / 24 | 26 / 48 | 0 / 0 |
| 16 (41.7 ps) | 0 / 0, but cold_n8 and cold_n10 locked with the code at 0 to 1 (no room for the trim) | not run | not run |
| 18 (46.9 ps) | 0 / 0 | 0 / 25 | 41 / 0 |
| 20 (52.1 ps) | 0 / 0 | not run | not run |
| 22 (57.3 ps) | 0 / 0 | 0 / 3 | 48 / 2 |
| 24 (62.5 ps) | 0 / 0 | not run | not run |
| 26 (67.7 ps) | 0 / 24 | 0 / 0 | 48 / 24 |

Cause: phsnap reads the buffered phases, the sampler the ring's stage 1 with its own aperture;
the lag between the two (the phase buffer's delay, 32 / 42.5 / 55 ps at ff / tt / ss in those
files, against the sampler's aperture) scales with the gate delay. The register holds one
value; the DCDL range (26 to 41 ps) less a selection step (14 to 21 ps) leaves 5 to 10 ps for
the lag's error, and ss and ff each lie 10 to 20 ps from tt. No single value serves the three
corners without a nudge.

Fix, in part: (1) a nudge settles half of SETTLE (64 cycles) instead of three quarters (the
loop's tail after a one-position step is within about 1.5 ps by then on the model at tt; every
search in the bench still lands within 0.5 ps at tt and 1.3 ps at ss): a nudge costs about
0.31 us. (2) snap_lag resets to 22 instead of 18, inside the typical corner's nudge-free span
(18 to 24) and at the slow corner's lower edge. The same scratch runs then gave cold starts
(cold_n8 .. cold_n12) of 2.58 to 2.74 us at ss with no nudge (3.04 to 3.06 us with the old
value), 2.87 us at ff with one nudge each, and 2.56 to 2.74 us at tt; coarse_sweep at ss, N = 12,
still needs a nudge at 3 of 48 placements (3.05 us).
Not fixed: a lag that follows the corner, either measured in place (the phsnap reading at the
sampler's flip, kept from the first lock: it helps restarts and relocks, not the first cold
start) or a phsnap clocked from a replica of the sampler's decision point; both are for the
clock-path and injection-timing blocks and were not built. The model bench's cold_start row at
ss and ff, on the design as merged, is the figure that judges it.

Since then (the design as merged at main 03f02f0, the model bench's runs mL2_tt, mL2_ss,
mL2_ff): every N = 12 start at ss ended in cal_fail after two nudges. The first cause there was
not the lag but an acquisition check that passed with the ring five steps from its balance
(failure note "logic: at ss the coarse choice read a phase the pump had not yet brought home").
With the phase at rest the lag still needs a nudge at ss (67.3 ps against 57.3) or at ff (38.9
ps) for any one reset value. The search now follows the lag instead of a register set by
corner: its end checks run half-way through each settle, a nudge follows at once, up to three
nudges in one direction; snap_lag resets to 24 (62.5 ps), toward the slow corner, where the cold
start has least time; the fast corner nudges once at 36 of its 45 starts. A lag measured in place
(from the sampler's flip at the first lock, for restarts and writes of N) was not built.
