# osc bench: adverse starts found no operating point at -40 C

Seen: `signoff sim signoff/sucil.toml osc --corner tt --at temp=-40` stopped at the start
`start_map_s0i10` with "Transient op failed, timestep too small" after dynamic gmin, true gmin and
source stepping failed (doc/notes/oscbench-cold-op.md). Rerun here on the start decks alone
(scratch, the bench's own `deck_start`, transistors, tt models at -40 C, vctrl 0.365 V, band 2):
three of the eight map starts (map_s0i01, map_s1i01, map_s1i11) failed the same way, with
"singular matrix: check nodes xpb2.g" (a phase buffer's input node); the other five, and every
start at ss -40 C at vctrl 0.36 V, went through.

Cause: the start decks hold the 24 ring ports by .ic and let the operating point settle the
rest. Besides the rings, that operating point carries 24 phase buffers, each a high-gain inverter
whose input is AC-coupled and held at its own threshold by a 1 Mohm feedback resistor. Cold,
the devices' gain is higher and their leakage lower; Newton's first steps from the held ports
do not settle the 24 self-biased chains, and gmin stepping finds the input nodes (reached only
through Rf) singular at small gmin. Which map fails changes with the held values: Newton's
luck, not one element (as in doc/notes/injtime-op-convergence.md). It is in the adverse-start
decks: the tuning decks start from the right map and went through at -40 C in that run.

Fix: the start decks carry `.option rshunt=1e12` (scripts/osc.py START_OPTIONS): 1 pA/V from
every node to ground, against which the weakest DC path, the phase buffer's 1 Mohm, is a
million times stronger, so no voltage moves by more than about 1e-6. With it all eight map starts
found their operating point at tt -40 C (scratch, 0.2 ns runs). A .nodeset of the phase
buffers' internal nodes also worked, but it would name another block's internal nets.
The osc bench's own runs at ss -40 C with the retimer are in doc/kick-design.md.
