# osc: an off band unit's node crept for microseconds

Seen: in the loop bench's free runs (doc/notes/loop-capbank-float.md): the free-running period
kept growing for tens of ns after a start. Scratch TRO run at tt, code 0 (every unit off),
vctrl 0.34 V, 40 ns, no phbufs: period 246.768 ps at 8-10 ns, 246.816 ps at 36-38 ns; the mean of
an off unit's node (n3, n0 of ring 0 stage 1 outp's bank) rose from 18 to 48 mV and from 15 to
43 mV over the same time. At ss, code 4, vctrl 0.45 V the period moved 1089 to 1093 ps over
12 ns, and the osc bench at ss refused that point as not settled (schematic).

Cause: an off unit's node floats between its capacitor and the off NMOS switch. It swings with
the output through the capacitor (to about -0.13 V on each cycle), where the off switch
conducts backwards; that one-way conduction pumps the node's mean upward, over microseconds,
and the unit's series capacitance moves with it.

Tried first: a keeper per unit, a 2-stack nmos_rvt of 1 fin from the node to vss with its gate on
the output. It held the node (period flat to 2e-5), but its low resistance loaded the output
through the unit capacitor and raised the code-0 frequency from 4.05 to 4.44 GHz. The port list
(out b0 b1 b2 b3 vss) has no vdd for a pull-up.

Fix: a linear resistor from each unit's node to vss, {R*rscale} with R x Cu = 1.6 ns (430, 215,
108, 54 kohm for 1, 2, 4, 8 units): it conducts both ways, so the node's mean settles within a
few ns, and omega R Cu ~30 at 3 GHz keeps its loss small. Same scratch run: period 240.9613,
240.9615, 240.9614 ps at 8-10, 18-20 and 36-38 ns; node means 1 mV at 38 ns; code-0 frequency
4.052 -> 4.150 GHz (+2.4 %, the bands shift with it; doc/osc-design.md has the figures after it).
