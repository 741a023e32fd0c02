# osc: the first injection switch was too weak (beta 0.06)

Seen: benches/inj.sp at tt, 3.04 GHz, injsw PMOS of 4 fins (lvt): beta = 0.063; a pulse 39 ps
late removed under 2 % of the error (schematic).

Cause: 4 fins were sized by guess. With |Vgs| near 0.5 V their on-resistance, against the ~35 fF
of each stage-1 node, gives a time constant well beyond the 90 ps pulse, so the pulse barely
pulls the crossing; and the whole coupled oscillator (three rings) has to move with it.

Fix: 24 fins (scratch runs of the same deck: 16 fins gave beta 0.23, 32 gave 0.39); the dummies on
every other stage grew with it, so all outputs stay equally loaded. benches/inj.sp with 24 fins
and the final cells: beta 0.323 (tt), 0.277 (ss), 0.298 (ff) near 3.1 GHz.
