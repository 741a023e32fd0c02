# osc_mm: over its 20 core-minutes a corner

Seen (tt, run mm_tt2, `signoff sim signoff/sucil.toml osc_mm --corner tt --out build/mm_tt2`,
commit 71b57ec, 8 seeds, beside other workers' runs on the 8 cores): cpu_s = 1964 s (32.7
core-minutes) against the issue's 20. By run: dc 0, scan 43, search 27 + 30, state 168, the
nine bias decks 32, nominal 67, the five seeds that ran through 120 to 139 s each (634 s), and
the three seeds that stopped with 'timestep too small' (doc/notes/oscmm-timestep.md) 344 s in
their stopped attempts and 616 s in their reruns at 2.5 ps. The first run mm_tt (commit
e1a222c, same seeds, same stops) took 1394 s: the same runs each took 30 to 45 % more CPU in
mm_tt2, with the machine more loaded (load average 6 to 7 of 8).

Cut: the nominal run from 6.5 to 3.5 ns (it starts at the settled state itself; 0.5 ns, then
the window): 84 to 67 s with the machine slower. Not cut, with the reason:
- the seeds' 3.5 ns of settling: the settling check read over windows ending 1.5, 1.0 and 0.5 ns
  earlier in the same runs gave 0.42 to 0.65, 0.27 to 0.47 and 0.19 to 0.31 ps against the
  0.3 ps tolerance (seeds 7001 to 7004 of mm_tt2; 0.12 to 0.27 at the end): the coupling
  nodes are still settling there;
- the 3 ns window (9 periods), whose two halves the settling check compares;
- the state run's 8 ns, from which every seed and the nominal run start;
- the loads after the buffers (pmux 382 and phsnap 390 of the 1613 devices): they set each
  buffer's load as the IP has it; port 0, which alone drives the enabled multiplexer path and
  the prescaler, is the nominal run's systematic error (q0 0.4 ps late, the ring node ph0 on
  time).

So the bench stays over 20 core-minutes: half of mm_tt2's CPU went to the three stopped seeds.
Proposed then: split each seed's run at the end of its settling (the settled part written
whole, as the state run is) so that a stop costs only its own segment and only that segment is
rerun at 2.5 ps (about 600 s less at mm_tt2's stops, estimated from its run times), or find the
stops' cause.

Built (commit 32d2cdd): each seed runs a settling segment (0 to 4.0 ns, every node written at its
end) and a measurement segment from that state (3.5 ns: 0.5 ns, then the window), each rerun
alone at 2.5 ps when it stops, the step of each printed as a figure. Run hmm_tt (`signoff sim
benches/long.toml osc_mm --corner tt --out build/hmm_tt`): 860 s of CPU and 533 s of wall, five
measurement segments stopped and were rerun (330 s with their stopped attempts), no settling
segment; the same run with whole reruns would have taken about 1200 s on that day (estimated
from its own run times), and hmm_tt about 1850 s on mm_tt2's slower day (scaled by the state
run, 78 against 168 s; an estimate). The stops' cause is still open
(doc/notes/oscmm-timestep.md). The nominal run went to the short bench osc_nom too (152 s at tt,
run hnom_tt), which the circuit fault reruns in place of osc_mm.

Later runs: ss 1149 s (run mm_ss3, seeds settling 4.5 ns, no stop: under the 20 minutes); ff
not printed (run mm_ff3 passed the bench's 40 minutes of wall with one ngspice run at a time:
nearly every run stopped and was rerun at 2.5 ps, doc/notes/oscmm-ff-timeout.md).
