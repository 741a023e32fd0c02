# clkpath: the pmux bench's select schedule drifted into a clk edge

Seen: benches/pmux.sp at ss (signoff run into build/sim_clkpath_pmux, first version) stopped
with "select change 24 falls within 1 ns of a clk edge"; ff and the scratch tt run passed.

Cause: the PWL sources changed the code at fixed times, half a divider period after a first
edge estimated once. Each +1 move lengthens the following divider period by one step
(T/24), so after 23 moves the divider's edges had drifted by a whole input period (333 ps),
and the slower ss delays added another 40 ps: the margin fell below the check's 1 ns.

Fix: the bench computes the schedule with that drift (each move adds or removes one step from
the next period), which leaves 1.28 to 1.29 ns to the nearest edge at ss and ff, and its check
now asks for 0.5 ns (the mux needs s steady 150 ps before and 50 ps after clk's edge). The
circuit did not change; all three corners were run again.
