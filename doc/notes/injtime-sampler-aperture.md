# injtime: the sampler's decisions stayed 0 across the chosen code in the loop (R10)

Seen: the loop bench's last check run at tt (N = 12, selection 18, codes 10, 16, 13, 10 around
the code chosen from the free runs' crossing times) printed q = 0 at all four codes while the sign
of the main ring's stage-1 differential at samp's edge changed across them (design review R10).

Runs (schematic, transistors): the trim bench (benches/trim.sp, the blocks in place: the rings,
the reference through the IP's input buffer, the DCDL, pgen, the sampler on r0/r12 and phsnap's
clock input on samp; injection off), `signoff sim signoff/sucil.toml trim --corner tt`: one
reference edge for each of the codes 0 to 31, the reference period set to a whole number of ring
periods so that only the DCDL moves samp against the ring.

- The sampler works in place: its decision changes once over the 32 codes (0 up to code 6, 1
  from code 7 on; once at ss and ff too), and agrees with the waveform at the instant it
  effectively samples.
- The waveform's sign at samp's edge (vdd/2) changes once too, but at code 16: nine codes later.
  A vernier run at code 7 puts the decision's flip at samp 9.43 ps before the rising crossing
  (pgen as landed; 9.49 ps with this cut's pgen, 13.64 ps at ss, 7.21 ps at ff).

Cause: a StrongARM does not decide at its clock's mid-swing. Its tail turns on as samp rises, the
input pair integrates the input for several picoseconds, and the latch resolves on what it saw
then: at tt it decides as if it sampled 9.4 ps after samp crosses vdd/2, nine DCDL codes
(1.06 ps a code at tt). The check run spanned three codes either side of the code that put samp
itself on the crossing, so the sampler's own instant lay past the crossing at every code; for a
falling crossing (outp falling through outn) that is q = 0 four times, as seen. Nothing in the
sampler is broken; the check assumed that it samples at samp's edge.

Fix:
- The aperture is part of the sampling instant. The trim bench measures it in place at every
  corner (trim_flip_samp_ps), and samp's timing in pgen is set against it (with the point where
  a pulse moves nothing, design review R16: doc/notes/injtime-noshift.md).
- A check of the sampler in place must span more than its aperture: the trim bench sweeps every
  code and fails unless the decision changes exactly once (a stuck sampler fails it, as the
  logic's DCDL search must, design review R19).
