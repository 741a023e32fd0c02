# loop: the band scans read the first bands before the rings had settled (pending scan_start)

Seen (doc/notes/loop-klu.md): the same scan deck read band 0 at 3.9712 GHz with noopiter and
3.8091 GHz without it, band 3 at 3.1678 against 3.1153, band 15 alike; the band that the
logic's rule chose moved from 3 to 4 at tt with it.

Run (scratch copies of the scan deck of the CI run of commit ca1568a at tt, ring deck, 100
points a cycle, `ngspice -b`, the band lines and the option line changed): band 0 held from the
start for 10.5 ns, the main ring's frequency in 1 ns windows (GHz):

| start | 0.5-1.5 | 2.5-3.5 | 4.5-5.5 | 6.5-7.5 | 8.5-9.5 | 9.5-10.5 ns |
|---|---|---|---|---|---|---|
| noopiter (sA), klu noopiter (sC) | 3.9974 | 3.9154 | 3.8743 | 3.8609 | 3.8571 | 3.8564 |
| neither (sB) | 3.8056 | 3.8289 | 3.8456 | 3.8516 | 3.8538 | 3.8544 |

Both starts reach the same frequency, from opposite sides, with a time constant of about
2.5 ns; the scan's first band was read over 1.3 to 2.5 ns, 1 to 3 % off. KLU and the sparse
solver give the same waveform to four digits; the first point of the transient (noopiter or
not) sets the path.

Cause: the first stretch of the scan (SCAN_FIRST, 2.5 ns) was shorter than the rings' settling
from the start state.

Fix (scripts/sucil.py): SCAN_FIRST is 8 ns, and the bench fails if the first band's last
window still differs from the one before by more than 1 % (settle_pct; printed as
scan_settle_pct). The whole scan with an 8 ns first stretch (sD with noopiter, sE without),
then 1.6 ns a band as before, read bands 0, 3, 6, 9, 12, 15 at 3.8599 / 3.8522, 3.1331 /
3.1304, 2.5993 / 2.5980, 2.2069 / 2.2068, 1.9061 / 1.9067, 1.6793 / 1.6792 GHz: the two starts
within 0.2 %; bands held alone for 10.5 ns settled at 3.1325 (band 3, sF), 2.2059 (band 9, sH)
and 1.6796 GHz (band 15, sG). The cost: 5.5 ns more of the ring deck in each of the two scans
(about 40 s of CPU each at tt). Not run at ss and ff as scratch decks; the bench's runs there
print scan_settle_pct.

Then (run lss11, `SUCIL_JOBS=3 SUCIL_CORNERS=ss signoff sim signoff/sucil.toml loop --corner ss
--out build/lss11`, commit c465fca, schematic): the bench stopped after its scans, "2 stage-1
crossings in [1.48e-08, 1.6e-08] s, need 3": at ss band 15 at the upper preset level ran at
1.01 GHz (half periods 487 to 494 ps, read from that run's scan1.txt), and the 1.3 ns window
that the slowest bands fall back to held two crossings. Three crossings need up to three half
periods, 1.48 ns. Read from the same file, each band after a switch still settles within its
1.6 ns stretch (band 12's half periods 349.6, 369.3, 374.1 ps), as the first band does from the
start. Fix: each further band is held 2.0 ns (SCAN_EACH; the fallback window 1.7 ns), the scan
18 ns instead of 16 (about 20 s more CPU a scan). The later bands' readings still carry some of
their settling; only the band choice near 3.0 GHz rests on them, and the operating point is
solved afterwards on the whole deck.

In CI (the CI run of commit 518a52f, `signoff run signoff/sucil.toml`, schematic) the loop at tt
printed scan_settle_pct 0.2033 (under the 1 % limit), so the pending row scan_start is removed.
With the settled scans the band search's counts at tt are 99 and 93 at bands 3 and 4 against the
target 96, and the logic's rule takes band 3 where it took band 4 before this change
(doc/loopbench.md section 11).
