# pump: the first pump's up and down currents differed by 55 %

Seen: first cp.sp (sink: NMOS rvt 3-stack of 2 fins gated by vbn directly; source: PMOS rvt
3-stack mirrored from a PMOS diode stack fed by an NMOS copy of the sink): benches/cp.sp at tt,
vout 0.40 V, gave Iup 16.0 uA and Idn 9.1 uA (55 % apart, 73 % at the window's end).

Cause: on these models a 2-fin rvt device needs Vgs near 0.6 V for 25 uA a fin, so the PMOS diode
stack took 0.57 V and left vbp at 0.13 V: the NMOS reference stack under it sat in triode and
fed the source too little current. The sink, gated by vbn itself, had an overdrive near 0.3 V at
ss and could not saturate at the window's low end.

Fix: the reference stack on vbn only sets I0; a low-density PMOS diode stack (vbp) and, through a
PMOS copy, a low-density NMOS diode stack (vb2) bias the source and the sink, both with small
overdrive, and vbp and vb2 sit near the window's middle. Mismatch now 3.4 % worst over 0.25 to
0.45 V at tt, 5.2 % at ss, 4.1 % at ff (benches/cp.sp).
