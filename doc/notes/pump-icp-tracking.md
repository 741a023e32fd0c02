# pump: a pump current copied from the ring tails let the bandwidth wander from 3.3 to 7.3 MHz

Seen: with Icp a copy of 3/32 of a ring tail (the first cp.sp, vbn from repbias), the loop's
crossover by calculation (doc/loop-design.md's formulas) was 5.0 MHz at tt but 3.3 to 3.6 MHz at ss
and 4.4 to 7.3 MHz at ff (design review R15): Icp Kv moved by 2x between the slow and the fast
corner.

Cause: at 3.0 GHz the ring current follows the band capacitance (I = k C V f), and the band that
reaches 3.0 GHz has about 1.8 times the capacitance at ff that it has at tt (code 11 against code
3), while Kv at 3.0 GHz is much the same; at ss both the current and Kv are lower. A copy of the
tail current therefore carried the band plan into the loop gain, and no measurement of Kv alone
could take it out. The filter resistor's spread (rscale 0.85 to 1.15) came on top.

Fix: cp.sp makes its own current, I0 = a vdd / (Rref - Rt || Rb), from a divider and a resistor of
the filter's kind through two matched NMOS stacks (no amplifier), so Icp R holds over rscale:
Icp0 rscale / vdd is the same at tt, ss and ff within about 1 % (benches/cp.sp, icp0_r_ua_v). A
2-bit code multiplies Icp by 1.47 a step (a switched PMOS unit of the copy into the vb2 diode,
x1.5, and a switched part of that diode, x2.25), and the logic sets it from the gain it counts
between the preset levels L1 and L2 of pregen.sp; both the levels and Icp are fractions of vdd, so
the supply drops out. doc/loop-design.md has the bandwidth per code at each corner.
