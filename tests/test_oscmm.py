"""Tests of scripts/oscmm.py (the oscillator mismatch bench): its measurement, its mismatch
writer and its flattener. Signals are made here with known answers; no simulator runs."""

import math
import re
import os
import subprocess
import sys

import numpy as np
import pytest

import measure
import oscmm

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
T = 1.0 / 3.0e9          # 3.0 GHz
STEP = T / 24
N_CYC = 8


def edges(offsets=None, n=N_CYC, t_start=0.2e-9, period=T):
    """Rising edges of the 24 ports by port index: port k at k T/24 + offsets[k], n cycles."""
    off = np.zeros(24) if offsets is None else np.asarray(offsets, dtype=float)
    return [t_start + k * period / 24 + off[k] + period * np.arange(n) for k in range(24)]


def window(period=T, n=N_CYC, t_start=0.2e-9):
    return t_start, t_start + n * period


# ---------------------------------------------------------------------------------------------
# spacing by port index: known answers


def test_even_spacing_gives_zero():
    errs, per = oscmm.spacing_errors(edges(), *window())
    assert per == pytest.approx(T, rel=1e-12)
    assert np.max(np.abs(errs)) < 1e-18


@pytest.mark.parametrize("d", [2e-12, -2e-12])   # port 7 late, then early
def test_one_phase_moved_both_ways(d):
    off = np.zeros(24)
    off[7] = d
    errs, _ = oscmm.spacing_errors(edges(off), *window())
    # the interval 6 -> 7 grows by d, the interval 7 -> 8 shrinks by d; nothing else moves
    assert errs[6] == pytest.approx(d, abs=1e-16)
    assert errs[7] == pytest.approx(-d, abs=1e-16)
    others = np.delete(errs, [6, 7])
    assert np.max(np.abs(others)) < 1e-16
    k, e = oscmm.worst_port(errs)
    assert k == 6 and e == pytest.approx(abs(d), rel=1e-9)


@pytest.mark.parametrize("d", [1.5e-12, -1.5e-12])
def test_wrap_port23_to_port0_one_period_on(d):
    off = np.zeros(24)
    off[0] = d                     # port 0 moved: 23 -> 0 (one period on) and 0 -> 1 change
    errs, _ = oscmm.spacing_errors(edges(off), *window())
    assert errs[23] == pytest.approx(d, abs=1e-16)
    assert errs[0] == pytest.approx(-d, abs=1e-16)


@pytest.mark.parametrize("a,b", [(3, 10), (10, 3)])
def test_worst_port_unequal_both_orders(a, b):
    errs = np.zeros(24)
    errs[a] = 1.0e-12
    errs[b] = -2.5e-12
    k, e = oscmm.worst_port(errs)
    assert k == b and e == pytest.approx(2.5e-12)


def test_worst_port_rejects_garbled():
    with pytest.raises(measure.MeasureError):
        oscmm.worst_port(np.zeros(23))
    with pytest.raises(measure.MeasureError):
        oscmm.worst_port(np.full(24, np.nan))


def test_wrong_port_order_is_not_sorted_away():
    e = edges()
    e[5], e[6] = e[6], e[5]        # ports 5 and 6 swapped on the wires
    errs, _ = oscmm.spacing_errors(e, *window())
    k, worst = oscmm.worst_port(errs)
    # 5 -> 6 now runs back one step, so it waits a period less one step: 22 steps late
    assert k == 5
    assert worst == pytest.approx(T - 2 * STEP, rel=1e-9)
    assert errs[4] == pytest.approx(STEP, rel=1e-9)
    assert errs[6] == pytest.approx(STEP, rel=1e-9)


def test_reversed_ring_is_large():
    e = edges()[::-1]
    errs, _ = oscmm.spacing_errors(e, *window())
    assert oscmm.worst_port(errs)[1] > 10 * STEP


# ---------------------------------------------------------------------------------------------
# spacing: garbled and short inputs fail


def test_short_input_fails():
    e = [x[:2] for x in edges()]
    with pytest.raises(measure.MeasureError):
        oscmm.spacing_errors(e, *window())


def test_missing_edge_fails():
    e = edges()
    e[9] = np.delete(e[9], 4)      # one edge of port 9 missed
    with pytest.raises(measure.MeasureError):
        oscmm.spacing_errors(e, *window())


def test_garbled_edges_fail():
    e = edges()
    e[3] = e[3].copy()
    e[3][2] = np.nan
    with pytest.raises(measure.MeasureError):
        oscmm.spacing_errors(e, *window())
    e = edges()
    e[3] = e[3][::-1]              # not increasing
    with pytest.raises(measure.MeasureError):
        oscmm.spacing_errors(e, *window())
    with pytest.raises(measure.MeasureError):
        oscmm.spacing_errors(edges()[:23], *window())
    with pytest.raises(measure.MeasureError):
        oscmm.spacing_errors(edges(), 1e-9, 1e-9)


# ---------------------------------------------------------------------------------------------
# from waveforms: the run's own path (crossings of the buffered phases, both halves, duty)


def waves(offsets, duty_off=None, t_end=5.4e-9, dt=5e-12, period=T):
    """Buffered phases as trapezoids (10 ps edges) sampled every dt, port k delayed by
    k T/24 + offsets[k]; duty_off[k] lengthens port k's high time."""
    t = np.arange(0.0, t_end + dt / 2, dt)
    d = {"time": t}
    edge = 10e-12
    for k in range(24):
        hi = period / 2 + (0.0 if duty_off is None else duty_off[k])
        x = np.mod(t - k * period / 24 - offsets[k], period)
        v = np.clip(x / edge, 0, 1) * (x < hi) + np.clip(1 - (x - hi) / edge, 0, 1) * (x >= hi)
        d[f"v(q{k})"] = 0.7 * v
        # the coupling node: a sine about the buffer's self-bias point, in step with the port
        d[f"v(xpb{k}.g)"] = 0.35 + 0.14 * np.sin(2 * np.pi * (t - k * period / 24 - offsets[k])
                                                 / period)
    return d


@pytest.mark.parametrize("d", [1.8e-12, -1.8e-12])
def test_seed_figures_known_answer(d):
    off = np.zeros(24)
    off[15] = d
    duty = np.zeros(24)
    duty[4] = 3e-12
    w = waves(off, duty)
    errs, settle, dut, per = oscmm.seed_figures(w, 0.7, 5.4e-9)
    assert per == pytest.approx(T, rel=1e-6)
    assert errs[14] == pytest.approx(d, abs=0.05e-12)
    assert errs[15] == pytest.approx(-d, abs=0.05e-12)
    assert np.max(np.abs(np.delete(errs, [14, 15]))) < 0.05e-12
    assert settle < 0.05e-12
    assert int(np.argmax(dut)) == 4 and dut[4] == pytest.approx(3e-12, abs=0.05e-12)


def test_seed_figures_short_waveform_fails():
    w = waves(np.zeros(24), t_end=1.0e-9)
    with pytest.raises(measure.MeasureError):
        oscmm.seed_figures(w, 0.7, 5.4e-9)


def test_seed_figures_flat_port_fails():
    w = waves(np.zeros(24))
    w["v(q11)"] = np.full_like(w["time"], 0.35)    # a port that stopped
    with pytest.raises(measure.MeasureError):
        oscmm.seed_figures(w, 0.7, 5.4e-9)


def test_seed_figures_missing_port_fails():
    w = waves(np.zeros(24))
    del w["v(q20)"]
    with pytest.raises(KeyError):
        oscmm.seed_figures(w, 0.7, 5.4e-9)
    w = waves(np.zeros(24))
    del w["v(xpb20.g)"]
    with pytest.raises(KeyError):
        oscmm.seed_figures(w, 0.7, 5.4e-9)
    w = waves(np.zeros(24))
    w["v(xpb3.g)"] = np.full_like(w["time"], 0.35)    # a coupling node that stopped
    with pytest.raises(measure.MeasureError):
        oscmm.seed_figures(w, 0.7, 5.4e-9)


def test_settling_is_seen():
    # port 2's coupling node drifts (its self-bias settling): 1 ps of phase over the run, so
    # the two halves of the window differ by about a third of it
    w = waves(np.zeros(24))
    t = w["time"]
    w["v(xpb2.g)"] = 0.35 + 0.14 * np.sin(2 * np.pi * (t - 2 * T / 24 - 1e-12 * t / 5.4e-9) / T)
    _, settle, _, _ = oscmm.seed_figures(w, 0.7, 5.4e-9)
    assert 0.15e-12 < settle < 0.5e-12


def test_settling_sees_a_drifting_mean():
    # a coupling node whose mean creeps 6 mV over the run (a self-bias point still settling):
    # the phase it slices moves by dv / slope, about 2 ps at 0.14 V amplitude and 3.0 GHz
    w = waves(np.zeros(24))
    t = w["time"]
    w["v(xpb11.g)"] = w["v(xpb11.g)"] + 6e-3 * t / 5.4e-9
    _, settle, _, _ = oscmm.seed_figures(w, 0.7, 5.4e-9)
    assert settle > 0.3e-12


def test_settled_run_reads_settled():
    _, settle, _, _ = oscmm.seed_figures(waves(np.zeros(24)), 0.7, 5.4e-9)
    assert settle < 0.02e-12


def test_garbled_file_fails(tmp_path):
    p = tmp_path / "s.txt"
    p.write_text("time v(q0)\n0 0.1\n1e-12 nan\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(p)


# ---------------------------------------------------------------------------------------------
# the mismatch writer


def test_delvtrand_sigma_by_fin_count():
    lines = []
    for nfin in (1, 2, 4):
        lines += [f"n.x{i}.nm{nfin} d g s b nmos_rvt l=20n nfin={nfin}" for i in range(4000)]
    out, draws = oscmm.with_delvtrand(lines, 0.015, 11)
    assert len(draws) == len(lines)
    for nfin in (1, 2, 4):
        v = np.array([dv for _, n, dv in draws if n == nfin])
        sigma = 0.015 / math.sqrt(nfin)
        assert v.std() == pytest.approx(sigma, rel=0.05)
        assert abs(v.mean()) < 4 * sigma / math.sqrt(v.size)
    # each value is written on its own line, as drawn
    for line, (name, nfin, dv) in zip(out, draws):
        assert line.split()[0] == name
        assert float(line.split("delvtrand=")[1]) == pytest.approx(dv, rel=1e-6)


def test_delvtrand_leaves_other_lines_alone():
    lines = ["* a comment with nfin=2", ".param cscale=1", "c.x1.c1 a 0 {1e-15*cscale}",
             "r.x1.r1 a b {1e3*rscale}", "Vdd vdd 0 {vdd}", ".control", "noise v(a) vin dec 1 1 2",
             ".endc", "Nm1 d g s b pmos_lvt l=20n nfin=2", ".end"]
    out, draws = oscmm.with_delvtrand(lines, 0.02, 3)
    assert len(draws) == 1 and draws[0][0] == "Nm1"
    for a, b in zip(lines, out):
        if a.startswith("Nm1"):
            assert b.startswith(a + " delvtrand=")
        else:
            assert a == b


def test_delvtrand_seeds_are_fixed_and_differ():
    lines = [f"n{i} d g s b nmos_rvt l=20n nfin=2" for i in range(10)]
    a, _ = oscmm.with_delvtrand(lines, 0.015, 7001)
    b, _ = oscmm.with_delvtrand(lines, 0.015, 7001)
    c, _ = oscmm.with_delvtrand(lines, 0.015, 7002)
    assert a == b and a != c


def test_delvtrand_rejects_bad_input():
    with pytest.raises(oscmm.BenchError):
        oscmm.with_delvtrand(["n1 d g s b nmos_rvt l=20n"], 0.015, 1)        # no nfin
    with pytest.raises(oscmm.BenchError):
        oscmm.with_delvtrand(["n1 d g s b nmos_rvt nfin=2 delvtrand=0"], 0.015, 1)
    for bad in (0.0, -0.01, float("nan")):
        with pytest.raises(oscmm.BenchError):
            oscmm.with_delvtrand(["n1 d g s b nmos_rvt nfin=2"], bad, 1)


# ---------------------------------------------------------------------------------------------
# the flattener: every instance's devices are their own lines (one draw each)

LIB = """* test cells
.subckt inv a y vdd vss
Np y a vdd vdd pmos_rvt l=20n nfin=2 $ comment
Nn y a vss vss nmos_rvt l=20n nfin=1
Cw y vss {cwire}
.ends inv
.subckt buf a y vdd vss
X1 a m vdd vss inv
X2 m y vdd
+ vss inv
.ends buf
"""


def test_flatten_gives_each_instance_its_devices():
    deck = "* t\n.include hdr.spice\nXa in o1 vdd 0 buf\nXb o1 o2 vdd 0 buf\nVdd vdd 0 0.7\n.end\n"
    flat = oscmm.flatten(deck, extra_libs=[LIB])
    dev = [ln for ln in flat if ln.startswith("n.")]
    assert len(dev) == 8
    assert "n.xa.x1.np xa.m in vdd vdd pmos_rvt l=20n nfin=2" in flat
    assert "n.xb.x2.nn o2 xb.m 0 0 nmos_rvt l=20n nfin=1" in flat
    assert "c.xa.x2.cw o1 0 {cwire}" in flat
    assert ".include hdr.spice" in flat and "Vdd vdd 0 0.7" in flat
    out, draws = oscmm.with_delvtrand(flat, 0.015, 5)
    assert len({dv for _, _, dv in draws}) == 8       # no two instances share a draw


def test_flatten_rejects_bad_netlists():
    with pytest.raises(oscmm.BenchError):
        oscmm.flatten("Xa a b nosuch\n", extra_libs=[LIB])
    with pytest.raises(oscmm.BenchError):
        oscmm.flatten("Xa a b vdd buf\n", extra_libs=[LIB])          # a port missing
    with pytest.raises(oscmm.BenchError):
        oscmm.flatten("Xa a b vdd 0 inv\n", extra_libs=[LIB.replace(".ends inv", "")])
    with pytest.raises(oscmm.BenchError):
        oscmm.flatten("Xa a b vdd 0 q\n", extra_libs=[".subckt q a b vdd vss\nE1 a 0 b 0 1\n"
                                                       ".ends q\n"])


def test_flatten_reads_listed_includes(tmp_path):
    p = tmp_path / "cells.spice"
    p.write_text(LIB)
    flat = oscmm.flatten(f".include {p}\nXa i o vdd 0 inv\n", include_files=[str(p)])
    assert not any(ln.startswith(".include") for ln in flat)
    assert sum(ln.startswith("n.xa.") for ln in flat) == 2


# ---------------------------------------------------------------------------------------------
# search and environment


def test_illinois_linear_root():
    f = lambda v: 3.4e9 - 10e9 * (v - 0.3)          # noqa: E731  (root at 0.34 V)
    pts = [(0.30, f(0.30)), (0.40, f(0.40))]
    assert oscmm.illinois(pts, 3.0e9) == pytest.approx(0.34, abs=1e-9)
    assert oscmm.illinois([(0.30, f(0.30))], 3.0e9) is None
    with pytest.raises(oscmm.BenchError):             # frequency rising with vctrl
        oscmm.illinois([(0.30, 2.9e9), (0.40, 3.1e9)], 3.0e9)


def test_sigvt1_env(monkeypatch):
    monkeypatch.delenv("SIGNOFF_SIGVT1", raising=False)
    with pytest.raises(oscmm.BenchError):
        oscmm.sigvt1_env()
    monkeypatch.setenv("SIGNOFF_SIGVT1", "abc")
    with pytest.raises(oscmm.BenchError):
        oscmm.sigvt1_env()
    monkeypatch.setenv("SIGNOFF_SIGVT1", "0.015")
    assert oscmm.sigvt1_env() == 0.015


def test_bench_fails_outside_signoff():
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    r = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "oscmm.py")], cwd=ROOT,
                       env=env, capture_output=True, text=True, timeout=60)
    assert r.returncode != 0
    assert "FAILED" in r.stdout
    assert "spacing_err_ps" not in r.stdout


# ---------------------------------------------------------------------------------------------
# the settled-state start


def test_read_state_last_row_nodes_only(tmp_path):
    p = tmp_path / "state.txt"
    p.write_text(" time  ph0  n.x1.n1#di  vdd#branch  time  xpb0.g\n"
                 " 1e-9  0.5  0.1  -1e-3  1e-9  0.33\n"
                 " 2e-9  0.6  0.2  -2e-3  2e-9  0.34\n")
    st = oscmm.read_state(str(p))
    assert st == {"ph0": 0.6, "xpb0.g": 0.34}


def test_read_state_garbled_fails(tmp_path):
    p = tmp_path / "state.txt"
    p.write_text(" time ph0\n 1e-9 nan\n")
    with pytest.raises(oscmm.BenchError):
        oscmm.read_state(str(p))
    p.write_text(" time ph0\n")
    with pytest.raises(oscmm.BenchError):
        oscmm.read_state(str(p))
    p.write_text(" time ph0 q0\n 1e-9 0.5\n")
    with pytest.raises(oscmm.BenchError):
        oscmm.read_state(str(p))
    with pytest.raises(oscmm.BenchError):
        oscmm.read_state(str(tmp_path / "none.txt"))


def test_state_ic_shifts_only_named_nodes():
    st = {"ph0": 0.5, "xpb0.g": 0.33, "xpb1.g": 0.34}
    lines = oscmm.state_ic(st, {"xpb1.g": 0.002})
    words = " ".join(ln[4:] for ln in lines).split()
    assert sorted(words) == sorted(["v(ph0)=0.5", "v(xpb0.g)=0.33", "v(xpb1.g)=0.342"])
    with pytest.raises(oscmm.BenchError):
        oscmm.state_ic(st, {"xpb9.g": 0.001})


def test_bias_deck_and_reader():
    lines = []
    for k in range(24):
        lines += [f"c.xpb{k}.cc ph{k} xpb{k}.g {{3e-15*cscale}}",
                  f"r.xpb{k}.rf xpb{k}.g xpb{k}.a {{1e6*rscale}}"]
        lines += [f"n.xpb{k}.n{i} a b c d nmos_rvt l=20n nfin=2" for i in range(8)]
        lines += [f"c.xpb{k}.cw{i} x 0 {{cwire}}" for i in range(4)]
    lines += ["n.xrb.nri xrb.rout vdd xrb.rcs 0 nmos_slvt l=20n nfin=16",
              "n.xtro.xr0.x1.nin1 a b c d nmos_slvt l=20n nfin=32", "Vdd vdd 0 {vdd}"]
    deck = oscmm.bias_deck(lines, [f"ph{k}" for k in range(24)], 0.7, 0.35, 0.52)
    assert not any("xtro" in ln for ln in deck)
    assert sum(ln.startswith("n.xpb") for ln in deck) == 192
    assert any(ln.startswith("n.xrb.nri") for ln in deck)
    with pytest.raises(oscmm.BenchError):
        oscmm.bias_deck(lines[14:], [f"ph{k}" for k in range(24)], 0.7, 0.35, 0.52)
    with pytest.raises(oscmm.BenchError):
        oscmm.bias_deck([x for x in lines if "xrb" not in x], [f"ph{k}" for k in range(24)],
                        0.7, 0.35, 0.52)
    log = "\n".join(f"xpb{k}.g = {0.3 + k * 1e-3:.6e}" for k in range(24))
    log += "\nxpb3.a = 3.1e-01\nvbn = 3.5e-01\nxrb.y = 2.0e-01\nvdd = 7.0e-01\n"
    b = oscmm.read_bias(log)
    assert b["xpb0.g"] == pytest.approx(0.3) and b["xpb23.g"] == pytest.approx(0.323)
    assert b["vbn"] == 0.35 and b["xrb.y"] == 0.2
    assert "xpb3.a" not in b and "vdd" not in b
    with pytest.raises(oscmm.BenchError):
        oscmm.read_bias(log.replace("xpb7.g", "xpb7.a"))
    with pytest.raises(oscmm.BenchError):
        oscmm.read_bias(log.replace("vbn = 3.5e-01", ""))
    with pytest.raises(oscmm.BenchError):
        oscmm.read_bias(log.replace("vbn = 3.5e-01", "vbn = nan"))


def test_bias_shift_is_the_difference():
    nom = {"xpb0.g": 0.35, "vbn": 0.40, "xrb.y": 0.2}
    seed = {"xpb0.g": 0.352, "vbn": 0.397, "xrb.y": 0.2}
    sh = oscmm.bias_shift(seed, nom, {"xpb0.g": 0.1, "vbn": 0.4, "xrb.y": 0.2})
    assert sh["xpb0.g"] == pytest.approx(0.002) and sh["vbn"] == pytest.approx(-0.003)
    with pytest.raises(oscmm.BenchError):
        oscmm.bias_shift({"xpb0.g": 0.3}, nom, {})


# ---------------------------------------------------------------------------------------------
# crossings between samples


@pytest.mark.parametrize("phase", [0.0, 0.3, 0.55, 0.8])
def test_cubic_crossing_beats_linear_on_a_sharp_edge(phase):
    dt = 5e-12
    t = (np.arange(40) + phase) * dt
    tc = 100e-12                                         # the true crossing of 0.35 V
    v = 0.35 + 0.35 * np.tanh((t - tc) / 6e-12)          # a 12 ps edge, as the buffers give
    cub = oscmm.crossings_cubic(t, v, 0.35)
    lin = measure.crossings(t, v, 0.35, "rise")
    assert cub.size == 1 and lin.size == 1
    assert abs(cub[0] - tc) < 0.07e-12
    assert abs(cub[0] - tc) <= abs(lin[0] - tc) + 1e-16


def test_cubic_crossing_garbled_fails():
    with pytest.raises(measure.MeasureError):
        oscmm.crossings_cubic([0, 1e-12, 2e-12], [0, np.nan, 0.7], 0.35)


# ---------------------------------------------------------------------------------------------
# the ring's own phases (the buffers' inputs), sliced at each node's own mean


def ring_waves(offsets, means=None, t_end=6.5e-9, dt=5e-12, period=T):
    """Ring phase nodes as sines (0.15 V amplitude) about their own means, node k delayed by
    k T/24 + offsets[k]; named as the bench's vectors are (v(phK))."""
    t = np.arange(0.0, t_end + dt / 2, dt)
    d = {"time": t}
    for k in range(24):
        m = 0.52 if means is None else means[k]
        d[f"v(ph{k})"] = m + 0.15 * np.sin(2 * np.pi * (t - k * period / 24 - offsets[k]) / period)
    return d


@pytest.mark.parametrize("d", [2.0e-12, -2.0e-12])
def test_ring_errors_one_phase_moved_both_ways(d):
    off = np.zeros(24)
    off[9] = d
    errs = oscmm.ring_errors(ring_waves(off), [f"ph{k}" for k in range(24)], 6.5e-9)
    assert errs[8] == pytest.approx(d, abs=0.02e-12)
    assert errs[9] == pytest.approx(-d, abs=0.02e-12)
    assert np.max(np.abs(np.delete(errs, [8, 9]))) < 0.02e-12


def test_ring_errors_slice_each_node_at_its_own_mean():
    # unequal means (a 20 mV spread) move no crossing of the node's own mean
    means = 0.52 + 0.02 * np.sin(np.arange(24))
    errs = oscmm.ring_errors(ring_waves(np.zeros(24), means), [f"ph{k}" for k in range(24)],
                             6.5e-9)
    assert np.max(np.abs(errs)) < 0.02e-12


def test_ring_errors_missing_or_flat_node_fails():
    w = ring_waves(np.zeros(24))
    del w["v(ph5)"]
    with pytest.raises(KeyError):
        oscmm.ring_errors(w, [f"ph{k}" for k in range(24)], 6.5e-9)
    w = ring_waves(np.zeros(24))
    w["v(ph5)"] = np.full_like(w["time"], 0.5)
    with pytest.raises(measure.MeasureError):
        oscmm.ring_errors(w, [f"ph{k}" for k in range(24)], 6.5e-9)


# ---------------------------------------------------------------------------------------------
# a seed's run in two segments, each rerun alone at half the step


def test_tran_step_reads_the_fixed_step():
    ctl = oscmm.control(3.5e-9, "x.txt", ["v(q0)"], 5e-12)
    assert oscmm.tran_step("\n".join(ctl)) == pytest.approx(5e-12)
    ctl = oscmm.control(4e-9, "x.txt", [], 2.5e-12, tstart=4e-9 - 1e-11, wr_all=True, uic=True)
    assert oscmm.tran_step("\n".join(ctl)) == pytest.approx(2.5e-12)


@pytest.mark.parametrize("text", [
    "* no analysis\n.end\n",
    "tran 5e-12 1e-9 0 5e-12\ntran 5e-12 1e-9 0 5e-12\n",      # two of them
    "tran 5p 1e-9 0 5e-12\n",                                   # not a plain number
    "tran 0 1e-9 0 0\n",                                        # no step
    "tran -5e-12 1e-9 0 -5e-12\n",
    "tran 5e-12 1e-9 0 1e-11\n",                                # max step unlike the step
])
def test_tran_step_garbled_fails(text):
    with pytest.raises(oscmm.BenchError):
        oscmm.tran_step(text)


def test_read_state_must_reach_the_segment_end(tmp_path):
    p = tmp_path / "s_settle.txt"
    p.write_text(" time  ph0  xpb0.g\n 3.99e-9  0.5  0.33\n 4.0e-9  0.6  0.34\n")
    assert oscmm.read_state(str(p), 4.0e-9) == {"ph0": 0.6, "xpb0.g": 0.34}
    with pytest.raises(oscmm.BenchError):          # stopped at 4.0 ns of 8
        oscmm.read_state(str(p), 8.0e-9)
    p.write_text(" ph0  xpb0.g\n 0.5  0.33\n 0.6  0.34\n")
    with pytest.raises(oscmm.BenchError):          # no time column to check
        oscmm.read_state(str(p), 4.0e-9)


def test_settling_segment_deck_writes_every_node_at_its_end():
    flat = ["* deck", osc_first(), "n.xpb0.n1 a b c d nmos_rvt l=20n nfin=2", ".ic v(a)=0"]
    tro = {"phases": [f"ph{k}" for k in range(24)]}
    text, draws = oscmm.deck_seed(flat, {"a": 0.3, "b": 0.4}, {"b": 0.01}, 4e-9, "s_settle.txt",
                                  5e-12, tro, 7001, 0.01, wr_all=True)
    assert len(draws) == 1 and "delvtrand=" in text
    assert "wrdata s_settle.txt all" in text
    assert "tran 5e-12 4e-09 3.98e-09 5e-12" in text
    assert "v(b)=0.41" in text and ".ic v(a)=0\n" not in text
    text, _ = oscmm.deck_seed(flat, {"a": 0.3, "b": 0.4}, {}, 3.5e-9, "s.txt", 5e-12, tro,
                              7001, 0.01)
    assert "wrdata s.txt v(ph0)" in text and "tran 5e-12 3.5e-09 0 5e-12" in text
    # the same seed draws the same devices in both segments
    assert text.split("delvtrand=")[1].split()[0] in _seg_draw(flat)


def osc_first():
    return oscmm.osc.OP_FIRST


def _seg_draw(flat):
    return oscmm.with_delvtrand(oscmm.without_ic(flat), 0.01, 7001)[0][2]


class FakeSpice:
    """osc.run_deck stand-in: each call 'runs' a deck; names in `stop` stop with 'timestep too
    small' (as osc.run_deck raises it); a run that goes through writes its wrdata file, its
    rows to the deck's tstop."""

    def __init__(self, wd, stop=()):
        self.wd, self.stop, self.calls = wd, set(stop), []

    def __call__(self, wd, name, text, timeout=None, alt=None):
        self.calls.append((name, oscmm.tran_step(text)))
        if name in self.stop:
            raise oscmm.osc.BenchError(f"{name}: Timestep too small (see {name}.log)")
        m = oscmm.TRAN_LINE.search(text)
        out = re.search(r"^wrdata (\S+)", text, re.M).group(1)
        tstop = float(m.group(2))
        with open(os.path.join(wd, out), "w") as f:
            f.write(" time a b\n")
            f.write(f" {tstop / 2:.6e} 0.1 0.2\n {tstop:.6e} 0.3 0.4\n")
        return "osc_run_done = 1\n"


def seed_decks(name, step):
    flat = ["* deck", osc_first(), "n.xpb0.n1 a b c d nmos_rvt l=20n nfin=2"]
    tro = {"phases": [f"ph{k}" for k in range(24)]}
    settle, _ = oscmm.deck_seed(flat, {"a": 0.3, "b": 0.4}, {}, 4e-9, f"{name}_settle.txt",
                                step, tro, 7001, 0.01, wr_all=True)
    seen = []

    def meas(st):
        seen.append(st)
        return oscmm.deck_seed(flat, st, {}, 3.5e-9, f"{name}.txt", step, tro, 7001, 0.01)[0]
    return settle, meas, seen


@pytest.mark.parametrize("stop, want_steps, want_calls", [
    ((), (5e-12, 5e-12), ["s7001_settle", "s7001"]),
    # a stop in the settling segment reruns it alone; the measurement segment keeps 5 ps
    (("s7001_settle",), (2.5e-12, 5e-12), ["s7001_settle", "s7001_settle_half", "s7001"]),
    # a stop in the measurement segment reruns only that segment
    (("s7001",), (5e-12, 2.5e-12), ["s7001_settle", "s7001", "s7001_half"]),
])
def test_run_seed_reruns_only_the_stopped_segment(tmp_path, monkeypatch, stop, want_steps,
                                                  want_calls):
    fake = FakeSpice(str(tmp_path), stop)
    monkeypatch.setattr(oscmm.osc, "run_deck", fake)
    settle, meas, seen = seed_decks("s7001", 5e-12)
    got = oscmm.run_seed(str(tmp_path), "s7001", settle, meas, 4e-9)
    assert got == pytest.approx(want_steps)
    assert [c[0] for c in fake.calls] == want_calls
    halves = [c for c in fake.calls if c[0].endswith("_half")]
    assert all(c[1] == pytest.approx(2.5e-12) for c in halves)
    assert seen == [{"a": 0.3, "b": 0.4}]           # the settling segment's last row


def test_run_seed_fails_on_a_second_stop_or_another_failure(tmp_path, monkeypatch):
    fake = FakeSpice(str(tmp_path), ("s7001", "s7001_half"))
    monkeypatch.setattr(oscmm.osc, "run_deck", fake)
    settle, meas, _ = seed_decks("s7001", 5e-12)
    with pytest.raises(oscmm.osc.BenchError):
        oscmm.run_seed(str(tmp_path), "s7001", settle, meas, 4e-9)

    def broken(wd, name, text, timeout=None, alt=None):
        raise oscmm.osc.BenchError(f"{name}: ngspice exit code 1")
    monkeypatch.setattr(oscmm.osc, "run_deck", broken)
    with pytest.raises(oscmm.osc.BenchError):
        oscmm.run_seed(str(tmp_path), "s7001", settle, meas, 4e-9)


def test_run_seed_fails_when_the_settling_segment_ends_short(tmp_path, monkeypatch):
    fake = FakeSpice(str(tmp_path))
    monkeypatch.setattr(oscmm.osc, "run_deck", fake)
    settle, meas, seen = seed_decks("s7001", 5e-12)
    with pytest.raises(oscmm.BenchError):          # the segment wrote to 4 ns, 8 asked
        oscmm.run_seed(str(tmp_path), "s7001", settle, meas, 8e-9)
    assert seen == []                              # no measurement from a short state


# ---------------------------------------------------------------------------------------------
# the short nominal bench (osc_nom): the same script with --nominal


def test_parse_args_picks_the_bench():
    assert oscmm.parse_args([]) is False
    assert oscmm.parse_args(["--nominal"]) is True
    for bad in (["--nominl"], ["--nominal", "--nominal"], ["nominal"], ["--nominal", "x"]):
        with pytest.raises(oscmm.BenchError):
            oscmm.parse_args(bad)


@pytest.mark.parametrize("args", [["--nominal"], ["--seeds"]])
def test_nominal_bench_fails_outside_signoff_or_garbled(args):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    r = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "oscmm.py")] + args,
                       cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)
    assert r.returncode != 0
    assert "FAILED" in r.stdout
    assert "spacing_err_nominal_ps" not in r.stdout
