# loop: the sampler "stayed 0" in place because the bench read the waveform at samp

Seen (tt, trim run trim_b of `signoff sim signoff/sucil.toml loop --corner tt --out
build/s3_tt2`: pump on at the balance, injection off, DCDL codes 10, 12, 11 one a reference
cycle): the sampler's decisions were 0, 0, 0 while the stage-1 differential at samp's vdd/2
crossing read +1.7, -10.3 and -4.9 mV (signs 1, 0, 0): the bench found no flip and fell back to
the code that its timing predicted. Issue 6 item 7 reported the same in phase 2 (decisions 0 at
four codes across which the waveform's sign changed).

Cause: the bench, not the sampler. Since pgen's change (samp leads the pulse by the sampler's
aperture, doc/injtime-design.md), samp comes about 9 ps before the instant the StrongARM
decides at. The bench predicted the code by putting samp itself on the falling crossing and
judged each decision against the waveform at samp. 5, 10 and 15 ps after samp the
differential read -27 to -39, -55 to -66 and -82 to -92 mV at the three codes: the sampler's
0s were right. Its clock to q is about 103 ps, well inside the window the bench reads q in.
A second slip in the same run: the decision was read T_REF/4 after samp, after the end of
the trim run's last cycle ("trim_b: ended before the last decision"), and the trim run was
passed to record_timing, which knows only free runs (KeyError; the bench crashed, non-zero).

Fix: the bench measures the sampler's aperture at its corner with the model's own sampler
decks (scripts/model.py deck_sampler, a 2 ps then a 0.25 ps sweep of the clock against a
ring-like sine; 9.0 ps at tt, scratch run build/ap_test, 24 s of CPU), inside one of its own
ngspice slots; the selection and the code are predicted so that samp plus the aperture falls
on the crossing; each decision is judged against the waveform an aperture after samp
(sampler_agree); q is read T_REF/8 after samp; the trim run is no longer timed as a free run.
