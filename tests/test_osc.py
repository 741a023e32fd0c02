"""Tests of scripts/osc.py (the oscillator bench): the parts that are not in measure.py.

Deck writing, the tro's port and ring map, the start maps, the order check by port index, point
figures, the window rules, log checks and figure printing. Signals here are made in the test
with known answers; no simulator runs.
"""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

import measure
import osc

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VDD = 0.7

# A tro with the project's port map: ring r's ring4 outputs o1p o1n ... o4n on these ports.
RING_NETS = [
    ["ph0", "ph12", "ph3", "ph15", "ph6", "ph18", "ph9", "ph21"],
    ["ph4", "ph16", "ph7", "ph19", "ph10", "ph22", "ph13", "ph1"],
    ["ph8", "ph20", "ph11", "ph23", "ph14", "ph2", "ph17", "ph5"],
]
PORTS = [f"ph{k}" for k in range(24)] + ["vctrl", "vbn", "b0", "b1", "b2", "b3", "gb",
                                           "kick1", "kick2", "vdd", "vss"]


def tro_text(ring_nets=RING_NETS, ports=PORTS):
    lines = ["* test tro", ".subckt tro " + " ".join(ports[:20]), "+ " + " ".join(ports[20:])]
    for r, nets in enumerate(ring_nets):
        lines.append(f"Xr{r} " + " ".join(nets) + f" c{r}_1 c{r}_2 c{r}_3 c{r}_4 vctrl vbn "
                     "b0 b1 b2 b3 gb vss vdd vss ring4")
    lines.append("Cc01 c0_1 c1_1 {20e-15*cscale}")
    lines.append(".ends tro")
    return "\n".join(lines) + "\n"


def tro_dict(text=None):
    text = text or tro_text()
    ports = osc.subckt_ports(text, "tro")
    phases = osc.tro_roles(ports)
    ring_of, lag_of, right = osc.ring_map(text, phases)
    maps = osc.start_maps(right)
    t = {"ports": ports, "phases": phases, "ring_of": ring_of, "lag_of": lag_of,
         "right": right, "maps": maps}
    t["right_deg"] = osc.start_phases(ring_of, lag_of, *maps["right"])
    return t


def corner(tmp_path):
    h = tmp_path / "header.spice"
    n = tmp_path / "cells.spice"
    h.write_text("* tt\n.param vdd=0.7\n")
    n.write_text(".subckt repbias vctrl vbn vdd vss\nN1 vbn vbn x vss nmos_lvt l=20n nfin=1\n"
                 "C1 x vss {cwire}\n.ends repbias\n")
    env = {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "0.7", "SIGNOFF_TEMP": "25",
           "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(h), "SIGNOFF_NETLIST": str(n)}
    return osc.corner_env(env)


# ---------------------------------------------------------------------------------------------
# environment and files

def test_corner_env_needs_every_variable(tmp_path):
    c = corner(tmp_path)
    assert c["vdd"] == pytest.approx(0.7) and c["corner"] == "tt"
    with pytest.raises(osc.BenchError):
        osc.corner_env({"SIGNOFF_CORNER": "tt"})


def test_corner_env_missing_header_file_fails(tmp_path):
    env = {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "0.7", "SIGNOFF_TEMP": "25",
           "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "none"),
           "SIGNOFF_NETLIST": str(tmp_path / "none")}
    with pytest.raises(osc.BenchError):
        osc.corner_env(env)


def test_spiceinit_has_osdi_and_one_thread():
    text = osc.spiceinit_text("/r", "/pdk")
    assert "set num_threads=1" in text.splitlines()
    assert "osdi /pdk/asap7/models/osdi/bsimcmg.osdi" in text
    assert "'/r'" in text


def test_inline_includes_resolves_nested_files(tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "a.sp").write_text(".include spice/b.sp\n.subckt a x\n.ends a\n")
    (tmp_path / "spice" / "b.sp").write_text(".subckt b y\n.ends b\n")
    text = osc.inline_includes("spice/a.sp", str(tmp_path))
    assert ".subckt b y" in text and ".subckt a x" in text
    assert ".include" not in text.replace("* inlined from", "")
    with pytest.raises(osc.BenchError):
        osc.inline_includes("spice/none.sp", str(tmp_path))


def test_subckt_ports_joins_continuation_lines():
    assert osc.subckt_ports(tro_text(), "tro") == PORTS
    with pytest.raises(osc.BenchError):
        osc.subckt_ports(tro_text(), "ring4")


# ---------------------------------------------------------------------------------------------
# the tro's ports, rings and start maps

def test_phases_listed_by_port_index_not_port_order():
    ports = ["ph3", "ph0"] + [f"ph{k}" for k in range(24) if k not in (0, 3)] + PORTS[24:]
    phases = osc.tro_roles(ports)
    assert phases == [f"ph{k}" for k in range(24)]


def test_missing_phase_or_port_fails():
    with pytest.raises(osc.BenchError):
        osc.tro_roles([p for p in PORTS if p != "ph17"])
    with pytest.raises(osc.BenchError):
        osc.tro_roles([p for p in PORTS if p != "kick2"])


def test_ring_map_of_the_project_map():
    t = tro_dict()
    assert t["right"] == {0: 0.0, 1: 60.0, 2: 120.0}
    assert t["right_deg"] == pytest.approx([15.0 * k for k in range(24)])
    assert t["ring_of"][:6] == [0, 1, 2, 0, 1, 2]


def test_ring_map_refuses_a_ring_out_of_port_order():
    nets = [list(r) for r in RING_NETS]
    nets[1][2], nets[1][4] = nets[1][4], nets[1][2]   # ph7 and ph10 exchanged inside ring 1
    with pytest.raises(osc.BenchError):
        osc.ring_map(tro_text(nets), [f"ph{k}" for k in range(24)])


def test_start_maps_eight_maps_one_right_and_inphase():
    maps = osc.start_maps({0: 0.0, 1: 60.0, 2: 120.0})
    assert maps["right"] == (60.0, 120.0)
    assert set(osc.WRONG_MAPS) | {"right", "inphase"} == set(maps)
    pairs = [maps[m] for m in osc.WRONG_MAPS]
    assert len(set(pairs)) == 7 and (60.0, 120.0) not in pairs
    assert maps["map_s1i00"] == (120.0, 60.0)          # auxiliary rings swapped
    assert maps["map_s0i10"] == (240.0, 120.0)         # ring 1 inverted
    # every map keeps the rings' second harmonics 0, 120, 240 degrees apart (a stable mode)
    for m in osc.WRONG_MAPS + ["right"]:
        p1, p2 = maps[m]
        assert sorted([0.0, (2 * p1) % 360, (2 * p2) % 360]) == [0.0, 120.0, 240.0]


def test_start_phases_inphase_gives_every_ring_ring0s_phases():
    t = tro_dict()
    deg = osc.start_phases(t["ring_of"], t["lag_of"], *t["maps"]["inphase"])
    # ph4 is ring 1's o1p, ph8 ring 2's o1p: both at ring 0's o1p phase (0)
    assert deg[0] == deg[4] == deg[8] == 0.0
    wrong = osc.start_phases(t["ring_of"], t["lag_of"], *t["maps"]["map_s0i10"])
    assert wrong[4] == pytest.approx(240.0) and wrong[0] == 0.0


def test_project_tro_gives_port_k_at_15k_degrees():
    t = osc.load_tro()
    assert t["right_deg"] == pytest.approx([15.0 * k for k in range(24)])


# ---------------------------------------------------------------------------------------------
# deck pieces

def test_pwl_refuses_non_increasing_times():
    assert osc.pwl([(0, 0), (1e-9, 0.7)]) == "PWL(0 0 1e-09 0.7)"
    with pytest.raises(osc.BenchError):
        osc.pwl([(0, 0), (0, 0.7)])


def test_step_pwl_holds_then_steps():
    text = osc.step_pwl([(0.0, 0.1), (1e-9, 0.3)], edge=2e-11)
    assert text == "PWL(0 0.1 1e-09 0.1 1.02e-09 0.3)"


def test_schedule_windows_follow_each_other_and_grow_with_code():
    sched = osc.schedule(list(range(16)), 0.4)
    assert [s["band"] for s in sched] == list(range(16))
    assert sched[0]["t0"] == pytest.approx(osc.T_INIT)
    for a, b in zip(sched, sched[1:]):
        assert b["t_set"] == pytest.approx(a["t1"])
        assert b["t0"] - b["t_set"] == pytest.approx(osc.T_BAND)
        assert (b["t1"] - b["t0"]) > (a["t1"] - a["t0"])
    assert sched[-1]["t1"] - sched[-1]["t0"] == pytest.approx(osc.t_meas(15))


def test_windows_from_scan_hold_enough_periods():
    w = osc.windows_from_scan(4.0e9, 1.0e9)
    assert len(w) == 16
    assert w[15] == pytest.approx(osc.WINDOW_PERIODS * 1e-9)
    assert w[0] == pytest.approx(max(osc.T_MEAS_MIN, osc.WINDOW_PERIODS * 0.25e-9))
    assert all(b >= a for a, b in zip(w, w[1:]))
    assert all(x >= 3.0 / f for x, f in zip(w, [1 / (0.25e-9 + 0.75e-9 * b / 15)
                                               for b in range(16)]))
    with pytest.raises(osc.BenchError):
        osc.windows_from_scan(0.0, 1e9)


def test_schedule_takes_given_windows():
    sched = osc.schedule([0, 15], 0.4, [1e-9, 4e-9])
    assert sched[1]["t1"] - sched[1]["t0"] == pytest.approx(4e-9)


def test_step_for_gives_50_points_a_cycle():
    assert osc.step_for(5.0e9) == pytest.approx(4.0e-12)
    assert osc.step_for(1.0e9) == pytest.approx(osc.STEP_MAX)
    assert osc.step_for(100e9) == pytest.approx(1e-12)
    with pytest.raises(osc.BenchError):
        osc.step_for(0.0)


def test_start_band_is_nearest_3ghz():
    assert osc.start_band(6e9, 2e9) == min(range(16), key=lambda b: abs(osc.band_f(6e9, 2e9, b)
                                                                       - 3e9))
    assert osc.start_band(3.1e9, 1e9) == 0
    assert osc.start_band(9e9, 3.05e9) == 15


def test_code_bits():
    assert [osc.code_bit(5, i) for i in range(4)] == [1, 0, 1, 0]
    assert [osc.code_bit(8, i) for i in range(4)] == [0, 0, 0, 1]


def test_ic_line_follows_the_recipe(tmp_path):
    c = corner(tmp_path)
    t = tro_dict()
    lines = osc.ic_line(c, t, t["right_deg"], 0.4)
    text = " ".join(lines)
    assert all(ln.startswith(".ic ") for ln in lines)
    m, a = (0.7 + 0.4) / 2, 0.4 * (0.7 - 0.4)
    assert f"v(ph0)={m:.4f}" in text                       # ph0 crossing upward: at m
    assert f"v(ph6)={m - a:.4f}" in text                   # 90 degrees later: at m - a
    assert f"v(ph18)={m + a:.4f}" in text                  # 270 degrees: at m + a
    assert text.count("v(") == 24 and "vbn" not in text    # the phases only


def test_tuning_deck_has_header_netlist_and_fixed_step(tmp_path):
    c = corner(tmp_path)
    t = tro_dict(osc.inline_includes("spice/tro.sp", ROOT))
    sched = osc.schedule([0, 1, 2], 0.4)
    text, tstop = osc.deck_tuning(c, t, sched, "tune0.txt")
    assert f".include {c['header']}" in text and f".include {c['netlist']}" in text
    assert ".subckt tro" in text and ".option method=trap" in text
    assert "set num_threads=1" in text
    assert f"tran {osc.TSTEP:g} {tstop:.10g} 0 {osc.TSTEP:g}\n" in text   # no uic
    assert "wrdata tune0.txt" in text and 'echo "osc_run_done = 1"' in text
    assert tstop == pytest.approx(sched[-1]["t1"])
    b0 = next(ln for ln in text.splitlines() if ln.startswith("Vb0 "))
    assert "0.7" in b0                                     # band 1 sets b0
    assert "Xtro" in text and text.count("phbuf") >= 24


def test_decks_take_the_corners_capacitors(tmp_path):
    """No deck overrides the header's cscale (the fixed-capacitance run left the bench)."""
    c = corner(tmp_path)
    t = tro_dict(osc.inline_includes("spice/tro.sp", ROOT))
    text, _ = osc.deck_tuning(c, t, osc.schedule([0, 1], 0.4), "tune0.txt")
    lines = text.splitlines()
    hdr = lines.index(f".include {c['header']}")
    assert lines[hdr + 1] == f".include {c['netlist']}"
    for deck in (text, osc.deck_start(c, t, "inphase", 0.4, 8, "x.txt")):
        assert not any(ln.startswith(".param cscale") for ln in deck.splitlines())


def test_request_times_are_seeded_and_on_the_reference_grid():
    a = osc.request_times(3)
    assert a == osc.request_times(3)                       # fixed seed: the same at every call
    assert osc.REQ_FIRST[0] <= a[0] < osc.REQ_FIRST[1]
    assert a[1] - a[0] == pytest.approx(osc.N_HOLD * osc.T_REF)
    assert a[2] - a[1] == pytest.approx(osc.N_GAP * osc.T_REF)
    assert osc.request_times(4)[0] != a[0]                 # each start its own time
    b = osc.request_times(3, delay=26e-9)
    assert b[0] == pytest.approx(a[0] + 26e-9) and b[2] == pytest.approx(a[2] + 26e-9)
    for bad in (-1, 1.5, True, "2"):
        with pytest.raises(osc.BenchError):
            osc.request_times(bad)


def test_every_start_has_its_own_seed_and_the_right_map_is_no_start():
    seen = set()
    assert len(osc.STARTS) == 9                            # 7 wrong maps, in phase, ramp
    for kind in osc.STARTS:
        req = osc.start_requests(kind)
        assert req is not None and req[0] not in seen
        seen.add(req[0])
        assert osc.start_length(kind) == pytest.approx(req[2] + osc.T_SETTLE)
    assert osc.start_requests("ramp")[0] > osc.T_RAMP_WAIT
    # the right map's control run left the bench (nothing judged it): no deck, no length
    for f in (osc.start_index, osc.start_requests, osc.start_length):
        with pytest.raises(osc.BenchError):
            f("right")


def test_request_pwl_is_high_between_its_edges_only():
    text = osc.request_pwl(0.7, 1e-9, 5e-9)
    pts = [float(x) for x in text[4:-1].split()]
    times, vals = pts[0::2], pts[1::2]
    assert np.interp(0.9e-9, times, vals) == 0.0
    assert np.interp(3e-9, times, vals) == pytest.approx(0.7)
    assert np.interp(5e-9 + 2 * osc.T_EDGE, times, vals) == 0.0


def test_kick_clock_ports_are_main_ring_stage_4_outn_and_stage_1_outp():
    t = tro_dict(osc.inline_includes("spice/tro.sp", ROOT))
    assert osc.kick_clock_ports(t) == (21, 0)
    # a map whose main ring has no output at 315 degrees (its o4n moved to another ring) fails
    bad = [list(r) for r in RING_NETS]
    bad[0][7], bad[1][7] = bad[1][7], bad[0][7]
    text = tro_text(bad)
    ports = osc.subckt_ports(text, "tro")
    phases = osc.tro_roles(ports)
    with pytest.raises(osc.BenchError):
        ring_of, lag_of, right = osc.ring_map(text, phases)
        osc.kick_clock_ports({"ring_of": ring_of, "lag_of": lag_of})


def test_kicksync_ports_and_start_state_nodes_exist():
    text = open(os.path.join(ROOT, "spice", "kicksync.sp")).read()
    assert osc.subckt_ports(text, "kicksync") == [f"in{k}" for k in range(24)] + [
        "req1", "req2", "kick1", "kick2", "vdd", "vss"]
    nets, gates = set(), {}
    for line in text.splitlines():
        w = line.split()
        if w and w[0][0] in "NC":
            nets.update(w[1:5] if w[0][0] == "N" else w[1:3])
        if w and w[0][0] == "N":
            gates.setdefault(w[2], []).append(w)
    assert set(osc.KICKSYNC_IC) <= nets
    # every phase input carries the same gate load: NMOS and PMOS fins on each input
    def load(k):
        n = sum(int(x.split("=")[1]) for d in gates[f"in{k}"] for x in d if x.startswith("nfin")
                and "nmos" in " ".join(d))
        p = sum(int(x.split("=")[1]) for d in gates[f"in{k}"] for x in d if x.startswith("nfin")
                and "pmos" in " ".join(d))
        return n, p
    assert len({load(k) for k in range(24)}) == 1
    # the two clocks are the inputs the bench names
    for k in osc.KICKSYNC_CLOCKS:
        assert any(d[0].startswith("Ngc") for d in gates[f"in{k}"])


def test_sucil_ana_clocks_kicksync_as_the_bench_does():
    """The IP top feeds kicksync every buffered phase by port index, as the bench does."""
    text = open(os.path.join(ROOT, "spice", "sucil_ana.sp")).read()
    inst = [ln.split() for ln in text.splitlines() if ln.split() and ln.split()[-1] == "kicksync"]
    assert len(inst) == 1
    t = tro_dict(osc.inline_includes("spice/tro.sp", ROOT))
    assert osc.kick_clock_ports(t) == osc.KICKSYNC_CLOCKS
    # sucil_ana: tro's port k is net r<k>, its phase buffer's output bp<k>
    assert inst[0][1:25] == [f"bp{k}" for k in range(24)]
    ports = osc.subckt_ports(text, "sucil_ana")
    assert inst[0][25] in ports and inst[0][26] in ports    # the requests are IP ports
    tro_inst = next(ln.split() for ln in text.splitlines()
                    if ln.split() and ln.split()[-1] == "tro")
    nets = dict(zip([p.lower() for p in t["ports"]], tro_inst[1:-1]))
    assert [nets["kick1"], nets["kick2"]] == inst[0][27:29]  # kicksync drives the tro's kicks


def test_start_deck_refuses_a_map_whose_kick_clocks_are_not_kicksyncs(tmp_path, monkeypatch):
    c = corner(tmp_path)
    t = tro_dict(osc.inline_includes("spice/tro.sp", ROOT))
    monkeypatch.setattr(osc, "KICKSYNC_CLOCKS", (0, 21))          # swapped against the lags
    with pytest.raises(osc.BenchError):
        osc.deck_start(c, t, "map_s1i11", 0.4, 8, "x.txt")
    # the tuning decks do not use kicksync and still build
    osc.deck_tuning(c, t, osc.schedule([0, 1], 0.4), "f.txt")


def test_start_decks(tmp_path):
    c = corner(tmp_path)
    t = tro_dict(osc.inline_includes("spice/tro.sp", ROOT))
    ramp = osc.deck_start(c, t, "ramp", 0.4, 8, "start_ramp.txt")
    assert not any(ln.startswith(".ic") for ln in ramp.splitlines())
    assert "Vdd vdd 0 PWL(0 0" in ramp
    assert f"tran {osc.TSTEP:g} {osc.start_length('ramp'):.10g} 0 {osc.TSTEP:g} uic" in ramp
    with pytest.raises(osc.BenchError):
        osc.deck_start(c, t, "right", 0.4, 8, "start_right.txt")      # no control run
    inph = osc.deck_start(c, t, "inphase", 0.4, 8, "start_inphase.txt")
    tran = next(ln for ln in inph.splitlines() if ln.startswith("tran "))
    assert not tran.endswith("uic") and ".ic v(ph0)" in inph
    ic = next(ln for ln in inph.splitlines() if ln.startswith(".ic v(xks."))
    assert "v(xks.m1_1)=0.7 " in ic and "v(xks.x2_2)=0 " in ic and ic.endswith("v(kick1)=0 v(kick2)=0")
    wrong = osc.deck_start(c, t, "map_s1i11", 0.4, 8, "x.txt")
    assert "Vkreq1 kreq1s 0 PWL" in wrong and "Vkreq2 kreq2s 0 PWL" in wrong
    assert "Xks " + " ".join(f"q{k}" for k in range(24)) + " kreq1 kreq2 kick1 kick2 vdd 0 kicksync" \
        in wrong
    assert "Rkreq1 kreq1s kreq1 1000" in wrong               # through a source resistance
    assert "Vkick1" not in wrong                            # no source on the kicks themselves
    assert osc.START_OPTIONS in wrong and osc.START_OPTIONS in ramp
    assert "v(kick1) v(kick2)" in wrong
    # the map's phases are in the .ic: ring 1 inverted and swapped differs from all in phase
    # and from the right map (the tuning decks' start)
    tune, _ = osc.deck_tuning(c, t, osc.schedule([0], 0.4), "t.txt")
    ics = [[ln for ln in d.splitlines() if ln.startswith(".ic v(ph")] for d in (wrong, inph, tune)]
    assert ics[0] != ics[1] and ics[0] != ics[2] and ics[1] != ics[2]


def kick_data(p1, p2, req, f=3.0e9, t_end=14e-9, held=(True, True), extra_fall=None,
              stuck=None):
    """Main ring ph0/ph12 at f (ph0 - ph12 crosses upward at t = n/f) and kicks that rise with
    the requests and fall p1, p2 periods after such a crossing, some ring periods after their
    request falls."""
    t = np.arange(0.0, t_end + 1e-13, 1e-12)
    d = {"time": t, "v(ph0)": 0.5 + 0.15 * np.sin(2 * np.pi * f * t),
         "v(ph12)": 0.5 - 0.15 * np.sin(2 * np.pi * f * t)}
    per = 1.0 / f
    for i, (p, t_fall) in enumerate(((p1, req[1]), (p2, req[2])), start=1):
        t_rel = (math.floor(t_fall / per) + 2 + p) * per
        k = np.where((t >= req[0]) & (t < t_rel), VDD, 0.0) if held[i - 1] else np.zeros_like(t)
        if extra_fall is not None and extra_fall == i:
            k = np.where((t >= t_rel + 1e-9) & (t < t_rel + 1.5e-9), VDD, k)
        if stuck == i:
            k = np.where(t >= t_end - 1e-9, VDD, k)
        d[f"v(kick{i})"] = k
    return d


def test_kick_releases_known_answer_both_orders():
    req = (1.0e-9, 5.0e-9, 9.0e-9)
    (t1, f1), (t2, f2) = osc.kick_releases(kick_data(0.30, 0.45, req), VDD, req, "ph0", "ph12")
    assert f1 == pytest.approx(0.30, abs=0.005) and f2 == pytest.approx(0.45, abs=0.005)
    assert t1 > req[1] and t2 > req[2]
    (_, g1), (_, g2) = osc.kick_releases(kick_data(0.45, 0.30, req), VDD, req, "ph0", "ph12")
    assert g1 == pytest.approx(0.45, abs=0.005) and g2 == pytest.approx(0.30, abs=0.005)
    # the fraction is taken from ph0 - ph12 rising: with the two swapped it moves by half
    (_, h1), _ = osc.kick_releases(kick_data(0.30, 0.45, req), VDD, req, "ph12", "ph0")
    assert h1 == pytest.approx(0.80, abs=0.005)


def test_kick_releases_refuses_a_kick_not_held_released_twice_or_stuck():
    req = (1.0e-9, 5.0e-9, 9.0e-9)
    with pytest.raises(osc.BenchError):
        osc.kick_releases(kick_data(0.3, 0.45, req, held=(True, False)), VDD, req, "ph0", "ph12")
    with pytest.raises(osc.BenchError):
        osc.kick_releases(kick_data(0.3, 0.45, req, extra_fall=1), VDD, req, "ph0", "ph12")
    with pytest.raises(osc.BenchError):
        osc.kick_releases(kick_data(0.3, 0.45, req, stuck=2), VDD, req, "ph0", "ph12")
    d = kick_data(0.3, 0.45, req)
    del d["v(kick2)"]
    with pytest.raises(KeyError):
        osc.kick_releases(d, VDD, req, "ph0", "ph12")


def test_dc_deck_sweeps_the_replica(tmp_path):
    c = corner(tmp_path)
    text = osc.deck_dc(c, 0.05, 0.65)
    assert "wrdata dc.txt v(vbn) v(rp) v(rn)" in text
    assert "Xst vdd vctrl rp rn cs vctrl vbn vdd 0 dcell" in text


# ---------------------------------------------------------------------------------------------
# logs and figures

def test_log_problems_catches_errors_aborts_and_unfinished_runs():
    done = 'osc_run_done = 1\n'
    assert osc.log_problems("Note: No compatibility mode selected!\n" + done) == []
    assert osc.log_problems("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n" + done)
    assert osc.log_problems("tran simulation(s) aborted\n" + done)
    assert osc.log_problems("Error: unknown subckt: xtro\n" + done)
    assert osc.log_problems("all fine\n")                  # never reached its end


def test_fmt_refuses_missing_values():
    assert osc.fmt("f_low_ghz", 1.98765) == "f_low_ghz = 1.988"
    assert osc.fmt("order_errors", 3) == "order_errors = 3"
    assert osc.fmt("order_errors", np.int64(0)) == "order_errors = 0"
    for bad in (None, float("nan"), float("inf")):
        with pytest.raises(osc.BenchError):
            osc.fmt("x", bad)


def test_failure_text_cannot_pass_for_a_figure():
    assert "=" not in osc.failure_text("t_from = 3 s lies outside")


def test_cpu_seconds_counts_children():
    before = osc.cpu_seconds()
    subprocess.run([sys.executable, "-c", "x = 0\nfor i in range(3000000): x += i"],
                   check=True)
    assert osc.cpu_seconds() - before > 0.05


# ---------------------------------------------------------------------------------------------
# measured figures from known signals

def square(t, f, phase_deg, vdd=VDD):
    """A full-swing wave at f whose rising crossing of vdd/2 lags t = 0 by phase_deg."""
    x = np.sin(2 * np.pi * (f * t - phase_deg / 360.0))
    return vdd / 2 + vdd / 2 * np.tanh(4 * x)


def start_data(phases_deg, f=2.0e9, t_end=12e-9, dead=()):
    t = np.arange(0.0, t_end + 1e-13, 2e-12)
    d = {"time": t}
    for k, p in enumerate(phases_deg):
        d[f"v(q{k})"] = np.zeros_like(t) if k in dead else square(t, f, p)
    return d


def test_order_of_start_right_order_is_clean():
    e, spacing, period = osc.order_of_start(start_data([15 * k for k in range(24)]), VDD, 12e-9,
                                            2e-9)
    assert e == 0 and spacing < 0.5e-12 and period == pytest.approx(0.5e-9, rel=1e-4)


def test_order_of_start_reads_ports_by_index_never_sorted():
    deg = [15 * k for k in range(24)]
    deg[5], deg[6] = deg[6], deg[5]                        # ports 5 and 6 carry swapped phases
    e, _, _ = osc.order_of_start(start_data(deg), VDD, 12e-9, 2e-9)
    assert e == 3                                          # 4->5, 5->6, 6->7 are wrong
    rev = [-15 * k for k in range(24)]                     # reversed ring
    assert osc.order_of_start(start_data(rev), VDD, 12e-9, 2e-9)[0] == 24


def test_order_of_start_dead_phase_counts_every_port():
    e, spacing, period = osc.order_of_start(start_data([15 * k for k in range(24)], dead=(7,)),
                                            VDD, 12e-9)
    assert e == 24 and math.isinf(period)


def tune_data(f, ring_swing=0.3, buf_ok=True, chirp=0.0, t_end=6e-9):
    t = np.arange(0.0, t_end, 2e-12)
    ph = f * t * (1 + chirp * t / t_end)
    ring = VDD - ring_swing / 2 + ring_swing / 2 * np.sin(2 * np.pi * ph)
    q = VDD / 2 + VDD / 2 * np.tanh(4 * np.sin(2 * np.pi * ph))
    if not buf_ok:
        q = 0.2 + 0.05 * np.sin(2 * np.pi * ph)        # never reaches vdd/2
    return {"time": t, "v(ph0)": ring, "v(q0)": q}


def test_point_figures_frequency_and_checks():
    s = {"band": 0, "vctrl": 0.4, "t0": 2e-9, "t1": 5e-9}
    p = osc.point_figures(tune_data(2.5e9), ["ph0"], s, VDD)
    assert p["ok"] and p["f"] == pytest.approx(2.5e9, rel=1e-3) and p["drift"] < 1e-3
    p = osc.point_figures(tune_data(2.5e9, ring_swing=0.1), ["ph0"], s, VDD)
    assert not p["ok"] and "ring swing" in p["why"]
    p = osc.point_figures(tune_data(2.5e9, buf_ok=False), ["ph0"], s, VDD)
    assert not p["ok"] and p["f"] is None
    p = osc.point_figures(tune_data(2.5e9, chirp=0.3), ["ph0"], s, VDD)
    assert not p["ok"] and "drifts" in p["why"]


def test_replica_window_from_a_known_sweep():
    vc = np.arange(0.05, 0.651, 0.005)
    low = np.where(vc < 0.3, 0.3 + 0.0 * vc, vc + 0.002)   # replica holds from 0.3 V up
    d = {"v-sweep": vc, "v(vbn)": 0.5 - 0.3 * vc, "v(rp)": np.full_like(vc, VDD), "v(rn)": low}
    lo, hi = osc.replica_window(d, VDD)
    assert lo == pytest.approx(0.3, abs=0.006)
    assert hi == pytest.approx(VDD - osc.SWING_MIN_V, abs=0.006)
    d["v(rn)"] = vc + 0.05                                   # never holds
    with pytest.raises(osc.BenchError):
        osc.replica_window(d, VDD)


def test_swing_window_stops_at_the_first_bad_point():
    assert osc.swing_window({0.30: True, 0.32: True, 0.34: False, 0.36: True}, 0.30) == 0.32
    assert osc.swing_window({0.36: False, 0.30: True, 0.32: True}, 0.30) == 0.32
    with pytest.raises(osc.BenchError):
        osc.swing_window({0.30: False, 0.32: True}, 0.30)


def test_band_ranges_go_through_measure():
    # the bench takes overlap and fine range from measure.band_overlap; a known pair:
    overlap, fine = measure.band_overlap([(2.0e9, 3.0e9), (2.8e9, 4.0e9)])
    assert overlap == pytest.approx(20.0) and fine[0] == pytest.approx(40.0)


# ---------------------------------------------------------------------------------------------
# scripts/plot_tuning.py

def write_csv(path, corner, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"# osc bench tuning points, corner {corner}\n"
                    "corner,run,band,vctrl_v,f_ghz,usable\n"
                    + "".join(f"{corner},{r}\n" for r in rows))


def test_plot_tuning_reads_usable_tuning_points_only(tmp_path):
    import plot_tuning
    p = tmp_path / "a" / "tuning.csv"
    write_csv(p, "tt", ["scan,0,0.30,5.0,1", "tune,0,0.35,4.0,1", "tune,0,0.30,5.0,1",
                        "tune,1,0.30,,0"])
    assert plot_tuning.read_tuning(str(p)) == {0: [(0.30, 5.0), (0.35, 4.0)]}
    write_csv(p, "tt", ["tune,1,0.30,,0"])
    with pytest.raises(SystemExit):
        plot_tuning.read_tuning(str(p))


def test_plot_tuning_draws_each_corner_once(tmp_path):
    import plot_tuning
    write_csv(tmp_path / "ss" / "x" / "tuning.csv", "ss", ["tune,0,0.30,3.0,1", "tune,0,0.35,2.5,1"])
    write_csv(tmp_path / "tt" / "tuning.csv", "tt", ["tune,0,0.30,4.0,1", "tune,0,0.35,3.5,1"])
    out = tmp_path / "t.png"
    assert plot_tuning.main([str(tmp_path / "ss"), str(tmp_path / "tt"), "-o", str(out)]) == 0
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    write_csv(tmp_path / "tt2" / "tuning.csv", "tt", ["tune,0,0.30,4.0,1"])
    with pytest.raises(SystemExit):
        plot_tuning.main([str(tmp_path / "tt"), str(tmp_path / "tt2"), "-o", str(out)])
    with pytest.raises(SystemExit):
        plot_tuning.main([str(tmp_path / "none"), "-o", str(out)])


def test_period_drift_averages_halves():
    cr = np.cumsum([0.0, 100.0, 102.0, 100.0, 102.0, 100.0, 102.0])   # alternating, steady
    assert osc.period_drift(cr) < 1e-9
    cr = np.cumsum([0.0, 100.0, 100.0, 110.0, 110.0])                  # slowing by 10 %
    assert osc.period_drift(cr) == pytest.approx(10.0 / 105.0)
    assert osc.period_drift([0.0, 1.0, 2.2]) == pytest.approx(0.2 / 1.1)
    with pytest.raises(osc.BenchError):
        osc.period_drift([0.0, 1.0])


def test_band_f_period_linear_in_code():
    assert osc.band_f(4e9, 1e9, 0) == pytest.approx(4e9)
    assert osc.band_f(4e9, 1e9, 15) == pytest.approx(1e9)
    assert 1 / osc.band_f(4e9, 1e9, 5) == pytest.approx(0.25e-9 + 0.75e-9 / 3)


def test_log_accepts_a_recovered_operating_point_only():
    done = "osc_run_done = 1\n"
    ok = ("Warning: singular matrix:  check node xpb16.a\nNote: Starting dynamic gmin stepping\n"
          "Note: Dynamic gmin stepping completed\n" + done)
    assert osc.log_problems(ok) == []
    failed = ("Warning: singular matrix:  check node xpb16.a\n"
              "Warning: Dynamic gmin stepping failed\n" + done)
    assert osc.log_problems(failed)


def test_log_accepts_source_stepping_after_failed_gmin_stepping():
    done = "osc_run_done = 1\n"
    ok = ("Warning: Dynamic gmin stepping failed\nWarning: True gmin stepping failed\n"
          "Note: Starting source stepping\nNote: Source stepping completed\n" + done)
    assert osc.log_problems(ok) == []
    bad = ("Warning: Dynamic gmin stepping failed\nWarning: True gmin stepping failed\n"
           "Warning: source stepping failed\nError: Transient op failed\n" + done)
    assert osc.log_problems(bad)


def test_plan_start_runs_take_their_step_and_a_second_op_start(tmp_path):
    c = corner(tmp_path)
    t = osc.load_tro()
    f_at = lambda v: (5.0e9, 1.0e9)          # noqa: E731  band 0 and band 15 at any vctrl
    jobs = osc.plan(c, t, [0.30, 0.33, 0.36, 0.39, 0.42], f_at)
    starts = [j for j in jobs if j[2]["kind"] == "start"]
    assert sorted(j[2]["start"] for j in starts) == sorted(osc.STARTS)
    f_b = osc.band_f(5.0e9, 1.0e9, starts[0][2]["band"])
    step = osc.step_for(f_b, osc.STEP_MAX_START)
    assert step == pytest.approx(osc.STEP_MAX)                   # the 5 ps cap
    for name, text, meta in starts:
        tran = next(ln for ln in text.splitlines() if ln.startswith("tran "))
        assert tran.startswith(f"tran {step:g} ") and f" 0 {step:g}" in tran
        assert meta["alt"] == osc.op_alternatives(text)
    # every other transient deck has its second start too
    for name, text, meta in jobs:
        assert meta["alt"] == osc.op_alternatives(text), name


# ---- every run feeds a row (design review R27); the step check only on request ----

VPTS = [0.30, 0.33, 0.36, 0.39, 0.42]


def test_plan_holds_only_runs_that_a_row_reads(tmp_path):
    c = corner(tmp_path)
    jobs = osc.plan(c, osc.load_tro(), VPTS, lambda v: (5.0e9, 1.0e9), step_check=False)
    names = sorted(j[0] for j in jobs)
    tunes = sorted(f"tune{g}{h}" for g in range(osc.N_VCTRL) for h in "ab")
    assert names == sorted(tunes + [f"start_{k}" for k in osc.STARTS])
    assert {j[2]["kind"] for j in jobs} == {"tune", "start"}
    assert not any(n.startswith(("fixed", "half")) or n == "start_right" for n in names)


def test_plan_step_check_adds_the_two_runs_at_half_their_step(tmp_path):
    c = corner(tmp_path)
    jobs = {j[0]: j for j in osc.plan(c, osc.load_tro(), VPTS, lambda v: (5.0e9, 1.0e9),
                                      step_check=True)}
    halves = sorted(n for n in jobs if n.startswith("half"))
    assert halves == ["half0a", f"half{osc.N_VCTRL - 1}b"]
    for h in halves:
        base = jobs["tune" + h[4:]]
        assert jobs[h][2]["kind"] == "half" and jobs[h][2]["sched"] == base[2]["sched"]
        assert jobs[h][2]["step"] == pytest.approx(base[2]["step"] / 2)
        tran = next(ln for ln in jobs[h][1].splitlines() if ln.startswith("tran "))
        assert tran.startswith(f"tran {base[2]['step'] / 2:g} ")
    # the low end's first half holds band 0 (f_high), the upper end's second half band 15 (f_low)
    assert jobs["half0a"][2]["sched"][0]["vctrl"] == VPTS[0]
    assert [s["band"] for s in jobs["half0a"][2]["sched"]] == list(range(8))
    last = jobs[halves[1]][2]["sched"][-1]
    assert last["band"] == 15 and last["vctrl"] == VPTS[-1]
    assert len(jobs) == 2 * osc.N_VCTRL + len(osc.STARTS) + 2


def test_step_check_is_off_unless_asked():
    """Only the make target sets the switch; CI's script never does."""
    assert osc.STEP_CHECK is (os.environ.get("OSC_STEP_CHECK", "0") == "1")
    mk = open(os.path.join(ROOT, "Makefile")).read()
    ci = open(os.path.join(ROOT, ".ci", "run")).read()
    assert "OSC_STEP_CHECK=1" in mk and "OSC_STEP_CHECK" not in ci


def test_step_check_known_answer_and_sign():
    base = {("tune0a", 0): 5.0e9, ("tune0a", 1): 4.0e9, ("tune4b", 15): 1.0e9}
    half = {("tune0a", 0): 5.005e9, ("tune0a", 1): 4.0e9, ("tune4b", 15): 0.9995e9}
    worst, fails = osc.step_check(base, half, 3)
    assert worst == pytest.approx(1e-3, rel=1e-6) and fails == []   # +1000 ppm, faster at half
    half[("tune4b", 15)] = 0.998e9
    worst, fails = osc.step_check(base, half, 3)
    assert worst == pytest.approx(-2e-3, rel=1e-6) and fails == []  # the larger move, its sign


def test_step_check_fails_a_move_over_the_tolerance():
    base = {("tune0a", 0): 5.0e9, ("tune0a", 1): 4.0e9}
    worst, fails = osc.step_check(base, {("tune0a", 0): 5.0e9 * (1 + 2 * osc.STEP_TOL),
                                         ("tune0a", 1): 4.0e9}, 2)
    assert worst == pytest.approx(2 * osc.STEP_TOL) and len(fails) == 1
    assert "tune0a band 0" in fails[0] and "tolerance" in fails[0]
    _, fails = osc.step_check(base, {("tune0a", 0): 5.0e9 * (1 - 1.1 * osc.STEP_TOL),
                                     ("tune0a", 1): 4.0e9}, 2)
    assert len(fails) == 1                                 # slower counts the same
    _, fails = osc.step_check(base, {("tune0a", 0): 5.0e9 * (1 + 0.9 * osc.STEP_TOL),
                                     ("tune0a", 1): 4.0e9}, 2)
    assert fails == []
    assert 1e-3 <= osc.STEP_TOL <= 1e-2                   # a factor of 10 either way is caught


def test_step_check_missing_or_garbled_points_fail():
    base = {("tune0a", 0): 5.0e9, ("tune0a", 1): 4.0e9}
    good = {("tune0a", 0): 5.0e9, ("tune0a", 1): 4.0e9}
    for bad in (None, float("nan"), float("inf"), 0.0, -4.0e9):
        _, fails = osc.step_check(base, good | {("tune0a", 1): bad}, 2)
        assert len(fails) == 1 and "band 1" in fails[0]
        _, fails = osc.step_check(base | {("tune0a", 1): bad}, good, 2)
        assert len(fails) == 1
    _, fails = osc.step_check({("tune0a", 0): 5.0e9}, good, 2)   # no base point for band 1
    assert len(fails) == 1
    _, fails = osc.step_check(base, {("tune0a", 0): 5.0e9}, 2)   # a half-step point missing
    assert len(fails) == 1 and "1 half-step points" in fails[0]
    with pytest.raises(osc.BenchError):
        osc.step_check(base, {}, 2)                        # nothing to compare: no silent pass
    with pytest.raises(osc.BenchError):
        osc.step_check(base, {("tune0a", 0): None}, 1)
