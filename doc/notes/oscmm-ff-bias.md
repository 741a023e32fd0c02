# osc_mm: a seed's bias deck at ff found no operating point

Seen (ff, run mm_ff2, `OSCMM_JOBS=1 signoff sim signoff/sucil.toml osc_mm --corner ff --out
build/mm_ff2`, commit 0f2cb2e, schematic): the state run (rerun at 2.5 ps after its stop,
doc/notes/oscmm-ff-state.md) went through, and then seed 7004's bias deck (the replica bias and
the 24 phase buffers alone, operating point) ended with 'Dynamic gmin stepping failed', true gmin
and source stepping failed, singular matrix at xpb4, xpb10.g and others; the bench stopped there.

Cause: the 24 self-biased inverters again (doc/notes/oscmm-vm-op.md): the seed's deck started
from the nominal deck's point as its .nodeset, and for these devices at ff the gmin path from
there found no point.

Fix: a seed's bias deck that finds no point from the nominal guess runs once more with
mid-supply on each buffer's self-biased pair (the nominal deck's own first guess). Seed 7004's
deck from ff2 with that .nodeset, and with none, each converged at once (scratch runs of the
bench's deck with its .nodeset lines changed). Rerun: run mm_ff3 (doc/osc-mm.md).
