# loop: the injection error read from a transfer fit, and from a run that starts off its balance

Seen: at tt the loop bench printed inj_err_ps 26.8 ps (CI run of commit 518a52f), read against
the no-shift point of a five-term fit to eleven isolated pulses on the ring deck (xfer), a fit
with a 5.7 ps residual over a transfer that is flat from -22 to +9 ps (design review R22; note
"loop: the transfer fit reads pulses whose ring is still moving"). The same fit set the closed
runs' starting vctrl: at tt it put the equilibrium 8.85e-4 off free-running (run base_tt below),
so the in-lock run starts about 3.5 ps a reference period away from where the pump takes the
loop, and the pump takes 0.3 to 1 us to remove that.

Cause: two readings stood on the fit: the figure (the pulse against the fit's no-shift point)
and the start. Neither is measured in the run that the row judges.

Fix (scripts/sucil.py inlock_reading, scripts/measure.py restored_phase and beta_from_steps):
- P, the phase that each pulse restores, is read in the in-lock run itself: the jump, at the
  pulse, between the line through the ring's upward stage-1 crossings before it and the line
  after it, each window at its own period, read from 1.2 ns after the pulse ends to 0.2 ns
  before the next starts. At tt the crossings 0.46 / 0.79 / 1.13 ns after a pulse still sit
  0.66 / 0.40 / 0.13 ps off the later line and within 0.03 ps from 1.46 ns on; the jump moves
  0.07 ps between guards of 1.2 and 2.2 ns (the in-lock run of base_tt, read here with the
  bench's functions). A window whose crossings leave its line by more than 0.2 ps fails the
  reading.
- beta is measured where the trim is made, on the whole transistor deck: after the judged
  cycles the in-lock run steps the DCDL code one up, one down, then back, a reference cycle each;
  each stepped pulse's move is timed against its reference edge in the run, and beta is the
  change in the phase it restores over its move, less the ring's own move since the steps
  began. The bench fails if up and down differ by more than 30 %.
- A pulse x from the ring's crossing restores P = beta (x - x0). The pulse sits x_code from the
  crossing where the PFD balances (the trim run's own timing, pump on, injection off), and the
  pump takes the ring there, so the residual error after trim is x_code - x0 = P / beta +
  (x_code - x), read at each judged pulse with x measured in the same run from the line before
  the pulse. That is inj_err_ps; P / beta alone (this run's own offset) is printed as
  inj_err_run_ps. The transfer fit now sets only the starting vctrl (listed: its start is what
  this reading corrects for).

Check on run base_tt's in-lock run (the bench before this change, no DCDL steps; read with the
new functions, beta taken as 0.33 and 0.36 by hand): over six pulses P / beta moved from 8.1 to
10.3 ps (beta 0.33) while P / beta + (x_code - x) stayed within 4.20 to 4.41 ps; with beta 0.36
(the slope of P against x over the first pulses, 0.36 to 0.38) within 3.53 to 3.56 ps. The
balance-referred reading does not move while the run's own offset does.

What the first runs with the steps gave is in doc/loopbench.md, section 12. At ss the ring does
not settle between pulses: a slow oscillation of about 0.27 ps amplitude (period about 2 ns)
remains in every window after 1.2 ns, the jump moves from 1.06 to 0.73 to -0.05 ps with guards of
1.2, 1.5 and 1.8 ns, and the reading fails its 0.2 ps line check there; the figures at ss in
section 12 come from a scratch rerun with that check at 1 ps, and are not sound.
