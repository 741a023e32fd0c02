# logic: the bench ran on parameters older than the design

Seen: after the oscillator, pgen, the pump code, the preset generator and kicksync were merged,
`signoff sim signoff/sucil.toml logic --corner tt` gave failures = 4 of 21 cases: cold_n11 (the
DCDL search ended at code 0, and in lock the sampler read 0 ones in 1 us with the trim at the
end of the range), order_retry (no retry counted), no_false_loss (fb and refi 7.45 ps apart
against the case's 5 ps), and the fourth check of cold_n11.

Cause: the bench took model/params_tt.txt whenever that file existed. That file is the model
bench's tt run from before the merges: the old rings (Kvco about twice today's), pgen's old samp
timing, no pump code (every code the same current), preset levels estimated with a 0.63 ns time
constant (pregen's is 20 ns). With those figures the coarse choice put the crossing at the low
end of the DCDL range at N = 11, and the trim had no room. order_retry failed for another
reason: the bench cleared its planted kick failure 14 ns after the kick requests rose, but the
plant (following kicksync) judges a kick after the request falls and the ring is released, so
the first kicks already took.

Fix: the bench reads tb/params_tt.txt, typed in from the block benches' runs of the design as
merged (tb/params_tt.py names each run; blocks unchanged since the model bench's run take that
run's figures, typed into the generator); order_retry clears the planted failure after the
second request falls and the release has been judged. A test checks that tb/params_tt.txt is
what its generator writes, and a known-answer test that the sampler's decision sits where the
trim and inj benches put it (0.685 ps before the no-shift crossing at N = 12). Result: failures
= 0.
