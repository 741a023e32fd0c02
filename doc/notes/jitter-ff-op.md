# jitter: at ff, -40 C a stage deck found no operating point

Seen (ff, run jit_ff, `signoff sim signoff/sucil.toml jitter --corner ff`, commit 9cfd1dd): the
deck of stage copies 10 to 14 stopped: "singular matrix: check nodes xqp_11.g and vdd#branch",
"... xi_13.kb", gmin and source stepping failed, "Transient op failed" (the bench's .ac needs the
operating point). The phase buffers' inputs g are joined to the held ring node only through Cc
and to their own output through Rf, and the dummy switches' kb nodes sit between devices that are
off at -40 C: nodes held only by off devices, as the model bench saw at ff (its decks carry
rshunt = 1e9 for the same reason).
First fix (commit aed015a): the stage decks carry `.option rshunt=1e9` (4 k T / 1 Gohm =
1.6e-29 A^2/Hz a node, six decades under the devices' noise). The failed deck, run again by hand
with it, completed.

Seen again (ff, run jit_ff2, `signoff sim signoff/sucil.toml jitter --corner ff --out
build/jit_ff2`, commit aed015a, rshunt in place): now the deck of copies 0 to 4 stopped the same
way ("singular matrix: check nodes xqp_2.g and vdd#branch", dynamic and true gmin stepping and
source stepping failed, "Transient op failed, timestep too small"), after 784 s of CPU for the
run; the failing deck alone took about 175 s, the failed operating point being tried again for
each analysis. Cause: the operating point of several copies solved together. Each of copies 0 to
4 alone (scratch decks cut from the failed one) found its operating point by
dynamic gmin stepping and completed; neither a `.nodeset` of every phase buffer's g and a at
vdd/2 nor `gmin=1e-10` made the five-copy deck converge. A copy alone gave the same .noise
spectrum and .ac responses as inside the five-copy deck of run jit_ff2 (copy 6: equal to 10
digits) and costs 0.2 to 0.4 s of CPU, where a five-copy deck cost 1.4 to 2.0 s at ss (run
jit_ss_old, the code of commit aed015a; a .noise solves the whole deck at each frequency, once
for each copy's output).
Fix (commit ca63c50): one stage copy a deck (STAGE_GROUPS = N_KICK); rshunt kept. Run jit_ff3
(doc/jitter.md) completed at ff.
