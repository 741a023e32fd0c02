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
    a = {"tune0a": 10.0, "tune3b": 5.0, "scan0": 2.0, "start_right": 7.0, "start_ramp": 1.0,
         "fixed": 3.0, "fixed_half": 4.0, "dc": 0.5}
    b = dict(reversed(list(a.items())))
    want = {"dc": 0.5, "fixed": 7.0, "scan": 2.0, "start": 8.0, "tune": 15.0}
    assert osc.cpu_by_kind(a) == want
    assert osc.cpu_by_kind(b) == want
    assert list(osc.cpu_by_kind(b)) == sorted(want)
