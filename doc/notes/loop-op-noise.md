# loop: at ss the operating-point search at 200 points a cycle did not settle within 2e-5

Seen (run lss2, `signoff sim signoff/sucil.toml loop --corner ss`, schematic): the ring deck's
search at 200 points a cycle (each run continuing the last, vctrl moved by the correction that
its last two points give) read, in its last four runs:

| run | vctrl (V) | f / 3 GHz - 1 |
|---|---|---|
| rop_2 | 0.2520804 | -7.32e-5 |
| rop_3 | 0.2520711 | -2.85e-5 |
| rop_4 | 0.2520652 | -2.27e-5 |
| rop_5 | 0.2520421 | +2.31e-5 |

and the bench stopped after its six runs (limit 2e-5). The gain between rop_3 and rop_4 comes
out at -2.9 GHz/V and between rop_2 and rop_3 at -14 GHz/V, where the band scan gives about
-6 to -12: points under 1e-4 V apart carry a run-to-run scatter of about 2e-5 in the frequency
read (one reference period, 1.2 ns after the run's start, each run stepping a different pair of
DCDL codes), so a gain from them is mostly that scatter, and the next move follows it.

Cause: the gain taken from two points closer than the scatter allows.

Fix: the gain is taken from the last two points only when they lie at least 1e-4 V apart
(KV_MIN_DV; at -6 GHz/V that is 2e-4 of frequency, ten times the scatter), else the gain in
hand stays; and nine runs are allowed instead of six (OP_RUNS), each with its own fixed pair of
DCDL codes. The limit of 2e-5 stays.
