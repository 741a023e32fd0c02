# SUCIL oscillator core: design note (first cut)

Blocks: `spice/dcell.sp`, `spice/capbank.sp`, `spice/injsw.sp`, `spice/repbias.sp`, and the levels
above `spice/ring4.sp` and `spice/tro.sp`; benches `benches/repbias.sp` and `benches/inj.sp`.
Every figure below is from the schematic (transistors, ASAP7 predictive models, no layout) and
names the run that made it. Design failures met on the way are in doc/notes/osc-*.md.

## Topology and sizes

- **tro**: three 4-stage differential rings (ring4); ring 0 is the main ring, rings 1 and 2 are
  auxiliary. 20 fF (x cscale) between the common-source nodes of equal stages of rings 0-1,
  1-2 and 2-0 (12 capacitors). The cs nodes carry the second harmonic; the coupling places the
  rings' outputs 60 degrees apart, giving 24 phases 15 degrees apart (after Wang and Dai,
  "A 0.8~1.3 GHz Multi-phase Injection-locked PLL Using Capacitive Coupled Multi-ring
  Oscillator with Reference Spur Suppression", section III.B).
- **dcell**: NMOS pair slvt 32 fins; symmetric loads slvt, diode 12 fins in parallel with a
  vctrl-gated 12 fins on each side; tail lvt 2-stack of 32 fins at vbn. Swing vdd to vctrl;
  frequency rises as vctrl falls. slvt loads and pair, lvt tail: chosen for headroom at ss.
- **capbank** (one at each of the 24 outputs): fixed 24 fF plus 3.7 fF x {1,2,4,8}, each
  switched to vss by an lvt NMOS of 3 fins a unit (3, 6, 12, 24), each unit's node held by a
  keeper resistor to vss (430, 215, 108, 54 kohm x rscale). Code 0 fastest.
- **injsw** (one at each stage): PMOS lvt 24 fins across outp/outn, gate gb active low; kick
  NMOS lvt 8 fins from outp to vss, with a gate-off twin on outn so both outputs see the same
  load. Live: gb at ring 0 stage 1, kick at stage 1 of rings 1 and 2; all others are dummies.
- **repbias**: half-scale replica half-stage (16/6/6/16 fins); amplifier stage 1 a PMOS pair
  (slvt 4 fins) with an NMOS mirror, stage 2 a PMOS current source (rvt 8 fins) into a
  diode-connected lvt 2-stack master of 4 fins, which the tails mirror (vbn low impedance);
  dominant pole 500 fF on stage 1's output; start-up device pulling the amplifier's bias on
  while vbn is low (off in steady state, repbias bench).

## Ports (fixed)

- `ring4 o1p o1n o2p o2n o3p o3n o4p o4n cs1 cs2 cs3 cs4 vctrl vbn b0 b1 b2 b3 gb kick vdd vss`
- `tro ph0 .. ph23 vctrl vbn b0 b1 b2 b3 gb kick1 kick2 vdd vss`. The phase map (ring, stage,
  polarity of each port), the injected node (ph0 = ring 0 stage 1 outp, ph12 = its outn), the
  internal node names and the .ic recipe are in tro.sp's header.

## Runs

- **Scratch transients (S)**: plain ngspice-45 decks run by hand, not in the repository: the
  kit's models and the corner's parameters as `signoff sim` writes them, `spice/tro.sp` with its
  leaf cells and repbias, a phbuf (driving 2 fF) on each of the 24 phases, vctrl from a source
  through 1 kohm with 1 pF, band code and gb (at vdd) by sources, cwire on each phase net, the rings started by tro.sp's
  .ic recipe (vbn left to the operating point), trap, 2 ps maximum step, 6 ns; frequency from
  the upward crossings of ph0 - ph12 over the last 3 ns; power = vdd's mean current x vdd over
  the same window (3 rings and repbias; phbufs on their own supply); phase order and spacing
  from each port's crossing against its complement (port k and k+12). The project's bench for
  these rows is the osc bench (scripts/osc.py); where it disagrees, it rules.
- **repbias bench**: `signoff sim signoff/sucil.toml repbias --corner C --out build/sim_osccore/rb_C`.
- **inj bench**: `signoff sim signoff/sucil.toml inj --corner C --out build/sim_osccore/inj_C`.
- **Loop-gain run (L)**: scratch AC run of repbias with the loop broken at Np2's gate (1 MH
  inductor, 1 F coupling), 12 static dcells loading vbn.

## Frequency, bands and fine range (runs S)

Band ends over the design window vctrl 0.28 to 0.38 V (f at 0.38 V / f at 0.28 V, GHz), with the
capbank keepers (doc/notes/osc-capbank-offnode.md):

| code | tt | ss | ff |
|---|---|---|---|
| 0 | 3.135 / 5.546 | 2.354 / 3.688 | 4.992 / 8.951 |
| 1 | 2.825 / 5.033 | 2.111 / 3.333 | 4.525 / 8.175 |
| 15 | 1.059 / 1.911 | 0.771 / 1.238 | 1.744 / 3.198 |

- Range reached: tt 1.06 to 5.55 GHz, ss 0.77 to 3.69 GHz, ff 1.74 to 8.95 GHz: 2.0 to 3.0 GHz
  is covered at every corner. Margins: ss reaches 3.69 GHz (23 % over 3.0) at code 0; ff
  reaches 1.744 GHz (13 % under 2.0) at code 15.
- Doubled wire load (cwire 0.3 fF, runs S): ss code 0 at 0.28 V 3.591 GHz (from 3.688); ff code
  15 at 0.38 V 1.738 GHz (from 1.744).
- Fine range over the window (f(0.28)/f(0.38) - 1) for the codes above: 57 to 61 % at ss, 77
  to 80 % at tt, 79 to 83 % at ff (limit: 20 %).
- Overlap of bands 0 and 1 (the largest step, 10 %), share of the narrower span: tt 86 %, ss
  80 %, ff 87 % (limit 10 %). Every band's fine range is far wider than any band step, so no
  pair comes near 10 %. Before the keepers, codes 7/8 and 14/15 gave 87 to 94 % at all three
  corners (runs S); the osc bench runs all 16 codes.
- The rings oscillate from vctrl 0.24 to 0.42 V at tt, ss and ff with codes 0 and 15 (runs S of
  the first cut: injsw of 4 fins, repbias Np2 of 4 fins, no phbufs, no keepers); at ss, code 4,
  0.44 and 0.45 V they run with a steady amplitude (runs S, 12 ns). The design window is 0.28
  to 0.38 V.

### The osc bench (scripts/osc.py, run unchanged)

`signoff sim signoff/sucil.toml osc --corner tt --out build/sim_osccore/osc_tt` with the final
cells (all 16 codes, five vctrl points a band, its own window from the replica's accuracy and
the swing): window 0.29 to 0.44 V, f_low 0.582 GHz, f_high 5.315 GHz, overlap_min 94.3 %, fine
range (span/centre) 99.8 to 102 % for every band, f_fixed 3.501 GHz, step halving 886 ppm;
phase_order 24: the right map and the all-in-phase start came out in order, the seven wrong
maps and the supply ramp did not, with the bench's kicks at fixed times that know nothing of
the ring phase (see Mode setting below); cpu 897 s.

At ss, final cells (`--out build/sim_osccore/osc_ss2`): window 0.30 to 0.42 V, f_low 0.587 GHz,
f_high 3.435 GHz, overlap_min 86.6 %, fine range 61 to 64 % for every band, f_fixed 2.854 GHz,
step halving 490 ppm; phase_order 24 (right map 0; each of the seven wrong maps 16, all in phase
and the ramp 24, with the fixed-time kicks); cpu 722 s.

At ff, final cells (`--out build/sim_osccore/osc_ff2`): window 0.295 to 0.475 V, f_low 0.506 GHz,
f_high 8.411 GHz, overlap_min 97.5 %, fine range 138 to 140 %, f_fixed 4.384 GHz, step halving
817 ppm; phase_order 24 (right map and the seven wrong maps 0, all in phase 24, ramp 16, with
the fixed-time kicks); cpu 700 s.

So the band rows (range_low, range_high, band_overlap) are met at tt, ss and ff by the osc
bench, and phase_order is missed at each: its kicks fire at fixed times, which the mode-setting
results below say cannot work every time.

Before the keepers the bench did not finish its figures at ss (it refused band 4 at 0.45 V as not
settled, most likely the off-unit creep) nor at ff, where ngspice stopped with "timestep too
small" at node vctrl in eight of its runs at its 7.5 ps step (the same deck ran through at 2 ps,
run S); the bench now runs at 5 ps or less.

## 3.0 GHz operating points, Kvco and power (runs S)

| corner | code | vctrl (V) | f (GHz) | Kvco (GHz/V) | power (mW) |
|---|---|---|---|---|---|
| tt | 3 | 0.34 | 3.084 | -18.8 | 1.93 |
| ss | 1 | 0.30 | 3.100 | -11.9 | 1.62 |
| ff | 11 | 0.33 | 3.076 | -18.4 | 3.68 |

- Kvco from the points 0.02 V either side (tt 0.32/0.36 V: 3.460/2.708 GHz; ss 0.28/0.32 V:
  3.333/2.858 GHz; ff 0.31/0.35 V: 3.428/2.694 GHz). Sign: frequency rises as vctrl falls
  (UP pulls vctrl down). As a fraction of frequency: -6.1 /V at tt. 3.0 GHz itself falls at
  vctrl of about 0.345 V (tt, code 3), 0.308 V (ss, code 1), 0.334 V (ff, code 11).
- At tt, 3.0 GHz sits at code 3, the middle of the window: the bank is linear in capacitance,
  so at tt, vctrl 0.34 V, 2.0 to 3.0 GHz spans codes 3 to about 9; codes 0 to 2 serve ss and
  codes 10 to 15 ff.
- Power, 3 rings and repbias (tt, 3.08 GHz): 1.93 mW against the 2.4 + 0.2 mW budget. The
  repbias bench (vctrl 0.33 V, code 3, 3.27 GHz) gives rings 1.98 mW and repbias 0.124 mW at
  tt (0.078 mW ss, 0.216 mW ff).
- Phase order and spacing: every run above has all 24 ports in order and the spacing within
  0.05 ps of T/24 near 3 GHz (no mismatch, right-order start).

## Replica bias (repbias bench, L)

| corner | t_vbn_ns | t_osc_ns | vbn at 0.33 V | replica error at 0.28 / 0.33 / 0.38 V (mV) |
|---|---|---|---|---|
| tt | 15.3 | 14.4 | 0.444 | 11.2 / 3.3 / -0.8 |
| ss | 28.9 | 25.6 | 0.418 | 14.1 / 1.9 / -3.5 |
| ff | 17.5 | 8.8 | 0.479 | 13.2 / 4.5 / 0.5 |

- Supply ramp from 0 (0.2 to 1.2 ns), vctrl preset rising with it (0.33 V), code 3; the rings
  start without any kick, at 3.27 GHz (tt), 2.25 GHz (ss), 5.37 GHz (ff). vbn's settling
  is set by the first stage slewing its 500 fF (doc/notes/osc-ic-vbn.md).
- Start-up device at the end: sense node 0.045 V (tt), current 4e-5 uA (tt), 8e-4 uA (ss),
  1.5e-6 uA (ff): off.
- Loop gain (L), at tt 0.26/0.28/0.34 V, ss 0.26/0.28/0.40 V, ff 0.28/0.38/0.42 V: crossover 14
  to 124 MHz, phase margin 84 to 102 degrees, DC loop gain 13 to 34 dB (lowest at the window's
  low end, where the tail stack nears triode). At ff, 0.26 V (outside the window) the DC loop
  gain is below 1 (-6 dB): the replica no longer holds there.
- vbn spans 0.37 to 0.58 V over the window and corners: mirrors of the tail (the charge pump's
  Icp) should use the tail's flavour and stack, lvt 2-stack.

## Injection strength (inj bench)

| corner | f (GHz) | pulse at gb (ps) | beta | beta late / early | beta after 4 periods | lock offset (ps) |
|---|---|---|---|---|---|---|
| tt | 3.085 | 80.8 | 0.323 | 0.436 / 0.198 | 0.316 | -7.5 |
| ss | 3.100 | 80.9 | 0.277 | 0.331 / 0.192 | 0.279 | -5.9 |
| ff | 3.076 | 80.6 | 0.298 | 0.473 / 0.157 | 0.274 | -9.2 |

- beta is taken 14 periods after the pulse, on the whole coupled oscillator, from pulses 16 to
  30 ps late and 19 ps early (printed by the bench); the lock offset (pulse centre before the crossing at which a pulse moves
  nothing) is what the DCDL trim absorbs. beta depends on the side (late pulses act more):
  the model's beta(offset) should be fitted over the half period, as planned.

## Mode setting with the kicks (runs S without phbufs, 20 ns)

Each of the wrong maps (an auxiliary ring inverted, the two swapped, all in phase) is stable
once reached: started in it, the rings stay (run S, ring 1 inverted, 10 ns, 16 ports wrong). A
single kick released at a phase that knows nothing of the rings lands in one of four maps.
A sequence that works at tt, ss and ff near 3 GHz (runs S; T is the period of the moment):

1. hold kick1 and kick2 high (both auxiliary rings stop; the main ring runs alone);
2. release kick1 (its falling edge's middle) 0.2 T after an upward crossing of ph0 - ph12;
3. a few ns later, release kick2 0.47 T after an upward crossing of ph0 - ph12.

With the final cells (capbank keepers), the same sequence gave all 24 ports in order at tt, 3.09
GHz (code 3, 0.34 V) and at tt, 1.89 GHz (code 9, 0.345 V). The window scans below were run before
the keepers (same sizes otherwise). Windows found at tt (release at p T after the crossing): kick1
p = 0.05 to 0.30 worked, 0.0 did not; kick2 (kick1 at 0.10) p = 0.27 to 0.47 worked, 0.17 and 0.22
did not. At ff kick2 at 0.27 and 0.37 did not work and 0.47 did; at ss 0.37 and 0.47 worked. The
hold stops both auxiliary rings, so the sequence should not depend on the state it starts from;
with the final cells it also gave all 24 ports in order at tt, 3.09 GHz, started from the swapped map
and from all rings in phase, and at ss (3.12 GHz) and ff (3.08 GHz) started from the swapped map
(runs S). The release must be timed from a ring phase (e.g. the kick lines retimed by flip-flops
clocked from buffered main-ring phases); a release from the reference clock alone lands at random.

## Still open

- The sequence above from the other wrong maps at ss/ff, and after a supply ramp; kick windows
  with mismatch; the kick release path in the IP (nothing times the release from a ring phase
  yet).
- Phase spacing with mismatch (osc_mm bench); the coupling capacitor is a first cut.
- phase_order in the osc bench: its kicks need the timed release above.
- The replica's accuracy at the window's low end (11 to 14 mV at 0.28 V) is just outside the osc
  bench's 10 mV window criterion, which then starts the window at 0.29 to 0.30 V.
