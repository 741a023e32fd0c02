# jitter: the ISF fit's period was doubled

Seen (known-answer test test_isf_from_crossings_sine, before any run was used): the least-squares
fit t = a_r + n T/2 + ... returns T itself as the coefficient of the column n/2, and the bench
had doubled it as if it were the half period; the kicks' phases would have been read against a
6 GHz cycle. The first tt run (jit_tt1) was stopped and started again with the fix.
Fix: isf_from_crossings returns (Gamma, T), the test checks T against the synthetic ring's period.
