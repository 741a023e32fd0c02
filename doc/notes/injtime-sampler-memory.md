# injtime: the sampler remembered its last decision (13 mV hysteresis)

Seen: benches/sampler.sp at tt, first version (NAND SR latch on the StrongARM's nodes o1/o2):
over a +-4 mV ramp q never changed; a +-30 mV ramp in 1 mV steps (scratch run) flipped at +6.5 mV
going up and at -6.5 mV going down. The mean (the offset) was ~0, but a 13 mV dead band is about
2.8 ps at the 4.71 mV/ps slope used, larger than the whole sampler budget (0.7 ps).

Cause: the SR latch's state sets the Miller load that its input gates put on o1 and o2, so the
StrongARM saw unequal loads that depended on the previous decision.

Fix: an isolation inverter on each of o1 and o2 (reset low by every precharge, so o1/o2 see the
same load every cycle), driving a NOR SR latch. The bench ramp went to +-8 mV in 0.25 mV steps
and prints the hysteresis as well.
