# logic: the coarse choice landed a step off and cost a nudge

Seen: logic bench on the model (typed tt parameters), cold start at N = 9: the DCDL search found
no flip at the selection the coarse choice gave, nudged it one step and locked 3.047 us after
calibration started, over the 3 us limit (the other N locked in 2.48 us).

Cause: the crossing position read from the phsnap word comes from the run's last riser and last
faller: the last edges before the sampling instant, so on average half a step early, and up to a
whole step. With the move rounded to whole steps the crossing could land a step from the middle
of the DCDL's range; at N = 8 and 9 a step (20.8, 18.5 ps) is most of the range (31 ps at tt).

Fix: the crossing is taken half a step later than the word says (rtl/sucil_ctrl.sv, p2_pred),
and a nudge settles 3/4 of the coarse move's time (it moves one step). Rerun: no cold start and
none of the 96 placements of case coarse_sweep needed a nudge; all locked in at most 2.505 us.
