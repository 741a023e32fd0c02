# osc bench: at ss, -40 C the order was judged while the phase buffers still recovered

Seen: `signoff sim signoff/sucil.toml osc --corner ss --at temp=-40 --out build/osc_ssc_F`
(bench of commit aea689d): order_errors 1 for map_s0i11 and map_s1i00, 0 for the other starts;
both kicks released at the same phase in every start (kick1 0.073 to 0.075 T, kick2 0.196 to
0.197 T after the main ring's stage-1 crossing), so every start reached the same map.

Cause: not the map. Worst buffered spacing error (one port to the next against one step, in
steps) over 1 ns windows read from the same runs' waveforms:

| run | 4 to 3 ns before the end | 3 to 2 | 2 to 1 | last ns |
|---|---|---|---|---|
| ss -40 C, map_s0i11 (osc_ssc_F) | 23.2 (the release) | 0.83 | 0.51 | 0.32 |
| ss -40 C, ramp (osc_ssc_F) | 23.2 | 0.90 | 0.42 | 0.32 |
| ss 125 C, map_s0i11 (osc_ss_E) | 23.1 | 0.70 | 0.38 | 0.19 |
| tt 25 C, map_s0i11 (osc_tt_E) | 0.68 | 0.31 | 0.14 | 0.07 |

The error falls by about 0.6 a ns at ss, -40 C (start band 2.42 GHz, the slowest of the runs):
the phase buffers' AC-coupled inputs recover from the held ring's levels
(doc/notes/kick-phbuf-recovery.md) more slowly there than the 4.5 ns measured at ss, 125 C. The
order check counts a port wrong when any delay in its window is off by more than half a step, so
the 2 ns window that began 5.5 ns after kick_req[1] fell caught 0.51 at one port. The right-map
control (no kick) shows the same buffers' start from the operating point: 0.65 step in its first
ns, 0.19 in its fifth, at ss, -40 C.

Fix: T_SETTLE 8.5 ns (was 7.5) and an order window of the longer of 1 ns and 3.05 periods of the
start band (was 2 ns; 1.26 ns at 2.42 GHz): the window now begins about 7.2 ns after kick_req[1]
falls, where the errors above are about 0.3 step at ss, -40 C, and every port still gives 3 or
more crossings. The logic's wait before its order check (12 reference periods, 48 ns) is far
longer. Runs of the bench with this: doc/kick-design.md, "The osc bench with the retimer".
