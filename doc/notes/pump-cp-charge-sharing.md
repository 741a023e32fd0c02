# pump: the first coded pump left 2.5 times the charge of the old pump at zero phase error

Seen: the first cp.sp with a current code had sink and source sized for code 3 (82 uA) at the
old pump's density: sink 40 fins, source 92 fins (3-stacks), steering switches 18 and 36 fins.
In the PFD-and-pump scratch deck (not committed; fb and ref edges together, charge over the comparison
at 9 ns) it delivered 0.18 to 0.27 fC a comparison at ss against 0.07 fC for the old pump (10 and
24 fins), a static phase offset of 9 to 13 ps at 20 uA. With 6- and 12-fin switches it was worse
(0.27 fC).

Cause: each steering node (ns, ps) sits at the dump follower's level while its current is dumped
and near vout when it is switched in; the charge that moves at each switching is the node's
capacitance times that difference, and the node's capacitance is mostly the drain of the current
source's top device: four times the fins, four times the charge. The switch's drop adds to the
difference (a 6-fin UP switch at 20 uA held ns 60 mV below vout at ss).

Fix: sink and source halved (20 and 47 fins), the vb2 and vbp diodes with them, the 18- and 36-fin
switches kept: 0.150 fC at ss and -0.033 fC at ff (scratch deck); code 3 still reaches the
window's ends within 4 to 6 % at ss (benches/cp.sp). The offset is twice the old pump's at ss; it
is constant at a corner, and the DCDL trim, made with the pump locked, takes it in. A smaller one
needs the dump level to follow vout (an amplifier), which this pump does not have.
