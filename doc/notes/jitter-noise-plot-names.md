# jitter: the stage's .noise results were not written ("no such plot named noise1")

Seen (tt, run jit_tt1, `signoff sim signoff/sucil.toml jitter --corner tt`): the stage deck ran
its 24 noise analyses, but every `setplot noise1` / `wrdata ... onoise_spectrum` failed, and the
bench stopped on the log's errors. ngspice numbers its plots with one counter across analysis
types: after the two `.ac` runs (ac1, ac2) the first noise analysis made noise2 (spectrum) and
noise3 (integrated), not noise1 and noise2.
Fix: after each `noise` command the deck selects `setplot previous` (the spectrum; the current plot
is the integrated one), whatever the numbering; the path deck prints onoise_total from the
current plot. The reader refuses a missing or garbled spectrum (tests/test_jitter.py).
