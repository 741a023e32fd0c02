# SUCIL clock path: phbuf, pmux, div, fcnt (design note)

Blocks: `spice/phbuf.sp`, `spice/pmux.sp`, `spice/div.sp`, `spice/fcnt.sp`; benches
`benches/phbuf.sp`, `benches/pmux.sp`, `benches/div.sp`, `benches/fcnt.sp`. Every figure below is
from the schematic (transistors, ASAP7 models, no layout, 0.15 fF on every local net) and names
the run that made it. Runs marked "signoff" are, at 0.15 fF wire load,
`signoff sim signoff/sucil.toml phbuf fcnt div --corner tt,ss,ff -j 1 --out build/sim_clkpath`
(phbuf, div), `signoff sim signoff/sucil.toml fcnt --corner tt,ss,ff -j 1 --out
build/sim_clkpath_fcnt` (fcnt, after its bench's last change) and
`signoff sim signoff/sucil.toml pmux --corner ss,ff,tt -j 2 --out build/sim_clkpath_pmux`;
"signoff 2w" is `signoff sim signoff/sucil.toml phbuf fcnt div --corner ss -j 1 --at
cwire=0.3e-15 --out build/sim_clkpath_2w` (doubled wire load). ngspice, trap, one thread a run.
The benches feed every block from ring-like sources (a sine from vctrl to vdd through 2 kohm
into 3 fF) through phbufs, never from an ideal edge.

## Ports (fixed)

| block | ports, in order |
|---|---|
| phbuf | `in out vdd vss` |
| pmux | `in0 .. in23 s0 s1 s2 s3 s4 clk out vdd vss` |
| div | `in n0 n1 n2 n3 out vdd vss` |
| fcnt | `in en q vdd vss` |

All four are non-inverting (out follows in). pmux's clk is the divider's output (div out), not a
further divided clock. Start states: div, pmux and fcnt hold static latches; each header names
the state nets and gives the .ic recipe (div: out first rises at the (s+1)-th edge of in for a
preset count s), both for a run with an operating point and for one from initial conditions
(uic), which the block benches use (doc/notes/clkpath-latch-op.md).

## Topology and sizes

- **phbuf**: 3 fF coupling capacitor into inverter I1 (2+2 fins) with a 1 Mohm feedback
  resistor: I1 is self-biased at its threshold and slices the ring waveform at its mean, so the
  common mode that moves with vctrl does not matter. I2 (2 P, 3 N fins) slices I1's output a
  little below its mean; its skew keeps the DC chain out of the high-gain region
  (doc/notes/clkpath-phbuf-op.md). I3 (2+2) and I4 (4+4) drive the kit BUFx4 (its own supply
  vddf, 10 fF after it), a pmux input (2+2 fins) and a phsnap input.
- **div**: synchronous 4-bit down-counter N, N-1, ..., 1 that loads N at 1 (terminal count
  NOR3(c1,c2,c3): the count never holds 0), output flip-flop with D = c >= 4, so out rises one
  input period after the load, on an edge of in, and is high for N-3 periods. Five static
  transmission-gate master-slave flip-flops (1-fin TGs and keepers) share one clock buffer
  (2 then 3 fins); next-state logic in AOI22, NOR2, NOR3 and inverters, written out as
  transistors (182 devices). N = n3..n0 in binary.
- **pmux**: stage 1, six groups of four tristate inverters (2 fins) onto g0..g5, with shared
  position enables and serpentine placement (phase 4k+p at position p in even groups, 3-p in odd
  ones), so a move across a group boundary (3 to 4, 23 to 0) changes only a group enable;
  stage 2, six tristate inverters (2 fins) onto mx; mx -> mxb (2 fins) -> out (3 fins). Every
  code has the same path and loads. Select register: rank A, five flip-flops on clk (div out),
  holds the code as a 2-bit Gray position and a 3-bit Johnson group, so a one-position move
  changes one bit; rank B, ten latches holding the one-hot enables, transparent while mx is
  low (enable from one 4-fin inverter off mx). A changes about 80 ps after a rising edge of mx
  (an estimate: the divider's 39 ps plus a flip-flop), while mx is high; the new enables pass when mx falls, 59 to 79 ps after the old phase's
  falling edge at tt (scratch run; doc/notes/clkpath-pmux-switch-late.md), when the old phase
  and its neighbours are low (R7). The logic must hold s0..s4 steady around clk's rising edge
  (150 ps before to 50 ps after, an estimate for rank A's flip-flops with their code logic,
  not simulated; the logic changes s half a reference period away from the compared edges).
  382 devices.
- **fcnt**: clock gate (a latch transparent while in is low holds en; gck = NAND then inverter
  of in and the latched en), so en never cuts or adds a pulse; a 2-bit Johnson counter of two
  static flip-flops on gck gives q = in/4 with 50 % duty and has no illegal state. 50 devices.

## Figures

| bench, corner (run) | figure |
|---|---|
| phbuf tt, ss, ff (signoff) | cases_ok = 5 of 5 at each corner (2.0 and 3.6 GHz at vctrl 0.30 and 0.45 V, and 3.0 GHz at 0.40 V: full swing, right period, duty within 45 to 55 %) |
| phbuf tt / ss / ff (signoff) | duty_pct (3.0 GHz, vctrl 0.40 V) = 49.1 / 48.0 / 49.9 %; over all cases 48.9-49.3 / 47.6-48.4 / 49.8-50.0 % |
| phbuf tt / ss / ff (signoff) | delay_ps (3.0 GHz, 0.40 V) = 48.6 / 63.8 / 35.5; power_uw (one buffer with its loads, 3.0 GHz) = 9.1 / 8.3 / 10.4 |
| div tt, ss, ff (signoff) | div_ratios_ok = 5 (N = 8 to 12 at 3.0 GHz) and div_ratios_ok_3g6 = 5 (at 3.6 GHz) at each corner: 3 output periods each within 0.05 input period of N, and the first rising edge of out at the edge that the .ic recipe names |
| div tt / ss / ff (signoff) | delay_ps (in to out, rising) = 38.6 / 52.7 / 29.1; power_uw (N = 12, 3.0 GHz) = 12.0 / 10.5 / 14.4 |
| fcnt tt / ss / ff (signoff) | ratio (3.0 GHz) = 4.0004 / 3.9994 / 4.0006; ratio_3g6 = 4.0008 / 3.9998 / 4.0012; runts = 0; edges_gated = 0 |
| fcnt tt / ss / ff (signoff) | power_uw (running, 3.0 GHz) = 5.3 / 4.6 / 6.4; power_idle_uw (en low) = 1.3 / 1.1 / 1.6 |
| phbuf, fcnt, div ss at 0.3 fF (signoff 2w) | phbuf cases_ok = 5, duty 47.3 to 48.3 %, delay_ps 77.1 (63.8 at 0.15 fF), power_uw 9.5; fcnt ratio 3.9991, ratio_3g6 3.9995, runts 0, edges_gated 0; div_ratios_ok = 5, div_ratios_ok_3g6 = 5, delay_ps 61.7 |
| div ss, scratch (one divider from a kit BUFx2, N = 11 and 12) | divides right at 4.5 and 5.5 GHz; no output at 6.5 GHz |
| pmux tt / ss / ff (signoff) | spread_ps (largest minus smallest of the 24 codes' delays) = 0.33 / 0.45 / 0.25; delay_ps (mean, phbuf out to mux out, rising) = 49.3 / 69.3 / 35.9; per code 49.13-49.46 / 69.06-69.51 / 35.77-36.02 (plot: doc/plots/clkpath_pmux_delay.png, made from these three logs) |
| pmux tt / ss / ff (signoff) | period_errors = 0 / 0 / 0 over 27 divider periods (a period counts as wrong beyond 1.3 steps from 8 T): the 24 +1 moves (0 to 1, ..., 22 to 23, 23 to 0) lengthened their periods by 0.95 to 1.02 steps, the -1 moves (0 to 23, 23 to 22) shortened theirs by 1.01 to 1.02 steps, the first period (no move) was 0.15 to 0.30 step short (the phbufs' bias settling); no edge lost or added |
| pmux tt / ss / ff (signoff) | power_uw (mux alone, averaged over the sweep) = 17.3 / 15.0 / 20.8 |

Budgets (tt, 3.0 GHz): 24 phbufs at 9.1 uW = 0.22 mW against 2.4 mW; divider (12.0 uW, N = 12)
and mux (17.3 uW) 0.03 mW against 0.6 mW; fcnt 5.3 uW running, 1.3 uW idle, inside the 0.2 mW
of sampler, phsnap and fcnt.

The fcnt ratio differs from 4 by up to 0.03 %: it is timed over three q periods that start
while the phbuf's bias is still settling from its initial value; band search needs +-1 %.

## What the benches check, and what they do not

- phbuf: the source is a sine, not the ring's own waveform; a ring whose rising and falling
  halves differ would move the duty cycle by that difference. The loop and oscillator benches,
  with the real rings, are where that shows.
- div: ratios 13 to 15 and a preset of 0 are not run. The speed margin above 3.6 GHz at ss
  comes from one scratch run (table above), not from a bench.
- pmux: the select moves once a divider period at a fixed point half a period from clk's edge,
  through 0, 1, ..., 23, 0 (23 to 0), 23 (0 to 23) and 22; the register retimes any change of
  s that is steady at clk's edge, so a sweep of where s changes within the period tests only
  that setup and hold, which the bench does not sweep. Every divider period is checked (a move
  must change it by one step, 13.9 ps; a lost or added edge would change it by a whole input
  period): period_errors counts the misses.
- fcnt: en toggles once off and on; its edges fall where the sources put them, not swept.
- No bench runs with mismatch; the doubled wire load ran at ss only, and not for pmux.

## Simulation cost (one thread)

phbuf about 20 s a corner, fcnt about 20 s, div about 6 to 7 min (ten dividers for 13.5 ns),
pmux 12 to 16 min a corner (24 phbufs, mux and divider for 74 ns at 1 ps; the three corners took
39 min of CPU, 27 min on two cores). CI: about 60 core-minutes for the four benches at three
corners.
