# loop: the operating point's refinement runs and the check run were the same work twice

Seen: the loop bench's flow at tt had three free runs, then up to four refinement runs at
selection 0 one after another, then a check run at the chosen selection, then the settled run:
at about 8 minutes of wall time for each 22 ns run (whole transistor deck, one thread), the
flow before the settled run alone took over 40 minutes, and the first settled run that skipped
the check run started a whole output period off (loop-selection-period.md).

Cause: a refinement run and the check run are both free runs of the whole deck at the solved
vctrl; they differ only in the selection and the codes stepped.

Fix: after the three free runs, each check run is at the root of the frequency points and at the
chosen selection: it refines the operating point (its frequency) and gives the divider edge and
crossing times at that selection. The flow ends when the frequency is within 1e-4 and the choice
of selection holds; the settled run's reference is placed from the last check run, and the
step-halving run repeats that check run at half the step beside the settled run.
