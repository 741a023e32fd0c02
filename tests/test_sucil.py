"""Tests of scripts/sucil.py's own logic (the loop bench): netlist handling, deck writing, the
operating-point solver on a known function, the timing helpers and the printed figures.
Nothing here runs ngspice."""

import math
import types

import numpy as np
import pytest

import sucil as S


# ---- netlist handling ----------------------------------------------------------------------

NETLIST = """* two cells
.subckt aa x y
R1 x y 1k
.ends aa
.subckt bb x y
Xa x y aa
.ends bb
"""

KIT = """* kit
.subckt PM_INVq%A vss 1 2
R0 1 2 1
.ends
.subckt INVq VSS VDD A Y
M0 Y A VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071
M1 Y A VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071

x_PM_INVq%A vss A N_1
+ PM_INVq%A
.ends
"""


def test_subckt_blocks_finds_each_cell():
    b = S.subckt_blocks(NETLIST)
    assert sorted(b) == ["aa", "bb"]
    assert b["bb"].splitlines()[1] == "Xa x y aa"


def test_drop_subckts_removes_only_named_cells():
    out = S.drop_subckts(NETLIST, {"aa"})
    assert ".subckt aa" not in out and ".subckt bb" in out and "Xa x y aa" in out


def test_kit_cells_brings_parasitic_subcircuits_and_osdi_devices():
    text = S.kit_cells(["INVq"], KIT, defined=set())
    assert text.index(".subckt PM_INVq%A") < text.index(".subckt INVq")  # defined before use
    assert "NM0 Y A VSS VSS nmos_rvt L=2e-08 nfin=3" in text            # N prefix, no W
    assert "W=" not in text
    assert "\nN\n" not in text                                         # blank lines stay blank


def test_kit_cells_skips_cells_already_defined_and_fails_on_unknown():
    assert ".subckt INVq" not in S.kit_cells(["INVq"], KIT, defined={"INVq"})
    with pytest.raises(S.BenchError):
        S.kit_cells(["NOPE_cell"], KIT, defined=set())


# ---- deck writing --------------------------------------------------------------------------

def fake_setup(behav=()):
    return types.SimpleNamespace(vdd=0.7, corner="tt", behav=set(behav),
                                 includes=["/h/header.spice", "/h/cells.spice"])


def make_deck(**kw):
    args = dict(vpre=0.34, band=3, sel=5, codes=[(0.0, 22)], ref_rises=[1e-9, 5e-9],
                pre=[(0, 1), (8e-9, 0)], cp_en=[(0, 0), (8e-9, 1)], inj_en=[(0, 0)],
                rst_n=[(0, 0)], start={"xana.vbn": 0.432, "xana.r0": 0.6})
    args.update(kw)
    return S.deck(fake_setup(), "t", 10e-9, **args)


def test_deck_has_header_trap_and_the_one_step():
    d = make_deck()
    assert d.splitlines()[1] == ".include /h/header.spice"
    assert ".option method=trap" in d
    step = f"{S.STEP:.6e}"
    assert f".tran {step} 1.000000e-08 0 {step} uic" in d
    assert abs(S.STEP - 1 / 3e9 / 200) < 1e-18


def test_deck_instance_has_every_port_of_sucil_ana():
    import os
    d = make_deck()
    inst = []
    lines = d.splitlines()
    i = next(k for k, ln in enumerate(lines) if ln.startswith("Xana "))
    inst += lines[i].split()[1:]
    for ln in lines[i + 1:]:
        if not ln.startswith("+"):
            break
        inst += ln[1:].split()
    assert inst[-1] == "sucil_ana"
    ana = open(os.path.join(S.ROOT, "spice", "sucil_ana.sp")).read()
    head = []
    for ln in ana.splitlines():
        if ln.startswith(".subckt sucil_ana"):
            head += ln.split()[2:]
        elif head and ln.startswith("+"):
            head += ln[1:].split()
        elif head:
            break
    assert len(inst) - 1 == len(head)


def test_deck_start_state_and_recipes_both_reach_the_ic_lines():
    d = make_deck()
    ics = S.ic_dict([ln for ln in d.splitlines() if ln.startswith(".ic")])
    assert ics["xana.vbn"] == 0.432
    assert abs(ics["xana.r0"] - 0.52) < 1e-5        # the ring recipe overrides the start state
    assert "xana.xdiv.c1" in ics and "xana.xmux.ep1" in ics
    with pytest.raises(S.BenchError):
        make_deck(start=None)


def test_deck_codes_are_static_levels_through_a_resistor():
    d = make_deck(band=3, sel=5)
    # band 3 = b0, b1 high; sel 5 = s0, s2 high; N = 12 = n2, n3 high
    for name, level in (("b0", 0.7), ("b1", 0.7), ("b2", 0), ("b3", 0), ("s0", 0.7),
                        ("s1", 0), ("s2", 0.7), ("n0", 0), ("n1", 0), ("n2", 0.7),
                        ("n3", 0.7)):
        assert f"V{name} {name}_s 0 {level:.4g}" in d
        assert f"R{name} {name}_s {name} 1k" in d


def test_pwl_logic_steps_with_edges():
    assert S.pwl_logic([(0, 0), (8e-9, 1)], 0.7) == \
        "PWL(0.000000e+00 0 8.000000e-09 0 8.020000e-09 0.7)"
    assert S.pwl_logic([(0, 1)], 0.7) == "PWL(0.000000e+00 0.7)"


def test_pwl_clock_rises_where_asked():
    p = S.pwl_clock([1e-9], 0.7, 6e-9)
    pts = [float(x) for x in p[4:-1].split()]
    t, v = pts[0::2], pts[1::2]
    assert np.interp(1.01e-9, t, v) == pytest.approx(0.35)
    assert np.interp(3.01e-9, t, v) == pytest.approx(0.35)   # falls half a period later


def test_tro_ic_follows_the_recipe():
    line = S.tro_ic(0.7, 0.34)[0]
    vals = dict(w.split("=") for w in line.split()[1:])
    m, a = 0.52, 0.4 * 0.36
    assert float(vals["v(xana.r0)"]) == pytest.approx(m, abs=1e-5)
    assert float(vals["v(xana.r6)"]) == pytest.approx(m - a, abs=1e-5)    # sin(90 deg) = 1
    assert float(vals["v(xana.r18)"]) == pytest.approx(m + a, abs=1e-5)


def test_div_ic_count_six():
    line = S.div_ic(0.7, 6)[0]
    vals = dict(w.split("=") for w in line.split()[1:])
    assert vals["v(xana.xdiv.c0)"] == "0" and vals["v(xana.xdiv.c1)"] == "0.7"
    assert vals["v(xana.xdiv.c2)"] == "0.7" and vals["v(xana.xdiv.c3)"] == "0"
    assert vals["v(xana.xdiv.c1b)"] == "0" and vals["v(xana.fb)"] == "0.7"
    assert S.div_ic(0.7, 12)[0].count("v(xana.fb)=0 ") == 1      # count N: output low


# ---- operating point solver ----------------------------------------------------------------

def test_root_of_a_known_quadratic():
    def f(v):
        return 3e9 - 18.8e9 * (v - 0.34) + 20e9 * (v - 0.34) ** 2
    pts = [(v, f(v)) for v in (0.32, 0.34, 0.36)]
    assert S.Loop.root(pts) == pytest.approx(0.34, abs=1e-9)
    pts = [(v, f(v) + 50e6) for v in (0.30, 0.34, 0.38)]
    want = 0.34 + (18.8 - math.sqrt(18.8 ** 2 - 4 * 20 * 0.05)) / (2 * 20)
    assert S.Loop.root(pts) == pytest.approx(want, abs=1e-9)


def test_root_uses_the_three_points_nearest_the_target_and_rejects_repeats():
    pts = [(0.2, 9e9), (0.33, 3.2e9), (0.34, 3.0e9 + 1e6), (0.35, 2.8e9)]
    assert S.Loop.root(pts) == pytest.approx(0.34 + 1e6 / 20e9, abs=2e-6)
    with pytest.raises(S.BenchError):
        S.Loop.root([(0.34, 3.1e9), (0.34, 3.1e9), (0.35, 2.9e9)])


# ---- timing helpers ------------------------------------------------------------------------

def test_circular_mean_across_the_wrap():
    half = 1 / 3e9 / 2
    e = 1e-12
    m = S.circular_mean([half / 2 - e, -half / 2 + e, half / 2 - 2 * e], half)
    assert abs(S.wrap(m - half / 2, half)) < 2e-12       # near +-half/2, not near 0
    assert S.circular_mean([1e-12, 3e-12], half) == pytest.approx(2e-12, abs=1e-15)
    with pytest.raises(S.BenchError):
        S.circular_mean([0, half / 2], half)


def test_nearest_offset_signs():
    z = np.array([0.0, 10.0, 20.0])
    assert list(S.nearest_offset(np.array([9.0, 12.0]), z, 5.0)) == [1.0, -2.0]
    with pytest.raises(S.BenchError):
        S.nearest_offset(np.array([7.0]), np.array([0.0, 40.0]), 5.0)


def test_check_log_rejects_errors_and_short_runs(tmp_path):
    data = tmp_path / "d.txt"
    data.write_text("time v(a)\n0 0\n1e-9 0.7\n")
    good = tmp_path / "good.log"
    good.write_text("Note: Starting dynamic gmin stepping\nNo. of Data Rows : 2\n")
    assert list(S.check_log(good, 1e-9, data)) == ["time", "v(a)"]
    with pytest.raises(S.BenchError):
        S.check_log(good, 2e-9, data)                      # stops short
    bad = tmp_path / "bad.log"
    bad.write_text("Error: timestep too small\n")
    with pytest.raises(S.BenchError):
        S.check_log(bad, 1e-9, data)


# ---- printed figures -----------------------------------------------------------------------

def test_figure_lines_print_every_row_and_cycles_twice():
    lp = types.SimpleNamespace(band=3, vctrl=0.341234, freq_err=2e-5, sel=7, code=12,
                               halving=3e-5, samp_agree=4, samp_n=4, samp_flip=1,
                               div_start=6)
    fig = dict(drift=0.8, fewest=11, most=13, start_err=24.5, spur_aux=-50.0,
               spur_main=-40.0, inj=1.2, power=5.5, samp_vs_centre=0.3, vctrl_end=0.34)
    lines = S.figure_lines(lp, fig, "tt", [])
    vals = {}
    for ln in lines:
        if ln.startswith("#"):
            continue
        name, value = ln.split(" = ")
        vals.setdefault(name, []).append(float(value))
    assert vals["cycles_per_ref"] == [11, 13]                 # fewest, then most
    assert vals["spur_aux_below_main_db"] == [10.0]           # main - aux, in dB
    for row in ("lock_drift_ps", "start_err_ps", "spur_aux_dbc", "spur_main_dbc", "inj_err_ps",
                "power_mw", "step_halving_ok"):
        assert row in vals
    assert not any("STAND-IN" in ln for ln in lines)
    assert any("STAND-IN" in ln for ln in S.figure_lines(lp, fig, "tt", ["tro"]))
