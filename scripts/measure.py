"""SUCIL measurements: plain functions over ngspice transient data (numpy only).

Every function checks its input and raises MeasureError (a ValueError) on a missing, empty,
garbled or out-of-range input, or when the figure cannot be measured. None of them returns zero,
NaN or a partial result in place of a figure that could not be measured.

Times are in seconds, frequencies in hertz, voltages in volts, currents in amperes; each result
says its unit in the function's name or docstring.
"""

import math
import os

import numpy as np

N_PHASES = 24  # the TRO's output phases, ph0..ph23, one step = period / 24


class MeasureError(ValueError):
    """A figure that cannot be measured from the input given."""


# ---------------------------------------------------------------------------------------------
# input checks

def _vector(name, x, min_len=1):
    """x as a 1-D float array of finite numbers with at least min_len entries."""
    try:
        a = np.asarray(x, dtype=float)
    except (TypeError, ValueError) as e:
        raise MeasureError(f"{name}: not numbers ({e})") from None
    if a.ndim != 1:
        raise MeasureError(f"{name}: expected a 1-D sequence, got shape {a.shape}")
    if a.size < min_len:
        raise MeasureError(f"{name}: {a.size} values, need at least {min_len}")
    if not np.all(np.isfinite(a)):
        raise MeasureError(f"{name}: holds NaN or infinite values")
    return a


def _scalar(name, x, positive=False):
    try:
        f = float(x)
    except (TypeError, ValueError):
        raise MeasureError(f"{name}: not a number: {x!r}") from None
    if not math.isfinite(f):
        raise MeasureError(f"{name}: not finite: {x!r}")
    if positive and f <= 0.0:
        raise MeasureError(f"{name}: must be > 0, got {f!r}")
    return f


def _count(name, n, least):
    if isinstance(n, bool) or not isinstance(n, (int, np.integer)):
        raise MeasureError(f"{name}: must be an integer, got {n!r}")
    if n < least:
        raise MeasureError(f"{name}: must be >= {least}, got {n}")
    return int(n)


def _increasing(name, a, strict=True):
    d = np.diff(a)
    if np.any(d <= 0.0) if strict else np.any(d < 0.0):
        word = "strictly increasing" if strict else "non-decreasing"
        raise MeasureError(f"{name}: values must be {word}")
    return a


def _waveform(t, v):
    """t (non-decreasing) and v of the same length, at least 2 points."""
    t = _increasing("t", _vector("t", t, 2), strict=False)
    v = _vector("v", v, 2)
    if t.size != v.size:
        raise MeasureError(f"t and v differ in length ({t.size} vs {v.size})")
    if t[-1] <= t[0]:
        raise MeasureError("t spans no time")
    return t, v


# ---------------------------------------------------------------------------------------------
# reading ngspice output

def read_wrdata(path):
    """Read an ngspice ASCII `wrdata` file into {vector name: numpy array}.

    The file must be written with `set wr_vecnames` and `set wr_singlescale`: the first line
    holds the names (scale first, e.g. `time v(ph0) i(vdd)`), then one row of numbers per point,
    one column per name. A missing file, a missing header, no rows, a row with the wrong column
    count, a non-number (including nan/inf) or a repeated name raises MeasureError.
    Blank lines are skipped.
    """
    path = os.fspath(path)
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path, "r", encoding="ascii", errors="replace") as f:
        lines = [ln.split() for ln in f]
    lines = [(no, words) for no, words in enumerate(lines, start=1) if words]
    if not lines:
        raise MeasureError(f"{path}: empty file")
    head_no, names = lines[0]
    for name in names:
        try:
            float(name)
        except ValueError:
            continue
        raise MeasureError(f"{path}:{head_no}: first line is not a header of names "
                           "(write with `set wr_vecnames`)")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}:{head_no}: repeated vector name in {names} "
                           "(written without `set wr_singlescale`?)")
    rows = lines[1:]
    if not rows:
        raise MeasureError(f"{path}: header only, no data rows")
    data = np.empty((len(rows), len(names)))
    for r, (no, words) in enumerate(rows):
        if len(words) != len(names):
            raise MeasureError(f"{path}:{no}: {len(words)} columns, header has {len(names)} "
                               "(complex data, or a file without `set wr_singlescale`?)")
        try:
            data[r] = [float(w) for w in words]
        except ValueError:
            raise MeasureError(f"{path}:{no}: not a number in {' '.join(words)!r}") from None
        if not np.all(np.isfinite(data[r])):
            raise MeasureError(f"{path}:{no}: NaN or infinite value")
    return {name: data[:, c].copy() for c, name in enumerate(names)}


# ---------------------------------------------------------------------------------------------
# edges and frequency

def crossings(t, v, level, edge):
    """Times at which v crosses `level`, by linear interpolation between samples.

    edge 'rise': v goes from below level to level or above; 'fall': from above level to level or
    below. Returns a (possibly empty) increasing array of times in seconds: no crossing is a
    measured answer, and each caller that needs crossings checks their number.
    """
    t, v = _waveform(t, v)
    level = _scalar("level", level)
    if edge == "rise":
        before = v[:-1] < level
        after = v[1:] >= level
    elif edge == "fall":
        before = v[:-1] > level
        after = v[1:] <= level
    else:
        raise MeasureError(f"edge must be 'rise' or 'fall', got {edge!r}")
    i = np.nonzero(before & after)[0]
    # t_c = t_i + (level - v_i) * (t_i+1 - t_i) / (v_i+1 - v_i); v_i+1 != v_i at a crossing
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def frequency_hz(t, v, level, t_from=None):
    """Mean frequency (Hz) from the rising crossings of `level` at or after t_from.

    f = (n - 1) / (t_last - t_first) over the n rising crossings, which must be at least 3
    (two whole cycles). t_from (s), if given, must lie inside the waveform's time span.
    """
    t, v = _waveform(t, v)
    c = crossings(t, v, level, "rise")
    if t_from is not None:
        t_from = _scalar("t_from", t_from)
        if not t[0] <= t_from < t[-1]:
            raise MeasureError(f"t_from = {t_from:g} s lies outside the waveform "
                               f"[{t[0]:g}, {t[-1]:g}] s")
        c = c[c >= t_from]
    if c.size < 3:
        raise MeasureError(f"{c.size} rising crossings of {level:g} V, need at least 3")
    return (c.size - 1) / (c[-1] - c[0])


# ---------------------------------------------------------------------------------------------
# 24-phase order and spacing

def phase_order(cross_by_port, period):
    """Check that the 24 phases run in port order, one step = period / 24 apart.

    cross_by_port: 24 arrays of rising-crossing times (s), in PORT INDEX order ph0..ph23 (the
    caller never sorts them by time). Port k must lead port k+1 by one step (port 23 leads
    port 0). For every crossing c of port k that has a later crossing of port k+1, the delay is
    the time from c to the first crossing of port k+1 after c, so it lies in (0, period] when
    every edge is present; a delay over a period (port k+1 missed an edge) is not wrapped back
    and counts as wrong.

    Returns (order_errors, spacing_err_s):
      order_errors  number of ports k for which any delay k -> k+1 differs from one step by more
                    than half a step (a swapped pair of ports gives 3, a reversed ring 24);
      spacing_err_s worst |delay - step| (s) over all ports and all crossings used.
    """
    period = _scalar("period", period, positive=True)
    if isinstance(cross_by_port, np.ndarray) and cross_by_port.ndim == 2:
        cross_by_port = list(cross_by_port)
    try:
        n = len(cross_by_port)
    except TypeError:
        raise MeasureError("cross_by_port: expected a list of 24 arrays") from None
    if n != N_PHASES:
        raise MeasureError(f"cross_by_port: {n} ports, expected {N_PHASES}")
    ports = [_increasing(f"port {k}", _vector(f"port {k}", c, 1)) for k, c in
             enumerate(cross_by_port)]
    step = period / N_PHASES
    order_errors = 0
    worst = 0.0
    for k in range(N_PHASES):
        here, nxt = ports[k], ports[(k + 1) % N_PHASES]
        j = np.searchsorted(nxt, here, side="right")  # first crossing of k+1 after each c
        used = j < nxt.size
        if not np.any(used):
            raise MeasureError(f"port {k}: no crossing of port {(k + 1) % N_PHASES} follows "
                               "any of its crossings")
        delay = nxt[j[used]] - here[used]
        err = np.abs(delay - step)
        if np.any(err > step / 2):
            order_errors += 1
        worst = max(worst, float(err.max()))
    return order_errors, worst


# ---------------------------------------------------------------------------------------------
# coarse bands

def band_overlap(bands):
    """Overlap of adjacent coarse bands and each band's fine range.

    bands: list of (f_lo, f_hi) in Hz, in code order (code 0 may be the fastest or the slowest
    band: adjacency is taken by frequency, after sorting the bands by their centre).
    Returns (overlap_min_pct, fine_pct):
      overlap_min_pct  worst over adjacent pairs of (overlap / narrower span * 100), where
                       overlap = min(f_hi) - max(f_lo) of the pair: negative when there is a gap;
      fine_pct         list, in code order, of span / centre * 100 = (f_hi - f_lo) /
                       ((f_hi + f_lo) / 2) * 100.
    """
    try:
        b = np.asarray(bands, dtype=float)
    except (TypeError, ValueError) as e:
        raise MeasureError(f"bands: not (f_lo, f_hi) pairs of numbers ({e})") from None
    if b.ndim != 2 or b.shape[1] != 2:
        raise MeasureError(f"bands: expected a list of (f_lo, f_hi) pairs, got shape {b.shape}")
    if b.shape[0] < 2:
        raise MeasureError(f"bands: {b.shape[0]} band(s), need at least 2 for an overlap")
    if not np.all(np.isfinite(b)):
        raise MeasureError("bands: NaN or infinite frequency")
    lo, hi = b[:, 0], b[:, 1]
    if np.any(lo <= 0.0) or np.any(hi <= lo):
        raise MeasureError("bands: every band needs 0 < f_lo < f_hi")
    span = hi - lo
    centre = (hi + lo) / 2
    fine_pct = [float(x) for x in span / centre * 100.0]
    order = np.argsort(centre, kind="stable")
    overlaps = []
    for a, c in zip(order[:-1], order[1:]):
        overlap = min(hi[a], hi[c]) - max(lo[a], lo[c])
        overlaps.append(overlap / min(span[a], span[c]) * 100.0)
    return float(min(overlaps)), fine_pct


# ---------------------------------------------------------------------------------------------
# reference spur

POINTS_PER_OUTPUT_CYCLE = 64   # resampling density for the FFT (harmonics below 32 x f_out)
MAX_STEP_PER_OUTPUT_CYCLE = 1 / 8   # coarsest simulator step accepted in the window


def spur_dbc(t, v, f_ref, f_out, n_ref=None):
    """Worst reference spur (dBc) beside the carrier of v.

    Takes the last N whole reference cycles of the waveform (N = n_ref if given, else as many
    whole cycles as the waveform holds; N >= 4; pass only the settled part), resamples v
    uniformly over that window (64 points an output cycle, linear interpolation), and takes the
    FFT. With f_out = M * f_ref (M a whole number >= 2) the carrier lies in bin N*M and the
    spurs at f_out -+ f_ref in bins N*M -+ N, so no window function is needed. Returns
    20*log10(max(|X[N*M - N]|, |X[N*M + N]|) / |X[N*M]|).

    Raises MeasureError if f_out is not a whole multiple of f_ref, if fewer than 4 reference
    cycles are there, if the simulator's step in the window is coarser than 1/8 of an output
    cycle, or if the carrier bin is not the largest bin above DC (v is not running at f_out).
    """
    t, v = _waveform(t, v)
    f_ref = _scalar("f_ref", f_ref, positive=True)
    f_out = _scalar("f_out", f_out, positive=True)
    ratio = f_out / f_ref
    m = int(round(ratio))
    if m < 2 or abs(ratio - m) > 1e-6 * ratio:
        raise MeasureError(f"f_out / f_ref = {ratio:.9g}: must be a whole number >= 2")
    n_held = int(math.floor((t[-1] - t[0]) * f_ref * (1 + 1e-12)))
    n = n_held if n_ref is None else _count("n_ref", n_ref, 4)
    if n < 4 or n > n_held:
        raise MeasureError(f"the waveform holds {(t[-1] - t[0]) * f_ref:.3g} reference cycles, "
                           f"need {n if n_ref is not None else 'at least 4'}")
    t_win = n / f_ref
    t0 = max(t[-1] - t_win, t[0])
    first = max(int(np.searchsorted(t, t0, side="right")) - 1, 0)  # last sample at or before t0
    worst_step = float(np.max(np.diff(t[first:])))
    if worst_step > MAX_STEP_PER_OUTPUT_CYCLE / f_out:
        raise MeasureError(f"simulator step {worst_step:.3g} s is coarser than 1/8 of an "
                           f"output cycle ({1 / f_out:.3g} s)")
    points = n * m * POINTS_PER_OUTPUT_CYCLE
    grid = t0 + np.arange(points) * (t_win / points)
    x = np.abs(np.fft.rfft(np.interp(grid, t, v)))
    carrier = n * m
    if np.argmax(x[1:]) + 1 != carrier:
        raise MeasureError(f"the largest spectral line is at {(np.argmax(x[1:]) + 1) / t_win:.6g} "
                           f"Hz, not at f_out = {f_out:.6g} Hz")
    spur = max(x[carrier - n], x[carrier + n])
    if spur <= 0.0:
        raise MeasureError("spur bins are exactly zero: below the numerical floor")
    return 20.0 * math.log10(spur / x[carrier])


# ---------------------------------------------------------------------------------------------
# lock

def _edges(name, e, least):
    return _increasing(name, _vector(name, e, least))


def lock_drift_ps(ref_edges, out_edges, n_last=10):
    """Peak-to-peak drift (ps) of the output's timing against the reference, in lock.

    For each of the last n_last reference edges r_i (those with an output edge at or after them),
    d_i = (first output edge at or after r_i) - r_i, which by itself lies in [0, T_out). It is
    unwrapped by counting output edges: with j_i the index of that output edge and
    M = round(mean reference period / mean output period) over the window and
    T_out = mean reference period / M (the output period in lock),
        u_i = d_i - (j_i - j_0 - M * i) * T_out,
    so a cycle slip (a whole output period gained or lost) moves u by T_out instead of vanishing
    modulo T_out. Returns (max(u) - min(u)) * 1e12.
    """
    n_last = _count("n_last", n_last, 2)
    ref = _edges("ref_edges", ref_edges, 2)
    out = _edges("out_edges", out_edges, 2)
    ref = ref[ref <= out[-1]]  # an edge after the last output edge has no output edge to time
    if ref.size < n_last:
        raise MeasureError(f"{ref.size} reference edges with an output edge at or after them, "
                           f"need n_last = {n_last}")
    r = ref[-n_last:]
    j = np.searchsorted(out, r, side="left")  # first output edge at or after each r_i
    d = out[j] - r
    w = out[(out >= r[0]) & (out <= out[j[-1]])]
    if w.size < 2:
        raise MeasureError("fewer than 2 output edges in the window: cannot time the output")
    t_ref = (r[-1] - r[0]) / (r.size - 1)
    m = int(round(t_ref / ((w[-1] - w[0]) / (w.size - 1))))
    if m < 1:
        raise MeasureError("the output's mean period is longer than the reference period")
    t_out = t_ref / m  # the output period in lock: one slip moves u by exactly this
    u = d - (j - j[0] - m * np.arange(r.size)) * t_out
    return float((u.max() - u.min()) * 1e12)


def cycles_per_ref(ref_edges, out_edges, n_last=10):
    """(fewest, most) output edges in each of the last n_last whole reference periods.

    A period is [ref_i, ref_i+1) (an output edge on a reference edge counts in the period that
    starts there); the last n_last + 1 reference edges bound them. out_edges must hold every
    output edge of the window: an output that starts late or stops inside it shows as fewer
    edges, which is what it did.
    """
    n_last = _count("n_last", n_last, 1)
    ref = _edges("ref_edges", ref_edges, 2)
    out = _edges("out_edges", out_edges, 1)
    if ref.size < n_last + 1:
        raise MeasureError(f"{ref.size} reference edges bound {ref.size - 1} periods, "
                           f"need n_last = {n_last}")
    r = ref[-(n_last + 1):]
    counts = np.diff(np.searchsorted(out, r, side="left"))  # edges in [r_i, r_i+1)
    return int(counts.min()), int(counts.max())


# ---------------------------------------------------------------------------------------------
# power

def power_mw(t, i_into_ip, vdd, t0, t1):
    """Mean supply power (mW) over [t0, t1]: (1/(t1-t0)) * integral of vdd * i dt, by trapezoid.

    i_into_ip is the current flowing INTO the IP's supply pin, positive when the IP draws power.
    ngspice reports a voltage source's branch current i(vdd) as the current entering its +
    terminal and flowing through it to its - terminal, so for the supply that feeds the IP it is
    the NEGATIVE of i_into_ip: pass -i(vdd). The waveform is interpolated at t0 and t1.
    A negative mean power (usually a sign slip) raises MeasureError.
    """
    t, i = _waveform(t, i_into_ip)
    vdd = _scalar("vdd", vdd, positive=True)
    t0 = _scalar("t0", t0)
    t1 = _scalar("t1", t1)
    if not t[0] <= t0 < t1 <= t[-1]:
        raise MeasureError(f"window [{t0:g}, {t1:g}] s is empty or outside "
                           f"[{t[0]:g}, {t[-1]:g}] s")
    inside = (t > t0) & (t < t1)
    tw = np.concatenate(([t0], t[inside], [t1]))
    iw = np.concatenate(([np.interp(t0, t, i)], i[inside], [np.interp(t1, t, i)]))
    energy = np.sum((iw[1:] + iw[:-1]) / 2 * np.diff(tw)) * vdd  # J
    p_mw = energy / (t1 - t0) * 1e3
    if p_mw < 0.0:
        raise MeasureError(f"mean power {p_mw:.4g} mW is negative: pass the current into the "
                           "supply pin (minus ngspice's source branch current)")
    return float(p_mw)


# ---------------------------------------------------------------------------------------------
# injection timing

def inj_err_ps(inj_times, zc_times):
    """Residual injection timing error (ps), as a magnitude: |mean offset|.

    For each injection-pulse centre, the offset is (nearest zero crossing of the injected node)
    - (pulse centre). The result is the magnitude of the MEAN offset over all the pulses given
    (the systematic error the DCDL trim leaves; not the worst single pulse, whose scatter is
    jitter). Every pulse centre must lie between the first and last zero crossing given, so
    that its nearest crossing is one that was recorded.
    """
    inj = _vector("inj_times", inj_times, 1)
    zc = _edges("zc_times", zc_times, 2)
    if inj.min() < zc[0] or inj.max() > zc[-1]:
        raise MeasureError("an injection pulse lies outside the span of the zero crossings given")
    k = np.clip(np.searchsorted(zc, inj), 1, zc.size - 1)
    before, after = zc[k - 1], zc[k]
    nearest = np.where(inj - before <= after - inj, before, after)
    return float(abs(np.mean(nearest - inj)) * 1e12)


def inj_err_free_ps(pulse_starts, pulse_ends, zc_times, half_period, guard=0.2e-9,
                    window=1.2e-9):
    """Injection timing error (ps), as a magnitude, against the ring's own zero crossing: for
    each pulse [start, end], the crossings of the injected node in the `window` before
    start - guard (where no pulse acts) are fitted to t = a + n * half_period (n whole), and the
    offset is (the fitted crossing nearest the pulse centre) - (pulse centre). Returns
    |mean offset| * 1e12, like inj_err_ps, which takes the crossing nearest the centre from the
    waveform itself: during a pulse the injection switch pulls the node's two sides together,
    so that crossing is where the pulse puts it, not where the ring would cross.

    Needs at least 3 crossings before each pulse; the pulses must each end after they start.
    """
    st = _vector("pulse_starts", pulse_starts, 1)
    en = _vector("pulse_ends", pulse_ends, 1)
    zc = _edges("zc_times", zc_times, 2)
    half = _scalar("half_period", half_period, positive=True)
    guard = _scalar("guard", guard)
    window = _scalar("window", window, positive=True)
    if st.size != en.size:
        raise MeasureError("pulse_starts and pulse_ends differ in length")
    if np.any(en <= st):
        raise MeasureError("a pulse ends before it starts")
    offs = []
    for s, e in zip(st, en):
        pre = zc[(zc > s - guard - window) & (zc < s - guard)]
        if pre.size < 3:
            raise MeasureError(f"{pre.size} crossings in the window before the pulse at "
                               f"{s:g} s, need 3")
        n = np.round((pre - pre[-1]) / half)
        if np.any(np.abs((pre - pre[-1]) - n * half) > half / 4):
            raise MeasureError("crossings before a pulse are not half a period apart")
        a = float(np.mean(pre - n * half))
        c = (s + e) / 2
        k = np.round((c - a) / half)
        offs.append(a + k * half - c)
    return float(abs(np.mean(offs)) * 1e12)


# ---------------------------------------------------------------------------------------------
# the phase each injection pulse restores, and beta (design review R22, R32)

def _line_fit(name, times, resid_max):
    """(a, T, worst residual): the line t = a + T n through crossings one period apart (n
    whole, counted from the first by rounding with the median spacing), least squares. Fails
    when a crossing lies more than a quarter period off the whole-number grid (a missing or
    extra crossing) or more than resid_max off the line (the window holds a disturbance: a
    pulse, or a ring still settling from one)."""
    t = _edges(name, times, 2)
    tm = float(np.median(np.diff(t)))
    n = np.round((t - t[0]) / tm)
    if np.any(np.abs((t - t[0]) - n * tm) > tm / 4) or np.any(np.diff(n) < 1):
        raise MeasureError(f"{name}: crossings are not one period apart (a missing or extra "
                           "crossing)")
    T, a = np.polyfit(n, t, 1)
    res = float(np.max(np.abs(t - (a + T * n))))
    if res > resid_max:
        raise MeasureError(f"{name}: a crossing lies {res * 1e12:.3f} ps off the line through "
                           f"the window (limit {resid_max * 1e12:.3f} ps): the window holds a "
                           "disturbance")
    return float(a), float(T), res


def restored_phase(zc_times, pulse_starts, pulse_ends, t_end, guard_after=0.6e-9,
                   guard_before=0.2e-9, least=4, resid_max=0.2e-12):
    """The phase (s) that each injection pulse restores: the jump, at the pulse, between the
    line through the ring's own crossings before it and the line through those after it.

    zc_times: the ring's crossings of one direction (one a period), over the whole run.
    Pulse k's undisturbed windows are [end of pulse k-1 + guard_after, start of pulse k -
    guard_before] before it and [end of pulse k + guard_after, start of pulse k+1 (or t_end) -
    guard_before] after it; each must hold `least` crossings, each within resid_max of its
    line (else the window holds a disturbance, and that fails). Each window is fitted to its own
    line (its own period: between pulses the ring runs free at whatever period the run gives
    it). The jump is taken at the crossing nearest the pulse's centre: (where the line after
    puts it) - (where the line before puts it); positive: the pulse made the ring later.
    In lock the jump is the ring's own drift between pulses with its sign changed: a ring that
    runs fast between pulses (period < T_ref / N) is set later by each pulse.

    Returns (jumps, periods, worst residual, offsets): jumps[k-1] for pulses k = 1 .. n-1
    (pulse 0 has no window before it), periods[k] the period fitted in the window after pulse k
    (k = 0 .. n-1), the worst crossing's distance from its window's line (s), and offsets[k-1]:
    pulse k's centre less the ring's own crossing nearest it, in either direction (the line
    before it, at its own period, with the opposite crossing half a period on), wrapped into
    [-half, +half) of a half period (positive: the pulse comes after the crossing).
    """
    zc = _edges("zc_times", zc_times, 2)
    st = _vector("pulse_starts", pulse_starts, 2)
    en = _vector("pulse_ends", pulse_ends, 2)
    t_end = _scalar("t_end", t_end)
    least = _count("least", least, 2)
    if st.size != en.size:
        raise MeasureError("pulse_starts and pulse_ends differ in length")
    if np.any(en <= st):
        raise MeasureError("a pulse ends before it starts")
    _increasing("pulse_starts", st)
    if np.any(st[1:] <= en[:-1]):
        raise MeasureError("a pulse starts before the one before it ends")
    if t_end <= en[-1]:
        raise MeasureError("t_end falls before the last pulse ends")
    lines = []
    for k in range(st.size):
        w0 = en[k] + guard_after
        w1 = (st[k + 1] if k + 1 < st.size else t_end) - guard_before
        w = zc[(zc >= w0) & (zc <= w1)]
        if w.size < least:
            raise MeasureError(f"{w.size} crossings between pulse {k} and the next, need "
                               f"{least}")
        lines.append(_line_fit(f"crossings after pulse {k}", w, resid_max))
    jumps, offsets = [], []
    for k in range(1, st.size):
        (ab, tb, _), (aa, ta, _) = lines[k - 1], lines[k]
        c = 0.5 * (st[k] + en[k])
        near = ab + 0.5 * tb * round((c - ab) / (0.5 * tb))
        offsets.append(c - near)
        before = ab + tb * round((c - ab) / tb)
        after = aa + ta * round((before - aa) / ta)
        j = after - before
        if abs(j) > min(tb, ta) / 4:
            raise MeasureError(f"pulse {k}: the ring's crossings moved {j * 1e12:.1f} ps, over "
                               "a quarter period (a slip or a misread crossing)")
        jumps.append(j)
    return (np.array(jumps), np.array([T for _, T, _ in lines]),
            max(r for _, _, r in lines), np.array(offsets))


def settling_base(restored, n):
    """The phase (s) that each of the next n pulses would restore unstepped, from the phase
    restored at the judged pulses before them (at least three, in order), where the lock is
    still settling towards its rest: the last step between judged pulses carried on, shrinking
    by q a pulse, q the ratio of the last two steps (an exponential approach), held in [0, 0.9]
    (a step that changes sign carries nothing on: the last judged pulse's phase; one that grows
    is carried on shrinking by 0.9 a pulse). At
    tt the judged pulses of run t6_tt restored -0.700, -0.630, -0.573, -0.526 ps: q 0.82; read
    against the last of them beta up and down came out 43 % apart (doc/notes/loop-two-run.md)."""
    p = _vector("restored", restored, 3)
    _count("n", n, 1)
    d1, d0 = p[-1] - p[-2], p[-2] - p[-3]
    q = 0.0 if d0 == 0.0 else min(max(d1 / d0, 0.0), 0.9)
    out, step, acc = [], d1, 0.0
    for _ in range(n):
        step *= q
        acc += step
        out.append(float(p[-1] + acc))
    return np.array(out)


def beta_from_steps(restored, base, shifts):
    """beta for each pulse whose timing was stepped, from the phase restored at it.

    restored: the phase (s) restored at consecutive pulses, the first of them the first
    stepped; base: the phase that each of them would restore unstepped (s): one number, or one
    a pulse (the lock's own slow trend, extrapolated); shifts: each pulse's timing against its
    timing in lock (s, positive: later), one a pulse, 0 where unstepped.
    In lock a pulse restores beta times its offset from the point where a pulse moves nothing;
    a pulse moved by d restores base + beta (d - r), r the ring's own move since the steps
    began, which the pulses before it restored beyond base: r = sum of (restored - base) over
    them. Returns [(index, beta)] for every pulse with a nonzero shift."""
    p = _vector("restored", restored, 1)
    d = _vector("shifts", shifts, 1)
    if np.ndim(base) == 0:
        b = np.full(p.size, _scalar("base", base))
    else:
        b = _vector("base", base, 1)
        if b.size != p.size:
            raise MeasureError("base and restored differ in length")
    if p.size != d.size:
        raise MeasureError("restored and shifts differ in length")
    out = []
    r = 0.0
    for k in range(p.size):
        if d[k] != 0.0:
            den = d[k] - r
            if abs(den) < 0.05 * abs(d[k]):
                raise MeasureError(f"pulse {k}: its offset moved {den:.3g} s, too little to "
                                   "read beta")
            out.append((k, float((p[k] - b[k]) / den)))
        r += p[k] - b[k]
    if not out:
        raise MeasureError("no pulse was stepped")
    return out
