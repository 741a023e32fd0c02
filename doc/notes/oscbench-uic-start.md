# osc bench: starting the runs with uic stopped the rings, then aborted them

Seen (osc bench, schematic, transistors):
- tt, first decks (signoff sim, 08:05 to 08:10 UTC): every tuning point, the fixed point and
  every start gave no edge at the phase buffers. In the fixed-point deck v(xrb.y) sat at 0.92 to
  1.0 V (above vdd), vbn fell from 0.45 to 0.18 V in 6 ns and every ring output went to vdd.
- ff, run of 09:09 UTC (after the repbias and dcell changes of 09:00): eight of 25 runs
  aborted with "Timestep too small ... trouble with node vctrl" (10 ps step); in them vctrl
  started at 0.96 V at t = 0 against its 0.41 V source.

Cause: the decks ran `tran ... uic` with `.ic` on the 24 phase ports (the first start recipe of
spice/tro.sp). Under uic, ngspice takes each capacitor's initial voltage from the .ic values,
counting a net left out of .ic as 0 V, even one that a source drives: repbias's Cy (y to vdd)
started charged to v(y) and lifted y above vdd, and the amplifier's slow pole needs tens of ns to
recover. A first fix put every source-driven net and repbias's local nets (at their DC operating
point) into the .ic; the rings ran, but the devices' own internal nodes still started at 0 V, so
each run began with a current surge that kicked vctrl through the load gates, and with the larger
steps of the later decks the solver gave up.

Fix: no uic. The .ic holds only the 24 phase ports (m - a sin(phase), tro.sp's recipe), and the
operating point settles everything else (replica bias, phase buffers' self-bias, internal nodes).
The step is at most 5 ps (STEP_MAX). The supply-ramp start alone keeps uic, with every node at 0.
Same ff deck (tune3b) rerun by hand without uic at 5 ps: ran to its end, vctrl within 0.4 mV of
its source throughout.
