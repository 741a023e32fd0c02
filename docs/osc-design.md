# SUCIL oscillator core: design note (first cut)

Blocks: `spice/dcell.sp`, `spice/capbank.sp`, `spice/injsw.sp`, `spice/repbias.sp`, and the levels
above `spice/ring4.sp` and `spice/tro.sp`; benches `benches/repbias.sp` and `benches/inj.sp`.
Every figure below is from the schematic (transistors, ASAP7 predictive models, no layout) and
names the run that made it. Design failures met on the way are in docs/notes/osc-*.md.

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
  switched to vss by an lvt NMOS of 3 fins a unit (3, 6, 12, 24). Code 0 fastest.
- **injsw** (one at each stage): PMOS lvt 24 fins across outp/outn, gate gb active low; kick
  NMOS lvt 8 fins from outp to vss, with a gate-off twin on outn so both outputs see the same
  load. Live: gb at ring 0 stage 1, kick at stage 1 of rings 1 and 2; all others are dummies.
- **repbias**: half-scale replica half-stage (16/6/6/16 fins); amplifier stage 1 a PMOS pair
  (slvt 4 fins) with an NMOS mirror, stage 2 a PMOS current source (rvt 8 fins) into a
  diode-connected lvt 2-stack master of 4 fins, which the tails mirror (vbn low impedance);
  dominant pole 500 fF on stage 1's output; start-up device pulling the amplifier's bias on
  while vbn is low (off once vbn passes ~0.3 V).

## Ports (fixed)

- `ring4 o1p o1n o2p o2n o3p o3n o4p o4n cs1 cs2 cs3 cs4 vctrl vbn b0 b1 b2 b3 gb kick vdd vss`
- `tro ph0 .. ph23 vctrl vbn b0 b1 b2 b3 gb kick1 kick2 vdd vss`. The phase map (ring, stage,
  polarity of each port), the injected node (ph0 = ring 0 stage 1 outp, ph12 = its outn), the
  internal node names and the .ic recipe are in tro.sp's header.

## Runs

- **Scratch transients (S)**: plain ngspice-45 decks run by hand, not in the repository: the
  kit's models and the corner's parameters as `signoff sim` writes them, `spice/tro.sp` with its
  leaf cells and repbias, a phbuf (driving 2 fF) on each of the 24 phases, vctrl from a source
  through 1 kohm with 1 pF, band code and gb (at vdd) by sources, the rings started by tro.sp's
  .ic recipe (vbn left to the operating point), trap, 2 ps maximum step, 6 ns; frequency from
  the upward crossings of ph0 - ph12 over the last 3 ns; power = vdd's mean current x vdd over
  the same window (3 rings and repbias; phbufs on their own supply); phase order and spacing
  from each port's crossing against its complement (port k and k+12). The project's bench for
  these rows is the osc bench (scripts/osc.py, another helper's); where it disagrees, it rules.
- **repbias bench**: `signoff sim signoff/sucil.toml repbias --corner C --out build/sim_osccore`.
- **inj bench**: `signoff sim signoff/sucil.toml inj --corner C --out build/sim_osccore`.
- **Loop-gain run (L)**: scratch AC run of repbias with the loop broken at Np2's gate (1 MH
  inductor, 1 F coupling), 12 static dcells loading vbn.

## Frequency, bands and fine range (runs S)

Band ends over the design window vctrl 0.28 to 0.38 V (f at 0.38 V / f at 0.28 V, GHz):

| code | tt | ss | ff |
|---|---|---|---|
| 0 | 3.045 / 5.444 | 2.272 / 3.600 | 4.883 / 8.823 |
| 1 | 2.747 / 4.944 | 2.041 / 3.257 | 4.429 / 8.063 |
| 7 | 1.672 / 3.015 | 1.222 / 1.962 | 2.738 / 5.003 |
| 8 | 1.554 / 2.801 | 1.135 / 1.822 | 2.547 / 4.650 |
| 14 | 1.110 / 2.002 | 0.808 / 1.297 | 1.827 / 3.346 |
| 15 | 1.060 / 1.911 | 0.771 / 1.238 | 1.745 / 3.198 |

- Range reached: tt 1.06 to 5.44 GHz, ss 0.77 to 3.60 GHz, ff 1.75 to 8.82 GHz: 2.0 to 3.0 GHz
  is covered at every corner. Margins: ss reaches 3.60 GHz (20 % over 3.0) at code 0; ff
  reaches 1.745 GHz (13 % under 2.0) at code 15.
- Doubled wire load (cwire 0.3 fF, runs S): ss code 0 at 0.28 V 3.507 GHz (from 3.600); ff code 15
  at 0.38 V 1.739 GHz (from 1.745); tt code 3 at 0.34 V 2.980 GHz (from 3.022).
- Fine range over the window (f(0.28)/f(0.38) - 1): 58 to 61 % at ss, 79 to 80 % at tt, 81 to
  83 % at ff, for the codes above (limit: 20 %).
- Overlap of adjacent bands, share of the narrower span, for the pairs run: tt 86 % (0/1), 91 %
  (7/8), 94 % (14/15); ss 81 %, 87 %, 92 %; ff 88 %, 91 %, 94 % (limit 10 %). Every band's fine
  range is far wider than the band step (at most 11 %, codes 0 to 1), so no pair can come near
  10 %; the osc bench runs all 16 codes.
- The rings oscillate from vctrl 0.24 to 0.42 V at tt, ss and ff with codes 0 and 15 (runs S of
  the first cut: injsw of 4 fins, repbias Np2 of 4 fins, no phbufs); the design window is 0.28
  to 0.38 V.

### The osc bench (scripts/osc.py, another helper's; run here unchanged)

`signoff sim signoff/sucil.toml osc --corner tt --out build/sim_osccore` (all 16 codes, its own
window from the replica's accuracy and the swing): window 0.29 to 0.44 V, f_low 0.581 GHz,
f_high 5.171 GHz, overlap_min 95.2 %, fine range (span/centre) 103 % for every band, f_fixed
3.348 GHz; phase_order 24: the right map and the four unswapped wrong maps came out in order,
the four swapped maps, all-in-phase and the supply ramp did not, with its kicks at fixed times
that know nothing of the ring phase (see Mode setting below); cpu 566 s.

## 3.0 GHz operating points, Kvco and power (runs S)

| corner | code | vctrl (V) | f (GHz) | Kvco (GHz/V) | power (mW) |
|---|---|---|---|---|---|
| tt | 3 | 0.34 | 3.022 | -18.7 | 1.93 |
| ss | 1 | 0.30 | 3.025 | -11.8 | 1.62 |
| ff | 11 | 0.33 | 3.060 | -17.9 | 3.68 |

- Kvco from the points 0.02 V either side (tt 0.32/0.36 V: 3.397/2.648 GHz; ss 0.28/0.32 V:
  3.257/2.784 GHz; ff 0.31/0.35 V: 3.411/2.694 GHz). Sign: frequency rises as vctrl falls
  (UP pulls vctrl down). As a fraction of frequency: -6.2 /V at tt.
- At tt, 3.0 GHz sits at code 3, the middle of the window: the bank is linear in capacitance,
  so at tt, vctrl 0.34 V, 2.0 to 3.0 GHz spans codes 3 to about 9; codes 0 to 2 serve ss and
  codes 10 to 15 ff.
- Power, 3 rings and repbias (tt, 3.02 GHz): 1.93 mW against the 2.4 + 0.2 mW budget. The
  repbias bench (vctrl 0.33 V, code 3, 3.21 GHz) gives rings 1.98 mW and repbias 0.124 mW at
  tt (0.078 mW ss, 0.216 mW ff).
- Phase order and spacing: every run above has all 24 ports in order and the spacing within
  0.2 ps of T/24 at 3 GHz (no mismatch, right-order start).

## Replica bias (repbias bench, L)

| corner | t_vbn_ns | t_osc_ns | vbn at 0.33 V | replica error at 0.28 / 0.33 / 0.38 V (mV) |
|---|---|---|---|---|
| tt | 15.3 | 14.5 | 0.444 | 11.2 / 3.3 / -0.8 |
| ss | 28.9 | 25.9 | 0.418 | 14.1 / 1.9 / -3.5 |
| ff | 17.5 | 8.9 | 0.479 | 13.2 / 4.5 / 0.5 |

- Supply ramp from 0 (0.2 to 1.2 ns), vctrl preset rising with it (0.33 V), code 3; the rings
  start without any kick, at 3.21 GHz (tt), 2.19 GHz (ss), 5.29 GHz (ff). vbn's settling is set by the first stage slewing its 500 fF (docs/notes/osc-ic-vbn.md).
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
| tt | 3.022 | 94.3 | 0.318 | 0.446 / 0.175 | 0.310 | -8.9 |
| ss | 3.025 | 94.8 | 0.285 | 0.352 / 0.180 | 0.266 | -7.2 |
| ff | 3.060 | 93.0 | 0.276 | 0.435 / 0.146 | 0.251 | -9.2 |

- beta is taken 14 periods after the pulse, on the whole coupled oscillator, from pulses about
  20 ps late and early; the lock offset (pulse centre before the crossing at which a pulse moves
  nothing) is what the DCDL trim absorbs. beta depends on the side (late pulses act more):
  the model's beta(offset) should be fitted over the half period, as planned.

## Mode setting with the kicks (runs S without phbufs, 20 ns)

Each of the wrong maps (an auxiliary ring inverted, the two swapped, all in phase) is stable
once reached: started in it, the rings stay (run S, ring 1 inverted, 10 ns, 16 ports wrong). A
single kick released at a phase that knows nothing of the rings lands in one of four maps.
A sequence that works at tt, ss and ff near 3 GHz (runs S):

1. hold kick1 and kick2 high (both auxiliary rings stop; the main ring runs alone);
2. release kick1 (its falling edge's middle) 0.2 T after an upward crossing of ph0 - ph12;
3. a few ns later, release kick2 0.47 T after an upward crossing of ph0 - ph12.

Windows found at tt (release at p T after the crossing): kick1 p = 0.05 to 0.30 worked, 0.0 did
not; kick2 (kick1 at 0.10) p = 0.27 to 0.47 worked, 0.17 and 0.22 did not. At ff kick2 at 0.27
and 0.37 did not work and 0.47 did; at ss 0.37 and 0.47 worked. Since the hold stops both
auxiliary rings, the sequence does not depend on the state it starts from. The release must be
timed from a ring phase (e.g. the kick lines retimed by flip-flops clocked from buffered main-ring
phases); a release from the reference clock alone lands at random.

## Still open

- The off band unit's node creeps over microseconds (docs/notes/osc-capbank-offnode.md).
- Kick windows at 2.0 GHz and with mismatch; the kick release path in the IP.
- Phase spacing with mismatch (osc_mm bench) and the full 16-code sweep (osc bench).
