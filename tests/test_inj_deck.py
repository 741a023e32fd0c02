"""Known-answer tests of the inj bench's own run-R measures (benches/inj.sp): the ring's period and
the rings' order, run by ngspice on sine sources of known period and phase in place of the rings.

The block under test is taken from the bench as it stands (from its run-R transient to where it
keeps the run's figures), so a change there is what is tested. doc/notes/inj-ss-order.md says why:
counted from a time set by the target period, a ring whose period was 21 % long gave 4
periods for 5."""

import os
import re
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "inj.sp")
TN = 1 / 3e9                                   # the bench's target at N = 12


def run_r_block():
    text = open(DECK).read()
    m = re.search(r"\n  tran \$v_tstep \$&tendr\n(.*?)\n  set v_tsr = ", text, re.S)
    assert m, "benches/inj.sp: run R's block not found"
    return m.group(1)


def deck(period, ph1=60.0, ph2=120.0, samp=True, tend=4e-9):
    """Three differential sine pairs: ring 0 on r0/r12, ring 1 on r4/r16 lagging it by ph1 degrees,
    ring 2 on r8/r20 lagging by ph2; samp rises at 1.43 ns (as in the bench at ss)."""
    f = 1 / period
    lines = ["* inj bench run-R measures on sine sources"]
    for p, n, lag in (("r0", "r12", 0.0), ("r4", "r16", ph1), ("r8", "r20", ph2)):
        lines.append(f"V{p} {p} 0 SIN(0.45 0.15 {f:.9g} 0 0 {-lag:.6g})")
        lines.append(f"V{n} {n} 0 SIN(0.45 -0.15 {f:.9g} 0 0 {-lag:.6g})")
    if samp:
        lines.append("Vs samp 0 PWL(0 0 1.43n 0 1.45n 0.7)")
    else:
        lines.append("Vs samp 0 0")
    lines += [".control", "set num_threads=1", f"let tn = {TN:.12g}", "set v_tn = \"$&tn\"",
              "let vh = 0.35", "set v_vh = \"$&vh\"", f"tran 0.5p {tend:g}"]
    lines += run_r_block().splitlines()
    lines += ['  echo "RUNR_OK tper=$&tper ph1=$&ph1 ph2=$&ph2"', "quit 0", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ngspice(tmp_path, name, text, ok_pattern):
    """Runs the deck text in ngspice; (the ok line's match, the ERROR line's match, the output)."""
    p = tmp_path / name
    p.write_text(text)
    r = subprocess.run(["ngspice", "-b", str(p)], capture_output=True, text=True, timeout=120,
                       cwd=tmp_path)
    out = r.stdout + r.stderr
    return re.search(ok_pattern, out), re.search(r"ERROR: (.*)", out), out


def run(tmp_path, **kw):
    return ngspice(tmp_path, "runr.sp", deck(**kw), r"RUNR_OK tper=(\S+) ph1=(\S+) ph2=(\S+)")


def test_on_target_gives_period_and_phases(tmp_path):
    ok, err, out = run(tmp_path, period=TN)
    assert ok and not err, out
    tper, ph1, ph2 = map(float, ok.groups())
    assert tper == pytest.approx(TN, rel=1e-3)
    assert ph1 == pytest.approx(60.0, abs=0.3) and ph2 == pytest.approx(120.0, abs=0.3)


def test_ring_7_percent_slow_still_measured_right(tmp_path):
    ok, err, out = run(tmp_path, period=1.07 * TN, ph1=62.0, ph2=117.0)
    assert ok and not err, out
    tper, ph1, ph2 = map(float, ok.groups())
    assert tper == pytest.approx(1.07 * TN, rel=1e-3)
    assert ph1 == pytest.approx(62.0, abs=0.3) and ph2 == pytest.approx(117.0, abs=0.3)


def test_ring_21_percent_slow_fails_on_frequency_not_order(tmp_path):
    # the inj8_ss case: 404 ps against 333 ps; the period counted from tc0 + 3.5 tn read 323 ps
    # (3.09 GHz, inside the 8 %) and the phases 75 and 150 degrees
    ok, err, out = run(tmp_path, period=404.2e-12, tend=5e-9)
    assert not ok and err, out
    assert "ring runs at" in err.group(1)
    fr = float(re.search(r"runs at (\S+) Hz", err.group(1)).group(1))
    assert fr == pytest.approx(1 / 404.2e-12, rel=1e-3)


@pytest.mark.parametrize("ph1,ph2", [(120.0, 60.0),      # rings 1 and 2 swapped
                                     (240.0, 120.0),     # ring 1 inverted
                                     (60.0, 300.0),      # ring 2 inverted
                                     (0.0, 0.0),         # all in phase
                                     (68.0, 120.0)])     # ring 1 just outside half a step
def test_out_of_order_fails(tmp_path, ph1, ph2):
    ok, err, out = run(tmp_path, period=TN, ph1=ph1, ph2=ph2)
    assert not ok and err and "do not run in order" in err.group(1), out


def test_no_samp_edge_fails(tmp_path):
    ok, err, out = run(tmp_path, period=TN, samp=False)
    assert not ok and err and "no samp edge" in err.group(1), out


def test_too_few_crossings_fail(tmp_path):
    # a run that ends before the fifth period: the measure must fail, never pass
    ok, err, out = run(tmp_path, period=TN, tend=2.6e-9)
    assert not ok and err and "crossings not measured" in err.group(1), out


# ---- the sampler block (q with the pulse on and withheld, N = 12) ----

def sampler_block():
    text = open(DECK).read()
    m = re.search(r"\n        tran \$v_tstep \$&tend\n(        let ts = -1\n.*?)\n        setplot const\n"
                  r"        let m = m \+ 1\n", text, re.S)
    assert m, "benches/inj.sp: the sampler block not found"
    return m.group(1)


def sampler_deck(m, q_level, samp=True, pulse=True):
    """samp rising at 1.31 ns, q moving to q_level at 1.41 ns, gb low from 1.34 to 1.42 ns
    (centre 1.38 ns) when pulse; the undisturbed crossing tc0 at 1.30 ns; placement j = 2."""
    lines = ["* inj bench sampler block on sources",
             "Vs samp 0 " + ("PWL(0 0 1.30n 0 1.32n 0.7)" if samp else "0"),
             f"Vq q 0 PWL(0 0 1.40n 0 1.42n {q_level})",
             "Vg gb 0 " + ("PWL(0 0.7 1.33n 0.7 1.35n 0 1.41n 0 1.43n 0.7)" if pulse else "0.7"),
             ".control", "set num_threads=1", "setplot const",
             "let tab_qe = vector(5)*0", "let tab_qon = vector(5)*0 - 1",
             "let tab_qoff = vector(5)*0 - 1", "let j = 2", f"let m = {m}", 'set v_j = "2"',
             "let vh = 0.35", 'set v_vh = "$&vh"', "let tc0 = 1.30e-9", 'set v_tc0 = "$&tc0"',
             "tran 0.5p 1.7n"]
    lines += sampler_block().splitlines()
    lines += ["setplot const", "let a = tab_qe[2]", "let b = tab_qon[2]", "let c = tab_qoff[2]",
              'echo "QRES qe=$&a qon=$&b qoff=$&c"', "quit 0", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_sampler(tmp_path, *a, **kw):
    return ngspice(tmp_path, "samp.sp", sampler_deck(*a, **kw),
                   r"QRES qe=(\S+) qon=(\S+) qoff=(\S+)")


def test_sampler_block_pulse_on_reads_q_and_placement(tmp_path):
    ok, err, out = run_sampler(tmp_path, 1, 0.7)
    assert ok and not err, out
    qe, qon, qoff = map(float, ok.groups())
    assert qe == pytest.approx(80e-12, abs=1e-12)        # centre 1.38 ns less tc0 1.30 ns
    assert (qon, qoff) == (1.0, -1.0)                    # only the pulse-on entry written


def test_sampler_block_pulse_withheld_reads_q(tmp_path):
    ok, err, out = run_sampler(tmp_path, 0, 0.0, pulse=False)
    assert ok and not err, out
    qe, qon, qoff = map(float, ok.groups())
    assert (qon, qoff) == (-1.0, 0.0)


def test_sampler_block_refuses_undecided_q_missing_samp_and_pulse(tmp_path):
    ok, err, out = run_sampler(tmp_path, 1, 0.35)
    assert not ok and err and "undecided" in err.group(1), out
    ok, err, out = run_sampler(tmp_path, 0, 0.7, samp=False)
    assert not ok and err and "no samp edge" in err.group(1), out
    ok, err, out = run_sampler(tmp_path, 1, 0.7, pulse=False)
    assert not ok and err and "no pulse at gb" in err.group(1), out
