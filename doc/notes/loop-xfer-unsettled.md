# loop: the transfer fit reads pulses whose ring is still moving (tt, band 3: inj_err 26.8 ps)

Seen (run ltt13: `signoff sim signoff/sucil.toml loop --corner tt --out build/ltt13`, commit
2a90cdd, schematic, beside a ff loop run and two block-bench runs): every row of the loop at tt
met but inj_timing, 26.8 ps against the 3 ps limit (2.76 ps in the CI run of commit ca1568a).
The bench's transfer fit put the no-shift point 24.0 ps before the ring's crossing, slope 0.104
(xfer, ring deck, 11 pulses, fit residual 5.69 ps), while in the in-lock run the pulses sat 2.82,
2.87, 2.81, 2.72 ps after the crossing (inj_err_ring_ps 2.81) with the spurs at their lowest yet:
auxiliary -53.07 dBc, main -44.88 dBc, 8.18 dB apart (spur_aux_below_main met).

At tt the model bench prints inj_n12_x0_ps -7.39 and inj_n12_x0_fit_ps -2.71 (its deck at band
2; run m3_tt: `signoff sim signoff/sucil.toml model --corner tt --out build/m3_tt`, commit
858a3ad), and the inj bench, at band 3 (0.34 V), puts the no-shift point at -5.85 ps (run
injfix_tt, read from what it printed before its time-out; doc/notes/inj-ss-order.md). The inj
bench reads a pulse's shift against a twin run without the pulse, 4 and 5 periods on
(doc/notes/injtime-noshift.md; the model bench's method was not read for this note); the
loop's xfer run reads it from lines through the crossings before and after each of 11 pulses
2.1 ns apart.

What changed since the CI run of commit ca1568a: the band scans hold their first band 8 ns
(doc/notes/loop-scan-start.md), so they read settled frequencies; the band search's counts at tt
are now 99 at band 3 and 93 at band 4 against the target 96 (a tie at 3 each), and the logic's
rule takes band 3 where it took band 4. The xfer run is the same deck at the other band.

What the xfer run's waveform shows (read here with a scratch script on the bench's own
functions: each crossing after a pulse against the line through the crossings before it):
- the pulse at x = -67.5 ps still moves the ring's phase from -19 to +21 ps across the window
  that the shift is read in (0.6 to 1.9 ns after the pulse): it sits near the unstable point
  and its ring has not settled when the next pulse comes 2.1 ns later; its reading (+4.2 ps)
  is a point on a moving phase, and the fit keeps it (the dropped-pulse rule looks at its
  distance from the fit and from its neighbours, not at whether it settled);
- the other ten settle within about 0.7 ns. Read from them, the transfer rises from -6.0 ps
  (x = -38.2) to +4.9 ps (x = -21.8), stays near +4.6 ps up to x = +9.1, rises to +15.2 ps
  (x = +36.0) and falls to 0 at x = +74.7: not the shape of a few low harmonics, which the
  five-term fit (fit_transfer) assumes;
- at ff (run lff12, the same commit) the pulses at x = -70.5 and -68.8 ps move about 40 ps, and
  those at -40.9 and -40.0 about 8 ps, across their windows in the same way (the fit there
  dropped one pulse; no-shift point +3.13 ps). Run lff12 then stopped at signoff's 110-minute
  time-out in its closed runs (it ran at nice 5 beside run ltt13), so it gave no loop figure.

So the loop's xfer run and the two benches disagree at tt by about 20 ps on where a pulse moves
nothing, and the loop, whose pulses sit 2.8 ps after the crossing with the lowest spurs yet,
reads 26.8 ps off the point that its own fit gives. Which reading is right was not established
here: the settled xfer pulses alone also cross zero between x = -38.2 and -21.8 ps, so dropping
the moving pulse does not by itself bring the point near the benches'. The candidates are the
xfer method (pulses 2.1 ns apart, the ring's slower settling of the auxiliary rings read as part
of the shift, a line fit instead of a twin run) and the fit's form. The design review's target
(R16: the point where a pulse moves nothing, the spur's minimum) has to be read by one method at
every corner, in the loop and in the benches.

Fix, not made in this session (no loop run left to confirm it): read a pulse's shift only where
its ring has settled (a pulse whose phase still moves more than a set amount across its window is
not read, with a test that a moving pulse is dropped and a settled one kept), space the xfer
pulses a reference period apart as in the loop (4 ns instead of 2.1), and fit the transfer with
a form that can follow a flat stretch (more terms, or a piecewise line between the settled
pulses near the crossing), or take the no-shift point from the model bench's injection fit made
in the same run. Each moves inj_err at every corner, so it needs the loop at tt, ss and ff again.
