# SUCIL kick retimer and mode setting: design note

Design review R1 and R14, second review case 1, row phase_order. Blocks: spice/kicksync.sp (the
retimer, new), the kick devices of spice/injsw.sp; benches: benches/kicksync.sp (block bench) and
the adverse starts of the osc bench (scripts/osc.py). Every figure here is from the schematic
(transistors, the kit's models), unless it says otherwise, and names its run.

## The problem

The rings are coupled at their common-source nodes, which carry the second harmonic, so eight
port maps (the two auxiliary rings inverted, swapped, or both) and the all-in-phase state are
stable; one is right. A kick holds an auxiliary ring stopped; released at the right main-ring
phase, the ring restarts into the right map. The logic runs on the 250 MHz reference and knows
nothing of a ring period near 0.33 ns, so it only requests kicks; kicksync times each release
from a buffered main-ring phase.

## Sequence (what the logic must do)

1. Raise both requests (kick_req = 11). Each kick rises at once (asynchronous set; no clock
   needed) and stops its ring within about 0.5 ns. Hold at least one reference period.
2. Drop kick_req[0]. kicksync releases kick1 at a rising edge of the buffered ph21 (main ring
   stage 4 outn, T/8 before ph0), one to three ring periods later. Ring 1 restarts and settles in
   quadrature with the main ring (0.25 T behind it) within about 1.5 ns.
3. At least one reference period later, drop kick_req[1]. kicksync releases kick2 at a rising
   edge of the buffered ph0. The three rings settle into the right map within about 1.5 ns.
4. Wait at least 8 ns (two reference periods) before phsnap's order check: the phase buffers of
   the rings that were held recover from the held levels within about 4.5 ns (ss), and until then
   their outputs sit a few ps off (doc/notes/kick-phbuf-recovery.md).
5. Do this with the ring inside the start-up range (below): after band search (the band then
   brackets N x 250 MHz, 2.0 to 3.0 GHz), or with a band code that puts the ring in that range at
   the preset vctrl. A kick at a band far from it (band 0 at ff runs at 5 to 8 GHz) is not covered.

## Windows (runs W)

Runs W: scratch transients, plain ngspice, tro with repbias and a phase buffer on each of the 24
phases (the osc bench's own `bench_core`), transistors, both kicks held from t = 0, each released
by a PWL source at p periods after an upward crossing of ph0 - ph12 (the main ring's stage 1),
step 2 ps; the map judged from the rings' differential outputs 3.5 to 5 ns after the release.
kick1 is released with ring 2 held; kick2 after ring 1 has settled.

With the kick clamping both outputs (spice/injsw.sp; doc/notes/kick-held-state.md):

| point (corner, vctrl, band, f) | kick1: right map for p | kick2: right map for p |
|---|---|---|
| tt, 0.365 V, 1, 3.15 GHz (osc bench start) | 0.0 to 0.30 (0.35, 0.4 wrong) | 0.1 to 0.3 (0.0, 0.4 wrong) |
| ss, 0.345 V, 0, 2.82 GHz (osc bench start) | 0.0 to 0.30 (0.35 wrong) | 0.1 to 0.3 (0.0, 0.4 wrong) |
| ff, 0.385 V, 5, 3.06 GHz (osc bench start) | 0.0 to 0.30 (0.35 wrong) | 0.1 to 0.3 (0.0, 0.4 wrong) |
| tt, 0.34 V, 3, 3.08 GHz | 0.0, 0.2 (0.4 wrong) | 0.1 to 0.3 (0.05, 0.35 wrong) |
| ss, 0.31 V, 1, 2.98 GHz | 0.0, 0.2 (0.4 wrong) | 0.2 to 0.325 (0.1, 0.35 wrong) |
| ff, 0.334 V, 11, 3.00 GHz | 0.0, 0.2 (0.4 wrong) | 0.15 to 0.35 (0.125, 0.4 wrong) |
| tt, 0.34 V, 9, 1.95 GHz | | 0.1 to 0.3 (0.0, 0.4 wrong) |
| tt, 0.29 V, 0, 5.30 GHz | | 0.2, 0.3 (0.1, 0.4 wrong) |

RESULTS_W_MORE

A wrong kick1 ends ring 1 in quadrature the other way (0.75 T); a wrong kick2 ends in the swapped
map (below the window) or with ring 2 inverted (above it). The kick2 window is narrow, about a
quarter period, because ring 2 must restart behind ring 1 but not half a period away: the right
map's basin in the symmetric three-ring system.

With the first kick (outp pulled down alone, 8 fins) the windows moved with the corner, later at
ff than at tt, against the retimer's delay, which is shorter at ff (doc/notes/kick-held-state.md).

## kicksync (spice/kicksync.sp)

Each channel: two static master-slave flip-flops with an asynchronous set (the request), both
clocked on the falling edge of the channel's phase, and a release gate: the kick is pulled up
while the second flip-flop's output (armed) is low, and discharged by a two-device stack (armed,
the phase itself) at the first rising edge of the phase once armed. The request is asynchronous
to the ring: only the first flip-flop can go metastable, and it has a whole ring period to
resolve; a late resolution delays the release by one period, at the same phase (bench case B).
The release is a rising edge of the phase plus the phase buffer's delay and one stack delay,
with no flip-flop delay in it. Every one of the 24 inputs carries the same gate load (dummies on
the 22 unused phases, doc/notes/kick-dummy-loads.md): a load on two phases only would delay
those two buffered phases by 0.26 to 1.4 ps against the others (scratch, phbuf with 1 to 4 fin
inverters added, tt and ss), a systematic spacing error.

Release delay after the clocking phase's own ring crossing (kicksync bench, `signoff sim
signoff/sucil.toml kicksync --corner C --out build/ks_C`):

KSBENCH_TABLE

## Margins

Release phase p (periods after the main ring's stage-1 crossing) = phase offset + delay x f:
kick1 from ph21 (-0.125), kick2 from ph0 (0).

MARGIN_TABLE

## The osc bench with the retimer

OSC_RESULTS

## Cost

COST_TEXT

## Still open

OPEN_TEXT
