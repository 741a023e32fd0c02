"""Known-answer tests of the jitter budget's own code (budget/jitter.py), no ngspice: a white
source through a first-order loop against its closed form, an ISF of a known shape, each unit
conversion (a factor of 2, 2 pi or 10 log is caught), and missing or garbled noise outputs."""

import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "budget"))
import jitter as J  # noqa: E402

F0 = 3.0e9


# ---- unit conversions ----

def test_dbc_and_sphi():
    # L = S_phi / 2: S_phi = 2e-10 rad^2/Hz is -100 dBc/Hz (not -97, nor -200)
    assert J.dbc_from_sphi(2e-10) == pytest.approx(-100.0, abs=1e-9)
    assert J.sphi_from_dbc(-100.0) == pytest.approx(2e-10, rel=1e-12)
    assert J.dbc_from_sphi(J.sphi_from_dbc(-123.4)) == pytest.approx(-123.4, abs=1e-9)
    with pytest.raises(J.JitterError):
        J.dbc_from_sphi(0.0)


def test_rad_to_s():
    # one picosecond at 3 GHz is 2 pi 3e9 1e-12 rad = 0.018850 rad
    assert J.rad_to_s(2 * math.pi * F0 * 1e-12, F0) == pytest.approx(1e-12, rel=1e-12)
    assert J.rad_to_s(0.01885, F0) == pytest.approx(1.0000e-12, rel=1e-3)


def test_flat_jitter_known_answer():
    # flat L = -120 dBc/Hz over 10 kHz .. 40 MHz: sigma_phi^2 = 2e-12 (40e6 - 1e4)
    f = np.geomspace(1e3, 1e8, 50)
    s = np.full_like(f, J.sphi_from_dbc(-120.0))
    want = math.sqrt(2e-12 * (40e6 - 1e4)) / (2 * math.pi * F0)
    got = J.jitter_s(f, s, F0, 1e4, 40e6)
    assert got == pytest.approx(want, rel=1e-6)
    assert got == pytest.approx(474.5e-15, rel=1e-3)


def test_power_law_integral_exact():
    # S = a / f^2 integrates to a (1/f1 - 1/f2), exactly, with few points
    f = np.array([1e3, 1e5, 1e9])
    a = 3.0e3
    assert J.integrate_sphi(f, a / f ** 2, 1e4, 4e7) == pytest.approx(a * (1e-4 - 1 / 4e7),
                                                                       rel=1e-9)
    # 1/f (the exponent -1 branch)
    assert J.integrate_sphi(f, a / f, 1e4, 4e7) == pytest.approx(a * math.log(4e3), rel=1e-9)


def test_integrate_refuses_bad_input():
    f = np.geomspace(1e4, 4e7, 10)
    with pytest.raises(J.JitterError):
        J.integrate_sphi(f[1:], np.ones(9))          # does not span the band
    with pytest.raises(J.JitterError):
        J.integrate_sphi(f, np.ones(9))              # unequal lengths
    s = np.ones(10)
    s[3] = np.nan
    with pytest.raises(J.JitterError):
        J.integrate_sphi(f, s)


def test_edge_jitter_density():
    # a white 1 ps rms error per reference edge: its density integrated to f_ref / 2 gives
    # back (2 pi f0 x 1 ps)^2 of output phase
    s = J.sphi_from_edge_jitter(1e-12, 250e6, F0)
    assert s * 125e6 == pytest.approx((2 * math.pi * F0 * 1e-12) ** 2, rel=1e-12)


def test_drift_to_phase():
    # dtau/dt with S_y = 1e-20 /Hz at 1 MHz: S_tau = 1e-20 / (2 pi 1e6)^2, S_phi = (2 pi f0)^2 S_tau
    s = J.sphi_from_drift(np.array([1e6]), np.array([1e-20]), F0)[0]
    assert s == pytest.approx(1e-20 * (F0 / 1e6) ** 2, rel=1e-12)


def test_omega_inj():
    # beta = 1 - 1/e removes the error at exactly f_ref per second
    assert J.omega_inj(1 - math.exp(-1), 250e6) == pytest.approx(250e6, rel=1e-12)
    assert J.omega_inj(0.3, 250e6) == pytest.approx(-math.log(0.7) * 250e6, rel=1e-12)
    for bad in (0.0, 1.0, -0.2, 1.3):
        with pytest.raises(J.JitterError):
            J.omega_inj(bad)


# ---- a white source through a first-order loop ----

def loop(**kw):
    p = {"kv": 1e9, "icp": 0.0, "r": 1e3, "c1": 128e-12, "c2": 8e-12, "n": 12,
         "w_i": 2 * math.pi * 10e6, "k_vbn": 1e9}
    p.update(kw)
    return p


def test_white_fm_through_injection_closed_form():
    # the ring's white-FM noise a / f^2 through the injection alone (pump off: G = 0) is
    # high-passed by s / (s + w_i): integral a / fi (atan(f2/fi) - atan(f1/fi)), fi = w_i / 2 pi
    fi = 10e6
    a = 1e3
    f = np.geomspace(1e4, 4e7, 3000)
    h = J.transfers(f, loop(icp=0.0, w_i=2 * math.pi * fi))["ring"]
    got = J.integrate_sphi(f, h * a / f ** 2)
    want = a / fi * (math.atan(40e6 / fi) - math.atan(1e4 / fi))
    assert got == pytest.approx(want, rel=2e-3)
    # the injection path's timing is low-passed by the same pole: flat S through w_i / D
    hi = J.transfers(f, loop(icp=0.0, w_i=2 * math.pi * fi))["inj"]
    got = J.integrate_sphi(f, hi * 1e-12)
    want = 1e-12 * fi * (math.atan(40e6 / fi) - math.atan(1e4 / fi))
    assert got == pytest.approx(want, rel=2e-3)


def test_loop_transfers_limits():
    f = np.array([1e4, 1e9])
    H = J.transfers(f, loop(icp=50e-6))
    # ring noise suppressed in band, passed far out; the reference passes in band
    assert H["ring"][0] < 1e-4 and H["ring"][1] == pytest.approx(1.0, rel=1e-2)
    assert H["ref"][0] == pytest.approx(1.0, rel=1e-3)
    # the ring and the reference's transfers add to 1 (H_ring + H_ref = 1, as complex numbers)
    s = 2j * math.pi * f
    p = loop(icp=50e-6)
    z = J.z_filter(s, p["r"], p["c1"], p["c2"])
    g = p["icp"] * z * p["kv"] / (p["n"] * s)
    d = s * (1 + g) + p["w_i"]
    assert np.allclose(s / d + (s * g + p["w_i"]) / d, 1.0)


# ---- an ISF of known shape ----

def test_sine_isf_known_phase_noise():
    # Gamma = A sin(2 pi x) s/C on one node, white current noise S_i: S_y = A^2 / 2 S_i and
    # L(1 MHz) = (2 pi f0)^2 S_y / (2 pi 1e6)^2 / 2
    A, s_i = 2.0e3, 1e-22
    x = np.arange(24) / 24
    on = np.abs(A * np.sin(2 * math.pi * x)) * math.sqrt(s_i)
    s_y = J.ring_drift_density(np.tile(on[:, None], (1, 3)), n_stages=1)
    assert s_y[0] == pytest.approx(A ** 2 / 2 * s_i, rel=1e-9)
    l1 = J.dbc_from_sphi(J.sphi_from_drift(np.array([1e6]), s_y[:1], F0))[0]
    want = 10 * math.log10((F0 / 1e6) ** 2 * A ** 2 / 2 * s_i / 2)
    assert l1 == pytest.approx(want, abs=1e-9)
    # twelve equal stages: 10 log 12 more
    s12 = J.ring_drift_density(np.tile(on[:, None], (1, 3)))
    assert s12[0] / s_y[0] == pytest.approx(12.0)


def synthetic_rings(gamma, q, T=1 / 3e9, n_kick=24, spacing=3, t_first=2.5e-9):
    """Zero crossings of three rings (60 degrees apart) with each kick shifting all of them by
    gamma(x) q after it (x: the kick's phase after ring 0's upward crossing)."""
    kicks = [t_first + k * (spacing + 1 / n_kick) * T for k in range(n_kick)]
    rings = []
    for r in range(3):
        n = np.arange(int((kicks[-1] + 6 * T) / (T / 2)))
        # a slow settling that both runs share (the reference run has q = 0)
        t = r * T / 6 + n * T / 2 + 3e-12 * np.sqrt(n / n.size) * (1 + r)
        for k in kicks:
            x = (k / T) % 1.0
            t = t + np.where(t > k, gamma(x) * q, 0.0)
        rings.append(t)
    return rings, kicks


def test_isf_from_crossings_sine():
    A, q, T = 3.0e3, 0.2e-15, 1 / 3e9
    gamma = lambda x: A * np.sin(2 * math.pi * x) + 0.2 * A
    rings, kicks = synthetic_rings(gamma, q)
    ref, _ = synthetic_rings(gamma, 0.0)
    g, period = J.isf_from_crossings(rings, kicks, q, 2 * T, ref)
    x = np.array([(k / T) % 1.0 for k in kicks])
    assert period == pytest.approx(T, rel=1e-6)
    assert np.allclose(g, gamma(x), atol=1e-3 * A)
    # the mean (the flicker term) and the samples' interpolation round the cycle
    assert np.mean(g) == pytest.approx(0.2 * A, abs=2e-3 * A)
    xi = np.array([0.25, 0.999, 1.5])
    assert np.allclose(J.periodic_interp(x, g, xi), gamma(xi), atol=0.02 * A)


def test_periodic_interp_wraps():
    # samples at 0.1 and 0.6 (values 1 and 3): at 0.85 and at 0.35 halfway, both ways round
    assert J.periodic_interp([0.1, 0.6], [1.0, 3.0], [0.35, 0.85, 1.35]) == pytest.approx(
        [2.0, 2.0, 2.0])
    assert J.periodic_interp([0.6, 0.1], [3.0, 1.0], [0.1, 0.6]) == pytest.approx([1.0, 3.0])


def test_isf_sign_later_edge_positive():
    # a kick that delays every later crossing by 1 ps gives Gamma = +1 ps / q, not minus
    q, T = 0.2e-15, 1 / 3e9
    rings, kicks = synthetic_rings(lambda x: 1e-12 / q + 0 * x, q)
    ref, _ = synthetic_rings(lambda x: 0 * x, q)
    g, _ = J.isf_from_crossings(rings, kicks, q, 2 * T, ref)
    assert np.allclose(g, 1e-12 / q, rtol=1e-4)


def test_isf_refuses_too_few_crossings_and_a_missing_ring():
    k = [1e-10, 2e-10, 3e-10, 4e-10, 5e-10, 6e-10]
    with pytest.raises(J.JitterError):
        J.isf_from_crossings([np.arange(10) * 1e-10] * 3, k, 1e-16, 1e-10,
                             [np.arange(10) * 1e-10] * 3)
    with pytest.raises(J.JitterError):
        J.isf_from_crossings([np.arange(40) * 1e-10] * 3, k, 1e-16, 1e-10,
                             [np.arange(40) * 1e-10] * 2)


def test_kv_from_isf():
    # every stage copy drifts dtau/dt = -1e-3 per volt: df = +f0 12 1e-3 per volt
    assert J.kv_from_isf([-1e-3] * 24, F0, 12) == pytest.approx(F0 * 12e-3)
    assert J.kv_from_isf([1e-3, 3e-3], F0, 1) == pytest.approx(-F0 * 2e-3)


def test_path_sigma():
    # two nodes before the split (1 fs each), one edge of the start and one of the end (2 fs
    # each, weight 1/4): sigma^2 = 1 + 1 + 1 + 1 (fs^2)
    nodes = [("a", 1.0, 1e-3, 1e12), ("b", 1.0, 2e-3, 2e12), ("s", 0.25, 2e-3, 1e12),
             ("e", 0.25, 4e-3, 2e12)]
    assert J.path_sigma_s(nodes) == pytest.approx(2e-15, rel=1e-12)
    with pytest.raises(J.JitterError):
        J.path_sigma_s([("a", 1.0, 1e-3, 0.0)])


# ---- noise outputs: read, and refuse anything missing or garbled ----

def write(path, text):
    path.write_text(text)
    return str(path)


def test_read_spectrum_ok(tmp_path):
    p = write(tmp_path / "nz.txt", " frequency onoise_spectrum\n 1e4 2e-10\n 1e5 1e-10\n")
    f, v = J.read_spectrum(p, np.array([1e4, 1e5]))
    assert list(f) == [1e4, 1e5] and v[1] == pytest.approx(1e-10)


@pytest.mark.parametrize("text", [
    "",                                                          # empty
    " frequency onoise_spectrum\n",                              # header only
    " frequency onoise_spectrum\n 1e4 2e-10\n 1e5 garbage\n",    # a non-number
    " frequency onoise_spectrum\n 1e4 2e-10\n 1e5\n",            # a short row
    " frequency inoise_spectrum\n 1e4 2e-10\n 1e5 1e-10\n",      # the wrong vector
    " frequency onoise_spectrum\n 1e5 2e-10\n 1e4 1e-10\n",      # frequency not rising
    " frequency onoise_spectrum\n 1e4 nan\n 1e5 1e-10\n",        # not finite
])
def test_read_spectrum_refuses_garbled(tmp_path, text):
    p = write(tmp_path / "nz.txt", text)
    with pytest.raises(J.JitterError):
        J.read_spectrum(p)


def test_read_spectrum_refuses_missing_and_other_frequencies(tmp_path):
    with pytest.raises(J.JitterError):
        J.read_spectrum(str(tmp_path / "none.txt"))
    p = write(tmp_path / "nz.txt", " frequency onoise_spectrum\n 1e4 2e-10\n 1e5 1e-10\n")
    with pytest.raises(J.JitterError):
        J.read_spectrum(p, np.array([1e4, 2e5]))


def test_read_totals(tmp_path):
    p = write(tmp_path / "t.txt", "onoise_total = 1.234e-03\n")
    assert J.read_totals(p, ["onoise_total"])["onoise_total"] == pytest.approx(1.234e-3)
    for bad in ("onoise_total = x\n", "", "onoise_total = 1e-3\nonoise_total = 2e-3\n",
                "inoise_total = 1e-3\n"):
        q = write(tmp_path / "b.txt", bad)
        with pytest.raises(J.JitterError):
            J.read_totals(q, ["onoise_total"])
    with pytest.raises(J.JitterError):
        J.read_totals(str(tmp_path / "none.txt"), ["onoise_total"])


# ---- the ring's two passes (band choice from the bit terms, the chosen band's curve) ----

def _bit_periods(b):
    # a known ring: 300 ps, bits 20 / 38 / 70 / 130 ps, cross term 0.05 ps
    return (300 + 20 * (b & 1) + 38 * (b >> 1 & 1) + 70 * (b >> 2 & 1) + 130 * (b >> 3 & 1)
            + 0.05 * J.MD.cross_term(b))


def test_band_periods_known_answer_and_order():
    pts = [(b, 1e12 / _bit_periods(b)) for b in J.RING_BASIS]
    want = np.array([_bit_periods(b) for b in range(16)])
    assert np.allclose(J.band_periods(pts), want, rtol=1e-12)
    # the same points in the opposite order give the same periods
    assert np.allclose(J.band_periods(pts[::-1]), want, rtol=1e-12)
    # band 7 = bits 0..2 plus its cross term (49 - 21 = 28): 300 + 128 + 1.4 ps
    assert J.band_periods(pts)[7] == pytest.approx(429.4, rel=1e-12)


def test_band_periods_refuses_bad_points():
    pts = [(b, 1e12 / _bit_periods(b)) for b in J.RING_BASIS]
    with pytest.raises(J.JitterError):
        J.band_periods(pts[:-1])                              # band 15 missing
    with pytest.raises(J.JitterError):
        J.band_periods(pts + [pts[0]])                        # a band twice
    with pytest.raises(J.JitterError):
        J.band_periods([(b, float("nan") if b == 4 else f) for b, f in pts])


def test_choose_band_nearest_either_side():
    per = np.array([_bit_periods(b) for b in range(16)])
    # 1 / 3.0 GHz = 333.3 ps: band 2 (338 ps) is nearer than band 1 (320 ps)
    assert J.choose_band(per, 3.0e9) == 2
    # a target just above band 1's frequency picks band 1, not band 2
    assert J.choose_band(per, 1e12 / 319.0) == 1
    with pytest.raises(J.JitterError):
        J.choose_band(per[:15])


def test_ring_curve_and_point():
    # T(v) = 330 + 900 (v - 0.35) + 2000 (v - 0.35)^2 ps: frequency falls as vctrl rises
    tv = lambda v: 330 + 900 * (v - 0.35) + 2000 * (v - 0.35) ** 2
    vs = [0.29, 0.355, 0.42]
    pts = [(v, 1e12 / tv(v)) for v in vs]
    ring = J.ring_curve(pts, 0.29, 0.42)
    for v in (0.30, 0.37, 0.41):
        assert J.MD.ring_f_hz(ring, 5, v) == pytest.approx(1e12 / tv(v), rel=1e-9)
    v3 = J.ring_point(ring, 5, 0.29, 0.42, 1e12 / tv(0.33))
    assert v3 == pytest.approx(0.33, abs=1e-9)
    kv = (J.MD.ring_f_hz(ring, 5, v3 + 1e-3) - J.MD.ring_f_hz(ring, 5, v3 - 1e-3)) / 2e-3
    # dT/dv = 900 + 4000 (-0.02) = 820 ps/V at 0.33 V: df/dv = -f^2 dT/dv
    assert kv == pytest.approx(-(1e12 / tv(0.33)) ** 2 * 820e-12, rel=1e-4)
    # the same points in another order give the same curve
    ring2 = J.ring_curve(pts[::-1], 0.29, 0.42)
    assert J.MD.ring_f_hz(ring2, 5, 0.40) == pytest.approx(J.MD.ring_f_hz(ring, 5, 0.40), rel=1e-12)


def test_ring_curve_refuses_bad_points():
    with pytest.raises(J.JitterError):
        J.ring_curve([(0.3, 3e9), (0.35, 2.9e9)], 0.3, 0.4)              # two points
    with pytest.raises(J.JitterError):
        J.ring_curve([(0.3, 3e9), (0.3, 2.9e9), (0.4, 2.8e9)], 0.3, 0.4)  # one vctrl twice
    with pytest.raises(J.JitterError):
        J.ring_curve([(0.3, 3e9), (0.35, -1.0), (0.4, 2.8e9)], 0.3, 0.4)
    ring = J.ring_curve([(0.3, 3.2e9), (0.35, 3.1e9), (0.4, 3.05e9)], 0.3, 0.4)
    with pytest.raises(J.JitterError):
        J.ring_point(ring, 0, 0.3, 0.4, 3.0e9)                            # not reached


# ---- the PFD's reset overlap from the short PFD run ----

def _pfd_wave(widths_up, widths_dn, ref, vdd=0.7, drop=None):
    t = np.arange(0, ref[-1] + 1e-9, 1e-12)
    up, dn = np.zeros_like(t), np.zeros_like(t)
    for k, r in enumerate(ref):
        for w, v in ((widths_up[k], up), (widths_dn[k], dn)):
            if drop == (k, id(v)) or w is None:
                continue
            v[(t >= r + 10e-12) & (t < r + 10e-12 + w)] = vdd
    return {"time": t, "v(up)": up, "v(dn)": dn}


def test_pfd_reset_known_answer():
    ref = [1e-9 + k * 1e-9 for k in range(4)]
    # edge 0 (settling) is left out: 200 ps there must not enter the mean
    d = _pfd_wave([200e-12, 40e-12, 44e-12, 0], [200e-12, 50e-12, 46e-12, 0], ref)
    assert J.pfd_reset_ps(d, 0.7, ref) == pytest.approx(45.0, abs=0.5)   # 1 ps samples


def test_pfd_reset_refuses_missing_pulse():
    ref = [1e-9 + k * 1e-9 for k in range(4)]
    d = _pfd_wave([40e-12, 40e-12, None, 0], [40e-12, 40e-12, 40e-12, 0], ref)
    with pytest.raises(J.JitterError):
        J.pfd_reset_ps(d, 0.7, ref)
    # a pulse that does not end before the run's end
    d = _pfd_wave([40e-12] * 4, [40e-12] * 4, ref)
    d["v(dn)"][d["time"] > ref[2]] = 0.7
    with pytest.raises(J.JitterError):
        J.pfd_reset_ps(d, 0.7, ref)


# ---- the kicks placed on the run without kicks ----

def test_kick_times_even_round_the_cycle():
    # a ring at 2.992 GHz (0.27 % slow, as at ss): rising crossings every 334.2 ps from 0.1 ns
    T = 1 / 2.992e9
    up = 0.1e-9 + T * np.arange(60)
    ks = J.kick_times(up, 2.0e-9, 20, 2)
    assert len(ks) == 20
    ph = np.array([((k - up[up <= k][-1]) / T) for k in ks])
    assert np.allclose(ph, (np.arange(20) + 0.5) / 20, atol=1e-9)   # every 1/20 of the cycle
    # two periods plus 1/20 apart, the first after 2 ns
    assert np.allclose(np.diff(ks), 2.05 * T, rtol=1e-9)
    assert 2.0e-9 < ks[0] < 2.0e-9 + T


def test_kick_times_refuses_short_or_garbled_runs():
    T = 1 / 3e9
    up = 0.1e-9 + T * np.arange(30)
    with pytest.raises(J.JitterError):
        J.kick_times(up, 2.0e-9, 20, 2)                      # too few crossings after 2 ns
    with pytest.raises(J.JitterError):
        J.kick_times(up[::-1], 0.0, 5, 2)                    # not rising
