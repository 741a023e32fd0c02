# kicksync: dummy loads on the unused phase inputs

Seen: kicksync takes all 24 buffered phases so that each phase buffer carries the same load.
1. First dummies, bare MOS gates (NMOS 5 fins and PMOS 2 fins, drain, source and bulk on a
   rail): the scratch kicksync bench at ff found no operating point ("singular matrix: check
   node n.xks.nd9p#t", an internal node of the OSDI model).
2. Then an inverter of the same fins whose output carried only its wire load: every start deck
   of the osc bench stopped after 40 to 180 ps with "Timestep too small ... trouble with node
   vctrl".

Cause: 1. a device whose terminals other than the gate sit on one net gives the model's
internal nodes no DC path the matrix can pivot on (doc/notes/injtime-op-convergence.md saw the
same). 2. An inverter with 5 NMOS fins into a few tenths of a femtofarad switches in a fraction
of a picosecond; 22 such nodes on every phase edge drove the trapezoidal step control to its
floor.

Fix: each dummy is an inverter (5 NMOS, 2 PMOS fins: the gates a channel hangs on its phase)
whose output carries the load of a channel's clock node, 1 fF x cscale plus the wire. Both the
osc bench's start decks and the kicksync bench then run at tt, ss and ff.
