# loop: the injection-timing choice averaged offsets across the half-period wrap

Seen: behavioural loop (benches/behav stand-ins, tt). The first choice of selection and DCDL
code predicted an injection error of +0.30 ps; the check run at that choice measured the pulse
centre about 83 ps (a quarter period) from the nearest stage-1 zero crossing, and the check
failed ("best selection moved from 5 to 23").

Cause: the ring has a lock point every half period, so an offset is known only modulo T/2.
With the pulse centre a quarter period from the crossings, the nearest crossing was the one
before on some cycles and the one after on others (-82.4 and +83.0 ps); their plain mean is
+0.3 ps, which looked like a perfect choice.

Fix: the offsets are averaged as phases (the angle of the mean phasor over the half period,
`circular_mean`), which gives +-T/4 here; a spread over the whole half period is an error.
tests/test_sucil.py holds the case (offsets either side of the wrap).
