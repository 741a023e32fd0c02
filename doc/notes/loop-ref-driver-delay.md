# loop: the reference was placed by its source edge, not by the edge at the IP's pin

Seen: behavioural loop, tt, check run: the reference pin's edge came 359 ps after the divider's
edge instead of 12.6 ps before it (one output period plus 26 ps), so every sample landed about
24 ps from the zero crossing the choice aimed at.

Cause: the bench drives the reference from a PWL source through two kit inverters (a real
source impedance with real edges); the script placed the PWL source's edge where the pin's
edge had to be, forgetting the driver's 26 ps.

Fix: each free run measures the driver's delay (PWL mid-point to the pin's crossing) beside the
IP's input-buffer delay, and the reference for a run is placed at the pin time less the
driver's delay.
