# loop: after a selection change the divider's edge came a whole output period off

Seen: loop at tt on transistors (phsnap's stand-in), run at 10:07 UTC by a scratch driver that
took the loop bench's steps but, to fit the session's time, skipped the check run at the chosen
selection. The operating point was good (vctrl 0.341060 V, free-running 2.999996 GHz, step
halving +9.1e-5), the choice was selection 16, DCDL code 23. Before the loop closed, the
buffered reference led the divider's edge by 289 to 306 ps instead of lagging it by the
intended 25 ps. Closed at 7 ns, the loop kept 12 output cycles in every reference cycle but
slipped and had not settled after 20 reference cycles: drift 100 ps over the last 10, PFD error
+32 ps and injection offset -49 ps at the end, vctrl still moving (settled.sp, 1895 s wall).

Cause: the reference was placed from the divider's edge measured at selection 0, moved by
16 x T/24. A divider counts edges: with the selected phase 16 steps later, the first counted
edge after the start falls one output period earlier, so the real edge was 16 x T/24 - T from
the prediction. The injection timing is blind to a whole period (lock points every T/2), the
PFD is not. The DCDL code also came from that predicted geometry, and from the bit fit (code 23
was not among the 18 timed codes; the fit's residual is 1.2 ps).

Fix: the bench's own flow (scripts/sucil.py) does not skip the step: it runs the check run at
the chosen selection, takes the divider's edge and the crossing times from that run, and places
the settled run's reference from them. Not rerun in this session.
