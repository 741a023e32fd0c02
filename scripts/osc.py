#!/usr/bin/env python3
"""osc: the oscillator bench of SUCIL (signoff command bench; it runs once per corner).

It simulates the triple-ring oscillator (spice/tro.sp with its leaf blocks, the replica bias
spice/repbias.sp and one phase buffer spice/phbuf.sp on each of the 24 phases, each buffer
loaded by C_NEXT) on transistors, through the corner's $SIGNOFF_HEADER and $SIGNOFF_NETLIST, in
plain ngspice decks that it writes and runs in $SIGNOFF_DIR (with its own .spiceinit), and
prints, as `name = number`:

  vwin_lo_v, vwin_hi_v   the usable vctrl window (below); vbn_lo_v, vbn_hi_v: vbn at its ends
  f_low_ghz, f_high_ghz  the lowest and highest frequency that the 16 bands reach over the window
  overlap_min_pct        the smallest overlap of adjacent bands, % of the narrower band's span
  fine_bNN_pct           each band's fine range over the window, span / centre, %
  fNN_lo_ghz, fNN_hi_ghz each band's ends
  order_errors           phase ports that do not lead the next port by one step after start-up,
                         worst over the adverse starts; order_errors_START for each start
  step_check_ppm         only with OSC_STEP_CHECK=1 (make osc-step-check, never in CI): the
                         largest move of a tuning point's frequency at half the step (below)
  cpu_s                  CPU time of this script and its ngspice children

The rows read f_low_ghz (range_low), f_high_ghz (range_high; range_high_cold at ss, -40 C),
overlap_min_pct (band_overlap) and order_errors (phase_order; phase_order_cold at ss, -40 C);
the window, vbn, each band's fine range and ends and the CPU are figures for the design notes
and the review, judged by no row. Every run of the bench feeds a row: the DC sweep and the scan
set the window and the tuning runs' windows and steps, the tuning runs give the ranges and the
overlap, the adverse starts the order. (Design review R27 took out the runs nothing judged: a
fixed-capacitance point and its half-step twin, and a start from the right map.)

Usable vctrl window: where the replica bias and the swing still work.
  1. Replica bias (lower end): a DC sweep of vctrl with the repbias block and a bench copy of a
     ring stage, fully switched (inp at vdd, inn at vctrl) and biased from the block's vbn: the
     window starts where the stage's low level is within REP_TOL_V of vctrl.
  2. Swing (upper end): a scan of bands 0 and 15 at vctrl steps of SCAN_STEP up to
     vdd - SWING_MIN_V; the window ends at the last point before the first one where a phase
     buffer's output is not full swing (within BUF_RAIL_FRAC of each rail), the ring's swing is
     under SWING_FRAC of vdd - vctrl, the period drifts over DRIFT_TOL, or under 3 edges come.
The window's N_VCTRL points are spaced evenly; a band's range is the span of its frequencies at
those points, and every point must pass the same checks, else the bench fails.

Runs: two tuning runs per vctrl point (bands 0..7 and 8..15), the band code stepped through the
bands by PWL sources (code bits through a source resistance with finite edges); the replica
bias's loop is slow, so vctrl is held in a run and the run starts at the loop's DC operating
point. Every run has a fixed step of 1/POINTS_PER_CYCLE of its fastest cycle (from the scan).
Runs go side by side, OSC_JOBS at once, one thread each.

Step-halving check (OSC_STEP_CHECK=1, set only by make osc-step-check; CI runs the bench without
it): the tuning runs of STEP_HALF_RUNS (bands 0..7 at the window's low end, which give f_high,
and bands 8..15 at its upper end, which give f_low) run again at half their step (halfNa,
halfNb); every band point's frequency must move by at most STEP_TOL, and every point must be
measured at both steps, else the bench fails (step_check).

Adverse starts (design review R1, R14): each of the seven wrong port maps (auxiliary rings
inverted and/or swapped), all rings in phase, and a supply ramp from 0 (nine runs). The kicks
go through the IP's own retimer, spice/kicksync.sp, wired as spice/sucil_ana.sp wires it: its 24
inputs are the phase buffers' outputs by port index, of
which it clocks kick1 by the main ring's stage-4 outn and kick2 by its stage-1 outp
(KICK_CLOCK_LAGS, KICKSYNC_CLOCKS), its outputs drive the tro's kick1 kick2, and the
bench drives only its two request inputs, as the logic does (kick_req[1:0], through R_SRC with
T_EDGE edges): both requests rise at a seeded random time (KICK_SEED, one seed a start, the same
at every corner), kick_req[0] falls N_HOLD reference periods later and kick_req[1] N_GAP
periods after that, on the logic's 250 MHz grid; nothing in the bench knows the ring's phase.
Each start checks that both kicks were held and then released after their requests fell, and
notes the release instants as fractions of the main ring's period after its stage-1 crossing.
Phases are taken at the phase buffers' outputs by port index (never sorted) and judged by
measure.phase_order over the last T_ORDER of each run.
The map starts begin from the operating point with the 24 phase ports held at the map's
waveform (.ic) and kicksync's latches at 'no kick'; start decks carry rshunt = 1e10 ohm (see
START_OPTIONS), without which the operating point failed at -40 C.
Runs start from an operating point, which on these decks is a marginal start: a deck whose
operating point is not found is run again with the point sought in other ways (the first Newton
step direct, rshunt added or taken away: op_alternatives), each attempt's log kept; the
circuit, the step and the checks stay the same (doc/notes/oscbench-start-op.md).

Every ngspice log is read for errors and aborts, every run must reach its stop time, and any
figure that cannot be measured ends the script with a non-zero exit, after printing what it did
measure. Nothing is cached; every run starts from the sources. The run folder keeps the decks,
logs and tuning.csv (the points, for scripts/plot_tuning.py).
"""

import concurrent.futures
import math
import os
import re
import subprocess
import sys
import threading

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402  (scripts/measure.py)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# ---------------------------------------------------------------------------------------------
# settings (each with the reason for its value)

N_BANDS = 16            # 4-bit binary band code
N_VCTRL = 5             # vctrl points a band: the model needs at least 5 (architecture)
N_PH = measure.N_PHASES  # 24 phases
TSTEP = 5e-12           # fixed step of the scan (it only sizes windows and checks swing):
                        # 40 points a cycle at 5 GHz
POINTS_PER_CYCLE = 50   # other runs: a fixed step of 1/50 of the run's fastest cycle (the
                        # frequency rule), from the scan; checked by halving outside CI
                        # (STEP_CHECK, make osc-step-check)
STEP_MAX = 5e-12        # cap of the step of the scan runs (10 ps aborted at ff when the runs
                        # started under uic: doc/notes/oscbench-uic-start.md)
STEP_MAX_START = STEP_MAX  # cap of the start runs' step (1/50 of the start band's cycle below
                        # it): at 6.5 ps three map starts at ff stopped with 'timestep too small'
                        # at vctrl as a kick was released (run osc_ff_G), where 5 ps ran
                        # (doc/notes/oscbench-start-cost.md)
STEP_MAX_TUNE = 10e-12  # cap of a tuning run's step (tune4b at tt: 10 ps against 5 ps moved its
                        # periods <= 0.2 % and took 41 s of CPU against 74 s, scratch run; 15 ps
                        # stopped at tt, -40 C with "timestep too small" at vctrl, run osc_tt_B)
HALF_RUNS = ((0, 8), (8, 16))  # a vctrl point's bands in two runs, each with its own step
T_INIT = 1.5e-9         # first settle of a run from its .ic state (phase buffers' self-bias;
                        # with the loads of doc/osc-design.md, 1.2 ns left <= 0.18 % of drift at
                        # tt, osc bench run osc_tt_A re-read; the first loads drifted 1.1 % at 1.5)
T_BAND = 0.4e-9         # settle after a band-code change, checked by DRIFT_TOL (0.3 ns left
                        # <= 0.41 %, 0.6 ns <= 0.10 %, same run)
T_BAND_SCAN = 1.5e-9    # settle after the scan's jump from code 0 to 15 (0.6 ns left band 15
                        # at ss, vctrl 0.39 V, with a first period 28 % short)
T_MEAS = 2.1e-9         # scan window at band 0: 2.6 periods down to 1.25 GHz (point_figures
                        # needs 2.5 at worst)
T_MEAS_SLOPE = 0.147e-9 # ... plus this a code step: 4.3 ns at code 15 (2.6 periods down to 0.6 GHz)
T_MEAS_MIN = 0.5e-9     # least measuring window of a tuning point
WINDOW_PERIODS = 3.05   # tuning window: 3.05 periods estimated from the scan (point_figures
                        # needs 5 crossings of ph0, rise and fall: 2.5 periods at worst; 3 kept)
DRIFT_TOL = 0.01        # the period may drift 1 % across a window (period_drift), else not settled
T_EDGE = 20e-12         # edge of the bench's PWL code and vctrl steps
R_SRC = 1e3             # bench source resistance of codes, kick and injection gate
R_VCTRL = 100.0         # vctrl source: 100 ohm into C_VCTRL (tau 0.1 ns)
C_VCTRL = 1e-12         # stands for the loop filter's shunt capacitor on vctrl
C_NEXT = 1.5e-15        # load of each phase buffer: fabric BUFx4 + pmux + phsnap inputs (estimate)
REP_TOL_V = 0.010       # replica stage low level within 10 mV of vctrl
SWING_MIN_V = 0.20      # the scan stops at vdd - vctrl = 0.2 V (phbuf's header: 0.2 V input)
SWING_FRAC = 0.5        # ring single-ended swing >= half of vdd - vctrl in the transient
BUF_RAIL_FRAC = 0.1     # phase buffer output within 10 % of vdd of each rail
DC_STEP = 0.005         # vctrl step of the replica DC sweep
T_ORDER = 1.0e-9        # order is judged over the last T_ORDER of a start run, or over
                        # WINDOW_PERIODS of the start band where that is longer (plan(): 1.26 ns
                        # at 2.42 GHz, ss -40 C): 3 or more crossings of every port
T_REF = 4.0e-9          # the logic's clock period (250 MHz): request edges fall on its grid
REQ_FIRST = (0.3e-9, 1.3e-9)  # the requests rise at a random time in this span: it holds at
                        # least two ring periods at the start band, so the request meets every
                        # phase of the ring (the retimer's case; the maps themselves are static)
N_HOLD = 1              # reference periods both requests stay high: the aux rings stop within
                        # about 0.5 ns (the shortest hold the logic may use)
N_GAP = 1               # reference periods between the fall of kick_req[0] and of kick_req[1]
T_SETTLE = 8.5e-9       # after kick_req[1] falls: the release (at most about 3 ring periods,
                        # 1.2 ns), the phase buffers' recovery from the held levels of the
                        # restarted ring (their AC-coupled inputs), then the order window. At
                        # ss, -40 C the buffered spacing error falls about 0.6 times a ns and
                        # was still 0.51 step 5.5 ns after kick_req[1] fell (7.5 ns here then:
                        # doc/notes/oscbench-order-cold.md). The rings themselves settle into the
                        # map within about 1.5 ns.
KICK_SEED = 6014        # seed of the request times; start i uses KICK_SEED + i
KICK_CLOCK_LAGS = (315.0, 0.0)  # main-ring phases (degrees after ph0) whose buffered outputs
                        # clock kick1 and kick2: ph21 (stage 4 outn) and ph0 (stage 1 outp) ...
KICKSYNC_CLOCKS = (21, 0)  # ... which are kicksync's inputs in21 and in0 (spice/kicksync.sp)
START_OPTIONS = ".option rshunt=1e10"  # 0.1 nA/V from each node to ground. Without it the
                        # operating point of the start decks failed at -40 C: the 24 self-biased
                        # phase buffers (tt, some maps), and at ff the stack nodes of kicksync's
                        # gates between two off devices, which leakage alone leaves undefined
                        # there (doc/notes/kick-cold-op.md; 1e12 was too weak for the latter).
                        # The weakest DC path it parallels is phbuf's 1 Mohm feedback: 1e-4 of it.
                        # The start decks carry it as written; every deck may also take it, or
                        # lose it, in its other operating-point attempts (op_alternatives)
T_RAMP = 1.0e-9         # supply ramp from 0 for the ramp start
T_RAMP_WAIT = 26e-9     # ramp start: requests come this much later (the sequencer's wait after
                        # power-up; the replica bias needs ~21 ns at tt to start the rings)
F_START = 3.0e9         # start runs use the band nearest this frequency at the window's middle
DC_FROM = 0.05          # the DC sweep runs from 0.05 V to vdd - 0.05 V
SCAN_STEP = 0.03        # vctrl step of the scan for the window's upper end
STEP_CHECK = os.environ.get("OSC_STEP_CHECK", "0") == "1"  # the step-halving check: two
                        # tuning runs again at half their step (make osc-step-check only; CI
                        # runs without it: nothing there reads it, and it costs two tuning runs)
STEP_HALF_RUNS = ((0, 0), (N_VCTRL - 1, 1))  # ... the runs rerun: (vctrl point, half of the
                        # bands): bands 0..7 at the window's low end, which give f_high (row
                        # range_high), and bands 8..15 at its upper end, which give f_low
                        # (range_low); every band point of both is compared
STEP_TOL = 3e-3         # a point's frequency may move 0.3 % at half the step: a twentieth of the
                        # smallest margin of a range row measured on these runs (range_high with
                        # 0.3 fF of wire at ss, 125 C: 3.202 GHz, 6.7 %, doc/review.md R9)
JOBS = int(os.environ.get("OSC_JOBS", "2"))  # ngspice processes at once (one thread each)
RUN_TIMEOUT_S = 3600    # one ngspice run (a hung run; at nice 10 beside the loop bench a run
                        # takes several times its CPU)
NICE = 10               # ngspice at nice 10: in `signoff run` the loop bench's runs set the
                        # wall, this bench gives way to them (doc/ci-time.md; nice 5 until the
                        # CI run of commit d5ad88a, where the loop's chain ran 1.7 times slower)


class BenchError(RuntimeError):
    """A simulation failed or a figure could not be measured."""


# ---------------------------------------------------------------------------------------------
# environment, files


def corner_env(env=None):
    """The corner's settings from signoff's environment; a missing one is an error."""
    env = os.environ if env is None else env
    need = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_DIR", "SIGNOFF_HEADER",
            "SIGNOFF_NETLIST")
    missing = [k for k in need if not env.get(k)]
    if missing:
        raise BenchError("not run by signoff: missing " + ", ".join(missing))
    c = {"corner": env["SIGNOFF_CORNER"], "vdd": float(env["SIGNOFF_VDD"]),
         "temp": float(env["SIGNOFF_TEMP"]), "dir": env["SIGNOFF_DIR"],
         "header": env["SIGNOFF_HEADER"], "netlist": env["SIGNOFF_NETLIST"]}
    for k in ("header", "netlist"):
        if not os.path.isfile(c[k]):
            raise BenchError(f"{k} file {c[k]} does not exist")
    return c


def spiceinit_text(root, pdk_root):
    """The .spiceinit that signoff writes into a run folder, in the same form."""
    osdi = os.path.join(pdk_root, "asap7", "models", "osdi", "bsimcmg.osdi")
    return ("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
            f"osdi {osdi}\nsetcs sourcepath = ( $sourcepath '{root}' )\n")


def inline_includes(path, root, seen=None):
    """Text of a level-above SPICE file with its `.include spice/...` lines inlined."""
    seen = set() if seen is None else seen
    full = path if os.path.isabs(path) else os.path.join(root, path)
    if full in seen:
        return ""
    seen.add(full)
    if not os.path.isfile(full):
        raise BenchError(f"{path}: no such file")
    out = []
    with open(full) as f:
        for line in f:
            m = re.match(r"\s*\.include\s+['\"]?([^'\"\s]+)", line, re.I)
            if m:
                out.append(f"* inlined from {m.group(1)}\n")
                out.append(inline_includes(m.group(1), root, seen))
            else:
                out.append(line)
    return "".join(out)


def subckt_ports(text, name):
    """Ports of `.subckt NAME ...` (continuation lines joined), in order."""
    lines = text.splitlines()
    for i, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name:
            ports = words[2:]
            j = i + 1
            while j < len(lines) and lines[j].startswith("+"):
                ports += lines[j][1:].split()
                j += 1
            return [p for p in ports if "=" not in p]
    raise BenchError(f"no .subckt {name}")


# ---------------------------------------------------------------------------------------------
# the TRO's ports and phases

PHASE_RE = re.compile(r"^ph(\d+)$", re.I)


def tro_roles(ports):
    """Map the tro's port list to roles; the 24 phase ports in PORT INDEX order ph0..ph23."""
    phases = {}
    for p in ports:
        m = PHASE_RE.match(p)
        if m:
            phases[int(m.group(1))] = p
    if sorted(phases) != list(range(N_PH)):
        raise BenchError(f"tro: phase ports ph0..ph{N_PH - 1} not all found in {ports}")
    need = ["b0", "b1", "b2", "b3", "vctrl", "vbn", "gb", "kick1", "kick2", "vdd", "vss"]
    low = [p.lower() for p in ports]
    missing = [n for n in need if n not in low]
    if missing:
        raise BenchError(f"tro: ports {missing} not found in {ports}")
    return [phases[k] for k in range(N_PH)]


RING4_OFFSETS = (0.0, 180.0, 45.0, 225.0, 90.0, 270.0, 135.0, 315.0)
# ring4's first 8 ports o1p o1n o2p o2n o3p o3n o4p o4n lag its o1p by these (spice/ring4.sp)


def ring_map(tro_text, phases):
    """For each phase port, by port index: (ring, lag in degrees behind its ring's o1p).

    Read from the tro's ring4 instances (ring order = order of the instances; ring 0 is the
    main ring). Also returns each ring's o1p phase in the right map, which must be the same for
    all 8 ports of a ring given port k at 15 k degrees; anything else is an error.
    """
    body, inside = [], False
    for line in tro_text.splitlines():
        w = line.split()
        if not w:
            continue
        if w[0].lower() == ".subckt":
            inside = len(w) > 1 and w[1].lower() == "tro"
            continue
        if w[0].lower() == ".ends":
            inside = False
            continue
        if inside and w[0][0].lower() == "x" and w[-1].lower() == "ring4":
            body.append(w[1:9])
    if len(body) != 3:
        raise BenchError(f"tro: {len(body)} ring4 instances, expected 3")
    index = {p.lower(): k for k, p in enumerate(phases)}
    ring_of, lag_of = [None] * N_PH, [None] * N_PH
    for r, nets in enumerate(body):
        for net, off in zip(nets, RING4_OFFSETS):
            k = index.get(net.lower())
            if k is None:
                raise BenchError(f"tro: ring {r} output {net} is not a phase port")
            ring_of[k], lag_of[k] = r, off
    if None in ring_of:
        raise BenchError("tro: some phase ports belong to no ring")
    right = {}
    for k in range(N_PH):
        phi = (15.0 * k - lag_of[k]) % 360.0
        r = ring_of[k]
        if r in right and abs(right[r] - phi) > 1e-6:
            raise BenchError(f"tro: ring {r}'s ports do not sit 15 degrees apart in port order")
        right[r] = phi
    if right[0] != 0.0:
        raise BenchError("tro: ph0 is not the main ring's o1p")
    return ring_of, lag_of, right


def start_maps(right):
    """The starts, as {name: (phi1, phi2)}: o1p phase of auxiliary rings 1 and 2 (ring 0 at 0).

    The cs coupling fixes only the rings' second harmonics, 2 phi_r, at 0, 120, 240 degrees in
    either rotation: phi_r and phi_r + 180 both fit, and rings 1 and 2 may swap their offsets.
    That gives 8 maps, one right; 'inphase' puts every ring at phi = 0.
    """
    p1, p2 = right[1], right[2]
    maps = {}
    for swap in (0, 1):
        a, b = (p1, p2) if not swap else (p2, p1)
        for i1 in (0, 1):
            for i2 in (0, 1):
                name = "right" if (swap, i1, i2) == (0, 0, 0) else f"map_s{swap}i{i1}{i2}"
                maps[name] = ((a + 180.0 * i1) % 360.0, (b + 180.0 * i2) % 360.0)
    maps["inphase"] = (0.0, 0.0)
    return maps


def start_phases(ring_of, lag_of, phi1, phi2):
    """Initial phase (degrees) of every port, by port index, for rings 1, 2 at phi1, phi2."""
    phi = {0: 0.0, 1: phi1, 2: phi2}
    return [(lag_of[k] + phi[ring_of[k]]) % 360.0 for k in range(N_PH)]


WRONG_MAPS = ["map_s0i01", "map_s0i10", "map_s0i11", "map_s1i00", "map_s1i01", "map_s1i10",
              "map_s1i11"]
STARTS = WRONG_MAPS + ["inphase", "ramp"]   # the adverse starts of design review R1


# ---------------------------------------------------------------------------------------------
# deck pieces


def pwl(points):
    """PWL(...) text from (time, value) pairs; times must increase."""
    ts = [p[0] for p in points]
    if any(b <= a for a, b in zip(ts, ts[1:])):
        raise BenchError("PWL times must increase")
    return "PWL(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def step_pwl(levels, edge=T_EDGE):
    """PWL of a stepped level: levels = [(t_switch, value), ...], first at t = 0."""
    pts = []
    for i, (t, v) in enumerate(levels):
        if i == 0:
            pts.append((0.0, v))
        else:
            pts.append((t, pts[-1][1]))
            pts.append((t + edge, v))
    return pwl(pts)


def schedule(bands, vctrl, meas=None, t_band=None):
    """Tuning schedule of one run at one vctrl: a list of dicts (band, vctrl, t_set, t0, t1) in
    time order; the band code steps, vctrl stays (the replica bias loop, whose dominant pole is
    slow, is started at its operating point at this vctrl and never moved). meas: the measuring
    window of each band (default t_meas); t_band: settle after a code change (default T_BAND)."""
    out = []
    t = 0.0
    for i, b in enumerate(bands):
        settle = T_INIT if i == 0 else (T_BAND if t_band is None else t_band)
        meas_b = t_meas(b) if meas is None else meas[i]
        out.append({"band": b, "vctrl": vctrl, "t_set": t, "t0": t + settle,
                    "t1": t + settle + meas_b})
        t += settle + meas_b
    return out


def step_for(f_max, cap=STEP_MAX):
    """Fixed time step of a run whose fastest band runs at f_max (Hz): POINTS_PER_CYCLE points
    a cycle, rounded down to 0.1 ps, between 1 ps and cap."""
    if not f_max > 0:
        raise BenchError("step_for: frequency must be positive")
    step = math.floor(1.0 / (f_max * POINTS_PER_CYCLE) * 1e13) / 1e13
    return min(max(step, 1e-12), cap)


def t_meas(band):
    """Measuring window of a band when nothing is known of its period: T_MEAS at code 0,
    growing with the code (the scan's windows: 3 rising crossings down to 0.6 GHz at code 15)."""
    return T_MEAS + T_MEAS_SLOPE * band


def band_f(f0, f15, band):
    """Estimated frequency of a band from bands 0 and 15 (period linear in the code)."""
    return 1.0 / (1.0 / f0 + (1.0 / f15 - 1.0 / f0) * band / (N_BANDS - 1))


def windows_from_scan(f0, f15, bands=range(16)):
    """Measuring windows of the bands at one vctrl from the scan's band-0 and band-15
    frequencies there: a ring's period grows linearly with the switched capacitance, so
    T(b) = T0 + (T15 - T0) b / 15; each window holds WINDOW_PERIODS estimated periods
    (3 rising crossings need 3 periods at worst) and at least T_MEAS_MIN."""
    if not (f0 > 0 and f15 > 0):
        raise BenchError("scan frequencies must be positive")
    return [max(T_MEAS_MIN, WINDOW_PERIODS / band_f(f0, f15, b)) for b in bands]


def code_bit(code, bit):
    return (code >> bit) & 1


def bench_core(c, tro, vdd_src, vctrl_src, band_srcs, kick_srcs, req_srcs=None):
    """Netlist of the bench around the tro: sources (each through R_SRC), the repbias block,
    a phase buffer on each of the 24 phases loaded by C_NEXT, cwire on every net wired here.
    kick_srcs: sources on the tro's kick inputs (tuning runs); or, with req_srcs, the kicks come
    from the kicksync block, whose request inputs these two sources drive."""
    L = [f".include {c['header']}", f".include {c['netlist']}"]
    L.append(inline_includes("spice/tro.sp", ROOT).rstrip())
    L.append("* noopiter: the operating point goes straight to gmin stepping (a first direct Newton "
             "step from 0 V gave NaN at -40 C: doc/notes/oscbench-cold-op.md); where it finds "
             "none, the bench runs the deck again with the point sought other ways "
             "(op_alternatives: doc/notes/oscbench-start-op.md)")
    L.append(OP_FIRST)
    L.append(f"Vdd vdd 0 {vdd_src}")
    L.append(f"Vvc vcs 0 {vctrl_src}")
    L.append(f"Rvc vcs vctrl {R_VCTRL:g}  $ bench source resistance of vctrl")
    L.append(f"Cvc vctrl 0 {C_VCTRL:g}  $ stands for the loop filter's shunt capacitor")
    for i in range(4):
        L.append(f"Vb{i} bs{i} 0 {band_srcs[i]}")
        L.append(f"Rb{i} bs{i} b{i} {R_SRC:g}  $ code bit through a source resistance")
    L.append(f"Vgb gbs 0 {vdd_src}  $ injection off: the PMOS switch's gate held at vdd")
    L.append(f"Rgb gbs gb {R_SRC:g}")
    if req_srcs is None:
        for name in ("kick1", "kick2"):
            L.append(f"V{name} {name}s 0 {kick_srcs[name]}")
            L.append(f"R{name} {name}s {name} {R_SRC:g}  $ kick through a source resistance")
    else:
        k1, k2 = kick_clock_ports(tro)
        for i in (1, 2):
            L.append(f"Vkreq{i} kreq{i}s 0 {req_srcs[i - 1]}")
            L.append(f"Rkreq{i} kreq{i}s kreq{i} {R_SRC:g}  $ the logic's request through a "
                     "source resistance")
            L.append(f"Cw_kreq{i} kreq{i} 0 {{cwire}}")
        if (k1, k2) != KICKSYNC_CLOCKS:
            raise BenchError(f"tro: the main-ring phases that clock the kicks are ports {k1}, {k2}; "
                             f"spice/kicksync.sp takes its clocks from inputs {KICKSYNC_CLOCKS}")
        ins = " ".join(f"q{k}" for k in range(N_PH))
        L.append(f"Xks {ins} kreq1 kreq2 kick1 kick2 vdd 0 kicksync  $ the kick retimer, on "
                 "every buffered phase (it uses the main ring's two)")
    L.append("Xrb vctrl vbn vdd 0 repbias")
    conn = ["0" if p.lower() == "vss" else p.lower() for p in tro["ports"]]
    L.append("Xtro " + " ".join(conn) + " tro")
    for net in conn:
        if net not in ("0", "vdd"):
            L.append(f"Cw_{net} {net} 0 {{cwire}}  $ wire load of a port net (wired here)")
    for k, p in enumerate(tro["phases"]):
        L.append(f"Xpb{k} {p.lower()} q{k} vdd 0 phbuf")
        L.append(f"Cq{k} q{k} 0 {C_NEXT:g}  $ next stages' inputs and wire (estimate)")
    return L


def ic_line(c, tro, phase_deg, vctrl):
    """.ic of the start recipe in spice/tro.sp's header: each phase port at
    m - a sin(phase), m = (vdd + vctrl)/2, a = 0.4 (vdd - vctrl), and nothing else: the run then
    starts from the operating point with these nets held, which settles the replica bias, the
    phase buffers' self-bias and every device's internal nodes (under uic they would start at
    0 V: vctrl was kicked to 0.96 V at t = 0 and ff runs aborted, doc/notes)."""
    vdd = c["vdd"]
    m, a = (vdd + vctrl) / 2, 0.4 * (vdd - vctrl)
    parts = [f"v({p.lower()})={m - a * math.sin(math.radians(d)):.4f}"
             for p, d in zip(tro["phases"], phase_deg)]
    return [".ic " + " ".join(parts[i:i + 8]) for i in range(0, len(parts), 8)]


def control(tstop, outfile, vectors, step=TSTEP, uic=False):
    return [".control", "set num_threads=1",
            f"tran {step:g} {tstop:.10g} 0 {step:g}" + (" uic" if uic else ""),
            "set wr_vecnames", "set wr_singlescale",
            f"wrdata {outfile} " + " ".join(vectors),
            'echo "osc_run_done = 1"', ".endc", ".end"]


def tune_vectors(tro):
    return [f"v({tro['phases'][0].lower()})", "v(q0)", "v(vctrl)", "v(vbn)"]


def deck_tuning(c, tro, sched, out, step=TSTEP):
    """A tuning transient at one vctrl: the band code stepped by PWL along `sched`."""
    bands = [step_pwl([(s["t_set"], c["vdd"] * code_bit(s["band"], i)) for s in sched])
             for i in range(4)]
    vctrl = step_pwl([(s["t_set"], s["vctrl"]) for s in sched])
    L = [f"* osc bench: tuning, bands {sched[0]['band']}..{sched[-1]['band']} at vctrl "
         f"{sched[0]['vctrl']:.4f} V, corner {c['corner']}"]
    L += bench_core(c, tro, "{vdd}", vctrl, bands, {"kick1": "0", "kick2": "0"})
    L += ic_line(c, tro, tro["right_deg"], sched[0]["vctrl"])
    tstop = sched[-1]["t1"]
    return "\n".join(L + control(tstop, out, tune_vectors(tro), step)) + "\n", tstop


def kick_clock_ports(tro):
    """Port indices of the phases that clock kicksync: the main ring's (ring 0) outputs that lag
    its o1p by KICK_CLOCK_LAGS (ph21 and ph0 in the project's map)."""
    out = []
    for lag in KICK_CLOCK_LAGS:
        ks = [k for k in range(N_PH) if tro["ring_of"][k] == 0
              and abs(tro["lag_of"][k] - lag) < 1e-6]
        if len(ks) != 1:
            raise BenchError(f"tro: no single main-ring phase at {lag:g} degrees")
        out.append(ks[0])
    return tuple(out)


def request_times(index, delay=0.0):
    """Request edges of start `index`, (t_rise, t_fall1, t_fall2) in seconds: both requests rise
    at a seeded random time in REQ_FIRST (plus delay); kick_req[0] falls N_HOLD reference
    periods later, kick_req[1] N_GAP periods after that. Seeded by KICK_SEED + index, so the
    same start gets the same times at every corner."""
    if isinstance(index, bool) or not isinstance(index, int) or index < 0:
        raise BenchError(f"request_times: start index must be an integer >= 0, got {index!r}")
    rng = np.random.default_rng(KICK_SEED + index)
    t0 = delay + REQ_FIRST[0] + (REQ_FIRST[1] - REQ_FIRST[0]) * float(rng.random())
    t1 = t0 + N_HOLD * T_REF
    return t0, t1, t1 + N_GAP * T_REF


def request_pwl(vdd, t_rise, t_fall):
    """A request: low, high from t_rise to t_fall, then low; T_EDGE edges."""
    return pwl([(0.0, 0.0), (t_rise, 0.0), (t_rise + T_EDGE, vdd), (t_fall, vdd),
                (t_fall + T_EDGE, 0.0)])


def start_index(kind):
    """Index of an adverse start in STARTS (its seed); anything else (the right map) is an error."""
    if kind not in STARTS:
        raise BenchError(f"{kind} is not an adverse start")
    return STARTS.index(kind)


def start_requests(kind):
    """Request times of an adverse start (request_times(), the ramp's after T_RAMP_WAIT)."""
    return request_times(start_index(kind), T_RAMP_WAIT if kind == "ramp" else 0.0)


def start_length(kind):
    """Stop time of a start run: T_SETTLE after kick_req[1] falls."""
    return start_requests(kind)[2] + T_SETTLE


# kicksync's storage nodes in its 'no kick' state, as fractions of vdd: the masters hold NOT kick
# (1), the slaves kick (0); with the tro's kick nets at 0. Held by .ic in the map starts' operating
# point (requests low, clocks idle): left free, the bistable latches made the operating point
# fail at ff for one map (doc/notes/kick-cold-op.md).
KICKSYNC_IC = {"m1_1": 1, "m2_1": 1, "x1_1": 0, "x2_1": 0, "m1_2": 1, "m2_2": 1, "x1_2": 0,
               "x2_2": 0}


def deck_start(c, tro, kind, vctrl, band, out, step=TSTEP):
    """An adverse start (one of STARTS) with seeded random kick requests through kicksync."""
    vdd = c["vdd"]
    bands = [f"{vdd * code_bit(band, i):g}" for i in range(4)]
    req = start_requests(kind)
    reqs = [request_pwl(vdd, req[0], req[1]), request_pwl(vdd, req[0], req[2])]
    L = [f"* osc bench: start {kind}, corner {c['corner']}",
         f"* requests rise at {req[0]:.6g} s; kick_req[0] falls at {req[1]:.6g} s, "
         f"kick_req[1] at {req[2]:.6g} s (seed {KICK_SEED + start_index(kind)})"]
    vec = [f"v(q{k})" for k in range(N_PH)]
    vec += [f"v({tro['phases'][0].lower()})", f"v({tro['phases'][12].lower()})", "v(kick1)",
            "v(kick2)"]
    if kind == "ramp":
        # every node at 0 (uic, no .ic); supply, vctrl and the code bits rise together
        vdd_src = pwl([(0.0, 0.0), (T_RAMP, vdd)])
        vctrl_src = pwl([(0.0, 0.0), (T_RAMP, vctrl)])
        bands = [pwl([(0.0, 0.0), (T_RAMP, float(b))]) for b in bands]
        L += bench_core(c, tro, vdd_src, vctrl_src, bands, None, req_srcs=reqs)
    else:
        phi1, phi2 = tro["maps"][kind]
        L += bench_core(c, tro, "{vdd}", f"{vctrl:.6g}", bands, None, req_srcs=reqs)
        L += ic_line(c, tro, start_phases(tro["ring_of"], tro["lag_of"], phi1, phi2), vctrl)
        L.append(".ic " + " ".join(f"v(xks.{n})={vdd * f:.4g}" for n, f in KICKSYNC_IC.items())
                 + " v(kick1)=0 v(kick2)=0")
    L.append(START_OPTIONS)
    return "\n".join(L + control(start_length(kind), out, vec, step, uic=(kind == "ramp"))) + "\n"


def deck_dc(c, vlo, vhi):
    """DC sweep of vctrl: the repbias block and a bench copy of a ring stage, fully switched
    (inp at vdd, inn at vctrl, as in the ring), its tail at the block's vbn."""
    L = [f"* osc bench: replica bias window, corner {c['corner']}",
         f".include {c['header']}", f".include {c['netlist']}", ".option method=trap",
         "Vdd vdd 0 {vdd}", "Vvc vctrl 0 0.4",
         "Xrb vctrl vbn vdd 0 repbias",
         "Xst vdd vctrl rp rn cs vctrl vbn vdd 0 dcell  $ a ring stage, fully switched",
         "Cw1 vbn 0 {cwire}", "Cw2 cs 0 {cwire}", "Cw3 rp 0 {cwire}", "Cw4 rn 0 {cwire}",
         ".control", "set num_threads=1",
         f"dc Vvc {vlo:.4f} {vhi:.4f} {DC_STEP:g}",
         "set wr_vecnames", "set wr_singlescale",
         "wrdata dc.txt v(vbn) v(rp) v(rn)",
         'echo "osc_run_done = 1"', ".endc", ".end"]
    return "\n".join(L) + "\n"


# ---------------------------------------------------------------------------------------------
# running ngspice

LOG_BAD = re.compile(r"(error|abort|too small|singular|fatal|cannot|can't|not found|"
                     r"no such|unknown|failed|warning: .*(no convergence|iteration limit))",
                     re.I)
LOG_OK = re.compile(r"^(Note: No compatibility mode|Warning: *Redefinition)", re.I)


RECOVERED = re.compile(r"(gmin|source) stepping completed", re.I)
OP_RETRY = re.compile(r"singular matrix|(gmin|source) stepping failed", re.I)


def log_problems(text):
    """Lines of an ngspice log that show an error or abort; the run must also say it is done.

    The operating point's 'singular matrix' and 'gmin stepping failed' / 'source stepping
    failed' warnings are accepted only when a later line says that gmin or source stepping then
    completed (ngspice's own recovery, after which it prints the initial transient solution);
    any other match counts.
    """
    lines = text.splitlines()
    bad = []
    for i, ln in enumerate(lines):
        if not LOG_BAD.search(ln) or LOG_OK.search(ln):
            continue
        if OP_RETRY.search(ln) and any(RECOVERED.search(x) for x in lines[i + 1:]):
            continue
        bad.append(ln)
    if "osc_run_done = 1" not in text:
        bad.append("the run did not reach its end (no 'osc_run_done = 1')")
    return bad


RUN_CPU = {}  # CPU seconds of each ngspice run of this process, by run name (cost notes)


def run_ngspice(workdir, sp, log_file, timeout):
    """Run `ngspice -b sp` in workdir; returns (exit code, CPU seconds of the run). Raises
    BenchError when it passes timeout seconds of wall time (the run is killed)."""
    p = subprocess.Popen(["ngspice", "-b", sp], cwd=workdir, stdout=log_file,
                         stderr=subprocess.STDOUT, preexec_fn=lambda: os.nice(NICE))
    expired = threading.Event()

    def kill():
        expired.set()
        p.kill()

    timer = threading.Timer(timeout, kill)
    timer.start()
    try:
        _, status, usage = os.wait4(p.pid, 0)
    finally:
        timer.cancel()
    p.returncode = os.waitstatus_to_exitcode(status)
    if expired.is_set():
        raise BenchError(f"{os.path.basename(sp)}: ngspice timed out after {timeout} s")
    return p.returncode, usage.ru_utime + usage.ru_stime


OP_FAILED = re.compile(r"transient op failed|operating point could not be simulated", re.I)
OP_FIRST = ".option method=trap noopiter"


def op_option(direct=False, pivrel=False):
    """The deck's option line: trapezoidal integration; noopiter (the operating point starts with
    gmin stepping) unless direct; pivrel = 1e-6 (the sparse solver takes smaller pivots) if
    pivrel."""
    return (".option method=trap" + ("" if direct else " noopiter")
            + (" pivrel=1e-6" if pivrel else ""))


def op_alternatives(text):
    """The same deck with its operating point sought in the other ways, in the order tried:
    each combination of a direct first Newton step (no noopiter), pivrel = 1e-6, and rshunt
    (START_OPTIONS, 1e10 ohm from every node) added where the deck has none or taken away where
    it has it; the deck as written (noopiter alone) comes first. No one of them finds every
    deck's operating point at every corner, and pivrel, which the phase buffers' feedback
    nodes needed at -40 C, stopped transients at ff with 'timestep too small'
    (doc/notes/oscbench-start-op.md); each failing operating point stops within about 11 s of
    CPU. The circuit's devices, the step and every check stay the same. Every transient deck of
    the bench carries them."""
    if text.count(OP_FIRST + "\n") != 1:
        raise BenchError("op_alternatives: the deck has no single operating-point option line")
    lines = text.split("\n")
    has_rsh = START_OPTIONS in lines

    def variant(direct, piv, toggle_rsh):
        out = []
        for ln in lines:
            if toggle_rsh and has_rsh and ln == START_OPTIONS:
                continue
            if ln == OP_FIRST:
                out.append(op_option(direct, piv))
                if toggle_rsh and not has_rsh:
                    out.append(START_OPTIONS)
                continue
            out.append(ln)
        return "\n".join(out)

    order = [(True, False, False), (False, True, False), (True, True, False),
             (False, False, True), (True, False, True), (False, True, True), (True, True, True)]
    return [variant(*o) for o in order]


def run_deck(workdir, name, text, timeout=RUN_TIMEOUT_S, alt=None):
    """Write NAME.sp, run ngspice on it in workdir, check the log; returns the log text.

    alt: other texts of the same deck (op_alternatives), each run in turn only while the one
    before found no operating point (OP_FAILED in its log); each failed attempt's deck and log
    are kept as NAME_opK.sp and NAME_opK.log (K = 1, 2, ...), every attempt's CPU is counted,
    and the run that goes on is checked as any run. Any other failure is final."""
    sp = os.path.join(workdir, name + ".sp")
    log = os.path.join(workdir, name + ".log")
    with open(sp, "w") as f:
        f.write(text)
    with open(log, "w") as lf:
        rc, cpu = run_ngspice(workdir, sp, lf, timeout)
    RUN_CPU[name] = RUN_CPU.get(name, 0.0) + cpu
    with open(log) as f:
        out = f.read()
    if alt and OP_FAILED.search(out):
        k = 1
        while os.path.exists(os.path.join(workdir, f"{name}_op{k}.log")):
            k += 1
        os.replace(sp, os.path.join(workdir, f"{name}_op{k}.sp"))
        os.replace(log, os.path.join(workdir, f"{name}_op{k}.log"))
        return run_deck(workdir, name, alt[0], timeout, alt[1:])
    bad = log_problems(out)
    if rc != 0:
        bad.insert(0, f"ngspice exit code {rc}")
    if bad:
        raise BenchError(f"{name}: " + "; ".join(bad[:5]) + f" (see {log})")
    return out


def cpu_by_kind(run_cpu):
    """CPU seconds summed by run kind (the name up to its first digit or underscore), sorted by
    name: the cost note printed at the end."""
    out = {}
    for name, cpu in run_cpu.items():
        kind = re.match(r"[a-z]+", name)
        kind = kind.group(0) if kind else name
        out[kind] = out.get(kind, 0.0) + cpu
    return dict(sorted(out.items()))


def read_run(workdir, fname, tstop=None):
    """Read a wrdata file; a transient must reach tstop."""
    d = measure.read_wrdata(os.path.join(workdir, fname))
    if tstop is not None:
        t = d.get("time")
        if t is None:
            raise BenchError(f"{fname}: no time column")
        if t[-1] < tstop * (1 - 1e-5):
            raise BenchError(f"{fname}: transient ended at {t[-1]:.4g} s before {tstop:.4g} s")
    return d


# ---------------------------------------------------------------------------------------------
# measurements built on measure.py


def window_slice(t, v, t0, t1):
    i = (t >= t0) & (t <= t1)
    if np.count_nonzero(i) < 2:
        raise BenchError(f"no samples in [{t0:.4g}, {t1:.4g}] s")
    return t[i], v[i]


def period_drift(cr):
    """Relative change of the period across a window, from rising-crossing times cr (>= 3):
    mean of the first h periods against the mean of the last h, with h even (2 * (n // 4) of n
    periods) so that an alternating error of the step cancels; under 4 periods, h = n // 2."""
    per = np.diff(np.asarray(cr, dtype=float))
    if per.size < 2:
        raise BenchError("period_drift: need at least 3 crossings")
    h = 2 * (per.size // 4) if per.size >= 4 else per.size // 2
    return float(abs(per[-h:].mean() - per[:h].mean()) / per.mean())


def point_figures(d, phases, s, vdd):
    """Frequency and checks of one tuning point over [t0, t1]: a dict with f (Hz, or None when
    the phase buffer's output does not run), drift, swing, qmin, qmax, ok and why (not ok).

    The frequency comes from the ring node ph0 itself, crossing the middle of its swing in both
    directions: the whole periods rise to rise and fall to fall (each exact whatever the duty),
    and the drift from the half-periods in even groups (period_drift): 2.5 periods hold enough
    edges at worst (WINDOW_PERIODS). The phase buffer's output q0 must switch rail to
    rail and give one rising edge for each of the ring's (within one, at the window's ends)."""
    t = d["time"]
    tq, q = window_slice(t, d["v(q0)"], s["t0"], s["t1"])
    tp, p = window_slice(t, d["v(%s)" % phases[0].lower()], s["t0"], s["t1"])
    out = {"f": None, "drift": None, "swing": float(p.max() - p.min()),
           "qmin": float(q.min()), "qmax": float(q.max()), "ok": False, "why": ""}
    qr = measure.crossings(tq, q, vdd / 2, "rise")
    if qr.size < 2:
        out["why"] = f"phase buffer output gives {qr.size} rising edges (< 2) in the window"
        return out
    mid = (float(p.max()) + float(p.min())) / 2
    pr = measure.crossings(tp, p, mid, "rise")
    pf = measure.crossings(tp, p, mid, "fall")
    if pr.size < 2 or pf.size < 2 or pr.size + pf.size < 5:
        out["why"] = (f"ring node gives {pr.size} rising and {pf.size} falling crossings "
                      f"(need 2, 2 and 5 in all) in the window")
        return out
    out["f"] = ((pr.size - 1) + (pf.size - 1)) / ((pr[-1] - pr[0]) + (pf[-1] - pf[0]))
    out["drift"] = period_drift(np.sort(np.concatenate([pr, pf])))
    why = []
    if abs(qr.size - pr.size) > 1:
        why.append(f"phase buffer gives {qr.size} rising edges against the ring's {pr.size}")
    if not (out["qmax"] >= (1 - BUF_RAIL_FRAC) * vdd and out["qmin"] <= BUF_RAIL_FRAC * vdd):
        why.append(f"phase buffer output {out['qmin']:.3f}..{out['qmax']:.3f} V not full swing")
    if out["swing"] < SWING_FRAC * (vdd - s["vctrl"]):
        why.append(f"ring swing {out['swing']:.3f} V under {SWING_FRAC:g} (vdd - vctrl)")
    if out["drift"] > DRIFT_TOL:
        why.append(f"period drifts {out['drift'] * 100:.2f} % over the window (not settled)")
    out["ok"] = not why
    out["why"] = "; ".join(why)
    return out


def swing_window(scan, vlo):
    """Upper end of the usable window from the scan: the highest scanned vctrl up to which
    every scanned point (from vlo) is usable. scan: {vctrl: ok}."""
    hi = None
    for v in sorted(scan):
        if v < vlo - 1e-9:
            continue
        if not scan[v]:
            break
        hi = v
    if hi is None:
        raise BenchError(f"no usable vctrl point at the window's low end {vlo:.3f} V")
    return hi


def top_down_window(grid, scan):
    """Upper end of the usable window from a top-down scan: the highest grid point that passed,
    provided every grid point above it was run and failed; None while that is not known.
    grid: scan points in rising order; scan: {vctrl: ok} of the points run so far."""
    for v in reversed(grid):
        if v not in scan:
            return None
        if scan[v]:
            return v
    return None


def top_down_next(grid, scan, batch=2):
    """The next `batch` grid points to run from the top down (those not yet run above the
    highest one known to pass)."""
    out = []
    for v in reversed(grid):
        if scan.get(v):
            break
        if v not in scan:
            out.append(v)
            if len(out) == batch:
                break
    return out


def middle_point(grid, vhi):
    """The grid point nearest the middle of [grid[0], vhi] (the scan's third point)."""
    inside = [v for v in grid if v <= vhi + 1e-12]
    mid = (inside[0] + inside[-1]) / 2
    return min(inside, key=lambda v: abs(v - mid))


def replica_window(d, vdd):
    """Usable vctrl window from the DC sweep: (lo, hi)."""
    vc = d[next(iter(d))]          # the sweep scale comes first
    low = np.minimum(d["v(rp)"], d["v(rn)"])
    ok = (np.abs(low - vc) <= REP_TOL_V) & (vc <= vdd - SWING_MIN_V + 1e-9)
    if not np.any(ok):
        raise BenchError("replica bias holds the stage's low level at vctrl nowhere in the sweep")
    # the largest contiguous run of good points
    best, cur = (0, -1), None
    for i, g in enumerate(ok):
        if g and cur is None:
            cur = i
        if (not g or i == len(ok) - 1) and cur is not None:
            end = i if g else i - 1
            if end - cur > best[1] - best[0]:
                best = (cur, end)
            cur = None
    lo, hi = float(vc[best[0]]), float(vc[best[1]])
    if hi - lo < (N_VCTRL - 1) * DC_STEP:
        raise BenchError(f"usable vctrl window {lo:.3f}..{hi:.3f} V is too narrow")
    return lo, hi


def order_of_start(d, vdd, t_end, t_order=T_ORDER):
    """(order_errors, spacing_err_s, period_s) from the 24 buffered phases over the last
    T_ORDER, crossings listed by PORT INDEX (column q<k> is the buffer of phase port k)."""
    t = d["time"]
    cross = []
    for k in range(N_PH):
        tk, vk = window_slice(t, d[f"v(q{k})"], t_end - t_order, t_end)
        cross.append(measure.crossings(tk, vk, vdd / 2, "rise"))
    if any(c.size < 2 for c in cross):
        # a phase that does not run after start-up leads nothing: every port counts
        return N_PH, math.inf, math.inf
    tk, vk = window_slice(t, d["v(q0)"], t_end - t_order, t_end)
    period = 1.0 / measure.frequency_hz(tk, vk, vdd / 2)
    errors, spacing = measure.phase_order(cross, period)
    return errors, spacing, period


def kick_releases(d, vdd, req, ph0, ph12):
    """Check one start's kicks and time their releases.

    d: the start run's data with v(kick1), v(kick2), v(<ph0>), v(<ph12>) (the main ring's
    stage-1 outputs); req: (t_rise, t_fall1, t_fall2) of the requests. Each kick must be high
    (above vdd/2) through the middle of its request's high time, fall after its request falls
    and stay low to the end. Returns, for kick1 and kick2, (release time in s, release as a
    fraction of the main ring's period after the last upward crossing of ph0 - ph12 before it).
    A kick that is not held, not released or released twice raises BenchError.
    """
    t = d["time"]
    diff = d[f"v({ph0})"] - d[f"v({ph12})"]
    up = measure.crossings(t, diff, 0.0, "rise")
    out = []
    for i, t_fall in ((1, req[1]), (2, req[2])):
        k = d[f"v(kick{i})"]
        mid = (req[0] + t_fall) / 2
        if np.interp(mid, t, k) < vdd / 2:
            raise BenchError(f"kick{i} is not held while its request is high (at {mid:.4g} s)")
        falls = measure.crossings(t, k, vdd / 2, "fall")
        falls = falls[falls > t_fall]
        if falls.size != 1:
            raise BenchError(f"kick{i}: {falls.size} releases after its request fell "
                             f"(expected 1)")
        if k[-1] > vdd / 2:
            raise BenchError(f"kick{i} is high at the end of the run")
        t_rel = float(falls[0])
        before = up[up < t_rel]
        if before.size < 2:
            raise BenchError(f"kick{i}: the main ring made under 2 upward crossings before "
                             "the release")
        period = float(before[-1] - before[-2])
        out.append((t_rel, (t_rel - before[-1]) / period))
    return out


def step_check(base, half, n_points, tol=STEP_TOL):
    """The step-halving check: (worst, failures). base, half: {(run, band): frequency in Hz, or
    None where the point was not usable}, the tuning runs' points and the same points at half
    the step (half's keys name the base run). worst is the signed relative move f_half / f - 1
    of largest size over the points; a move over tol, a point missing, unusable or not a
    positive number on either side, or under n_points points, is a failure (BenchError when no
    point can be compared)."""
    fails, worst = [], None
    if len(half) < n_points:
        fails.append(f"step check: {len(half)} half-step points, expected {n_points}")
    for key in sorted(half):
        f, fh = base.get(key), half[key]
        ok = all(x is not None and math.isfinite(float(x)) and float(x) > 0 for x in (f, fh))
        if not ok:
            fails.append(f"step check: run {key[0]} band {key[1]}: no usable frequency "
                         f"(step {f}, half step {fh})")
            continue
        rel = float(fh) / float(f) - 1.0
        if worst is None or abs(rel) > abs(worst):
            worst = rel
        if abs(rel) > tol:
            fails.append(f"step check: run {key[0]} band {key[1]} moved {rel * 1e6:+.0f} ppm at "
                         f"half the step (tolerance {tol * 1e6:.0f} ppm)")
    if worst is None:
        raise BenchError("step check: no point measured at both steps; " + "; ".join(fails))
    return worst, fails


def fmt(name, value, unit_digits=4):
    """`name = value` line; a value that is not a finite number is an error."""
    if value is None or not math.isfinite(float(value)):
        raise BenchError(f"{name}: no measured value")
    if isinstance(value, (int, np.integer)):
        return f"{name} = {int(value)}"
    return f"{name} = {float(value):.{unit_digits}g}"


# ---------------------------------------------------------------------------------------------


def cpu_seconds():
    """CPU time of this process and its waited-for children (the ngspice runs), seconds."""
    t = os.times()
    return t.user + t.system + t.children_user + t.children_system


def load_tro():
    """The tro's ports, phase ports (by port index), ring map and start maps."""
    text = inline_includes("spice/tro.sp", ROOT)
    ports = subckt_ports(text, "tro")
    phases = tro_roles(ports)
    ring_of, lag_of, right = ring_map(text, phases)
    maps = start_maps(right)
    tro = {"ports": ports, "phases": phases, "ring_of": ring_of, "lag_of": lag_of,
           "right": right, "maps": maps}
    tro["right_deg"] = start_phases(ring_of, lag_of, *maps["right"])
    if any(abs(d - 15.0 * k) > 1e-6 for k, d in enumerate(tro["right_deg"])):
        raise BenchError("tro: the right map does not put port k at 15 k degrees")
    return tro


def start_band(f0, f15):
    """Band of the start runs: the one whose estimated frequency at the window's middle is
    nearest 3.0 GHz (the top of the output range, where mode setting must work)."""
    return min(range(N_BANDS), key=lambda b: abs(band_f(f0, f15, b) - F_START))


def plan(c, tro, vpoints, f_at, step_check=STEP_CHECK):
    """Every transient of the corner: (name, deck text, what it is for). Each run feeds a row:
    the tuning runs range_low, range_high (range_high_cold) and band_overlap, the adverse starts
    phase_order (phase_order_cold). step_check adds the runs of STEP_HALF_RUNS again at half
    their step (halfNa, halfNb: the check that make osc-step-check judges)."""
    vmid = (vpoints[0] + vpoints[-1]) / 2
    jobs = []
    for gi, v in enumerate(vpoints):
        windows = windows_from_scan(*f_at(v))
        for hi_, (b0, b1) in enumerate(HALF_RUNS):
            bands = list(range(b0, b1))
            sched = schedule(bands, v, windows[b0:b1])
            step = step_for(band_f(*f_at(v), b0), STEP_MAX_TUNE)
            runs = [(f"tune{gi}{'ab'[hi_]}", step, "tune")]
            if step_check and (gi, hi_) in STEP_HALF_RUNS:
                runs.append((f"half{gi}{'ab'[hi_]}", step / 2, "half"))
            for name, st, kind in runs:
                text, tstop = deck_tuning(c, tro, sched, f"{name}.txt", st)
                jobs.append((name, text, {"kind": kind, "sched": sched, "tstop": tstop,
                                          "step": st, "alt": op_alternatives(text),
                                          "out": f"{name}.txt"}))
    band = start_band(*f_at(vmid))
    f_b = band_f(*f_at(vmid), band)
    step = step_for(f_b, STEP_MAX_START)
    t_order = max(T_ORDER, WINDOW_PERIODS / f_b)
    for kind in STARTS:
        text = deck_start(c, tro, kind, vmid, band, f"start_{kind}.txt", step)
        jobs.append((f"start_{kind}", text,
                     {"kind": "start", "start": kind, "tstop": start_length(kind),
                      "band": band, "t_order": t_order, "alt": op_alternatives(text),
                      "out": f"start_{kind}.txt"}))
    # longest first, so that the side-by-side runs end together
    jobs.sort(key=lambda j: -j[2]["tstop"])
    return jobs


def run_all(wd, jobs, jobs_at_once=JOBS):
    """Run the decks side by side; returns ({name: meta} of runs that passed, [failures])."""
    done, failures = {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs_at_once) as ex:
        futs = {ex.submit(run_deck, wd, name, text, alt=meta.get("alt")): (name, meta)
                for name, text, meta in jobs}
        for fu in concurrent.futures.as_completed(futs):
            name, meta = futs[fu]
            try:
                fu.result()
                done[name] = meta
            except BenchError as e:
                failures.append(str(e))
    return done, failures


def main():
    failures = []
    rows = []

    def emit(name, value, digits=4):
        try:
            s = fmt(name, value, digits)
        except BenchError as e:
            failures.append(str(e))
            return
        print(s, flush=True)

    c = corner_env()
    wd = c["dir"]
    vdd = c["vdd"]
    os.makedirs(wd, exist_ok=True)
    with open(os.path.join(wd, ".spiceinit"), "w") as f:
        f.write(spiceinit_text(ROOT, os.environ.get("PDK_ROOT", "/opt/pdk")))
    tro = load_tro()
    phases = tro["phases"]

    # 1. the replica-bias part of the usable vctrl window (DC sweep)
    run_deck(wd, "dc", deck_dc(c, DC_FROM, vdd - DC_FROM))
    dc = read_run(wd, "dc.txt")
    vlo, vhi_dc = replica_window(dc, vdd)
    sweep = dc[next(iter(dc))]

    def vbn_at(v):
        return float(np.interp(v, sweep, dc["v(vbn)"]))


    # 2. the swing part of the window: bands 0 and 15 on a grid of SCAN_STEP from vlo, run from
    # the top down until a point passes (its upper end), plus the low end and the middle (they
    # size the tuning runs); every tuning point is then checked again by the same rules
    grid = [float(v) for v in np.arange(vlo, vhi_dc + 1e-9, SCAN_STEP)]
    scan, scan_f, scan_ids = {}, {}, {}

    def run_scan(points):
        jobs_ = []
        for v in points:
            if v in scan_ids:
                continue
            i = scan_ids[v] = len(scan_ids)
            sched = schedule([0, N_BANDS - 1], v, t_band=T_BAND_SCAN)
            text, tstop = deck_tuning(c, tro, sched, f"scan{i}.txt")
            jobs_.append((f"scan{i}", text, {"kind": "scan", "sched": sched, "tstop": tstop,
                                             "alt": op_alternatives(text),
                                             "out": f"scan{i}.txt"}))
        done_, fails_ = run_all(wd, jobs_)
        if fails_:
            raise BenchError("; ".join(fails_))
        for name, text, meta in jobs_:
            d = read_run(wd, meta["out"], meta["tstop"])
            pts = [point_figures(d, phases, s_, vdd) for s_ in meta["sched"]]
            v = meta["sched"][0]["vctrl"]
            scan[v] = all(p["ok"] for p in pts)
            if scan[v]:
                scan_f[v] = (pts[0]["f"], pts[1]["f"])
            for s_, p in zip(meta["sched"], pts):
                rows.append((s_["band"], v, p, "scan"))
                if not p["ok"]:
                    print(f"osc: note: scan vctrl {v:.3f} V band {s_['band']}: {p['why']}",
                          flush=True)

    todo = top_down_next(grid, scan, 1) + grid[:1]     # the top and the low end side by side
    vhi = None
    for _ in range(len(grid)):          # at most one batch a grid point
        run_scan(todo)
        vhi = top_down_window(grid, scan)
        if vhi is not None:
            break
        todo = top_down_next(grid, scan, 1)
        if not todo:
            break
    if vhi is None or not scan.get(grid[0]):
        raise BenchError(f"no usable vctrl point at the window's low end {vlo:.3f} V or above "
                         f"(scan {', '.join(f'{v:.3f}' for v in sorted(scan))} V)")
    run_scan([middle_point(grid, vhi)])
    vpoints = [float(v) for v in np.linspace(vlo, vhi, N_VCTRL)]
    sv = sorted(v for v in scan_f if v <= vhi + 1e-9)

    def f_at(v):
        """Band-0 and band-15 frequency at v, from the scan (to size measuring windows); the
        periods are interpolated, which errs long (the period is convex in vctrl)."""
        return tuple(1.0 / float(np.interp(v, sv, [1.0 / scan_f[x][i] for x in sv]))
                     for i in (0, 1))

    emit("vwin_lo_v", vlo, 3)
    emit("vwin_hi_v", vhi, 3)
    emit("vbn_lo_v", vbn_at(vlo), 3)
    emit("vbn_hi_v", vbn_at(vhi), 3)

    # 3. every other transient, side by side
    jobs = plan(c, tro, vpoints, f_at)
    done, fails = run_all(wd, jobs)
    failures += fails

    # 4. tuning: every point of every band
    per_band = {b: [] for b in range(N_BANDS)}
    tune_f = {}                         # (run, band): frequency, for the step check
    for name, meta in sorted(done.items()):
        if meta["kind"] != "tune":
            continue
        try:
            d = read_run(wd, meta["out"], meta["tstop"])
            for s in meta["sched"]:
                p = point_figures(d, phases, s, vdd)
                tune_f[(name, s["band"])] = p["f"] if p["ok"] else None
                per_band[s["band"]].append((s["vctrl"], p))
                rows.append((s["band"], s["vctrl"], p, "tune"))
                if not p["ok"]:
                    failures.append(f"band {s['band']} at vctrl {s['vctrl']:.3f} V (inside the "
                                    f"window) is not usable: {p['why']}")
        except (BenchError, measure.MeasureError, KeyError) as e:
            failures.append(f"{name}: {e}")
    write_table(wd, c, rows)
    ranges = []
    for b in range(N_BANDS):
        fs = [p["f"] for _, p in per_band[b] if p["ok"]]
        if len(fs) < N_VCTRL:
            failures.append(f"band {b}: {len(fs)} usable vctrl points, need {N_VCTRL}")
            ranges.append(None)
            continue
        ranges.append((min(fs), max(fs)))
    if all(r is not None for r in ranges):
        try:
            overlap, fine = measure.band_overlap(ranges)
            emit("f_low_ghz", min(r[0] for r in ranges) / 1e9)
            emit("f_high_ghz", max(r[1] for r in ranges) / 1e9)
            emit("overlap_min_pct", overlap, 3)
            for b, (r, fp) in enumerate(zip(ranges, fine)):
                emit(f"fine_b{b:02d}_pct", fp, 3)
                emit(f"f{b:02d}_lo_ghz", r[0] / 1e9)
                emit(f"f{b:02d}_hi_ghz", r[1] / 1e9)
        except measure.MeasureError as e:
            failures.append(f"band overlap: {e}")
    else:
        failures.append("f_low_ghz, f_high_ghz, overlap_min_pct: not every band measured")

    # 5. the step-halving check (OSC_STEP_CHECK=1, make osc-step-check; not in CI)
    if STEP_CHECK:
        half_f = {}
        for gi, hi_ in STEP_HALF_RUNS:
            name, base = f"half{gi}{'ab'[hi_]}", f"tune{gi}{'ab'[hi_]}"
            meta = done.get(name)
            if meta is None:
                failures.append(f"step check: {name} did not run")
                continue
            try:
                d = read_run(wd, meta["out"], meta["tstop"])
                for s in meta["sched"]:
                    p = point_figures(d, phases, s, vdd)
                    half_f[(base, s["band"])] = p["f"] if p["ok"] else None
            except (BenchError, measure.MeasureError, KeyError) as e:
                failures.append(f"step check: {name}: {e}")
        try:
            n_half = sum(HALF_RUNS[h][1] - HALF_RUNS[h][0] for _, h in STEP_HALF_RUNS)
            worst, fails_ = step_check(tune_f, half_f, n_half)
            emit("step_check_ppm", worst * 1e6, 3)
            failures += fails_
        except BenchError as e:
            failures.append(str(e))
    else:
        print("osc: note: step check not run (OSC_STEP_CHECK=0; make osc-step-check runs it)",
              flush=True)

    # 6. order after the adverse starts
    worst = None
    for kind in STARTS:
        name = f"start_{kind}"
        if name not in done:
            continue
        try:
            d = read_run(wd, f"{name}.txt", start_length(kind))
            errors, spacing, period = order_of_start(d, vdd, start_length(kind),
                                                     done[name]["t_order"])
        except (BenchError, measure.MeasureError, KeyError) as e:
            failures.append(f"{name}: order not measured: {e}")
            continue
        req = start_requests(kind)
        try:
            rel = kick_releases(d, vdd, req, phases[0].lower(), phases[12].lower())
            print(f"osc: note: start {kind}: requests rise at {req[0] * 1e9:.3f} ns, "
                  f"fall at {req[1] * 1e9:.3f} and {req[2] * 1e9:.3f} ns; kick1 released "
                  f"at {rel[0][0] * 1e9:.3f} ns ({rel[0][1]:.3f} T after the main ring's "
                  f"crossing), kick2 at {rel[1][0] * 1e9:.3f} ns ({rel[1][1]:.3f} T)",
                  flush=True)
        except (BenchError, measure.MeasureError, KeyError) as e:
            failures.append(f"{name}: kicks: {e}")
        if not math.isfinite(period):
            print(f"osc: note: start {kind}: some buffered phases do not run at the end of the "
                  f"run; all {N_PH} ports counted as order errors", flush=True)
        emit(f"order_errors_{kind}", errors)
        worst = errors if worst is None else max(worst, errors)
    if worst is not None and all(f"start_{k}" in done for k in STARTS):
        emit("order_errors", worst)
    else:
        failures.append("order_errors: not every adverse start measured")

    emit("cpu_s", cpu_seconds(), 4)
    print("osc: note: CPU seconds by run kind: " + ", ".join(
        f"{k} {v:.0f}" for k, v in cpu_by_kind(RUN_CPU).items()), flush=True)
    for f in failures:
        print("osc: FAILED: " + failure_text(f), flush=True)
    return 1 if failures else 0


def failure_text(msg):
    """A failure message that cannot be read as a `name = number` figure."""
    return str(msg).replace("=", ":").replace("\n", " ")


def write_table(wd, c, rows):
    """tuning.csv in the run folder: one line a point (for scripts/plot_tuning.py)."""
    with open(os.path.join(wd, "tuning.csv"), "w") as f:
        f.write(f"# osc bench tuning points, corner {c['corner']}, {c['vdd']:g} V, {c['temp']:g} C, "
                "transistors (schematic)\n")
        f.write("corner,run,band,vctrl_v,f_ghz,usable\n")
        for b, v, p, run in sorted(rows, key=lambda r: (r[3], r[0], r[1])):
            fg = "" if p["f"] is None else f"{p['f'] / 1e9:.5f}"
            f.write(f"{c['corner']},{run},{b},{v:.4f},{fg},{int(p['ok'])}\n")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError) as e:
        print(f"osc: FAILED: {failure_text(e)}", flush=True)
        print(f"cpu_s = {cpu_seconds():.4g}", flush=True)
        sys.exit(1)
