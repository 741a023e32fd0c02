# loop: the start-state operating point fails once kicksync is in the analog top

Seen (tt, `signoff sim signoff/sucil.toml loop --corner tt --out build/s3_tt1`, the merged
analog top with kicksync and pregen): the bench's first deck, the operating point of the deck
with dcdl, pgen, sampler, pmux, div, pfd and phsnap as stand-ins (start0, preset closed at
pre_sel 0), went through dynamic and true gmin stepping and source stepping, all failed, and
then into the transient operating point. With `.option rshunt=1e10` (as kicksync's header
asks) start0 converged at once, but the next one (start1: the same deck with vctrl held at
0.3707 V, the band-search preset level, and the preset open) failed again: gmin and source
stepping, then "Timestep too small" in the transient operating point (167 s of CPU lost).
Before this, the first deck failed at once on a port mismatch: pgen gained its half-step
input (samp_half) and the pgen stand-in (benches/behav/pgen.sp) had not.

Cause: kicksync's stack nodes between two off devices (its NANDs with both inputs low while
the requests are low) have almost no conductance to anything; with 15 more such latches (the
kit flops are stand-ins in that deck, kicksync is not) Newton has no grip on them. The
kicksync header names it for ff at -40 C; here it shows at tt as well, once vctrl is held
by an ideal source.

Tried (scratch copies of start1 in build/opdbg, tt, one thread): rshunt 1e10 with itl1 400,
gminsteps 40, srcsteps 40: failed the same way; .nodeset of every node from start0's
converged point: dynamic gmin stepping failed (stopped); rshunt 1e9: converged at once
(one Newton solve, under a second of CPU).

Fix: the start-state deck carries rshunt = 1 Gohm (1 nA/V from each node; START_RSHUNT in
scripts/sucil.py); every transient deck carries 10 Gohm (0.1 nA/V), kicksync's own figure,
which loads vctrl by 35 pA at 0.35 V against a pump of about 21 uA: well under 0.01 ps of
PFD offset a cycle. The pgen stand-in gained the half input (read and ignored) and samp's
lead before the pulse centre (samp_lead, 5.4 ps: pgen bench at tt), as the block now has.
