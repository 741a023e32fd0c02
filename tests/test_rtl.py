"""The logic (rtl/) through Yosys: `make rtl-check` synthesises it and fails on any warning, latch
or multiple driver (issue item 4). A missing Yosys is a failure, never a skip."""

import os
import shutil
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_yosys_reads_the_logic_without_latch_or_multiple_driver():
    assert shutil.which("yosys"), "yosys is not on PATH"
    r = subprocess.run(["make", "-s", "rtl-check"], cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    assert "no latch, no multiple driver, no warning" in r.stdout


def test_fcnt_counts_both_edges_known_answer(tmp_path):
    """tb/fcnt_tb.sv in Icarus: a 3.0075 GHz ring's /4 over the 32-cycle window reads 190 or
    191 from every start phase (one edge a side would read 95 or 96), and 0 when it stands
    still. A missing Icarus, a failed compile or a missing verdict fails."""
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus is not on PATH"
    out = str(tmp_path / "fcnt.vvp")
    src = ["tb/fcnt_tb.sv", "rtl/sucil_sync.sv", "rtl/sucil_rstsync.sv", "rtl/sucil_fcnt.sv"]
    r = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", out] + src, cwd=ROOT,
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    r = subprocess.run(["vvp", "-n", out], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert r.returncode == 0, r.stdout + r.stderr
    counts = [int(line.split("count ")[1].split()[0]) for line in r.stdout.splitlines()
              if ": count " in line]
    assert len(counts) == 9, r.stdout
    assert all(c in (190, 191) for c in counts[:8]) and counts[8] == 0, r.stdout
    assert {190, 191} <= set(counts[:8]), "the start phase never moved the count"
    assert "fcnt_tb: PASS" in r.stdout.splitlines(), r.stdout


def _run_params_tt(out):
    import sys
    return subprocess.run([sys.executable, os.path.join(ROOT, "tb", "params_tt.py"), out],
                          capture_output=True, text=True)


def test_logic_bench_parameters_are_generated(tmp_path):
    out = str(tmp_path / "p.txt")
    r = _run_params_tt(out)
    assert r.returncode == 0, r.stderr
    with open(out) as f, open(os.path.join(ROOT, "tb", "params_tt.txt")) as g:
        assert f.read() == g.read(), "tb/params_tt.txt differs from what tb/params_tt.py writes"


def _read(path):
    p = {}
    with open(path) as f:
        for line in f:
            if line.startswith("#") or not line.strip():
                continue
            n, i, v = line.split()
            p.setdefault(n, {})[int(i)] = float(v)
    return p


def test_typed_sampler_decides_where_the_trim_bench_put_it():
    """Known answer (trim and inj benches, tt, N = 12): the sampler's flip lies 0.685 ps before
    the crossing at the point where a pulse moves nothing (samp minus crossing -9.491 ps at the
    flip, -10.176 ps at the no-shift point); a swapped sign of the offset or of x0 moves it by
    more than 9 ps."""
    p = _read(os.path.join(ROOT, "tb", "params_tt.txt"))
    f = p["inj_f_ghz"][1] * 1e-3                                 # cycles per ps
    crossing_after_centre = -p["inj_x0"][1] / (2 * f)           # ps
    decide_after_centre = p["pgen_samp_ps"][0] - p["pgen_centre_ps"][0] + p["samp_off_ps"][0]
    assert abs((decide_after_centre - crossing_after_centre) - (-0.685)) < 0.01
    # the half step moves samp later, by about half a DCDL step (pgen bench: 0.522 of 1.013 ps)
    step = p["dcdl_ps"][17] - p["dcdl_ps"][16]
    assert 0.4 < p["pgen_half_ps"][0] / step < 0.6


def test_logic_bench_fails_without_its_parameter_file(tmp_path):
    env = dict(os.environ, LOGIC_PARAMS=str(tmp_path / "missing.txt"),
               SIGNOFF_DIR=str(tmp_path / "run"))
    r = subprocess.run(["bash", "tb/logic.sh"], cwd=ROOT, capture_output=True, text=True, env=env)
    assert r.returncode != 0
    assert "missing" in r.stdout
