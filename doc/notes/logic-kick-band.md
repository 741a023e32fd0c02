# logic: the kicks were requested with the ring outside kicksync's start-up range

Seen: a check added to the logic bench (every fall of a kick request must find the main ring
within 12/64 of N x fref) failed with the RTL of commit f405cbe in cold_n10, cold_n11, cold_n12
and coarse_sweep at N = 12: two releases each with the ring at 1.91 GHz against targets of 2.5 to
3.0 GHz (scratch run of the bench on that RTL, tb/params_tt.txt).

Cause: the logic kicked in its preset state, before the band search, at band 8. kicksync times
each release from a main-ring phase and was shown for a ring inside 2.0 to 3.0 GHz (the kick's
design notes, "Sequence", step 5); no fixed band puts the ring there at every corner and N
(band 4 at the band-search level runs about 1.75 GHz at ss and 3.65 GHz at ff, estimated from
the osc bench's tuning ratios at tt).

Fix: the band search comes first; the kicks follow at L0 with the band it chose, and the order
check after them. vctrl moves to the gain level L1 two cycles after the second release, so the
wait for pregen (16 cycles) runs while the mode settles and is checked: the cold start grew by
20 ns only (2.720 to 2.740 us at N = 12, logic bench at tt). A retry holds the rings 16 cycles
while vctrl returns to L0 before releasing them. Not run: whether the main ring's frequency
differs between a wrong mode and the right one enough to move the band search's choice (the
kick and oscillator benches do not print it).
