"""Tests of the model bench's own code (scripts/model.py): known answers, both orders wherever
a worst is picked, garbled input fails."""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "scripts"))
import model as M  # noqa: E402


# ---- parameter file ----

def test_params_round_trip(tmp_path):
    p, header = M.typed_tt()
    path = tmp_path / "p.txt"
    M.write_params(path, p, header)
    q = M.read_params(path)
    assert q["dcdl_ps"][31] == pytest.approx(p["dcdl_ps"][31], rel=1e-9)
    assert len(q["ring_p_ps"]) == 24
    assert q["lpf_c1_f"][0] == pytest.approx(128e-12)


def test_write_params_refuses_missing_and_unknown(tmp_path):
    p, header = M.typed_tt()
    q = dict(p)
    del q["pfd_rst_ps"]
    with pytest.raises(M.ModelError):
        M.write_params(tmp_path / "a.txt", q, header)
    q = dict(p)
    q["nonsense_ps"] = 1.0
    with pytest.raises(M.ModelError):
        M.write_params(tmp_path / "b.txt", q, header)
    q = dict(p)
    q["dcdl_ps"] = q["dcdl_ps"][:31]
    with pytest.raises(M.ModelError):
        M.write_params(tmp_path / "c.txt", q, header)
    q = dict(p)
    q["refbuf_ps"] = float("nan")
    with pytest.raises(M.ModelError):
        M.write_params(tmp_path / "d.txt", q, header)


@pytest.mark.parametrize("text", [
    "refbuf_ps 0\n",                   # no value
    "refbuf_ps zero 12\n",             # unreadable index
    "refbuf_ps 0 twelve\n",            # unreadable value
    "nonsense_ps 0 1\n",               # unknown name
    "dcdl_ps 32 1\n",                  # index out of range
    "refbuf_ps 0 nan\n",               # not finite
])
def test_read_params_garbled_fails(tmp_path, text):
    path = tmp_path / "p.txt"
    path.write_text("# header\n" + text)
    with pytest.raises(M.ModelError):
        M.read_params(path)


def test_read_params_missing_file(tmp_path):
    with pytest.raises(M.ModelError):
        M.read_params(tmp_path / "none.txt")


# ---- ring fit ----

def _ring_t(b, v, c0=200.0, cu=(30.0, 61.0, 119.0, 242.0), slope=900.0, curve=4000.0,
            q=0.2):
    """Known-answer ring: T = (c0 + sum bits cu_b + q (b^2 - sum bits 4^b)) (1 + slope' x +
    curve' x^2) ps, x = v - 0.35: the bits do not add exactly (q)."""
    x = v - 0.35
    g = 1 + slope / c0 * x + curve / c0 * x * x
    cross = b * b - sum(4 ** k for k in range(4) if (b >> k) & 1)
    return (c0 + sum(cu[k] for k in range(4) if (b >> k) & 1) + q * cross) * g


def _ring_points():
    pts = []
    vs = np.linspace(0.29, 0.41, 5)
    for i, v in enumerate(vs):
        for b in (0, 1, 2, 4, 8) + ((15,) if i in (0, 2) else ()):
            pts.append((b, v, 1e12 / _ring_t(b, v)))
    return pts


def test_fit_ring_known_answer():
    pts = _ring_points()
    p, rep = M.fit_ring(pts, deg=3, weights="bits")
    assert rep["max_rel_err"] < 1e-9
    # the cross term varies with v as the rest: exact at the two points it was fitted at, and
    # close between; band 5 at 0.35 V (a point of the fit) exactly
    assert M.ring_f_hz(p, 5, 0.35) == pytest.approx(1e12 / _ring_t(5, 0.35), rel=1e-9)
    assert M.ring_f_hz(p, 5, 0.33) == pytest.approx(1e12 / _ring_t(5, 0.33), rel=2e-4)
    assert M.cross_term(15) == 140 and M.cross_term(4) == 0 and M.cross_term(3) == 4
    # the fit's band bits are not swapped: band 8 is the slowest single bit
    assert M.ring_f_hz(p, 8, 0.35) < M.ring_f_hz(p, 4, 0.35) < M.ring_f_hz(p, 1, 0.35)


def test_fit_ring_outside_window_is_tangent():
    p, _ = M.fit_ring(_ring_points(), deg=3, weights="bits")
    t_end = M.ring_period_ps(p, 0, 0.41)
    t_out = M.ring_period_ps(p, 0, 0.43)
    slope = (M.ring_period_ps(p, 0, 0.41) - M.ring_period_ps(p, 0, 0.4099)) / 1e-4
    assert t_out == pytest.approx(t_end + slope * 0.02, rel=1e-3)


def test_fit_ring_refuses_too_few_and_garbled():
    with pytest.raises(M.ModelError):
        M.fit_ring([(0, 0.3, 3e9), (0, 0.35, 2.5e9)])
    with pytest.raises(M.ModelError):          # all at one vctrl
        M.fit_ring([(0, 0.3, 3e9), (1, 0.3, 2.5e9), (2, 0.3, 2.2e9)])
    with pytest.raises(M.ModelError):          # a bit never set: its term is undetermined
        M.fit_ring([(b, v, 3e9 - b * 1e8 - v * 1e9) for b in (0, 1, 2, 4)
                    for v in (0.3, 0.32, 0.34, 0.36, 0.38)], deg=3, weights="bits")
    with pytest.raises(M.ModelError):
        M.fit_ring([(0, 0.3, -1.0), (0, 0.32, 2e9), (0, 0.34, 2e9)], deg=1)
    with pytest.raises(M.ModelError):
        M.fit_ring([(16, 0.3, 1e9), (0, 0.32, 2e9), (0, 0.34, 2e9)], deg=1)


# ---- injection: shift against offset ----

def _inj_case(g_fun, half=166.7e-12, n_half=24, deltas=None, x_first=0.1, skip=5):
    """Crossings (both directions) of a ring whose crossings jump by g(x) half at each pulse,
    x the pulse's offset from the nearest crossing in half periods; pulses every n_half half
    periods plus delta (half periods). Returns (zc, centres, widths, xs, gs) exactly."""
    deltas = deltas or [-0.13] * 10
    t_phase = 0.0                      # a crossing of the free ring
    zc = [t_phase + j * half for j in range(-30, 0)]
    tc = t_phase + 40 * half + x_first * half
    centres, xs, gs = [], [], []
    for d in deltas + [None]:
        # crossings up to the pulse from the current line
        j0 = math.ceil((zc[-1] - t_phase) / half + 0.5)
        j = j0
        while t_phase + j * half < tc:
            zc.append(t_phase + j * half)
            j += 1
        if d is None:
            break
        k = round((tc - t_phase) / half)
        x = (tc - (t_phase + k * half)) / half
        g = g_fun(x)
        centres.append(tc)
        xs.append(x)
        gs.append(g)
        t_phase += g * half
        tc += (n_half + d) * half
    # crossings after the last pulse
    j = math.ceil((zc[-1] - t_phase) / half + 0.5)
    for jj in range(j, j + 20):
        zc.append(t_phase + jj * half)
    widths = [80e-12] * len(centres)
    return np.array(zc), np.array(centres), np.array(widths), np.array(xs), np.array(gs)


def _g_known(x):
    return 0.06 * math.sin(2 * math.pi * (x + 0.04)) + 0.015 * math.cos(4 * math.pi * x) - 0.01


def test_inj_samples_known_answer():
    zc, cs, ws, xs, gs = _inj_case(_g_known)
    x, g, half = M.inj_samples(zc, cs, ws)
    assert half == pytest.approx(166.7e-12, rel=1e-9)
    assert np.allclose(x, xs, atol=1e-9)
    assert np.allclose(g, gs, atol=1e-9)


def test_inj_samples_sign_of_shift():
    # a late pulse (x > 0) that delays the ring: g > 0 (crossings later), not swapped
    zc, cs, ws, xs, gs = _inj_case(lambda x: 0.3 * x, deltas=[0.0] * 4, x_first=0.2)
    x, g, _ = M.inj_samples(zc, cs, ws)
    assert x[0] == pytest.approx(0.2, abs=1e-9)
    assert g[0] == pytest.approx(0.06, abs=1e-9)
    # and it converges to the no-shift point: each next pulse sees 0.7 of the offset
    assert x[1] == pytest.approx(0.14, abs=1e-9)


def test_fit_g_and_no_shift_point():
    xs = np.linspace(-0.5, 0.5, 13, endpoint=False) + 0.013
    gs = np.array([_g_known(x) for x in xs])
    a, b, x0, rms = M.fit_g(xs, gs, kmax=3)
    assert rms < 1e-12
    assert _g_known(x0) == pytest.approx(0.0, abs=1e-9)
    # rising zero: g < 0 just before, > 0 just after
    assert _g_known(x0 - 0.01) < 0 < _g_known(x0 + 0.01)
    # known zero: solve by bisection independently
    lo, hi = -0.2, 0.1
    for _ in range(80):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if _g_known(mid) < 0 else (lo, mid)
    assert x0 == pytest.approx(lo, abs=1e-6)


def test_fit_g_refuses_bad_samples():
    with pytest.raises(M.ModelError):          # too few
        M.fit_g([0.1, 0.2, 0.3], [0.01, 0.02, 0.03], kmax=3)
    xs = np.linspace(0.0, 0.45, 12)            # half the half period only
    with pytest.raises(M.ModelError):
        M.fit_g(xs, [_g_known(x) for x in xs], kmax=3)
    with pytest.raises(M.ModelError):          # no rising zero: g > 0 everywhere
        M.g_zero([0.1, 0.01], [0.0, 0.02])


def test_g_zero_takes_the_rising_zero_nearest():
    # g = sin(4 pi (x - 0.05)) / 10: rising zeros at 0.05 and -0.45, falling at -0.2 and 0.3
    a = [0.0, 0.0, -0.1 * math.sin(4 * math.pi * 0.05)]
    b = [0.0, 0.0, 0.1 * math.cos(4 * math.pi * 0.05)]
    assert M.g_zero(a, b, near=0.0) == pytest.approx(0.05, abs=1e-6)
    assert M.g_zero(a, b, near=-0.4) == pytest.approx(-0.45, abs=1e-6)


def test_local_zero():
    xs = [-0.2, -0.1, 0.0, 0.1, 0.4]
    gs = [0.4 * (x + 0.03) for x in xs[:4]] + [-0.01]
    assert M.local_zero(xs, gs, -0.04) == pytest.approx(-0.03, abs=1e-9)
    assert M.local_zero([0.0, 0.05], [0.01, 0.02], 0.0) is None     # no bracket


def test_inj_samples_refuses_close_pulses_and_garbage():
    zc, cs, ws, _, _ = _inj_case(_g_known, n_half=1, deltas=[0.3] * 6)
    with pytest.raises(M.ModelError):          # no crossing between two pulses
        M.inj_samples(zc, cs, ws)
    with pytest.raises(M.ModelError):
        M.inj_samples(zc[:5], cs, ws)
    zz = zc.copy()
    zz[10], zz[11] = zz[11], zz[10]
    with pytest.raises(M.ModelError):
        M.inj_samples(zz, cs, ws)


def test_pulse_centres_known_answer():
    t = np.linspace(0, 2e-9, 20001)
    gb = np.full_like(t, 0.7)
    gb[(t > 0.5e-9) & (t < 0.58e-9)] = 0.0
    gb[(t > 1.2e-9) & (t < 1.3e-9)] = 0.0
    c, w = M.pulse_centres(t, gb, 0.7)
    assert c == pytest.approx([0.54e-9, 1.25e-9], abs=2e-13)
    assert w == pytest.approx([0.08e-9, 0.1e-9], abs=2e-13)
    with pytest.raises(M.ModelError):
        M.pulse_centres(t, np.full_like(t, 0.7), 0.7)


# ---- ring points ----

def _sine_run(segments, dt=1e-12):
    """Stage-1 differential as p0 - p12 with the frequency of each segment [(t0, t1, f)]."""
    t = np.arange(0, segments[-1][1], dt)
    ph = np.zeros_like(t)
    acc = 0.0
    for i in range(1, len(t)):
        f = next(f for a, b, f in segments if a <= t[i] < b or b == segments[-1][1])
        acc += 2 * np.pi * f * dt
        ph[i] = acc
    return {"time": t, "v(p0)": 0.5 + 0.1 * np.sin(ph), "v(p12)": 0.5 - 0.1 * np.sin(ph)}


def test_ring_points_known_answer():
    d = _sine_run([(0, 3e-9, 3.0e9), (3e-9, 6e-9, 2.0e9)])
    sched = [(0, 0.0, 1.0e-9, 3.0e-9), (1, 3.0e-9, 3.5e-9, 6.0e-9)]
    pts = M.ring_points(d, 0.7, sched, 0.35)
    assert pts[0][2] == pytest.approx(3.0e9, rel=1e-4)
    assert pts[1][2] == pytest.approx(2.0e9, rel=1e-4)
    assert [p[0] for p in pts] == [0, 1]


def test_ring_points_refuses_unsettled_and_stopped():
    d = _sine_run([(0, 3e-9, 3.0e9), (3e-9, 6e-9, 2.0e9)])
    with pytest.raises(M.ModelError):          # a window across the change: not settled
        M.ring_points(d, 0.7, [(0, 0.0, 2.0e-9, 4.5e-9)], 0.35)
    flat = dict(d)
    flat["v(p0)"] = np.full_like(d["time"], 0.5)
    flat["v(p12)"] = np.full_like(d["time"], 0.4)
    with pytest.raises(M.ModelError):
        M.ring_points(flat, 0.7, [(0, 0.0, 1e-9, 3e-9)], 0.35)


# ---- sampler, divider ----

def _sampler_run(flip_ps, vdd=0.7, n=49, d=0.4e-12, aim=-8e-12, tc=2e-9 / 3):
    """A sine input and a clock whose offset against the crossing sweeps; q = 1 when the clock
    comes later than flip_ps after the crossing."""
    dt = 0.1e-12
    f = 3e9
    clk_t = 2e-9 + np.arange(n) * tc
    offs = aim + 0.5 * n * d - np.arange(n) * d          # clock - crossing
    t = np.arange(0, clk_t[-1] + tc, dt)
    # input crossings: one rising crossing at clk_t - offs, sine of 3 GHz around it
    diff = np.zeros_like(t)
    clk = np.zeros_like(t)
    q = np.zeros_like(t)
    for k, (tk, ok) in enumerate(zip(clk_t, offs)):
        zr = tk - ok
        sel = (t >= tk - tc / 2) & (t < tk + tc / 2)
        diff[sel] = np.sin(2 * np.pi * f * (t[sel] - zr))
        clk[(t >= tk) & (t < tk + tc / 2)] = vdd
        if ok > flip_ps * 1e-12:
            q[(t >= tk + 50e-12) & (t < tk + tc + 50e-12)] = vdd
    return {"time": t, "v(clk)": clk, "v(inp)": 0.5 + 0.1 * diff, "v(inn)": 0.5 - 0.1 * diff,
            "v(q)": q}


def test_sampler_figures_known_answer():
    r = M.sampler_figures(_sampler_run(-9.6), 0.7)
    assert r["samp_off_ps"] == pytest.approx(9.6, abs=0.25)
    assert r["samp_cq_ps"] == pytest.approx(50.0, abs=1.0)
    r = M.sampler_figures(_sampler_run(-6.0), 0.7)
    assert r["samp_off_ps"] == pytest.approx(6.0, abs=0.25)


def test_sampler_figures_refuses_no_flip():
    d = _sampler_run(-9.6)
    d["v(q)"] = np.zeros_like(d["time"])
    with pytest.raises(M.ModelError):
        M.sampler_figures(d, 0.7)


def _div_run(ratios, T=1 / 3e9, t0=1e-9, dt=1e-12):
    """Input edges every T from t0 - 3T; fb rising at the loads that the ratios give."""
    loads = [1]
    for r in ratios:
        loads.append(loads[-1] + r)
    t = np.arange(0, t0 + (loads[-1] + 4) * T, dt)
    b0 = np.where(((t - (t0 - 3 * T)) % T) < T / 2, 0.7, 0.0)
    b0[t < t0 - 3 * T] = 0.0
    fb = np.zeros_like(t)
    for L in loads:
        te = t0 + L * T + 40e-12
        fb[(t >= te) & (t < te + 3 * T)] = 0.7
    return {"time": t, "v(b0)": b0, "v(fb)": fb}


def test_div_figures_known_answer():
    T = 1 / 3e9
    # edges counted from t0: load at muxo edge 1 means the edge at t0 + 1 T
    d = _div_run([8, 9, 10, 11, 12])
    ratios, ok = M.div_figures(d, 0.7, 1e-9, T)
    assert ok == 5 and ratios == {8: 8, 9: 9, 10: 10, 11: 11, 12: 12}
    d = _div_run([8, 9, 11, 11, 12])          # a decode slip: N = 10 divides by 11
    ratios, ok = M.div_figures(d, 0.7, 1e-9, T)
    assert ok == 4 and ratios[10] == 11


# ---- worst, figures of the model runs, parse ----

def test_worst_both_orders_and_empty():
    assert M.worst([1.0, -5.0, 3.0]) == -5.0
    assert M.worst([3.0, -5.0, 1.0]) == -5.0
    assert M.worst([2.0, 7.0], key=lambda x: x) == 7.0
    assert M.worst([7.0, 2.0], key=lambda x: x) == 7.0
    with pytest.raises(M.ModelError):
        M.worst([])


def test_cold_and_relock_figures_pick_the_worst():
    a = {"x": {"cold_start_ns": 2400.0, "cold_start_ok": 1.0},
         "y": {"cold_start_ns": 2900.0, "cold_start_ok": 1.0}}
    b = {"y": a["y"], "x": a["x"]}
    assert M.cold_figures(a)["cold_start_us"] == pytest.approx(2.9)
    assert M.cold_figures(b)["cold_start_us"] == pytest.approx(2.9)
    # a run that ended in cal_fail after 1 us counts at the time-out, not at 1 us
    a["x"] = {"cold_start_ns": 1000.0, "cold_start_ok": 0.0}
    f = M.cold_figures(a)
    assert f["cold_start_fails"] == 1
    assert f["cold_start_us"] == pytest.approx(M.COLD_TIMEOUT_NS / 1e3)
    nf = len(M.LOSS_FRACS)
    r = {"relock_n8": dict({f"relock_ns_f{i}": 60.0 for i in range(nf)}, cold_start_ok=1.0),
         "relock_n12": dict({f"relock_ns_f{i}": 40.0 for i in range(nf)}, cold_start_ok=1.0),
         "loss1us_n12": {"relock_ns_f0": 900.0, "cold_start_ok": 1.0}}
    r["relock_n8"]["relock_ns_f3"] = 150.0
    assert M.relock_figures(r)["relock_ns"] == 150.0
    r2 = dict(reversed(list(r.items())))
    assert M.relock_figures(r2)["relock_ns"] == 150.0
    # a relock run whose cold start failed counts at the watch
    r["relock_n12"] = {"cold_start_ns": 1000.0, "cold_start_ok": 0.0}
    f = M.relock_figures(r)
    assert f["relock_ns"] == M.RELOCK_WATCH_NS and f["relock_fails"] == 1
    with pytest.raises(M.ModelError):        # a figure missing
        M.relock_figures({"relock_n8": {"cold_start_ok": 1.0, "relock_ns_f0": 1.0}})


def test_parse_figures():
    f = M.parse_figures("- V e r i l a t i o n\ncold_start_ns = 2476.000\nedge 1 2 3\n", "x")
    assert f == {"cold_start_ns": 2476.0}
    with pytest.raises(M.ModelError):
        M.parse_figures("cold_start_ns = 24x\n", "x")
    with pytest.raises(M.ModelError):
        M.parse_figures("something else\n", "x")


# ---- loop bandwidth, netlist values ----

def test_loop_bw_known_answer():
    # the design point of the loop filter (doc/loop-design.md): fc 5.0 MHz, 62.7 degrees
    bw, pm = M.loop_bw_of(20.76e-6, 18.7e9, 1032.0, 127.2e-12, 7.95e-12, 12)
    assert bw == pytest.approx(5.0, abs=0.02)
    assert pm == pytest.approx(62.7, abs=0.2)
    # twice the pump current: about sqrt(2) .. 2 times the bandwidth, never the same
    bw2, _ = M.loop_bw_of(2 * 20.76e-6, 18.7e9, 1032.0, 127.2e-12, 7.95e-12, 12)
    assert 6.5 < bw2 < 10.5
    with pytest.raises(M.ModelError):
        M.loop_bw_of(-1e-6, 18.7e9, 1032.0, 127.2e-12, 7.95e-12, 12)


def test_spice_value_and_lpf_from_netlist():
    assert M.spice_value("{1.03k*rscale}", {"rscale": 1.15}) == pytest.approx(1184.5)
    assert M.spice_value("128p", {}) == pytest.approx(128e-12)
    assert M.spice_value("{3.7e-15*cscale}", {"cscale": 0.9}) == pytest.approx(3.33e-15)
    for bad in ("{1k*nokit}", "{1k**2}", "{__import__}", "12q"):
        with pytest.raises(M.ModelError):
            M.spice_value(bad, {"rscale": 1.0})
    net = (".subckt lpf vout pre vpre vss\nR1 vout nz {1.03k*rscale}\nC1 nz vss {128p*cscale}\n"
           "C2 vout vss {8p*cscale}\nNsv vout pre vpre vss nmos_slvt l=20n nfin=128\n"
           "Cw1 nz vss {cwire}\n.ends lpf\n")
    v = M.lpf_from_netlist(net, 0.85, 0.9)
    assert v == pytest.approx({"lpf_r_ohm": 875.5, "lpf_c1_f": 115.2e-12, "lpf_c2_f": 7.2e-12})
    with pytest.raises(M.ModelError):
        M.lpf_from_netlist(net.replace("C2 vout", "C2 other"), 1.0, 1.0)
    with pytest.raises(M.ModelError):
        M.lpf_from_netlist("* nothing\n", 1.0, 1.0)


def test_read_print_table(tmp_path):
    p = tmp_path / "t.txt"
    p.write_text("Index   v-sweep   i(vmu)  i(vmd)\n0\t0.25\t1e-5\t-2e-5\n1\t0.35\t1.1e-5\t-2.1e-5\n")
    t = M.read_print_table(str(p), ["i(vmu)", "i(vmd)"])
    assert list(t["i(vmd)"]) == [-2e-5, -2.1e-5]
    p.write_text("Index v i\n0\t0.25\tx\n")
    with pytest.raises(M.ModelError):
        M.read_print_table(str(p), ["i"])
    with pytest.raises(M.ModelError):
        M.read_print_table(str(tmp_path / "none.txt"), ["i"])


def test_read_print_table_in_blocks(tmp_path):
    # ngspice splits a wide print into blocks of columns, each under its own header
    p = tmp_path / "w.txt"
    blk = ("  * title\n----\nIndex   v-sweep   i(a)  i(b)\n----\n0\t0.25\t1.0\t2.0\n"
           "1\t0.35\t3.0\t4.0\n\n  * title\n----\nIndex   v-sweep   i(c)\n----\n"
           "0\t0.25\t5.0\n1\t0.35\t6.0\n")
    p.write_text(blk)
    t = M.read_print_table(str(p), ["i(a)", "i(b)", "i(c)"])
    assert list(t["i(c)"]) == [5.0, 6.0] and list(t["i(b)"]) == [2.0, 4.0]
    with pytest.raises(M.ModelError):
        M.read_print_table(str(p), ["i(a)", "i(d)"])           # a column missing
    p.write_text(blk.replace("1\t0.35\t6.0\n", ""))
    with pytest.raises(M.ModelError):
        M.read_print_table(str(p), ["i(a)", "i(c)"])           # a row missing


# ---- the plant itself (Verilator build, held codes) ----

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


@pytest.fixture(scope="module")
def held_model(tmp_path_factory):
    import shutil
    import subprocess
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not installed: the model's tests cannot run")
    obj = tmp_path_factory.mktemp("vm")
    cmd = (["verilator"] + M.VERILATOR_FLAGS + ["-Mdir", str(obj), "-o", "vmodel"]
           + M.MODEL_SV)
    r = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout[-2000:] + r.stderr[-2000:]
    return str(obj / "vmodel")


def _held_run(exe, params, args, tmp_path, name="run"):
    return M.run_model(exe, os.path.join(ROOT, params), ["logic=held"] + args, name,
                       str(tmp_path))


def _vctrl_3ghz(p, band=3):
    lo, hi = 0.30, 0.40
    for _ in range(60):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if M.ring_f_hz(p, band, mid) > 3e9 else (lo, mid)
    return lo


def test_plant_pump_alone_locks_with_its_static_offset(held_model, tmp_path):
    # typed tt: the pump alone pulls a 25 ps late start in; it settles where the PFD's charge
    # at zero offset (0.085 fC sunk a comparison) and the pump's mismatch balance: fb early
    p = M.read_params(os.path.join(ROOT, "model/params_tt_typed.txt"))
    v = _vctrl_3ghz(p)
    f = _held_run(held_model, "model/params_tt_typed.txt",
                  ["n=12", "band=3", f"vctrl={v:.6f}", "err=25", "inj=0", "tstop=3000"],
                  tmp_path)
    assert f["f_end_ghz"] == pytest.approx(3.0, abs=2e-5)
    assert f["pulses"] == 0 and f["trips"] == 0
    # 0.085 fC sunk a comparison (UP side) is balanced by DN lasting longer: fb late by
    # q0 / Idn plus the mismatch's share; the typed figures give about -3.9 ps (ring early)
    assert -5.0 < f["bal_end_ps"] < -3.0


def test_plant_refuses_a_garbled_parameter_file(held_model, tmp_path):
    bad = tmp_path / "bad.txt"
    text = open(os.path.join(ROOT, "model/params_tt_typed.txt")).read()
    bad.write_text(text.replace("lpf_c2_f 0", "lpf_c2_f zero"))
    with pytest.raises(M.ModelError):
        M.run_model(held_model, str(bad), ["logic=held", "tstop=10"], "bad", str(tmp_path))
    bad.write_text("\n".join(line for line in text.splitlines()
                             if not line.startswith("pfd_det_ps")))
    with pytest.raises(M.ModelError):
        M.run_model(held_model, str(bad), ["logic=held", "tstop=10"], "bad2", str(tmp_path))


def test_operating_point_known_answer():
    p, _ = M.fit_ring(_ring_points(), deg=3, weights="bits")
    # the band that reaches 2.5 GHz nearest the window's middle, and its vctrl
    band, v = M.operating_point(p, 2.5e9)
    assert M.ring_f_hz(p, band, v) == pytest.approx(2.5e9, rel=1e-9)
    mids = []
    for b in range(16):
        lo, hi = M.ring_f_hz(p, b, 0.41), M.ring_f_hz(p, b, 0.29)
        if lo <= 2.5e9 <= hi:
            mids.append(b)
    assert band in mids
    with pytest.raises(M.ModelError):              # beyond every band
        M.operating_point(p, 50e9)


def test_run_deck_retry_shrinks_the_step_on_timestep_failures_only(monkeypatch):
    calls = []

    def fake(c, name, text):
        calls.append(text)
        if len(calls) < 3:
            raise M.ModelError(f"{name}: doAnalyses: TRAN:  Timestep too small; time = 1e-10")
        return "ok"

    monkeypatch.setattr(M, "run_deck", fake)
    step = M.run_deck_retry(None, "x", lambda st: f"step {st:.4e}", 4e-12)
    assert step == pytest.approx(4e-12 * M.STEP_SHRINK ** 2)
    assert calls == [f"step {4e-12:.4e}", f"step {3e-12:.4e}", f"step {2.25e-12:.4e}"]

    def other(c, name, text):
        raise M.ModelError(f"{name}: Dynamic gmin stepping failed")

    monkeypatch.setattr(M, "run_deck", other)
    with pytest.raises(M.ModelError):          # any other failure fails at once
        M.run_deck_retry(None, "y", lambda st: "t", 4e-12)


# ---- the step response (the loop bench's model_agreement) ----

def _xfer(f, beta, x0):
    """fit_transfer's form of shift(x) = beta (T/2) / (2 pi) sin(4 pi f (x - x0)) (s)."""
    w = 2 * math.pi * f
    amp = beta * (0.5 / f) / (2 * math.pi)
    return dict(c0=0.0, a1=amp * math.cos(2 * w * x0), b1=-amp * math.sin(2 * w * x0),
                a2=0.0, b2=0.0, x0=x0)


def _probes(u_ps, n=12, phi0=0.999, f_ghz=3.0):
    """Probes of a ring at N x 250 MHz whose output timing is u_ps (ps, later positive)."""
    t_out = 1e3 / (n * 0.25)
    return [(k, 2000.0 + 4000.0 * k, phi0 + n * k - (u - u_ps[0]) / t_out, 0.35, f_ghz)
            for k, u in enumerate(u_ps)]


def test_step_figures_known_answer():
    u = [float(k) for k in range(20)]                   # the output 1 ps later each edge
    r = M.step_figures(_probes(u), 12, 25.0)
    assert r["u_ps"] == pytest.approx(u, abs=1e-6)
    assert r["remaining_ps"] == pytest.approx([25.0 - k for k in range(20)], abs=1e-6)
    assert r["settled_ps"] == pytest.approx([k - 14.5 for k in range(20)], abs=1e-6)
    # the output earlier each edge: the remaining error grows (a swapped sign shows)
    r = M.step_figures(_probes([-x for x in u]), 12, 25.0)
    assert r["remaining_ps"][5] == pytest.approx(30.0, abs=1e-6)
    # N = 8: the whole periods counted at 8 a reference period (a wrong N is 83 ps off)
    r = M.step_figures(_probes(u, n=8, f_ghz=2.0), 8, 25.0)
    assert r["u_ps"] == pytest.approx(u, abs=1e-6)


def test_step_figures_refuses_missing_and_garbled():
    p = _probes([0.0] * 20)
    with pytest.raises(M.ModelError):
        M.step_figures(p[:10], 12, 25.0)                 # too few edges
    with pytest.raises(M.ModelError):
        M.step_figures(p[:5] + p[6:], 12, 25.0)          # an edge missing
    q = list(p)
    q[3] = (3, q[3][1], float("nan"), 0.35, 3.0)
    with pytest.raises(M.ModelError):
        M.step_figures(q, 12, 25.0)


def test_parse_step_log():
    text = "\n".join([f"probe {k} {2000 + 4000 * k:.4f} {12 * k:.6f} 0.35 3.0" for k in range(3)]
                     + ["edge 0 4.0 -24.0 0.4 0.35 3.0 0.0 0.0 0", "pulses = 1"])
    probes, trace = M.parse_step_log(text, "t", 3)
    assert probes[2][2] == pytest.approx(24.0) and trace[0][2] == pytest.approx(-24.0)
    with pytest.raises(M.ModelError):
        M.parse_step_log(text, "t", 4)                   # a probe missing
    with pytest.raises(M.ModelError):
        M.parse_step_log(text.replace("probe 1 6000.0000 12.000000", "probe 1 6000.0000 x"),
                         "t", 3)
    with pytest.raises(M.ModelError):
        M.parse_step_log(text.replace("edge 0 4.0", "edge 0 4.0 5.0 6.0"), "t", 3)


def test_agreement_pct_known_answer_both_orders_and_garbage():
    m = [-25.0, -15.0, -8.0, -4.0]
    t = [-25.0, -16.0, -4.0, -4.5]
    assert M.agreement_pct(m, t, -25.0) == pytest.approx(16.0)
    assert M.agreement_pct(t, m, 25.0) == pytest.approx(16.0)
    assert M.agreement_pct(m[::-1], t[::-1], 25.0) == pytest.approx(16.0)
    for bad in ((m, t[:3], 25.0), (m, t, 0.0), (m, [1.0, float("nan"), 0, 0], 25.0), ([], [], 1)):
        with pytest.raises(M.ModelError):
            M.agreement_pct(*bad)


def test_step_params_ring_and_injection():
    f, x0 = 3.0e9, -4.5e-12
    P = M.step_params(12, f, -9.8e9, 0.34, _xfer(f, 0.33, x0), x0, 21e-6, 20e-6,
                      (1030.0, 128e-12, 8e-12))
    assert M.ring_f_hz(P, 3, 0.34) == pytest.approx(f, rel=1e-9)
    kv = (M.ring_f_hz(P, 3, 0.341) - M.ring_f_hz(P, 3, 0.339)) / 0.002
    assert kv == pytest.approx(-9.8e9, rel=1e-3)        # sign kept
    # g(x) = shift / (T/2): zero at x0, rising with slope 2 pi beta / (2 pi) = beta per half
    # period of offset over a half period of shift
    half = 0.5 / f

    def g(xh):
        a, b = P["inj_a"], P["inj_b"]
        return sum(a[k] * math.cos(2 * math.pi * k * xh) + b[k] * math.sin(2 * math.pi * k * xh)
                   for k in range(3))
    xh0 = x0 / half
    assert P["inj_x0"][1] == pytest.approx(xh0)
    assert g(xh0) == pytest.approx(0.0, abs=1e-12)
    assert (g(xh0 + 1e-4) - g(xh0 - 1e-4)) / 2e-4 == pytest.approx(0.33, rel=1e-4)
    assert g(xh0 + 0.25) == pytest.approx(0.33 / (2 * math.pi), rel=1e-6)   # later: positive
    # the pulse placed x0 after port 0's crossing at the balance, after the DCDL
    d = P["dcdl_ps"][0] + P["phbuf_ps"] + P["pmux_ps"][0] + P["div_ps"]
    off = (P["pgen_centre_ps"] + d - x0 * 1e12) / (half * 1e12)
    assert off == pytest.approx(round(off), abs=1e-9) and P["pgen_centre_ps"] >= 20.0
    assert P["cp_iup_ua"][:3] == pytest.approx([21.0] * 3)
    assert P["cp_idn_ua"][9:12] == pytest.approx([20.0] * 3)


def test_step_params_and_start_refuse_garbage():
    f = 3.0e9
    args = [12, f, -9.8e9, 0.34, _xfer(f, 0.33, 0.0), 0.0, 21e-6, 21e-6, (1030.0, 128e-12, 8e-12)]
    for i, bad in ((0, 13), (2, 0.0), (3, float("nan")), (4, {"c0": 0.0}), (6, [1e-6, 2e-6]),
                   (8, (1030.0, -1.0, 8e-12))):
        a = list(args)
        a[i] = bad
        with pytest.raises(M.ModelError):
            M.step_params(*a)
    P = M.step_params(*args)
    good = {"n": 12, "band": 3, "icp": 0, "vctrl": 0.34, "err_ps": 0.0}
    for change in ({"err_ps": None}, {"n": 7}, {"sel": 5}, {"band": 16}, {"err_ps": 200.0}):
        st = dict(good)
        for k, v in change.items():
            if v is None:
                del st[k]
            else:
                st[k] = v
        with pytest.raises(M.ModelError):
            M._step_args(P, st, True, 25.0, 20)
    with pytest.raises(M.ModelError):
        M._step_args(P, good, True, 0.0, 20)             # no step
    args, st = M._step_args(P, dict(good, vctrl=None, f_hz=f) if False else
                            {k: v for k, v in dict(good, f_hz=f).items() if k != "vctrl"},
                            True, 25.0, 20)
    assert st["vctrl"] == pytest.approx(0.34, abs=1e-6)  # solved from f_hz on the model's ring


def test_step_response_injection_alone_known_answer(held_model, tmp_path):
    # the ring at N x 250 MHz, the pulse at the no-shift point at the balance, the pump off:
    # each pulse moves the ring by the transfer at the error, e -> e - beta h / (2 pi)
    # sin(2 pi e / h), h = T/2 (about (1 - beta) e for a small error), from e = -25 ps
    f, x0, beta = 3.0e9, -4.5e-12, 0.33
    P = M.step_params(12, f, -9.8e9, 0.34, _xfer(f, beta, x0), x0, 21e-6, 21e-6,
                      (1030.0, 128e-12, 8e-12))
    st = {"n": 12, "band": 3, "icp": 0, "vctrl": 0.34, "err_ps": 0.0, "cp": 0}
    r = M.step_response(P, st, True, wd=str(tmp_path), exe=held_model)
    h = 0.5e12 / f
    e = [-25.0]
    for _ in range(19):
        e.append(e[-1] - beta * h / (2 * math.pi) * math.sin(2 * math.pi * e[-1] / h))
    want = np.array(e) - np.mean(e[-10:])
    assert r["settled_ps"] == pytest.approx(want, abs=0.01)
    assert r["u_ps"][1] == pytest.approx(e[1] + 25.0, abs=0.01)
    assert r["pfd_err_ps"][1] == pytest.approx(-25.0, abs=0.05)   # fb 25 ps before refi
    # injection off, pump off: nothing corrects the step
    r = M.step_response(P, st, False, wd=str(tmp_path), exe=held_model)
    assert r["remaining_ps"] == pytest.approx([25.0] * 20, abs=0.02)
    # injection off, pump on: DN first (fb early), vctrl rises, the ring slows, the output
    # catches up (the remaining error falls)
    r = M.step_response(P, dict(st, cp=1), False, wd=str(tmp_path), exe=held_model)
    assert r["vctrl_v"][5] > r["vctrl_v"][0] + 1e-5
    assert r["remaining_ps"][19] < 24.0
    assert np.all(np.diff(r["remaining_ps"][2:]) < 0)


def test_fit_g_through_known_answer_and_constraint():
    # an order-3 shape with its rising zero at x0: recovered, and g(x0) = 0 holds exactly
    x0 = -0.045
    a_t = [0.01, -0.02, 0.015, -0.005]
    b_t = [0.0, 0.05, 0.01, 0.004]
    a_t[0] -= float(M.g_of(a_t, b_t, x0))
    xs = np.array([-0.30, -0.11, -0.08, -0.056, 0.069, 0.11, 0.28, 0.49])
    gs = M.g_of(a_t, b_t, xs)
    a, b, resid = M.fit_g_through(xs, gs, x0, 3)
    assert resid < 1e-12
    assert a == pytest.approx(a_t, abs=1e-9) and b == pytest.approx(b_t, abs=1e-9)
    # noisy samples: the constraint still holds exactly
    a, b, resid = M.fit_g_through(xs, gs + 0.002 * np.cos(7 * xs), x0, 2)
    assert float(M.g_of(a, b, x0)) == pytest.approx(0.0, abs=1e-12) and resid > 0
    assert M.rising_zeros(a_t, b_t) == pytest.approx([x0], abs=1e-4)


def test_fit_g_through_refuses_garbage():
    xs = np.linspace(-0.4, 0.4, 8)
    with pytest.raises(M.ModelError):
        M.fit_g_through(xs[:6], xs[:6], 0.0, 3)          # 6 samples for 7 coefficients
    with pytest.raises(M.ModelError):
        M.fit_g_through(xs, np.where(xs > 0, np.nan, xs), 0.0, 2)
    with pytest.raises(M.ModelError):
        M.fit_g_through(xs, xs[:7], 0.0, 2)


def test_sample_rising_changes_counts_around_the_half_period():
    xs = [-0.3, -0.1, 0.06, 0.2, 0.44]
    assert M.sample_rising_changes(xs, [0.01, -0.02, 0.03, 0.08, -0.01]) == 2   # one across the wrap
    assert M.sample_rising_changes(xs[::-1], [-0.01, 0.08, 0.03, -0.02, 0.01]) == 2  # any order
    assert M.sample_rising_changes(xs, [-0.03, -0.02, 0.03, 0.08, 0.01]) == 1


def _stage1_figures(ok):
    ratios = {8: 8, 9: 11, 10: 8, 11: 11, 12: 12} if ok < 5 else {n: n for n in (8, 9, 10, 11, 12)}
    F = {"dcdl_range_ps": 30.0, "dcdl_step_max_ps": 1.2, "dcdl_monotonic": 1,
         "div_ratios_ok": ok, "div_ratios": ratios, "pmux_spread_ps": 1.0, "fcnt_ratio": 1.0,
         "ring_fit_err_pct": 0.1, "ring_check_err_pct": 0.1, "pfd_trip_ps": 150.0,
         "pgen_half_ps": 40.0}
    return F


@pytest.mark.parametrize("ok, stops", [(3, True), (5, False)])
def test_measure_corner_stops_on_a_divider_that_misses_a_ratio(monkeypatch, ok, stops):
    later, ran = [], []
    F = _stage1_figures(ok)
    monkeypatch.setattr(M, "stage1_jobs", lambda c: ([("clk", "a"), ("div", "b"), ("dcdl", "c")],
                                                     {}))
    monkeypatch.setattr(M, "run_decks", lambda c, jobs: ran.append([j[0] for j in jobs]) or {})
    monkeypatch.setattr(M, "div_results", lambda c, ctx: {k: F[k] for k in
                                                          ("div_ratios", "div_ratios_ok")})
    monkeypatch.setattr(M, "stage1_results", lambda c, ctx: ({}, F))
    monkeypatch.setattr(M, "stage2", lambda c, P: later.append("stage2") or {})
    monkeypatch.setattr(M, "stage2_results", lambda c, P, plans: {})
    if stops:
        with pytest.raises(M.DividerStop, match="9: 11, 10: 8"):
            M.measure_corner(None, log=lambda s: None)
        assert later == [] and ran == [["div"]]          # no other block deck ran
    else:
        M.measure_corner(None, log=lambda s: None)
        assert later == ["stage2"] and ran == [["div"], ["clk", "dcdl"]]


def test_block_lines_after_a_divider_stop_print_the_divider_alone():
    assert M.block_lines({"div_ratios_ok": 3, "div_ratios": {8: 8}}) == ["div_ratios_ok = 3"]
    with pytest.raises(KeyError):
        M.block_lines({"div_ratios": {8: 8}})           # no figure at all: no line is made up


def test_bench_prints_the_block_figures_and_stops_on_a_divider_slip(monkeypatch, capsys):
    monkeypatch.setattr(M, "Corner", lambda: None)
    monkeypatch.setattr(M, "measure_corner",
                        lambda c: (_ for _ in ()).throw(M.DividerStop(_stage1_figures(3))))
    monkeypatch.setattr(M, "model_stage", lambda *a: pytest.fail("the model ran"))
    assert M.bench() == 0
    out = capsys.readouterr().out
    assert "div_ratios_ok = 3" in out and "dcdl_range_ps = 30.0000" in out
    assert "cold_start_us" not in out and "stopped after its divider deck" in out


# ---- the sampler's decision with the pulse on (pulse_decisions, samp_pulse_window) ----

def _decision_run(pulses, T=1 / 3e9, vdd=0.7, samp_lead=6e-12, width=80e-12, q_mid=False,
                  no_samp_for=None):
    """A ring's stage 1 as a sine of period T (rising crossings at k T), and for each pulse
    (centre, q): gb low for `width` around the centre, samp rising samp_lead before it, q
    stepping to its value 50 ps after samp (mid-level for q_mid)."""
    dt = 0.5e-12
    t = np.arange(0, 8e-9, dt)
    diff = 0.2 * np.sin(2 * np.pi * t / T)
    gb = np.full_like(t, vdd)
    samp = np.zeros_like(t)
    q = np.zeros_like(t)
    for i, (c, qv) in enumerate(pulses):
        gb[(t > c - width / 2) & (t < c + width / 2)] = 0.0
        if i != no_samp_for:
            s = c - samp_lead
            samp[(t > s) & (t < s + 100e-12)] = vdd
        level = 0.5 * vdd if q_mid else (vdd if qv else 0.0)
        q[t > c - samp_lead + 50e-12] = level
    zr = M.M.crossings(t, diff, 0.0, "rise")
    zc = np.sort(np.concatenate([zr, M.M.crossings(t, diff, 0.0, "fall")]))
    cs, ws = M.pulse_centres(t, gb, vdd)
    return t, samp, q, zr, zc, cs, ws, T / 2


def test_pulse_decisions_known_answer():
    T = 1 / 3e9
    # pulse A 20 ps before a rising crossing (at 3 T), read 1: inside the pulse the decision
    # (samp + 9 ps, 17 ps before the crossing) would read 0 on the undisturbed ring
    # pulse B 20 ps before a falling crossing (at 9.5 T), read 0; undisturbed 1
    # pulse C 15 ps after a rising crossing (at 15 T), read 1, as the ring would
    pulses = [(3 * T - 20e-12, 1), (9.5 * T - 20e-12, 0), (15 * T + 15e-12, 1)]
    t, samp, q, zr, zc, cs, ws, half = _decision_run(pulses)
    d = M.pulse_decisions(t, samp, q, zr, zc, cs, ws, half, 9e-12, 0.7)
    assert len(d) == 3
    assert d[0]["x"] == pytest.approx(-20e-12 / half, abs=0.01)
    assert d[0]["rising"] and d[0]["inside"] and d[0]["q"] and not d[0]["q_free"]
    assert d[1]["x"] == pytest.approx(-20e-12 / half, abs=0.01)
    assert not d[1]["rising"] and not d[1]["q"] and d[1]["q_free"]
    assert d[2]["x"] == pytest.approx(15e-12 / half, abs=0.01)
    assert d[2]["rising"] and d[2]["q"] and d[2]["q_free"]
    # a decision instant far past the pulse's end is not inside it
    d = M.pulse_decisions(t, samp, q, zr, zc, cs, ws, half, 60e-12, 0.7)
    assert not any(x["inside"] for x in d)


def test_pulse_decisions_refuse_undecided_q_and_missing_samp():
    T = 1 / 3e9
    pulses = [(3 * T - 20e-12, 1), (9.5 * T - 20e-12, 0)]
    with pytest.raises(M.ModelError, match="undecided"):
        M.pulse_decisions(*_decision_run(pulses, q_mid=True), 9e-12, 0.7)
    with pytest.raises(M.ModelError, match="no samp edge"):
        M.pulse_decisions(*_decision_run(pulses, no_samp_for=1), 9e-12, 0.7)


def _dec(x, rising, q, q_free, inside=True):
    return {"x": x, "rising": rising, "inside": inside, "q": q, "q_free": q_free}


def test_samp_pulse_window_known_answer_both_orders():
    recs = [_dec(-0.14, True, True, False),      # clamped (reads the rising crossing)
            _dec(-0.08, False, False, True),     # clamped (falling)
            _dec(-0.25, True, False, False),     # free: reads the ring, not the crossing
            _dec(-0.31, False, True, True),      # free
            _dec(0.10, True, True, True),        # the two readings agree: tells nothing
            _dec(-0.40, True, True, False, inside=False)]   # outside the pulse: not counted
    for order in (recs, recs[::-1]):
        x, cl, fr = M.samp_pulse_window(order)
        assert (cl, fr) == (2, 2)
        assert x == pytest.approx(0.5 * (0.14 + 0.25))


def test_samp_pulse_window_none_clamped_and_no_single_window():
    x, cl, fr = M.samp_pulse_window([_dec(-0.1, True, False, False)])
    assert (x, cl, fr) == (0.0, 0, 1)
    x, cl, fr = M.samp_pulse_window([_dec(-0.12, True, True, False)])
    assert (x, cl, fr) == (pytest.approx(0.12), 1, 0)
    with pytest.raises(M.ModelError, match="no single window"):
        M.samp_pulse_window([_dec(-0.2, True, True, False), _dec(-0.1, False, True, True)])


def _relock(off, lock, end, te, ok=1):
    return {"cold_start_ok": ok, "trim_inj_off_ps": off, "trim_dcdl_lock": lock,
            "trim_dcdl_end": end, "trim_end": te}


def test_trim_figures_known_answer_both_orders():
    runs = [("relock_n8", _relock(-6.5, 22, 21, 0)), ("relock_n12", _relock(4.0, 29, 26, 1)),
            ("loss1us_n12", _relock(99.0, 0, 31, 1))]         # not a relock_nN run: not counted
    for order in (runs, runs[::-1]):
        f = M.trim_figures(dict(order))
        assert f == {"trim_inj_err_ps": 6.5, "trim_code_move": 3, "trim_ends": 1}


def test_trim_figures_unlocked_gives_none_and_missing_fails():
    assert M.trim_figures({"relock_n8": _relock(1.0, 3, 3, 0, ok=0),
                           "relock_n9": _relock(1.0, 3, 3, 0)}) == {}
    r = _relock(1.0, 3, 3, 0)
    del r["trim_dcdl_end"]
    with pytest.raises(M.ModelError, match="trim_dcdl_end"):
        M.trim_figures({"relock_n8": r})


def _cold(g, code, band=3, vc=0.33, ok=1):
    return {"cold_start_ok": ok, "gain_g": g, "icp_end": code, "band_end": band,
            "vctrl_end_v": vc}


def _rule(g, n):
    return 2 if 12 * g < 14 * n else 1          # two codes, T1 = 14


def _bw_at(band, vc, code):
    return {1: 4.2, 2: 6.3}[code] * (1.0 if band == 3 else 0.9)


def test_count_bw_figures_known_answer_both_orders():
    # G 12 reads code 2 at 11, 12, 13 (6.3 MHz); G 13 at 14 gives code 1 (4.2 MHz); band 4
    # scales by 0.9: 5.67 and 3.78 MHz. Farthest from 5 MHz as a ratio: 3.78 (x 0.756) against
    # 6.3 (x 1.26); a run at N = 8 is not counted
    runs = [("cold_n12_o0", _cold(12, 2)), ("cold_n12_o1", _cold(13, 2, band=4)),
            ("cold_n8_o0", _cold(30, 1, band=9))]
    for order in (runs, runs[::-1]):
        f, note = M.count_bw_figures(dict(order), _bw_at, rule=_rule)
        assert f["loop_bw_count_mhz"] == pytest.approx(3.78)
        assert f["loop_bw_count_lo_mhz"] == pytest.approx(3.78)
        assert f["loop_bw_count_hi_mhz"] == pytest.approx(6.3)
        assert note == "cold_n12_o1: G read 13, at G = 14 code 1"
    # one start only: the high side is the worst
    f, note = M.count_bw_figures({"cold_n12_o0": _cold(12, 2)}, _bw_at, rule=_rule)
    assert f["loop_bw_count_mhz"] == pytest.approx(6.3) and "G read 12" in note


def test_count_bw_figures_unlocked_none_and_garbled_fails():
    f, note = M.count_bw_figures({"cold_n12_o0": _cold(12, 2), "cold_n12_o1": _cold(12, 2, ok=0)},
                                 _bw_at, rule=_rule)
    assert f == {} and "did not lock" in note
    with pytest.raises(M.ModelError, match="no cold start"):
        M.count_bw_figures({"cold_n8_o0": _cold(12, 2)}, _bw_at, rule=_rule)
    r = _cold(12, 2)
    del r["gain_g"]
    with pytest.raises(M.ModelError, match="gain_g"):
        M.count_bw_figures({"cold_n12_o0": r}, _bw_at, rule=_rule)
    # the run's code is not the rule's at its own G: the rule is not the logic's
    with pytest.raises(M.ModelError, match="rule gives 2"):
        M.count_bw_figures({"cold_n12_o0": _cold(12, 1)}, _bw_at, rule=_rule)
