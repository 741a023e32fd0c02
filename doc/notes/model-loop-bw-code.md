# model: loop bandwidth 6.15 MHz at tt, over the 4 to 6 MHz row

Seen (model bench, `signoff sim signoff/sucil.toml model --corner tt --out build/s3d_tt`):
loop_bw_mhz 6.15 (phase margin 62 degrees) at the N = 12 cold start's codes: band 1, vctrl
0.368 V, pump code 2 (Icp 46.3 uA), Kv 10.6 GHz/V from the ring fit.

Cause: the logic reads the gain as G = 14 counts (N = 12; the count difference between the
preset generator's levels 0 and 1, 0.371 and 0.329 V) and picks code 2, since 12 G = 168 lies
between its thresholds t0 N = 144 and t1 N = 216. At this Kv code 1 (31.5 uA) gives 4.35 MHz
and code 2 6.15 MHz (the same calculation, loop_bw in scripts/model.py): a code step of 1.47 in
Icp moves the bandwidth by 1.41 while the row's window is 1.5 wide, so each gain has one right
code and the thresholds must sit where the bandwidth crosses the window's ends (code 2 only
below about Kv 10.3 GHz/V, G about 13.6 at N = 12). The count's quantisation (one count in 14,
7 %) is half the window's room.

Not the model's to mend: the thresholds (the logic's gain_t0 .. gain_t2, reset 12 / 18 / 27)
or a finer pump code (the pump). The bench now prints loop_gain_g (the G the logic read in the
N = 12 cold start) beside the code and Kv.

With the logic's final thresholds (9 / 14 / 20) and pregen's levels of main c83b43b: 5.70 MHz at
tt (code 2, G 13, band 3, Kv 9.7 GHz/V; run s3i_tt) and 4.63 MHz at ff (code 1, G 14; run
s3i_ff): inside the row at both.
