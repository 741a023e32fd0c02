# model: a ring tuning run aborted at a band change at a 5 ps step

Seen: the model bench's ring tuning run at vctrl 0.42 V, typical corner, 5 ps maximum step:
"Timestep too small ... trouble with node vctrl" at 4.98 ns, at the band code's change from 1 to
2 (`signoff sim signoff/sucil.toml model --corner tt`, first full run). The four other vctrl
points ran through.

Cause: as in the oscillator bench at ff (its notes): a band change switches the capacitor banks
of all 24 outputs within the code's 20 ps edge, too fast for ngspice to recover from a 5 ps step.

Fix: the tuning runs use a 4 ps maximum step (RING_STEP), 62 points a cycle at 4 GHz; the same
deck then ran through at 29 s of CPU.
