# jitter: two cuts of the injection run moved beta (pulses 4 periods apart; four pulses and a line)

The injection run (scripts/model.py's plan: eight pulses 12 free-ring periods apart, beta the
slope at the no-shift point of its order-3 or order-2 fit) is nearly half of the bench's
CPU at ff (with its free run 337 s of 725 in run jit_ff3, at a 2.5 ps step). Two cuts were tried; both moved beta
far more than a cost cut may, and both were taken back.

1. Pulses 4 periods apart (run jit_ff5, `JITTER_JOBS=1 signoff sim signoff/sucil.toml jitter
   --corner ff --out build/jit_ff5`, commit 857f7ad): beta 0.5012 against 0.3451 with 12 periods
   (run jit_ff4, same code but for the gap), injection bandwidth 27.7 against 16.8 MHz, rj_ps
   0.836 against 1.136 ps (-26 %).
   Cause: a pulse's shift is read on the injected ring's own stage-1 crossings just before the
   next pulse; 4 periods after a pulse that ring has not yet given the other two rings their
   share (in run jit_ff2's ISF run a 0.26 ps kick's shift on the injected ring still moved for
   about 2 periods; run jit_ff3's injection pulses moved the ring by up to 0.075 half periods,
   about 12 ps). In the loop a pulse comes every 12 periods, so the reading 12 periods after a
   pulse is the one the budget needs.
2. The plan's first four pulses, 12 periods apart, and beta the slope of the line through their
   four samples (commit 1cda8d8): at ff the line through run jit_ff3's first four samples gave
   0.329 against 0.345 from the fit (run jit_ff6 printed 0.3286), but at ss (run jit_ss_f,
   `JITTER_JOBS=1 signoff sim signoff/sucil.toml jitter --corner ss --out build/jit_ss_f`) it gave
   0.153 against 0.251 from the fit (run jit_ss_old, the code of commit aed015a beside it).
   Cause: the four samples straddle the no-shift point evenly at ff (offsets 0.051, 0.026,
   -0.147, -0.107 about -0.04) but not at ss (0.047 and 0.020 at or just above its no-shift
   point 0.017, -0.158 and -0.153 far below it), where the shift curve bends: the line is a
   chord, not the slope at the point.

Fix (commit a267a08): model.py's eight pulses and fit again (the bench's own chain only passes
the band and vctrl of its two-pass ring measurement, as model.py's chain takes them from its
bit-weighted fit). The injection run stays the bench's largest single cost at ff.
