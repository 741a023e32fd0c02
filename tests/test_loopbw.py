"""Tests of scripts/loopbw.py: known answers of the loop formulas, the code choice in both orders,
and inputs that must fail."""
import math
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import loopbw  # noqa: E402


def design(fc_hz=5e6, b=16.0, icp=20e-6, kv=18e9, n=12):
    """The filter that the design formulas give: crossover at fc_hz, at the phase-margin peak."""
    wc = 2 * math.pi * fc_hz
    ct = icp * kv * math.sqrt(b + 1) / (n * wc ** 2)
    c1 = ct * b / (b + 1)
    c2 = ct / (b + 1)
    r = math.sqrt(b + 1) / (wc * c1)
    return r, c1, c2


def test_crossover_known_answer():
    r, c1, c2 = design()
    fc = loopbw.crossover(20e-6, 18e9, 12, r, c1, c2)
    assert fc == pytest.approx(5e6, rel=1e-3)


def test_phase_margin_known_answer():
    # b = 16: the peak margin atan(b / (2 sqrt(b + 1))) = 62.73 deg, at the design crossover
    r, c1, c2 = design()
    fc = loopbw.crossover(20e-6, 18e9, 12, r, c1, c2)
    pm = loopbw.phase_margin_deg(fc, 20e-6, 18e9, 12, r, c1, c2)
    assert pm == pytest.approx(math.degrees(math.atan(16 / (2 * math.sqrt(17)))), abs=0.05)


def test_phase_margin_other_ratio():
    # b = 8: atan(8 / (2 * 3)) = 53.13 deg; catches a swapped zero and pole or a wrong Cs
    r, c1, c2 = design(b=8.0)
    fc = loopbw.crossover(20e-6, 18e9, 12, r, c1, c2)
    assert fc == pytest.approx(5e6, rel=1e-3)
    pm = loopbw.phase_margin_deg(fc, 20e-6, 18e9, 12, r, c1, c2)
    assert pm == pytest.approx(53.13, abs=0.05)


def test_gain_moves_crossover_the_right_way():
    # twice Icp Kv moves fc up (not by 2: the pole rolls it off), half moves it down
    r, c1, c2 = design()
    f1 = loopbw.crossover(20e-6, 18e9, 12, r, c1, c2)
    f2 = loopbw.crossover(40e-6, 18e9, 12, r, c1, c2)
    fh = loopbw.crossover(10e-6, 18e9, 12, r, c1, c2)
    assert 1.5 < f2 / f1 < 2.0
    assert 0.5 < fh / f1 < 0.7
    # N in the denominator: twice N is half the gain
    assert loopbw.crossover(20e-6, 18e9, 24, r, c1, c2) == pytest.approx(fh, rel=1e-6)


def test_sampling_lag():
    # wc Tref / 2 at 5 MHz and 4 ns: 3.6 deg
    assert loopbw.sampling_lag_deg(5e6) == pytest.approx(3.6, abs=1e-9)


def test_first_design_point():
    # the first filter's own figures (doc/loop-design.md): 20.76 uA, 18.7 GHz/V, tt: 4.99 MHz
    fc, pm, pml = loopbw.loop_point(20.76, 18.7, 12, "tt")
    assert fc == pytest.approx(4.99, abs=0.01)
    assert pm == pytest.approx(62.7, abs=0.1)
    assert pml == pytest.approx(pm - 3.59, abs=0.02)


def test_corners_scale_the_filter():
    # ss: R x 1.15, C x 1.1; ff: R x 0.85, C x 0.9
    r, c1, c2 = loopbw.filter_at("ss")
    assert r == pytest.approx(1.03e3 * 1.15)
    assert c1 == pytest.approx(128e-12 * 1.1)
    r, c1, c2 = loopbw.filter_at("ff")
    assert c2 == pytest.approx(8e-12 * 0.9)
    with pytest.raises(ValueError):
        loopbw.filter_at("nokit")


def test_product_for_target():
    p5 = loopbw.product_for()
    r, c1, c2 = loopbw.filter_at("tt")
    assert loopbw.crossover(p5 / 1e9, 1e9, 12, r, c1, c2) == pytest.approx(5e6, rel=1e-4)
    # about 389 uA GHz/V for the filter of spice/lpf.sp
    assert p5 / 1e9 * 1e6 == pytest.approx(389, rel=0.01)


def test_code_choice_both_orders():
    cen = loopbw.code_centres([20.0, 30.0, 45.0, 67.5])
    ths = loopbw.thresholds(cen)
    # centres fall with the code by the current ratio, thresholds at geometric means
    assert cen[0] / cen[1] == pytest.approx(1.5)
    assert ths[0] == pytest.approx(math.sqrt(cen[0] * cen[1]))
    # each centre maps to its own code; just either side of a threshold the code changes
    assert [loopbw.choose_code(c, ths) for c in cen] == [0, 1, 2, 3]
    for i, t in enumerate(ths):
        assert loopbw.choose_code(t * 1.001, ths) == i
        assert loopbw.choose_code(t * 0.999, ths) == i + 1
    # high gain takes the smallest current, low gain the largest
    assert loopbw.choose_code(cen[0] * 10, ths) == 0
    assert loopbw.choose_code(cen[3] / 10, ths) == 3


def test_bad_inputs_fail():
    with pytest.raises(ValueError):
        loopbw.crossover(-1e-6, 18e9, 12, 1e3, 1e-10, 1e-11)
    with pytest.raises(ValueError):
        loopbw.crossover(20e-6, 18e9, 12, 0.0, 1e-10, 1e-11)
    with pytest.raises(ValueError):
        loopbw.code_centres([20.0, 30.0, 45.0])
    with pytest.raises(ValueError):
        loopbw.code_centres([20.0, 30.0, 0.0, 67.5])
    with pytest.raises(ValueError):
        loopbw.thresholds([1.0, 2.0, 0.5, 0.3])
    with pytest.raises(ValueError):
        loopbw.choose_code(0.0, [1.0, 0.5, 0.2])
    with pytest.raises(ValueError):
        loopbw._pairs(["tt:18.8"], float)
    with pytest.raises(ValueError):
        loopbw.table({"tt": [20.0, 30.0, 45.0, 67.5]}, {"tt": 18.0, "ss": 12.0}, [1.0])


def test_crossover_out_of_range_fails():
    # a gain so small that |L| < 1 over the whole search: an error, never a figure
    with pytest.raises(ValueError):
        loopbw.crossover(1e-15, 1.0, 12, 1e3, 1e-10, 1e-11)


def test_cli_point():
    out = subprocess.run([sys.executable, os.path.join(os.path.dirname(__file__), "..", "scripts", "loopbw.py"),
                          "point", "20.76", "18.7", "12", "tt"], capture_output=True, text=True, check=True).stdout
    vals = dict(line.split(" = ") for line in out.strip().splitlines())
    assert float(vals["fc_mhz"]) == pytest.approx(4.99, abs=0.01)


def test_cli_garbled_fails():
    r = subprocess.run([sys.executable, os.path.join(os.path.dirname(__file__), "..", "scripts", "loopbw.py"),
                        "table", "--icp", "tt=a,b", "--kv", "tt=18"], capture_output=True, text=True)
    assert r.returncode != 0


def test_measured_gain_carries_vdd():
    # the gain read at ss (0.665 V) is 5 % under Kv / N, at ff 5 % over
    assert loopbw.measured_gain(12.0, "tt") == pytest.approx(1.0)
    assert loopbw.measured_gain(12.0, "ss") == pytest.approx(0.95)
    assert loopbw.measured_gain(12.0, "ff") == pytest.approx(1.05)


def test_table_marks_one_code_per_case():
    icp = {c: [20.0, 30.0, 45.0, 67.5] for c in ("tt", "ss", "ff")}
    out = loopbw.table(icp, {"tt": 18.0, "ss": 12.0, "ff": 18.0}, [1.0, 0.5])
    rows = [line for line in out.splitlines() if line.startswith("| tt") or line.startswith("| ss") or line.startswith("| ff")]
    assert len(rows) == 3 * 2 * 4
    marked = [line for line in rows if "*" in line]
    assert len(marked) == 3 * 2
