"""Tests of the osc bench's run accounting (scripts/osc.py: run_ngspice, run_deck's CPU record,
cpu_by_kind). A stand-in `ngspice` (a shell script written by the test, first on PATH) burns a
known amount of CPU and exits with a known code; no simulator runs."""

import os
import stat

import pytest

import osc


def fake_ngspice(tmp_path, monkeypatch, body):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    exe = bin_dir / "ngspice"
    exe.write_text("#!/bin/sh\n" + body + "\n")
    exe.chmod(exe.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", str(bin_dir) + os.pathsep + os.environ["PATH"])
    return exe


BURN = ("python3 -c \"import time\nt=time.process_time()\n"
        "while time.process_time()-t<{s}: pass\"")


def test_run_ngspice_reports_the_child_cpu_and_exit_code(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, BURN.format(s=0.4) + "\nexit 3")
    with open(tmp_path / "x.log", "w") as lf:
        rc, cpu = osc.run_ngspice(str(tmp_path), str(tmp_path / "x.sp"), lf, timeout=30)
    assert rc == 3
    assert 0.3 < cpu < 0.6          # 0.4 s burnt: a factor of 2 either way fails


def test_run_ngspice_time_out_is_an_error(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "sleep 5")
    with open(tmp_path / "x.log", "w") as lf:
        with pytest.raises(osc.BenchError, match="timed out"):
            osc.run_ngspice(str(tmp_path), str(tmp_path / "x.sp"), lf, timeout=0.3)


def test_run_deck_records_cpu_and_still_fails_a_bad_log(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, BURN.format(s=0.2) + "\necho 'Error: no such vector'")
    osc.RUN_CPU.clear()
    with pytest.raises(osc.BenchError, match="no such vector"):
        osc.run_deck(str(tmp_path), "tune0a", "* deck\n.end\n")
    assert 0.1 < osc.RUN_CPU["tune0a"] < 0.4


def test_run_deck_passes_a_clean_run(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo 'osc_run_done = 1'")
    osc.RUN_CPU.clear()
    assert "osc_run_done = 1" in osc.run_deck(str(tmp_path), "scan3", "* deck\n.end\n")
    assert "scan3" in osc.RUN_CPU


def test_cpu_by_kind_sums_by_name_prefix_in_both_orders():
    a = {"tune0a": 10.0, "tune3b": 5.0, "scan0": 2.0, "start_inphase": 7.0, "start_ramp": 1.0,
         "half0a": 3.0, "half4b": 4.0, "dc": 0.5}
    b = dict(reversed(list(a.items())))
    want = {"dc": 0.5, "half": 7.0, "scan": 2.0, "start": 8.0, "tune": 15.0}
    assert osc.cpu_by_kind(a) == want
    assert osc.cpu_by_kind(b) == want
    assert list(osc.cpu_by_kind(b)) == sorted(want)


# ---- the decks' other operating-point attempts (op_alternatives) ----

# a stand-in that finds an operating point only with a direct first Newton step and rshunt
OP_PICKY = ("if grep -q noopiter \"$2\" || grep -q pivrel \"$2\" || ! grep -q rshunt \"$2\"; then "
            "echo 'Error: Transient op failed, timestep too small'; exit 1; fi\n"
            + BURN.format(s=0.1) + "\necho 'osc_run_done = 1'")


def deck_text(rsh=False):
    return "* deck\n" + osc.OP_FIRST + "\n" + (osc.START_OPTIONS + "\n" if rsh else "") + ".end\n"


def test_op_alternatives_change_only_the_operating_point_options():
    for rsh in (False, True):
        text = deck_text(rsh)
        alts = osc.op_alternatives(text)
        assert len(alts) == 7 and len(set(alts + [text])) == 8         # every combination once
        seen = set()
        for a in alts:
            opt = next(ln for ln in a.split("\n") if ln.startswith(".option method"))
            key = ("noopiter" not in opt, "pivrel=1e-6" in opt, (osc.START_OPTIONS in a) != rsh)
            assert "method=trap" in opt
            seen.add(key)
            rest = [ln for ln in a.split("\n") if "option" not in ln]   # nothing else moves
            assert rest == [ln for ln in text.split("\n") if "option" not in ln]
        assert seen == {(d, p, r) for d in (0, 1) for p in (0, 1) for r in (0, 1)} - {(0, 0, 0)}
        # the direct first step alone is tried first, rshunt's change last
        assert osc.op_option(direct=True) + "\n" in alts[0] and (osc.START_OPTIONS in alts[0]) == rsh
    with pytest.raises(osc.BenchError):
        osc.op_alternatives("* deck with no options\n.end\n")


def test_run_deck_tries_the_other_starts_only_while_no_op_is_found(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, OP_PICKY)
    osc.RUN_CPU.clear()
    text = deck_text()
    alts = osc.op_alternatives(text)
    assert "osc_run_done = 1" in osc.run_deck(str(tmp_path), "tune2a", text, alt=alts)
    # the deck as written and the next four failed; the fifth (direct, rshunt, no pivrel) ran
    for k in (1, 2, 3, 4, 5):
        assert (tmp_path / f"tune2a_op{k}.log").read_text().startswith("Error: Transient op failed")
    assert not (tmp_path / "tune2a_op6.log").exists()
    assert (tmp_path / "tune2a.sp").read_text() == alts[4]
    assert (tmp_path / "tune2a_op1.sp").read_text() == text
    assert 0.05 < osc.RUN_CPU["tune2a"] < 0.4              # every attempt counted
    # without the other texts the same failure is a failure
    with pytest.raises(osc.BenchError, match="op failed"):
        osc.run_deck(str(tmp_path), "tune2b", text)


def test_run_deck_every_start_failing_is_a_failure(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo 'Error: Transient op failed, timestep too small'; exit 1")
    text = deck_text(True)
    with pytest.raises(osc.BenchError, match="op failed"):
        osc.run_deck(str(tmp_path), "start_y", text, alt=osc.op_alternatives(text))
    assert (tmp_path / "start_y_op7.log").exists() and not (tmp_path / "start_y_op8.log").exists()


def test_run_deck_other_failures_get_no_second_start(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo 'Error: no such vector v(q0)'; exit 1")
    text = deck_text()
    with pytest.raises(osc.BenchError, match="no such vector"):
        osc.run_deck(str(tmp_path), "start_z", text, alt=osc.op_alternatives(text))
    assert not (tmp_path / "start_z_op1.log").exists()


def test_start_runs_keep_the_5ps_cap():
    # 6.5 ps stopped map starts at ff (run osc_ff_G); 50 points a cycle only above 4 GHz
    assert osc.STEP_MAX_START == pytest.approx(5e-12)
    assert osc.step_for(3.0e9, osc.STEP_MAX_START) == pytest.approx(5e-12)
    assert osc.step_for(5.0e9, osc.STEP_MAX_START) == pytest.approx(4e-12)


# ---- the scan's top-down search for the window's upper end ----

GRID = [0.20, 0.23, 0.26, 0.29, 0.32]


def test_top_down_window_needs_every_point_above_run_and_failed():
    assert osc.top_down_window(GRID, {}) is None
    assert osc.top_down_window(GRID, {0.32: True}) == 0.32
    assert osc.top_down_window(GRID, {0.32: False, 0.29: True}) == 0.29
    assert osc.top_down_window(GRID, {0.29: True}) is None          # 0.32 not run yet
    assert osc.top_down_window(GRID, {0.32: False, 0.29: False, 0.26: True, 0.20: True}) == 0.26
    assert osc.top_down_window(GRID, {v: False for v in GRID}) is None


def test_top_down_window_takes_the_highest_pass_in_either_order():
    a = {0.32: False, 0.29: True, 0.26: True, 0.20: True}
    assert osc.top_down_window(GRID, a) == 0.29
    assert osc.top_down_window(GRID, dict(reversed(list(a.items())))) == 0.29


def test_top_down_next_walks_down_two_at_a_time():
    assert osc.top_down_next(GRID, {}) == [0.32, 0.29]
    assert osc.top_down_next(GRID, {0.32: False, 0.29: False, 0.20: True}) == [0.26, 0.23]
    assert osc.top_down_next(GRID, {0.32: False, 0.29: True}) == []
    assert osc.top_down_next(GRID, {v: False for v in GRID}) == []


def test_middle_point_is_the_grid_point_nearest_the_middle():
    assert osc.middle_point(GRID, 0.32) == 0.26
    assert osc.middle_point(GRID, 0.26) == 0.23
    assert osc.middle_point(GRID, 0.20) == 0.20


def test_bench_core_skips_the_first_newton_step():
    tro = osc.load_tro()
    c = {"corner": "tt", "vdd": 0.7, "header": "h.spice", "netlist": "n.spice"}
    lines = osc.bench_core(c, tro, "{vdd}", "0.3", ["0"] * 4, {"kick1": "0", "kick2": "0"})
    opts = [ln for ln in lines if ln.lower().startswith(".option")]
    assert opts == [".option method=trap noopiter"] == [osc.OP_FIRST]


def test_step_for_takes_the_tuning_cap():
    assert osc.step_for(2.0e9, osc.STEP_MAX_TUNE) == pytest.approx(10e-12)
    assert osc.step_for(0.5e9, osc.STEP_MAX_TUNE) == pytest.approx(osc.STEP_MAX_TUNE)
    assert osc.step_for(2.0e9) == pytest.approx(osc.STEP_MAX)


# ---- point_figures: frequency from the ring node's rising and falling crossings ----

import numpy as np  # noqa: E402

VDD = 0.7


def ring_data(f, duty=0.5, t_end=3e-9, q_div=1, chirp=0.0):
    """ph0 a ring node with the given duty (a clipped, offset sine), q0 its buffered copy (or
    every q_div-th edge only); known frequency f."""
    t = np.arange(0.0, t_end, 1e-12)
    ph = f * t * (1 + chirp * t / t_end)
    off = np.cos(np.pi * duty)              # sin(2 pi ph) > -off for a share `duty` of a cycle
    x = np.sin(2 * np.pi * ph) + off
    ring = 0.5 + 0.1 * np.clip(x, -1, 1)
    qx = np.sin(2 * np.pi * ph / q_div) + (off if q_div == 1 else 0.0)
    q = VDD / 2 + VDD / 2 * np.tanh(20 * qx)
    return {"time": t, "v(ph0)": ring, "v(q0)": q}


S = {"band": 0, "vctrl": 0.4, "t0": 0.2e-9, "t1": 0.2e-9 + 2.6 / 2.5e9}


def test_point_figures_exact_frequency_whatever_the_duty():
    for duty in (0.5, 0.4, 0.6):
        p = osc.point_figures(ring_data(2.5e9, duty), ["ph0"], S, VDD)
        assert p["ok"], p["why"]
        assert p["f"] == pytest.approx(2.5e9, rel=2e-3)
        assert p["drift"] < 2e-3


def test_point_figures_refuses_a_buffer_that_drops_edges():
    p = osc.point_figures(ring_data(2.5e9, q_div=2, t_end=5e-9),
                          ["ph0"], dict(S, t1=0.2e-9 + 5.2 / 2.5e9), VDD)
    assert not p["ok"] and "rising edges against the ring" in p["why"]


def test_point_figures_needs_five_ring_crossings():
    # ph0 from cycle 1.025 to 3.04: two rising and two falling crossings; q0 two rising edges
    s = dict(S, t0=1.025 / 2.5e9, t1=3.04 / 2.5e9)
    p = osc.point_figures(ring_data(2.5e9), ["ph0"], s, VDD)
    assert not p["ok"] and p["f"] is None and "crossings" in p["why"]
    p = osc.point_figures(ring_data(2.5e9), ["ph0"], dict(s, t1=3.6 / 2.5e9), VDD)
    assert p["ok"] and p["f"] == pytest.approx(2.5e9, rel=2e-3)


def test_point_figures_sees_a_drifting_period():
    p = osc.point_figures(ring_data(2.5e9, chirp=0.5, t_end=4e-9), ["ph0"],
                          dict(S, t1=3.9e-9), VDD)
    assert not p["ok"] and "drifts" in p["why"]


# ---- plot_tuning: one panel a run, named by corner, supply and temperature ----

def write_tuning(path, first, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(first + "\ncorner,run,band,vctrl_v,f_ghz,usable\n" + "".join(r + "\n" for r in rows))


def test_plot_tuning_names_runs_by_temperature(tmp_path):
    import plot_tuning
    rows = ["ss,tune,0,0.30,3.0,1", "ss,tune,0,0.35,2.5,1"]
    write_tuning(tmp_path / "a" / "ss" / "tuning.csv",
                 "# osc bench tuning points, corner ss, 0.665 V, 125 C, transistors (schematic)", rows)
    write_tuning(tmp_path / "a" / "ss_cold" / "tuning.csv",
                 "# osc bench tuning points, corner ss, 0.665 V, -40 C, transistors (schematic)", rows)
    found = plot_tuning.find_tuning([str(tmp_path / "a")])
    assert sorted(found) == ["ss 0.665 V -40 C", "ss 0.665 V 125 C"]
    out = tmp_path / "t.png"
    assert plot_tuning.main([str(tmp_path / "a"), "-o", str(out)]) == 0


def test_plot_tuning_refuses_the_same_run_twice(tmp_path):
    import plot_tuning
    rows = ["tt,tune,0,0.30,3.0,1"]
    first = "# osc bench tuning points, corner tt, 0.7 V, 25 C, transistors (schematic)"
    write_tuning(tmp_path / "x" / "tuning.csv", first, rows)
    write_tuning(tmp_path / "y" / "tuning.csv", first, rows)
    with pytest.raises(SystemExit):
        plot_tuning.find_tuning([str(tmp_path / "x"), str(tmp_path / "y")])
    assert plot_tuning.run_conditions(str(tmp_path / "x" / "tuning.csv")) == " 0.7 V 25 C"


def test_plot_tuning_falls_back_on_the_run_folder_name(tmp_path):
    import plot_tuning
    rows = ["ss,tune,0,0.30,3.0,1"]
    first = "# osc bench tuning points, corner ss, transistors (schematic)"
    write_tuning(tmp_path / "spec" / "osc" / "ss" / "tuning.csv", first, rows)
    write_tuning(tmp_path / "spec" / "osc" / "ss_temp_-40" / "tuning.csv", first, rows)
    assert sorted(plot_tuning.find_tuning([str(tmp_path)])) == ["ss", "ss temp -40"]
