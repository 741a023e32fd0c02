# loop: kit cells in the loop bench's decks failed to load

Seen: the first deck of `scripts/sucil.py` (behavioural stand-ins, tt) stopped with
"could not find a valid modelname" on the kit inverters of the reference driver.

Cause: the kit's netlist (asap7sc7p5t_28_R.sp) writes its transistors as `M...` with `W=`; the
models here are OSDI (bsimcmg), whose instances must start with `N`, and take the width from
`nfin`. The sign-off command rewrites the kit cells that it supplies for a leaf cell, but the
loop bench also needs kit cells at its own level (the IP's reference input buffer, the 24
fabric drivers, the bench's reference driver), which no leaf cell brings.

Fix: `sucil.py` copies each kit cell it needs (and the parasitic subcircuits the cell calls)
from the kit's netlist, skipping any that the sign-off netlist already defines, and writes its
transistors as `N...` without `W=` (kit_cells, osdi_devices; tested in tests/test_sucil.py).
A first version also turned blank lines into lone `N` lines; the test now checks that too.
