SUCIL: cases from the second review of the plan
================================================

The second review read the plan and the specification; nothing was simulated for it. Each case
below held for the plan as written. It is put here in the project's own words, with what the
project has done about it and where it stands. Every case that is not closed stands in the
project's list of open items (signoff/pending) under the key named.

1. The start-up kick cannot be timed to a main-ring phase
---------------------------------------------------------

The plan fires a kick into each auxiliary ring "at a chosen main-ring phase", but the kick comes
from the logic on the 250 MHz reference, which knows nothing of a ring period near 0.33 ns, and no
block retimes it. A kick therefore lands at a random ring phase; with eight stable port maps,
three kicks give the right map in only about a third of starts. The oscillator bench could hide
this by timing its own kick source to the ring.

Status: still open, and listed (``kicksync``; the row ``phase_order``). Shown by the oscillator
bench, which fires its kicks at fixed times that know nothing of the ring: 24 ports out of order
after the adverse starts at tt, ss and ff (``signoff sim signoff/sucil.toml osc``). Scratch runs
of the oscillator (doc/osc-design.md, "Mode setting with the kicks") found that holding both
auxiliary rings stopped and releasing them 0.2 and 0.47 of a period after an upward crossing of
the main ring's stage-1 output sets the right order at tt, ss and ff; the transistor block that
would retime each release from a buffered main-ring phase is not built. Once it is, the
oscillator bench requests kicks through it at random times.

2. The PFD limiter can latch the pump off after a long reference loss
---------------------------------------------------------------------

In lock with the limiter enabled, a free-running ring slips a few ps per reference cycle, so a
1 us loss ends with hundreds of ps of error. On return the first comparison is longer than
150 ps, the limiter trips again and holds the pump off until the next rst_n pulse, which the
plan never orders; injection waits for an error that the pump can no longer remove. A single
long pulse without any missing edge does the same, since no loss is detected then.

Status: built. The PFD bench shows the latch itself: with lim_en high, a trip holds UP and
DN low through 9 ns of edges until rst_n is pulsed, at tt, ss and ff (``signoff sim
signoff/sucil.toml pfd``, ``lim_held = 1``); the trip is a port of the PFD netlist and of the
analog top (pfd_trip). The logic (rtl/sucil_ctrl.sv; "SUCIL logic", section "Loss, trip and
recovery") takes the PFD's trip as the input pfd_trip; on a trip, a loss of reference or a lost
lock it clears injection and lim_en at once (while the reference is gone the loss flag gates
them, and the pump, itself), resets the PFD for one reference period as soon as the
reference is back, runs the pump with the limiter off from when the loss flag clears until two
phsnap readings in a row lie within three steps of the lock point (an eighth of an output
cycle), restores injection, and sets lim_en once the lock holds again. The logic bench runs it
around the model (``signoff sim signoff/sucil.toml logic``, typed tt parameters, run lU_tt,
commit 50773b9): after 20 ns losses starting at three points of the period the logic was locked
again 105.0 to 107.4 ns after the reference returned, 133.6 ns after a 1 us loss, and 38.2 ns
after a 250 ps phase step of the reference (an over-long PFD pulse, no missing edge), which
tripped the limiter. The model bench (``signoff sim signoff/sucil.toml model --corner C``, runs
mU_tt, mU_ss, mU_ff, commit 946fc36) relocked after the 1 us loss in 862.8 / 1342.8 / 1046.8 ns
at tt / ss / ff; its relock row after 20 ns is met at tt and ff and missed at ss (264 ns at
N = 8: the trimmed pulse stands off its no-shift point there, design review R16; pending).

3. The transistor loop rows would pass with a dead charge pump
--------------------------------------------------------------

The settled transistor run starts with vctrl already solved and injection on; injection alone
removes the start error almost as fast as injection and pump together, within the 20 % of the
model-agreement row, and drift and count pass because injection holds the ring at the preset
vctrl. A pump wired with the wrong enable polarity would ship unseen.

Status: not built yet, and listed (``pump_alone_run``). The loop bench's settled run starts with
injection and pump on together, as the case says, so it alone would not catch a dead pump. The
short whole-transistor run with injection off and the pump on, from a phase error, held to the
model within 20 % and failing when vctrl moves the wrong way, waits for the model (not built).

4. No fine range is kept for temperature drift after the band search
--------------------------------------------------------------------

Bands sized for 10 % overlap leave a target in the middle of an overlap only about 1 % from the
end of the usable vctrl window. The band search runs only at start-up; a die that warms from -40
to 125 C while locked needs the ring to drift less than 60 ppm/C to stay in the window, which an
uncompensated ring does not. Every row holds temperature constant.

Status: wrong for the design as built, as far as it was run; the check over the whole range is still
open, and listed (``band_drift_margin``). The case assumes bands of 20 % span with 10 %
overlap. Here each band's fine range over the usable vctrl window is 61 to 142 % and adjacent bands
overlap by 86 % or more (oscillator bench, tt, ss, ff), so a band found at start-up keeps wide
margin. With the band held at code 3, where the typical corner makes 3.0 GHz at vctrl 0.344 V
at 25 C (window 0.29 to 0.44 V), the same corner at 125 C makes 3.0 GHz at about 0.375 V, inside
its window of 0.315 to 0.495 V (oscillator bench, ``--corner tt --at temp=125``, read off its
code-3 tuning points). The run at -40 C did not start: one of its adverse starts found no
operating point, so the bench stopped; that run, and the drift over supply, are not done.

5. The order check that demands exactly 12 ones rejects rings in the right order
--------------------------------------------------------------------------------

A snapshot holds exactly 12 ones only when each phase falls just as its opposite rises. With a
3 ps edge error, or 52 % duty from the phase buffers, a large share of snapshots shows 11 or 13
ones, and three false failures in a row end in cal_fail on rings that were right.

Status: closed. The phase-snapshot bench shows the case on the transistors: 24 phases in the
right order at 3.0 GHz, sampled at four instants a quarter step apart, give words of 12 and also
of 11 contiguous ones (``signoff sim signoff/sucil.toml phsnap --corner tt``); the phase buffers'
duty is 47.6 to 50.0 % over their bench's cases. The logic's order check (rtl/sucil_snapdec.sv)
accepts any single contiguous run of 10 to 14 ones counted around the 24 ports. The logic bench
(``signoff sim signoff/sucil.toml logic``, model, typed tt parameters) runs it with phsnap seeing
a duty of 0.45, 0.55 and 0.52 and each port up to 3 ps off: every start locked with no order
retry; each of the eight wrong port maps, with no kick taking, ended in cal_fail after three
kicks.
