# osc bench: "timestep too small" in a tuning run at the fp crossing

Seen (osc bench, schematic, transistors): `OSC_JOBS=1 signoff sim -j 1 signoff/sucil.toml osc
--corner ff --at rscale=1.15 --at cscale=1.1 --at temp=-40` (run xing_osc_fp0: fast devices at
-40 C and 0.735 V with R and C 15 % and 10 % high, the fp crossing of doc/crossings.md): the
tuning run tune4b (bands 8 to 15 at vctrl 0.53 V, the window's upper end) stopped at 5.97 ns with
"TRAN: Timestep too small ... trouble with node vctrl", after its operating point and 3.5 ns of
oscillation; bands 8 to 15 then had 4 of 5 vctrl points and the bench gave no range figures
there.

Cause: the same as in run osc_tt_B (doc/osc-design.md, "cost"): the tuning runs' step is 1/50 of
their fastest cycle, capped at 10 ps; at the slowest bands and the largest swing the step stands
at the cap, and there ngspice's step control gave up at vctrl (the bench's 100 ohm source into
1 pF, which repbias and every tail load) at one edge. Taken as numerical, not a circuit fault:
the same decks at the other crossings and corners ran through, and the rerun at half the step
must pass every check of the bench.

Fix: run_deck runs a deck that stops this way once more at half the step (step_failed,
with_half_step in scripts/osc.py; the first log kept as NAME.op1.log and a note printed); the
cap itself is kept, so every run that passes is the same deck as before. Tests:
tests/test_osc_cost.py. The fp crossing was then rerun (xing_osc_fp, doc/crossings.md).

Second failure, of the fix itself: the first rerun (xing_osc_fp1) stopped the same way, with no
rerun: step_failed looked for "time : ", the form of the bench's own error message, while
ngspice's log says "time = 5.96771e-09, timestep = 1.25e-23". The pattern now takes either form,
and the tests feed ngspice's own line.
