# pump: the limiter's whole pulse was 194 ps at tt

Seen: first transistor PFD, limiter set through a NAND latch whose output then entered the
reset gate (NAND3): the UP pulse with the fb edge missing lasted 194 ps at tt (scratch run),
of which the RC delay line (20k x 4 fF) and detector took about 130 ps.

Cause: the set had to go through both latch gates before the reset gate saw it, and the RC
was larger than the normal pulse (62 ps) needs.

Fix: tripn (the latch's set input) drives the reset gate directly, now a NAND4 (the latch holds the
reset afterwards), and the RC was retuned. With 20k x 3 fF the detection time (up rising to tripn
falling) was 109 ps at tt but 150.3 ps on the DN side at ss (benches/pfd.sp, ss), over the 150 ps
it must stay within; with 20k x 2.5 fF it was 135 ps at ss, and at tt it rose by 18 ps at doubled
wire load (see pump-pfd-wire-load.md). Final (2-fin logic, 20k x 3.5 fF): detection 102.1 / 129.2 /
78.6 ps (tt / ss / ff; DN side 104.6 / 132.8 / 80.4), own delay 41.5 / 56.3 / 31.6 ps, whole UP
pulse 144 / 186 / 110 ps (benches/pfd.sp, schematic). The normal pulse (51.3 / 70.6 / 38.4 ps)
stays 40 ps or more below the detection time, and no normal comparison tripped it.
