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

- the two-run path's settling run (the bench's default, which CI runs): tro_fit.sp (the three
  rings with their phase buffers and injection as one phase oscillator) and ringdiv_fit.sp (the
  phase buffer, multiplexer and divider as one counter of the main ring's crossings with the
  whole deck's delay), their parameters fitted by `scripts/sucil.py` at the corner from the
  same bench's transistor runs and written as .param lines into the deck
  (doc/loopbench.md section 13).

None of these is part of the IP: they hold ideal sources, switches and delays. The first ring
stand-in (tro.sp) is weak as an injection-locked oscillator (its injection did not hold lock
in a scratch test at tt) and was used only to check the bench's plumbing.
