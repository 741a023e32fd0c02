"""Known-answer tests of scripts/measure.py.

Each function gets: a signal whose answer is known in closed form, tight enough to catch a
factor of 2 or a swapped edge or sign; unequal values in both orders wherever it picks a worst;
and missing or garbled inputs, which must raise MeasureError.
"""

import math
import os

import numpy as np
import pytest

import measure as m
from measure import MeasureError

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
PS = 1e-12


def uneven_time(t_end, step, seed=1):
    """An increasing time grid from 0 to t_end with steps of 0.5..1.5 x step, like ngspice's."""
    rng = np.random.default_rng(seed)
    dt = step * rng.uniform(0.5, 1.5, int(t_end / step * 1.2) + 10)
    t = np.concatenate(([0.0], np.cumsum(dt)))
    t = t[t < t_end]
    return np.append(t, t_end)


# ---------------------------------------------------------------------------------------------
# read_wrdata

def test_read_wrdata_ngspice_file():
    d = m.read_wrdata(os.path.join(CASES, "wrdata_sine_1ghz.txt"))
    assert list(d) == ["time", "v(a)", "v(b)", "i(V1)"]
    assert all(a.size == 59 for a in d.values())
    assert d["time"][0] == 0.0 and d["time"][-1] == pytest.approx(1e-9)
    assert d["time"][1] == pytest.approx(1e-13)
    assert d["v(a)"][3] == pytest.approx(3.50879645e-01)
    assert d["i(V1)"][-1] == pytest.approx(-1.57737093e-04)
    # the source is 0.35 + 0.35 sin(2 pi 1e9 t): check the data against it
    assert np.allclose(d["v(a)"], 0.35 + 0.35 * np.sin(2 * np.pi * 1e9 * d["time"]), atol=2e-8)


def test_read_wrdata_written_here(tmp_path):
    p = tmp_path / "w.txt"
    p.write_text(" time v(x)\n 0 1.5\n\n 1e-12 -2.5e-3\n 2e-12 7\n")
    d = m.read_wrdata(str(p))
    assert np.array_equal(d["time"], [0.0, 1e-12, 2e-12])
    assert np.array_equal(d["v(x)"], [1.5, -2.5e-3, 7.0])


@pytest.mark.parametrize("case", [
    "wrdata_empty.txt",           # nothing at all
    "wrdata_header_only.txt",     # names, no rows
    "wrdata_truncated_row.txt",   # last row cut short (a run stopped mid-write)
    "wrdata_not_a_number.txt",    # a garbled number inside the data
    "wrdata_nan.txt",             # ngspice printed nan
    "wrdata_no_header.txt",       # written without `set wr_vecnames`
    "wrdata_no_singlescale.txt",  # written without `set wr_singlescale`: time before each vector
    "no_such_file.txt",           # missing
])
def test_read_wrdata_bad_files_fail(case):
    with pytest.raises(MeasureError):
        m.read_wrdata(os.path.join(CASES, case))


def test_read_wrdata_extra_column_and_repeated_name_fail(tmp_path):
    p = tmp_path / "extra.txt"
    p.write_text(" time v(x)\n 0 1\n 1 2 3\n")
    with pytest.raises(MeasureError):
        m.read_wrdata(str(p))
    p = tmp_path / "short.txt"         # one number where three belong (numpy would broadcast it)
    p.write_text(" time v(x) v(y)\n 0 1 2\n 1e-12\n")
    with pytest.raises(MeasureError):
        m.read_wrdata(str(p))
    p = tmp_path / "repeat.txt"
    p.write_text(" time v(x) v(x)\n 0 1 2\n")
    with pytest.raises(MeasureError):
        m.read_wrdata(str(p))


def test_measure_error_is_value_error():
    assert issubclass(MeasureError, ValueError)


# ---------------------------------------------------------------------------------------------
# crossings

F = 2.5e9                 # test tone, Hz
T = 1 / F
PHI = 0.3                 # its phase, rad: sin(2 pi F t + PHI)


def test_crossings_sine_rise_and_fall():
    t = uneven_time(10 * T, T / 400)
    v = np.sin(2 * np.pi * F * t + PHI)
    rise = m.crossings(t, v, 0.0, "rise")
    fall = m.crossings(t, v, 0.0, "fall")
    t_rise0 = (1 - PHI / (2 * np.pi)) * T     # first zero crossing upward after t = 0
    t_fall0 = (0.5 - PHI / (2 * np.pi)) * T   # first downward: half a period earlier
    assert rise.size == 10 and fall.size == 10
    assert np.allclose(rise, t_rise0 + T * np.arange(10), atol=0.01 * PS)
    assert np.allclose(fall, t_fall0 + T * np.arange(10), atol=0.01 * PS)


def test_crossings_level_trapezoid():
    # trapezoid 0 -> 0.7 V: rise 0..20 ps, high to 200 ps, fall 200..240 ps, low to 400 ps
    tp = np.array([0, 20, 200, 240, 400, 420, 600, 640, 800]) * PS
    vp = np.array([0, 0.7, 0.7, 0, 0, 0.7, 0.7, 0, 0])
    t = np.linspace(0, 800 * PS, 8001)
    v = np.interp(t, tp, vp)
    # level 0.35 V: half-way up each ramp
    assert np.allclose(m.crossings(t, v, 0.35, "rise"), [10 * PS, 410 * PS], atol=1e-3 * PS)
    assert np.allclose(m.crossings(t, v, 0.35, "fall"), [220 * PS, 620 * PS], atol=1e-3 * PS)
    # level 0.175 V: a quarter up the 20 ps rise, three quarters down the 40 ps fall
    assert np.allclose(m.crossings(t, v, 0.175, "rise"), [5 * PS, 405 * PS], atol=1e-3 * PS)
    assert np.allclose(m.crossings(t, v, 0.175, "fall"), [230 * PS, 630 * PS], atol=1e-3 * PS)


def test_crossings_sample_on_level_counts_once():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([-1.0, 0.0, 1.0, 0.0, -1.0])
    assert np.array_equal(m.crossings(t, v, 0.0, "rise"), [1.0])
    assert np.array_equal(m.crossings(t, v, 0.0, "fall"), [3.0])


def test_crossings_none_is_empty():
    t = np.linspace(0, 1e-9, 11)
    assert m.crossings(t, np.full(11, 0.7), 0.35, "rise").size == 0


@pytest.mark.parametrize("t, v, level, edge", [
    ([0, 1, 2], [0, 1, 0], 0.5, "up"),            # bad edge name
    ([0, 1, 2], [0, 1, 0], 0.5, "Rise"),
    ([0, 1, 2], [0, 1], 0.5, "rise"),             # lengths differ
    ([0, 2, 1], [0, 1, 0], 0.5, "rise"),          # time goes back
    ([0, 1, 2], [0, np.nan, 0], 0.5, "rise"),     # NaN
    ([0], [0], 0.5, "rise"),                      # one point
    ([], [], 0.5, "rise"),                        # empty
    ([0, 1, 2], [0, 1, 0], float("nan"), "rise"),
    ([0, 1, 2], ["a", "b", "c"], 0.5, "rise"),    # not numbers
])
def test_crossings_bad_input_fails(t, v, level, edge):
    with pytest.raises(MeasureError):
        m.crossings(t, v, level, edge)


# ---------------------------------------------------------------------------------------------
# frequency_hz

def test_frequency_sine():
    t = uneven_time(20 * T, T / 100)
    v = 0.35 + 0.3 * np.sin(2 * np.pi * F * t + PHI)
    assert m.frequency_hz(t, v, 0.35) == pytest.approx(F, rel=1e-5)


def test_frequency_after_t_from():
    # 2.0 GHz for 5 ns, then 3.0 GHz for 5 ns (continuous phase)
    t = np.linspace(0, 10e-9, 200001)
    f = np.where(t < 5e-9, 2.0e9, 3.0e9)
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(f[:-1] * np.diff(t))))
    v = np.sin(phase)
    assert m.frequency_hz(t, v, 0.0, t_from=5.2e-9) == pytest.approx(3.0e9, rel=1e-5)
    whole = m.frequency_hz(t, v, 0.0)
    assert 2.3e9 < whole < 2.7e9


@pytest.mark.parametrize("t_from", [-1e-9, 30e-9, float("nan")])
def test_frequency_t_from_outside_fails(t_from):
    t = np.linspace(0, 10 * T, 1001)
    with pytest.raises(MeasureError):
        m.frequency_hz(t, np.sin(2 * np.pi * F * t), 0.0, t_from=t_from)


def test_frequency_too_few_crossings_fails():
    t = np.linspace(0, 2 * T, 1001)   # two rising crossings only
    with pytest.raises(MeasureError):
        m.frequency_hz(t, np.sin(2 * np.pi * F * t + PHI), 0.0)
    with pytest.raises(MeasureError):   # a level the wave never reaches
        m.frequency_hz(t, np.sin(2 * np.pi * F * t), 2.0)


# ---------------------------------------------------------------------------------------------
# phase_order

P = 1 / 3.0e9            # output period at 3.0 GHz
STEP = P / 24


def phases(n_cycles=6, offsets_s=None):
    """Rising crossings of ph0..ph23: port k at k * STEP + cycle * P, plus offsets_s[k]."""
    off = np.zeros(24) if offsets_s is None else np.asarray(offsets_s, dtype=float)
    return [k * STEP + off[k] + P * np.arange(n_cycles) + 50 * PS for k in range(24)]


def test_phase_order_ideal():
    errors, spacing = m.phase_order(phases(), P)
    assert errors == 0
    assert spacing < 1e-6 * PS


@pytest.mark.parametrize("port", [0, 7, 23])
def test_phase_order_one_port_2ps_late(port):
    off = np.zeros(24)
    off[port] = 2 * PS
    errors, spacing = m.phase_order(phases(offsets_s=off), P)
    assert errors == 0
    assert spacing == pytest.approx(2 * PS, abs=1e-6 * PS)


@pytest.mark.parametrize("first, second", [(3, 17), (17, 3)])
def test_phase_order_worst_in_either_order(first, second):
    off = np.zeros(24)
    off[first] = 3 * PS     # worst, once early in port order, once late
    off[second] = -1 * PS
    errors, spacing = m.phase_order(phases(offsets_s=off), P)
    assert errors == 0
    assert spacing == pytest.approx(3 * PS, abs=1e-6 * PS)


def test_phase_order_worst_in_last_cycle_only():
    ports = phases()
    ports[5] = ports[5].copy()
    ports[5][-1] += 4 * PS
    errors, spacing = m.phase_order(ports, P)
    assert errors == 0
    assert spacing == pytest.approx(4 * PS, abs=1e-6 * PS)


def test_phase_order_swapped_pair():
    ports = phases()
    ports[3], ports[4] = ports[4], ports[3]
    errors, spacing = m.phase_order(ports, P)
    assert errors == 3       # 2->3 two steps, 3->4 a period less a step, 4->5 two steps
    assert spacing == pytest.approx(P - 2 * STEP, rel=1e-9)


def test_phase_order_wrap_pair_swapped():
    ports = phases()
    ports[23], ports[0] = ports[0], ports[23]
    errors, _ = m.phase_order(ports, P)
    assert errors == 3


def test_phase_order_two_ports_on_one_phase():
    ports = phases()
    ports[5] = ports[4].copy()                 # ph5 shorted to ph4: 4->5 and 5->6 are wrong
    errors, _ = m.phase_order(ports, P)
    assert errors == 2


def test_phase_order_reversed_ring():
    errors, _ = m.phase_order(phases()[::-1], P)
    assert errors == 24


def test_phase_order_half_step_limit():
    off = np.zeros(24)
    off[10] = 0.49 * STEP
    assert m.phase_order(phases(offsets_s=off), P)[0] == 0
    off[10] = 0.51 * STEP
    assert m.phase_order(phases(offsets_s=off), P)[0] == 2   # 9->10 long, 10->11 short


def test_phase_order_missing_edge_counts():
    ports = phases()
    ports[12] = np.delete(ports[12], 2)      # ph12 missed its third edge
    errors, spacing = m.phase_order(ports, P)
    assert errors == 1                       # 11 -> 12 waits a whole period more once
    assert spacing == pytest.approx(P, rel=1e-9)


@pytest.mark.parametrize("scale, errors, spacing", [(0.5, 24, STEP / 2), (3.0, 24, 2 * STEP)])
def test_phase_order_period_scale_matters(scale, errors, spacing):
    # the same set judged against half or three times its period: every delay is wrong
    assert m.phase_order(phases(), scale * P) == (errors, pytest.approx(spacing, rel=1e-9))


@pytest.mark.parametrize("make", [
    lambda: phases()[:23],                                          # 23 ports
    lambda: phases() + [np.array([1e-9])],                          # 25 ports
    lambda: phases()[:5] + [np.array([])] + phases()[6:],           # a port with no edge
    lambda: phases()[:5] + [phases()[5][::-1]] + phases()[6:],      # a port not in time order
    lambda: phases()[:5] + [np.array([np.nan, 1e-9])] + phases()[6:],
    lambda: None,
])
def test_phase_order_bad_input_fails(make):
    with pytest.raises(MeasureError):
        m.phase_order(make(), P)


@pytest.mark.parametrize("period", [0.0, -P, float("inf"), float("nan")])
def test_phase_order_bad_period_fails(period):
    with pytest.raises(MeasureError):
        m.phase_order(phases(), period)


def test_phase_order_port_without_follower_fails():
    ports = phases()
    ports[9] = np.array([ports[10][-1] + 10 * PS])   # ph9's only edge is after ph10's last
    with pytest.raises(MeasureError):
        m.phase_order(ports, P)


# ---------------------------------------------------------------------------------------------
# band_overlap

GHZ = 1e9
# three bands, slow to fast: overlaps 0.3 GHz of a 1.0 GHz narrower span (30 %) and
# 0.1 GHz of a 1.0 GHz narrower span (10 %)
BANDS = [(1.8 * GHZ, 2.9 * GHZ), (2.6 * GHZ, 3.6 * GHZ), (3.5 * GHZ, 4.7 * GHZ)]


def test_band_overlap_slowest_first():
    overlap, fine = m.band_overlap(BANDS)
    assert overlap == pytest.approx(10.0, abs=1e-9)
    assert fine == pytest.approx([1.1 / 2.35 * 100, 1.0 / 3.1 * 100, 1.2 / 4.1 * 100])


def test_band_overlap_fastest_first():
    overlap, fine = m.band_overlap(BANDS[::-1])
    assert overlap == pytest.approx(10.0, abs=1e-9)
    assert fine == pytest.approx([1.2 / 4.1 * 100, 1.0 / 3.1 * 100, 1.1 / 2.35 * 100])


def test_band_overlap_worst_pair_first_or_last():
    worst_low = [(1.0 * GHZ, 2.0 * GHZ), (1.9 * GHZ, 3.0 * GHZ), (2.5 * GHZ, 3.5 * GHZ)]
    worst_high = [(1.0 * GHZ, 2.0 * GHZ), (1.5 * GHZ, 2.5 * GHZ), (2.4 * GHZ, 3.4 * GHZ)]
    assert m.band_overlap(worst_low)[0] == pytest.approx(10.0)     # 0.1 of 1.0 GHz
    assert m.band_overlap(worst_high)[0] == pytest.approx(10.0)
    assert m.band_overlap(worst_low[::-1])[0] == pytest.approx(10.0)
    assert m.band_overlap(worst_high[::-1])[0] == pytest.approx(10.0)


def test_band_overlap_codes_not_in_frequency_order():
    # code 1 is the fastest band, code 2 lies between: adjacency is by frequency
    bands = [(2.0 * GHZ, 3.0 * GHZ), (3.5 * GHZ, 4.5 * GHZ), (2.8 * GHZ, 3.8 * GHZ)]
    overlap, fine = m.band_overlap(bands)
    assert overlap == pytest.approx(20.0)           # 0.2 of 1.0 GHz (codes 0 and 2)
    assert fine == pytest.approx([1.0 / 2.5 * 100, 1.0 / 4.0 * 100, 1.0 / 3.3 * 100])


def test_band_overlap_narrower_span_is_the_base():
    # overlap 0.2 GHz; spans 2.0 and 0.5 GHz: 40 % of the narrower, not 10 % of the wider
    assert m.band_overlap([(1 * GHZ, 3 * GHZ), (2.8 * GHZ, 3.3 * GHZ)])[0] == pytest.approx(40.0)


def test_band_overlap_gap_is_negative():
    overlap, _ = m.band_overlap([(2.0 * GHZ, 2.5 * GHZ), (2.6 * GHZ, 3.1 * GHZ)])
    assert overlap == pytest.approx(-20.0)


@pytest.mark.parametrize("bands", [
    [],
    [(2 * GHZ, 3 * GHZ)],                             # one band: no pair
    [(2 * GHZ, 3 * GHZ), (3.2 * GHZ, 3.1 * GHZ)],     # f_hi < f_lo
    [(2 * GHZ, 2 * GHZ), (1.9 * GHZ, 3.1 * GHZ)],     # no span
    [(-1.0, 3 * GHZ), (2.9 * GHZ, 3.1 * GHZ)],        # negative frequency
    [(2 * GHZ, float("nan")), (2.9 * GHZ, 3.1 * GHZ)],
    [(2 * GHZ, 3 * GHZ, 4 * GHZ), (2.9 * GHZ, 3.1 * GHZ, 4 * GHZ)],
    [(2 * GHZ,), (3 * GHZ,)],
    None,
])
def test_band_overlap_bad_input_fails(bands):
    with pytest.raises(MeasureError):
        m.band_overlap(bands)


# ---------------------------------------------------------------------------------------------
# spur_dbc

FREF = 250e6
FOUT = 3.0e9


def tones(t, lower=0.0, upper=0.0, offset=0.35, amp=0.3):
    """A carrier at FOUT with sidebands at FOUT -+ FREF of relative amplitude lower, upper."""
    w = 2 * np.pi
    return (offset + amp * np.sin(w * FOUT * t + 0.4)
            + amp * lower * np.sin(w * (FOUT - FREF) * t + 1.1)
            + amp * upper * np.sin(w * (FOUT + FREF) * t - 0.7))


def test_spur_upper_minus_40():
    t = uneven_time(8 / FREF, 1 / FOUT / 200)
    assert m.spur_dbc(t, tones(t, upper=0.01), FREF, FOUT) == pytest.approx(-40.0, abs=0.5)


def test_spur_lower_minus_40_uneven_window():
    # 8.37 reference cycles starting at 3.1 ns: the last 8 whole cycles are taken
    t = 3.1e-9 + uneven_time(8.37 / FREF, 1 / FOUT / 200, seed=2)
    assert m.spur_dbc(t, tones(t, lower=0.01), FREF, FOUT) == pytest.approx(-40.0, abs=0.5)


@pytest.mark.parametrize("lower, upper", [(0.02, 0.005), (0.005, 0.02)])
def test_spur_worst_side_in_either_order(lower, upper):
    t = uneven_time(6 / FREF, 1 / FOUT / 200, seed=3)
    expect = 20 * math.log10(0.02)            # -33.98 dBc
    assert m.spur_dbc(t, tones(t, lower, upper), FREF, FOUT) == pytest.approx(expect, abs=0.5)


def test_spur_square_wave_carrier():
    # a 0/0.7 V square wave at FOUT with 10 ps edges, its edges moved by 0.2 ps at FREF:
    # narrowband phase modulation, spur = 20 log10(pi * f_out * dt_peak) for a sine PM
    t = uneven_time(8 / FREF, 1 / FOUT / 200, seed=4)
    dt = 0.2 * PS
    phase = 2 * np.pi * FOUT * (t + dt * np.sin(2 * np.pi * FREF * t))
    v = 0.35 + 0.35 * np.clip(np.sin(phase) / np.sin(2 * np.pi * FOUT * 5 * PS), -1, 1)
    expect = 20 * math.log10(np.pi * FOUT * dt)   # beta/2 with beta = 2 pi f_out dt: -54.5 dBc
    assert m.spur_dbc(t, v, FREF, FOUT) == pytest.approx(expect, abs=0.5)


def test_spur_takes_the_last_cycles():
    # 10.5 reference cycles; in the first half cycle (settling) a 0 dBc tone sits at
    # FOUT + FREF. The last 10 whole cycles leave it out: -40 dBc, not about -26
    t = uneven_time(10.5 / FREF, 1 / FOUT / 200, seed=7)
    v = tones(t, upper=0.01)
    early = t < 0.5 / FREF
    v[early] += 0.3 * np.sin(2 * np.pi * (FOUT + FREF) * t[early])
    assert m.spur_dbc(t, v, FREF, FOUT) == pytest.approx(-40.0, abs=0.5)


def test_spur_n_ref_takes_the_last_n():
    # 12 reference cycles; the first 7 carry a -20 dBc spur, the last 5 a -40 dBc one
    t = uneven_time(12 / FREF, 1 / FOUT / 200, seed=8)
    v = np.where(t < 7 / FREF, tones(t, upper=0.1), tones(t, upper=0.01))
    assert m.spur_dbc(t, v, FREF, FOUT, n_ref=5) == pytest.approx(-40.0, abs=0.5)
    assert m.spur_dbc(t, v, FREF, FOUT, n_ref=4) == pytest.approx(-40.0, abs=0.5)
    assert m.spur_dbc(t, v, FREF, FOUT) > -30.0            # all 12 cycles: the early spur shows
    for n_ref in (3, 13, 4.0, 0):
        with pytest.raises(MeasureError):
            m.spur_dbc(t, v, FREF, FOUT, n_ref=n_ref)


def test_spur_no_spur_is_far_down():
    t = uneven_time(8 / FREF, 1 / FOUT / 200)
    assert m.spur_dbc(t, tones(t), FREF, FOUT) < -80.0


@pytest.mark.parametrize("f_ref, f_out", [
    (FREF, 2.9e9),        # not a whole multiple
    (FREF, FREF),         # ratio 1: the lower spur would be DC
    (0.0, FOUT),
    (FREF, -FOUT),
    (float("nan"), FOUT),
])
def test_spur_bad_frequencies_fail(f_ref, f_out):
    t = uneven_time(8 / FREF, 1 / FOUT / 200)
    with pytest.raises(MeasureError):
        m.spur_dbc(t, tones(t, upper=0.01), f_ref, f_out)


def test_spur_too_few_reference_cycles_fails():
    t = uneven_time(3.9 / FREF, 1 / FOUT / 200)
    with pytest.raises(MeasureError):
        m.spur_dbc(t, tones(t, upper=0.01), FREF, FOUT)


def test_spur_coarse_steps_fail():
    t = np.linspace(0, 8 / FREF, int(8 / FREF * FOUT * 4) + 1)   # 4 points an output cycle
    with pytest.raises(MeasureError):
        m.spur_dbc(t, tones(t, upper=0.01), FREF, FOUT)


def test_spur_wrong_carrier_fails():
    # the signal runs at 2.75 GHz, but the caller says 3.0 GHz
    t = uneven_time(8 / FREF, 1 / FOUT / 200)
    v = np.sin(2 * np.pi * 2.75e9 * t)
    with pytest.raises(MeasureError):
        m.spur_dbc(t, v, FREF, FOUT)


def test_spur_flat_signal_fails():
    t = uneven_time(8 / FREF, 1 / FOUT / 200)
    with pytest.raises(MeasureError):
        m.spur_dbc(t, np.full(t.size, 0.35), FREF, FOUT)


# ---------------------------------------------------------------------------------------------
# lock_drift_ps and cycles_per_ref

TREF = 1 / FREF
NDIV = 12
TOUT = TREF / NDIV       # 3.0 GHz


def ref_edges(n=20):
    return 1e-9 + TREF * np.arange(n)


def out_edges(lag_s, n_ref=20, counts=None):
    """Output edges, 12 per reference period (or counts[i] in period i), the first one after
    reference edge i lagging it by lag_s[i] (a scalar or one value per reference period), the
    others of that period following it evenly spaced over the period."""
    lag = np.broadcast_to(np.asarray(lag_s, dtype=float), (n_ref,))
    cnt = np.full(n_ref, NDIV) if counts is None else np.asarray(counts)
    r = ref_edges(n_ref)
    return np.concatenate([r[i] + lag[i] + TREF / cnt[i] * np.arange(cnt[i])
                           for i in range(n_ref)])


def test_lock_drift_locked_is_small():
    assert m.lock_drift_ps(ref_edges(), out_edges(37 * PS)) < 1e-6


def test_lock_drift_ramp():
    lag = 20 * PS + 1 * PS * np.arange(20)        # 1 ps more each reference period
    assert m.lock_drift_ps(ref_edges(), out_edges(lag)) == pytest.approx(9.0, abs=1e-6)
    assert m.lock_drift_ps(ref_edges(), out_edges(lag), n_last=5) == pytest.approx(4.0, abs=1e-6)


@pytest.mark.parametrize("where", [10, 19])      # first and last edge of the last 10
def test_lock_drift_step_first_or_last(where):
    lag = np.full(20, 30 * PS)
    lag[where] = 35 * PS
    assert m.lock_drift_ps(ref_edges(), out_edges(lag)) == pytest.approx(5.0, abs=1e-6)


def test_lock_drift_step_before_window_ignored():
    lag = np.full(20, 30 * PS)
    lag[9] = 80 * PS
    assert m.lock_drift_ps(ref_edges(), out_edges(lag)) < 1e-6


def test_lock_drift_around_the_reference_edge():
    # the output edge sits 0.5 ps after, then 0.5 ps before the reference edge: 1 ps of drift,
    # not a whole output period
    lag = np.where(np.arange(20) % 2 == 0, 0.5 * PS, -0.5 * PS)
    assert m.lock_drift_ps(ref_edges(), out_edges(lag)) == pytest.approx(1.0, abs=1e-6)


@pytest.mark.parametrize("period, count", [(10, 13), (15, 13), (18, 11), (12, 11)])
def test_lock_drift_cycle_slip_shows(period, count):
    # in one reference period the output gains (13 edges) or loses (11) a whole cycle: the
    # first edge after each reference edge still lags it by 37 ps, but the loop slipped
    r = ref_edges()
    counts = np.full(20, NDIV)
    counts[period] = count
    out = out_edges(37 * PS, counts=counts)
    assert m.lock_drift_ps(r, out) == pytest.approx(TOUT / PS, rel=1e-9)
    assert m.cycles_per_ref(r, out) == (min(count, NDIV), max(count, NDIV))


def test_lock_drift_bad_input_fails():
    r, out = ref_edges(), out_edges(37 * PS)
    for args in [(r[:5], out, 10),                 # fewer reference edges than n_last
                 (r, out, 1),                      # one edge: no drift to measure
                 (r, out, 2.5),
                 (r[::-1], out, 10),               # not in time order
                 (r, out[::-1], 10),
                 ([], out, 10),
                 (r, [], 10),
                 (r, np.append(out, np.nan), 10),
                 (r, out[out < r[5]], 10)]:        # output stopped: only 5 usable edges
        with pytest.raises(MeasureError):
            m.lock_drift_ps(*args)


def test_cycles_per_ref_locked():
    assert m.cycles_per_ref(ref_edges(), out_edges(37 * PS)) == (12, 12)


@pytest.mark.parametrize("period", [9, 18])      # first and last of the last 10 periods
def test_cycles_per_ref_extra_and_missing_edge(period):
    r = ref_edges()
    out = out_edges(37 * PS)
    extra = np.sort(np.append(out, r[period] + TOUT / 2 + 37 * PS))
    assert m.cycles_per_ref(r, extra) == (12, 13)
    missing = np.delete(out, period * NDIV + 5)
    assert m.cycles_per_ref(r, missing) == (11, 12)


def test_cycles_per_ref_only_last_periods():
    r = ref_edges()
    out = np.delete(out_edges(37 * PS), 8 * NDIV + 5)   # period 8 is before the last 10
    assert m.cycles_per_ref(r, out) == (12, 12)
    assert m.cycles_per_ref(r, out, n_last=11) == (11, 12)


def test_cycles_per_ref_half_open_period():
    # an output edge exactly on a reference edge belongs to the period that starts there
    r = np.array([0.0, 1.0, 2.0, 3.0])
    out = np.array([0.0, 0.5, 1.0, 1.5, 2.0, 2.5, 3.0])
    assert m.cycles_per_ref(r, out, n_last=3) == (2, 2)
    out = np.array([0.25, 0.5, 0.75, 1.0, 1.5, 2.5, 2.75])   # 3, 2, 2 edges
    assert m.cycles_per_ref(r, out, n_last=3) == (2, 3)


def test_cycles_per_ref_output_stops():
    r = ref_edges()
    out = out_edges(37 * PS)
    assert m.cycles_per_ref(r, out[out < r[15]]) == (0, 12)
    assert m.cycles_per_ref(r, out[out > r[12] + TREF / 2]) == (0, 12)   # starts late


def test_cycles_per_ref_bad_input_fails():
    r, out = ref_edges(), out_edges(37 * PS)
    for args in [(r[:10], out, 10),                 # 10 edges bound only 9 periods
                 (r, out, 0),
                 (r[::-1], out, 10),
                 (r, [], 10),
                 (r, np.append(out, np.inf), 10)]:
        with pytest.raises(MeasureError):
            m.cycles_per_ref(*args)


# ---------------------------------------------------------------------------------------------
# power_mw

def test_power_constant():
    t = np.linspace(0, 10e-9, 101)
    assert m.power_mw(t, np.full(101, 2e-3), 0.7, 1e-9, 9e-9) == pytest.approx(1.4, rel=1e-12)


def test_power_ramp_window_off_the_samples():
    # i = 1 mA + 1 mA/ns * t: mean over [t0, t1] is 1 mA + 1 mA/ns * (t0 + t1) / 2
    t = uneven_time(10e-9, 0.37e-9, seed=5)
    i = 1e-3 + 1e-3 * t / 1e-9
    t0, t1 = 1.234e-9, 7.89e-9
    expect = 0.7 * (1e-3 + 1e-3 * (t0 + t1) / 2 / 1e-9) * 1e3
    assert m.power_mw(t, i, 0.7, t0, t1) == pytest.approx(expect, rel=1e-12)


def test_power_sine_on_dc_whole_periods():
    t = uneven_time(20e-9, 2e-12, seed=6)
    i = 4e-3 + 3e-3 * np.sin(2 * np.pi * 1e9 * t)
    assert m.power_mw(t, i, 0.7, 2e-9, 12e-9) == pytest.approx(2.8, rel=1e-4)


def test_power_ngspice_sign_fails():
    # ngspice's i(vdd) is negative when the IP draws current: passed as is, it must not pass
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasureError):
        m.power_mw(t, np.full(101, -2e-3), 0.7, 1e-9, 9e-9)


@pytest.mark.parametrize("vdd, t0, t1", [
    (0.7, 5e-9, 5e-9),       # empty window
    (0.7, 6e-9, 5e-9),       # reversed
    (0.7, -1e-9, 5e-9),      # before the data
    (0.7, 1e-9, 11e-9),      # after the data
    (0.0, 1e-9, 5e-9),
    (-0.7, 1e-9, 5e-9),
    (float("nan"), 1e-9, 5e-9),
])
def test_power_bad_window_or_supply_fails(vdd, t0, t1):
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasureError):
        m.power_mw(t, np.full(101, 2e-3), vdd, t0, t1)


def test_power_garbled_current_fails():
    t = np.linspace(0, 10e-9, 101)
    i = np.full(101, 2e-3)
    i[50] = np.nan
    with pytest.raises(MeasureError):
        m.power_mw(t, i, 0.7, 1e-9, 9e-9)
    with pytest.raises(MeasureError):
        m.power_mw(t, i[:100], 0.7, 1e-9, 9e-9)


# ---------------------------------------------------------------------------------------------
# inj_err_ps

ZC = 1e-9 + (TOUT / 2) * np.arange(200)      # both zero crossings of a 3.0 GHz node


@pytest.mark.parametrize("sign", [1, -1])
def test_inj_err_constant_offset(sign):
    inj = ZC[10:190:12] + sign * 3 * PS       # pulse centres 3 ps off the crossing
    assert m.inj_err_ps(inj, ZC) == pytest.approx(3.0, abs=1e-6)


def test_inj_err_is_mean_not_worst():
    inj = ZC[10:190:10].copy()                   # 18 pulses
    inj[0::2] += 2 * PS
    inj[1::2] += 4 * PS
    assert m.inj_err_ps(inj, ZC) == pytest.approx(3.0, abs=1e-6)
    inj[-1] += 36 * PS                           # last pulse 36 ps later: the mean moves 2 ps
    assert m.inj_err_ps(inj, ZC) == pytest.approx(5.0, abs=1e-6)
    inj[-1] -= 36 * PS
    inj[0] += 36 * PS                            # the same, on the first pulse
    assert m.inj_err_ps(inj, ZC) == pytest.approx(5.0, abs=1e-6)


def test_inj_err_offsets_of_both_signs():
    # +3 ps and -1 ps in turn: the mean offset is 1 ps (the mean magnitude would be 2)
    inj = ZC[10:190:10] + np.where(np.arange(18) % 2 == 0, 3 * PS, -1 * PS)
    assert m.inj_err_ps(inj, ZC) == pytest.approx(1.0, abs=1e-6)


def test_inj_err_nearest_crossing_either_side():
    # pulses 40 ps after one crossing are 126.7 ps before the next: the earlier one is nearest
    inj = ZC[10:190:12] + 40 * PS
    assert m.inj_err_ps(inj, ZC) == pytest.approx(40.0, abs=1e-6)
    inj = ZC[10:190:12] - 40 * PS
    assert m.inj_err_ps(inj, ZC) == pytest.approx(40.0, abs=1e-6)


@pytest.mark.parametrize("inj, zc", [
    ([], ZC),
    (ZC[10:20], []),
    (ZC[10:20], ZC[:1]),
    ([ZC[0] - 10 * PS], ZC),          # before the first crossing given
    ([ZC[-1] + 10 * PS], ZC),         # after the last
    (ZC[10:20], ZC[::-1]),            # crossings not in time order
    ([np.nan], ZC),
])
def test_inj_err_bad_input_fails(inj, zc):
    with pytest.raises(MeasureError):
        m.inj_err_ps(inj, zc)


# ---- inj_err_free_ps: against the ring's own crossing, extrapolated from before each pulse --

def _pulsed(offset_ps, pull_ps=0.0, n=12):
    """Crossings every half period, pulses 90 ps wide centred offset_ps after a crossing,
    every 12 output periods; each pulse drags the crossings during it by pull_ps (what the
    switch does to the node), which must not enter the figure."""
    half = 1 / 3e9 / 2
    zc = np.arange(24 * n + 40) * half
    starts, ends = [], []
    for k in range(1, n):
        c = zc[24 * k] + offset_ps * PS
        starts.append(c - 45 * PS)
        ends.append(c + 45 * PS)
        near = np.abs(zc - c) < 45 * PS
        zc[near] += pull_ps * PS
    return np.array(starts), np.array(ends), np.sort(zc), half


@pytest.mark.parametrize("off", [2.4, -2.4, 40.0])
def test_inj_err_free_known_offset_either_sign(off):
    s, e, zc, half = _pulsed(off)
    assert m.inj_err_free_ps(s, e, zc, half) == pytest.approx(abs(off), abs=1e-6)


def test_inj_err_free_ignores_what_the_pulse_does_to_the_node():
    s, e, zc, half = _pulsed(2.0, pull_ps=15.0)
    assert m.inj_err_free_ps(s, e, zc, half) == pytest.approx(2.0, abs=1e-6)
    assert m.inj_err_ps((s + e) / 2, zc) == pytest.approx(13.0, abs=1e-6)   # the node's


def test_inj_err_free_bad_input_fails():
    s, e, zc, half = _pulsed(2.0)
    with pytest.raises(MeasureError):
        m.inj_err_free_ps(s, e[:-1], zc, half)            # lengths differ
    with pytest.raises(MeasureError):
        m.inj_err_free_ps(e, s, zc, half)                 # ends before starts
    with pytest.raises(MeasureError):
        m.inj_err_free_ps(s, e, zc[zc > s[0] - 0.3e-9], half)   # no crossings before pulse 1
    with pytest.raises(MeasureError):
        m.inj_err_free_ps(s, e, zc, half * 0.7)           # not half a period apart
    with pytest.raises(MeasureError):
        m.inj_err_free_ps([np.nan], [1e-9], zc, half)


# ---------------------------------------------------------------------------------------------
# restored_phase, beta_from_steps (design review R22, R32)

T_REF4 = 4e-9
T_RING = 1 / 3.0e9


def synthetic_ring(jumps, t_free=T_RING * (1 - 6e-4), n_pulses=None, t0=0.2e-9,
                   pulse_at=1.0e-9, width=80e-12, extra=None):
    """Upward crossings of a ring that runs free at t_free and is set later by jumps[k] at
    pulse k (pulses one reference period apart, each width wide); extra: (time, jump) of a
    disturbance that no pulse list names. Returns (crossings, starts, ends, t_end)."""
    n = len(jumps) if n_pulses is None else n_pulses
    starts = pulse_at + T_REF4 * np.arange(n)
    ends = starts + width
    t_end = starts[-1] + T_REF4
    t, out, shift = t0, [], 0.0
    events = sorted([(s + width / 2, j) for s, j in zip(starts, jumps)]
                    + ([extra] if extra else []))
    e = 0
    while t < t_end:
        while e < len(events) and events[e][0] <= t:
            shift += events[e][1]
            e += 1
        out.append(t + shift)
        t += t_free
    return np.array(out), starts, ends, t_end


@pytest.mark.parametrize("p", [2.5 * PS, -1.7 * PS])
def test_restored_phase_known_step_per_pulse_both_signs(p):
    zc, st, en, t_end = synthetic_ring([p] * 6)
    jumps, periods, res, offs = m.restored_phase(zc, st, en, t_end)
    assert jumps.size == 5
    assert jumps == pytest.approx([p] * 5, abs=1e-15)
    assert periods == pytest.approx([T_RING * (1 - 6e-4)] * 6, rel=1e-9)
    assert res < 1e-15


def test_restored_phase_unequal_steps_in_their_order():
    steps = [1 * PS, 3 * PS, -2 * PS, 0.5 * PS, 4 * PS]
    zc, st, en, t_end = synthetic_ring(steps)
    jumps, _, _, _ = m.restored_phase(zc, st, en, t_end)
    assert jumps == pytest.approx(steps[1:], abs=1e-15)
    zc, st, en, t_end = synthetic_ring(steps[::-1])
    jumps, _, _, _ = m.restored_phase(zc, st, en, t_end)
    assert jumps == pytest.approx(steps[::-1][1:], abs=1e-15)


def test_restored_phase_fails_on_a_window_that_holds_a_pulse():
    # a 2 ps move between pulses 2 and 3 that no pulse list names: its window is not a line
    zc, st, en, t_end = synthetic_ring([2 * PS] * 6, extra=(st3 := 1.0e-9 + 2.5 * T_REF4,
                                                               2 * PS))
    with pytest.raises(MeasureError, match="disturbance"):
        m.restored_phase(zc, st, en, t_end)


def test_restored_phase_fails_on_garbled_or_missing_input():
    zc, st, en, t_end = synthetic_ring([2 * PS] * 4)
    with pytest.raises(MeasureError, match="missing or extra"):      # a glitch mid-period
        m.restored_phase(np.sort(np.append(zc, zc[20] + T_RING / 2)), st, en, t_end)
    # a crossing lost is counted across by its neighbours: the same jumps
    jumps, _, _, _ = m.restored_phase(np.delete(zc, 20), st, en, t_end)
    assert jumps == pytest.approx([2 * PS] * 3, abs=1e-15)
    with pytest.raises(MeasureError):
        m.restored_phase(zc, st, en[:-1], t_end)                   # lengths differ
    with pytest.raises(MeasureError):
        m.restored_phase(zc, en, st, t_end)                        # ends before starts
    with pytest.raises(MeasureError, match="crossings between"):
        m.restored_phase(zc[:10], st, en, t_end)                   # windows empty
    with pytest.raises(MeasureError):
        m.restored_phase(zc, st, en, en[-1])                       # t_end inside a pulse
    with pytest.raises(MeasureError):
        m.restored_phase([], st, en, t_end)


def test_restored_phase_a_slip_fails():
    zc, st, en, t_end = synthetic_ring([2 * PS, 2 * PS, T_RING / 2, 2 * PS])
    with pytest.raises(MeasureError):
        m.restored_phase(zc, st, en, t_end)


def lock_with_steps(beta, x_eq, shifts):
    """The phase each pulse restores in a loop held by injection alone: a pulse restores beta
    times its offset from the no-shift point; the ring drifts beta x_eq between pulses."""
    r, out = 0.0, []
    for d in shifts:
        p = beta * (x_eq + d - r)
        out.append(p)
        r += p - beta * x_eq
    return np.array(out)


@pytest.mark.parametrize("beta", [0.33, 0.138])
def test_beta_from_steps_known_beta_up_and_down(beta):
    x_eq = 8 * PS
    shifts = [1.1 * PS, 0.0, -0.9 * PS, 0.0]
    p = lock_with_steps(beta, x_eq, shifts)
    got = m.beta_from_steps(p, beta * x_eq, shifts)
    assert [k for k, _ in got] == [0, 2]
    assert [b for _, b in got] == pytest.approx([beta, beta], rel=1e-9)


def test_beta_from_steps_a_wrong_base_or_sign_shows():
    beta, x_eq = 0.3, 8 * PS
    shifts = [1.0 * PS, 0.0, -1.0 * PS, 0.0]
    p = lock_with_steps(beta, x_eq, shifts)
    got = m.beta_from_steps(p, beta * x_eq, [-s for s in shifts])   # steps read the wrong way
    assert got[0][1] == pytest.approx(-beta, rel=1e-9) and got[1][1] < 0
    up, down = [b for _, b in m.beta_from_steps(p, beta * x_eq + 0.2 * PS, shifts)]
    assert abs(up - down) / abs(up + down) > 0.3                    # a base 0.2 ps off splits them


def test_beta_from_steps_fails_without_a_step_or_on_garbled_input():
    with pytest.raises(MeasureError, match="no pulse"):
        m.beta_from_steps([1e-12, 1e-12], 1e-12, [0.0, 0.0])
    with pytest.raises(MeasureError):
        m.beta_from_steps([1e-12], 1e-12, [1e-12, 0.0])
    with pytest.raises(MeasureError):
        m.beta_from_steps([float("nan")], 1e-12, [1e-12])


@pytest.mark.parametrize("fast", [1e-3, -1e-3])
def test_restored_phase_offsets_use_the_rings_own_period(fast):
    # a ring 0.1 % off the nominal period: each pulse's offset from the ring's crossing comes
    # from the line before it at the ring's own period (a nominal half period would put it
    # about 0.9 ps off 0.9 ns out)
    t_free = T_RING * (1 - fast)
    zc, st, en, t_end = synthetic_ring([1.5 * PS] * 5, t_free=t_free)
    _, _, _, offs = m.restored_phase(zc, st, en, t_end)
    half = t_free / 2
    for k, got in enumerate(offs, start=1):
        c = 0.5 * (st[k] + en[k])
        ring = 0.2e-9 + 1.5 * PS * k                        # crossings t0 + shift + n half
        n = round((c - ring) / half)
        assert got == pytest.approx(c - (ring + n * half), abs=1e-15)
        assert abs(got) <= half / 2


def test_beta_from_steps_with_a_trending_base_both_orders():
    beta, x_eq = 0.36, 9 * PS
    shifts = [1.0 * PS, -1.0 * PS]
    trend = [-0.035 * PS, -0.070 * PS]                 # the lock's own drift at each pulse
    r, p = 0.0, []
    for d_, t_ in zip(shifts, trend):
        p.append(beta * (x_eq + d_ - r) + t_)
        r += p[-1] - (beta * x_eq + t_)
    base = [beta * x_eq + t_ for t_ in trend]
    got = [b for _, b in m.beta_from_steps(p, base, shifts)]
    assert got == pytest.approx([beta, beta], rel=1e-9)
    flat = [b for _, b in m.beta_from_steps(p, beta * x_eq, shifts)]   # the trend ignored
    assert flat[0] < beta < flat[1]                                     # up low, down high
    with pytest.raises(MeasureError):
        m.beta_from_steps(p, base[:1], shifts)


def test_settling_base_carries_an_exponential_approach_on():
    # a lock settling as P_k = P_rest + A q^k: the next pulses' phase follows exactly
    for q, a in ((0.8, 0.2 * PS), (0.3, -0.15 * PS)):
        k = np.arange(7)
        p = -0.5 * PS + a * q ** k
        got = m.settling_base(p[:4], 3)
        assert got == pytest.approx(p[4:7], abs=1e-18)
    # a step that changes sign or grows carries nothing on: the last judged phase
    assert m.settling_base([1 * PS, 2 * PS, 1.5 * PS], 2) == pytest.approx([1.5 * PS] * 2)
    assert m.settling_base([0.0, 1 * PS, 3 * PS], 1) == pytest.approx([3 * PS + 0.9 * 2 * PS])


def test_settling_base_refuses_too_few_or_garbled():
    with pytest.raises(MeasureError):
        m.settling_base([1e-12, 2e-12], 1)
    with pytest.raises(MeasureError):
        m.settling_base([1e-12, float("nan"), 2e-12], 1)
    with pytest.raises(MeasureError):
        m.settling_base([1e-12, 2e-12, 3e-12], 0)


@pytest.mark.parametrize("order", [(1.3, -0.86), (-0.9, 1.2)])
def test_beta_from_steps_on_a_settling_lock_both_orders(order):
    # run t6_tt's case: the judged pulses still settle by 0.07, 0.057, 0.047 ps a cycle; the
    # steps up and down, read against the last judged pulse, split beta; against the settling
    # base they give it back
    beta, q = 0.28, 0.82
    rest, a = -0.30 * PS, -0.40 * PS
    shifts = [0.0] * 4 + [order[0] * PS, order[1] * PS, 0.0]
    r, p = 0.0, []
    for k, d in enumerate(shifts):
        base_k = rest + a * q ** k
        pk = base_k + beta * (d - r)
        p.append(pk)
        r += pk - base_k
    p = np.array(p)
    flat = [b for _, b in m.beta_from_steps(p[4:], p[3], shifts[4:])]
    assert abs(flat[0] - flat[1]) / np.mean(flat) > 0.1               # the old base splits them
    got = [b for _, b in m.beta_from_steps(p[4:], m.settling_base(p[:4], 3), shifts[4:])]
    assert got == pytest.approx([beta, beta], rel=1e-9)
