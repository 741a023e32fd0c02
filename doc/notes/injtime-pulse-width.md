# injtime: the pulse read as 135 ps in the loop; what injection does to the injected node (R20)

Seen: design review R20 reads pgen's pulse as about 135 ps (0.4 T) in the tt loop, against 79 ps
in its bench.

Runs (schematic, tt; pulse_b at gb, vdd/2 to vdd/2):
- the whole transistor deck (spice/sucil_ana.sp as the loop bench writes it, the loop's operating
  point: vctrl 0.344453 V, band 3, selection 18, DCDL code 13), injection on, pump off: 78.6 and
  78.4 ps (scratch run of the loop bench's own deck writer);
- the loop bench's settled deck (pump and PFD on, injection switched on at the loop's T_ON), run
  for two reference cycles past T_ON: 78.45 and 78.49 ps;
- the blocks in place (benches/inplace.inc: rings, DCDL, pgen, sampler): 78.3 ps (inj bench).

The pulse at gb is 78 to 79 ps in every one of them, as in the pgen bench: pgen's width does not
change in the loop, and nothing in its chain depends on the loop's state. The 135 ps could not be
reproduced at the pulse's own node.

What is wider is the injected node's disturbance. While gb is low the PMOS switch holds the
stage-1 differential r0 - r12 at about 50 mV (the stage's tail current through the switch's
on-resistance), with the sign of the stage's input, not at zero; after gb rises the stage needs
another 30 to 40 ps to regain its natural slope. The stage-1 waveform is so disturbed over about
110 to 120 ps around each pulse, and a width read on the ring rather than at gb gives a figure of
that size. The same clamp makes a timing error read from stage 1's zero crossing with injection
on meaningless: the crossing falls a few picoseconds after the clamp begins, wherever the pulse
is. In a pulse run at the point where the pulse moves nothing (tt, 3.08 GHz, pulse centre 4.8 ps
before the undisturbed crossing), the stage-1 zero crossing came 16.2 ps before the pulse centre:
a run timed perfectly reads 16 ps. The loop bench's inj_err_ps (nearest stage-1 zero crossing with
injection on, minus the pulse centre) reads mostly this; its 21.6 ps at tt is not the injection's
timing error.

Fix:
- The injection's timing is read against the ring's undisturbed crossing, the crossing the ring
  would have had without that pulse: in the inj bench from a run without the pulse; in a locked run
  by extrapolating the main ring's stage-1 crossings from the cycles before the pulse (the ring has
  recovered from the last pulse by then). The target is the point where a pulse moves nothing,
  not the crossing (design review R16; doc/notes/injtime-noshift.md).
- The inj bench now drives gb with pgen's own pulse through the DCDL and prints the pulse width in
  place (inj12_width_ps, inj8_width_ps) at every corner.
- Ending the pulse from a ring phase was considered and not done: doc/injtime-design.md, "Pulse
  width".
