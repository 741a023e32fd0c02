# logic: a gain count one off moved the loop's bandwidth out of 4 to 6 MHz

Seen: the row loop_bandwidth read one cold start at N = 12 and passed at every corner (5.70 /
5.52 / 4.63 MHz at tt / ss / ff). Outside the project, the RTL in Icarus around a loop model
fitted at ff read the gain count G = 13 in four of eight cold starts at N = 12 (the model bench
reads 14 or 15 there); at G = 13 the logic picks pump code 2, and the loop's bandwidth is 6.69
MHz.

Cause: the logic picks the pump code from G, the difference of two counts of fcnt's /4 over 32
reference cycles (at the band-search level and 0.06 vdd above it), about 13 at N = 12. Each
count is good to one count, so G is good to one in 13 (7 %), and the prescaler's start, three
cycles before the window, sets which way a count rounds, so the ring's start phase picks G or
G - 1. A step of the pump code moves the bandwidth by 1.41 while 4 to 6 MHz is 1.5 wide: only
about 6 % of gain lies between a code's top and the next code's bottom, less than the count's
error. At ff and tt, G at N = 12 sits near T1 (12 G = T1 N at G = 14); at ss near T0 (10).

The row that shows it (model bench, this project's row loop_bandwidth_count): the bandwidth at
the code the logic's rule gives at G - 1, G and G + 1 of each of the nine N = 12 cold starts,
the worst as a ratio to 5 MHz. Read from the runs mA_tt, mA_ss, mA_ff (commit f702ca0's logic;
model fitted to the schematic):

| | tt | ss | ff |
|---|---|---|---|
| G the nine starts read | 13 | 8, 9, 10 | 14, 15 |
| loop_bw_count_mhz (4 to 6) | 4.03 (G 14: code 1) | 3.98 (G 10: code 2; two starts read 10) | 6.86 (G 13 at band 11: code 2) |

What was tried, on the model bench's plant with the logic in Verilator (scratch runs of 40
seeded starts a corner at N = 12, the counts printed):

1. Thresholds alone, G as it was. Over 40 starts G read 13 (band 3) and 13 (band 4) at tt, 8
   to 10 at ss, 14 (band 11) and 14 or 15 (band 12) at ff. At tt band 4 code 1 gives 3.81 MHz,
   at ff code 2 gives 6.5 to 6.9 MHz: G = 13 needs code 2 at tt and code 1 at ff, and one
   count either side leaves no threshold that serves both. Not taken.
2. The preset pair 0.12 vdd apart (the band-search level and the level 0.12 vdd above it):
   twice the counts, but the secant then reads the tuning curve farther from the lock point.
   By calculation on the three corners' ring fits, bandwidth at code 2 per count of G spreads
   6.7 % between tt and ff (2.7 % with the 0.06 vdd pair), which takes the whole 6 % room.
   Not taken.
3. A longer window: each doubling of both counts costs 32 cycles at each level, 256 ns a
   start, and the cold start at ss stood at 2.804 us against 3 us. Not taken.
4. Both edges of fcnt_q counted (taken): fcnt's /4 is a 2-bit Johnson counter, so each half
   of fcnt_q is two ring cycles; a second counter side on the falling edge, with its own
   synchroniser of the window, makes each count, and G, twice as fine in the same windows.
   Over the 40 starts G read 25 or 26 (band 3) and 25 (band 4) at tt, 17 to 19 at ss, 28 to
   30 (band 12) at ff. The thresholds sit between the corners' counts with a count's room:
   T0 22 (ss at most 19, tt at least 25), T1 27 (tt at most 26, ff at least 28), T2 40.

The mend: rtl/sucil_fcnt.sv counts both edges (16 N - 2 at the target), the band search's
target is 16 N, the thresholds reset to 22 / 27 / 40 (rtl/sucil_regs.sv); the loop bench's copy
of the rule follows (scripts/sucil.py). Known answers of the counter in Icarus (tb/fcnt_tb.sv:
190 or 191 at 3.0075 GHz from eight start phases; one edge a side reads 95 or 96).

Runs after the mend, `signoff sim signoff/sucil.toml model --corner C --out build/mD_C`
(model):

| | tt | ss | ff |
|---|---|---|---|
| loop_bw_count_mhz (4 to 6) | 4.03 (G 26, at 27 code 1) | 5.52 (G 17 to 19, code 3 at 16 to 20) | 4.63 (G 28 to 30, code 1 at 27 to 31) |
| loop_bw_mhz (first N = 12 start) | 5.70 (code 2, G 26) | 5.52 (code 3, G 17) | 4.63 (code 1, G 28) |
| cold start, worst of 45 (us; 3) | 2.444 (was 2.416) | 2.744 (was 2.804) | 2.292 (was 2.284) |
| relock, worst (ns; 200) | 56 (was 52) | 240 (as before) | 52 (as before) |
| inj_after_trim (ps; 3, listed) | 7.55 (was 7.00) | 17.32 | 5.71 |
| R5 sweep: starts without lock, N = 8 / 12 | 1 / 0 (was 0 / 0) | 0 / 0 | 0 / 0 |

At tt the margin left is small: a start that read G = 27 would take code 1, 4.03 MHz.

Found on the way, not mended here: at N = 8 with pump code 1 the DCDL search fails (cal_fail,
cause 4) for a few placements of the crossing. The new thresholds give tt code 1 at N = 8 (G 18
against 12 G = T1 N at 18; code 1 4.31 MHz, code 2 6.09 MHz at N = 8 by the same calculation),
and the model bench's R5 sweep point k5 (the divider 114.6 ps late) falls in one such window.
Sweeps of the divider's delay over one output period in 0.5 ps steps (seed 205, scratch, model):
tt 12 of 1000 placements fail (114.6 to 117.0, 137.5 ps and half a period later), ff 2 of 1000
(148.5 and 398.5 ps), with commit f702ca0's logic as well; at tt that logic failed at 116 ps in
the 17 of 60 seeds that read G = 10 (code 1). With code 2 at tt N = 8 (T1 = 28) none of the 1000
failed. The trace: after six selection moves the early end check, half-way through the settle,
reads the crossing beyond one end; the nudge's own check reads it beyond the other end, and
the change of direction is cal_fail. Listed (pending search_n8_code1).
