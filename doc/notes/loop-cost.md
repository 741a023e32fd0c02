# loop: the whole transistor deck ran ~20x slower than the budget allows

Seen (tt, 09:00 UTC blocks): the loop bench's first free run (18 ns, the whole deck) had not
finished after 8 CPU minutes. Scratch copies of that deck, each 0.5 ns of transient at the one
step (1.667 ps), operating point included, one thread, measured on this machine while loaded:

| deck (tt) | solver | CPU s |
|---|---|---|
| whole deck, phsnap and fabric drivers as signoff/kit .sp | Sparse (ngspice default) | operating point unfinished after 6 min |
| whole deck, operating point by optran | KLU | 102 |
| phsnap stand-in, fabric drivers from the kit's .sp | Sparse | 101 |
| phsnap stand-in, fabric drivers from the kit's .sp | KLU | 52 |
| phsnap stand-in, fabric drivers from the kit's .cdl | KLU | 10.0 |
| phsnap stand-in, no fabric drivers | KLU | 9.4 |

Cause: the cost sits in the kit cells' extracted parasitics, not in the IP's own transistors.
The deck holds 2282 transistors but 14848 resistors and 14645 capacitors, nearly all from the
kit's extracted cells: phsnap's 24 flip-flops and inverters (10264 resistors), the 24 fabric
drivers (2736) and the PFD's flops (1823). ngspice here uses Sparse 1.3 unless told otherwise.
An operating point by transient (optran) is quick but does not hold the .ic nodes, so the
rings start from their DC point: not usable.

Fix, as far as this bench goes: the fabric drivers (outside the loop, on vddf, 10 fF each) from
the kit's own schematic netlist (.cdl, the same four transistors a cell, no layout parasitics),
which costs almost nothing (10.0 against 9.4 s). KLU was tried in every deck and dropped: on
the lean deck it gains little (9.4 against 11.9 s), and its operating point failed at vctrl
0.34 V (singular matrix in the injection switch and the PFD's flops, then gmin and source
stepping and optran all failed) where Sparse converges.
Open: phsnap from signoff's netlist (24 extracted kit flops) still adds about 50 s per 0.5 ns,
about five times the rest of the IP: the whole settled run (~130 ns) would take hours. Its
owner's choice of flop decides this; hand-written transmission-gate flops like div's and
pmux's cost little. Until then the loop runs at tt that feed a figure name phsnap's stand-in in
their output (benches/behav/phsnap.sp), and the row is not met on the whole transistor deck.
