# pump: the preset bench stopped with "timestep too small" just after a pre_sel edge

Seen: benches/pregen.sp (pregen driving lpf and an idle pump, pre and pre_sel through kit
inverters, trap, maximum step 10 or 20 ps) stopped with "Timestep too small ... trouble with
node" at a kit inverter's inner node, about 25 ps after a pre_sel edge, at one corner or
another. The node named was a static one (the inverter making a constant level), and the failure
came and went as sizes changed: with 8, 32 or 64 fins in the tap switches' NMOS halves it ran at
one corner and stopped at another; method=gear, KLU, itl4=100, rshunt and gmin did not help, nor
did the bench's own transistor inverters in place of the kit cells. With a 2 ps maximum step
everywhere it ran, at five times the CPU; with the pre_sel edge from an ideal source (no inverter
between) it ran.

Cause: not found. It needs an inverter switching on a pre_sel line while the large tap switches
hold the filter's 136 pF; the step that ngspice takes during that edge (16 ps in the dump before
the failure) is followed by a point where no step, however small, converges.

Fix (of the bench, not the circuit): a source on its own node (Vbk, through 1 kOhm to ground,
connected to nothing else) has a corner every 2 ps for 150 ps after each pre and pre_sel edge, so
ngspice's step is held to 2 ps there and nowhere else. The bench then runs at tt, ss and ff. A
deck of the whole IP runs at a step of 2 ps or less throughout and should not meet it; if one
does, the same aid applies.
