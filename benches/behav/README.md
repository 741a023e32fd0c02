# Behavioural stand-ins (benches only, never in the IP)

Each file here defines a subcircuit with the name and the port order of one SUCIL block, built
from B-sources and XSPICE digital models. They served to close the loop before the transistor
blocks landed. `scripts/sucil.py` uses them in two places:

- the start state: every transient of the loop bench starts (uic) from the DC operating point
  of the same deck with dcdl, pgen, sampler, pmux, div, pfd and phsnap as these stand-ins
  (the whole transistor deck's operating point does not converge; doc/notes/loop-start.md).
  Only the nodes that the real deck shares with that operating point are taken; the
  stand-ins' inner nodes are not. The transient itself then runs on the transistor blocks.
- `--behav NAMES`: those blocks are dropped from the netlist that signoff supplies and these
  are included in their place, for the whole run. The bench prints
  `# STAND-INS USED (not the IP): ...` whenever it does so.

None of these is part of the IP: they hold ideal sources, switches and delays. The ring
stand-in (tro.sp) is weak as an injection-locked oscillator (its injection did not hold lock
in a scratch test at tt) and was used only to check the bench's plumbing.
