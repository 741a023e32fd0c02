# osc: replica loop gain fell to 12 dB at ss, low vctrl

Seen: scratch AC loop-gain run of repbias at ss, vctrl 0.28 V: DC loop gain 11.9 dB, replica low
level 25 mV above vctrl; y (first-stage output) at 0.155 V (schematic).

Cause: the master's current source Np2 (pmos_rvt, 4 fins) could not feed the diode Nd the current
that vbn = 0.46 V needs at 0.665 V without its gate y falling to 0.15 V, where the first stage's
mirror output device is in triode and its gain is gone.

Fix: Np2 has 8 fins; y sits at 0.22 to 0.36 V over the window's points run, and the loop gain at ss 0.28 V is
20 dB (replica error 14 mV; 11 mV at tt, 0.28 V in benches/repbias.sp). The remaining error at the
window's low end comes from the tail stack entering triode there; it shifts the ring's low level
by about 1 % of vctrl, which the frequency loop absorbs.
