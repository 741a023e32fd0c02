# model: three slips in the model bench's own decks and readings

1. Pump currents read with the wrong sign. ngspice's i(V) runs from the source's + node (the
   pump's output) to its - node; the first reading took UP as sourcing. The bench's check that
   every current has the expected sign stopped the run (tt). Fix: UP = -i, DN = +i.
2. The filter's preset time constant came out at 6.8 ns: the bench's vpre source had 50 ohm,
   which with the filter's 136 pF dominated the preset switches. Fix: a stiff source (1 ohm)
   where the netlist has no preset generator; with the generator (pregen) in the netlist, the
   generator itself drives vpre. A later edit named the filter's output net `lo`, which was
   already the deck's low-level source, and the preset read 0 V; renamed (lfo).
3. The divider's ratio codes were planned for input edges starting three cycles in, but the
   phase buffer runs from the first cycle: a code change then fell 30 ps before a load edge.
   Fix: the plan counts input edges from the first cycle, so every change lands half a period
   from a load; the ratios are read period by period from the first output edge.
