# loop: one misread pulse threw the injection's phase-transfer fit off by 16 ps

Seen (tt, run xfer of `signoff sim signoff/sucil.toml loop --corner tt --out build/s3_tt2`:
the ring deck at the operating point, pump off, 11 isolated pulses across the half period):
the fit of the shift P against the pulse's offset x gave the no-shift point at -21.1 ps with
a slope of 1.06 and a largest residual of 14.6 ps, where the phase-2 run (build/flow6) had
given -4.0 ps, 0.30 and 2.4 ps. Ten of the eleven pulses lay on one smooth curve (P from -3.7
to -6.2 ps for x from -81 to -24 ps, +1.05 ps at -3.4 ps, +6.1 at +10.7, +14.6 to +16.9 from
+34 to +58 ps); the pulse at x = -69.5 ps read P = -51.6 ps, where its neighbours gave -4 to -6.
A five-term fit (the constant and two harmonics) through 11 points bends to such a point.

Cause: not traced in the time there was; the shift of that one pulse is read from lines
fitted to the crossings before and after it, and one of those lines is off by tens of ps
(the DCDL code steps 1 ns after each pulse in this run, and the sweep's step of 7/48 of a
period brings two pulses within 25 ps of the same offset, so the reading is not repeated).

Fix: fit_transfer drops at most one pulse, and only one that lies over 5 ps and over four
times the others' median residual off the fit of the others (leave one out); the count is
returned (`dropped`) and a test (tests/test_sucil.py) holds both the drop and the refusal of
a second. On the same run: no-shift point -8.6 ps, slope 0.24, residual 2.7 ps (scratch fit of
build/s3_tt2's xfer waveform). The slope near the zero is small (a pulse moves the ring little
between about -12 and -3 ps), so 1 ps of error in one pulse's shift moves the fitted zero by
about 4 ps: the no-shift point itself is known to a few ps only (design review R16, R18).

At ff (run d8_ff, doc/loopbench.md section 7) two pulses misread (x = -74 and -61 ps, near the
waveform's peak between crossings: -28.7 and +15.2 ps): the fit drops one and keeps a 12.7 ps
residual, and its zero (-14.2 ps) is not to be trusted. Open: fit only the pulses within about
+-50 ps of the crossing, where the lock point lies, or place the xfer pulses there.
