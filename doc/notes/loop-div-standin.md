# loop: the divider stand-in lost counts and the settling run slipped

Seen: the two-run path's first settling run at tt (bsettle, rings and divider as stand-ins,
everything else transistors, 10 reference cycles at 200 points a cycle): the divider's output
came 13 multiplexer edges apart instead of 12 in three of nine reference cycles; each slip put a
whole output period on the PFD, vctrl fell 2.4 mV in 40 ns and the run ended 132 ps from lock.

Cause: the stand-in (benches/behav/div_fit.sp, first version) counted edges by turning an angle
by 2 pi / N times the positive part of ds/dt, s a sharp logistic of its input. A 10 to 20 ps
input edge spans a few simulator steps; the derivative that ngspice's integrator gives for s
rings about the edge, and clipping it at zero lost part of a count on some edges, so some turns
took 13 edges.

Fix: the stand-in is XSPICE's d_fdiv between bridges, which counts exactly; its initial count
comes from the check run's last fb edge, and its delay from a short run of the stand-in deck
from the check run's end to its first fb edge (bcal), which corrects the whole path (ring
stand-in, phase buffers, multiplexer, divider) against the transistors' fb timing. The input
bridge's detection adds up to a step of jitter (1.67 ps at 200 points a cycle): accepted in the
settling run, whose figures are only the start error and the offsets it hands on.
