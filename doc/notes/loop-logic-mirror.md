# loop: the bench's copy of the logic's pump-code thresholds was stale

Seen (reading rtl/sucil_regs.sv against scripts/sucil.py after the logic's slow-corner work):
the loop bench chooses the band and the pump-current code as the logic does, from its own
copies of the logic's reset values, and held T0 T1 T2 = 12 18 27 and band_tol = 6 while the RTL
had 9 14 20 and 12 (now 10 14 20). At tt the bench read a gain count of 14 and set code 2 where
the logic's rule (12 G against T N) gives code 1; at ff 15, code 2 against 1; at ss 9, code 3 in
both. The band choice does not read band_tol (only whether an end band is bracketed), so the
bands were the logic's.

Cause: two copies of one rule, the second not updated when the first moved.

Fix: the bench's values are the RTL's (GAIN_T, BAND_TOL), and the bench's test holds them to
10 14 20 and 12. Runs of the loop bench before this note set the pump code from the old values
(lt1 and earlier at tt and ff). Still two copies: the bench runs no RTL.
