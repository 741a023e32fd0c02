# The loop did not lock in the CI run at tt: a selection that left the crossing outside the DCDL

Failure: in the CI run of commit 3e302cd (`signoff run signoff/sucil.toml`, loop at tt, run folder
build/signoff/sucil/spec/loop/tt) the loop bench chose selection 22 and DCDL code 15 from wrelax
(the first whole-deck run), but the check run at the operating point (trim_a) put the code whose
decision falls on stage 1's falling crossing at -53.66, outside the range 0 to 31. The bench said
so and went on with code 1: the pulse sat 49.7 ps from the crossing, the trim's sampler read 0 at
every code, and the loop never locked (cycles 11 and 13 a reference cycle, lock drift 23.9 ps; the
in-lock run's injection error still moving 10.6 ps, which failed the bench). lock_typical,
count_typical and power gave no value and the run ended SIGNOFF FAIL.

Cause: the first choice of selection comes from wrelax, run at the guessed vctrl (1 % fast) from
a start state whose multiplexer the bench does not set; at tt with the band-search level of
0.45 vdd (band 3, where the earlier runs had band 1) that choice was five selection steps (69 ps)
from the one the check run shows. The bench took the timing's code without looking at where it
fell.

Fix (scripts/sucil.py, trim): where the timing's code lies outside the DCDL's range, the
selection is chosen again from the check run itself (choose_code at its own selection) and the
check run repeated there (trim_a2), at most SEL_RECHECKS = 2 times, as the logic moves the
selection; a code still outside the range fails the bench. Run lt1 (`signoff sim
signoff/sucil.toml loop --corner tt`, the fixed bench): selection 17, code 19, +0.11 ps from the
crossing; figures in doc/loopbench.md. Why wrelax's choice is five steps off is not found yet.
