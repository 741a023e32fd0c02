# injtime: samp does not mark the point where a pulse moves nothing at ss (R16)

Aim (design review R16): the DCDL trim with injection off ends where the transistor sampler's
decision flips; that must be the point where an injection pulse moves nothing (the no-shift
point, the spur's minimum), within 0.7 ps, at every corner. The difference between the flip and
the no-shift point is built into samp's timing in pgen.

Runs (schematic, blocks in place, benches/inplace.inc; N = 12 near 3.0 GHz, N = 8 near 2.0 GHz):
- no-shift point: the inj bench (`signoff sim signoff/sucil.toml inj --corner C`), pgen's own
  pulse through the DCDL on gb, one pulse per run at offsets over the half period, the phase
  shift read 4 and 5 periods later against a run without the pulse; inj*_noshift_ps is the
  pulse centre minus the undisturbed rising crossing where the shift is zero,
  inj*_noshift_samp_ps the same for samp's edge;
- the sampler's flip: the trim bench (`... trim --corner C`), injection off, 32 codes then a
  vernier of 0.3 ps steps at the flip: trim_flip_samp_ps is samp's edge minus the crossing
  where the decision flips;
- residual = flip minus no-shift, both as samp minus crossing: the trim leaves the pulse that
  much early (negative) or late (positive) of the no-shift point.

What each term does (figures below):
- The sampler decides as if it sampled an aperture after samp crosses vdd/2: 9.5 ps at tt,
  13.5 ps at ss, 7.3 ps at ff. It scales with device speed exactly as pgen's inverter delays do
  (ratio to tt 1.42 and 0.77; pgen's width 1.40 and 0.73), so a lead of samp over the pulse
  built from inverter delays in pgen cancels it at every corner to a few tenths of a ps.
- The no-shift point itself (pulse centre minus the undisturbed crossing) is -4.55 ps at tt,
  +1.16 ps at ss and -2.30 ps at ff at N = 12, and -4.79 / -1.56 / -3.79 ps at N = 8: it moves
  by about 6 ps across the corners and, at ss, by 2.7 ps between N = 12 and N = 8. It depends on
  the pulse's width (at ss, 76 ps instead of 110 moved it by -3.2 ps; at tt, 66 ps instead of 79
  by +0.5 ps; at ff, 74 instead of 58 by -0.2 ps: scratch runs of the inj deck at N = 12 with
  pgen's chain shortened or lengthened) and on the ring and the switch (the injection's strength, beta, is 0.32 at tt, 0.26
  at ss). No delay built from inverters follows it: it is latest at ss (slowest), earliest at tt,
  in between at ff.

Attempt 1 (as landed: samp at the pulse's centre, taken from the chain's midpoint): residual
-3.1 ps at tt, about -11 ps at ss (coarse sweep), -4.1 ps at ff (N = 12): the sampler's aperture
was not in samp's timing at all.

Attempt 2 (this cut: samp taken two chain stages earlier, then a fast path through the half-step
stage; samp leads the pulse centre by 5.4 / 7.6 / 4.0 ps at tt / ss / ff in the pgen bench):
samp's lead scales with the aperture. Residual (doc/injtime-design.md, "samp against the no-shift
point"): +0.69 / -7.11 / -0.76 ps at tt / ss / ff at N = 12, +0.94 / -4.42 / +0.77 ps at N = 8
(the sampler's flip near 2.0 GHz measured at tt only, -9.44 ps; at ss and ff N = 12's): at tt
within the budget, at ff 0.06 ps over it, far outside at ss, where the no-shift point sits about
6 ps later than at tt. samp's lead is balanced between tt and ff; a larger lead moves ss towards
zero only by moving tt and ff out (a lead scaled to bring ss to zero leaves about +-3.5 ps at
every corner).

Attempt 3 (scratch: the pulse width held near 75 ps at every corner by the chain's length, as
a corner-stable width circuit would hold it): the no-shift point at N = 12 came to -4.0 ps (tt,
66 ps), -2.1 ps (ss, 76 ps), -2.5 ps (ff, 74 ps): a spread of 2 ps instead of 6. With the
sampler's flip as above and the best lead that scales with device speed (7.1 ps at tt), the
residual would still be +1.6 / -1.6 / +0.5 ps at tt / ss / ff: the budget is missed at tt and ss
even then, and a width that holds over the corners is a circuit of its own (a delay biased to
track the reference or the rings), not built.

Why not: the no-shift point moves with the corner for reasons in the ring and the switch (how
far the stage-1 differential is held off zero while the switch is on, how the next stages and
the auxiliary rings carry the disturbance), by more than the budget, and not in step with any
delay that pgen can build; the sampler's aperture is cancelled, the no-shift point's own spread
is not. A static samp cannot mark it within 0.7 ps at tt, ss and ff.

What would: an offset applied after the trim that knows the corner and N, e.g. a small samp
offset code in pgen (the half input widened to two or three bits) set by the logic from a table
indexed by the band code and N that band search leaves (the band that reaches N x 250 MHz tells
how fast the rings are); or a trim that reads the injection's own effect (the ring's phase just
before and after a pulse) instead of the crossing. Neither is built in this cut.
