# logic: relock at ss was slow after the recovery's wait

Seen: with the cold start mended (failure note "logic: at ss the coarse choice read a phase the
pump had not yet brought home"), the model bench at ss (`signoff sim signoff/sucil.toml model
--corner ss --out build/mS_ss`, commit 953f177) gave relock_ns 908 ns against the row's 200 ns:
N = 8 908 ns, N = 12 556 ns, N = 9 and 11 252 and 268 ns, N = 10 108 ns; at tt 148 ns and at ff
152 ns (runs mS_tt, mS_ff).

Cause, from a traced scratch run of the model (this RTL, the model bench's ss parameter file of
run mS_ss, N = 8, a 20 ns loss starting 1/8 of a period after a rising edge, `+trace=1`):
1. In lock the trimmed pulse stands 16.8 ps (N = 8) and -10.4 ps (N = 12) from its no-shift
   point at ss (design review R16; pending noshift_mark), so the pump's integrator holds vctrl
   where the free ring is off frequency by what each pulse takes back: with pump and injection
   both off the ring drifts 4.5 ps a reference cycle at N = 8 and about 3 ps at N = 12.
2. After the reference returned, the recovery kept both off for 18 cycles (the loss flag's
   clearing, then 8 cycles for two clean edges and the detector's latency, then the PFD reset):
   90 ps of error at N = 8. The pump alone then took 17 cycles to bring it within two steps,
   and integrated that error into vctrl (1 mV over its value before the loss). Once injection
   was back, the phase overshot by 9 ps and came home with the loop's slow mode (vctrl given
   back through the PFD while injection holds the phase): 700 ns.

Attempts (scratch model runs on the ss file, the model bench's relock runs; worst over the loss
starts):
1. The wait for two clean edges cut from 8 cycles to 2: N = 8 768 ns, N = 12 460 ns, N = 9 144
   ns, N = 11 156 ns. Not kept alone.
2. The PFD held in reset while the loss flag clears (at least 3 cycles from mid-period) and
   released, with the pump on, as soon as it has cleared (no separate wait: the re-armed
   detector watches from there, and a second loss starts the recovery again); injection back
   after 2 readings within two steps instead of 4: N = 8 192 ns, N = 12 384 ns, N = 9 96 ns,
   N = 10 68 ns, N = 11 120 ns; tt 40 to 60 ns. The 1 us loss at ss relocked in 1415 ns (1139
   before).
3. As 2, with the readings' tolerance for injection's return widened from two steps to two and
   a half (under T/8; injection pulls the right way from within T/4): N = 12 356 ns, the others
   as in 2 (model bench run mT_ss, commit 4149ff1: relock_ns 356). With 4 readings instead of 2:
   N = 8 324 ns, N = 12 384 ns.
4. The PFD reset for one period at once (mid-period to mid-period) and the pump enabled after it,
   so that it starts when the divider side clears the loss flag (the flag gates it, as it did
   when it rose) instead of two cycles later when the logic sees the flag clear; injection back
   within three steps (T/8): N = 8 264 ns, N = 12 172 ns, N = 9 to 11 56 to 88 ns; tt 36 to 56
   ns, ff 52 ns (the same in the model bench's runs mU_ss, mU_tt, mU_ff of commit 946fc36:
   relock_ns 264, 56, 52); with two and a half or two steps N = 12 248 or 288 ns. Kept
   (rtl/sucil_ctrl.sv): the worst at ss is now N = 8, where the pump's share leaves vctrl 0.45 mV
   high and the phase overshoots by 4.5 ps before the slow mode brings it back.

What is left: at ss the ring still drifts 30 to 40 ps before the pump starts (the 20 ns loss
itself, then the flag's round trip through the divider's clock domain), and the pump's share of
bringing it back leaves vctrl off, which the locked loop gives back in 150 to 250 ns. Second review case 2 orders the pump before
injection, so vctrl is disturbed in every recovery; the drift that sets its size is the pulse's
distance from its no-shift point (R16), which is injection timing, not the logic. The model
bench's figures with the kept recovery are in doc/logic.md and signoff/pending.
