# loop: at ff the closed runs started 0.78 mV off and the ring slid a quarter period

Seen (run lff11: `SUCIL_CORNERS=ff signoff sim signoff/sucil.toml loop --corner ff --out
build/lff11`, commit 67ee454, schematic; doc/loopbench.md section 10): the settled run's
phase error at the reference edges went -108.4, -89.1, ... -31.0, then +0.9 (a 32 ps jump
between the 10th and 11th edges), start error 108.4 ps where the step is 25 ps; the in-lock
run's pulses walked away from the ring's crossing (-32.4 to -53.6 ps at its last four); the
model missed the injection-on step by 81 %. The injection-off pump step agreed with the model
within 6.6 %.

## What was read

The bench's waveforms and decks in lff11's run folder: settled, inlock, trim_b, pump and xfer
(.txt), the .ic lines of the settled, inlock, pump and pump_half decks, trim_b's end state
(trim_b.ic), the command log. Every figure below is from the schematic (those runs, or the two
runs of this note), read with scratch scripts that use the bench's own functions
(phase_transfer, fit_transfer, transfer_at, vctrl_move). A pulse's offset x is its centre less
the stage-1 crossing that the line through the crossings before it predicts (phase_transfer's
definition: positive, the pulse after the crossing); its shift P is the step between that line
and the one through the crossings after it (positive: the ring later). The crossing nearest a
pulse itself is bent by the pulse (58 ps wide at ff) and is not used.

## What was found

1. Start state (question 2). The settled deck's .ic equals trim_b's end at every node but the
   26 that vctrl_move sets: vctrl and the filter's zero node at 0.3271649 V instead of trim_b's
   0.3265020 V, and each ring phase mapped onto that swing. trim_b ended where the bench
   assumes: fb -0.55, -0.52, -0.48 ps after refi at its three comparisons (the balance is -0.48
   ps), sel 22, and at code 17 the sampler's decision 0.85 ps after stage 1's falling
   crossing. The first pulses sit where that start predicts: in the in-lock run x = -10.4 ps
   against -1.37 (the code's point) less the 8 ps that a ring 2.6e-3 slow drifts in the 3.1 ns
   before the first pulse; in the settled run +16.1 ps (the same, plus the 25 ps step).

2. The runs' pulses, cycle by cycle (question 1). Every pulse lies 4.4 to 4.7 ps after samp
   and 111.6 ps after the reference edge in the settled run (110.2 in the in-lock run): the
   DCDL, pgen, multiplexer and selection hold their timing; no pulse lands on another node or
   the other polarity (see 3: the shifts read in place agree with the ring-deck's). The ring
   runs 2.6e-3 slow from the start (its period before the first pulses 334.19 to 334.27 ps,
   10.3 to 11.2 ps a reference period against 3.0 GHz), as the bench set it; the pulses cannot
   take that back:

   | settled edge | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 12 | 14 | 16 | 18 |
   |---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
   | x (ps) | 16.1 | -3.5 | -14.3 | -21.4 | -26.8 | -31.5 | -36.1 | -41.3 | -48.3 | -60.3 | +76.8 | 75.4 | 78.1 | 79.8 | 80.6 |
   | P (ps) | 7.9 | 0.0 | -2.5 | -3.2 | -3.1 | -2.4 | -1.2 | 1.1 | 5.4 | 11.7 | 0.2 | -0.5 | 0.7 | 1.9 | 2.4 |
   | fb - refi (ps) | -16.6 | 3.0 | 13.3 | 20.9 | 26.5 | 30.9 | 35.1 | 40.9 | 47.8 | 60.3 | 90.0 | 91.0 | 88.2 | 87.0 | 86.1 |

   The largest pull earlier is 3.2 ps a pulse; the ring drifts later by 10 ps a cycle less
   what the pump takes back (vctrl from 0.32716 V down to 0.32682 V by edge 10), so the pulse
   slides back over the crossing, past the unstable zero near x = -40 ps, is thrown on by the
   pulse at -60 ps (P = +11.7 ps: the 32 ps jump), and the ring is held 75 to 81 ps after the
   crossing one half period on, about a quarter of the ring's period (83 ps) from the lock
   point near the crossing, with fb 86 to 91 ps after refi and the pump still pulling. The
   start error is that slide: 25 ps of step plus about 87 ps from x = -1.4 ps to x = +78 ps a
   half period earlier. The in-lock run is the same slide without the step: x = -10.4, -18.5,
   -24.4, -29.4, -34.1, -39.2, -45.4 ps.

3. The prediction, not the circuit (question 3). The bench set the start vctrl from the
   transfer fit: P(x_code) = -10.4 ps a pulse at x_code = -1.37 ps, so e = -2.61e-3 and vctrl
   0.78 mV above the operating point (`equilibrium`). The xfer run's eleven pulses (ring deck)
   read, sorted by x (ps): -80.2 +9.18, -55.4 +12.06, -38.2 -1.81, -36.5 -2.82, -12.3 -2.43,
   +15.8 +7.11, +18.6 +8.43, +42.8 +12.76, +61.6 +3.33, +63.1 +2.44, +83.0 +4.96. The pulse at
   -12.3 ps was the only one in the 52 ps gap round the crossing; fit_transfer's misread-pulse
   rule (leave one out; doc/notes/loop-xfer-outlier.md) dropped it, because the fit of the
   other ten swings to -16.5 ps there (14 ps off), and the ten-pulse fit gave the no-shift
   point +9.09 ps, slope 1.05 and -10.4 ps at x_code. Read in place in the settled run, the
   whole deck's transfer agrees with the pulse that was dropped (x -14.3: P -2.50; x -10.4:
   -1.81 in the in-lock run) and with its neighbours (x +16.1: +7.9): the circuit did what the
   ring deck measured; the fit did not. With all eleven pulses the fit gives +0.67 ps, slope
   0.60, P(x_code) = -1.19 ps, e = -2.98e-4, vctrl 0.3264754 V (coarse step) instead of
   0.3271649 V. The same fit fed the model's injection-on step (81 % off). At tt the bench
   predicted 25.9 ps and got it (ltt10); its xfer waveform is not on this machine, so whether
   a pulse was dropped there was not checked.

## Runs made for this note

Two copies of lff11's decks in build/ffstart (scripts in build/ana; includes copied from the
run folder, spice/ of this tree, identical to that run's), each `ngspice -b NAME.sp`, 16.5 ns
at 100 points a cycle, started from trim_b's end with vctrl 0.3264754 V (the eleven-pulse fit's
equilibrium) instead of 0.3271649 V, nothing else changed; 788 and 764 s of CPU (more than
the 10 minutes planned), run side by side:

- stepA (the settled deck, reference 25 ps later): x = +23.4, +9.5, +1.9 ps with P = +11.1,
  +5.0, +1.9 ps; fb - refi -23.4, -10.0, -2.4, +1.4 ps: the ring is pulled back to the lock
  point near the crossing in two to three cycles and the start error is the step's 25 ps.
- lockB (the in-lock deck at 100 points a cycle instead of 200): x = -1.56, -3.17, -4.07,
  -4.55 ps (steps 1.61, 0.90, 0.48 ps), fb - refi 1.0, 3.2, 4.0, 4.3 ps: it heads for a point
  near -5 ps and no longer slides. The settled run's in-place transfer puts the zero near -3.5
  ps (P = 0.02 ps at x = -3.5); so the eleven-pulse fit still reads -1.2 ps at x_code where the
  circuit gives about +0.5: its five terms cannot follow this transfer between sparse pulses.

## Cause and fix

Cause: fit_transfer dropped as misread the one xfer pulse near the crossing, which agreed with
its neighbours; the fit without it put a pull of -10.4 ps (the measured one: about -2 ps or
less) at the code's point, and the closed runs started the ring 2.6e-3 slow, more than three
times what the injection at ff can take back (3.2 ps a reference period at most). The ring slid
until it was caught a quarter period away.

Fix (scripts/sucil.py, fit_transfer): a pulse is dropped only if it also lies over 5 ps outside
the range of its two neighbours' shifts (outside_neighbours, x taken round the half period).
tt's misread pulse of doc/notes/loop-xfer-outlier.md (-51.6 ps where its neighbours read -4 to
-6 ps) lies far outside its neighbours and would still be dropped (that waveform is not on this
machine; a synthetic test holds the case). Tests in
tests/test_sucil.py: lff11's eleven pulses (none dropped, zero +0.67 ps, slope 0.60, -1.20 ps
at -1.37 ps; the old rule fails it), the same set with that pulse read 30 ps wrong (dropped),
two misread pulses in either order (the worse dropped), the neighbour measure round the period,
and a NaN or a short list (fails).

Not confirmed: the whole loop at ff with this fix (`SUCIL_CORNERS=ff signoff sim
signoff/sucil.toml loop --corner ff`) was not run with these two runs (over an hour); a whole ff run decides the
in-lock movement (lockB's steps fall by about 0.55 a cycle; if that held, the bench's measure
over cycles 5 to 8, the mean of the last two pulses less the first two's, would be about 0.2 ps
against the 0.3 ps limit, but fb still moves 0.3 ps a cycle against refi and the in-lock run
runs at 200 points) and the model agreement.

Left open (circuit, not the bench): at ff the injection is weak and lopsided (in place: at most
3.2 ps a pulse earlier, up to 12 ps later; the ring deck's pulses the same), so the loop holds
the ring only within about 8e-4 of 3.0 GHz on the slow side, and with the pump pulling it found
a second holding point a quarter period from the crossing; after four cycles fb stands 4.7 ps
from the PFD's balance (lockB's fb - refi 4.25 ps against -0.48 ps) and still moves. The injection's timing and strength at ff belong to
the injection and pulse blocks (design review R16; pending noshift_mark). A transfer read from
more pulses near the crossing (xfer's pulses placed within about 50 ps of it, as
doc/notes/loop-xfer-outlier.md proposed) would give the start a measured pull instead of a
fitted one.

The whole ff loop with the mended rule (run lff12, `SUCIL_CORNERS=ff signoff sim
signoff/sucil.toml loop --corner ff --out build/lff12`, commit 2a90cdd, at nice 5 beside a tt
run) ran its pre-stage (transfer fit: no-shift point +3.13 ps, one pulse dropped, which the
neighbour rule also drops) and was stopped by signoff's 110-minute time-out in its closed runs:
no loop figure at ff yet (doc/loopbench.md section 11).
