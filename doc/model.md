# SUCIL loop model and its bench

The model of SUCIL's analog top (model/sucil_plant.sv, SystemVerilog run in Verilator) with the
logic as itself (rtl/sucil_ctrl.sv) around it, and the bench `model` (scripts/model.py) that
measures the blocks on transistors at a corner, fits the model's parameters to them and runs the
model with the RTL. Every figure below names the run that made it and whether it comes from the
schematic (transistors, ASAP7 models, no layout) or from the model.

## The model's equations

The state is the main ring's phase, a whole-cycle count beside a real fraction (its stage-1
differential output ph0 - ph12 crosses upwards at fraction 0 and downwards at 1/2), vctrl (the
filter's C2), the node v1 of C1 behind R, the PFD's up, dn and trip, the divider's count and the
multiplexer's selection. Between events:

    d phase / dt = f(band, vctrl)
    1 / f = P0(v) + sum_b bit_b(band) Pb(v) + (band^2 - sum_b bit_b 4^b) Pq(v)      ring
    C2 d vctrl / dt = Ipump - (vctrl - v1) / R,    C1 d v1 / dt = (vctrl - v1) / R     filter
    Ipump = cp_en (dn Idn(vctrl) - up Iup(vctrl)) + Ileak                              pump
    while pre: d vctrl / dt and d v1 / dt gain (vpre[pre_sel] - v) / tau_pre           preset

integrated by Heun's rule in steps of at most 10 ps. Each P term is a cubic in (v - vmid) inside
the measured vctrl window and its tangent outside. Events come at their exact real times: a ring
edge is the instant the phase passes a port's position, interpolated inside the step, so no
figure is quantised by the step.

- Injection: a pulse whose centre lies x half periods after the nearest stage-1 crossing
  (x in [-1/2, 1/2)) moves the ring's later crossings by g(x) T/2, g(x) = sum_k a_k cos 2 pi k x
  + b_k sin 2 pi k x: periodic in half an output period, because the switch shorts outp to outn.
  The no-shift point x0 (g = 0, g rising) is where injection holds the ring. g is fitted at
  N = 8 and N = 12 and interpolated in frequency.
- Reference pin edge at t: refi at t + refbuf; the pulse centre at t + refbuf + dcdl[code] +
  pgen_centre; samp at t + refbuf + dcdl[code] + pgen_samp (+ pgen_half with samp_half).
- Divider and multiplexer: the selected port's crossing + phbuf + pmux[sel] is a muxo edge; the
  divider counts N (the ratio the transistor divider divides by for code N) and fb rises div
  later on the load; the select register takes sel at fb rising (a change inside its window is
  counted as unsafe), and the multiplexer switches after the old phase's next fall (a switch
  onto a phase that is high passes an edge at once: a runt, counted).
- PFD: ref sets up, fb sets dn; both set clear after pfd_rst, and a net charge pfd_q0 leaves
  vctrl; a pulse longer than pfd_det with lim_en trips: pfd_trip rises, the pump stops pfd_own
  later, until pfd_rst_n is low.
- Sampler: q = 1 if ph0 - ph12 > 0 at samp + samp_off, clock to q samp_cq; but a decision made
  while the edge's pulse is on, the pulse centred within samp_pulse_x half periods of a stage-1
  crossing, reads that crossing's direction (1 rising, 0 falling): the injection switch holds
  stage 1 there (failure note "logic: in lock the background trim walked the DCDL code to 0").
  phsnap: each port's
  buffered phase at samp (the phase buffers' duty). fcnt: /4 of buffered phase 0 while fcnt_en.
- Kicks: kick_req high holds an auxiliary ring; its fall releases it into its right mode
  kick_ps later (an estimate).

model/README.md gives the plant's ports, the parameter file's format and each parameter's name.

## The bench: what it simulates at each corner

Every deck includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST of the corner, the levels above
(spice/tro.sp with ring4) and the kit cells it uses (from the kit's schematic netlist); blocks
are connected by their port names as the netlist gives them. Clocks come through kit inverters
or ring-like sources (a sine through 2 kohm into 3 fF); every net the deck wires carries cwire;
every block drives its next stage. ngspice runs one thread a deck, two decks at once, trap.

| deck | circuit | step | gives |
|---|---|---|---|
| ring0 .. ring4 | tro, repbias, 24 phase buffers (a capacitor for each one's loads); vctrl held at five points through 10 ohm into 8 pF (0.29 to 0.42 V at tt, 0.23 to 0.40 V at ss, 0.30 to 0.48 V at ff: inside the oscillator's usable window, around 3.0 GHz, 2.0 GHz and the band-search points of each corner); the band code stepped by PWL: bands 0, 1, 2, 4, 8 at every point, 15 at the lowest and middle, 3 at the middle; the period from both crossing directions over two periods a band | 4 ps | the ring's period at each point |
| clk | 24 ring-like phases at 3.0 GHz (each holding its start value 0.3 ns), 24 phase buffers each loaded by its fabric driver's first stage and 1 fF, the multiplexer (its register clocked from muxo through two kit inverters, the selection moving 0 to 23 one a cycle), the divider (N = 8), fcnt on buffered phase 0; from initial conditions (the latches' recipes) | 3.33 ps (ff: 2.5 ps) | pmux_ps by code, the phase buffer's delay and duty, the divider's delay, fcnt's ratio and delay |
| div | a ring-like 3.0 GHz phase through a phase buffer into the divider; the ratio code stepped 8 .. 12, each counted over one output period; from initial conditions | 2 ps | div_ratios_ok, div_ratio by code |
| dcdl | the reference through the IP's input buffer (two kit inverters), the DCDL, pgen driving an injection switch's gate across a ring-like biased pair, samp into the sampler and phsnap's clock buffer; the code stepped 0 .. 31, one a 0.5 ns reference edge, then one edge more at code 31 with pgen's half-step input high | 1 ps | refbuf, dcdl_ps by code (dcdl_range_ps), pgen's pulse centre, samp and width, samp's move with samp_half (pgen_half_ps) |
| pfd | the PFD (ref and fb through kit inverters) driving the pump (output held at vctrl), comparisons at zero and +20 ps, a missing fb edge with lim_en (a trip), rst_n pulsed; the filter preset from 0 V by the preset generator where the netlist has one (else a stiff source); the PFD's reset state as initial conditions and a 1 Gohm shunt on every node (its operating point at ff) | 1 ps | pfd_rst (pulse at zero offset), pfd_q0 (charge a comparison), pfd_det (up rising to the trip port, or the trip node inside), pfd_own, the preset's time constant |
| pregen | (where the netlist has the preset generator) its four levels, each loading a filter | DC | vpre by pre_sel |
| cpdc | the pump at each of its codes, UP on, DN on and off, vctrl swept 0.25, 0.35, 0.45 V (vbn from repbias where the pump takes it) | DC | Iup, Idn by code and vctrl; leakage |
| samp, sampf | the sampler on a ring-like differential sine, clocked through an inverter pair like samp; the input's crossing sweeps the clock against it: first 25 decisions 2 ps apart, then 25 decisions 0.25 ps apart around where the first flipped | 0.5 ps | samp_off (the sampler decides as if sampling this much after samp), samp_cq |
| free12, free8 | the injection deck with no reference edge, 2.5 ns | 4 ps (ff: 2.5 ps) | the free ring's exact period and phase to place the pulses on |
| inj12, inj8 | tro, repbias, phase buffers, the reference through the input buffer, the DCDL (code 16) and pgen driving gb (pgen's own pulse), samp into the sampler; band and vctrl from the ring's fit for 3.0 GHz (N = 12) and 2.0 GHz (N = 8); eight pulses a reference period apart: four heading for the expected no-shift point from both sides, four sweeping the half period | 4 ps (ff: 2.5 ps) | g(x) samples: each pulse's offset against the shift of the phase that the next pulse meets; the sampler's decision at each pulse against the ring's undisturbed sign at its instant (samp_pulse_x: midway between the farthest offset whose decision read the crossing's direction and the nearest that read the ring; samp_pulse_clamped, samp_pulse_free count them) |

A run stopped by "timestep too small" runs again at 3/4 of its step (at most twice; the free and
injection runs at N together, so that they keep one step); the bench prints which runs did.

Estimates that no deck measures (each named in the parameter file): the select register's
window (150 ps before, 50 ps after fb rising, pmux.sp's header) and its timing; phsnap's clock to
q (40 ps); kick_ps (10 ns). The preset levels are measured (the pregen deck) now that the
bench's cells include the preset generator; without it they would be its design values (0.53,
0.47, 0.59, 0.50 of vdd) and the bench says so.

## The fits

- Ring: least squares of the period over the points, one cubic in (v - vmid) for the base and
  for each band bit, and a cross term (zero for one bit; linear in v from band 15 at two points)
  because the bits do not add exactly (doc/notes/model-ring-bits.md). Band 3 at the middle point
  checks it (ring_check_err_pct).
- Injection: the free period from the settled late crossings of the gaps between pulses (one
  slope shared), the phase before each pulse as the mean offset of its last two crossings from
  that grid, each pulse's shift the change of that phase across it. The no-shift point from a
  line through the samples within 0.12 (then 0.08) half periods of it (doc/notes/
  model-inj-settle.md); the shape over the half period by a least-squares Fourier fit under
  the constraint g(x0) = 0, of order 3 where its rising zeros are as many as the samples show
  around the half period, else order 2 (doc/notes/model-inj-fit-order.md).
- Filter: R, C1 and C2 read from the netlist's lpf with the corner's rscale and cscale.

## The model runs (the RTL as the logic)

The bench builds the model with the RTL in Verilator and runs (model/sucil_model.sv):

- cold: for N = 8 .. 12 and each of the 9 start port maps (the right one, the 7 wrong ones,
  all in phase), a seeded start phase and divider count: reset, N written, until `locked`
  (cold_start_us: the worst; a run that does not lock counts at the 6 us time-out).
- relock: for N = 8 .. 12, a cold start, then 20 us of lock with the background trim acting
  (trim_inj_err_ps: the pulse's centre against the no-shift point there, the worst magnitude;
  trim_code_move: the DCDL code's largest move since lock; trim_ends: runs whose trim asked to
  pass an end of the range), then the codes held (CTRL.trim_dis) and 2 us to settle, then 20 ns
  losses starting 0, 1/8, .., 7/8 of a reference period after a rising edge, each watched 1.5 us:
  the time from the reference's return to the last edge whose output phase lies over 2 ps from
  its phase before the loss (relock_ns: the worst).
- loss1us: the same at N = 12 with a 1 us loss (second review, case 2): loss1us_relock_ns.
- r5: for N = 8 and N = 12, the divider's delay lengthened by (k + 1/2) T/24, k = 0 .. 23, so
  that the target crosses every coarse boundary, 23|0 included; a cold start each; the residual
  is the pulse's centre against the no-shift point 1 us after lock (r5_residual_ps_nN: the
  worst).
- loop_bw_mhz: the pump-only loop's unity-gain frequency at N = 12, from the filter as read, the
  pump's current at the code the logic chose in the N = 12 cold start, at its vctrl, and the
  ring's gain there from the fit: L(s) = Icp / (2 pi) Z(s) 2 pi Kv / (s N). The gain G that the
  logic read (its R15 count difference) is printed beside it (loop_gain_g). Where no N = 12
  cold start locks, the figure is taken at the fit's 3.0 GHz point and pump code 0, and the
  bench says so.
- loop_bw_count_mhz: the same bandwidth over the count's error: for each of the nine N = 12
  cold starts, at its band and vctrl, with the code that the logic's rule (as the loop bench
  holds it, scripts/sucil.py) gives at G - 1, G and G + 1 of the G it read; the worst lies
  farthest from 5 MHz as a ratio (loop_bw_count_lo_mhz and _hi_mhz: the least and the most).
  A start whose own code is not the rule's at its G fails the bench; a start that did not lock
  leaves no value.

## The step response for the loop bench (model_agreement)

The loop bench compares its transistor steps (a reference 25 ps later, injection on; injection
off and the pump on) with the model's, from the same start (design review R12; issue 6 item 7).
scripts/model.py gives it:

- `step_response(P, start, inj, refstep_ps=25, edges=20, wd, exe)`: the model with the codes
  held (`+scenario=step +logic=held +refstep=PS +refstep_at=0 +probe=M`), the ring started
  err_ps off the PFD's balance at vctrl (or at the vctrl where the model's ring makes a given
  frequency), C1's node where given; the reference moved refstep_ps later from its first edge.
  The top prints the ring's phase, vctrl and frequency half a reference period before each
  reference edge (the plant's state brought up to that instant, read through its hierarchy);
  `step_figures` turns them into the output's timing against the reference as the loop bench's
  phase_errors does on transistors (the wait to the next crossing, less whole output periods
  counted beyond N a reference period): `settled_ps` (against the mean of the last 10, the
  injection-on form), `remaining_ps` (the step less what the output has caught up, the
  injection-off form), with vctrl, the PFD's error and the pulse against its no-shift point
  at each edge. `step_pair` runs both steps from one Verilator build (about 20 s of CPU in
  all; each run under 0.1 s).
- `step_params(...)`: a parameter file's values from figures a loop bench measures itself at
  its corner: the ring's frequency and signed Kv at the operating point (a cubic Taylor series
  of the period), its injection transfer fit (converted to g(x) over half periods), where the
  pulse lies against the crossing at the PFD's balance, the pump's currents, the filter, the
  PFD's reset pulse and charge. `measure_pump_pfd(c)` measures the pump and PFD on transistors
  at the corner instead (two decks, about 25 s of CPU).
- `agreement_pct(model, transistor, start)`: the worst difference over the edges as a
  percentage of the start error.

Its tests (tests/test_model.py): known answers of step_figures (a drift of
1 ps a cycle, the sign swapped, N = 8), the injection alone against the exact map
e -> e - beta h / (2 pi) sin(2 pi e / h) within 0.01 ps, injection and pump off (the step stays),
the pump alone (vctrl rises, the error falls), agreement_pct in both orders and on garbage.

The held start (init_mode 1) places the ring from the instant the bench raises init (1 ps
after t = 0); before this change it was placed as if at t = 0, so every held start began 1 ps
late (found by the injection-alone test above: the first edge saw 24 ps of a 25 ps step).

The fitting functions are plain functions of a Corner (scripts/model.py: Corner,
measure_corner, stage1_jobs and stage1_results, stage2 and stage2_results, write_params,
build_model, run_model).

## Figures

From `signoff sim signoff/sucil.toml model --corner C --out build/s3i_C` (the bench `model` as
committed, on the merged netlists: the pump with its current code, the preset generator with its
levels of main c83b43b (band search at 0.45 vdd, gain count at 0.51 vdd), pgen with its
half-step input and samp timing, the new oscillator, kicksync; the logic's final RTL; one run a corner; build/ is not committed): block figures from the schematic
(transistors), the rest from the model with the RTL, fitted in the same run.

| figure | tt | ss | ff | source |
|---|---|---|---|---|
| dcdl_range_ps (row dcdl_range, >= 20.9) | 31.42 | 40.73 | 26.30 | schematic |
| DCDL largest step (ps) | 1.016 | 1.330 | 0.852 | schematic |
| div_ratios_ok (row divider_ratios, 5) | 5 | 5 | 5 | schematic |
| pmux code-to-delay spread (ps) | 0.54 | 0.92 | 0.47 | schematic |
| reference buffer; DCDL at code 0; pgen's pulse centre; samp after dly (ps) | 10.9; 46.9; 68.4; 63.0 | 13.0; 66.2; 95.3; 88.0 | 9.2; 33.3; 50.3; 46.3 | schematic |
| samp's move with samp_half (ps) | 0.528 | 0.671 | 0.414 | schematic |
| pulse width at gb in place, N = 12 (ps) | 80.5 | 111.0 | 58.5 | schematic |
| sampler: decides after samp; clock to q (ps) | 9.2; 74 | 13.9; 101 | 6.4; 50 | schematic |
| PFD reset pulse; limiter detection; pump stop after trip flag (ps) | 54.0; 107.3; -1.3 | 74.3; 138.1; -1.9 | 40.5; 82.3; -0.7 | schematic |
| pump Iup at 0.35 V by code 0 / 1 / 2 / 3 (uA) | 21.3 / 31.6 / 46.7 / 68.7 | 17.8 / 26.4 / 38.9 / 56.8 | 26.4 / 39.2 / 57.9 / 85.3 | schematic |
| preset levels by pre_sel 0 / 1 / 2 / 3 (V); preset time constant (ns) | 0.315 / 0.357 / 0.413 / 0.336; 20.0 | 0.300 / 0.340 / 0.393 / 0.320; 25.7 | 0.330 / 0.374 / 0.433 / 0.352; 14.9 | schematic |
| phase buffer delay, duty; divider delay; fcnt delay (ps) | 42.8, 0.493; 35.0; 44.9 | 53.5, 0.485; 46.6; 61.7 | 32.5, 0.499; 26.5; 33.4 | schematic |
| ring fit: largest error; check band 3 (%) | 0.21; 0.17 | 0.10; 0.38 | 0.41; 0.40 | schematic, fit |
| injection N = 12: no-shift point (ps); slope there; fit order, largest miss (ps); lock points | -7.39; 0.316; 3, 0.30; 1 | 3.24; 0.252; 3, 0.24; 1 | -7.00; 0.357; 3, 0.24; 2 | schematic, fit |
| injection N = 8: no-shift point (ps); slope there; fit order, largest miss (ps); lock points | -10.64; 0.276; 3, 0.33; 1 | -22.54; 0.304; 3, 0.35; 1 | -7.70; 0.297; 3, 0.38; 1 | schematic, fit |
| cold_start_us (row cold_start, <= 3); starts that did not lock | 2.588; 0 | 6.000 (the time-out); 9 (every N = 12 start: cal_fail in the DCDL search, no flip after two nudges) | 6.000 (the time-out); 9 (every N = 8 start: cal_fail at band search) | model |
| relock_ns (row relock, <= 200) | 188.0 (N = 8) | 1500 (the watch: no N = 12 lock; N = 8 1012, N = 9 to 11 104 to 284) | 1500 (the watch: no N = 8 lock; N = 9 to 12 132 to 200) | model |
| 1 us loss (second review case 2): relocked, time (ns) | yes, 862.8 | no N = 12 lock to lose (counted at the 3000 ns watch) | yes, 1114.8 | model |
| R5 worst residual, N = 8 / N = 12 (ps) | 8.04 / 4.33 | 16.91 / none (24 of 24 did not lock) | none (24 of 24 did not lock) / 5.68 | model |
| pulse against its no-shift point in lock, N = 12; ring against the PFD balance (ps) | 3.63; -0.86 | no lock | 4.55; -0.31 | model |
| loop_bw_mhz (row loop_bandwidth, 4 to 6); phase margin (deg) | 5.70; 62.5 | 2.03; 57.7 (at the fit's 3.0 GHz point, code 0) | 4.63; 61.4 | model (calculation on the fit) |
| pump code the logic chose (gain G it read); Icp; Kv there | 2 (13); 46.4 uA; 9.71 GHz/V | none (no N = 12 lock): code 0 at the fit's 3.0 GHz point; 17.9 uA; 6.99 GHz/V | 1 (14); 39.2 uA; 10.37 GHz/V | schematic, fit |
| selection changes in the unsafe window; runts | 0; 0 | 0; 0 | 0; 0 | model |
| CPU (s), wall (s) of the whole bench | 597, 318 | 621, 321 | 781, 409 | measured (machine shared) |

CPU of each ngspice run at tt (s, run s3i_tt): ring decks 17 to 27 each (five), clk 63 to 68,
div 22, dcdl 26, pfd 16, sampler 11 + 11, pump and preset decks 4, free runs 10 + 10, injection
runs 106 to 161 each; the model runs (Verilator build and 99 runs) about 45 to 50. At ff the
injection runs take 166 + 170 s at 2.5 ps (250 + 254 s at 1.875 ps in run s3g_ff, before that
change) and the clock path about 100 s at 2.5 ps. The same work measured up to 25 % more CPU in
runs made while the machine was busier: the machine was shared by several benches. Before
pregen's new levels (runs s3g_tt, s3g_ss, s3h_ff, the preset generator at 0.53 / 0.47 vdd) tt
gave cold start 2.736 us, relock 204 ns, 4.35 MHz (code 1); ss failed every N = 12 start at band
search; ff met cold start (2.876 us), relock (188 ns) and 5.17 MHz. The circuit fault
(circuit_div_load_bit) on a patched copy at tt (run fault_tt, before pregen's new levels):
div_ratios_ok 3 (N = 9 divides by 11, N = 10 by 8), 5 of 45 cold starts without lock; 562 s of
CPU, 298 s of wall.

### The model runs with the logic as it stands (runs mD_tt, mD_ss, mD_ff)

`signoff sim signoff/sucil.toml model --corner C --out build/mD_C` (the RTL whose band-search
count takes both edges of fcnt_q and whose pump-current thresholds reset to 22 / 27 / 40, whose
background trim takes its samples at edges with the pulse withheld, the plant's sampler reading
the crossing's direction inside a pulse as the bench's injection runs measure it; doc/logic.md;
the bench and the netlists as above). The block figures are as in the table above; the model's
figures with the RTL:

| figure | tt | ss | ff | source |
|---|---|---|---|---|
| the sampler inside a pulse: samp_pulse_x (half periods); decisions reading the crossing's direction, the ring | 0.198; 5, 3 | 0.174; 4, 4 | 0.191; 5, 3 | schematic |
| cold_start_us (row cold_start, <= 3); starts without lock; starts with a nudge | 2.444; 0; 6 | 2.744; 0; 11 | 2.292; 0; 36 | model |
| relock_ns (row relock, <= 200), worst N | 56 (N = 8) | 240 (N = 8; N = 12 172, N = 9 to 11 52 to 88) | 52 | model |
| 1 us loss (second review case 2): relocked, time (ns) | yes, 670.8 | yes, 1342.8 | yes, 1102.8 | model |
| trim_inj_err_ps (row inj_after_trim, <= 3): 20 us after lock, worst N; at N = 12 (ps) | 7.55 (N = 8); 3.38 | 17.32 (N = 8); -10.88 | 5.71 (N = 8); 4.88 | model |
| trim_code_move (steps); trim_ends | 1; 0 | 1; 0 | 1; 1 (N = 12, the search's code 31) | model |
| R5 worst residual, N = 8 / N = 12 (ps); starts without lock, N = 8 / 12 | 8.32 / 4.62; 1 / 0 | 20.56 / 11.92; 0 / 0 | 5.98 / 5.56; 0 / 0 | model |
| pulse against its no-shift point 1 us after lock, N = 12 (ps) | 3.99 | -11.12 | 4.65 | model |
| loop_bw_mhz (row loop_bandwidth, 4 to 6); phase margin (deg) | 5.70; 62.5 | 5.52; 61.4 | 4.63; 61.4 | model (calculation on the fit) |
| loop_bw_count_mhz (row loop_bandwidth_count, 4 to 6): nine N = 12 starts at G - 1, G, G + 1; least, most | 4.03 (G 26, at 27 code 1); 4.03, 5.70 | 5.52; 5.52, 5.52 | 4.63; 4.63, 4.63 | model (calculation on the fit) |
| pump code the logic chose (gain G it read); Icp; Kv there | 2 (26); 46.4 uA; 9.71 GHz/V | 3 (17); 55.6 uA; 6.99 GHz/V | 1 (28); 39.2 uA; 10.37 GHz/V | schematic, fit |
| CPU (s), wall (s) of the whole bench | 527, 245 | 551, 255 | 650, 305 | measured (the three corners side by side) |

With the count on one edge of fcnt_q and the thresholds 10 / 14 / 20 (runs mA_C, commit
f702ca0): loop_bw_count_mhz 4.03 / 3.98 / 6.86 MHz (ss: G 10 gives code 2; ff: G 13 gives code
2), cold start 2.416 / 2.804 / 2.284 us, relock 52 / 240 / 52 ns, inj_after_trim 7.00 / 17.32 /
5.71 ps, the R5 sweep's starts all locked (failure note "logic: a gain count one off moved the
loop's bandwidth out of 4 to 6 MHz").

The same bench with the RTL before the trim withheld its sampled pulses (runs mB_C): the code
walked down 29 / 23 / 31 steps in 20 us, trim_inj_err_ps 24.74 / 23.66 / 21.87 ps and relock
752 / 1500 (the watch) / 1500 ns (failure note "logic: in lock the background trim walked the
DCDL code to 0").

## What the figures say

- The DCDL and the divider meet their rows at every corner (dcdl_range, divider_ratios).
- Cold start (runs mD_C): 2.44 / 2.74 / 2.29 us at tt / ss / ff, every start locked. Before
  the logic's repairs (runs s3i_C and mL2_C) every N = 12 start at ss ended in cal_fail in the
  DCDL search: the acquisition check passed with the ring still five steps from its balance
  (failure note "logic: at ss the coarse choice read a phase the pump had not yet brought
  home"). At ff, in runs s3i_C, every N = 8 start ended at band search (cause 2), mended by the
  band-search level by N (doc/notes/model-ss-band-search.md).
- Relock with the codes held after 20 us of the trim (runs mD_C): 36 to 56 ns at tt and ff; at
  ss 52 to 172 ns at N = 9 to 12 and 240 ns at N = 8. The worst at ss follow the trimmed pulse's
  distance from its no-shift point (17.3 ps at N = 8, -10.9 ps at N = 12): the pump's integrator
  settles where the
  free ring is off frequency by what each pulse takes back, the ring drifts by that much a cycle
  while the recovery has pump and injection off, and the pump's share of the recovery leaves
  vctrl off (doc/notes/model-relock-drift.md, doc/notes/logic-relock-ss.md; design review R16).
- The 1 us loss of second review case 2 relocks at tt (671 ns), ss (1343 ns) and ff (1103 ns).
- loop_bw_mhz at the code the logic chose from the gain it counted: 5.70 MHz at tt (code 2, G
  26), 5.52 MHz at ss (code 3, G 17) and 4.63 MHz at ff (code 1, G 28). Over the nine N = 12
  starts and one count either side of each G (loop_bw_count_mhz): 4.03 / 5.52 / 4.63 MHz; at
  tt G + 1 = 27 takes code 1.
- R5: the worst residual after trim over 24 target positions across every coarse boundary
  (23|0 included) is 8.3 / 20.6 / 6.0 ps at N = 8 and 4.6 / 11.9 / 5.6 ps at N = 12 (tt / ss /
  ff, runs mD_C): over the 3 ps of inj_timing for the reason of R16 above; 20 us on, the trim
  has moved the code by at most one step (row inj_after_trim: 7.5 / 17.3 / 5.7 ps, the worst at
  N = 8). One start did not lock: tt, N = 8, the divider 114.6 ps late, cal_fail in the DCDL
  search at pump code 1 (pending search_n8_code1).
- R20: pgen's own pulse in place at gb is 80.5 / 111.0 / 58.5 ps wide (tt / ss / ff), as in
  pgen's own bench: the 135 ps seen in the loop was not reproduced in this deck.
- The injection: at N = 12 the no-shift point lies 7.4 ps before the crossing at tt, 3.2 ps
  after it at ss and 7.0 ps before it at ff; at N = 8 10.6, 22.5 and 7.7 ps before it. At ff and
  N = 12 a second, weak lock point shows near the middle between crossings.
- Cost: 597 / 621 / 781 s of CPU at tt / ss / ff (runs s3i_C; 539 / 756 / 720 s in runs s3g_tt,
  s3g_ss, s3h_ff, the same work on a machine more or less busy), each measured with other
  benches of the machine running beside it (not with the three corners side by side: this work
  ran at most two ngspice processes at once); inside the 10 CPU-minutes of issue 6 item 5 at tt
  only. The injection runs are about half of it (two runs of 34.5 ns with the oscillator, its 24
  phase buffers and the injection path); halving their pulse spacing changed the measured shifts
  at N = 8 (doc/notes/model-inj-fit-order.md), so it was not taken.
