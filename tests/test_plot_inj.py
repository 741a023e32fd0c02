"""Tests of the inj bench's plot reader (scripts/plot_inj.py)."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "scripts"))
import plot_inj as P  # noqa: E402


def log(n=12, t=300.0, offs=(-75, -50, -25, 0, 25, 50), shifts=(-1, -4, -5, 1, 11, 12),
        e0=-4.5, extra=""):
    lines = [f"inj{n}_t_ps = {t}", f"inj{n}_noshift_ps = {e0}", "tsr = 1.6e-09"]
    for k, (a, b) in enumerate(zip(offs, shifts)):
        lines += [f"inj{n}_off{k}_ps = {a}", f"inj{n}_shift{k}_ps = {b}"]
    return "\n".join(lines) + "\n" + extra


def test_curve_known_answer_scales_by_the_period_and_sorts():
    fig = P.read_figures(log(offs=(50, -75, -50, -25, 0, 25), shifts=(12, -1, -4, -5, 1, 11)))
    x, y, x0 = P.curve(fig, 12)
    assert x == pytest.approx([-0.25, -50 / 300, -25 / 300, 0.0, 25 / 300, 50 / 300])
    assert y == [-1, -4, -5, 1, 11, 12]
    assert x0 == pytest.approx(-0.015)


def test_the_two_frequencies_are_kept_apart():
    fig = P.read_figures(log(n=12, t=300.0) + log(n=8, t=500.0, e0=-5.0))
    assert P.curve(fig, 12)[2] == pytest.approx(-4.5 / 300)
    assert P.curve(fig, 8)[2] == pytest.approx(-5.0 / 500)


def test_other_lines_are_ignored():
    fig = P.read_figures(log(extra="c1 = 3.2e-09\nNote: whatever = 3\n"))
    assert "c1" not in fig and len(fig) == 14


@pytest.mark.parametrize("bad", [
    "inj12_beta = 0.3x\n",                         # garbled value
    "inj12_t_ps = 300\n",                          # printed twice
])
def test_garbled_or_repeated_figures_fail(bad):
    with pytest.raises(P.PlotError):
        P.read_figures(log() + bad)


def test_missing_figures_fail():
    fig = P.read_figures(log())
    with pytest.raises(P.PlotError):
        P.curve(fig, 8)                            # N = 8 not in the log
    del fig["inj12_shift3_ps"]
    with pytest.raises(P.PlotError):
        P.curve(fig, 12)
    fig = P.read_figures(log(offs=(0, 25), shifts=(1, 11)))
    with pytest.raises(P.PlotError):
        P.curve(fig, 12)                           # too few offsets


def test_missing_log_fails(tmp_path):
    with pytest.raises(P.PlotError):
        P.main(["plot_inj.py", str(tmp_path / "o.png"), "tt=" + str(tmp_path / "none.log")])
    with pytest.raises(P.PlotError):
        P.main(["plot_inj.py", str(tmp_path / "o.png"), "tt"])
