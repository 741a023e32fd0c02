"""Generated netlists must equal what their generator writes now."""
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_phsnap_netlist_is_generated():
    out = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "gen_phsnap.py")],
                         check=True, capture_output=True, text=True).stdout
    with open(os.path.join(ROOT, "spice", "phsnap.sp")) as f:
        assert f.read() == out


def test_phsnap_has_24_cells_and_its_ports():
    text = open(os.path.join(ROOT, "spice", "phsnap.sp")).read()
    head = [l for l in text.splitlines() if l.startswith(".subckt phsnap")][0].split()
    assert head[2:] == ([f"in{k}" for k in range(24)] + ["clk"] + [f"q{k}" for k in range(24)]
                        + ["vdd", "vss"])
    for k in range(24):
        assert f"Nf{k}t1n in{k} " in text and f"Nf{k}sip q{k} " in text
