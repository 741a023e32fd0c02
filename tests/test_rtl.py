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
