# loop: the trim's sampler did not flip over its three codes (pending trim_sampler)

Seen (CI run of commit ca1568a, loop bench at tt, schematic): the trim run stepped the DCDL
codes 15, 17, 16 around the timing's prediction (15.76), and the sampler read 1 at all three,
each agreeing with the sign of stage 1's differential an aperture after samp, so the code came
from the timing (dcdl_code_sampler = -1, sampler_flip = 0). Read afterwards from that run's own
waveforms (trim_a.txt, trim_b.txt and every run that stepped codes, in the run folder):

| | code 15 | code 16 | code 17 |
|---|---|---|---|
| samp - reference pin, trim_b (whole deck, 200 points a cycle) | 141.03 ps | 142.05 ps | 143.04 ps |
| the sampler's decision (samp + 10.35 ps) - stage 1's falling crossing | -3.59 ps | -2.29 ps | -1.47 ps |
| the bench's code table (bit fit) | 140.37 ps | 142.01 ps (measured) | 142.02 ps |

So the sampler worked in place, and the flip lay near code 18.5, where the table put it at
15.76. Two causes:

1. The bit fit of the code table took the ring deck's runs at 100 points a cycle (added in the
   session before, for ff: doc/notes/loop-dcdl-codes.md) as if they were at 200. samp comes
   about 1 ps later at the coarse step (code 16 on the whole deck: 143.48 ps in the 100-point
   runs settled and pump, 142.05 ps in the 200-point runs inlock and pump_half), and those runs
   timed mostly even codes (16, 8, 4, 2, 12, 20), so the fit took their offset into the LSB's
   weight: 0.41 ps instead of about 1 ps, and code 17 came out equal to code 16.
2. The crossing was carried from the check run's last crossing to the trim run's decision
   with the mean of the check run's last three periods (333.393 ps), which swing by about
   0.05 ps with the activity of each reference period; the trim run itself runs at the
   operating point corrected to 3.0 GHz (333.333 ps). Over the nine periods to the first
   decision that put the crossing 0.5 to 0.7 ps late.

Fix (scripts/sucil.py): the code table's fit has a constant for the codes timed at the coarse
step, as it has one for the ring deck (code_delay), and the crossing is carried at T_OUT
(code_for_samp). Replayed on the same run's timings: the table gives 141.08 / 142.01 / 142.97
ps at codes 15 / 16 / 17 (fit residual 0.11 ps, was 0.68), and the prediction 18.75, so the
trim would step codes 18, 20, 19 across the flip. tests/test_sucil.py holds a known-answer
table with unequal bit weights, ring-deck and coarse-step offsets, and the CI run's codes.
The loop runs with this change are recorded in doc/loopbench.md.
