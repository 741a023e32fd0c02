# jitter: at ff, -40 C a stage deck found no operating point

Seen (ff, run jit_ff, `signoff sim signoff/sucil.toml jitter --corner ff`, commit 6a5db5a): the
deck of stage copies 10 to 14 stopped: "singular matrix: check nodes xqp_11.g and vdd#branch",
"... xi_13.kb", gmin and source stepping failed, "Transient op failed" (the bench's .ac needs the
operating point). The phase buffers' inputs g are joined to the held ring node only through Cc
and to their own output through Rf, and the dummy switches' kb nodes sit between devices that are
off at -40 C: nodes held only by off devices, as the model bench saw at ff (its decks carry
rshunt = 1e9 for the same reason).
Fix: the stage decks carry `.option rshunt=1e9` (4 k T / 1 Gohm = 1.6e-29 A^2/Hz a node, six
decades under the devices' noise). The failed deck, run again by hand with it, found its
operating point by source stepping and completed; the ff corner was not run again in this work (jitter_stretch has no ff figure yet).
