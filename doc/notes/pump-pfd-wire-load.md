# pump: the PFD's limiter timing moved 18 ps with the doubled wire load

Seen: benches/pfd.sp at tt with cwire 0.3 fF (`--at cwire=0.3e-15`), PFD logic of 1-fin gates
and a 20k x 2.5 fF limiter delay: the reset pulse grew from 62.6 to 83.6 ps and the limiter's
detection time from 97.9 to 115.9 ps (DN side 101.5 to 121.4 ps). Scaled to ss (135.1 ps at
0.15 fF) the DN detection would have passed 150 ps.

Cause: a 1-fin gate's own capacitance is comparable to the 0.15 fF of wire on each net, so the
wire load nearly sets the gate delays that make up most of the reset pulse and the detection
time.

Fix: every logic device in pfd.sp is 2 fins (keepers stay 1 fin, weaker than what they hold
against), and the RC grows to 20k x 3.5 fF for the margin at ff. Now (benches/pfd.sp, schematic)
detection at 0.15 / 0.3 fF: tt 102.1 / 113.5 ps, ss 129.2 / 144.3 ps (DN side 132.8 / 149.5 ps),
ff 78.6 / 86.8 ps; reset pulse tt 51.3 / 61.8 ps. The DN side at ss with doubled wire load is
within 0.5 ps of 150 ps: a drawn layout with more wire than 0.3 fF a net would need the RC
reduced again.
