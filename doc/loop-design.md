# SUCIL tracking loop: PFD, charge pump, loop filter and preset generator

Blocks: `spice/pfd.sp`, `spice/cp.sp`, `spice/lpf.sp`, `spice/pregen.sp`; benches
`benches/pfd.sp`, `benches/cp.sp`, `benches/pregen.sp` (plain ngspice decks, run with
`signoff sim signoff/sucil.toml pfd|cp|pregen --corner C`); the bandwidth calculation
`scripts/loopbw.py` (tests in tests/test_loopbw.py). Every simulated figure here is from the
schematic (transistors, ASAP7 models, no layout) and names its bench and corner. Figures marked
"calculation" come from the formulas below with the simulated Icp and the oscillator gain; they
are not simulations of the loop.

## Targets

- Architecture, "Frequency plan and loop": unity-gain bandwidth 5 MHz with injection off, phase
  margin 55 to 65 degrees, N = 12, every corner. Design review R15: held to 4 to 6 MHz at every
  corner (the model bench's loop_bw_mhz, not built yet).
- Architecture, "Logic": in lock the PFD's limiter cuts the pump within 150 ps of a missing edge
  (slip <= 20 ps). Design review R6: no dead zone, and the limiter's detection longer than the
  longest pulse in lock.
- Second review, case 2: the limiter's trip reaches the logic.
- Kvco sign: the output frequency rises as vctrl falls, so UP pulls vctrl down (cp sinks on UP).
- Budget: PFD + pump + DCDL + pulse generator 0.3 mW at tt together.

## Inputs

| input | value | source |
|---|---|---|
| Icp at codes 0 / 1 / 2 / 3 (mean of Iup and Idn at vout 0.35 V, uA) | tt 21.37 / 31.51 / 46.34 / 67.87; ss 17.93 / 26.34 / 38.62 / 56.03; ff 26.59 / 39.18 / 57.61 / 84.43 | benches/cp.sp at each corner (runs below), schematic |
| Kv at 3.0 GHz | tt -18.8 GHz/V (code 3, 0.34 V), ss -11.9 (code 1, 0.30 V), ff -18.4 (code 11, 0.33 V) | doc/osc-design.md, "3.0 GHz operating points" (its runs S, schematic) |
| N, fref | 12, 250 MHz (Tref = 4 ns) | architecture |
| filter | R 1.03 kOhm x rscale, C1 128 pF and C2 8 pF x cscale | spice/lpf.sp |

## Loop model and formulas

Linear, continuous-time charge-pump loop (the PFD samples once a reference cycle; its delay is
added as a phase lag below):

    L(s)  = (Icp / 2pi) * Z(s) * (2pi Kv / s) / N                      open-loop gain
    Z(s)  = (1 + s R C1) / ( s (C1 + C2) (1 + s R Cs) ),  Cs = C1 C2 / (C1 + C2)
    wz    = 1 / (R C1),  wp = 1 / (R Cs) = (b + 1) wz,  with b = C1 / C2

The phase margin peaks where fc is the geometric mean of the zero and the pole,
wc = sqrt(wz wp) = sqrt(b + 1) wz, and its peak is

    PMmax = atan(sqrt(b + 1)) - atan(1 / sqrt(b + 1)) = atan( b / (2 sqrt(b + 1)) )

b = 16 gives PMmax = 62.7 degrees, chosen above the middle of 55 to 65 degrees because every
departure of Icp Kv from its design value, and the sampling lag, only lower it. Setting
|L(j wc)| = 1 at that point (the magnitude ratio of zero and pole terms there is sqrt(b + 1)):

    Ct = C1 + C2 = Icp Kv sqrt(b + 1) / (N wc^2)
    C1 = Ct b / (b + 1),   C2 = Ct / (b + 1)
    R  = sqrt(b + 1) / (wc C1)
    check: Icp R Kv = N wc (b + 1) / b        (the architecture's Icp R Kv = N 2pi fc, 377 MHz,
                                                 is the same with the zero far below fc)

Sampling: the PFD's output is a pulse once per Tref; to first order it adds a lag of
wc Tref / 2 = 3.6 degrees at 5 MHz, subtracted below as "PM with sampling".

## The pump's current and its code (R15)

Why the first pump's bandwidth wandered (doc/notes/pump-icp-tracking.md): its Icp was a copy of a
ring tail, and at 3.0 GHz the ring's current follows the band capacitance, about 1.8 times larger
at ff than at tt; with R's own spread the product Icp R Kv moved by 2x between ss and ff.

What cp.sp does now:

- Icp R does not move with rscale: cp.sp makes its own current, I0 = a vdd / (Rref - Rt || Rb),
  a divider's fraction of vdd over a resistor of the filter's kind, through two matched NMOS
  stacks at equal currents (no amplifier). benches/cp.sp prints Icp0 x rscale / vdd: 30.52 /
  31.01 / 30.74 uA/V at tt / ss / ff (within 1.6 %). Icp itself moves with vdd and rscale
  (21.4 / 17.9 / 26.6 uA at code 0).
- A 2-bit code multiplies Icp by about 1.47 a step (1.475 / 1.471 / 1.465 at tt): Icp = Icp0 x
  1.47^code, code = icp0 + 2 icp1. icp0 switches in a PMOS unit of the copy that feeds the vb2
  diode (x1.5); icp1 switches out 5 of the diode's 9 fins (x2.25). The code's range, 3.2 in
  current, is the most that two bits can span while neighbouring codes stay within the 4 to 6
  MHz window: a step of 1.5 in Icp moves fc by 1.44 (fc goes as (Icp Kv)^0.9 near the peak
  margin), so a gain half-way between two centres leaves fc 20 % from 5 MHz either way.
- The supply drops out: the logic reads the gain as the frequency step between two preset
  levels (pregen.sp: L0 and L1 as the logic is built, 0.06 vdd apart) against the step they have
  at 0.7 V, so it reads Kv x vdd / 0.7; Icp carries the same factor.

### The rule for the logic (second count, R15, R19)

The logic as built (rtl/sucil_ctrl.sv, state GAIN; "SUCIL logic") counts the chosen band at the
band-search point L0 (pre_sel 0) and again at L1 (pre_sel 1), each over 32 reference cycles,
counting both edges of fcnt's /4 (each half of it is two ring cycles), and takes G = |count(L1)
- count(L0)|; it sets icp = 3 if 12 G < T0 N, 2 if 12 G < T1 N, 1 if 12 G < T2 N, else 0. With
L0 - L1 = 0.06 vdd (pregen bench: 0.0600 vdd at tt, ss and ff) a count is f x 64 ns, so G =
Kv x 0.042 V x 64 ns = 2.688 counts per GHz/V of the gain read (at 0.7 V), and one count of G is
3 to 6 % of it at N = 12.

A code step moves the bandwidth by about 1.41 while the window 4 to 6 MHz is 1.5 wide, so only
about 6 % of gain lies where two codes both hold the window, and a count good to one in 13 (one
edge counted) did not place the code (failure note "logic: a gain count one off moved the
loop's bandwidth out of 4 to 6 MHz"). The thresholds are placed between the counts that the
corners read at N = 12, each corner's right code by the model bench's bandwidth calculation
(scripts/model.py, loop_bw, at the lock point of each start; model fitted to the schematic,
runs mD_tt, mD_ss, mD_ff):

| corner | G read at N = 12 (nine starts; 40 scratch starts) | bandwidth at codes 1 / 2 / 3 (MHz) | code that holds 4 to 6 MHz |
|---|---|---|---|
| ss | 17 to 19 (17 to 19) | 2.83 / 3.98 / 5.52 | 3 |
| tt | 25, 26 (25, 26; band 4 in 4 of 40: 25) | 4.03 / 5.70 / 7.99 (band 4: 3.81 / 5.39 / 7.56) | 2 (or 1 at band 3) |
| ff | 28 to 30 (28 to 30) | 4.63 / 6.53 / 9.18 | 1 |

| code boundary | G at N = 12 | gain read per N (GHz/V) | register |
|---|---|---|---|
| 0 above, 1 below | 40 | 1.240 | T2 = 40 |
| 1 above, 2 below | 27: tt reads at most 26, ff at least 28 | 0.837 | T1 = 27 |
| 2 above, 3 below | 22: ss reads at most 19, tt at least 25 | 0.682 | T0 = 22 |

The model bench's row loop_bandwidth_count checks the rule with the count's error: the
bandwidth at the code the rule gives at G - 1, G and G + 1 of each of the nine N = 12 starts,
4.03 / 5.52 / 4.63 MHz at tt / ss / ff (worst; runs mD_C). At tt the room is small: G + 1 = 27
gives code 1 and 4.03 MHz. T2 has no corner near it: code 0 takes a gain half as large again as
ff's. The rule scales the thresholds with N, so at N = 8 tt reads G 17 or 18 on T1 (12 G = T1 N
at 18): code 1, 4.31 MHz, or code 2, 6.09 MHz, by the same calculation (no row judges N = 8).

Waits the logic must leave for the preset (pregen bench, within 1 mV): from power-up to L0 120 /
158 / 90 ns at tt / ss / ff; from L0 to L1 76 / 100 / 57 ns. The logic as built holds PRESET 32
cycles (the first band count starts 148 ns after pre rises: within 1.5 mV of L0 at ss) and starts
the gain count 16 cycles (64 ns) after pre_sel moves to L1: at ss vctrl is then 3.9 mV from L1,
which the 128 ns count averages to 0.8 mV, G 2 % low ("SUCIL logic", GAIN).

The one-sided secant between L1 and L0 is the slope at about L0 - 0.03 vdd, steeper than at L0
where the ring's tuning curve bends; the lock point lies within half a band step of L0. The oscillator's own bench does not
print that secant yet, so the tables below take its Kv at 3.0 GHz as the gain read.

## Bandwidth and phase margin at each corner, per code (calculation)

`python3 scripts/loopbw.py table --icp tt=21.37,31.51,46.34,67.87 --icp ss=17.93,26.34,38.62,56.03
--icp ff=26.59,39.18,57.61,84.43 --kv tt=18.8 --kv ss=11.9 --kv ff=18.4 --scale 1,0.5,0.333`:
Icp from the cp runs below, Kv from doc/osc-design.md; exact |L(j w)| = 1 with the corner's R x
rscale and C x cscale. "Kv x" scales the oscillator's gain (1: today's; 0.5 and 0.333: the
oscillator's change now under way may lower it by up to a third). "read Kv/N" is what the logic
reads (Kv x vdd / 0.7 / N); * marks the code it then sets.

| corner | Kv x | Kv (GHz/V) | read Kv/N (GHz/V) | code | Icp (uA) | fc (MHz) | PM (deg) | PM with sampling (deg) |
|---|---|---|---|---|---|---|---|---|
| tt | 1 | 18.80 | 1.567 | 0* | 21.37 | 5.15 | 62.7 | 59.0 |
| tt | 1 | 18.80 | 1.567 | 1 | 31.51 | 7.28 | 61.1 | 55.8 |
| tt | 1 | 18.80 | 1.567 | 2 | 46.34 | 10.12 | 57.0 | 49.7 |
| tt | 1 | 18.80 | 1.567 | 3 | 67.87 | 13.70 | 51.2 | 41.4 |
| tt | 0.5 | 9.40 | 0.783 | 0 | 21.37 | 2.79 | 58.9 | 56.8 |
| tt | 0.5 | 9.40 | 0.783 | 1 | 31.51 | 3.91 | 62.1 | 59.2 |
| tt | 0.5 | 9.40 | 0.783 | 2* | 46.34 | 5.53 | 62.6 | 58.6 |
| tt | 0.5 | 9.40 | 0.783 | 3 | 67.87 | 7.76 | 60.4 | 54.8 |
| tt | 0.333 | 6.26 | 0.522 | 0 | 21.37 | 2.00 | 53.3 | 51.9 |
| tt | 0.333 | 6.26 | 0.522 | 1 | 31.51 | 2.75 | 58.6 | 56.7 |
| tt | 0.333 | 6.26 | 0.522 | 2 | 46.34 | 3.84 | 62.0 | 59.2 |
| tt | 0.333 | 6.26 | 0.522 | 3* | 67.87 | 5.41 | 62.7 | 58.8 |
| ss | 1 | 11.90 | 0.942 | 0 | 17.93 | 3.23 | 62.3 | 60.0 |
| ss | 1 | 11.90 | 0.942 | 1* | 26.34 | 4.56 | 62.5 | 59.2 |
| ss | 1 | 11.90 | 0.942 | 2 | 38.62 | 6.39 | 60.0 | 55.4 |
| ss | 1 | 11.90 | 0.942 | 3 | 56.03 | 8.73 | 55.5 | 49.2 |
| ss | 0.5 | 5.95 | 0.471 | 0 | 17.93 | 1.78 | 55.5 | 54.3 |
| ss | 0.5 | 5.95 | 0.471 | 1 | 26.34 | 2.46 | 60.2 | 58.4 |
| ss | 0.5 | 5.95 | 0.471 | 2 | 38.62 | 3.45 | 62.5 | 60.0 |
| ss | 0.5 | 5.95 | 0.471 | 3* | 56.03 | 4.82 | 62.3 | 58.8 |
| ss | 0.333 | 3.96 | 0.314 | 0 | 17.93 | 1.30 | 49.1 | 48.2 |
| ss | 0.333 | 3.96 | 0.314 | 1 | 26.34 | 1.75 | 55.2 | 54.0 |
| ss | 0.333 | 3.96 | 0.314 | 2 | 38.62 | 2.41 | 59.9 | 58.2 |
| ss | 0.333 | 3.96 | 0.314 | 3* | 56.03 | 3.34 | 62.4 | 60.0 |
| ff | 1 | 18.40 | 1.610 | 0* | 26.59 | 5.45 | 62.4 | 58.4 |
| ff | 1 | 18.40 | 1.610 | 1 | 39.18 | 7.73 | 62.4 | 56.8 |
| ff | 1 | 18.40 | 1.610 | 2 | 57.61 | 10.85 | 59.7 | 51.9 |
| ff | 1 | 18.40 | 1.610 | 3 | 84.43 | 14.92 | 54.9 | 44.1 |
| ff | 0.5 | 9.20 | 0.805 | 0 | 26.59 | 3.00 | 55.9 | 53.7 |
| ff | 0.5 | 9.20 | 0.805 | 1 | 39.18 | 4.16 | 60.4 | 57.4 |
| ff | 0.5 | 9.20 | 0.805 | 2* | 57.61 | 5.86 | 62.6 | 58.4 |
| ff | 0.5 | 9.20 | 0.805 | 3 | 84.43 | 8.26 | 62.1 | 56.1 |
| ff | 0.333 | 6.13 | 0.536 | 0 | 26.59 | 2.19 | 49.5 | 48.0 |
| ff | 0.333 | 6.13 | 0.536 | 1 | 39.18 | 2.96 | 55.6 | 53.5 |
| ff | 0.333 | 6.13 | 0.536 | 2 | 57.61 | 4.09 | 60.2 | 57.3 |
| ff | 0.333 | 6.13 | 0.536 | 3* | 84.43 | 5.73 | 62.5 | 58.4 |


With today's oscillator gain the chosen code holds the bandwidth at 5.15 / 4.56 / 5.45 MHz (tt /
ss / ff) and the phase margin at 58.4 to 59.2 degrees with the sampling lag (62.4 to 62.7
without): inside 4 to 6 MHz and 55 to 65 degrees at every corner. At half today's gain: 5.53 /
4.82 / 5.86 MHz. At a third: 5.41 and 5.73 MHz at tt and ff, but 3.34 MHz at ss, where even code
3 is too little current; the code's range (3.2) cannot span the whole of today's gains down to a
third at every corner (4.8 from ss/3 to tt) while staying within the window. When the
oscillator's gain lands, Rref (one resistor, cp.sp) re-centres the codes on it; if its spread
over the corners stays near today's 1.6, two codes suffice and the window holds with margin.
Why ss sits lower than tt for the same gain read: R C is 1.27 times larger, which moves the pole
down and rolls the crossover off (6 % at ff the other way).

Tolerance (calculation, tt filter): the phase margin with sampling stays within 55 to 65 degrees
while Icp Kv lies between 0.44 and 1.61 times its design value (fc then 2.4 to 7.7 MHz); the
window of 4 to 6 MHz is the tighter limit.

## What the values imply (calculation)

- Pump on: the filter resistor moves the output by Icp R Kv = about 400 MHz (13 % of 3.0 GHz)
  at tt once C2 has charged (R Cs = 7.7 ns).
- Limiter trip at tt (whole DN pulse 108.7 ps, benches/pfd.sp tt, code 0): charge Q = Icp x
  pulse = 2.3 fC. Its share on C2 decays into C1 with R Cs; the frequency error it leaves
  integrates to a slip of Kv R Q (b / (b + 1))^2 / f = 13 ps at 3.0 GHz, plus a lasting 0.32 MHz
  (Kv Q / Ct). At ss (DN 140.2 ps, Icp 26.3 uA at code 1, Kv 11.9 GHz/V, R at the corner): 3.7
  fC, 15 ps; at ff (83.5 ps, 26.6 uA at code 0, 18.4 GHz/V): 2.2 fC, 11 ps. All inside the
  architecture's 20 ps.
- Static phase offset: at zero phase error the pump delivers 0.017 / 0.107 / -0.080 fC a
  comparison (benches/pfd.sp, q_0_fc, tt / ss / ff, code 0), so the loop settles 0.8 / 6.0 /
  -3.0 ps from zero error; Iup - Idn at 0.35 V adds its share of the 54 to 74 ps reset pulse
  (under 1 % at codes 0 and 1). The offset is constant at a corner and code, and the DCDL trim,
  made with the pump locked, takes it in (doc/notes/pump-cp-charge-sharing.md: the first coded
  pump gave 0.18 to 0.27 fC at ss).
- Noise (for the jitter budget, not computed here): R's thermal noise reaches the ring as a
  frequency noise of Kv^2 4kTR = 5.9e3 Hz^2/Hz at tt; since the code holds Icp Kv, that density
  goes as Kv. The loop leaves it unsuppressed above fc; injection suppresses it below its own
  bandwidth.

## Blocks

### pfd (benches/pfd.sp, schematic)

Hand-written static flops (D tied high), reset through one NOR, reset-path delay of four
inverters; limiter of an RC delay (20k x 2.7 fF) per side, a NAND detector and tripn, which ends
UP and DN through their output NANDs at once (two gates), raises the reset and sets a NAND latch;
the latch's state, buffered, is the trip port. Logic devices are 2 fins (keepers 1). The bench
feeds every input through two kit inverters and loads every PFD with a pump (code 0, vout held at
0.35 V) whose delivered charge it integrates; every trip port carries the wire load.

| figure | tt | ss | ff |
|---|---|---|---|
| reset pulse, UP and DN at 0 ps (rst_pulse_ps) | 54.0 | 74.4 | 40.5 |
| UP - DN width at 0 / +2 / -2 ps (ps) | 0.36 / 2.50 / -1.72 | 0.46 / 2.60 / -1.65 | 0.30 / 2.46 / -1.78 |
| charge at 0 ps offset (q_0_fc, fC, positive = sunk from vout) | 0.017 | 0.107 | -0.080 |
| charge slope inside +-2 ps / over +-10 ps (kpd_2_ua / kpd_10_ua, uA) | 22.83 / 22.07 | 18.53 / 18.57 | 26.63 / 27.23 |
| their ratio (dz_gain_ratio) | 1.034 | 0.998 | 0.978 |
| false trips at 0, +-10, +-20 ps with lim_en high, and with lim_en low (dz_false_trips) | 0 | 0 | 0 |
| longest pulse at +-20 ps error (pulse_20_ps) | 73.4 | 92.9 | 60.2 |
| limiter detection, up rising to tripn falling (lim_det_ps; DN side) | 88.7 (91.3) | 112.7 (116.5) | 68.4 (70.3) |
| margin of the detection over the pulse at 0 ps (lim_margin_ps) | 34.7 | 38.3 | 27.9 |
| limiter's own delay, tripn to up falling (lim_own_ps) | 17.4 | 23.6 | 13.1 |
| whole UP / DN pulse on a trip (lim_trip_ps / lim_trip_dn_ps) | 106.1 / 108.7 | 136.3 / 140.2 | 81.6 / 83.5 |
| trip port: up rising to trip rising (trip_set_ps; the later side) | 110.0 | 142.1 | 84.2 |
| trip port: rst_n falling to trip falling (trip_clear_ps) | 28.2 | 38.6 | 21.0 |
| trip port low before, high through the hold, low after rst_n (trip_ok) | 1 | 1 | 1 |
| held: up, dn below vdd/2 through 9 ns of edges (lim_held) | 1 | 1 | 1 |
| pulses again after the rst_n pulse (lim_released) | 1 | 1 | 1 |
| UP width with lim_en low and one fb edge missing (nolim_up_ps) | 4056 | 4076 | 4042 |
| PFD power at 250 MHz (p_pfd_uw, uW) | 2.48 | 2.23 | 2.94 |
| reference lost (two ref edges), pump into lpf: DN pulse that trips (loss_dn_ps) | 108.7 | 140.2 | 83.5 |
| vctrl change over the 8 ns of loss (loss_dv_mv) / largest excursion (loss_peak_mv) | +0.110 / +0.270 | +0.126 / +0.258 | +0.093 / +0.296 |

The whole pulse on a trip is at most 140.2 ps (DN side, ss), inside the architecture's 150 ps at
every corner (the first limiter's 186 to 191 ps at ss: doc/notes/pump-limiter-ss.md). The
detection exceeds the normal pulse by 27.9 ps at ff (34.7 tt, 38.3 ss), and the pulses at 20 ps
of error stay 8 ps (ff) to 20 ps (ss) short of it with no trip: the logic may set lim_en once
the phase error is under 20 ps (rule below). No dead zone: the UP - DN width difference follows
the offset (+2 ps gives 2.1 to 2.2 ps more than 0 ps at every corner), and the charge slope near
zero is 0.98 to 1.03 of the slope over +-10 ps (a dead zone would take it towards 0). That ratio
also carries the simulation's noise: the same PFD and the old pump gave 0.935 and 1.033 at ff in
two scratch decks that differed only in their other instances.

Second review, case 2 (the trip reaches the logic): the trip port rises 84 to 142 ps after the
long pulse began (a few ps after the pump is cut), holds through the 9 ns of edges while the
latch holds, and falls 21 to 39 ps after rst_n falls, at every corner (trip_ok = 1). What the
logic does with it: on trip (or a detected loss) it clears lim_en; once the reference is back it
pulses rst_n at mid-period, away from both compared edges; it runs the pump with lim_en low until
the phase error is under 20 ps; then it restores injection and sets lim_en. The PFD never
releases itself.

With the reference lost, the trip's charge (Icp times the DN pulse) lands on C2 first and spreads
into C1 with R Cs; vctrl is still 0.09 to 0.13 mV up after 8 ns and then holds (the pump is off
and its leakage is 0.32 nA or less).

### cp (benches/cp.sp, schematic)

Window 0.25 to 0.45 V. Each pump makes its own current from a supply ramp.

| figure | tt | ss | ff |
|---|---|---|---|
| Icp at codes 0 / 1 / 2 / 3 (uA, at 0.35 V) | 21.37 / 31.51 / 46.34 / 67.87 | 17.93 / 26.34 / 38.62 / 56.03 | 26.59 / 39.18 / 57.61 / 84.43 |
| ratio of neighbouring codes (ratio_1 / 2 / 3) | 1.475 / 1.471 / 1.465 | 1.469 / 1.466 / 1.451 | 1.474 / 1.470 / 1.466 |
| Icp0 x rscale / vdd (icp0_r_ua_v, uA/V) | 30.52 | 31.01 | 30.74 |
| Iup - Idn at 0.35 V, codes 0 / 1 / 2 / 3 (%) | -0.47 / 0.49 / 1.46 / 2.47 | -0.94 / 0.14 / 1.33 / 2.77 | -1.13 / -0.08 / 0.96 / 1.99 |
| worst mismatch over the window, codes 0 / 1 / 2 / 3 (%) | 4.2 / 3.9 / 4.7 / 5.9 | 4.6 / 4.3 / 6.3 / 9.6 | 5.0 / 3.9 / 4.5 / 5.3 |
| Iup at 0.25 V and Idn at 0.45 V against 0.35 V, code 0 / code 3 (%) | -1.8, -2.5 / -2.4, -2.5 | -1.9, -2.8 / -3.7, -5.6 | -1.9, -2.9 / -2.0, -2.2 |
| leakage, en low or idle (leak_na, nA) | 0.022 | 0.32 | 0.030 |
| pump power at code 0 / code 3 (uW) | 53.0 / 130.1 | 42.2 / 102.8 | 69.0 / 169.6 |

### pregen (benches/pregen.sp, schematic)

pregen drives lpf and an idle pump from 0 V; pre_sel steps 0, 1, 2, 3 every 400 ns.

The levels moved after the table below was made: L0 (band search) is now 0.45 vdd and L1 (the
gain count) 0.51 vdd, 0.06 vdd above it; L2 0.59 and L3 0.48 vdd are spare. At 0.53 vdd the
fastest band made 2.3 GHz at ss, beyond the logic's band tolerance, and every N = 12 cold start
of the model bench ended in cal_fail at band search; the oscillator's band plan puts the
band-search point at vdd - 0.365 V, 0.300 V at ss. Run pregen_tt_L045 (`signoff sim
benches/blocks.toml pregen --corner tt`, schematic): L0 / L1 / L2 / L3 = 0.3147 / 0.3567 /
0.4128 / 0.3357 V (0.4496 / 0.5096 / 0.5897 / 0.4796 vdd), L1 - L0 42.0 mV, within 1 mV of L0
115.6 ns from 0 V and of L1 76.4 ns after the change. The table below is the first cut's (ss and
ff not rerun with the new levels; the model bench measures the levels at every corner). The
gain-rule figures of this note were worked for the first cut's levels, 0.04 vdd higher.

| figure | tt | ss | ff |
|---|---|---|---|
| L0 / L1 / L2 / L3 on vctrl (V) | 0.3707 / 0.3287 / 0.4128 / 0.3497 | 0.3535 / 0.3137 / 0.3933 / 0.3336 | 0.3885 / 0.3443 / 0.4328 / 0.3664 |
| the same as fractions of vdd | 0.5296 / 0.4696 / 0.5897 / 0.4996 | 0.5316 / 0.4718 / 0.5914 / 0.5017 | 0.5286 / 0.4685 / 0.5888 / 0.4986 |
| L2 - L1 (mV; fraction of vdd) | 84.1 (0.1201) | 79.5 (0.1196) | 88.5 (0.1203) |
| within 1 mV: from 0 V to L0 / after the change to L1, L2, L3 (ns) | 120 / 76, 90, 85 | 158 / 100, 118, 112 | 90 / 57, 67, 64 |
| string current while pre is high (uA) / pregen's current after pre falls (nA) | 1401 / 37 | 1153 / 374 | 1734 / 39 |
| step on vctrl when pre falls (mV) / drift over the next 390 ns, pump off (mV) | -0.23 / -0.002 | -0.19 / 0.003 | -0.31 / -0.004 |

The levels sit inside the rings' vctrl window at every corner: the osc bench's windows are 0.29
to 0.44 V (tt), 0.30 to 0.42 V (ss) and 0.295 to 0.475 V (ff) (doc/osc-design.md); L1 and L2 are
the window's nearest levels, 14 to 39 mV inside at tt, 14 and 27 mV at ss, 49 and 42 mV at ff.
The step L2 - L1 stays 0.120 vdd within 0.4 % over the corners (the footer's share). The preset
from 0 V takes up to 158 ns (ss): the logic's reset-and-preset phase should allow 200 ns.

### lpf

Unchanged (R 1.03 kOhm, C1 128 pF, C2 8 pF, NMOS preset switches from vpre); its pre now comes
buffered from pregen (pre_lpf), its vpre from pregen's selected tap.

## Power at tt (benches, schematic)

Pump 53.0 uW at code 0 (130 uW at code 3) (benches/cp.sp) + PFD 2.5 uW (benches/pfd.sp) = 56 uW of
the 0.3 mW shared with the DCDL and the pulse generator; code 3 (for a gain a third of today's)
would take 133 uW. pregen draws 0.98 mW only while pre is high (start-up), 26 nW after.

## The analog top (spice/sucil_ana.sp)

Ports changed for this work: `vpre` removed (the preset is made inside the IP); `icp0 icp1`
(after cp_en), `pre_sel0 pre_sel1` (after pre) and `pfd_trip` (after rst_n) added. Instances:
`Xpfd ... up dn pfd_trip ...`, `Xcp up dn cp_en icp0 icp1 vctrl vdd vss cp` (vbn no longer goes to
the pump), `Xpre pre pre_sel0 pre_sel1 vpre pre_lpf vdd vss pregen`, `Xlpf vctrl pre_lpf vpre vss
lpf`. A bench that held vctrl at any value through vpre now holds it at one of the four levels,
or drives the vctrl port itself.

## Not done yet

- The closed loop on transistors is the loop bench's (scripts/sucil.py loop); nothing here
  simulates it, and the bandwidth figures are a calculation. The model bench's loop_bw_mhz is the
  row (R15).
- The oscillator's new band plan and Kv (under way on its own branch, not merged into main when
  this was written; its commit names a Kvco about 2.2 times smaller and a vctrl window of 0.19 to
  0.49 V). At 2.2 times less gain the logic would set codes 2 / 3 / 2 (tt / ss / ff; the table's
  half-gain rows: 5.5 / 4.8 / 5.9 MHz), with the pump at 46 to 68 uA and 100 to 130 uW. If that
  gain holds, the better change is the filter (C1 and C2 down by 2.2, R up by 2.2: the same
  bandwidth with codes 0 and 1, R's frequency noise 2.2 times lower, and the preset's 136 pF down
  to 62 pF, so it settles in half the time); the table is redone once the oscillator's figures per
  corner are merged. The secant gain between the preset levels is not measured on the rings yet.
- The pump over the new window (scratch run, not committed: benches/cp.sp's deck with vout at
  0.20, 0.275, 0.35, 0.425 and 0.50 V): at ss Iup at 0.20 V is 3.6 % under its 0.35 V value at
  code 0 and 9 % at code 3, Idn at 0.50 V 5.7 % and 13.5 % under; at ff under 4 % at every code.
  The preset levels (0.33 to 0.41 V at tt) sit inside 0.19 to 0.49 V; L0 would then sit 0.03 V
  above that window's middle.
- Mismatch (sigvt1) runs of the pump and the PFD; the doubled wire load on the new blocks.

## Runs behind the figures

    signoff sim signoff/sucil.toml pfd    --corner tt|ss|ff --out build/runs/pfd_C
    signoff sim signoff/sucil.toml cp     --corner tt|ss|ff --out build/runs/cp_C
    signoff sim signoff/sucil.toml pregen --corner tt|ss|ff --out build/runs/pregen_C
    python3 scripts/loopbw.py table ...   (the command above; a calculation)

CPU of these runs (user time, one thread, beside other simulations on the same 8 cores):
pfd 832 / 690 / 789 s, cp 136 / 129 / 117 s, pregen 170 / 163 / 142 s at tt / ss / ff; about
51 core-minutes for the three benches at three corners, 41 of them the PFD bench (twelve PFDs,
each with its pump, for 22 ns at a 1 ps step).

The scratch decks behind the notes (the limiter variants, the pump sizes, the charge per
comparison, the time-step failure) were plain ngspice runs with the same models and corner
parameters, not committed; their figures are in doc/notes/pump-*.md and are labelled scratch.
