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

Status: CASE1_STATUS

2. The PFD limiter can latch the pump off after a long reference loss
---------------------------------------------------------------------

In lock with the limiter enabled, a free-running ring slips a few ps per reference cycle, so a
1 us loss ends with hundreds of ps of error. On return the first comparison is longer than
150 ps, the limiter trips again and holds the pump off until the next rst_n pulse, which the
plan never orders; injection waits for an error that the pump can no longer remove. A single
long pulse without any missing edge does the same, since no loss is detected then.

Status: CASE2_STATUS

3. The transistor loop rows would pass with a dead charge pump
--------------------------------------------------------------

The settled transistor run starts with vctrl already solved and injection on; injection alone
removes the start error almost as fast as injection and pump together, within the 20 % of the
model-agreement row, and drift and count pass because injection holds the ring at the preset
vctrl. A pump wired with the wrong enable polarity would ship unseen.

Status: CASE3_STATUS

4. No fine range is kept for temperature drift after the band search
--------------------------------------------------------------------

Bands sized for 10 % overlap leave a target in the middle of an overlap only about 1 % from the
end of the usable vctrl window. The band search runs only at start-up; a die that warms from -40
to 125 C while locked needs the ring to drift less than 60 ppm/C to stay in the window, which an
uncompensated ring does not. Every row holds temperature constant.

Status: CASE4_STATUS

5. The order check that demands exactly 12 ones rejects rings in the right order
--------------------------------------------------------------------------------

A snapshot holds exactly 12 ones only when each phase falls just as its opposite rises. With a
3 ps edge error, or 52 % duty from the phase buffers, a large share of snapshots shows 11 or 13
ones, and three false failures in a row end in cal_fail on rings that were right.

Status: CASE5_STATUS
