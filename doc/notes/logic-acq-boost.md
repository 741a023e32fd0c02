# logic: a wider pump code during frequency acquisition cost nudges instead of time

Tried: to shorten the cold start, the pump ran two codes above the chosen one (at most code 3)
during ACQ and ACQCHK, and the chosen code took over at the coarse choice; ACQ's reset value
was cut from 160 to 112 cycles. Scratch runs of the logic bench with tb/params_tt.txt and with
the model bench's earlier ss and ff parameter files (snap_lag 22, a nudge settling half of
SETTLE).

Seen: with ACQ at 112, cold_n10 at tt took 3.012 us (a nudge), and at ss coarse_sweep needed two
nudges at 5 of 48 placements (N = 8) and 15 of 48 (N = 12), cold_n12 locked with the trim at
code 0; with ACQ kept at 160, the boost alone made cold_n10 at tt nudge (2.884 us against 2.564
without it).

Cause (the likely one; the runs did not separate the two effects): the wider loop rings (less phase margin at the higher code), and the step back to the
chosen code at the coarse choice moves the pump's static phase offset (its up and down
mismatch grows from 0.5 % at code 1 to 2.5 % at code 3, cp bench tt): the coarse choice reads a
phase a few ps from where the loop settles, and the lag margin of the coarse choice (see
"logic: the coarse choice's phsnap lag is the typical corner's") does not absorb it.

Fix: not adopted; acquisition runs at the chosen code and ACQ stays 160 cycles.
