# SUCIL tracking loop: PFD, charge pump and loop filter

Blocks: `spice/pfd.sp`, `spice/cp.sp`, `spice/lpf.sp`; benches `benches/pfd.sp` and
`benches/cp.sp` (plain ngspice decks, run with `signoff sim signoff/sucil.toml pfd|cp --corner C`).
Every simulated figure here is from the schematic (transistors, ASAP7 models, no layout) and
names its bench and corner. Figures marked "calculation" come from the formulas below with the
simulated Icp and the oscillator gain; they are not simulations of the loop.

## Targets (architecture, "Frequency plan and loop")

- Unity-gain bandwidth fc = 5 MHz with injection off, phase margin 55 to 65 degrees, N = 12,
  every corner.
- Kvco sign: the output frequency rises as vctrl falls, so UP pulls vctrl down (cp sinks on UP).
- Budget: PFD + pump + DCDL + pulse generator 0.3 mW at tt together.

## Inputs

| input | value | source |
|---|---|---|
| Icp (mean of Iup and Idn at vout = 0.35 V) | tt 20.76 uA, ss 20.38 uA, ff 21.17 uA | benches/cp.sp at each corner, schematic |
| Kv at 3.0 GHz | tt -18.7 GHz/V (code 3, 0.34 V), ss -11.8 (code 1, 0.30 V), ff -17.9 (code 11, 0.33 V) | doc/osc-design.md, "3.0 GHz operating points" (runs S, schematic) |
| N, fref | 12, 250 MHz (Tref = 4 ns) | architecture |

The pump bench makes vbn from a diode-connected lvt 2-stack fed by a fixed 7 uA a fin (the ring
tail's density at 3.0 GHz, tt), so Icp above barely moves between corners. In the IP, vbn comes
from repbias and Icp follows the ring's tail current (3/32 of one tail), which moves with corner
and band; the loop figures must then be redone with that Icp (the formulas below take any Icp
and Kv).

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

## Values (calculation)

With Icp = 20.76 uA (tt), |Kv| = 18.7 GHz/V (tt), N = 12, fc = 5 MHz, b = 16:
Ct = 135.1 pF, C1 = 127.2 pF, C2 = 7.95 pF, R = 1.032 kOhm; `spice/lpf.sp` uses R = 1.03 kOhm,
C1 = 128 pF, C2 = 8 pF (each times rscale or cscale; first sized with the first-cut 18.8 GHz/V).
Zero at 1.21 MHz, pole at 20.6 MHz (tt).

## Bandwidth and phase margin at each corner (calculation)

Exact |L(j w)| = 1 solved numerically (bisection in a scratch Python script) with the corner's
R x rscale and C x cscale and the corner's Kv. Case A takes the corner's Icp from benches/cp.sp
(fixed bias current, so Icp hardly moves). Case B estimates the Icp that repbias would give: the
tt Icp scaled by the ring's supply current at 3.0 GHz against tt (power / vdd from
doc/osc-design.md: x0.88 at ss, x1.81 at ff); it is an estimate until the pump runs from repbias.

| case | corner | Icp (uA) | Kv (GHz/V) | R (kOhm) | C1 (pF) | C2 (pF) | fc (MHz) | PM (deg) | PM with sampling (deg) | Icp R Kv (MHz) |
|---|---|---|---|---|---|---|---|---|---|---|
| A | tt | 20.76 | 18.7 | 1.03 | 128.0 | 8.00 | 4.99 | 62.7 | 59.1 | 400 |
| A | ss | 20.38 | 11.8 | 1.18 | 140.8 | 8.80 | 3.59 | 62.6 | 60.1 | 285 |
| A | ff | 21.17 | 17.9 | 0.88 | 115.2 | 7.20 | 4.35 | 60.8 | 57.7 | 332 |
| B | ss | 18.27 | 11.8 | 1.18 | 140.8 | 8.80 | 3.26 | 62.3 | 60.0 | 255 |
| B | ff | 37.58 | 17.9 | 0.88 | 115.2 | 7.20 | 7.26 | 62.6 | 57.4 | 589 |

The phase margin holds 55 to 65 degrees at every corner in both cases. The bandwidth does not
hold 5 MHz away from tt: 3.3 to 3.6 MHz at ss (Kv is 37 % lower there) and 4.4 to 7.3 MHz at ff.
An Icp that tracks the ring current does not cancel the spread of Kv (at ss both fall). Holding
5 MHz at every corner needs an Icp set per corner (e.g. a pump-current code written by the
logic after band search); that is open.

Tolerance (calculation, tt values): the phase margin with sampling stays within 55 to 65 degrees
while Icp Kv lies between 0.44 and 1.61 times its design value (fc then 2.4 to 7.7 MHz). When the
pump runs from repbias's vbn and the oscillator bench gives its Kv, redo this table; if Icp Kv
leaves that range, rescale Icp (the fin count of the reference stack Nbr in cp.sp) rather than
the filter.

## What the values imply (calculation)

- Pump on: the filter resistor moves the output by Icp R Kv = 400 MHz (13.3 % of 3.0 GHz) at tt
  once C2 has charged (R Cs = 7.7 ns).
- Limiter trip at tt (whole UP pulse 144 ps, benches/pfd.sp tt): charge Q = 3.0 fC. Its share
  on C2 decays into C1 with R Cs; the frequency error it leaves integrates to a slip of
  Kv R Q (b / (b + 1))^2 / f = 17 ps at 3.0 GHz, plus a lasting 0.41 MHz (Kv Q / Ct), about
  0.14 ps more each ns until the loop corrects it. At ss the pulse is 186 ps (benches/pfd.sp ss);
  with the ss Icp, R and Kv (11.8 GHz/V) the slip is about 16 ps.
- Static phase offset: at zero phase error the pump still sinks 0.085 fC a cycle at tt
  (benches/pfd.sp, q_0_fc), from the UP/DN width difference (0.32 ps) and switch charge; the
  loop settles about 3.7 ps away from zero (0.085 fC / 23.1 uA). Pump mismatch across the
  window adds up to 3.4 % x 51.3 ps = 1.7 ps at the window's ends (tt). Leakage with the pump
  idle, at most 0.10 nA (ss), adds 0.02 ps.
- Noise (for the jitter budget, not computed here): R's thermal noise reaches the ring as a
  frequency noise of Kv^2 4kTR = 5.9e3 Hz^2/Hz at tt; since R = 400 MHz / (Icp Kv), that density
  scales as Kv / Icp. The loop leaves it unsuppressed above fc; injection suppresses it below its
  own bandwidth. Raising Icp lowers it at the cost of pump power and a larger Ct.

## Blocks

### pfd (benches/pfd.sp, schematic)

Hand-written static flops (D tied high), reset through one NOR, reset-path delay of four
inverters; limiter of an RC delay (20k x 3.5 fF) per side, a NAND detector, a NAND latch and a
direct path into the reset NAND4. Logic devices are 2 fins (keepers 1) so that the 0.15 fF of wire
on each net moves the delays little. The bench feeds every input through two kit inverters and
loads every PFD with a pump (vout held at 0.35 V) whose delivered charge it integrates.

| figure | tt | ss | ff |
|---|---|---|---|
| reset pulse, UP and DN at 0 ps (rst_pulse_ps) | 51.3 | 70.6 | 38.4 |
| UP - DN width at 0 / +2 / -2 ps (ps) | 0.32 / 2.48 / -1.77 | 0.40 / 2.55 / -1.74 | 0.29 / 2.46 / -1.81 |
| charge at 0 ps offset (q_0_fc, fC, positive = sunk from vout) | 0.085 | 0.070 | 0.067 |
| charge slope inside +-2 ps (kpd_2_ua, uA) | 23.06 | 22.34 | 25.19 |
| charge slope over +-10 ps (kpd_10_ua, uA) | 22.30 | 22.21 | 22.28 |
| ratio (dz_gain_ratio; a dead zone would make it < 1) | 1.034 | 1.006 | 1.130 |
| false trips at 0, +-10 ps with lim_en high (dz_false_trips) | 0 | 0 | 0 |
| limiter detection, up rising to tripn falling (lim_det_ps; DN side) | 102.1 (104.6) | 129.2 (132.8) | 78.6 (80.4) |
| limiter's own delay, tripn to up falling (lim_own_ps) | 41.5 | 56.3 | 31.6 |
| whole UP pulse on a trip (lim_trip_ps; DN side) | 143.6 (147.3) | 185.5 (190.5) | 110.1 (112.9) |
| held: up, dn below vdd/2 through 9 ns of edges (lim_held) | 1 | 1 | 1 |
| pulses again after the rst_n pulse (lim_released) | 1 | 1 | 1 |
| UP width with lim_en low and one fb edge missing (nolim_up_ps) | 4053 | 4072 | 4040 |
| PFD power at 250 MHz (p_pfd_uw, uW) | 2.32 | 2.10 | 2.75 |
| reference lost (two ref edges), pump into lpf: vctrl before (loss_vctrl_v, V) | 0.3498 | 0.3498 | 0.3498 |
| DN pulse that trips (loss_dn_ps) | 147.2 | 190.5 | 112.9 |
| vctrl change over the 8 ns of loss (loss_dv_mv) / largest excursion (loss_peak_mv) | +0.148 / +0.361 | +0.205 / +0.417 | +0.099 / +0.313 |

The limiter's detection time is at most 150 ps at every corner (worst 132.8 ps, DN side, ss);
the whole pulse is the detection time plus the limiter's own delay (worst 56.3 ps, ss), which
the specification allows. The margin between a normal pulse and the detection time is 51 ps at
tt, 59 ps at ss and 40 ps at ff: phase errors in lock must stay below that with lim_en high.
At ff the charge slope near zero is 13 % above the slope over +-10 ps (the 38 ps overlap is
short against the pump's switching); the loop gain near lock is then that much higher, which
the phase-margin tolerance above covers.
With the reference lost, the trip's charge (Icp times the DN pulse) lands on C2 first (+0.36 mV
at tt, 3.1 fC on 8 pF) and spreads into C1 with R Cs = 7.7 ns; vctrl is still 0.15 mV up after
8 ns and then holds (the pump is off and its leakage is 0.1 nA or less). With Kv this is the
slip of about 17 ps worked out below.

Doubled wire load (cwire 0.3 fF, `--at cwire=0.3e-15`, benches/pfd.sp, schematic; change from
0.15 fF in brackets; these runs came before the reference-loss instance lf was added to the
bench, the other instances being the same):

| figure at cwire 0.3 fF | tt | ss | ff |
|---|---|---|---|
| reset pulse (ps) | 61.8 (+10.5) | 86.4 (+15.8) | 45.5 (+7.1) |
| limiter detection, UP / DN (ps) | 113.5 / 116.9 | 144.3 / 149.5 | 86.8 / 89.2 |
| whole UP / DN pulse on a trip (ps) | 162.4 / 167.0 | 211.8 / 218.3 | 123.3 / 126.7 |
| dz_gain_ratio | 1.008 | 1.002 | 1.039 |
| false trips; held; released | 0; 1; 1 | 0; 1; 1 | 0; 1; 1 |
| charge at 0 ps (fC) | 0.128 | 0.101 | 0.106 |

The detection time stays within 150 ps at doubled wire load too, but only just on the DN side at
ss (149.5 ps). The pump's figures (benches/cp.sp, tt, cwire 0.3 fF) do not move: Iup and Idn at
0.35 V 20.74 and 20.77 uA, mismatch 3.41 % worst, preset 3.16 ns.

### cp (benches/cp.sp, schematic)

Window assumed 0.25 to 0.45 V (the ring's design window is 0.28 to 0.38 V at tt). vbn from a
diode-connected lvt 2-stack (8 fins) fed by 56 uA, in place of repbias.

| figure | tt | ss | ff |
|---|---|---|---|
| Iup at 0.25 / 0.35 / 0.45 V (uA) | 20.35 / 20.74 / 20.93 | 19.75 / 20.32 / 20.50 | 20.83 / 21.22 / 21.47 |
| Idn at 0.25 / 0.35 / 0.45 V (uA) | 21.06 / 20.77 / 20.29 | 20.80 / 20.44 / 19.52 | 21.43 / 21.13 / 20.60 |
| mismatch at 0.35 V / worst in window (%) | -0.15 / 3.41 | -0.56 / 5.16 | 0.41 / 4.14 |
| leakage, en low or idle (nA) | 0.007 | 0.104 | 0.010 |
| pump power (uW) | 58.6 | 55.0 | 62.6 |

### lpf (in benches/cp.sp, pump off, ideal 0.35 V vpre source, schematic)

| figure | tt | ss | ff |
|---|---|---|---|
| preset from 0 V to within 1 mV of 0.35 V, C1 node / vout (ns) | 3.16 / 3.16 | 5.30 / 5.30 | 1.94 / 1.94 |
| step left on vout when pre falls (mV) | -0.16 | -0.13 | -0.21 |

## Power at tt (benches, schematic)

Pump 58.6 uW (benches/cp.sp) + PFD 2.3 uW (benches/pfd.sp) = 61 uW of the 0.3 mW shared with the
DCDL and the pulse generator.

## Not done yet

- vbn from repbias instead of the bench's diode: case A above uses a fixed bias current, case B
  an estimate of the tracking Icp. Kv at ss and ff is from the oscillator's scratch runs S.
- The closed loop on transistors is the loop bench's (scripts/sucil.py loop); nothing here
  simulates it.
- Mismatch (sigvt1) runs of the pump; the fixed-seed figure for Iup - Idn is not measured.
- The pump at doubled wire load at ss and ff (done at tt only; the PFD at all three).
- A pump-current or filter setting per corner to hold 5 MHz at ss and ff (see the corner table):
  needs a port that cp and lpf do not have.

## Runs behind the figures

    signoff sim signoff/sucil.toml cp  --corner tt|ss|ff                      (about 30 s each)
    signoff sim signoff/sucil.toml pfd --corner tt|ss|ff                      (about 6 min each)
    signoff sim signoff/sucil.toml pfd --corner tt|ss|ff --at cwire=0.3e-15
    signoff sim signoff/sucil.toml cp  --corner tt --at cwire=0.3e-15

The bandwidth and phase-margin tables are a calculation (a short scratch Python script of the
formulas above, bisection on |L(j w)| = 1); no loop simulation is behind them.
