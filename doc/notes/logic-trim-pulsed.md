# logic: in lock the background trim walked the DCDL code to 0

Seen: in LOCKED the background trim read the sampler at edges whose pulse was on, and at every
corner it stepped the DCDL code down once every 512 ns, towards code 0 and INFO.trim_end. The logic bench and the model bench had not shown it: the model's
sampler read the ring's undisturbed phase whether or not a pulse was on, and the loop bench's
transistor runs in lock hold the code for 10 to 16 reference cycles, shorter than one trim step.

The sampler with the pulse on, on transistors:
- inj bench (`signoff sim benches/blocks.toml inj --corner C --out build/inj_C`, N = 12, DCDL
  code 16, samp_half 0, one pulse a run; schematic), at tt, ss and ff alike: with the pulse
  centred -25, -10, 0, +10 and +25 ps from the undisturbed rising crossing of stage 1, q = 1 at
  every placement; with the pulse withheld (en low) q = 0, 0, 1, 1, 1: it flips between -10 and
  0 ps, as the trim bench's aperture says.
- model bench, its own injection runs (8 pulses at N = 12 and 8 at N = 8 a corner): every
  decision made inside a pulse centred within 0.14 half periods of a crossing, where the two
  readings differ, read the crossing's direction (5 / 4 / 5 such decisions at tt / ss / ff);
  those farther out (0.21 to 0.37 half periods) read the ring (runs mB_tt, mB_ss, mB_ff).

Cause: the StrongARM decides 7 to 14 ps after samp, and samp leads the pulse centre by 4 to 8 ps,
so the decision falls inside the 58 to 111 ps pulse, while the injection switch holds stage 1's
differential at the sign of the transition under way. The trim's two samples of a pair then
agree, on a rising crossing (q = 1, fall = 0) and on a falling one (q = 0, fall = 1) alike,
that the crossing is earlier: "down", at every step.

Shown in the model bench once its sampler follows that behaviour (model/sucil_plant.sv,
samp_pulse_x, measured in its injection runs), the RTL before the mend, `signoff sim
signoff/sucil.toml model --corner C --out build/mB_C` (model fitted to the schematic), 20 us
after lock at N = 8 to 12:

| | tt | ss | ff |
|---|---|---|---|
| pulse against its no-shift point, worst (ps; row inj_after_trim, 3 ps) | 24.74 | 23.66 | 21.87 |
| largest move of the DCDL code since lock (steps); runs ending at trim_end | 29; 4 of 5 | 23; 5 of 5 | 31; 5 of 5 |
| relock after 20 ns losses, worst (ns; row relock, 200 ns; 1500 = not within the watch) | 752 | 1500 | 1500 |
| relock after a 1 us loss, N = 12 (ns) | 1207 | 1355 | 999 |

The logic bench on the same plant (tb/params_tt.txt with samp_pulse_x typed from run mB_tt) and
the RTL before the mend: 24 failures; its new case trim_hold (20 us in lock at N = 8 and 12):
code 22 to 0 and 29 to 1, the pulse -21.3 and -28.0 ps from its no-shift point, trim_end set.

Fix (rtl/sucil_ctrl.sv, LOCKED): the trim's samples are taken at reference edges whose pulse is
withheld. The sample read at frame cycle 7 (samp_half 0) and the one at 15 (samp_half 1) are the
decisions at the edges of frame cycles 5 and 13; inj_en is low for those two edges only (set at
frame cycles 4 and 12), so the sampler reads the ring's own crossing there, as the DCDL search
reads it with injection off. Two pulses in 16 are withheld while the trim runs (not with
CTRL.trim_dis or a forced code). The frame, the 8 agreeing pairs and the step at most every
512 ns are unchanged. The logic bench counts the sampler's signs only at edges without a pulse,
and watches inj_en over three cycles where it checks that injection is back after a recovery.

After the mend (`signoff sim signoff/sucil.toml model --corner C --out build/mA_C`, the RTL
as mended; model):

| | tt | ss | ff |
|---|---|---|---|
| pulse against its no-shift point 20 us after lock, worst over N = 8 to 12 (ps) | 7.00 (N = 8) | 17.32 (N = 8) | 5.71 (N = 8) |
| the same at N = 12 (ps) | 3.38 | -10.88 | 4.88 |
| largest move of the DCDL code since lock (steps); runs ending at trim_end | 1; 0 | 1; 0 | 1; 1 (N = 12: the search ended at code 31) |
| relock after 20 ns losses, worst (ns) | 52 | 240 (N = 8) | 52 |
| relock after a 1 us loss, N = 12 (ns) | 671 | 1343 | 1047 |
| cold start, worst over 45 starts (us) | 2.416 | 2.804 | 2.284 |
| loop bandwidth at N = 12 (MHz) | 5.70 | 5.52 | 4.63 |

The logic bench: 23 cases, 0 failures (trim_hold: code 22 to 21 at N = 8 and 29 to 29 at
N = 12, the pulse 0.47 and 0.84 ps from its no-shift point). What is left of the pulse's
offset is the sampler's aim against the no-shift point (design review R16 and R23, pending
noshift_mark), not the trim.

Cost of the fix: a withheld pulse lets the ring drift by the phase P that a pulse restores,
which then decays by (1 - beta) a cycle, so the output carries a phase wobble at fref/8 of
about P. By calculation, for P 0.6 to 1.5 ps and beta 0.15 to 0.3, the largest sideband at
31.25 MHz is -46 to -54 dBc at 3.0 GHz, the same at every ring (the wobble moves the three rings
alike); no bench measures it. The loop bench's transistor runs in lock keep injection on at
every edge (they stand for the cycles between two trim samples).
