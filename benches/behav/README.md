# Behavioural stand-ins (benches only, never in the IP)

Each file here defines a subcircuit with the name and the port order of one SUCIL block, built
from B-sources and XSPICE digital models. They served to close the loop before the transistor
blocks landed, and `scripts/sucil.py` uses them in one place only: with `--behav NAMES` it drops
those blocks from the netlist that signoff supplies and includes these in their place. The loop
bench that feeds the rows (`python3 scripts/sucil.py loop`) runs on transistors; it names any
stand-in it used in its output.

None of these is part of the IP: they hold ideal sources, switches and delays.
