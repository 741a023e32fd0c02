# loop: no DC operating point for the whole transistor deck

Seen (tt, blocks as of 09:10 UTC, phsnap's stand-in): the free run at vctrl 0.34 V stopped
with "The operating point could not be simulated successfully": dynamic and true gmin
stepping, source stepping and the transient operating point (optran) all failed, with
"singular matrix" warnings at internal nodes of the DCDL's MOS-gate loads, the main ring's
injection switch, the multiplexer and the PFD's kit flops. The same deck with .ic removed, with
`.option rshunt=1e12`, with KLU, or with .nodeset from a converged neighbour, failed the same way.
Bisection (operating point only, scratch decks): with the DCDL, or the pulse generator and the
sampler, as stand-ins it converged in 2 to 6 s; with all of them real it did not. The tro,
repbias and phbuf deck alone converges in 1 s.
optran alone converges but does not hold the .ic nodes: the rings start from their DC point.

Cause: not found in the time there was. The failure moves with small changes of the deck
(vctrl 0.32 V converged once, 0.34 V did not), which points at Newton's luck on a deck of
~2300 BSIM-CMG devices with several bistable flops, not at one block.

Fix (bench): every run starts with `uic` from a start state: the operating point of the same
deck with dcdl, pgen, sampler, pmux, div, pfd and phsnap as stand-ins, held at the rings'
start recipe (it converges in about 1 s), less the stand-ins' inner nodes, plus the recipes of
the rings, the capbanks' floating nodes, the divider and the multiplexer. The real blocks'
inner nodes that the stand-in operating point does not hold start at 0 V and settle within the
first tens of picoseconds (gates, flops); the rings' frequency then relaxes for about 8 ns
(from 1.8 % off to within about 1e-4, scratch run at tt), so free runs measure from 10 ns; the
settled run closes the loop at 7 ns and is judged on its last 10 of 20 reference cycles. Every run of the bench starts this way, so the free runs and the settled run share
their start.
