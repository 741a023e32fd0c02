# osc_mm: the band scan at ss saw one edge of code 10

Seen (ss, run mm_ss, `signoff sim signoff/sucil.toml osc_mm --corner ss --out build/mm_ss`,
commit 24db042, schematic): the bench stopped in its band scan, "code 10 at 0.338 V: phase buffer
output gives 1 rising edges (< 2) in the window", after code 0 read 2.4041 GHz there.

Cause: the scan's window of each code was 1.4 ns, chosen for 2.8 periods down to 2.0 GHz. At
ss the window's middle (0.338 V) sits higher in vctrl than at tt and the corner is slower, so
code 10 ran under 1.43 GHz and the window held under two periods.

Fix: a 2.4 ns window for each scanned code (two periods down to 0.83 GHz); the scan deck is the
small frequency deck (estimated buffer loads), so it adds about 10 s of CPU. Rerun: run mm_ss2
(doc/osc-mm.md).
