# logic bench: the reference source went back in time when the period changed

Seen: logic bench (Verilator), the run stopped after case cal_fail_low with "Encountered process
that should've been resumed at an earlier simulation time".

Cause: the bench's reference source computed the next rising edge from the period in force when
the high half ended; cal_fail_low runs at 16 ns, the next case at 4 ns, and the period changed in
the middle of a 16 ns cycle, so the next edge fell before the current time (a negative delay).

Fix: each period keeps the length it started with, and a wait is never negative. Rerun: every
case runs in one simulation.
