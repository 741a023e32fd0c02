#!/usr/bin/env python3
"""osc_mm: the oscillator mismatch bench of SUCIL (signoff command bench; once per corner).

`python3 scripts/oscmm.py` is bench osc_mm (the seeds, and the nominal run beside them);
`python3 scripts/oscmm.py --nominal` is the short bench osc_nom: steps 1 to 3, the settled
nominal state and the nominal run alone, printing the nominal figures (spacing_err_nominal_ps,
the row phase_spacing_nominal, at which the circuit fault is aimed, so that the fault reruns
only this short bench).

It simulates the triple-ring oscillator (spice/tro.sp with its rings, capacitor banks and
injection switches, the replica bias spice/repbias.sp) with its 24 phase buffers
(spice/phbuf.sp), each buffer loaded by its next stages as spice/sucil_ana.sp wires them: a
kit fabric driver BUFx4 on its own supply with the fabric's 10 fF after it, one input of the
phase multiplexer (spice/pmux.sp, select code SEL_CODE, its clock held low), one input of
phsnap (spice/phsnap.sp, samp held low), one input of the kick retimer (spice/kicksync.sp,
requests low) and, on phase 0, the band-search prescaler (spice/fcnt.sp, enable low); the
sampler (spice/sampler.sp, samp low) taps the main ring's stage-1 outputs as in the IP. The
injection is off (gb at vdd): the figure is the untrimmed, free-running spacing. Blocks come
through $SIGNOFF_NETLIST and the corner through $SIGNOFF_HEADER; the fabric drivers from the
kit's schematic netlist (.cdl), as the loop bench takes them (doc/notes/loop-cost.md).

Steps, every one bounded by counts:
  1. the usable vctrl window's replica-bias end (osc bench's DC sweep) and its swing end
     (vdd - SWING_MIN_V);
  2. a short band scan at the window's middle, nominal devices: SCAN_CODES stepped by PWL in
     one run; the band whose frequency there (period linear in the code between the scanned
     codes) is nearest F_TARGET;
  3. vctrl for F_TARGET on that band, nominal devices: bisection by false position (Illinois)
     inside the window, at most N_SEARCH runs, to F_TOL; a bracket that the window cannot give
     moves the band by one (at most N_BAND_MOVES times);
  4. the seeds: N_SEEDS (OSCMM_SEEDS) copies of the netlist, flattened so that every device of
     every instance is its own line, each device line given delvtrand = a normal draw of sigma
     sigvt1 / sqrt(nfin) (numpy default_rng(seed), seeds SEED_BASE + i), run side by side
     (OSCMM_JOBS at once), plus the nominal deck and, for seed SEED_BASE, the same deck at half
     the step (the step check); each seed's run in two segments (run_seed): the settling
     segment, every node written at its end, and the measurement segment started from that
     state, so that a segment that stops with 'timestep too small' is run again alone at half
     the step (run_retry) and the figures name the step each segment took;
  5. from each run, the buffered phases' rising edges by PORT INDEX (never sorted): for port k,
     the delay from each rising edge of port k to the next rising edge of port k+1 (port 0 after
     port 23, one period on), averaged over the last T_MEAS of the run, minus T/24; the worst
     |error| over ports and seeds is spacing_err_ps. The same over each half of the window
     gives the settling check (SETTLE_TOL_PS).

Prints `name = number`: spacing_err_ps (row phase_spacing), spacing_err_ps_sNNNN and
worst_port_sNNNN for each seed, spacing_err_nominal_ps, duty_err_ps (worst |high time - T/2| of
the buffered phases, over ports and seeds), settle_ps, step_check_ps, band, vctrl_v, f_nom_ghz,
f_sNNNN_ghz, step_settle_ps_sNNNN and step_meas_ps_sNNNN (the step each segment of a seed took),
step_ps_state, step_ps_nominal, settle_nominal_ps, n_seeds, cpu_s (osc_nom: band, vctrl_v,
f_search_ghz, search_runs, step_ps_state, step_ps_nominal, spacing_err_nominal_ps,
worst_port_nominal, ring_err_nominal_ps, settle_nominal_ps, f_nom_ghz, cpu_s). Any run that fails, any figure not measured, an unsettled or
step-sensitive result ends the script with a non-zero exit after printing what it did measure.
"""

import concurrent.futures
import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402  (scripts/measure.py)
import osc  # noqa: E402  (scripts/osc.py: the oscillator core, its sources, runs, checks)
import sucil  # noqa: E402  (scripts/sucil.py: kit cells from the .cdl, block start states)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
N_PH = measure.N_PHASES

# ---------------------------------------------------------------------------------------------
# settings (each with the reason for its value)

F_TARGET = 3.0e9        # the top of the output range, where a step is shortest (13.9 ps)
F_TOL = 0.003           # vctrl search stops within 0.3 % of F_TARGET: the spacing error scales
                        # with the period, so 0.3 % moves a 3 ps figure by 0.01 ps
N_SEARCH = 8            # at most this many vctrl runs in the search
N_BAND_MOVES = 3        # at most this many moves of the band when the window gives no bracket
SCAN_CODES = (0, 10)    # band scan: two codes in one run; the period is near-linear in the code
                        # (osc.band_f), and 3.0 GHz lies in bands 0 to 9 at tt, ss, ff
SWING_MIN_V = osc.SWING_MIN_V  # window's upper end: vdd - vctrl >= 0.2 V (phbuf's input)
STEP = 5e-12            # fixed step of the seed runs (architecture: TRO at 3.0 GHz at 5 ps
                        # steps, 67 points a cycle); the step check reruns one seed at STEP / 2
STEP_SEARCH = 5e-12     # step of the scan and search runs
T_INIT_SEARCH = 1.2e-9  # settle of a search run before its frequency window (osc bench: 1.2 ns
                        # left <= 0.18 % of drift at tt)
T_WIN_SEARCH = 1.4e-9   # frequency window of a search run: 4.2 periods at 3.0 GHz
T_BAND_SCAN = 0.6e-9    # settle after each code change of the scan
T_WIN_SCAN = 2.4e-9     # frequency window of each scanned code: 2 periods down to 0.83 GHz (1.4 ns
                        # held one rising edge of code 10 at ss, doc/notes/oscmm-ss-scan.md)
KVCO_GUESS = -10e9      # Hz/V: the first step of the search, the order of Kvco at every corner
                        # (doc/osc-design.md); later steps use the slope seen
T_STATE = 8.0e-9        # the nominal state run: the phase buffers' AC-coupled nodes settle with
                        # about 1.5 ns (doc/osc-mm.md); 8 ns leaves under 0.1 ps of their start
F_CHECK = 0.01          # the whole deck's nominal frequency within 1 % of the frequency deck's
T_SETTLE = 4.5e-9       # seed runs: settle from the nominal state before the spacing window:
                        # the coupling nodes' large-signal self-bias moves a few mV from the DC
                        # shift and settles with 1.3 to 1.7 ns (doc/notes/oscmm-state-start.md);
                        # 3.5 ns left two ss seeds at 0.30 and 0.38 ps (doc/notes/oscmm-ss-settle.md;
                        # settle_ps checks it)
T_MEAS = 3.0e-9         # seed runs: the spacing window, 9 periods at 3.0 GHz (the 5 ps grid's
                        # phase against the period comes round every 3 periods there)
T_LEAD = 0.5e-9         # a seed's run in two segments, each rerun alone when it stops: the
                        # settling segment (T_SETTLE - T_LEAD, every node written at its end) and
                        # the measurement segment started from that written state, T_LEAD before
                        # its window (the nominal run's own lead from a written state,
                        # T_NOM_SETTLE; the restart settles no slow state, settle_ps checks it).
                        # The seed's run stays T_SETTLE + T_MEAS long (doc/notes/oscmm-cpu.md)
T_NOM_SETTLE = 0.5e-9   # the nominal run starts at the settled nominal state itself (no seed shift
                        # to settle): 0.5 ns, then the spacing window (cut from 3.5 ns for the
                        # bench's CPU, doc/notes/oscmm-cpu.md; settle_ps checks it)
SETTLE_TOL_PS = 0.3     # the two halves of the window may differ by this much on any port
STEP_TOL_PS = 0.3       # the half-step run may move the seed's worst error by this much
N_SEEDS = int(os.environ.get("OSCMM_SEEDS", "8"))
SEED_BASE = 7001        # seeds SEED_BASE .. SEED_BASE + N_SEEDS - 1 (fixed; numpy default_rng)
JOBS = int(os.environ.get("OSCMM_JOBS", "2"))  # ngspice processes at once, one thread each
                        # (at most 2: the machine's 8 cores are shared with other benches)
STEP_CHECK = os.environ.get("OSCMM_STEP_CHECK", "0") == "1"  # rerun the first seed at STEP / 2
                        # (make osc-mm-64 and the recorded runs; off in CI for its cost)
NICE = 10               # ngspice at nice 10: the bench gives way to the loop bench's runs in
                        # `signoff run` (the osc and model benches' runs take nice 10 too)
SEL_CODE = 0            # the multiplexer's select code: phase 0 on (one input of 24 sees the
                        # enabled path's load, as in the IP at any code)
C_FABRIC = "{10e-15*cscale}"  # the fabric's load on each fabric driver (sucil_ana's header)
R_SRC = osc.R_SRC       # source resistance of every static control input
KIT_CELL = "BUFx4_ASAP7_75t_R"
LOADS = ("pmux", "phsnap", "fcnt", "sampler", "kicksync")  # blocks the bench needs beside the core
BENCH = "osc_mm"        # the bench's name in its notes


class BenchError(osc.BenchError):
    """A simulation failed or a figure could not be measured."""


# ---------------------------------------------------------------------------------------------
# flattening and mismatch


def logical_lines(text):
    """SPICE text as logical lines: '+' continuations joined; .control blocks kept line by line."""
    out, in_control = [], False
    for raw in text.splitlines():
        low = raw.strip().lower()
        if in_control:
            out.append(raw)
            if low.startswith(".endc"):
                in_control = False
            continue
        if low.startswith(".control"):
            in_control = True
            out.append(raw)
            continue
        if raw.startswith("+"):
            if not out or out[-1].lstrip().startswith(("*", ".control")):
                raise BenchError(f"continuation line with nothing to continue: {raw!r}")
            out[-1] = out[-1].rstrip() + " " + raw[1:].strip()
            continue
        out.append(raw)
    return out


def strip_comment(line):
    """An element line without its trailing '$' comment."""
    i = line.find("$")
    return (line if i < 0 else line[:i]).rstrip()


DEVICE_MODEL = re.compile(r"^[np]mos_\w+$", re.I)


def collect_subckts(lines, lib):
    """Move every .subckt ... .ends block of `lines` into lib ({name: (ports, body)}); returns
    the other lines. A nested .subckt, a missing .ends or a name defined twice is an error."""
    out, name = [], None
    for line in lines:
        w = line.split()
        low = w[0].lower() if w else ""
        if name is None:
            if low == ".subckt":
                if len(w) < 2:
                    raise BenchError(f"bad .subckt line: {line!r}")
                name = w[1].lower()
                if name in lib:
                    raise BenchError(f"subcircuit {name} defined twice")
                if any("=" in p for p in w[2:]):
                    raise BenchError(f"subcircuit {name} has parameters (not flattened here)")
                ports, body = [p.lower() for p in w[2:]], []
                continue
            out.append(line)
            continue
        if low == ".subckt":
            raise BenchError(f"nested .subckt inside {name}")
        if low == ".ends":
            lib[name] = (ports, body)
            name = None
            continue
        if not w or low.startswith("*"):
            continue
        if low.startswith("."):
            raise BenchError(f"{name}: '{w[0]}' inside a subcircuit is not flattened here")
        body.append(strip_comment(line))
    if name is not None:
        raise BenchError(f"subcircuit {name} has no .ends")
    return out


def expand(words, lib, path, nodes_of, depth=0):
    """Flat lines of one element given as words inside instance `path` ('' at the top), with
    nodes_of mapping the subcircuit's own node names to the flat net names."""
    if depth > 20:
        raise BenchError("subcircuits nested over 20 deep")
    name = words[0].lower()
    kind = name[0]

    def net(n):
        n = n.lower()
        if n == "0" or n == "gnd":
            return "0"
        return nodes_of(n)

    def flat_name():
        return name if not path else f"{kind}.{path}.{name}"

    if kind == "x":
        if any("=" in x for x in words[1:]):
            raise BenchError(f"{words[0]}: instance parameters are not flattened here")
        sub = words[-1].lower()
        if sub not in lib:
            raise BenchError(f"{words[0]}: no subcircuit {words[-1]}")
        ports, body = lib[sub]
        conn = [net(n) for n in words[1:-1]]
        if len(conn) != len(ports):
            raise BenchError(f"{words[0]}: {len(conn)} nodes for {sub}'s {len(ports)} ports")
        inner = name if not path else f"{path}.{name}"
        pmap = dict(zip(ports, conn))

        def inner_node(n, pmap=pmap, inner=inner):
            return pmap[n] if n in pmap else f"{inner}.{n}"

        out = []
        for line in body:
            out += expand(line.split(), lib, inner, inner_node, depth + 1)
        return out
    if kind == "n":
        if len(words) < 6 or not DEVICE_MODEL.match(words[5]):
            raise BenchError(f"{words[0]}: not a 4-terminal device line with a kit model")
        return [" ".join([flat_name()] + [net(n) for n in words[1:5]] + words[5:])]
    if kind in "rc":
        if len(words) < 4:
            raise BenchError(f"{words[0]}: too few fields")
        return [" ".join([flat_name()] + [net(n) for n in words[1:3]] + words[3:])]
    if not path:
        return [" ".join(words)]
    raise BenchError(f"{words[0]}: element kind '{kind}' inside a subcircuit is not flattened here")


def flatten(text, include_files=(), extra_libs=()):
    """A deck with every instance expanded down to devices, R and C (one line each, named as
    ngspice names them: n.xtro.xr0.x1.nin1 on nets like xtro.xr0.x1.tl).

    The subcircuits come from the deck itself, from the files of its `.include` lines that are
    listed in include_files (those lines are dropped) and from extra_libs (texts). Other lines
    of the deck stay as they are; a top-level element other than X stays as it is.
    """
    lib = {}
    for t in extra_libs:
        rest = collect_subckts(logical_lines(t), lib)
        bad = [x for x in rest if x.strip() and not x.lstrip().startswith("*")]
        if bad:
            raise BenchError(f"library text has lines outside subcircuits: {bad[0]!r}")
    lines = []
    wanted = {os.path.abspath(p) for p in include_files}
    for line in logical_lines(text):
        m = re.match(r"\s*\.include\s+['\"]?([^'\"\s]+)", line, re.I)
        if m and os.path.abspath(m.group(1)) in wanted:
            with open(m.group(1)) as f:
                rest = collect_subckts(logical_lines(f.read()), lib)
            bad = [x for x in rest if x.strip() and not x.lstrip().startswith("*")]
            if bad:
                raise BenchError(f"{m.group(1)}: lines outside subcircuits: {bad[0]!r}")
            lines.append(f"* flattened: the subcircuits of {os.path.basename(m.group(1))}")
            continue
        lines.append(line)
    lines = collect_subckts(lines, lib)
    out, in_control = [], False
    for line in lines:
        low = line.strip().lower()
        if low.startswith(".control"):
            in_control = True
        if in_control or not low or low.startswith(("*", ".")) or low[0] != "x":
            out.append(line)
            if low.startswith(".endc"):
                in_control = False
            continue
        out += expand(strip_comment(line).split(), lib, "", lambda n: n)
    return out


NFIN = re.compile(r"\bnfin\s*=\s*([0-9.eE+-]+)", re.I)


def with_delvtrand(lines, sigvt1, seed):
    """The deck's lines with delvtrand = N(0, sigvt1 / sqrt(nfin)) on every device line (an
    element line whose name starts with N, outside .control), drawn in line order from
    numpy's default_rng(seed); every other line unchanged. Returns (lines, draws), draws a list
    of (device name, nfin, delvtrand in V). A device without nfin, or with delvtrand already,
    is an error."""
    sigvt1 = float(sigvt1)
    if not (math.isfinite(sigvt1) and sigvt1 > 0):
        raise BenchError(f"sigvt1 must be a positive number, got {sigvt1!r}")
    rng = np.random.default_rng(seed)
    out, draws, in_control = [], [], False
    for line in lines:
        low = line.strip().lower()
        if low.startswith(".control"):
            in_control = True
        if low.startswith(".endc"):
            in_control = False
        if in_control or not low.startswith("n"):
            out.append(line)
            continue
        if "delvtrand" in low:
            raise BenchError(f"{line.split()[0]}: delvtrand already set")
        m = NFIN.search(line)
        if not m:
            raise BenchError(f"{line.split()[0]}: device line without nfin")
        nfin = float(m.group(1))
        if not (nfin >= 1 and nfin == int(nfin)):
            raise BenchError(f"{line.split()[0]}: nfin = {m.group(1)} is not a whole count >= 1")
        dv = float(rng.normal(0.0, sigvt1 / math.sqrt(nfin)))
        out.append(f"{line} delvtrand={dv:.6e}")
        draws.append((line.split()[0], int(nfin), dv))
    return out, draws


# ---------------------------------------------------------------------------------------------
# spacing measurement


def spacing_errors(cross_by_port, t0, t1):
    """Spacing error of each port from rising-edge times listed by PORT INDEX (never sorted).

    cross_by_port: 24 increasing arrays of rising-crossing times (s) of the buffered phases.
    Over [t0, t1]: T = the mean period (every port's first-to-last edge over its edge count,
    averaged); for port k, each rising edge c of port k in [t0, t1 - T] is paired with the first
    rising edge of port k+1 after it (port 0 after port 23, one period on), and the mean of
    these delays minus T / 24 is port k's error. A port with under 3 edges in the window, an
    edge interval more than 20 % off T, or ports whose edge counts differ by more than one is
    garbled and raises MeasureError. An out-of-order port is not sorted away: its delay is
    measured as written, up to a whole period.

    Returns (errors in s, a numpy array by port index; T in s).
    """
    if isinstance(cross_by_port, np.ndarray) and cross_by_port.ndim == 2:
        cross_by_port = list(cross_by_port)
    try:
        n = len(cross_by_port)
    except TypeError:
        raise measure.MeasureError("cross_by_port: expected a list of 24 arrays") from None
    if n != N_PH:
        raise measure.MeasureError(f"cross_by_port: {n} ports, expected {N_PH}")
    t0 = measure._scalar("t0", t0)
    t1 = measure._scalar("t1", t1)
    if not t1 > t0:
        raise measure.MeasureError("window: t1 must be after t0")
    win = []
    for k, c in enumerate(cross_by_port):
        c = measure._increasing(f"port {k}", measure._vector(f"port {k}", c, 1))
        w = c[(c >= t0) & (c <= t1)]
        if w.size < 3:
            raise measure.MeasureError(f"port {k}: {w.size} rising edges in the window, need 3")
        win.append(w)
    counts = [w.size for w in win]
    if max(counts) - min(counts) > 1:
        raise measure.MeasureError(f"ports have {min(counts)} to {max(counts)} edges in the "
                                   "window (a port misses edges)")
    period = float(np.mean([(w[-1] - w[0]) / (w.size - 1) for w in win]))
    for k, w in enumerate(win):
        d = np.diff(w)
        if np.any(np.abs(d - period) > 0.2 * period):
            raise measure.MeasureError(f"port {k}: an edge interval is more than 20 % off the "
                                       "period (garbled or missing edge)")
    step = period / N_PH
    errs = np.empty(N_PH)
    for k in range(N_PH):
        here = win[k][win[k] <= t1 - period]
        nxt = np.asarray(cross_by_port[(k + 1) % N_PH], dtype=float)
        j = np.searchsorted(nxt, here, side="right")
        used = j < nxt.size
        if np.count_nonzero(used) < 2:
            raise measure.MeasureError(f"port {k}: under 2 edges with a following edge of port "
                                       f"{(k + 1) % N_PH}")
        errs[k] = float(np.mean(nxt[j[used]] - here[used])) - step
    return errs, period


def duty_errors(t, v_by_port, level, t0, t1, period):
    """|mean high time - T/2| (s) of each port over [t0, t1]: rising edge to the next falling."""
    out = np.empty(N_PH)
    for k, v in enumerate(v_by_port):
        r = measure.crossings(t, v, level, "rise")
        f = measure.crossings(t, v, level, "fall")
        r = r[(r >= t0) & (r <= t1 - period)]
        j = np.searchsorted(f, r, side="right")
        ok = j < f.size
        if np.count_nonzero(ok) < 2:
            raise measure.MeasureError(f"port {k}: under 2 high pulses in the window")
        out[k] = abs(float(np.mean(f[j[ok]] - r[ok])) - period / 2)
    return out


def worst_port(errs):
    """(port index, |error|) of the largest |error|; the first such port on a tie."""
    errs = np.asarray(errs, dtype=float)
    if errs.shape != (N_PH,) or not np.all(np.isfinite(errs)):
        raise measure.MeasureError("worst_port: expected 24 finite errors")
    k = int(np.argmax(np.abs(errs)))
    return k, float(abs(errs[k]))


# ---------------------------------------------------------------------------------------------
# decks


def bits(code, n):
    return [(code >> i) & 1 for i in range(n)]


def band_sources(c, band):
    return [f"{c['vdd'] * b:g}" for b in bits(band, 4)]


def load_lines(c, tro):
    """The next stages of each phase buffer as sucil_ana wires them (the kick retimer comes with
    osc.bench_core), the sampler on the main ring's stage-1 outputs, their static inputs through
    R_SRC, and cwire on every net wired here."""
    ph = [p.lower() for p in tro["phases"]]
    qs = " ".join(f"q{k}" for k in range(N_PH))
    L = ["* ---- next stages of the phase buffers, as spice/sucil_ana.sp wires them ----",
         "Vddf vddf 0 {vdd}  $ the fabric drivers' own supply (the IP's vddf port)"]
    for k in range(N_PH):
        L.append(f"Xfd{k} 0 vddf q{k} f{k} {KIT_CELL}  $ fabric driver of port {k}")
        L.append(f"Cfab{k} f{k} 0 {C_FABRIC}  $ the fabric's load (sucil_ana's level above)")
        L.append(f"Cw_f{k} f{k} 0 {{cwire}}")
        L.append(f"Cw_q{k} q{k} 0 {{cwire}}  $ wire load of the buffered phase")
    for i, b in enumerate(bits(SEL_CODE, 5)):
        L.append(f"Vsel{i} sels{i} 0 {c['vdd'] * b:g}")
        L.append(f"Rsel{i} sels{i} sel{i} {R_SRC:g}  $ select bit through a source resistance")
    L.append(f"Vmclk mclks 0 0")
    L.append(f"Rmclk mclks mclk {R_SRC:g}  $ the divider's clock into pmux, held low")
    L.append(f"Xmux {qs} sel0 sel1 sel2 sel3 sel4 mclk muxo vdd 0 pmux")
    L.append("Cw_muxo muxo 0 {cwire}")
    L.append("Vsamp samps 0 0")
    L.append(f"Rsamp samps samp {R_SRC:g}  $ pgen's samp, held low (injection off)")
    L.append("Cw_samp samp 0 {cwire}")
    L.append(f"Xps {qs} samp " + " ".join(f"sq{k}" for k in range(N_PH)) + " vdd 0 phsnap")
    for k in range(N_PH):
        L.append(f"Cw_sq{k} sq{k} 0 {{cwire}}")
    L.append("Vfen fens 0 0")
    L.append(f"Rfen fens fen {R_SRC:g}  $ band-search count enable, low (after calibration)")
    L.append("Xfc q0 fen fq vdd 0 fcnt  $ the prescaler on phase 0, as in the IP")
    L.append("Cw_fq fq 0 {cwire}")
    L.append(f"Xsa samp {ph[0]} {ph[12]} saq vdd 0 sampler  $ the sampler's tap on the main ring's "
             "stage-1 outputs")
    L.append("Cw_saq saq 0 {cwire}")
    return L


def load_ic(vdd):
    """Start states of the loads' storage nodes (each block's header recipe): pmux at SEL_CODE,
    phsnap's slaves at 0, fcnt's counter at (q, r) = (0, 0) with its masters following D and its
    clock-gate latch at en = 0, the sampler's SR latch at q = 0."""
    w = []
    for line in sucil.pmux_ic(vdd, SEL_CODE):
        w += [x.replace("xana.xmux", "xmux") for x in line.split()[1:]]
    w += [f"v(xps.q{k}b)={vdd:g}" for k in range(N_PH)] + [f"v(sq{k})=0" for k in range(N_PH)]
    w += [f"v(fq)=0", f"v(xfc.qn)={vdd:g}", "v(xfc.r)=0", f"v(xfc.rn)={vdd:g}",
          f"v(xfc.m1)={vdd:g}", "v(xfc.m1b)=0", "v(xfc.m2)=0", f"v(xfc.m2b)={vdd:g}",
          "v(xfc.l)=0", f"v(xfc.lb)={vdd:g}"]
    w += ["v(xsa.qq)=0", f"v(xsa.qb)={vdd:g}", "v(saq)=0", f"v(xsa.qd)={vdd:g}"]
    return [".ic " + " ".join(w[i:i + 8]) for i in range(0, len(w), 8)]


def core_lines(c, tro, vctrl_src, band_srcs, vctrl_ic, loads=True):
    """The hierarchical deck body: osc.bench_core (tro, repbias, 24 phase buffers, the kick
    retimer with its requests low) and the start recipes (.ic of the rings, the capbanks' off
    nodes, the kick retimer and the loads' storage nodes). loads: the real next stages in
    place of bench_core's estimated buffer loads (C_NEXT); without them (the frequency deck of
    the scan and the search) the estimates stay and only the sampler's tap on the ring is added:
    the blocks after the phase buffers do not load the rings (f_state_ghz checks it)."""
    core = osc.bench_core(c, tro, "{vdd}", vctrl_src, band_srcs, None, req_srcs=["0", "0"])
    if loads:
        kept = [ln for ln in core if not re.match(r"^Cq\d+\s", ln)]
        if len(core) - len(kept) != N_PH:
            raise BenchError(f"osc.bench_core: {len(core) - len(kept)} estimated buffer loads "
                             f"(Cq), expected {N_PH}")
        L = kept + load_lines(c, tro)
    else:
        ph = [p.lower() for p in tro["phases"]]
        L = core + ["Vsamp samps 0 0", f"Rsamp samps samp {R_SRC:g}  $ samp held low",
                    "Cw_samp samp 0 {cwire}",
                    f"Xsa samp {ph[0]} {ph[12]} saq vdd 0 sampler  $ the sampler's tap",
                    "Cw_saq saq 0 {cwire}"]
    L += osc.ic_line(c, tro, tro["right_deg"], vctrl_ic)
    L += [line.replace("xana.", "") for line in sucil.capbank_ic(0, c["vdd"], vctrl_ic)]
    L.append(".ic " + " ".join(f"v(xks.{n})={c['vdd'] * f:.4g}"
                               for n, f in osc.KICKSYNC_IC.items()) + " v(kick1)=0 v(kick2)=0")
    L += load_ic(c["vdd"]) if loads else [
        f".ic v(xsa.qq)=0 v(xsa.qb)={c['vdd']:g} v(saq)=0 v(xsa.qd)={c['vdd']:g}"]
    L.append(osc.START_OPTIONS)
    return L


def kit_text():
    if not os.path.isfile(sucil.KIT_CDL):
        raise BenchError(f"{sucil.KIT_CDL}: no such file")
    with open(sucil.KIT_CDL) as f:
        return sucil.cdl_cells([KIT_CELL], f.read())


def vectors(tro):
    """The ring's 24 phase nodes (by port index), the 24 buffered phases and the buffers'
    coupling nodes (the settling check's)."""
    return ([f"v({p.lower()})" for p in tro["phases"]] + [f"v(q{k})" for k in range(N_PH)]
            + [f"v(xpb{k}.g)" for k in range(N_PH)])


def control(tstop, out, vecs, step, uic=False, tstart=0.0, wr_all=False):
    return [".control", "set num_threads=1",
            f"tran {step:g} {tstop:.10g} {tstart:.10g} {step:g}" + (" uic" if uic else ""),
            "set wr_vecnames", "set wr_singlescale",
            f"wrdata {out} " + ("all" if wr_all else " ".join(vecs)),
            'echo "osc_run_done = 1"', ".endc", ".end"]


def flat_deck(c, tro, kit, title, band, vctrl, loads=True, band_pwl=None):
    """The deck's flat body (every device its own line), nominal, without analysis."""
    srcs = band_pwl if band_pwl is not None else band_sources(c, band)
    L = [f"* osc_mm: {title}, corner {c['corner']}"]
    L += core_lines(c, tro, f"{vctrl:.6g}", srcs, vctrl, loads)
    return flatten("\n".join(L) + "\n", include_files=[c["netlist"]], extra_libs=[kit])


def deck_op(c, tro, kit, title, band, vctrl, tstop, out, step, loads=True, band_pwl=None,
            tstart=0.0, wr_all=False):
    """A nominal run that starts from the operating point with the start recipes (.ic)."""
    flat = flat_deck(c, tro, kit, title, band, vctrl, loads, band_pwl)
    return "\n".join(flat + control(tstop, out, vectors(tro), step, tstart=tstart,
                                     wr_all=wr_all)) + "\n"


def read_state(path, tstop=None):
    """{node: voltage} at the last point of a `wrdata ... all` file: node voltages only (no
    scale, no branch current, no device-internal node, whose names hold '#'). A name written
    twice must carry the same value; a missing file, no rows or a non-number is an error.
    tstop: the run's end, which the last row's time must reach (a segment that stopped early
    leaves no state to continue from)."""
    if not os.path.isfile(path):
        raise BenchError(f"{path}: no such file")
    with open(path) as f:
        rows = [ln.split() for ln in f if ln.strip()]
    if len(rows) < 2:
        raise BenchError(f"{path}: no data rows")
    names, last = rows[0], rows[-1]
    if len(last) != len(names):
        raise BenchError(f"{path}: last row has {len(last)} columns, header {len(names)}")
    if tstop is not None:
        if "time" not in names:
            raise BenchError(f"{path}: no time column")
        try:
            t_last = float(last[names.index("time")])
        except ValueError:
            raise BenchError(f"{path}: time {last[names.index('time')]!r} is not a number") from None
        if not t_last >= float(tstop) * (1 - 1e-5):
            raise BenchError(f"{path}: ends at {t_last:.4g} s before {float(tstop):.4g} s")
    out = {}
    for n, v in zip(names, last):
        try:
            x = float(v)
        except ValueError:
            raise BenchError(f"{path}: not a number {v!r} for {n}") from None
        if not math.isfinite(x):
            raise BenchError(f"{path}: {n} is not finite")
        if n == "time" or "#" in n:
            continue
        if n in out and out[n] != x:
            raise BenchError(f"{path}: {n} written twice with different values")
        out[n] = x
    if not out:
        raise BenchError(f"{path}: no node voltages")
    return out


def state_ic(state, shift=None):
    """.ic lines of every node of a state ({node: V}); shift adds to some nodes ({node: dV})."""
    shift = shift or {}
    missing = [n for n in shift if n not in state]
    if missing:
        raise BenchError(f"state lacks the nodes {missing[:3]}")
    w = [f"v({n})={state[n] + shift.get(n, 0.0):.9g}" for n in sorted(state)]
    return [".ic " + " ".join(w[i:i + 8]) for i in range(0, len(w), 8)]


def without_ic(lines):
    """The deck's lines without its start recipe (.ic) and with a direct Newton first step for
    its operating point (no noopiter): every node is held at the state, so the point is found
    at once. The rshunt option stays (the state was run with it; without it two runs stopped
    with 'timestep too small' at vctrl, doc/notes/oscmm-state-start.md)."""
    out = []
    for ln in lines:
        low = ln.lower()
        if low.startswith(".ic "):
            continue
        out.append(osc.op_option(direct=True) if ln == osc.OP_FIRST else ln)
    return out


def deck_seed(flat, state, shift, tstop, out, step, tro, seed=None, sigvt1=None, wr_all=False):
    """A seed's run or segment: the flat deck with the seed's delvtrand on every device, started
    from an operating point that holds every node at `state` (.ic: the settled nominal state,
    or the seed's own state at the end of its settling segment) moved by `shift`: the seed's own
    DC shift of the nodes that hold a DC state over nanoseconds (bias_shift; none when `state`
    is the seed's own). wr_all: the settling segment, every node written over its last 4 steps
    only (read_state takes the last). Returns (text, draws)."""
    lines, draws = without_ic(flat), []
    if seed is not None:
        lines, draws = with_delvtrand(lines, sigvt1, seed)
    lines += state_ic(state, shift)
    ctl = (control(tstop, out, [], step, tstart=tstop - 4 * step, wr_all=True) if wr_all
           else control(tstop, out, vectors(tro), step))
    return "\n".join(lines + ctl) + "\n", draws


PHBUF_NODE = re.compile(r"^[ncr]\.xpb\d+\.", re.I)
REPBIAS_NODE = re.compile(r"^[ncr]\.xrb\.", re.I)
# the nodes whose DC state each seed moves (bias_shift): each phase buffer's AC-coupled node
# (its coupling capacitor keeps its charge across the start; the buffer's self-bias point moves
# with its devices) and the replica bias with vbn (its loop's dominant pole on Cy settles over
# nanoseconds; held at the nominal values, a seed's frequency drifted 0.7 % over 2.4 ns,
# doc/notes/oscmm-state-start.md)
SHIFT_NODE = re.compile(r"^(xpb\d+\.g|xrb\..+|vbn)$", re.I)


def bias_deck(lines, ring_nets, vdd, vctrl, m, nodeset=None):
    """The helper deck of the blocks that hold a DC state, with the devices as `lines` has them
    (a seed's delvtrand, or none): the replica bias at vctrl and the 24 phase buffers, their
    inputs held at m through their coupling capacitors (which block it: each coupling node sits
    at its buffer's own self-bias point). Its operating point is printed (`print all`); only the
    difference seed - nominal of the SHIFT_NODE nodes is used (bias_shift). nodeset: a first
    guess of every node (the nominal deck's point, for a seed's). Returns the deck's lines (the
    second line, .include HEADER, for the caller to fill)."""
    pb = [ln for ln in lines if PHBUF_NODE.match(ln)]
    rb = [ln for ln in lines if REPBIAS_NODE.match(ln)]
    if len(pb) != 14 * N_PH:
        raise BenchError(f"bias deck: {len(pb)} phase-buffer elements, expected {14 * N_PH}")
    if not rb:
        raise BenchError("bias deck: no replica-bias element (instance xrb)")
    L = ["* osc_mm: DC state of the replica bias and the 24 phase buffers", ".include HEADER",
         osc.START_OPTIONS, f"Vdd vdd 0 {vdd:g}", f"Vvc vctrl 0 {vctrl:.6g}",
         f"Vin vin 0 {m:.6g}"]
    L += [f"Rin{k} vin {n} 1k" for k, n in enumerate(ring_nets)]
    L += rb + pb
    # a first guess: the nominal deck's point for a seed's deck, else mid-supply on each
    # buffer's self-biased pair of nodes; from 0 V the 24 1-Mohm loops left gmin stepping with
    # NaN for some seeds, and from mid-supply alone for others (doc/notes/oscmm-vm-op.md)
    if nodeset:
        w = [f"v({n})={v:.6g}" for n, v in sorted(nodeset.items())]
    else:
        w = [f"v(xpb{k}.{n})={vdd / 2:.4g}" for k in range(N_PH) for n in ("g", "a")]
    L += [".nodeset " + " ".join(w[i:i + 8]) for i in range(0, len(w), 8)]
    L += [".control", "set num_threads=1", "op", "print all", 'echo "osc_run_done = 1"',
          ".endc", ".end"]
    return L


def read_nodes(log):
    """{node: V} of every node voltage that a `print all` of an op wrote (no branch current, no
    device-internal node)."""
    out = {}
    for m in re.finditer(r"^(\S+)\s*=\s*(\S+)\s*$", log, re.M):
        name = m.group(1).lower()
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        if "#" in name or "(" in name:
            continue
        try:
            out[name] = float(m.group(2))
        except ValueError:
            continue
    return out


def read_bias(log):
    """{node: V} of the SHIFT_NODE nodes from a bias deck's log (`print all` of an op): all 24
    buffers' coupling nodes and vbn must be there, each a finite number."""
    out = {}
    for m in re.finditer(r"^(\S+)\s*=\s*(\S+)\s*$", log, re.M):
        name = m.group(1).lower()
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        if not SHIFT_NODE.match(name):
            continue
        try:
            x = float(m.group(2))
        except ValueError:
            raise BenchError(f"bias deck: {name} = {m.group(2)!r} is not a number") from None
        if not math.isfinite(x):
            raise BenchError(f"bias deck: {name} is not finite")
        out[name] = x
    got = sum(1 for n in out if n.startswith("xpb"))
    if got != N_PH or "vbn" not in out:
        raise BenchError(f"bias deck: {got} of {N_PH} buffer nodes printed"
                         + ("" if "vbn" in out else ", no vbn"))
    return out


def bias_shift(seed_bias, nom_bias, state):
    """{node: seed - nominal} for every node that both bias decks printed and the state holds."""
    if set(seed_bias) != set(nom_bias):
        raise BenchError("bias decks printed different nodes")
    return {n: seed_bias[n] - nom_bias[n] for n in seed_bias if n in state}


# ---------------------------------------------------------------------------------------------
# runs


TRAN_LINE = re.compile(r"^tran (\S+) (\S+) (\S+) (\S+)( uic)?$", re.M)


def tran_step(text):
    """The fixed step (s) of a deck's one `tran STEP TSTOP TSTART TMAX` line; a deck with no
    such line, two of them, a step that is not a positive number or TMAX unlike STEP is an
    error (the figures name the step each run used)."""
    m = TRAN_LINE.findall(text)
    if len(m) != 1:
        raise BenchError(f"deck has {len(m)} tran lines, expected 1")
    try:
        step, tmax = float(m[0][0]), float(m[0][3])
    except ValueError:
        raise BenchError(f"tran line: step {m[0][0]!r} or {m[0][3]!r} is not a number") from None
    if not (math.isfinite(step) and step > 0 and tmax == step):
        raise BenchError(f"tran line: step {m[0][0]} and max step {m[0][3]} (a fixed step > 0)")
    return step


def run_retry(wd, name, text, with_alt=False):
    """osc.run_deck, and once more at half the step when ngspice stopped with 'timestep too
    small' (seen at vctrl in seed runs and in the state run at ff, doc/notes/oscmm-timestep.md,
    doc/notes/oscmm-ff-state.md): the retry's deck and log are NAME_half.*, the first attempt's
    log is kept; its CPU counts. with_alt: a deck that seeks its operating point from the start
    recipe, run with osc.op_alternatives (each attempt). Returns (log, the step in s of the
    attempt that went through)."""
    def run(n, t):
        return osc.run_deck(wd, n, t, alt=osc.op_alternatives(t) if with_alt else None)
    step = tran_step(text)
    try:
        return run(name, text), step
    except osc.BenchError as e:
        if "too small" not in str(e):
            raise
        m = TRAN_LINE.search(text)
        step = step / 2
        print(f"{BENCH}: note: {name}: timestep too small; run again at {step:g} s", flush=True)
        text2 = text.replace(m.group(0), f"tran {step:g} {m.group(2)} {m.group(3)} {step:g}"
                             + (m.group(5) or ""))
        return run(name + "_half", text2), step


def run_seed(wd, name, settle_text, meas_text_of, t_settle):
    """A seed's run in two segments: the settling segment (settle_text, every node written at
    its end, NAME_settle.*), then the measurement segment (meas_text_of(state at the settling
    segment's end), NAME.*). Each goes through run_retry on its own, so a stop reruns only its
    own segment at half the step; the measurement segment starts at its deck's own step
    whatever step the settling segment took. Returns (settling step, measurement step) in s."""
    _, step_a = run_retry(wd, name + "_settle", settle_text)
    st = read_state(os.path.join(wd, f"{name}_settle.txt"), t_settle)
    _, step_b = run_retry(wd, name, meas_text_of(st))
    return step_a, step_b


def run_many(wd, jobs):
    """Run jobs side by side (JOBS at once): each (name, function of no argument), a run_seed
    chain or one run_retry; returns ({name: its result}, [failures])."""
    done, fails = {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, JOBS)) as ex:
        futs = {ex.submit(fn): name for name, fn in jobs}
        for fu in concurrent.futures.as_completed(futs):
            name = futs[fu]
            try:
                done[name] = fu.result()
            except osc.BenchError as e:
                fails.append(str(e))
    return done, fails


def freq_of(wd, name, tro, t0, t1, vdd, vctrl):
    """Frequency (Hz) of a search run over [t0, t1], with osc.point_figures' checks."""
    d = osc.read_run(wd, f"{name}.txt", t1)
    s = {"band": None, "vctrl": vctrl, "t0": t0, "t1": t1}
    p = osc.point_figures(d, tro["phases"], s, vdd)
    if not p["ok"]:
        raise BenchError(f"{name}: {p['why']}")
    return p["f"]


def crossings_cubic(t, v, level):
    """Rising crossings of `level`, each from the cubic through the two samples either side of
    it (the two neighbours beside the linear pair; linear where a neighbour is missing or the
    cubic leaves the pair's interval). With the 5 ps step the buffered edges (about 12 ps) hold
    only two or three samples, and the linear crossing moved by the grid's phase against the
    edge, a few tenths of a ps (doc/notes/oscmm-grid-phase.md)."""
    t, v = measure._waveform(t, v)
    lin = measure.crossings(t, v, level, "rise")
    i_all = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    out = lin.copy()
    for n, i in enumerate(i_all):
        if i < 1 or i + 2 >= t.size:
            continue
        tt = t[i - 1:i + 3]
        vv = v[i - 1:i + 3] - level
        if np.any(np.diff(tt) <= 0):
            continue
        c = np.polyfit(tt - t[i], vv, 3)
        roots = np.roots(c)
        h = t[i + 1] - t[i]
        ok = [r.real for r in roots if abs(r.imag) < 1e-9 * h and -1e-9 * h <= r.real <= h * (1 + 1e-9)]
        if len(ok) == 1:
            out[n] = t[i] + ok[0]
    return out


def mean_crossings(t, v, t0, t1, name):
    """Rising crossings of a smooth periodic node of its own mean, the mean taken over whole
    periods inside [t0, t1] (first to last rising crossing of the midpoint of its range)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    m = (t >= t0) & (t <= t1)
    if np.count_nonzero(m) < 4 or not np.all(np.isfinite(v[m])):
        raise measure.MeasureError(f"{name}: no finite samples in the window")
    mid = (float(np.max(v[m])) + float(np.min(v[m]))) / 2
    c = measure.crossings(t, v, mid, "rise")
    c = c[(c >= t0) & (c <= t1)]
    if c.size < 3:
        raise measure.MeasureError(f"{name}: {c.size} rising edges in the window")
    w = (t >= c[0]) & (t <= c[-1])
    level = float(np.trapezoid(v[w], t[w]) / (t[w][-1] - t[w][0]))
    return measure.crossings(t, v, level, "rise")


def seed_figures(d, vdd, t_end):
    """Spacing errors (s, by port), settling change (s), duty errors (s) and period of a run.

    The errors and duty come from the buffered phases q0..q23 over the last T_MEAS. The
    settling change comes from the buffers' coupling nodes xpbK.g, each crossed at one level
    (its mean over the window) in each half of the window: the spacing of the phases that the
    buffers slice, half against half. These nodes hold every slow state of the path (the ring's
    phases and each buffer's self-bias); the buffered edges, 12 ps long on the 5 ps step, carry
    a timing error of about 0.2 ps an edge that follows the step grid's phase, which in a
    seed whose period lies near a whole number of steps differed half against half by up to
    0.66 ps with nothing settling (doc/notes/oscmm-settle-grid.md).
    """
    t = d["time"]
    t0 = t_end - T_MEAS
    cross = [crossings_cubic(t, d[f"v(q{k})"], vdd / 2) for k in range(N_PH)]
    errs, period = spacing_errors(cross, t0, t_end)
    half = t0 + T_MEAS / 2
    cg = [mean_crossings(t, d[f"v(xpb{k}.g)"], t0, t_end, f"xpb{k}.g") for k in range(N_PH)]
    e1, _ = spacing_errors(cg, t0, half + period)
    e2, _ = spacing_errors(cg, half, t_end)
    settle = float(np.max(np.abs(e1 - e2)))
    duty = duty_errors(t, [d[f"v(q{k})"] for k in range(N_PH)], vdd / 2, t0, t_end, period)
    return errs, settle, duty, period


def ring_errors(d, phases, t_end):
    """Spacing errors (s, by port index) of the ring's own phase nodes, the phase buffers'
    inputs, over the same window as seed_figures: each node's rising crossings of its own mean
    (mean_crossings), since the buffer slices the AC-coupled ring waveform at its mean. The
    buffered errors minus these are the phase buffers' share. phases: the ring's phase nets
    by port index."""
    t = d["time"]
    t0 = t_end - T_MEAS
    cross = [mean_crossings(t, d[f"v({p.lower()})"], t0, t_end, f"ring node {p}")
             for p in phases]
    errs, _ = spacing_errors(cross, t0, t_end)
    return errs


def sigvt1_env():
    v = os.environ.get("SIGNOFF_SIGVT1")
    if v is None:
        raise BenchError("SIGNOFF_SIGVT1 is not set (the corner's mismatch sigma)")
    try:
        s = float(v)
    except ValueError:
        raise BenchError(f"SIGNOFF_SIGVT1 = {v!r} is not a number") from None
    if not (math.isfinite(s) and s > 0):
        raise BenchError(f"SIGNOFF_SIGVT1 = {v!r} must be positive")
    return s


def illinois(pts, target):
    """Next vctrl of a false-position search from the bracket in pts ([(v, f), ...], the last
    two of opposite sign of f - target define it; f falls as v rises)."""
    lo = [p for p in pts if p[1] > target]     # frequency above: vctrl too low
    hi = [p for p in pts if p[1] <= target]
    if not lo or not hi:
        return None
    a = max(lo, key=lambda p: p[0])
    b = min(hi, key=lambda p: p[0])
    if b[0] <= a[0]:
        raise BenchError("vctrl search: frequency does not fall as vctrl rises")
    fa, fb = a[1] - target, b[1] - target
    # Illinois: halve the weight of the end that has stayed put for two steps
    last = pts[-1]
    if len(pts) >= 3 and (pts[-2][1] > target) == (last[1] > target):
        if last[1] > target:
            fb /= 2
        else:
            fa /= 2
    return a[0] - fa * (b[0] - a[0]) / (fb - fa)


def parse_args(argv):
    """The bench's switch: no argument, the mismatch bench osc_mm (the seeds, and the nominal
    run beside them); --nominal, the short bench osc_nom (the same search and settled state,
    then the nominal run alone: the row phase_spacing_nominal and the circuit fault aimed at
    it). Any other argument is an error. Returns True for --nominal."""
    if list(argv) == []:
        return False
    if list(argv) == ["--nominal"]:
        return True
    raise BenchError(f"arguments {' '.join(argv)!r}: expected none or --nominal")


def main(argv=None):
    global BENCH
    nominal = parse_args(sys.argv[1:] if argv is None else argv)
    BENCH = "osc_nom" if nominal else "osc_mm"
    failures = []

    def emit(name, value, digits=4):
        try:
            print(osc.fmt(name, value, digits), flush=True)
        except osc.BenchError as e:
            failures.append(str(e))

    c = osc.corner_env()
    sig = sigvt1_env()
    osc.NICE = NICE
    if N_SEEDS < 1:
        raise BenchError(f"OSCMM_SEEDS = {N_SEEDS}: need at least 1 seed")
    wd, vdd = c["dir"], c["vdd"]
    os.makedirs(wd, exist_ok=True)
    with open(os.path.join(wd, ".spiceinit"), "w") as f:
        f.write(osc.spiceinit_text(ROOT, os.environ.get("PDK_ROOT", "/opt/pdk")))
    tro = osc.load_tro()
    kit = kit_text()

    # 1. the window: replica-bias end from the osc bench's DC sweep, swing end vdd - 0.2 V
    osc.run_deck(wd, "dc", osc.deck_dc(c, osc.DC_FROM, vdd - osc.DC_FROM))
    vlo, vhi = osc.replica_window(osc.read_run(wd, "dc.txt"), vdd)
    vhi = min(vhi, vdd - SWING_MIN_V)
    vmid = round((vlo + vhi) / 2, 4)
    print(f"{BENCH}: note: vctrl window {vlo:.3f} to {vhi:.3f} V, scan at {vmid:.3f} V", flush=True)

    # 2. band scan at the window's middle, nominal devices, frequency deck
    t, sched = 0.0, []
    for i, code in enumerate(SCAN_CODES):
        settle = T_INIT_SEARCH if i == 0 else T_BAND_SCAN
        sched.append({"band": code, "vctrl": vmid, "t_set": t, "t0": t + settle,
                      "t1": t + settle + T_WIN_SCAN})
        t = sched[-1]["t1"]
    pw = [osc.step_pwl([(s["t_set"], vdd * bits(s["band"], 4)[i]) for s in sched])
          for i in range(4)]
    text = deck_op(c, tro, kit, "band scan", SCAN_CODES[0], vmid, t, "scan.txt", STEP_SEARCH,
                   loads=False, band_pwl=pw)
    osc.run_deck(wd, "scan", text, alt=osc.op_alternatives(text))
    d = osc.read_run(wd, "scan.txt", t)
    per = []
    for s in sched:
        p = osc.point_figures(d, tro["phases"], s, vdd)
        if not p["ok"]:
            raise BenchError(f"band scan: code {s['band']} at {vmid:.3f} V: {p['why']}")
        per.append(1.0 / p["f"])
        print(f"{BENCH}: note: scan band {s['band']}: {p['f'] / 1e9:.4f} GHz", flush=True)
    f_est = 1.0 / np.interp(range(16), SCAN_CODES, per)
    band = int(np.argmin(np.abs(f_est - F_TARGET)))

    # 3. vctrl for F_TARGET on the band, false position, bounded by counts
    runs, moves, found, pts, v_next = 0, 0, None, [], vmid
    tstop = T_INIT_SEARCH + T_WIN_SEARCH
    while runs < N_SEARCH:
        name = f"search{runs}"
        text = deck_op(c, tro, kit, f"vctrl search, band {band}", band, v_next, tstop,
                       f"{name}.txt", STEP_SEARCH, loads=False)
        osc.run_deck(wd, name, text, alt=osc.op_alternatives(text))
        f = freq_of(wd, name, tro, T_INIT_SEARCH, tstop, vdd, v_next)
        runs += 1
        pts.append((v_next, f))
        print(f"{BENCH}: note: search band {band} vctrl {v_next:.4f} V: {f / 1e9:.4f} GHz",
              flush=True)
        if abs(f - F_TARGET) <= F_TOL * F_TARGET:
            found = (band, v_next, f)
            break
        nxt = illinois(pts, F_TARGET)
        if nxt is None:
            # no bracket yet: step towards the target by the slope seen (or Kvco's order), up
            # to the window's end; at that end already, move the band by one
            if len(pts) >= 2 and pts[-1][0] != pts[-2][0]:
                slope = (pts[-1][1] - pts[-2][1]) / (pts[-1][0] - pts[-2][0])
            else:
                slope = KVCO_GUESS
            nxt = v_next + (F_TARGET - f) / slope if slope < 0 else v_next
            end = vlo if f < F_TARGET else vhi
            if abs(v_next - end) < 1e-4:
                if moves >= N_BAND_MOVES:
                    break
                band += -1 if f < F_TARGET else 1
                moves += 1
                if not 0 <= band <= 15:
                    break
                pts, nxt = [], vmid
            nxt = min(max(nxt, vlo), vhi)
        v_next = round(float(nxt), 5)
    if found is None:
        raise BenchError(f"no vctrl in {vlo:.3f}..{vhi:.3f} V gives {F_TARGET / 1e9:g} GHz "
                         f"within {F_TOL * 100:g} % in {runs} runs (last band {band})")
    band, vctrl, f_search = found
    emit("band", band)
    emit("vctrl_v", vctrl, 5)
    emit("f_search_ghz", f_search / 1e9, 5)
    emit("search_runs", runs)

    # 4. the settled nominal state: the whole deck from the start recipe, run until the phase
    # buffers' AC-coupled nodes have settled, every node written at the end
    flat = flat_deck(c, tro, kit, "the whole deck", band, vctrl)
    text = "\n".join(flat + control(T_STATE, "state.txt", [], STEP,
                                     tstart=T_STATE - 4 * STEP, wr_all=True)) + "\n"
    _, step_state = run_retry(wd, "state", text, with_alt=True)
    emit("step_ps_state", step_state * 1e12, 3)
    state = read_state(os.path.join(wd, "state.txt"), T_STATE)

    # 5. each seed's devices, and its own DC state of the nodes that keep one over nanoseconds
    # (bias_shift), from which the seed's run starts
    m = (vdd + vctrl) / 2
    ring_nets = [p.lower() for p in tro["phases"]]

    def bias_of(name, lines, nodeset=None):
        L = bias_deck(lines, ring_nets, vdd, vctrl, m, nodeset)
        L[1] = f".include {c['header']}"
        try:
            log = osc.run_deck(wd, name, "\n".join(L) + "\n")
        except osc.BenchError as e:
            if nodeset is None:
                raise
            # the nominal point as first guess left gmin and source stepping without a point for
            # seed 7004 at ff; mid-supply on the buffers' self-biased pairs found it
            # (doc/notes/oscmm-ff-bias.md)
            print(f"{BENCH}: note: {name}: no operating point from the nominal guess "
                  f"({osc.failure_text(e)[:80]}); again from mid-supply", flush=True)
            return bias_of(name + "_mid", lines, None)
        return read_bias(log), read_nodes(log)

    base = without_ic(flat)
    # osc_nom (--nominal): no seed, the nominal run alone
    seeds = [] if nominal else [SEED_BASE + i for i in range(N_SEEDS)]
    dev = {None: base}
    n_dev = None
    for s in seeds:
        dev[s], draws = with_delvtrand(base, sig, s)
        n_dev = len(draws)
    bias = {}
    if seeds:
        bias = {None: bias_of("bias_nom", base)}
        guess = {n: v for n, v in bias[None][1].items() if n not in ("vdd", "vctrl", "vin")}
        with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, JOBS)) as ex:
            futs = {s: ex.submit(bias_of, f"bias_s{s}", dev[s], guess) for s in seeds}
            bias.update({s: fu.result() for s, fu in futs.items()})
        bias = {s: b[0] for s, b in bias.items()}
    # each seed in two segments (run_seed): settling to t_a, every node written there, then
    # the measurement segment from that state, its window the last T_MEAS of t_end
    t_a = T_SETTLE - T_LEAD
    t_end = T_LEAD + T_MEAS
    jobs = []
    t_end_nom = T_NOM_SETTLE + T_MEAS
    text, _ = deck_seed(flat, state, {}, t_end_nom, "nom.txt", STEP, tro)
    jobs.append(("nom", lambda text=text: run_retry(wd, "nom", text)[1]))

    def seed_job(s, name, step, shift):
        settle, _ = deck_seed(flat, state, shift, t_a, f"{name}_settle.txt", step, tro, s, sig,
                              wr_all=True)

        def meas(st):
            return deck_seed(flat, st, {}, t_end, f"{name}.txt", step, tro, s, sig)[0]
        return lambda: run_seed(wd, name, settle, meas, t_a)

    for s in seeds:
        shift = bias_shift(bias[s], bias[None], state)
        print(f"{BENCH}: note: s{s}: buffer coupling-node shifts (mV) "
              + " ".join(f"{shift[f'xpb{k}.g'] * 1e3:+.1f}" for k in range(N_PH))
              + f"; vbn {shift['vbn'] * 1e3:+.2f} mV", flush=True)
        jobs.append((f"s{s}", seed_job(s, f"s{s}", STEP, shift)))
        if s == seeds[0] and STEP_CHECK:
            jobs.append((f"h{s}", seed_job(s, f"h{s}", STEP / 2, shift)))
    if seeds:
        print(f"{BENCH}: note: {n_dev} devices each with its own delvtrand, sigma "
              f"sigvt1/sqrt(nfin), sigvt1 = {sig:g} V; seeds {seeds[0]} to {seeds[-1]}",
              flush=True)
    done, fails = run_many(wd, jobs)
    failures += fails

    # 6. figures
    worst, worst_duty, worst_settle, worst_ring, worst_buf = None, None, None, None, None
    per_seed = {}
    for name in ["nom"] + [f"s{s}" for s in seeds] + ([f"h{seeds[0]}"] if STEP_CHECK and seeds else []):
        if name not in done:
            failures.append(f"{name}: no run")
            continue
        # the step each segment took (a segment that stopped with 'timestep too small' was run
        # again alone at half the step: its figure says so)
        if name == "nom":
            emit("step_ps_nominal", done[name] * 1e12, 3)
        else:
            emit(f"step_settle_ps_{name}", done[name][0] * 1e12, 3)
            emit(f"step_meas_ps_{name}", done[name][1] * 1e12, 3)
        try:
            te = t_end_nom if name == "nom" else t_end
            d = osc.read_run(wd, f"{name}.txt", te)
            errs, settle, duty, period = seed_figures(d, vdd, te)
            ring = ring_errors(d, tro["phases"], te)
        except (osc.BenchError, measure.MeasureError, KeyError) as e:
            failures.append(f"{name}: {e}")
            continue
        k, e = worst_port(errs)
        print(f"{BENCH}: note: " + name + " errors by port (ps): "
              + " ".join(f"{x * 1e12:+.2f}" for x in errs), flush=True)
        print(f"{BENCH}: note: " + name + " ring-node errors by port (ps): "
              + " ".join(f"{x * 1e12:+.2f}" for x in ring), flush=True)
        per_seed[name] = (k, e, settle, float(duty.max()), period, errs)
        e_ring = float(np.max(np.abs(ring)))
        e_buf = float(np.max(np.abs(errs - ring)))
        if settle > SETTLE_TOL_PS * 1e-12:
            failures.append(f"{name}: the two halves of the window differ by "
                            f"{settle * 1e12:.2f} ps (not settled; tolerance {SETTLE_TOL_PS} ps)")
        if name == "nom":
            emit("spacing_err_nominal_ps", e * 1e12)
            emit("worst_port_nominal", k)
            emit("ring_err_nominal_ps", e_ring * 1e12)
            emit("settle_nominal_ps", settle * 1e12, 3)
            emit("f_nom_ghz", 1e-9 / period, 5)
            if abs(1 / period - F_TARGET) > F_CHECK * F_TARGET:
                failures.append(f"the whole deck runs at {1e-9 / period:.4f} GHz, over "
                                f"{F_CHECK * 100:g} % from the frequency deck's {F_TARGET / 1e9:g}")
            continue
        if name.startswith("h"):
            continue
        tag = name[1:]
        emit(f"spacing_err_ps_s{tag}", e * 1e12)
        emit(f"worst_port_s{tag}", k)
        emit(f"ring_err_ps_s{tag}", e_ring * 1e12)
        emit(f"buffer_err_ps_s{tag}", e_buf * 1e12)
        worst_ring = e_ring if worst_ring is None else max(worst_ring, e_ring)
        worst_buf = e_buf if worst_buf is None else max(worst_buf, e_buf)
        emit(f"f_s{tag}_ghz", 1e-9 / period, 5)
        worst = e if worst is None else max(worst, e)
        worst_duty = duty.max() if worst_duty is None else max(worst_duty, duty.max())
        worst_settle = settle if worst_settle is None else max(worst_settle, settle)
    if nominal:
        return finish(emit, failures)
    h, s0 = f"h{seeds[0]}", f"s{seeds[0]}"
    if not STEP_CHECK:
        print(f"{BENCH}: note: step check not run (OSCMM_STEP_CHECK=0)", flush=True)
    elif h in per_seed and s0 in per_seed:
        chk = float(np.max(np.abs(per_seed[h][5] - per_seed[s0][5])))
        emit("step_check_ps", chk * 1e12, 3)
        if chk > STEP_TOL_PS * 1e-12:
            failures.append(f"step check: a port of seed {seeds[0]} moved {chk * 1e12:.3f} ps at "
                            f"half the step (tolerance {STEP_TOL_PS} ps)")
    else:
        failures.append("step check: not measured")
    n_ok = sum(1 for s in seeds if f"s{s}" in per_seed)
    emit("n_seeds", n_ok)
    if n_ok == len(seeds) and worst is not None:
        emit("duty_err_ps", worst_duty * 1e12)
        emit("settle_ps", worst_settle * 1e12, 3)
        emit("ring_err_ps", worst_ring * 1e12)
        emit("buffer_err_ps", worst_buf * 1e12)
        emit("spacing_err_ps", worst * 1e12)
    else:
        failures.append(f"spacing_err_ps: {n_ok} of {len(seeds)} seeds measured")
    return finish(emit, failures)


def finish(emit, failures):
    """The bench's CPU, its runs' CPU and every failure printed; the exit code."""
    emit("cpu_s", osc.cpu_seconds())
    print(f"{BENCH}: note: CPU seconds by run: " + ", ".join(
        f"{k} {v:.0f}" for k, v in sorted(osc.RUN_CPU.items())), flush=True)
    for f in failures:
        print(f"{BENCH}: FAILED: " + osc.failure_text(f), flush=True)
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (osc.BenchError, measure.MeasureError, OSError) as e:
        print(f"{BENCH}: FAILED: {osc.failure_text(e)}", flush=True)
        print(f"cpu_s = {osc.cpu_seconds():.4g}", flush=True)
        sys.exit(1)
