# model: the injection deck aborted at its first pulse at a 5 ps step

Seen: the model bench's injection deck (the oscillator with the reference through the IP's input
buffer, the DCDL and pgen driving gb), typical corner, maximum step 5 ps: ngspice stopped with
"Timestep too small ... trouble with node vctrl" at 1.6575 ns, inside the first pulse (scratch
run of the deck, tt). The same deck ran through at 4, 3.33 and 2.5 ps.

Cause: the injection switch (24 lvt fins) shorting the stage-1 outputs is the stiffest event of
the deck; from a 5 ps step ngspice's trap integration could not cut the step down fast enough.
Raising the charge tolerance (chgtol 1e-16) also got through, but slower than a smaller step.

Fix: the injection runs use a 3.33 ps maximum step (100 points an output cycle at 3.0 GHz),
INJ_STEP in scripts/model.py. Measured cost: about 3.9 s of CPU per simulated ns (tt).
