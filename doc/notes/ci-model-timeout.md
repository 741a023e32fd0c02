# CI: the model and osc benches passed their time-outs on a slow day

Seen: the landing CI run of commit a9d450f failed after 103.5 minutes: SIGNOFF FAIL, the spec
check failed and the faults check reported spec:divider_ratios failing without the fault too
(its printed output, read here, names neither the failed rows nor the corner). In the CI run of
commit d5ad88a the day before (stopped by hand at 70 minutes) the model bench at tt was stopped
by signoff at its 25-minute time-out in its injection run inj12 (12 minutes of wall there), and
the osc runs ended after 36 to 40 minutes against their 40-minute time-out.

Cause: this machine ran about twice as slow as on the day of the CI run of commit ca1568a (the
same benches took 1.8 to 2.0 times the CPU run for run in the CI run of commit 518a52f), and the
osc and model benches shared the cores at the same priority, so their healthy runs reached time-outs
set with little margin over the earlier days' 15 to 22 minutes.

Fix (commits 858a3ad, 518a52f): the osc and model benches' ngspice at nice 10 (was 5), the model
bench's block stage three decks at once (was two), the time-outs 60 minutes for osc and 40 for
model, each with its reason in signoff/sucil.toml; the model bench runs the divider's deck first
and stops there on a slip, so the divider fault's reruns take 75 s a corner (patched scratch
copy at tt) instead of the block stage. The CI run of commit 518a52f then passed: model 26.8 to
31.8 minutes, osc 37.7 to 41.9, faults 77 s; the whole run 96 minutes and 476 CPU-minutes, still
over the 60 minutes and 360 CPU-minutes that CI must keep (pending loop_cost; doc/ci-time.md).
