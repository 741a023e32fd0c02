"""Tests of scripts/sucil.py's own logic (the loop bench): netlist handling, deck writing, the
operating-point solver on a known function, the timing helpers and the printed figures.
Nothing here runs ngspice."""

import math
import os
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
                                 includes=["/h/header.spice", "/h/cells.spice"],
                                 includes_ring=["/h/header.spice", "/h/ring.spice"])


def make_deck(**kw):
    args = dict(vctrl=0.34, band=3, sel=5, codes=[(0.0, 22)], ref_src=[1e-9, 5e-9],
                cp_en=[(0, 0), (8e-9, 1)], inj_en=[(0, 0)], icp=2, pre_sel=1,
                rst_n=[(0, 0)], start={"xana.vbn": 0.432, "xana.r0": 0.6})
    args.update(kw)
    return S.deck(fake_setup(), "t", 10e-9, **args)


def test_deck_has_header_trap_and_the_one_step():
    d = make_deck()
    assert d.splitlines()[1] == ".include /h/header.spice"
    assert ".option method=trap" in d
    step = f"{S.STEP:.6e}"
    assert f".tran {step} 1.000000e-08 0 {step} uic" in d
    assert abs(S.STEP - 1 / 3e9 / 100) < 1e-18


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

def test_secant_root_on_a_known_line_and_nearest_points():
    def f(v):
        return 3e9 - 18.8e9 * (v - 0.34)
    pts = [(0.33, f(0.33)), (0.35, f(0.35))]
    assert S.secant_root(pts, 3e9) == pytest.approx(0.34, abs=1e-12)
    # the two points nearest the target are used, whichever order they come in
    pts = [(0.2, 9e9), (0.3445, 3.0e9 + 2e6), (0.3455, 3.0e9 - 17e6)]
    want = 0.3445 + 2e6 / 19e6 * 1e-3
    assert S.secant_root(pts, 3e9) == pytest.approx(want, abs=1e-12)
    assert S.secant_root(list(reversed(pts)), 3e9) == pytest.approx(want, abs=1e-12)
    with pytest.raises(S.BenchError):
        S.secant_root([(0.34, 3.1e9), (0.34, 3.0e9)], 3e9)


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

def fake_loop():
    xfer = dict(x0=-4e-12, slope=0.3)
    return types.SimpleNamespace(band=3, band_ok=True, icp=1, gain_count=20,
                                 v_at={S.POINTS: 0.341234, S.POINTS_COARSE: 0.3413}, freq_err_check=2e-5,
                                 ring_deck_err=3e-6, kv=-19e9, delta_b=1.5e-12,
                                 sel=7, code=12, code_timing=13, code_sampler=12,
                                 samp_agree=3, samp_flip=1, xfer=xfer, inj_pred=0.5e-12,
                                 path="whole", settled_wall_pred=1500.0, n_inlock=4,
                                 inlock_lead=4, scan_settle_pct=0.15)


def fake_figures():
    return dict(drift=0.8, fewest=11, most=13, start_err=24.5, spur_aux=-50.0,
                spur_main=-40.0, inj=1.2, inj_signed=-1.2, inj_move=0.1, inj_ring=0.5,
                power=5.5, samp_vs_centre=0.3, pulse_ps=90.0, err_on=np.zeros(20),
                x=np.zeros(4), u_pump=np.zeros(20), dv_pump=0.05,
                right_way=1, dv_inj=0.03, pfd_err=-24.0, correction=1, correction_judged=1,
                corr_ps=22.0,
                inlock_drift=0.3, inlock_fewest=12, inlock_most=12, spur_main_implied=-44.0,
                P_mean_ps=-0.4, P_period_ps=-0.41, restore_resid_ps=0.05, P=np.full(4, -0.4e-12),
                beta_up=0.32, beta_down=0.34, beta=0.33, beta_disagree=0.06,
                beta_steps=[(1, 1.1e-12, 0.32), (-1, -1.0e-12, 0.34)], inj_run_signed=-3.0,
                x_code_ps=-2.3, inj_each=np.full(4, -1.2))


def test_figure_lines_print_every_row_and_cycles_twice():
    lp, fig = fake_loop(), fake_figures()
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
                "power_mw", "ring_deck_err", "beta", "beta_up", "beta_down", "restored_phase_ps",
                "spur_main_implied_dbc", "vctrl_right_way", "sampler_flip", "inj_err_ring_ps",
                "settled_path_whole", "dcdl_code_sampler", "dcdl_code_timing", "trim_agree",
                "correction_right_sign"):
        assert row in vals
    # the checks that nothing judged (design review R27) are gone
    for gone in ("step_halving_ok", "pump_step_halving_ok", "inj_err_node_ps"):
        assert gone not in vals
    assert vals["trim_agree"] == [1.0]
    assert vals["inj_err_ps"] == [1.2]
    assert not any("STAND-IN" in ln for ln in lines)
    assert any("STAND-IN" in ln for ln in S.figure_lines(lp, fig, "tt", ["tro"]))
    lp.code_sampler = None                                    # no flip: no sampler code
    vals2 = dict(ln.split(" = ") for ln in S.figure_lines(lp, fig, "tt", [])
                 if not ln.startswith("#") and not ln.startswith("cycles_per_ref"))
    assert vals2["trim_agree"] == "0" and vals2["dcdl_code_sampler"] == "-1"


def test_bench_failures_pass_a_sound_run_and_name_each_failed_check():
    lp, F = fake_loop(), fake_figures()
    assert S.bench_failures(lp, F) == []
    bad = dict(F, correction=0, corr_ps=-22.0)                # the output moved away
    assert any("wrong sign" in f for f in S.bench_failures(lp, bad))
    small = dict(F, corr_ps=1.0, correction_judged=0)           # too small a move to judge
    assert any("too little to judge" in f for f in S.bench_failures(lp, small))
    split = dict(F, beta_up=0.20, beta_down=0.40, beta=0.30, beta_disagree=0.2 / 0.3)
    assert any("beta" in f for f in S.bench_failures(lp, split))
    moving = dict(F, inj_move=0.5)
    assert any("still moves" in f for f in S.bench_failures(lp, moving))
    pump = dict(F, right_way=0, dv_pump=-0.05)
    assert any("wrong way" in f for f in S.bench_failures(lp, pump))
    lp.band_ok = False
    assert any("cal_fail" in f for f in S.bench_failures(lp, F))


# ---- continuing runs: end states, the ring deck, the reference across runs --------------------

def test_read_state_keeps_nodes_and_drops_inner_nodes(tmp_path):
    p = tmp_path / "s.ic"
    p.write_text("* Intermediate Transient Solution\n* Circuit: x\n"
                 ".ic v(xana.r0) = 0.523456\n.ic v(n.xana.xcp.nbr1#di) = 0.1\n"
                 ".ic v(vctrl) = 0.3445\n")
    st = S.read_state(p)
    assert st == {"xana.r0": 0.523456, "vctrl": 0.3445}


def test_read_state_fails_on_missing_garbled_or_empty(tmp_path):
    with pytest.raises(S.BenchError):
        S.read_state(tmp_path / "none.ic")
    p = tmp_path / "g.ic"
    p.write_text(".ic v(a) = 0.1\n.ic v(b) = nan\n")
    with pytest.raises(S.BenchError):
        S.read_state(p)
    p.write_text(".ic v(a) 0.1\n")
    with pytest.raises(S.BenchError):
        S.read_state(p)
    p.write_text("* nothing\n")
    with pytest.raises(S.BenchError):
        S.read_state(p)


def test_ring_deck_netlist_drops_the_blocks_that_load_no_ring_node():
    import os
    ana = open(os.path.join(S.ROOT, "spice", "sucil_ana.sp")).read()
    ring = S.ring_deck_netlist(ana)
    inst = [ln.split()[0] for ln in ring.splitlines() if ln[:1] in "Xx"]
    assert not any(i.startswith("Xfd") for i in inst)
    for gone in ("Xmux", "Xdiv", "Xpfd", "Xps", "Xfc"):
        assert gone not in inst
    for kept in ("Xtro", "Xrep", "Xpb0", "Xpb23", "Xcp", "Xlpf", "Xdl", "Xpg", "Xsa", "Xrb1"):
        assert kept in inst
    assert not any(ln.startswith("+") and "bp23 samp" in ln for ln in ring.splitlines())
    for n in S.RING_TIES:
        assert f"Rtie_{n} {n} vss 1k" in ring
    assert ring.index("Rtie_up") < ring.index(".ends sucil_ana")
    with pytest.raises(S.BenchError):
        S.ring_deck_netlist(ana.replace("Xfd23 ", "Yfd23 "))


def test_deck_continuing_a_run_holds_its_state_without_uic():
    st = {"xana.r0": 0.61, "vctrl": 0.3, "refs": 0.7, "b0_s": 0.7, "xana.xmux.ag1": 0.7}
    d = make_deck(start=st, uic=False, ic_over={"vctrl": 0.345})
    ics = S.ic_dict([ln for ln in d.splitlines() if ln.startswith(".ic")])
    assert ics == {"xana.r0": 0.61, "vctrl": 0.345, "xana.xmux.ag1": 0.7}  # no recipes,
    tran = [ln for ln in d.splitlines() if ln.startswith(".tran")][0]      # no source nodes
    assert not tran.endswith("uic")
    assert "wrnodev state.ic" in d
    r = make_deck(start=st, uic=False, ring=True)
    ics = S.ic_dict([ln for ln in r.splitlines() if ln.startswith(".ic")])
    assert "xana.xmux.ag1" not in ics and "xana.r0" in ics
    assert ".include /h/ring.spice" in r and ".include /h/cells.spice" not in r


def test_pwl_clock_continues_a_reference_that_is_high_at_the_start():
    p = S.pwl_clock([-1e-9, 3e-9], 0.7, 6e-9)
    pts = [float(x) for x in p[4:-1].split()]
    t, v = pts[0::2], pts[1::2]
    assert t[0] == 0 and v[0] == pytest.approx(0.7)          # high: it rose 1 ns before
    assert np.interp(0.5e-9, t, v) == pytest.approx(0.7)
    assert np.interp(1.5e-9, t, v) == pytest.approx(0.0)     # fell 2 ns after its rise
    assert np.interp(3.01e-9, t, v) == pytest.approx(0.35)
    p = S.pwl_clock([-3e-9, 1e-9], 0.7, 4e-9)                # the earlier one is over
    assert p.startswith("PWL(0.000000e+00 0 ")


def test_phase_errors_known_step_and_slip_counting():
    t_out = S.T_OUT
    ref = np.arange(30) * S.T_REF + 1e-9
    # output 10 ps late in reference cycle 0, decaying by half a cycle, settled at 0
    late = 10e-12 * 0.5 ** np.arange(30)
    out = []
    for k, r in enumerate(ref):
        out += list(r + late[k] + 2e-12 + np.arange(12) * t_out)
    out = np.array(out)
    # each edge is timed half a reference period before it: edge k reads cycle k-1's output
    err, u = S.phase_errors(ref, out, 1.5e-9, 20)            # edges 1 .. 20
    settled = np.mean(late[10:20]) + 2e-12
    assert err[0] == pytest.approx(10e-12 + 2e-12 - settled, abs=1e-16)
    assert err[1] == pytest.approx(5e-12 + 2e-12 - settled, abs=1e-16)
    assert u[19] == pytest.approx(2e-12 + late[18], abs=1e-16)
    err0, _ = S.phase_errors(ref, out, 1.5e-9, 20, settled=2e-12)
    assert err0[0] == pytest.approx(10e-12, abs=1e-16)
    # timed at the edge itself (lag 0) it reads cycle k
    _, u0 = S.phase_errors(ref, out, 1.5e-9, 20, lag=0.0)
    assert u0[0] == pytest.approx(2e-12 + late[1], abs=1e-16)
    # a whole output period gained at edge 15 shows as a jump of one period
    out2 = out.copy()
    out2[out2 > ref[15] - t_out / 2] -= t_out
    _, u2 = S.phase_errors(ref, np.sort(out2), 1.5e-9, 20, lag=0.0)
    assert u2[16] - u0[16] == pytest.approx(-t_out, rel=1e-6)
    with pytest.raises(S.BenchError):
        S.phase_errors(ref, out, 0.5e-9, 40)


def test_vctrl_move_maps_the_rings_onto_the_new_swing():
    st = {"vctrl": 0.34, "xana.xlpf.nz": 0.34}
    st.update({f"xana.r{i}": 0.52 for i in range(24)})
    st["xana.r6"] = 0.34                       # at the bottom of the swing
    st["xana.r18"] = 0.7                       # at the top
    over = S.vctrl_move(st, 0.35, 0.7)
    assert over["vctrl"] == 0.35 and over["xana.xlpf.nz"] == 0.35
    assert over["xana.r6"] == pytest.approx(0.35)      # bottom follows vctrl
    assert over["xana.r18"] == pytest.approx(0.7)      # top stays at vdd
    assert over["xana.r0"] == pytest.approx(0.525)     # mid-swing moves by half the step
    with pytest.raises(S.BenchError):
        S.vctrl_move({"vctrl": 0.34}, 0.35, 0.7)
    with pytest.raises(S.BenchError):
        S.vctrl_move({"xana.r0": 0.5}, 0.35, 0.7)


def test_ring_freq_over_whole_reference_periods_cancels_a_periodic_disturbance():
    # a ring at 3 GHz whose phase is kicked once a reference period (4 ns): the mean frequency
    # over whole reference periods is exactly 3 GHz whatever the kick's size
    t = np.arange(0, 11e-9, 0.5e-12)
    kick = 0.02 * np.sin(2 * np.pi * t / S.T_REF)          # periodic phase disturbance (rad)
    ph = 2 * np.pi * S.F_OUT * t + kick
    d = {"t": t, "s1p": np.sin(ph), "s1n": -np.sin(ph)}
    assert S.ring_freq(d, 1e-9) == pytest.approx(S.F_OUT, rel=2e-6)
    d2 = {"t": t, "s1p": np.sin(ph * 1.001), "s1n": -np.sin(ph * 1.001)}
    assert S.ring_freq(d2, 1e-9) == pytest.approx(S.F_OUT * 1.001, rel=3e-5)
    with pytest.raises(S.BenchError):
        S.ring_freq(d, 10.9e-9)


# ---- the two-run path's own fits (stand in until scripts/model.py's exist) ------------------

def synthetic_xfer(P_of_x, f=3.0e9, n=12, x_first=-70e-12):
    """A free-running stage-1 waveform with isolated 90 ps pulses on gb: pulse k's centre lies
    x_first + k T/24 after a zero crossing (wrapped), and moves every later crossing by
    P_of_x(offset)."""
    T = 1 / f
    t = np.arange(0, 2e-9 + n * (2e-9 + T / 24) + 2e-9, 0.5e-12)
    gb = np.full_like(t, 0.7)
    delay = np.zeros_like(t)
    shift = 0.0
    for k in range(n):
        c0 = 1e-9 + k * (2e-9 + T / 24)
        # the crossing before c0 under the shifts so far: crossings at shift + m T/2
        z = shift + np.floor((c0 - shift) / (T / 2)) * (T / 2)
        c = z + x_first + k * T / 24
        x = S.wrap(c - z, T / 2)
        gb[(t > c - 45e-12) & (t < c + 45e-12)] = 0.0
        p = P_of_x(float(x))
        shift += p
        delay[t > c + 45e-12] = shift
    ph = 2 * np.pi * f * (t - delay)
    return {"t": t, "s1p": 0.5 + 0.1 * np.sin(ph), "s1n": 0.5 - 0.1 * np.sin(ph), "gb": gb}


def test_phase_transfer_recovers_offsets_and_shifts_of_a_known_pulse_response():
    f = 3.0e9
    w = 2 * np.pi * f

    def P(x):
        return 4e-12 * np.sin(2 * w * (x + 6e-12)) + 0.5e-12
    d = synthetic_xfer(P, f)
    x, p, widths = S.phase_transfer(d, 0.7, f)
    assert x.size >= 10
    assert np.allclose(widths, 90e-12, atol=1.5e-12)
    assert np.allclose(p, [P(v) for v in x], atol=0.05e-12)
    assert np.ptp(x) > 0.3 / f                          # the offsets sweep the half period
    fit = S.fit_transfer(x, p, f)
    # no-shift point: 4 sin(2w(x+6)) = -0.5 with positive slope, near x = -6 ps
    want = -6e-12 + np.arcsin(-0.5 / 4) / (2 * w)
    assert fit["x0"] == pytest.approx(want, abs=0.1e-12)
    assert fit["slope"] == pytest.approx(4e-12 * 2 * w * np.cos(np.arcsin(-0.125)), rel=0.02)
    assert fit["c0"] == pytest.approx(0.5e-12, abs=0.05e-12)


def test_phase_transfer_sign_a_later_shift_is_positive_and_garbage_fails():
    f = 3.0e9
    d = synthetic_xfer(lambda x: 2e-12, f)
    _, p, _ = S.phase_transfer(d, 0.7, f)
    assert np.allclose(p, 2e-12, atol=0.05e-12)          # crossings later: positive
    d = synthetic_xfer(lambda x: -2e-12, f)
    _, p, _ = S.phase_transfer(d, 0.7, f)
    assert np.allclose(p, -2e-12, atol=0.05e-12)
    with pytest.raises(S.BenchError):
        S.fit_transfer([0, 1e-12], [0, 0], f)
    with pytest.raises(S.BenchError):                    # a shift that never crosses zero
        S.fit_transfer(np.linspace(-80e-12, 80e-12, 12), np.full(12, 3e-12), f)


def _settle_text():
    return S.settle_deck_netlist(open(os.path.join(S.ROOT, "spice", "sucil_ana.sp")).read())


def test_deck_with_stand_ins_keeps_their_state_and_drops_the_blocks_inner_nodes():
    st = {"vctrl": 0.34, "xana.r0": 0.5, "xana.xtro.xr0.x1.a": 0.3, "xana.xtro.xs": 0.6,
          "xana.xtro.ys": 0.8, "xana.xdiv.c0": 0.7, "xana.xtro.hx": 0.6,
          "xana.xps.m0": 0.1, "xana.xpb3.g": 0.3, "xana.xcp.vo": 0.2, "xana.fb": 0.0,
          "xana.bp7": 0.7, "xana.xks.m1_1": 0.0}
    setup = fake_setup()
    setup.includes_behav = ["/h/header.spice", "/h/behav.spice"]
    setup.settle_keep = S.settle_keep(_settle_text())
    args = dict(vctrl=0.34, band=3, sel=5, codes=[(0.0, 22)], ref_src=[1e-9],
                cp_en=[(0, 0)], inj_en=[(0, 0)], rst_n=[(0, 0)], start=st, uic=False)
    d = S.deck(setup, "t", 10e-9, behav_params={"tf_f0": 3e9, "rd_n": 12}, **args)
    ics = S.ic_dict([ln for ln in d.splitlines() if ln.startswith(".ic")])
    # the stand-in's state and the kept blocks' nodes stay; the left-out blocks' inner nodes
    # (the rings', divider's, phsnap's, phase buffers', kicksync's) go
    assert set(ics) == {"vctrl", "xana.r0", "xana.xtro.xs", "xana.xtro.ys", "xana.xtro.hx",
                        "xana.xcp.vo", "xana.fb", "xana.bp7"}
    assert ".param tf_f0=3e+09" in d and ".param rd_n=12" in d
    assert ".include /h/behav.spice" in d and "STAND-INS" in d


def test_settling_deck_leaves_out_the_oscillators_loads_and_keeps_the_loop():
    t = _settle_text()
    nets, inst = S.settle_keep(t)
    for x in ("xks", "xpb0", "xpb23", "xfd0", "xfd23", "xmux", "xdiv", "xps", "xfc"):
        assert x not in inst
    for x in ("xtro", "xrep", "xpfd", "xcp", "xpre", "xlpf", "xdl", "xpg", "xsa", "xrb1",
              "xrb2", "xrdv"):
        assert x in inst
    assert "Xrdv r0 r12 fb vdd vss ringdiv" in t
    assert "Bmain ph0 vss" in t and "Baux ph4 vss" in t
    # a netlist with one more (or one fewer) block of those kinds is refused
    ana = open(os.path.join(S.ROOT, "spice", "sucil_ana.sp")).read()
    with pytest.raises(S.BenchError):
        S.settle_deck_netlist(ana.replace("Xfc bp0", "* Xfc bp0"))


# ---- the logic's rules as the bench uses them ------------------------------------------------

def test_logic_band_takes_the_nearer_of_the_bracketing_bands():
    counts = [120, 110, 100, 97, 93, 90, 85, 80, 75, 70, 65, 60, 55, 50, 45, 40]
    assert S.logic_band(counts, 96, 9) == (3, True)          # 97 is 1 above, 93 is 3 below
    counts[4] = 95.5
    assert S.logic_band(counts, 96, 9) == (4, True)          # now the slower band is nearer
    fast = [c + 200 for c in counts]                         # every band too fast
    assert S.logic_band(fast, 96, 9) == (15, False)
    slow = [c - 100 for c in counts]                         # every band too slow
    assert S.logic_band(slow, 96, 9) == (0, False)
    near = [c - 30 for c in counts]                          # band 0 short by 6, within tol
    assert S.logic_band(near, 96, 9) == (0, True)
    with pytest.raises(S.BenchError):
        S.logic_band(counts[:15], 96, 9)


def test_logic_icp_thresholds_at_n12_both_sides():
    # T0 T1 T2 = 22 27 40 at N = 12 (the RTL's reset values): G below 22 gives 3, below 27
    # gives 2, below 40 gives 1
    assert S.GAIN_T == (22, 27, 40) and S.BAND_TOL == 12
    assert [S.logic_icp(g) for g in (21, 22, 26, 27, 39, 40, 80)] == [3, 2, 2, 1, 1, 0, 0]
    assert S.logic_icp(14, n=8) == 3 and S.logic_icp(15, n=8) == 2  # thresholds scale with N
    # both edges of the ring / 4 over 128 ns, less the two opening edges: 3.0 GHz gives 192 - 2
    # (one edge a side would give 96 - 1); 2.99 GHz one fewer
    assert S.logic_count(3.0e9) == 190 and S.logic_count(2.99e9) == 189
    assert S.COUNT_TARGET * 12 == 192


def test_band_curve_recovers_a_known_period_line_and_refuses_a_falling_one():
    bands = [0, 3, 6, 9, 12, 15]
    f = [1 / (300e-12 + 35e-12 * b) for b in bands]
    allf, res = S.band_curve(bands, f)
    assert res < 1e-9
    assert abs(allf[5] * (300e-12 + 175e-12) - 1) < 1e-9
    with pytest.raises(S.BenchError):
        S.band_curve(bands, f[::-1])                         # faster as the code rises: garbled
    with pytest.raises(S.BenchError):
        S.band_curve(bands[:3], f[:3])


def test_segment_freq_of_a_known_sine_and_too_few_crossings():
    t = np.arange(0, 3e-9, 1e-13)
    d = {"t": t, "s1p": 0.5 + 0.1 * np.sin(2 * np.pi * 2.5e9 * t), "s1n": np.full(t.size, 0.5)}
    assert abs(S.segment_freq(d, 0.5e-9, 2.9e-9) / 2.5e9 - 1) < 1e-4
    with pytest.raises(S.BenchError):
        S.segment_freq(d, 0.5e-9, 0.7e-9)
    # too few crossings in the window: the wider span is used when given
    assert abs(S.segment_freq(d, 0.5e-9, 0.7e-9, 0.1e-9) / 2.5e9 - 1) < 1e-3
    with pytest.raises(S.BenchError):
        S.segment_freq(d, 0.5e-9, 0.7e-9, 0.4e-9)


def test_balance_from_finds_the_zero_charge_delay_and_fails_on_a_wrong_slope():
    t = np.linspace(0, 10e-9, 10001)
    deltas = (-6e-12, 0.0, 6e-12)
    q0, k = 0.05e-15, 20e-6                                  # 0.05 fC at 0 ps, 20 uA slope
    pulse = (t > 3e-9) & (t < 3.1e-9)                        # the charge flows in 100 ps
    cur = [np.where(pulse, (q0 + k * dl) / 100e-12, 0.0) for dl in deltas]
    db, qq, kk = S.balance_from(t, cur, deltas, 2e-9, 6e-9)
    assert abs(db - (-q0 / k)) < 1e-15 and abs(kk / k - 1) < 2e-2   # 1 ps sampling
    assert abs(db * 1e12 + 2.5) < 1e-3                       # fb 2.5 ps before the reference
    with pytest.raises(S.BenchError):
        S.balance_from(t, cur[::-1], deltas, 2e-9, 6e-9)     # swapped order: slope < 0
    with pytest.raises(S.BenchError):
        S.balance_from(t, cur, deltas, 20e-9, 30e-9)         # no samples in the window


def test_capbank_switch_sets_the_units_that_change():
    st = {f"xana.r{k}": 0.52 for k in range(24)}
    st["xana.r0"] = 0.60
    over = S.capbank_switch(st, 0b0011, 0b0110, 0.7, 0.34)   # bit 0 off, bit 2 on, bit 1 kept
    assert over["xana.xtro.xr0.xb1p.n0"] == pytest.approx(S.FLOAT_V + 0.9 * (0.60 - 0.52))
    assert over["xana.xtro.xr0.xb1p.n2"] == 0.0
    assert not any(n.endswith(".n1") or n.endswith(".n3") for n in over)
    assert len(over) == 2 * 24
    del st["xana.r0"]
    with pytest.raises(S.BenchError):
        S.capbank_switch(st, 0b0011, 0b0110, 0.7, 0.34)


def test_released_drops_the_replica_bias_only():
    st = {"xana.vbn": 0.4, "xana.xrep.x": 0.3, "xana.r0": 0.5, "vctrl": 0.34}
    assert S.released(st) == {"xana.r0": 0.5, "vctrl": 0.34}


def test_check_log_accepts_a_singular_warning_only_inside_a_completed_gmin_stepping(tmp_path):
    data = tmp_path / "d.txt"
    data.write_text("time v(a)\n0 0\n1e-9 1\n")
    ok = tmp_path / "ok.log"
    ok.write_text("Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node x"
                  "\nNote: Dynamic gmin stepping completed\n")
    S.check_log(str(ok), 1e-9, str(data))
    bad = tmp_path / "bad.log"
    bad.write_text("Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check x\n")
    with pytest.raises(S.BenchError):
        S.check_log(str(bad), 1e-9, str(data))


def test_deck_band_schedule_drives_each_bit_by_pwl():
    d = make_deck(band=[(0.0, 0), (2e-9, 3), (4e-9, 2)])
    b0 = [ln for ln in d.splitlines() if ln.startswith("Vb0 ")][0]
    b1 = [ln for ln in d.splitlines() if ln.startswith("Vb1 ")][0]
    assert "2.000000e-09 0 2.020000e-09 0.7" in b0 and "4.000000e-09 0.7" in b0
    assert "2.000000e-09 0 2.020000e-09 0.7" in b1 and "4.0" not in b1.split("2.020000e-09")[1]
    with pytest.raises(S.BenchError):
        make_deck(band=[(1e-9, 3)])


def test_transfer_at_is_zero_at_the_fitted_no_shift_point():
    f = 3e9
    x = np.linspace(-80e-12, 80e-12, 12)
    w = 2 * np.pi * f
    P = 3e-12 + 10e-12 * np.sin(2 * w * (x - 4e-12))
    fit = S.fit_transfer(x, P, f)
    assert abs(S.transfer_at(fit, fit["x0"], f)) < 0.05e-12
    assert S.transfer_at(fit, fit["x0"] + 10e-12, f) > 0     # later pulse: a later ring


def test_fit_transfer_drops_one_misread_pulse_and_keeps_a_clean_set():
    f = 3.0e9
    w = 2 * np.pi * f
    x = np.linspace(-80e-12, 80e-12, 11)
    P = 4e-12 * np.sin(2 * w * (x + 6e-12)) + 0.5e-12
    want = -6e-12 + np.arcsin(-0.5 / 4) / (2 * w)
    clean = S.fit_transfer(x, P, f)
    assert clean["dropped"] == 0
    assert clean["x0"] == pytest.approx(want, abs=0.1e-12)
    bad = P.copy()
    bad[2] = -50e-12                                     # one pulse read 50 ps wrong
    fit = S.fit_transfer(x, bad, f)
    assert fit["dropped"] == 1
    assert fit["x0"] == pytest.approx(want, abs=0.2e-12)
    assert fit["res"] < 0.1e-12
    bad[7] = +40e-12                                     # a second one is not dropped
    fit = S.fit_transfer(x, bad, f)
    assert fit["dropped"] == 1
    assert fit["res"] > 5e-12


# the eleven pulses of the ff run lff11's xfer (ring deck, 0.735 V, -40 C): offset x from the
# crossing and shift P (ps), in the order of the pulses; the first is alone in a 52 ps gap round
# the crossing and agrees with its neighbours (-2.82 at -36.52, +7.11 at +15.80)
FF_XFER_X = [-12.31, 42.76, 83.03, -36.52, 18.55, 63.14, -80.2, -38.24, 15.8, 61.64, -55.39]
FF_XFER_P = [-2.43, 12.76, 4.96, -2.82, 8.43, 2.44, 9.18, -1.81, 7.11, 3.33, 12.06]


def test_fit_transfer_keeps_a_lone_pulse_that_agrees_with_its_neighbours():
    f = 3.0e9
    x, P = np.array(FF_XFER_X) * 1e-12, np.array(FF_XFER_P) * 1e-12
    fit = S.fit_transfer(x, P, f)
    assert fit["dropped"] == 0 and fit["kept"].all()
    # the least-squares fit of all eleven: zero at +0.67 ps, slope 0.60, and at the code's
    # pulse (-1.37 ps from the crossing) a pull of -1.20 ps; dropping the lone pulse gave
    # +9.09 ps, 1.05 and -10.4 ps (the closed runs then started 0.78 mV off)
    assert fit["x0"] == pytest.approx(0.667e-12, abs=0.05e-12)
    assert fit["slope"] == pytest.approx(0.602, abs=0.01)
    assert S.transfer_at(fit, -1.37e-12, f) == pytest.approx(-1.20e-12, abs=0.05e-12)
    # the same pulse read 30 ps wrong lies outside its neighbours' shifts: dropped
    bad = P.copy()
    bad[0] = -32.43e-12
    fit = S.fit_transfer(x, bad, f)
    assert fit["dropped"] == 1 and not fit["kept"][0] and fit["kept"][1:].all()


def test_fit_transfer_drops_the_worse_of_two_misread_pulses_in_either_order():
    f = 3.0e9
    w = 2 * np.pi * f
    x = np.linspace(-80e-12, 80e-12, 11)
    P = 4e-12 * np.sin(2 * w * (x + 6e-12)) + 0.5e-12
    for big, small in ((2, 7), (7, 2)):
        bad = P.copy()
        bad[big] = P[big] - 50e-12
        bad[small] = P[small] + 20e-12
        fit = S.fit_transfer(x, bad, f)
        assert fit["dropped"] == 1
        assert not fit["kept"][big] and fit["kept"][small]


def test_outside_neighbours_measures_round_the_period_and_fails_without_neighbours():
    x = np.array([-70e-12, -10e-12, 20e-12, 75e-12])
    P = np.array([1e-12, -3e-12, 9e-12, 2e-12])
    keep = np.ones(4, dtype=bool)
    per = 1 / 6e9
    # pulse 1 (x -10 ps) has neighbours at -70 ps (1 ps) and +20 ps (9 ps): 5 ps lies between
    # them, -3 ps lies 4 ps below their range, 13 ps 4 ps above it
    assert S.outside_neighbours(x, np.array([1e-12, 5e-12, 9e-12, 2e-12]), keep, 1, per) == 0.0
    assert S.outside_neighbours(x, np.array([1e-12, 13e-12, 9e-12, 2e-12]), keep, 1, per) \
        == pytest.approx(4e-12)
    assert S.outside_neighbours(x, np.array([1e-12, -3e-12, 9e-12, 2e-12]), keep, 1, per) \
        == pytest.approx(4e-12)
    # pulse 0 (-70 ps): its neighbour before it is +75 ps, round the period (166.7 ps)
    assert S.outside_neighbours(x, np.array([20e-12, 5e-12, 9e-12, 2e-12]), keep, 0, per) \
        == pytest.approx(15e-12)
    with pytest.raises(S.BenchError):
        S.outside_neighbours(x[:2], P[:2], keep[:2], 0, per)


def test_fit_transfer_fails_on_a_garbled_pulse():
    f = 3.0e9
    x, P = np.array(FF_XFER_X) * 1e-12, np.array(FF_XFER_P) * 1e-12
    bad = P.copy()
    bad[4] = np.nan
    with pytest.raises(S.BenchError):
        S.fit_transfer(x, bad, f)
    with pytest.raises(S.BenchError):
        S.fit_transfer(x, P[:-1], f)


def test_plot_lock_load_fails_on_a_folder_without_a_settled_run(tmp_path):
    import measure
    import plot_lock
    with pytest.raises(measure.MeasureError):
        plot_lock.load(str(tmp_path))


def test_logic_mirror_matches_the_rtl_reset_values():
    # the bench chooses the pump code and the band as the logic does: its copies of the
    # logic's reset values must be the RTL's (doc/notes/loop-logic-mirror.md)
    import re
    text = open(os.path.join(S.ROOT, "rtl", "sucil_regs.sv")).read()

    def reset(name):
        m = re.findall(rf"\b{name}\s*<=\s*\d+'d(\d+)\s*;", text)
        assert m, f"{name}: no reset value in rtl/sucil_regs.sv"
        return int(m[0])
    assert (reset("gain_t0"), reset("gain_t1"), reset("gain_t2")) == S.GAIN_T
    assert reset("band_tol") == S.BAND_TOL
    # the band search's target: N shifted by four, 16 N (both edges of fcnt_q)
    ctrl = open(os.path.join(S.ROOT, "rtl", "sucil_ctrl.sv")).read()
    assert re.search(r"assign target\s*=\s*\{1'b0, ndiv_i, 4'b0000\};", ctrl)
    assert S.COUNT_TARGET == 16



def test_sparse_retry_only_for_a_klu_deck_that_stopped_on_its_step():
    deck = "* d\n.option method=trap klu noopiter rshunt=1e+10\n.tran 1p 1n\n.end\n"
    stop = "doAnalyses: TRAN:  Timestep too small; time = 7.1e-09\nrun simulation(s) aborted\n"
    again = S.sparse_retry_text(deck, stop)
    assert again == deck.replace(" klu noopiter", " noopiter")
    assert "klu" not in again and "rshunt=1e+10" in again and ".tran 1p 1n" in again
    assert S.sparse_retry_text(deck, "Error: no such vector v(q)\n") is None    # other failures
    assert S.sparse_retry_text(again, stop) is None                            # one retry only
    assert S.sparse_retry_text(deck, "") is None                               # nothing read


def test_small_start_retry_only_after_the_sparse_retry_stopped_on_its_step():
    deck = ("* d\n.option method=trap noopiter rshunt=1e+10\n"
            ".tran 3.333333e-12 2.3e-08 0 3.333333e-12\n.end\n")
    stop = "doAnalyses: TRAN:  Timestep too small; time = 7.6e-12\n"
    again = S.small_start_retry_text(deck, stop)
    assert ".tran 1.000000e-13 2.3e-08 0 3.333333e-12" in again      # the step cap unchanged
    assert again.replace("1.000000e-13", "3.333333e-12", 1) == deck
    assert S.small_start_retry_text(again, stop) is None                # once only
    assert S.small_start_retry_text(deck, "Error: no such vector\n") is None
    klu = deck.replace(" noopiter", " klu noopiter")
    assert S.small_start_retry_text(klu, stop) is None                  # KLU first goes sparse


# ---- the DCDL code table and the trim's code (doc/notes/loop-trim-sampler.md) ---------------

def _samp_delay(c, ring, coarse):
    """A DCDL with unequal bit weights (ps): 120 + weights . bits, the ring deck 2.9 ps
    earlier, the coarse step 1.4 ps later."""
    wts = (1.1, 1.9, 4.2, 7.8, 16.3)
    return 1e-12 * (120.0 + sum(w for k, w in enumerate(wts) if c >> k & 1)
                    - 2.9 * ring + 1.4 * coarse)


def _loop_with_timings(entries):
    lp = S.Loop.__new__(S.Loop)
    lp.timing = {}
    for c, ring, coarse in entries:
        lp.timing[(c, ring, coarse)] = [_samp_delay(c, ring, coarse)]
    return lp


# the CI run of commit ca1568a's codes at tt: ring deck at 200 and 100 points, whole deck at 200
CI_CODES = ([(c, True, False) for c in (0, 31, 1, 24, 3, 5)]
            + [(c, True, True) for c in (16, 8, 4, 2, 12, 20)]
            + [(c, False, False) for c in (16, 14, 18)])


def test_code_delay_takes_the_ring_deck_and_the_coarse_step_apart():
    lp = _loop_with_timings(CI_CODES)
    table = lp.code_delay()
    for c in range(32):
        assert table[c] == pytest.approx(_samp_delay(c, False, False), abs=1e-15)
    assert lp.dcdl_fit_res < 1e-15
    # a code timed on the whole deck at the fine step is taken as measured
    lp.timing[(16, False, False)] = [_samp_delay(16, False, False) + 0.3e-12]
    assert lp.code_delay()[16] == pytest.approx(_samp_delay(16, False, False) + 0.3e-12)


def test_code_delay_of_the_ci_codes_without_the_coarse_constant_was_wrong():
    # the same timings fitted as one population (the bench before this change) miss code 15
    # by more than half a code: the fault this constant mends
    lp = _loop_with_timings(CI_CODES)
    merged = {(c, ring, False): v for (c, ring, coarse), v in lp.timing.items()}
    lp.timing = merged
    assert abs(lp.code_delay()[15] - _samp_delay(15, False, False)) > 0.5e-12


def test_code_delay_refuses_too_few_codes_and_no_fine_whole_deck_code():
    with pytest.raises(S.BenchError, match="codes timed"):
        _loop_with_timings(CI_CODES[:7]).code_delay()
    with pytest.raises(S.BenchError, match="whole deck at the fine step"):
        _loop_with_timings(CI_CODES[:12] + [(16, False, True)]).code_delay()


def _ring_run(t_fall0, per, n=12, t0=0.0):
    """A run whose stage-1 differential is a sine falling through zero at t_fall0 + k per."""
    t = np.arange(0.0, n * per, per / 400)
    diff = -np.sin(2 * np.pi * (t - t_fall0) / per)
    d = {"t": t, "s1p": diff / 2, "s1n": -diff / 2}
    return S.Run("trim_a", d, {}, t0, t[-1], S.STEP, 0, 0)


@pytest.mark.parametrize("target", [7.0, 18.0, 25.0])
def test_code_for_samp_finds_the_code_whose_decision_meets_the_crossing(target):
    lp = _loop_with_timings(CI_CODES)
    lp.aperture = 10.35e-12
    table = lp.code_delay()
    run = _ring_run(0.1e-9, S.T_OUT, t0=1e-9)
    pin = 9.0e-9
    # put a falling crossing exactly where code `target` decides: shift the ring
    want = pin + table[int(target)] + lp.aperture
    k = math.floor((want - run.t0 - 0.1e-9) / S.T_OUT)
    run = _ring_run(want - run.t0 - k * S.T_OUT, S.T_OUT, t0=1e-9)
    assert lp.code_for_samp(run, table, pin) == pytest.approx(target, abs=0.05)
    # half a code later in the ring: the fraction follows, the right way (between the two
    # codes; the interpolation takes one neighbour's step, and these steps are unequal)
    step = table[int(target) + 1] - table[int(target)]
    later = _ring_run(want - run.t0 - k * S.T_OUT + step / 2, S.T_OUT, t0=1e-9)
    assert target + 0.2 < lp.code_for_samp(later, table, pin) < target + 0.8


def test_code_for_samp_extrapolates_at_the_period_given():
    # the check run's own periods are 0.2 % long; the crossing the trim meets lies 20 periods
    # of T_OUT after the run's last one: extrapolated at T_OUT the code is right, at the run's
    # own period it would be 13 ps (more than ten codes) off
    lp = _loop_with_timings(CI_CODES)
    lp.aperture = 10.35e-12
    table = lp.code_delay()
    per_run = S.T_OUT * 1.002
    run = _ring_run(0.05e-9, per_run, n=4, t0=1e-9)
    last = float(S.M.crossings(run.data["t"], run.data["s1p"] - run.data["s1n"], 0.0,
                               "fall")[-1]) + run.t0
    pin = last + 20 * S.T_OUT - table[18] - lp.aperture
    assert lp.code_for_samp(run, table, pin) == pytest.approx(18.0, abs=0.05)
    assert abs(lp.code_for_samp(run, table, pin, per=per_run) - 18.0) > 5


def test_code_for_samp_refuses_a_run_without_a_crossing():
    lp = _loop_with_timings(CI_CODES)
    lp.aperture = 10.35e-12
    t = np.linspace(0, 1e-9, 100)
    run = S.Run("trim_a", {"t": t, "s1p": 0 * t + 0.1, "s1n": 0 * t}, {}, 0.0, 1e-9, S.STEP, 0, 0)
    with pytest.raises(S.BenchError, match="no falling crossing"):
        lp.code_for_samp(run, lp.code_delay(), 9e-9)


def _stage1_chirp(f_of_t, t_end=8e-9, dt=0.5e-12):
    t = np.arange(0.0, t_end, dt)
    phase = 2 * np.pi * np.cumsum(f_of_t(t)) * dt
    v = np.sin(phase)
    return {"t": t, "s1p": v / 2, "s1n": -v / 2}


def test_settle_pct_known_answers():
    t1 = 8e-9
    flat = _stage1_chirp(lambda t: np.full_like(t, 3.855e9))
    assert S.settle_pct(flat, t1) < 0.01
    # 2 % faster over the last window than over the one before
    step = _stage1_chirp(lambda t: np.where(t < t1 - S.SCAN_MEAS, 3.855e9, 3.855e9 * 1.02))
    assert S.settle_pct(step, t1) == pytest.approx(2.0, abs=0.15)
    # slower at the end: the same size
    down = _stage1_chirp(lambda t: np.where(t < t1 - S.SCAN_MEAS, 3.855e9, 3.855e9 / 1.02))
    assert S.settle_pct(down, t1) == pytest.approx(2.0, abs=0.15)


def test_settle_pct_refuses_a_flat_waveform():
    t = np.linspace(0, 8e-9, 1000)
    with pytest.raises(S.BenchError, match="crossings"):
        S.settle_pct({"t": t, "s1p": 0 * t + 0.1, "s1n": 0 * t}, 8e-9)


def test_step_breaks_put_a_time_point_at_each_time_in_order():
    lines = S.step_breaks([7.13e-9, 3.13e-9, 1e-12])
    assert lines[1].startswith("Vbp bpn 0 PWL(0 0 ") and lines[2] == "Rbp bpn 0 1k"
    vals = [float(x) for x in lines[1][len("Vbp bpn 0 PWL("):-1].replace("1m", "1e-3").split()]
    t, v = vals[0::2], vals[1::2]
    assert t == sorted(t)                                   # in order, the early one dropped
    assert t[2] == pytest.approx(3.13e-9) and v[2] == pytest.approx(1e-3)
    assert t[5] == pytest.approx(7.13e-9) and v[5] == pytest.approx(1e-3)
    assert max(v) == pytest.approx(1e-3) and len(t) == 7
    assert S.step_breaks([]) == [] and S.step_breaks([1e-12]) == []
    with pytest.raises(S.BenchError, match="closer"):
        S.step_breaks([3.13e-9, 3.131e-9])


# ---- the in-lock run's injection reading (design review R22, R32) ----------------------------

def synthetic_inlock(beta=0.3, drift=2.5e-12, lead=4, n_in=4, code_step=1.2e-12, vdd=0.7,
                     dt=0.5e-12, pulse_lag=150e-12, width=80e-12, x0=-6e-12):
    """An in-lock run held by injection alone: the ring runs free between pulses and gains
    `drift` (s) a reference period on the reference (fast: later crossings come early), and
    each pulse restores beta times its offset from x0, the point where a pulse moves nothing
    (offsets: pulse centre - the ring's crossing); in lock that offset is drift / beta. After
    lead + n_in cycles the pulse moves code_step later for one cycle, code_step earlier for the
    next, then back (BETA_CODES)."""
    n_all = lead + n_in + len(S.BETA_CODES)
    t_ref0 = 0.5e-9
    ref_edges = t_ref0 + S.T_REF * np.arange(n_all)
    shifts = [0.0] * (lead + n_in) + [k * code_step for k in S.BETA_CODES]
    starts = ref_edges + pulse_lag + np.array(shifts)
    x_eq = drift / beta
    r, jumps = 0.0, []
    for d_ in shifts:
        p = beta * (x_eq + d_ - r)
        jumps.append(p)
        r += p - drift                    # the ring's own move since the steps began
    t_end = ref_edges[-1] + 0.25 * S.T_REF
    t = np.arange(0.0, t_end, dt)
    T = S.T_REF / S.N_DIV
    c0 = starts[0] + width / 2            # the first pulse finds the ring x0 + x_eq before it
    tau = np.full_like(t, (c0 - x0 - x_eq + drift / S.T_REF * c0) % T)
    tau -= drift / S.T_REF * t            # fast between pulses: crossings come earlier
    for s, p in zip(starts + width / 2, jumps):
        tau[t >= s] += p                  # the pulse sets it later by p
    diff = np.sin(2 * math.pi * (t - tau) / T)
    edge = 10e-12                         # linear edges: their mid-points fall between samples
    pts_t = [0.0] + [x for s in starts for x in (s - edge / 2, s + edge / 2,
                                                  s + width - edge / 2, s + width + edge / 2)]
    gb = np.interp(t, pts_t, [vdd] + [vdd, 0.0, 0.0, vdd] * len(starts))
    pts_t = [0.0] + [x for e in ref_edges for x in (e - edge / 2, e + edge / 2,
                                                     e + S.T_REF / 2 - edge / 2,
                                                     e + S.T_REF / 2 + edge / 2)]
    ref = np.interp(t, pts_t, [0.0] + [0.0, vdd, vdd, 0.0] * len(ref_edges))
    d = {"t": t, "s1p": 0.5 * diff, "s1n": -0.5 * diff, "gb": gb, "ref": ref}
    return d, S.edges(d, "ref", vdd), n_all, jumps


@pytest.mark.parametrize("drift", [2.5e-12, -1.8e-12])
def test_inlock_reading_known_p_beta_and_error_both_signs(drift):
    lead, n_in, beta, x0 = 4, 4, 0.3, -6e-12
    d, ref, n_all, _ = synthetic_inlock(beta=beta, drift=drift, lead=lead, n_in=n_in, x0=x0)
    x_code = -2.0e-12                     # where the pulse lies at the PFD's balance
    R = S.inlock_reading(d, ref, 0.7, lead, n_in, n_all, x_code)
    assert R["P_mean_ps"] == pytest.approx(drift * 1e12, abs=2e-3)
    assert R["beta_up"] == pytest.approx(beta, rel=0.02)
    assert R["beta_down"] == pytest.approx(beta, rel=0.02)
    # this run's own offset, and the offset at the balance: x_code - x0 = +4 ps
    assert R["x"] * 1e12 == pytest.approx([(x0 + drift / beta) * 1e12] * n_in, abs=0.01)
    assert R["inj_run_signed"] == pytest.approx(drift / beta * 1e12, rel=0.02)
    assert R["inj_signed"] == pytest.approx(4.0, abs=0.05)
    assert R["inj"] == pytest.approx(4.0, abs=0.05)
    assert R["inj_move"] < 0.01
    R2 = S.inlock_reading(d, ref, 0.7, lead, n_in, n_all, -9e-12)     # a balance before x0
    assert R2["inj_signed"] == pytest.approx(-3.0, abs=0.05)
    # the main ring's spur that a sawtooth of P implies: 20 log10(f P)
    assert R["spur_main_implied"] == pytest.approx(20 * math.log10(3e9 * abs(drift)), abs=0.02)


def test_inlock_reading_a_larger_beta_reads_a_smaller_error():
    d, ref, n_all, _ = synthetic_inlock(beta=0.6, drift=2.4e-12, x0=-6e-12)
    x_code = -6e-12 + 4e-12                                    # the ring sits at its balance
    R = S.inlock_reading(d, ref, 0.7, 4, 4, n_all, x_code)
    assert R["beta"] == pytest.approx(0.6, rel=0.02)
    assert R["inj_run_signed"] == pytest.approx(4.0, rel=0.02)  # 2.4 ps / 0.6, not / 0.3
    assert R["inj"] == pytest.approx(4.0, rel=0.02)


def test_inlock_reading_fails_on_a_missing_pulse_or_garbled_ring():
    d, ref, n_all, _ = synthetic_inlock()
    gb = d["gb"].copy()
    gb[(d["t"] > ref[5]) & (d["t"] < ref[5] + 1e-9)] = 0.7    # pulse 5 never came
    with pytest.raises(S.BenchError, match="pulses"):
        S.inlock_reading(dict(d, gb=gb), ref, 0.7, 4, 4, n_all, 0.0)
    s1 = d["s1p"].copy()
    k = np.searchsorted(d["t"], ref[6] + 1.5e-9)
    s1[k:k + 40] = 0.5                                        # a glitch between pulses
    with pytest.raises(S.M.MeasureError):
        S.inlock_reading(dict(d, s1p=s1), ref, 0.7, 4, 4, n_all, 0.0)


def test_step_delays_known_answers_and_too_few_edges():
    vdd, T = 0.7, S.T_OUT
    t = np.arange(0.0, 6e-9, 0.5e-12)
    diff = np.sin(2 * math.pi * t / T)                     # upward crossings at k T

    def square(delay):                                     # rises at k T + delay, 10 ps edges
        x = ((t - delay + T / 4) % T) - T / 4
        return vdd * np.clip(0.5 + np.minimum(x, T / 2 - x) / 10e-12, 0, 1)
    fe = [k * 12 * T + 45e-12 + 61e-12 + 35e-12 for k in range(1, 5)]   # every 12th mux edge
    fb = np.interp(t, [x for e in fe for x in (e - 5e-12, e + 5e-12, e + 2e-9, e + 2.01e-9)],
                   [0.0, vdd, vdd, 0.0] * len(fe))
    d = {"t": t, "s1p": 0.3 * diff, "s1n": -0.3 * diff, "main": square(45e-12),
         "muxo": square(45e-12 + 61e-12), "fb": fb}
    run = types.SimpleNamespace(name="trim_b", data=d)
    lp = types.SimpleNamespace(vdd=vdd, d_in=12e-12, code=5,
                               code_delay=lambda: {5: 132e-12})
    lp.divider_delay = lambda r: S.Loop.divider_delay(lp, r)
    got = S.Loop.step_delays(lp, run)
    assert got["refbuf_ps"] == pytest.approx(12.0)
    assert got["phbuf_ps"] == pytest.approx(45.0, abs=0.05)
    assert got["pmux_ps"] == pytest.approx(61.0, abs=0.05)
    assert got["div_ps"] == pytest.approx(35.0, abs=0.05)
    assert got["dcdl_ps"] == pytest.approx(120.0)
    d2 = dict(d, muxo=np.zeros_like(t))
    with pytest.raises(S.BenchError, match="too few"):
        S.Loop.step_delays(lp, types.SimpleNamespace(name="x", data=d2))


# ---- the two-run path: the stand-ins' delay and count, the whole deck's placement ----------

def _ring_fb_run(delay, t_end=6.2e-9, vdd=0.7, t_ref=None):
    """Stage 1 crossing upward at k T_OUT; fb rising `delay` after every 12th crossing (k = 1,
    13, ...); refi rising 100 ps before each upward crossing k = 0, 12, ... when t_ref is None."""
    T = S.T_OUT
    t = np.arange(0.0, t_end, 0.5e-12)
    diff = np.sin(2 * math.pi * t / T)
    fe = [k * T + delay for k in range(1, 40, 12) if k * T + delay < t_end - 0.1e-9]

    def pulses_at(times, width=2e-9):
        pts = [x for e in times for x in (e - 5e-12, e + 5e-12, e + width, e + width + 10e-12)]
        return np.interp(t, pts, [0.0, vdd, vdd, 0.0] * len(times))
    refs = [k * 12 * T - 100e-12 for k in range(1, 3)] if t_ref is None else t_ref
    d = {"t": t, "s1p": 0.3 * diff, "s1n": -0.3 * diff, "fb": pulses_at(fe),
         "refi": pulses_at(refs)}
    return types.SimpleNamespace(name="trim_b", data=d), fe


def test_ring_to_fb_known_delay_within_a_period_and_beyond():
    lp = types.SimpleNamespace(vdd=0.7)
    for delay in (90e-12, 250e-12, 360e-12, 700e-12):
        run, _ = _ring_fb_run(delay)
        got = S.Loop.ring_to_fb(lp, run)
        assert got == pytest.approx(delay % S.T_OUT, abs=0.2e-12)


def test_ring_to_fb_fails_without_fb_edges():
    run, _ = _ring_fb_run(90e-12)
    run.data["fb"] = np.zeros_like(run.data["t"])
    with pytest.raises(S.BenchError):
        S.Loop.ring_to_fb(types.SimpleNamespace(vdd=0.7), run)


def test_standin_count_puts_the_next_fb_edge_twelve_crossings_after_the_last():
    # the stand-in's first output comes at crossing number (12 - count) mod 12 after the end
    # (benches/behav/ringdiv_fit.sp), its delay later (the delay modulo a period, a period
    # more where that is under 10 ps plus the bridges' share): that edge must fall where the
    # divider's next edge falls, 12 periods after the run's last, whatever the delay
    T = S.T_OUT
    h = T / S.POINTS_COARSE
    for delay in (90e-12, 360e-12, 40e-12, 8e-12, 340e-12):
        run, fe = _ring_fb_run(delay)
        lp = types.SimpleNamespace(vdd=0.7, d_ring_fb=delay % T)
        S.Loop.standin_state(lp, types.SimpleNamespace(name="trim_b", data=run.data,
                                                       state={}))
        dly = delay % T if delay % T - 5e-12 - h / 2 >= 10e-12 else delay % T + T
        t_end = run.data["t"][-1]
        up = np.arange(1, 60) * T                            # every upward crossing
        after = up[up > t_end + 1e-15]
        m = (12 - lp.standin_count) % 12
        assert after[m] + dly == pytest.approx(fe[-1] + 12 * T, abs=1e-13)


def test_ring_vs_refi_known_offset_both_ways_round_the_period():
    T = S.T_OUT
    lp = types.SimpleNamespace(vdd=0.7)
    for lag in (100e-12, 330e-12, 5e-12):                   # crossing this long after refi
        refs = [k * 12 * T - lag for k in range(1, 3)]
        run, _ = _ring_fb_run(90e-12, t_ref=refs)
        assert S.Loop.ring_vs_refi(lp, run, 2) == pytest.approx(lag, abs=0.3e-12)


def test_closed_job_moves_the_reference_from_the_step_edge_on():
    lp = types.SimpleNamespace(vdd=0.7, d_drv=20e-12, code=12, sel=3, band=4, icp=1,
                               run_band={}, first_pin={}, s=fake_setup())
    lp.code_delay = lambda: {c: 130e-12 for c in range(32)}
    parent = S.Run("trim_b", None, {"vctrl": 0.33, **{f"xana.r{k}": 0.5 for k in range(24)}},
                   0.0, 2e-9, S.STEP, 0, 0)
    plain = S.Loop.closed_job(lp, "a", parent, grid=(1e-9, S.T_REF), inj=True, edges_n=6,
                              step=S.STEP, vctrl=0.33)
    moved = S.Loop.closed_job(lp, "b", parent, grid=(1e-9, S.T_REF), inj=True, edges_n=6,
                              step=S.STEP, vctrl=0.33, shift_from=(3, 25e-12))
    src = [ln for ln in plain[1].splitlines() if ln.startswith("Vref")][0]
    srm = [ln for ln in moved[1].splitlines() if ln.startswith("Vref")][0]
    assert src != srm
    assert moved[2] == pytest.approx(plain[2] + 25e-12)      # the run ends one step later


def test_step_after_reads_a_known_step_and_its_recovery_in_both_signs():
    T, Tr = S.T_OUT, S.T_REF
    for dt in (25e-12, -25e-12):
        ref = np.array([1e-9 + k * Tr + (dt if k >= 8 else 0.0) for k in range(20)])
        # the output: locked 40 ps after each reference edge's own grid; after the step it
        # follows the reference with 60 % of the remaining error left at each edge
        rem = [0.0] * 8 + [dt * 0.6 ** (k - 8) for k in range(8, 20)]
        outs = []
        for k in range(20):
            base = 1e-9 + k * Tr + 40e-12 + (dt if k >= 8 else 0.0) - rem[k]
            outs += [base + i * T - Tr / 2 for i in range(12)] 
        out = np.sort(np.array(outs + [outs[-1] + T * i for i in range(1, 14)]))
        err, u = S.step_after(ref, out, 0.5e-9, 2, 6, 8, 10)
        assert err[0] == pytest.approx(-dt, abs=1e-14)
        assert err[1] == pytest.approx(-0.6 * dt, abs=1e-14)
        assert abs(err[-1]) < 0.02 * abs(dt)
    with pytest.raises(S.BenchError):
        S.step_after(ref, out, 0.5e-9, 2, 9, 8, 10)           # judged edges after the step
    with pytest.raises(S.BenchError):
        S.step_after(ref[:12], out, 0.5e-9, 2, 6, 8, 10)      # too few edges


def test_code_delay_at_one_step_refuses_codes_that_leave_a_bit_free_and_takes_the_new_order():
    # run t3_ff: every run at one step, ring deck 0, 31, 1, 24, 3, 5 and whole deck 16, 20:
    # bits 3 and 4 only together on the ring deck, so the whole deck's offset and bit 3 are not
    # fixed (the least-squares table put samp 48 ps early at codes 13 to 15)
    bad = ([(c, True, False) for c in (0, 31, 1, 24, 3, 5)]
           + [(c, False, False) for c in (16, 20)])
    with pytest.raises(S.BenchError, match="do not fix every bit"):
        _loop_with_timings(bad).code_delay()
    # the order the operating point now steps (16, 8, 4, 2, 1, 31 first) fixes them
    good = ([(c, True, False) for c in (16, 8, 4, 2, 1, 31)]
            + [(c, False, False) for c in (16, 20)])
    table = _loop_with_timings(good).code_delay()
    for c in range(32):
        assert table[c] == pytest.approx(_samp_delay(c, False, False), abs=1e-15)


def _fake_two():
    lp = fake_loop()
    lp.path, lp.lock_shift, lp.v_lock, lp.d_ring_fb, lp.standin_count = (
        "two", -4e-12, 0.3284, 310e-12, 6)
    F = dict(fake_figures(), settle_fewest=12, settle_most=12, step_err_ps=25.1,
             after_drift=0.4, err_settle=np.zeros(40))
    return lp, F


def test_figure_lines_of_the_two_run_path_without_the_pump_run():
    lp, F = _fake_two()
    for k in ("u_pump", "dv_pump", "right_way"):
        F.pop(k)
    lines = S.figure_lines(lp, F, "ss", [])
    vals = dict(ln.split(" = ") for ln in lines
                if not ln.startswith("#") and not ln.startswith("cycles_per_ref"))
    for row in ("start_err_ps", "lock_drift_ps", "inj_err_ps", "step_err_ps",
                "lock_ref_shift_ps", "settle_cycles_fewest"):
        assert row in vals
    assert "vctrl_right_way" not in vals                      # the pump run did not run
    assert any("not run at this corner" in ln for ln in lines)
    assert S.bench_failures(lp, F) == []                      # nothing judged from it


def test_a_failed_inlock_reading_prints_no_injection_figure_and_judges_nothing_of_it():
    lp, F = _fake_two()
    for k in ("inj", "inj_move", "beta", "beta_disagree", "P"):
        F.pop(k)
    F["inj_fail"] = "crossings after pulse 0: a crossing lies 0.246 ps off the line"
    lines = S.figure_lines(lp, F, "ss", [])
    names = [ln.split(" = ")[0] for ln in lines if not ln.startswith("#")]
    assert "inj_err_ps" not in names and "beta" not in names
    assert "start_err_ps" in names and "spur_aux_dbc" in names
    assert any("reading FAILED" in ln and "0.246 ps" in ln for ln in lines)
    assert S.bench_failures(lp, F) == []
    # the run's other checks still fail the bench
    assert any("wrong sign" in f for f in S.bench_failures(lp, dict(F, correction=0,
                                                                    corr_ps=-20.0)))


def test_xfer_reference_starts_at_the_level_its_parent_ended_at():
    lp = types.SimpleNamespace(vdd=0.7, vop=0.33, band=3, s=fake_setup(), job_codes={},
                               run_band={})
    st = {"vctrl": 0.33, **{f"xana.r{k}": 0.5 for k in range(24)}}
    for end, first in ((0.7, "0.7"), (0.0, "0")):
        parent = S.Run("rop_2", {"ref": np.array([0.0, end])}, st, 0.0, 5.4e-9, S.STEP, 0, 0)
        name, text, *_ = S.Loop.xfer_job(lp, parent)
        vref = [ln for ln in text.splitlines() if ln.startswith("Vref")][0]
        assert vref.split("PWL(")[1].split()[1] == first       # the level at t = 0
        # the first rise is still the first pulse's, at 1 ns
        pts = vref.split("PWL(")[1].rstrip(")").split()
        t = [float(x) for x in pts[0::2]]
        v = [float(x) for x in pts[1::2]]
        rises = [t[i] for i in range(1, len(t)) if v[i] > v[i - 1]]
        assert rises[0] == pytest.approx(1e-9 + 20e-12)
    assert lp.job_codes["xfer"][1][0] == pytest.approx(1e-9)   # the timed codes' grid unchanged
