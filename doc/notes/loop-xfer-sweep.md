# loop: the phase-transfer run locked instead of sweeping the half period

Seen: the first run of the injection's phase transfer (ring deck at the operating point, tt,
pump off, twelve pulses 2 ns plus a 24th of an output period apart, so that each pulse would
land 13.9 ps later on the ring than the one before): the pulses' offsets from the crossing
went 5.7, 16.0, 22.4, 26.5, ... 34.2 ps and stopped there, each pulse moving the ring by 13.7
to 14.0 ps: the fit's points covered a fifth of the half period.

Cause: each pulse pulls the ring toward its lock point by up to 14.6 ps (the transfer's peak),
more than the 13.9 ps step, so the ring followed the pulses: a weak injection lock at the
offset where the pull equals the step.

Fix: the step is 7/48 of an output period (48.6 ps), more than three times the largest pull:
the twelve pulses then land across the whole half period (x from -82 to +71 ps, run `xfer` of
the loop bench at tt).
