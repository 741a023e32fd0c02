# clkpath: bench control scripts that printed wrong figures

Seen, in scratch runs of the first bench versions (none of these figures was used):
- benches/pmux.sp printed "code k: delay = k x 1e12 ps" for every code but 0, and a spread of
  2.3e13 ps.
- benches/fcnt.sp looped without end after a loop counter was renamed `ne`.
- A scratch deck gave `max v(o1)` as a time: a meas had been named `o1`, like the node.
- benches/fcnt.sp ended its edge loop on a failed meas, which the sign-off command reports as a
  figure that rests on a measure that found nothing.

Cause: in ngspice's control language `vector(n)` is 0, 1, ..., n-1, not zeros, so untouched
entries of the delay table and of its "seen" flags held their index; `ne` is an operator
(not equal); a meas result is a vector and shadows a node of the same name in `v(...)`; a
failed meas is an error in the log even when the script expects it.

Fix: tables start as `0*vector(n)` and the pmux bench fails if a code was not visited; loop
counters and meas results have names that are neither operators, constants nor node names;
the fcnt bench finds the last edge first (`cross=LAST`) and stops there, so every meas it runs
must succeed, and a missing one stops the bench with an error.
