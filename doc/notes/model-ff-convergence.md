# model: decks that stopped at the fast corner (ff, -40 C)

Seen (model bench, `signoff sim signoff/sucil.toml model --corner ff`, runs of this work):
1. The clock-path and divider decks' operating points failed (gmin and source stepping), with the
   multiplexer's and divider's latch recipes given as .ic.
2. The ring deck at vctrl 0.30 V: its operating point failed with fcnt on buffered phase 0
   (singular matrix at fcnt's latch nodes).
3. The PFD deck's operating point failed (singular matrix at the limiter's latch and the masters),
   with its reset state given as .ic.
4. The sampler's sweep of +-9.6 ps about the expected decision missed the decision (all 0).
5. The injection decks stopped with "timestep too small ... vctrl" at 3.33 ps, and one free run
   at its start; changing vctrl's source in the sixth digit made the same free run pass.

Cause: at -40 C the off devices leak almost nothing, so the nodes that only latches and
transmission gates hold have no DC path, and the stiff injection switch and the ring's loads on
vctrl (held through 100 ohm) push ngspice's step control to its edge.

Fix: (1) the clock-path and divider decks start from initial conditions (every latch's recipe,
the phase buffers' bias, the sources holding their start value 0.3 ns); (2) fcnt moved to the
clock-path deck; (3) a 1 Gohm shunt on every node of the PFD deck (0.7 nA a node); (4) a coarse
sweep (2 ps steps over +-24 ps) and then a fine one (0.25 ps) around its flip; (5) vctrl held
through 10 ohm into C2, the injection runs at 2.5 ps at ff, and any deck stopped by "timestep
too small" runs again at 3/4 of its step (at most twice; the bench prints which).
