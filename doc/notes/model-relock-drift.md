# model: relock after a 20 ns loss takes 200 to 900 ns at N = 8 (pulse off its no-shift point)

Seen (model bench, `signoff sim signoff/sucil.toml model --corner tt --out build/s3d_tt`, the
merged netlists; model with the RTL as its logic): relock_ns 93 to 144 ns at N = 9 to 12 but 303
to 440 ns at N = 8, against the row's 200 ns. The 1 us loss relocks in 547 ns.

Cause, from a traced rerun of the N = 8 relock run (`+trace=1`, loss starting 1/8 of a period
after a rising edge):
1. In lock the pulse sits 7.7 ps (N = 8) and 3.5 ps (N = 12) after the point where a pulse moves
   nothing (lock_inj_off_ps). Each pulse then moves the ring by g(x) T/2, about 2.8 ps a
   reference period at N = 8, and the pump's integrator settles where the free-running ring is
   off by the same amount (about 700 ppm): the two loops agree on an equilibrium that has a
   frequency offset. The trim puts samp's decision on the ring's crossing and samp leads the
   pulse centre by the sampler's aperture, so the pulse lands near the crossing, while the
   no-shift point lies 7.5 ps (N = 12) and 10.8 ps (N = 8) before it (injection runs inj12,
   inj8 of the same bench run): design review R16, the systematic difference that samp's
   timing has to carry.
2. After the reference returns, 18 reference cycles (72 ns) pass with the pump and injection
   both off (the logic's loss recovery: the loss flag, then two clean edges, then the PFD reset
   at mid-period). With the offset of (1) the ring drifts 2.8 ps a cycle, 50 ps in all, and
   the pump alone then pulls it back at the loop's bandwidth before injection returns.

Not the model's to mend: the offset of (1) belongs in samp's timing against the pulse (pgen,
R16: it moves with N and corner, so a fixed delay does not hold it), or in a trim target the
logic offsets by the band code; (2) is the logic's recovery timing. The model's own part: its
no-shift point comes from the injection runs' samples near it, which lie 9 to 20 ps apart
there (x0 by a local line -7.5 ps, by the order-2 Fourier fit -2.9 ps at N = 12): a finer
placement of the pulses around the no-shift point would tighten it.

Since then (the fit through the no-shift point of doc/notes/model-inj-fit-order.md, and the
logic's final RTL with its pump-code thresholds 9 / 14 / 20): relock at N = 8 is 187 to 204 ns
at tt (lock_inj_off 7.2 ps; runs s3f_tt's parameter file with the merged RTL, then s3g_tt),
788 to 908 ns at ss (lock_inj_off 16.8 ps, run s3f_ss), against 72 to 160 ns at N = 9 to 12 at
tt. The order of the figures follows the pulse's distance from its no-shift point, as (1) says.
With the final RTL (run s3g_tt's model, N = 8, traced rerun of its relock run, loss at the
rising edge): after the reference returns, 17 reference cycles (68 ns) pass with the pump and
injection both off; the ring drifts 1.9 ps a cycle, 34 ps in all; then the pump runs 5 cycles
before injection returns, and the phase is back within 2 ps 204 ns after the return. A recovery
that restarts the pump two or three cycles after the return would hold the drift to a few ps.

With pregen's levels of main c83b43b (runs s3i_tt, s3i_ss, s3i_ff): relock at N = 8 188 ns at tt
(lock_inj_off 7.5 ps), 1012 ns at ss (16.1 ps); at ff 132 to 200 ns at N = 9 to 12.
