# trim and inj benches near 2.0 GHz: the ring out of its 8 % at ss and ff

Seen (`signoff sim benches/blocks.toml trim --corner C --at nsel=8 --out build/trim8_C`, commit
ead5b51's parent, schematic): at ss run 1 stopped, "measure tb ... failed" (the ring too slow
for seven crossings in its window); at ff the bench stopped, "the ring's period is more than
8 % from its target" (442 ps, 2.26 GHz).

Cause: benches/trim.sp and benches/inj.sp set band and vctrl near 2.0 GHz by corner (ss band 5
at 0.30 V, ff band 15 at 0.37 V) from a band plan older than the one in doc/osc-design.md; at the
ss and ff supplies the ring ran well off 2.0 GHz there. The ring's speed falls as vctrl rises.

Fix: vctrl near 2.0 GHz 0.27 V at ss and 0.395 V at ff in both benches (0.42 V at ff, run
trim8b_ff, was too slow). Then runs trim8b_ss (2.03 GHz, flip -14.23 ps) and trim8c_ff (2.05 GHz,
flip -5.74 ps) ran, and the inj bench at ff ran at both frequencies (run inj8_ff). The inj bench
at ss stops earlier, at 3.0 GHz, on the rings' order (signoff/pending inj_ss_order), which this
change did not touch (since traced to the bench's period count at a stale 3.0 GHz point and
mended: doc/notes/inj-ss-order.md).
