# osc bench: the start runs with the retimer cost more than the bench's whole budget allows

Seen: `signoff sim signoff/sucil.toml osc --corner tt --out build/osc_tt_E` (kicks requested
through kicksync): cpu_s 912 at tt, of which the ten start runs took 550 s (tuning 286, scan 54,
fixed 21), against 345 s for the starts in the osc bench before the retimer (run osc_tt_D,
doc/osc-design.md) and the issue's 10 minutes for the whole bench a corner.

Cause: the starts now follow the logic's timing and the retimer's: both requests high for one
reference period (4 ns), kick_req[1] one period after kick_req[0], then the phase buffers'
recovery from the held levels before the order is read (T_SETTLE): about 16 ns a map start at
5 ps (3200 to 3400 points each, 35 900 for the ten starts with the 42.6 ns supply ramp), at
about 15 ms of CPU a point (ngspice's matrix load is nine tenths of it: 4.7 Newton iterations a
point, 4 ms each, scratch rerun of start_right with `rusage all`). With kicksync in place the
start decks cost 15.3 ms a point against 12.3 ms for the tuning decks (run osc_tt_E's logs).

Tried:
1. A step of 1/50 of the start band's cycle (6.5 to 8.4 ps) instead of 5 ps: tt, ss and ss -40 C
   ran (runs osc_ss_E, osc_ssc_G; start CPU 393 and 419 s) but at ff three map starts stopped
   with 'timestep too small ... trouble with node vctrl' at the kicks' release (run osc_ff_G,
   6.5 ps, with and without pivrel). Back to 5 ps.
2. KLU in place of the default sparse solver on a start deck (scratch, start_right at tt):
   25.1 s against 26.5 s, within the machine's run-to-run spread; not taken (it also broke the
   operating point of a tuning deck at ff before: doc/notes/kick-cold-op.md).
3. A shorter order window (the longer of 1 ns and 3.05 periods, was 2 ns): taken, but the
   settle before it grew by 1 ns for ss, -40 C (doc/notes/oscbench-order-cold.md), so the starts
   are 1 ns longer than before, not shorter.
Not tried, as they would drop what the bench shows: a start from the held state (the map
starts differ only in their first nanoseconds, but each is an adverse start of design review
R1), fewer starts, order read at the ring nodes instead of the buffered phases (the buffers'
recovery is what the logic's order check sees), a shorter supply-ramp wait (the rings start
14.8 ns after the ramp at tt, and the repbias bench had them at 25.6 ns at ss).

Where it stands: osc_cost stays in signoff/pending with the measured figures of the bench as
committed (doc/kick-design.md, "Cost").
