# pump: a PFD of kit flip-flops was too slow, in circuit and in simulation

Seen: first pfd.sp with two DFFASRHQNx1 flops (D tied high), a NOR2 and two inverters in the
reset path and a NOR3 into RESETN: the UP and DN pulses at zero phase error lasted 133 ps at tt
(scratch run, two PFDs loaded by pumps), longer than the limiter's planned detection
time (about 100 ps), so every normal comparison would have tripped it. The same scratch run
took 3 minutes for 14 ns of two PFDs (about 6 s per PFD-ns); the full bench would have taken
about half an hour a corner.

Cause: the kit flop's reset to QN path is slow (it goes through the flop's master and slave
and an output stage), and the extracted kit cells carry many parasitic nodes. The reset pulse
is the sum of that path and the added delay.

Fix: the flops are hand-written transistors (static master-slave, D tied high): reset reaches
the output through one NOR, and the reset-path delay is explicit (four inverters). Reset pulse
62.6 ps at tt with 1-fin gates, 51.3 ps with the final 2-fin gates (pump-pfd-wire-load.md), and
no dead zone: the charge slope inside +-2 ps over the slope over +-10 ps is 1.034 / 1.006 / 1.130
at tt / ss / ff (benches/pfd.sp, schematic). The bench runs in about 6 minutes a corner (tt) for
eight PFDs and eight pumps over 22 ns at a 1 ps step.
