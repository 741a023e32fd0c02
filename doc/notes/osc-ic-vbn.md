# osc: an .ic on vbn stopped the rings

Seen: scratch TRO run at tt with `.ic v(vbn)=0.45` beside the phase values: vbn fell from 0.45 to
0.23 V within 1 ns, the rings stopped (every output near vdd), and vbn crept back at about
20 mV/ns (schematic).

Cause: .ic holds vbn during the operating point, which breaks the replica loop there: the
amplifier's output y settles at a rail, and on release the master discharges vbn before y can
move. y then slews at the first stage's current into its 500 fF (about 10 uA / 0.5 pF).

Fix: the start recipe in spice/tro.sp's header sets the 24 phase ports only and leaves vbn (and
everything inside repbias) to the operating point; benches/inj.sp follows it. The same slew sets
the power-up time of vbn (about 15 ns at tt in benches/repbias.sp).
