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
    assert len(q["ring_p_ps"]) == 20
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

def _ring_points(c0=200.0, cu=(30.0, 61.0, 119.0, 242.0), slope=900.0, curve=4000.0):
    """Known-answer ring: T = (c0 + sum bits cu_b) (1 + slope' x + curve' x^2) ps."""
    pts = []
    for v in np.linspace(0.29, 0.41, 5):
        x = v - 0.35
        g = 1 + slope / c0 * x + curve / c0 * x * x
        for b in (0, 1, 2, 4, 8, 15):
            t = (c0 + sum(cu[k] for k in range(4) if (b >> k) & 1)) * g
            pts.append((b, v, 1e12 / t))
    return pts


def test_fit_ring_known_answer():
    pts = _ring_points()
    p, rep = M.fit_ring(pts, deg=3, weights="bits")
    assert rep["max_rel_err"] < 1e-9
    # band 5 at 0.33 V: (200 + 30 + 119) (1 + 4.5 (-0.02) + 20 (0.0004)) ps
    t = (200 + 30 + 119) * (1 + 4.5 * -0.02 + 20 * 0.0004)
    assert M.ring_f_hz(p, 5, 0.33) == pytest.approx(1e12 / t, rel=1e-9)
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
