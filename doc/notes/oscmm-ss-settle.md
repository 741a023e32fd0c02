# osc_mm: two seeds at ss not settled after 3.5 ns

Seen (ss, run mm_ss2, `signoff sim signoff/sucil.toml osc_mm --corner ss --out build/mm_ss2`,
commit dd61d67, 8 seeds, schematic): the bench measured every seed (spacing_err_ps 13.2) and then
failed on its settling check: seeds 7002 and 7005 at 0.305 and 0.375 ps against 0.3 ps (the
spacing carried by the buffers' coupling nodes, one half of the 3 ns window against the other).
At tt (run mm_tt2, same settling time) the worst was 0.266 ps.

Cause: at ss the coupling nodes settle more slowly (R +15 %, C +10 %, slower inverters: the
self-bias loop's Rf / (1 + A) x Cc is longer). The same runs read over windows ending 1.5, 1.0,
0.5 and 0 ns before the end gave 0.48 to 0.88, 0.34 to 0.65, 0.24 to 0.50 and 0.18 to 0.38 ps:
a decay of about 1.7 ns, so 1 ns more takes the worst to about 0.21 ps.

Fix: the seeds settle 4.5 ns (was 3.5) before the window; about 100 s more CPU at ss (13 s a
ns a seed there) and 160 s at tt. Rerun: run mm_ss3 (doc/osc-mm.md).
