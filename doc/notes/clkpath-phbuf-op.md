# clkpath: phbuf decks found no operating point

Seen: the first phbuf bench (five phbufs, each with a kit BUFx4, an inverter and 2 fF on its
output) stopped at tt with "Transient op failed, timestep too small": dynamic gmin, true gmin
and source stepping all failed. One phbuf alone, or five without loads, converged.

Cause: the first phbuf had I1, I2 and I3 with one P:N ratio, so at DC (input AC-coupled, I1
held at its own threshold by Rf) I2, I3, I4 and the next stage's inputs all sat near their
thresholds: a chain of five or six stages at full gain, which Newton's method could not settle
once several such chains shared the matrix.

Fix: I2 has 3 NMOS fins against 2 PMOS (spice/phbuf.sp), so its threshold is below I1's; at DC
I2's output sits low, I3's high and out low, and the chain leaves the high-gain region after
one stage. I2 then slices I1's output a little below its mean; the duty cycle stays within 47.5
to 50.0 % over 2.0 to 3.6 GHz and vctrl 0.30 to 0.45 V at tt, ss and ff (benches/phbuf.sp,
schematic). The same deck with `.option rshunt=1e12` also converged, but an option in a bench
would not help the decks that include phbuf.
