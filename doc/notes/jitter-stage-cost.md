# jitter: the stage's 24 bias points in one deck took 67 s of CPU

Seen (tt, the stage deck of run jit_tt1 run again by hand with `ngspice -b`, one thread): 24
copies of the stage in one deck, 24 .noise analyses at 5 points a decade: 66.7 s of CPU. Each
.noise solves the whole deck (all 24 copies) at every frequency, so the cost grows as the square
of the copies. The first tt run had already spent 635 s of CPU before this deck (the ISF run at
2 ps with 4 periods between kicks, the injection runs, the ring fit), over the 10-minute cost.
Fix: the copies in 4 decks of 6, run two at a time (a sixteenth of the solve work), 2 points a
decade (the spectra are white plus 1/f and are interpolated log-log); the ISF run at 2.5 ps with
3 periods between kicks (26.8 ns against 36.5 ns at 2 ps). Cost at ss: doc/jitter.md.
Since commit ca63c50 the copies run one a deck (doc/notes/jitter-ff-op.md): each alone costs 0.2
to 0.4 s of CPU.
