# loop: injection timing error of 21.6 ps at tt in lock

Seen: the loop's settled run at tt (settled.sp of `signoff sim signoff/sucil.toml loop --corner tt`,
run to its end by ngspice alone) locked (drift 0.25 ps, 12 cycles a reference cycle, auxiliary
spur -45.5 dBc) with the injection pulse centre 21.6 ps from the main ring's stage-1 zero crossing
(inj_err_ps), against the 3 ps limit.

Cause: not found in this session. Candidates, none run yet: the DCDL code is chosen from the free
runs' crossing times with injection off, while in lock the ring settles where injection and pump
balance (the inj bench finds the no-shift point 6 to 9 ps before the crossing); the pulse in the
loop is about 135 ps wide against the 80 ps of its bench; the sampler's sign check in the check
run did not flip across the chosen code.

Fix: none yet; the row inj_timing stays open with this figure.
