# model: cold starts at ss end in cal_fail at N = 10 to 12 (band search)

Seen (model bench, `signoff sim signoff/sucil.toml model --corner ss --out build/s3d_ss`, the
merged netlists with the preset generator; its model stage rerun on that run's parameter file
after the bench stopped on the R5 figure, below): 21 of 45 cold starts end in cal_fail, cause 2
(no band brackets N x 250 MHz): all 9 at N = 12 and N = 11, 3 of 9 at N = 10; a locked N = 10
start took 3.12 us. Every relock and R5 run at N = 11 and 12 then had no lock to start from.

Cause: the band search counts at the preset generator's level 0, 0.53 vdd = 0.353 V at ss
(0.665 V, 125 C; pregen level measured in the same run). There the fastest band (0) makes 2.305
GHz, 23 % under 3.0 GHz and 8 % under 2.5 GHz (the ring fit of the same run), beyond the logic's
band tolerance (band_tol 6/64, 9.4 %). The oscillator's band plan puts the band-search point at
vdd - 0.365 V (0.300 V at ss, where band 0 makes 2.665 GHz, 11 % under 3.0 GHz) and asks for a
band_tol of at least 11/64 (doc/osc-design.md, "Frequency, bands and fine range").

Not the model's to mend: the preset generator's level 0 (pregen, the pump's block) and the
logic's band tolerance (its reset value) follow the band plan. The model bench measures both
from the netlist and the RTL as they are.

The bench itself stopped at ss: with no N = 12 start locked, the R5 residual had no value to
take the worst of and the bench exited with an error before printing. Fixed: the R5 residual is
printed only where a start locked (its fails count says how many did not); the rows' figures
print whatever the R5 runs give.

With the logic's final RTL (band_tol 12/64; run s3g_ss): every N = 12 start still ends in
cal_fail at band search (23 % is beyond 18.8 %); N = 8 to 11 lock, N = 10 in 3.08 us and N = 11
in 3.39 us (over the row's 3 us).

With the preset generator's levels of main c83b43b (level 0 at 0.45 vdd; runs s3i_ss, s3i_ff):
at ss band search passes at N = 12 (0.300 V, band 0 2.662 GHz), and the starts now stop in the
DCDL search (cause 4, no flip after two nudges: the logic's coarse choice from phsnap, doc/notes/
logic-coarse-lag-corners.md). At ff every N = 8 start now ends at band search (cause 2): level 0
is 0.331 V there, where the slowest band makes 2.623 GHz, 31 % over 2.0 GHz. A level of
vdd - 0.365 V (0.300 / 0.335 / 0.370 V at ss / tt / ff, the oscillator's band plan) serves both
ends; 0.45 vdd is 0.300 / 0.315 / 0.331 V.
