# osc bench: adverse starts found no operating point at -40 C

Seen: `signoff sim signoff/sucil.toml osc --corner tt --at temp=-40` stopped at the start
`start_map_s0i10` with "Transient op failed, timestep too small" after dynamic gmin, true gmin and
source stepping failed (doc/notes/oscbench-cold-op.md). Rerun here on the start decks alone
(scratch, the bench's own `deck_start`, transistors, tt models at -40 C, vctrl 0.365 V, band 2,
before the retimer): three of the eight map starts (map_s0i01, map_s1i01, map_s1i11) failed the
same way, with "singular matrix: check nodes xpb2.g" (a phase buffer's input node); the other
five, and every start at ss -40 C at vctrl 0.36 V, went through. With the retimer in the decks,
every start at ff (-40 C) failed, the supply-ramp start too (under uic, at its first step).

Cause, two of them, both in the adverse-start decks:
1. The start decks hold the 24 ring ports by .ic and let the operating point settle the rest,
   which includes 24 phase buffers, each a high-gain inverter whose input is AC-coupled and held
   at its own threshold by a 1 Mohm feedback resistor. Cold, Newton's first steps do not settle
   the 24 self-biased chains, and gmin stepping finds their input nodes, reached only through Rf,
   singular. Which map fails changes with the held values (Newton's luck, as in
   doc/notes/injtime-op-convergence.md).
2. kicksync's NAND and NOR gates have stack nodes between two devices that are both off in the
   held states (a NAND with both inputs low). At -40 C the ff models' leakage leaves such a node
   with no conductance the matrix can pivot on. kicksync alone at ff found no operating point,
   with its request high or low; bisected to the gate stacks: with a 1 Gohm resistor on the stack
   node of the first NAND, the same deck converged.

Fix: the start decks carry `.option rshunt=1e10` (scripts/osc.py START_OPTIONS): 0.1 nA/V from
every node to ground. The weakest DC path it parallels is the phase buffer's 1 Mohm, 1e-4 of it,
which moves that node by under 0.1 mV. With 1e12 (tried first) the phase buffers' case went
through but kicksync's did not; with 1e10 kicksync alone converged at ff with its request high
and low, and every start (right map, map_s1i01, map_s0i10, all in phase, ramp) found its
operating point at ff (scratch, 0.3 ns runs). KLU, tried for speed, failed the operating point
of the tuning-style deck at ff and is not used. The osc bench's runs at each corner, and at ss
-40 C, are in doc/kick-design.md.
