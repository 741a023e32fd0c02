# SUCIL datasheet (first cut, schematic)

Every figure names its run and is from the schematic (transistors, ASAP7 predictive models,
0.15 fF on every local net, no layout). Limits are the specification's. Figures not yet
measured say so; the open items are in signoff/pending.

## Operating conditions

| item | value |
|---|---|
| supply | 0.7 V +-5 % (IP supply vdd; fabric drivers on their own supply vddf) |
| temperature | -40 to 125 C |
| reference | 250 MHz, full CMOS, through the IP's own input buffer |
| N | 8 to 12 (output 2.0 to 3.0 GHz in 250 MHz steps) |
| outputs | 24 phases, 15 degrees apart, each from a kit BUFx4 fabric driver |
| corners run | tt 0.70 V 25 C; ss 0.665 V 125 C, R +15 %, C +10 %; ff 0.735 V -40 C, R -15 %, C -10 % |

## Analog top pins (spice/sucil_ana.sp)

ref; ph0 to ph23; vctrl (observe); band b0 to b3; selection s0 to s4; DCDL d0 to d4; N n0 to n3;
cp_en, icp0, icp1 (pump-current code), inj_en, lim_en, pre, pre_sel0, pre_sel1 (preset level, made
inside the IP by pregen), rst_n (PFD reset), pfd_trip (the PFD limiter's trip); kick1, kick2; q
(sampler); q0 to q23
(phase snapshot); fcnt_en, fcnt_q; vdd, vddf, vss. The logic that drives the codes and controls
is not built yet; the benches drive them as static levels through 1 kohm.

## Oscillator (osc bench, `signoff sim signoff/sucil.toml osc --corner C`)

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| lowest frequency reached (GHz) | <= 2.0 | 0.582 | 0.587 | 0.506 |
| highest frequency reached (GHz) | >= 3.0 | 5.315 | 3.435 | 8.411 |
| smallest overlap of adjacent bands (%) | >= 10 | 94.3 | 86.6 | 97.5 |
| fine range of a band (%) | | 99.8 to 103 | 61.1 to 64.6 | 138 to 142 |
| usable vctrl window (V) | | 0.29 to 0.44 | 0.30 to 0.42 | 0.295 to 0.475 |
| ports out of order after the adverse starts | 0 | 24 | 24 | 24 |

Kvco at 3.0 GHz: -18.8 GHz/V (tt, code 3), -11.9 (ss, code 1), -18.4 (ff, code 11): scratch
runs of the oscillator, doc/osc-design.md. Tuning curves: plots/tuning.png.

## Tracking-loop blocks (block benches, schematic; doc/loop-design.md names each run)

| figure | tt | ss | ff |
|---|---|---|---|
| PFD: whole pulse on a limiter trip, worse side (ps; architecture 150) | 108.7 | 140.2 | 83.5 |
| PFD: detection over the pulse at zero error (ps) | 34.7 | 38.3 | 27.9 |
| PFD: charge slope near zero over the slope at +-10 ps (no dead zone) | 1.03 | 1.00 | 0.98 |
| pump: Icp at codes 0 / 1 / 2 / 3 (uA) | 21.4 / 31.5 / 46.3 / 67.9 | 17.9 / 26.3 / 38.6 / 56.0 | 26.6 / 39.2 / 57.6 / 84.4 |
| preset levels L0 / L1 / L2 / L3 (fractions of vdd) | 0.530 / 0.470 / 0.590 / 0.500 | 0.532 / 0.472 / 0.591 / 0.502 | 0.529 / 0.468 / 0.589 / 0.499 |
| loop bandwidth at the code the logic sets (MHz; calculation, today's Kv) | 5.15 | 4.56 | 5.45 |
| phase margin with the sampling lag (deg; calculation) | 59.0 | 59.2 | 58.4 |

## Loop at 3.0 GHz (loop bench, typical corner)

| figure | limit | value |
|---|---|---|
| lock drift, last 10 reference cycles (ps) | <= 2 | 0.25 |
| output cycles per reference cycle | 12 | 12 to 12 |
| start error (ps) | >= 20 | 20.7 |
| spur, auxiliary ring (dBc) | <= -35 | -45.5 |
| spur, main ring (dBc) | | -44.7 |
| injection timing error (ps) | <= 3 | 21.6 |
| power, IP supply (mW) | <= 12 | 2.06 |

From the settled run that `signoff sim signoff/sucil.toml loop --corner tt` wrote and started (operating point vctrl 0.344453 V at 2.999966 GHz free-running, band 3, selection 18, DCDL code 13, divider preset 6, step-halving check 8.5e-5). The sign-off command stopped that bench at its 60-minute time-out during the settled run; the same deck (settled.sp) was then run to its end by ngspice alone, and its figures computed by the bench's own code. The bench's time-out is now set to 95 minutes; the whole bench has not yet run to its end in one piece. Not run at ss and ff (two-run path not built).

## Blocks

See doc/osc-design.md, doc/clkpath-design.md, doc/loop-design.md and doc/injtime-design.md:
each block's topology, sizes and bench figures at the corners run.
