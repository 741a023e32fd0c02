# clkpath: the divider bench's operating point took minutes or failed

Seen: benches/div.sp with ten dividers (N = 8 to 12 at 3.0 and 3.6 GHz), each preset by .ic,
was still in dynamic gmin stepping after 10 minutes at tt; five dividers took 16 to 22 s, and
five dividers without .ic (or with .nodeset) failed ("Transient op failed").

Cause: every static latch (keeper loop) is bistable at DC; an operating point must pick each
state, and with .ic forcing and some 900 BSIM-CMG (OSDI) devices gmin stepping converges slowly
or not at all.

Fix: the block benches start from initial conditions (`tran ... uic`) with every latch node and
clock node set (the full recipes in the headers of spice/div.sp, spice/pmux.sp and
spice/fcnt.sp), the phbufs at their bias, and the ring sources held at their mean for the first
0.3 to 0.5 ns, so that every node settles before the first clock edge (see
clkpath-uic-first-edge.md). The headers also say which nodes are enough when a deck does find an
operating point.
