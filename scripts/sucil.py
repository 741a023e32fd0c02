#!/usr/bin/env python3
"""SUCIL loop bench (signoff command bench `loop`): the whole injection-locked loop on transistors.

    python3 scripts/sucil.py loop [--behav NAME,NAME...]

Run by signoff once a corner, in the project's root, with SIGNOFF_HEADER (models, corner
parameters), SIGNOFF_NETLIST (the 15 leaf cells), SIGNOFF_DIR (its run folder) and
SIGNOFF_CORNER / _VDD set. Every deck it writes includes those two files, the levels above
(spice/ring4.sp, spice/tro.sp, spice/sucil_ana.sp) and the kit cells that this level and the
bench use; ngspice runs in SIGNOFF_DIR with this script's own .spiceinit, one thread, trap, and
one fixed step setting (STEP, 200 points an output cycle) for every run that feeds a figure.

Steps, at N = 12 (250 MHz reference, 3.0 GHz output):
 1. Operating point on transistors. Free runs of the whole deck with pump and injection off and
    vctrl held by the filter's preset switch (pre, vpre): three vctrl values around the
    corner's guess, then the root of the quadratic through them, refined by the check runs of
    step 2 until the ring's frequency is within FREQ_TOL of 3.0 GHz. Each free run steps the DCDL code once a
    reference cycle, so the same runs time the DCDL: the samp edge (the injection pulse's
    centre) after each reference edge, for each code.
 2. Injection timing. In lock the PFD lines the divider's edge (fb) up with the buffered
    reference, so the reference edge that balances the PFD is known from the free run's fb
    edges; the multiplexer selection and DCDL code are then chosen so that the pulse centre
    lands on a zero crossing of the main ring's stage-1 differential output (the ring has a
    lock point every half period). A check run at that selection and at the solved vctrl, codes
    on either side of the choice, gives the exact crossing times and the frequency; check runs
    repeat until both hold (a selection 12 steps away counts as the same). The transistor
    sampler's decisions in the last one are printed against the measured crossings
    (sampler_agree, sampler_flip); they are not a pass condition.
 3. Step check: the last check run again at half the step; the frequency must move < 1e-4
    (printed as step_halving_ok).
 4. Settled run: the whole deck from the same start (.ic of the rings and the divider, vctrl
    preset), with the reference moved by REF_SHIFT against the balanced timing; at T_ON the
    preset opens and pump and injection turn on; the run goes on until the drift over the last
    10 reference cycles can be judged. Its last 10 reference cycles give the figures.

Figures are printed as `name = number`. Any failed simulation, an error in a log, or a figure
that can't be measured ends the script with a non-zero exit after saying why.
"""

import argparse
import concurrent.futures
import math
import os
import re
import resource
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as M  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT_NETLIST = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "asap7", "netlist",
                           "asap7sc7p5t_28_R.sp")

# ---- frequency plan ----
F_REF = 250e6
N_DIV = 12
F_OUT = N_DIV * F_REF
T_REF = 1 / F_REF
T_OUT = 1 / F_OUT
POINTS = 200                       # points an output cycle: spur and timing need 200
STEP = T_OUT / POINTS              # the one step setting (max step) of every run: 1.667 ps
FREQ_TOL = 1e-4                    # operating point: |f / 3.0 GHz - 1| below this
HALVING_TOL = 1e-4                 # frequency move allowed when the step is halved
REF_SHIFT = 25e-12                 # reference moved against its balanced timing (start error)
T_ON = 7e-9                        # loop closes near here (at mid reference period), after the
                                   # rings have settled from their start
SETTLE_CYCLES = 20                 # reference cycles after T_ON in the settled run
N_LAST = 10                        # cycles judged at the end
# Corners at which this cut runs the whole transistor loop. At ss and ff the bench stops with an
# error and says so: the whole transistor flow takes about an hour of wall time a corner here, and
# the architecture's two-run path (behavioural oscillator and divider fitted at the corner, plus
# ten reference cycles on transistors) is not built yet. Their rows stand in signoff/pending.
RUN_CORNERS = ("tt",)
JOBS = int(os.environ.get("SUCIL_JOBS", "3"))   # ngspice processes at once (one thread each)

LEAF = ["dcell", "capbank", "injsw", "repbias", "phbuf", "pmux", "div", "fcnt", "pfd", "cp",
        "lpf", "pgen", "dcdl", "sampler", "phsnap"]
KIT_CELLS = ["INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R"]   # from the kit's .sp unless signoff has them
# The 24 fabric drivers come from the kit's own schematic netlist (.cdl: the same transistors, no
# layout parasitics): from the extracted .sp they made every transient ~5x slower (0.5 ns of the
# deck at tt with phsnap's stand-in: 52 s with the .sp drivers, 10 s with the .cdl ones;
# doc/notes/loop-cost.md).
KIT_CELLS_CDL = ["BUFx4_ASAP7_75t_R"]
KIT_CDL = KIT_NETLIST[:-3] + ".cdl"

# ---- the oscillator's ports, as tro.sp's header gives them (ring 0 is the main ring) ----
MAIN_P, MAIN_N = 0, 12             # tro ports of the main ring's stage-1 outp / outn
MAIN_PORT = 0                      # an IP output on the main ring (spur_main)
AUX_PORT = 4                       # an IP output on an auxiliary ring (spur_aux): ring 1, stage 1

# ---- per-corner starting points (band code and vctrl guess for 3.0 GHz) ----
GUESS = {"tt": (3, 0.34), "ss": (1, 0.33), "ff": (12, 0.34)}
VCTRL_WINDOW = (0.26, 0.42)        # vctrl where the rings run (doc/osc-design.md: 0.24 to 0.42 V)

# The start state. A DC operating point of the whole deck did not converge here (gmin and
# source stepping and optran all failed; doc/notes/loop-start.md), so each run starts (uic)
# from the operating point of the same deck with these blocks as stand-ins, held at the rings'
# start; the stand-ins' own inner nodes are left out, and each real block starts from its
# recipe (div, pmux) or settles in the first tens of picoseconds (gates, flops).
OP_STANDINS = {"dcdl", "pgen", "sampler", "pmux", "div", "pfd", "phsnap"}
STANDIN_INSTANCES = {"dcdl": "xdl", "pgen": "xpg", "sampler": "xsa", "pmux": "xmux",
                     "div": "xdiv", "pfd": "xpfd", "phsnap": "xps"}

CODE_BITS = 5
SEL_COUNT = 24


class BenchError(RuntimeError):
    """A simulation failed or a figure could not be measured: the bench exits non-zero."""


# =============================================================================================
# netlist preparation

def subckt_blocks(text):
    """{name: text of '.subckt name ... .ends'} for every subcircuit in a SPICE text."""
    blocks = {}
    name, lines = None, []
    for line in text.splitlines():
        low = line.strip().lower()
        if name is None and low.startswith(".subckt"):
            name, lines = line.split()[1], [line]
        elif name is not None:
            lines.append(line)
            if low.startswith(".ends"):
                blocks[name] = "\n".join(lines)
                name = None
    return blocks


def kit_cells(names, kit_text, defined):
    """SPICE text of the kit cells in names (and the parasitic subcircuits they call) that are
    not already in `defined`."""
    blocks = subckt_blocks(kit_text)
    out, seen = [], set(defined)

    def add(name):
        if name in seen:
            return
        if name not in blocks:
            raise BenchError(f"kit cell {name} is not in {KIT_NETLIST}")
        seen.add(name)
        body = "\n".join(blocks[name].splitlines()[1:])
        for dep in re.findall(r"\bPM_[A-Za-z0-9_]+%\w+", body):  # its parasitic subcircuits
            if not re.match(r"\s*x", dep) and dep != name:
                add(dep)
        out.append(osdi_devices(blocks[name]))

    for n in names:
        add(n)
    return "\n\n".join(out) + "\n"


def osdi_devices(block):
    """Kit cell text with its MOSFETs as OSDI instances (N prefix, no W: the fin count sets
    it), as signoff writes the kit cells that it supplies."""
    out = []
    for line in block.splitlines():
        if line[:1] and line[0] in "mM":
            line = "N" + line
            line = re.sub(r"\s+[wW]=\S+", "", line)
        out.append(line)
    return "\n".join(out)


def cdl_cells(names, cdl_text):
    """SPICE text of kit cells taken from the kit's CDL netlist, with the port order of its
    .sp netlist (VSS VDD inputs output for these cells) and OSDI instances (N prefix, no W)."""
    out = []
    for name in names:
        m = re.search(r"^\.SUBCKT\s+" + re.escape(name) + r"\s+(.*?)\n(.*?)^\.ENDS",
                      cdl_text, re.S | re.M | re.I)
        if not m:
            raise BenchError(f"kit cell {name} is not in {KIT_CDL}")
        pins = m.group(1).split()
        order = ["VSS", "VDD"] + [p for p in pins if p not in ("VSS", "VDD", "Y")] + ["Y"]
        if sorted(order) != sorted(pins):
            raise BenchError(f"{name}: unexpected pins {pins} in {KIT_CDL}")
        lines = [f".subckt {name} " + " ".join(order)]
        for line in m.group(2).splitlines():
            w = line.split()
            if not w or w[0].startswith("*"):
                continue
            if w[0][0] not in "mM":
                raise BenchError(f"{name}: unexpected line in {KIT_CDL}: {line}")
            lines.append(" ".join(["N" + w[0]] + [x for x in w[1:]
                                                  if not x.lower().startswith("w=")]))
        lines.append(f".ends {name}")
        out.append("\n".join(lines))
    return "\n\n".join(out) + "\n"


def drop_subckts(text, names):
    """text with the top-level subcircuits in names removed (for behavioural stand-ins)."""
    out, skip = [], False
    for line in text.splitlines():
        low = line.strip().lower()
        w = line.split()
        if not skip and low.startswith(".subckt") and len(w) > 1 and w[1] in names:
            skip = True
            continue
        if skip:
            if low.startswith(".ends"):
                skip = False
            continue
        out.append(line)
    return "\n".join(out) + "\n"


SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi {osdi}
setcs sourcepath = ( $sourcepath '{root}' )
"""


class Setup:
    """The corner, the run folder and the netlist files that every deck includes."""

    def __init__(self, behav=()):
        try:
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.dir = os.environ["SIGNOFF_DIR"]
            self.corner = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
        except KeyError as e:
            raise BenchError(f"{e.args[0]} is not set: run through signoff") from None
        for p in (self.header, self.netlist):
            if not os.path.isfile(p):
                raise BenchError(f"{p}: no such file")
        self.behav = set(behav)
        unknown = {b for b in self.behav
                   if not os.path.isfile(os.path.join(ROOT, "benches", "behav", b + ".sp"))}
        if unknown:
            raise BenchError(f"--behav: no stand-in for {sorted(unknown)}")
        os.makedirs(self.dir, exist_ok=True)
        osdi = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "asap7", "models", "osdi",
                            "bsimcmg.osdi")
        if not os.path.isfile(osdi):
            raise BenchError(f"{osdi}: no such file")
        with open(os.path.join(self.dir, ".spiceinit"), "w") as f:
            f.write(SPICEINIT.format(osdi=osdi, root=ROOT))
        cells = open(self.netlist).read()
        defined = set(subckt_blocks(cells))
        inside_tro = {"dcell", "capbank", "injsw"} if "tro" in self.behav else set()
        missing = [c for c in LEAF if c not in defined and c not in self.behav | inside_tro]
        if missing:
            raise BenchError(f"{self.netlist} lacks the leaf cells {missing}")
        kit = os.path.join(self.dir, "kit_cells.spice")
        self.includes = [self.header]
        if self.behav:
            filtered = os.path.join(self.dir, "cells_kept.spice")
            with open(filtered, "w") as f:
                f.write(drop_subckts(cells, self.behav))
            self.includes.append(filtered)
            for b in sorted(self.behav):
                self.includes.append(os.path.join(ROOT, "benches", "behav", b + ".sp"))
        else:
            self.includes.append(self.netlist)
        for kit_file in (KIT_NETLIST, KIT_CDL):
            if not os.path.isfile(kit_file):
                raise BenchError(f"{kit_file}: no such file")
        with open(kit, "w") as f:
            f.write("* kit cells used by sucil_ana and the bench, from " + KIT_NETLIST + "\n")
            f.write(kit_cells(KIT_CELLS, open(KIT_NETLIST).read(), defined))
            f.write("* fabric drivers from the kit's schematic netlist " + KIT_CDL + "\n")
            f.write(cdl_cells(KIT_CELLS_CDL, open(KIT_CDL).read()))
        self.includes.append(kit)
        self.includes_op = self.includes_for(cells, self.behav | OP_STANDINS, kit)
        levels = ["sucil_ana"] if "tro" in self.behav else ["tro", "sucil_ana"]  # tro has ring4
        for lv in levels:
            p = os.path.join(ROOT, "spice", lv + ".sp")
            if not os.path.isfile(p):
                raise BenchError(f"{p}: no such file")
            self.includes.append(p)
            self.includes_op.append(p)

    def includes_for(self, cells, behav, kit):
        """Header, the netlist less the blocks in behav, their stand-ins, the kit cells: the
        files of the start-state deck (levels above are added by the caller)."""
        kept = os.path.join(self.dir, "cells_op.spice")
        with open(kept, "w") as f:
            f.write(drop_subckts(cells, behav))
        return ([self.header, kept]
                + [os.path.join(ROOT, "benches", "behav", b + ".sp") for b in sorted(behav)]
                + [kit])


# =============================================================================================
# decks

def pwl_logic(steps, vdd, edge=20e-12):
    """PWL(...) text of a logic signal: steps = [(t, level 0/1), ...], first at t = 0."""
    pts = [(0.0, steps[0][1] * vdd)]
    level = steps[0][1]
    for t, b in steps[1:]:
        if b == level:
            continue
        pts.append((t, level * vdd))
        pts.append((t + edge, b * vdd))
        level = b
    return "PWL(" + " ".join(f"{t:.6e} {v:.4g}" for t, v in pts) + ")"


def pwl_clock(rise_times, vdd, t_end, edge=20e-12, high=T_REF / 2):
    """PWL(...) of a clock that rises at each of rise_times and falls `high` later."""
    pts = [(0.0, 0.0)]
    for r in rise_times:
        pts += [(r, 0.0), (r + edge, vdd), (r + high, vdd), (r + high + edge, 0.0)]
    pts.append((max(t_end, pts[-1][0] + edge), 0.0))
    return "PWL(" + " ".join(f"{t:.6e} {v:.4g}" for t, v in pts) + ")"


def bits(value, n):
    return [(value >> k) & 1 for k in range(n)]


# vectors saved by every run, in this order (columns of its wrdata file after time)
SAVE = [("ref", "v(refp)"), ("main", f"v(ph{MAIN_PORT})"), ("aux", f"v(ph{AUX_PORT})"),
        ("s1p", f"v(xana.r{MAIN_P})"), ("s1n", f"v(xana.r{MAIN_N})"), ("gb", "v(xana.gb)"),
        ("samp", "v(xana.samp)"), ("fb", "v(xana.fb)"), ("refi", "v(xana.refi)"),
        ("vctrl", "v(vctrl)"), ("q", "v(q)"), ("idd", "i(vdd)")]


FLOAT_V = 0.08                     # settled mean of an off capbank unit's floating node (V)


def capbank_ic(band, vdd, vctrl):
    """.ic of the floating node under each OFF capbank unit (tro > ring4 > capbank n0..n3).

    An off unit's node hangs on its capacitor and an off switch: the operating point leaves it
    near 0 V, and in the transient it climbs over microseconds (the switch conducts backwards
    whenever the node swings below vss) while the ring's frequency creeps by ~3e-4 (free runs at
    tt, doc/notes/loop-capbank-float.md). Starting it on its settled path (mean FLOAT_V,
    following its output's start value through the unit's capacitor) keeps the free runs and
    the settled run on one frequency."""
    m, a = (vdd + vctrl) / 2, 0.4 * (vdd - vctrl)
    w = []
    for r in range(3):
        for st in range(1, 5):
            pp = (4 * r + 3 * (st - 1)) % 24
            for pol, port in (("p", pp), ("n", (pp + 12) % 24)):
                v0 = m - a * math.sin(2 * math.pi * port / 24)
                for i, b in enumerate(bits(band, 4)):
                    if not b:
                        w.append(f"v(xana.xtro.xr{r}.xb{st}{pol}.n{i})="
                                 f"{FLOAT_V + 0.9 * (v0 - m):.4f}")
    return [".ic " + " ".join(w[k:k + 8]) for k in range(0, len(w), 8)]


def pmux_ic(vdd, code):
    """pmux.sp's state for a select code c: rank A (Gray position, Johnson group) and rank B
    (one-hot enables), each bit with its complement and master (an operating point follows)."""
    s = bits(code, 5)
    a = {"ag1": s[1] ^ s[2], "ag0": s[1] ^ s[0], "aj2": s[4] | (s[3] & s[2]),
         "aj1": ((1 - s[4]) & s[3]) | (s[4] & (1 - s[2])), "aj0": (1 - s[4]) & (s[3] | s[2])}
    g = code // 4
    p = code % 4 if g % 2 == 0 else 3 - code % 4
    b = {f"ep{k}": int(k == p) for k in range(4)}
    b.update({f"eg{k}": int(k == g) for k in range(6)})
    x = "xana.xmux"
    w = []
    for name, v in list(a.items()) + list(b.items()):
        w += [f"v({x}.{name})={v * vdd:.4g}", f"v({x}.{name}b)={(1 - v) * vdd:.4g}",
              f"v({x}.m{name})={v * vdd:.4g}", f"v({x}.m{name}b)={(1 - v) * vdd:.4g}"]
    return [".ic " + " ".join(w[k:k + 8]) for k in range(0, len(w), 8)]


def ic_dict(lines):
    """{node: value} from .ic lines of v(node)=value words."""
    out = {}
    for line in lines:
        for w in line.split()[1:]:
            m = re.fullmatch(r"v\((\S+)\)=(\S+)", w)
            if not m:
                raise BenchError(f"unreadable .ic word {w!r}")
            out[m.group(1)] = float(m.group(2))
    return out


def ic_lines(setup, vctrl, band, sel, rings_only=False):
    """.ic of the rings, the capbanks' floating nodes, the divider and the multiplexer: the
    start that every run shares (rings_only: the first two, for the start-state deck)."""
    if "tro" in setup.behav:
        lines = [".ic v(xana.xtro.x1)=0.5 v(xana.xtro.x2)=0 v(xana.xtro.x3)=0 v(xana.xtro.x4)=0"]
    else:
        lines = tro_ic(setup.vdd, vctrl) + capbank_ic(band, setup.vdd, vctrl)
    if rings_only:
        return lines
    if "div" not in setup.behav:
        lines = lines + div_ic(setup.vdd)
    if "pmux" not in setup.behav:
        lines = lines + pmux_ic(setup.vdd, sel)
    return lines


# Start recipes from the blocks' headers (spice/tro.sp, spice/div.sp); filled in as they land.
def tro_ic(vdd, vctrl):
    """tro.sp's start recipe: each phase at its value on the running waveform when ph0 crosses
    upward, so every ring starts at its place in the phase map."""
    m, a = (vdd + vctrl) / 2, 0.4 * (vdd - vctrl)
    return [".ic " + " ".join(f"v(xana.r{k})={m - a * math.sin(2 * math.pi * k / 24):.5f}"
                              for k in range(24))]



DIV_START = 6                      # divider count preset: fb rises at the 7th input edge


def div_ic(vdd, count=DIV_START, n=N_DIV):
    """div.sp's start recipe: count bits (slaves and masters) set to `count`, the output flop to
    1 when 3 <= count <= N-1."""
    x = "xana.xdiv"
    w = []
    for i, b in enumerate(bits(count, 4)):
        w += [f"v({x}.c{i})={b * vdd:.4g}", f"v({x}.c{i}b)={(1 - b) * vdd:.4g}",
              f"v({x}.m{i})={b * vdd:.4g}"]
    o = 1 if 3 <= count <= n - 1 else 0
    w += [f"v(xana.fb)={o * vdd:.4g}", f"v({x}.outb)={(1 - o) * vdd:.4g}",
          f"v({x}.mo)={o * vdd:.4g}"]
    return [".ic " + " ".join(w)]


def deck(setup, title, tstop, *, vpre, band, sel, codes, ref_rises, pre, cp_en, inj_en,
         rst_n, step=STEP, out="out.txt", start=None, op_only=False):
    """The bench around sucil_ana: supplies, reference through kit inverters, codes and
    controls through 1 kohm, 10 fF after each fabric driver; saves SAVE to `out`.
    codes: [(t, code), ...] for the DCDL (first at t = 0); pre, cp_en, inj_en, rst_n:
    [(t, 0/1), ...]."""
    vdd = setup.vdd
    L = [f"* SUCIL loop bench: {title} ({setup.corner})"]
    L += [f".include {p}" for p in (setup.includes_op if op_only else setup.includes)]
    L.append(f"* supplies: vdd feeds the IP alone; vddf the fabric drivers; vdb the bench's drivers")
    L.append("Vdd vdd 0 {vdd}")
    L.append("Vddf vddf 0 {vdd}")
    L.append("Vdb vdb 0 {vdd}")
    L.append("* reference: PWL source, then two kit inverters on the bench supply (real edges)")
    L.append(f"Vref refs 0 {pwl_clock(ref_rises, vdd, tstop)}")
    L.append("Xr1 0 vdb refs ra INVx1_ASAP7_75t_R")
    L.append("Xr2 0 vdb ra refp INVx2_ASAP7_75t_R")
    L.append("Cw_ra ra 0 {cwire}")
    L.append("Cw_refp refp 0 {cwire}")
    L.append("* static codes and controls, each through 1 kohm")
    static = {}
    for k, b in enumerate(bits(band, 4)):
        static[f"b{k}"] = b
    for k, b in enumerate(bits(sel, 5)):
        static[f"s{k}"] = b
    for k, b in enumerate(bits(N_DIV, 4)):
        static[f"n{k}"] = b
    static["lim_en"] = 0
    static["kick1"] = 0
    static["kick2"] = 0
    static["fcnt_en"] = 0
    for name, b in static.items():
        L.append(f"V{name} {name}_s 0 {b * vdd:.4g}")
        L.append(f"R{name} {name}_s {name} 1k")
    for k in range(CODE_BITS):
        steps = [(t, (c >> k) & 1) for t, c in codes]
        L.append(f"Vd{k} d{k}_s 0 {pwl_logic(steps, vdd)}")
        L.append(f"Rd{k} d{k}_s d{k} 1k")
    for name, steps in (("pre", pre), ("cp_en", cp_en), ("inj_en", inj_en), ("rst_n", rst_n)):
        L.append(f"V{name} {name}_s 0 {pwl_logic(steps, vdd)}")
        L.append(f"R{name} {name}_s {name} 1k")
    L.append(f"Vvpre vpre 0 {vpre:.6f}")
    L.append("* loads: 10 fF after each fabric driver; cwire on every net this level wires")
    for k in range(24):
        L.append(f"Cf{k} ph{k} 0 10f")
    port_nets = (["vctrl", "q", "fcnt_q"] + [f"q{k}" for k in range(24)]
                 + [f"b{k}" for k in range(4)] + [f"s{k}" for k in range(5)]
                 + [f"d{k}" for k in range(5)] + [f"n{k}" for k in range(4)]
                 + ["cp_en", "inj_en", "lim_en", "pre", "rst_n", "kick1", "kick2", "fcnt_en"])
    for n in port_nets:
        L.append(f"Cw_{n} {n} 0 {{cwire}}")
    ph = " ".join(f"ph{k}" for k in range(24))
    qs = " ".join(f"q{k}" for k in range(24))
    L.append(f"Xana refp {ph} vctrl b0 b1 b2 b3 s0 s1 s2 s3 s4 d0 d1 d2 d3 d4 n0 n1 n2 n3")
    L.append(f"+ cp_en inj_en lim_en pre vpre rst_n kick1 kick2 q {qs} fcnt_en fcnt_q")
    L.append("+ vdd vddf 0 sucil_ana")
    L.append(".option method=trap")
    if op_only:
        L += ic_lines(setup, vpre, band, sel, rings_only=True)
        L.append(".control")
        L.append("op")
        L.append(f"print all > {out}")
        L.append(".endc")
    else:
        if start is None:
            raise BenchError("a transient deck needs its start state")
        ics = dict(start)
        ics.update(ic_dict(ic_lines(setup, vpre, band, sel)))
        items = list(ics.items())
        L += [".ic " + " ".join(f"v({n})={v:.6g}" for n, v in items[k:k + 6])
              for k in range(0, len(items), 6)]
        L.append(f".tran {step:.6e} {tstop:.6e} 0 {step:.6e} uic")
        L.append(".save " + " ".join(v for _, v in SAVE))
        L.append(".control")
        L.append("set wr_vecnames")
        L.append("set wr_singlescale")
        L.append("run")
        L.append(f"wrdata {out} " + " ".join(v for _, v in SAVE))
        L.append(".endc")
    L.append(".end")
    return "\n".join(L) + "\n"


# =============================================================================================
# running ngspice

LOG_BAD = re.compile(r"error|abort|timestep too small|singular matrix|interrupted|"
                     r"cannot|not found|unknown|fatal|failed", re.I)
LOG_OK = re.compile(r"^\s*(warning: .*no. of iterations|note: )", re.I)


def check_log(log_path, tstop, data_path):
    """Raise BenchError if the log shows any error or the data stops short of tstop."""
    text = open(log_path, errors="replace").read()
    bad = [ln for ln in text.splitlines() if LOG_BAD.search(ln) and not LOG_OK.search(ln)]
    if bad:
        raise BenchError(f"{log_path}: " + " | ".join(bad[:5]))
    data = M.read_wrdata(data_path)
    t = next(iter(data.values()))
    if t[-1] < tstop * (1 - 1e-6):
        raise BenchError(f"{data_path}: ends at {t[-1]:.4g} s, before {tstop:.4g} s")
    return data


def run_decks(setup, jobs):
    """Run [(name, deck text, tstop)] with at most JOBS ngspice at once; return {name: data},
    data = {key of SAVE: array, 't': time}."""
    def one(job):
        name, text, tstop = job
        dpath = os.path.join(setup.dir, name + ".sp")
        out = name + ".txt"
        text = text.replace("wrdata out.txt", f"wrdata {out}")
        with open(dpath, "w") as f:
            f.write(text)
        log = os.path.join(setup.dir, name + ".log")
        t0 = time.time()
        with open(log, "w") as lf:
            rc = subprocess.run(["ngspice", "-b", dpath], cwd=setup.dir, stdout=lf,
                                stderr=subprocess.STDOUT).returncode
        if rc != 0:
            raise BenchError(f"ngspice exited {rc} on {dpath}; see {log}")
        raw = check_log(log, tstop, os.path.join(setup.dir, out))
        cols = list(raw.values())
        if len(cols) != len(SAVE) + 1:
            raise BenchError(f"{out}: {len(cols)} columns, expected {len(SAVE) + 1}")
        data = {"t": cols[0]}
        for (key, _), col in zip(SAVE, cols[1:]):
            data[key] = col
        print(f"# run {name}: {time.time() - t0:.0f} s wall", flush=True)
        return name, data

    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, min(JOBS, len(jobs)))) as ex:
        for name, data in ex.map(one, jobs):
            results[name] = data
    return results


# =============================================================================================
# measurements on a run

def edges(d, key, vdd, edge="rise"):
    return M.crossings(d["t"], d[key], vdd / 2, edge)


def stage1_zc(d):
    """Zero crossings (both directions) of the main ring's stage-1 differential output."""
    diff = d["s1p"] - d["s1n"]
    return np.sort(np.concatenate([M.crossings(d["t"], diff, 0.0, "rise"),
                                   M.crossings(d["t"], diff, 0.0, "fall")]))


def ring_freq(d, t_from):
    return M.frequency_hz(d["t"], d["s1p"] - d["s1n"], 0.0, t_from)


def parse_print_all(path):
    """{name: value} from ngspice's `print all` after an operating point."""
    if not os.path.isfile(path):
        raise BenchError(f"{path}: no such file")
    out = {}
    for line in open(path, errors="replace"):
        m = re.fullmatch(r"\s*(\S+)\s+=\s+(\S+)\s*", line)
        if m:
            try:
                out[m.group(1)] = float(m.group(2))
            except ValueError:
                raise BenchError(f"{path}: unreadable value in {line.strip()!r}") from None
    return out


def nearest_offset(times, targets, half):
    """For each time, (nearest target - time), using targets (sorted); |result| <= half is
    checked."""
    k = np.clip(np.searchsorted(targets, times), 1, len(targets) - 1)
    before, after = targets[k - 1], targets[k]
    near = np.where(times - before <= after - times, before, after)
    off = near - times
    if np.any(np.abs(off) > half * 1.01):
        raise BenchError("a zero crossing is missing near a sample time")
    return off


def circular_mean(x, period):
    """Mean of values known modulo `period`, in [-period/2, period/2): the angle of the mean
    phasor, so that -period/2 + e and period/2 - e average to period/2, not to 0."""
    z = np.mean(np.exp(2j * np.pi * np.asarray(x, dtype=float) / period))
    if abs(z) < 0.5:
        raise BenchError("offsets spread over the whole period: no mean timing")
    return float(np.angle(z) / (2 * np.pi) * period)


def wrap(x, period):
    """x wrapped into [-period/2, period/2)."""
    return (np.asarray(x) + period / 2) % period - period / 2


# =============================================================================================
# the bench

class Loop:
    def __init__(self, setup):
        self.s = setup
        self.vdd = setup.vdd
        self.band, self.v_guess = GUESS.get(setup.corner, GUESS["tt"])
        self.t_free = 22e-9                    # free run: 6 reference edges
        self.t_from = 10e-9                    # frequency measured after the start settles
        self.ref0 = 1e-9                       # free runs: first reference edge
        self.runs = 0
        self.timing = {}                       # code -> list of (samp - ref pin) delays
        self.starts = {}                       # vpre -> start state

    # ---- start state ----
    def start_state(self, vpre):
        """{node: volts} to start a run at this vpre: the operating point of the deck with
        OP_STANDINS as stand-ins, held at the rings' start, less the stand-ins' inner nodes."""
        key = round(vpre, 9)
        if key in self.starts:
            return self.starts[key]
        name = f"start{len(self.starts)}"
        text = deck(self.s, name, 0.0, vpre=vpre, band=self.band, sel=0, codes=[(0.0, 0)],
                    ref_rises=[1e-9], pre=[(0, 1)], cp_en=[(0, 0)], inj_en=[(0, 0)],
                    rst_n=[(0, 0)], out=name + ".op", op_only=True)
        path = os.path.join(self.s.dir, name + ".sp")
        with open(path, "w") as f:
            f.write(text)
        log = os.path.join(self.s.dir, name + ".log")
        with open(log, "w") as lf:
            rc = subprocess.run(["ngspice", "-b", path], cwd=self.s.dir, stdout=lf,
                                stderr=subprocess.STDOUT).returncode
        if rc != 0:
            raise BenchError(f"ngspice exited {rc} on {path}; see {log}")
        text = open(log, errors="replace").read()
        if re.search(r"gmin stepping failed|source stepping failed|Transient op|"
                     r"could not be simulated|error", text, re.I):
            raise BenchError(f"start-state operating point failed; see {log}")
        values = parse_print_all(os.path.join(self.s.dir, name + ".op"))
        drop = tuple(f"xana.{STANDIN_INSTANCES[b]}." for b in OP_STANDINS)
        state = {n: v for n, v in values.items()
                 if "#" not in n and not n.startswith(drop) and not n.startswith("n.")}
        if len(state) < 100:
            raise BenchError(f"{name}: only {len(state)} node voltages in the operating point")
        # phbuf's coupling capacitor (Cc from the ring phase to its self-biased gate g): the
        # operating point charges it to (start value - threshold); running, it holds
        # (mean - threshold). Moving g by the phase's start offset from the mean starts it there.
        m, a = (self.vdd + vpre) / 2, 0.4 * (self.vdd - vpre)
        for k in range(24):
            g = f"xana.xpb{k}.g"
            if g not in state:
                raise BenchError(f"{name}: no node {g} (phbuf's self-biased gate) in the "
                                 "operating point")
            state[g] += (m - a * math.sin(2 * math.pi * k / 24)) - m
        self.starts[key] = state
        return state

    # ---- free runs (pump and injection off, vctrl held at vpre) ----
    def free_deck(self, name, vpre, codes, sel=0, ref0=None, step=STEP, tstop=None):
        ref0 = self.ref0 if ref0 is None else ref0
        tstop = tstop or self.t_free
        rises = [ref0 + k * T_REF for k in range(int((tstop - ref0) / T_REF) + 1)]
        # one code a reference cycle, switched at mid period
        steps = [(0.0, codes[0])] + [(ref0 + (k + 0.5) * T_REF, c) for k, c in
                                     enumerate(codes[1:])]
        text = deck(self.s, name, tstop, vpre=vpre, band=self.band, sel=sel, codes=steps,
                    ref_rises=rises, pre=[(0, 1)], cp_en=[(0, 0)], inj_en=[(0, 0)],
                    rst_n=[(0, 0)], step=step, start=self.start_state(vpre))
        return (name, text, tstop)

    def record_timing(self, d, codes, src0):
        """samp edge - reference pin edge for each code used, from a free run whose reference
        source first rises at src0."""
        ref = edges(d, "ref", self.vdd)
        samp = edges(d, "samp", self.vdd)
        refi = edges(d, "refi", self.vdd)
        for k, c in enumerate(codes):
            if k >= ref.size:
                break
            after = samp[samp > ref[k]]
            if after.size == 0 or after[0] - ref[k] > T_REF / 2:
                raise BenchError(f"no samp edge after reference edge {k}")
            self.timing.setdefault(c, []).append(after[0] - ref[k])
        ai = refi[refi > ref[0]]
        self.d_in = float(ai[0] - ref[0])
        # the bench's driver: PWL source rise (its mid-point) to the reference pin
        mid = src0 + 10e-12                     # the source edge's mid-point (20 ps edges)
        self.d_drv = float(ref[ref > mid][0] - mid)

    def solve(self):
        """The first three free runs (vctrl around the guess, in parallel): the ring's frequency
        at each, and the DCDL timed on transistors (each run steps the code once a reference
        cycle). The operating point itself is refined by the check runs (run())."""
        code_sets = [[0, 31, 16, 8, 4, 2], [1, 24, 12, 20, 28, 6], [3, 5, 9, 17, 10, 22]]
        dv = 0.01
        vs = [self.v_guess - dv, self.v_guess, self.v_guess + dv]
        jobs = [self.free_deck(f"free{i}", v, code_sets[i]) for i, v in enumerate(vs)]
        res = run_decks(self.s, jobs)
        pts = []
        for i, v in enumerate(vs):
            d = res[f"free{i}"]
            pts.append((v, ring_freq(d, self.t_from)))
            self.record_timing(d, code_sets[i], self.ref0)
        for v, f in pts:
            print(f"# free run: vctrl = {v:.5f} V, f = {f / 1e9:.6f} GHz", flush=True)
        # the run nearest 3.0 GHz gives the divider-to-ring timing for the first choice
        near = min(range(3), key=lambda i: abs(pts[i][1] - F_OUT))
        self.free, self.free_sel = res[f"free{near}"], 0
        return pts

    @staticmethod
    def root(pts):
        """vctrl where the quadratic through the three points nearest 3.0 GHz crosses it."""
        near = sorted(pts, key=lambda p: abs(p[1] - F_OUT))[:3]
        v = np.array([p[0] for p in near])
        f = np.array([p[1] for p in near]) - F_OUT
        if len(set(np.round(v, 9))) < 3:
            raise BenchError("operating point: repeated vctrl values")
        a, b, c = np.polyfit(v, f, 2)
        lin = np.polyfit(v, f, 1)
        v_lin = -lin[1] / lin[0]
        if abs(a) < 1e-30:
            return float(v_lin)
        roots = np.roots([a, b, c])
        roots = [r.real for r in roots if abs(r.imag) < 1e-12]
        if not roots:
            return float(v_lin)
        return float(min(roots, key=lambda r: abs(r - v_lin)))

    # ---- injection timing ----
    def code_delay(self):
        """Mean samp delay (from the reference pin) for each measured code; fills the rest by a
        least-squares fit on the code's bits (binary-weighted line) and says so."""
        meas = {c: float(np.mean(v)) for c, v in self.timing.items()}
        codes = sorted(meas)
        A = np.array([[1.0] + bits(c, CODE_BITS) for c in codes])
        y = np.array([meas[c] for c in codes])
        w, *_ = np.linalg.lstsq(A, y, rcond=None)
        table = {}
        for c in range(2 ** CODE_BITS):
            table[c] = meas.get(c, float(np.dot([1.0] + bits(c, CODE_BITS), w)))
        self.dcdl_fit_res = float(np.max(np.abs(A @ w - y)))
        return table, meas

    def choose(self, d, sel_now, table):
        """(sel, code, error) that put the pulse centre nearest a stage-1 zero crossing when
        the PFD is balanced (buffered reference edge on the fb edge)."""
        fb = edges(d, "fb", self.vdd)
        zc = stage1_zc(d)
        fb = fb[(fb > self.t_from) & (fb < zc[-1] - T_REF / 2)]
        if fb.size == 0:
            raise BenchError("free run: no fb edge after the start settled")
        best = None
        for sel in range(SEL_COUNT):
            shift = (sel - sel_now) * T_OUT / 24      # a later phase to the divider: fb later
            for c in range(2 ** CODE_BITS):
                centre = fb + shift - self.d_in + table[c]
                err = circular_mean(nearest_offset(centre, zc, T_OUT / 2), T_OUT / 2)
                score = abs(err) + 1e-3 * abs(c - 15.5) * 1e-12
                if best is None or score < best[0]:
                    best = (score, sel, c, err)
        return best[1], best[2], best[3]

    def ref_for(self, d, shift=0.0):
        """Reference pin rising edges that balance the PFD against this run's fb edges,
        moved by `shift`, extended over the whole of a settled run."""
        fb = edges(d, "fb", self.vdd)
        fb = fb[fb > self.t_from]
        if fb.size == 0:
            raise BenchError("no fb edge to place the reference on")
        pin = fb[0] - self.d_in + shift
        src = pin - self.d_drv - 10e-12         # where the source's 20 ps rise must start
        # first source edge of the run between 1 and 5 ns, on the same grid
        return src - math.floor((src - 1e-9) / T_REF) * T_REF

    def run(self):
        """Operating point, injection timing, step check and the settled run (see the top)."""
        t_start = time.time()
        pts = self.solve()
        table, meas = self.code_delay()
        print(f"# DCDL: {len(meas)} codes timed on transistors, delay {table[0] * 1e12:.2f} to "
              f"{table[31] * 1e12:.2f} ps from the reference pin to samp; bit-fit residual "
              f"{self.dcdl_fit_res * 1e12:.2f} ps", flush=True)
        sel, code, err = self.choose(self.free, 0, table)
        print(f"# predicted: sel = {sel}, code = {code}, error {err * 1e12:+.2f} ps", flush=True)
        # Check runs, one at a time: at the root of the frequency points and at the chosen
        # selection, codes either side of the choice, then the choice. Each one both refines
        # the operating point (its frequency) and gives the exact crossing times at that
        # selection. It ends when the frequency is within FREQ_TOL and the choice holds.
        it = 0
        while True:
            vsol = self.root(pts)
            if not VCTRL_WINDOW[0] <= vsol <= VCTRL_WINDOW[1]:
                raise BenchError(f"3.0 GHz needs vctrl = {vsol:.3f} V in band {self.band}, "
                                 f"outside {VCTRL_WINDOW}")
            lo, hi = max(code - 3, 0), min(code + 3, 31)
            check_codes = [lo, hi, code, lo]
            ref0 = self.ref_for(self.free, (sel - self.free_sel) * T_OUT / 24)
            name = f"check{it}"
            dc = run_decks(self.s, [self.free_deck(name, vsol, check_codes, sel=sel,
                                                   ref0=ref0)])[name]
            f = ring_freq(dc, self.t_from)
            self.record_timing(dc, check_codes, ref0)
            table, meas = self.code_delay()
            sel2, code2, err2 = self.choose(dc, sel, table)
            ferr = f / F_OUT - 1
            print(f"# check run {it}: vctrl = {vsol:.6f} V, f = {f / 1e9:.6f} GHz ({ferr:+.2e}); "
                  f"sel {sel} -> {sel2}, code {code} -> {code2}, error {err2 * 1e12:+.2f} ps",
                  flush=True)
            pts.append((vsol, f))
            self.free, self.free_sel = dc, sel
            # a selection half a turn away (12 steps) puts the pulse on the other zero crossing
            # of the same ring: the injection sees it alike, so the measured selection stands
            if abs(ferr) < FREQ_TOL and (sel2 - sel) % 12 == 0:
                break
            it += 1
            if it >= 4:
                raise BenchError(f"operating point: |f/3GHz - 1| = {abs(ferr):.2e}, selection "
                                 f"{sel} -> {sel2} after {it} check runs (limit {FREQ_TOL})")
            sel, code = sel2, code2
        self.vctrl, self.f_op, self.freq_err = vsol, f, ferr
        self.sampler_check(dc, check_codes)
        # settled run, and beside it the step check: the last check run again at half the step
        self.sel, self.code, self.pred_err = sel, code2, err2
        settle_ref0 = self.ref_for(dc, REF_SHIFT)
        half = self.free_deck("half", vsol, check_codes, sel=sel, ref0=ref0, step=STEP / 2)
        res = run_decks(self.s, [self.settle_deck(settle_ref0), half])
        self.settled = res["settled"]
        self.halving = ring_freq(res["half"], self.t_from) / self.f_op - 1
        self.wall = time.time() - t_start

    def sampler_check(self, d, codes):
        """The sampler's decision after each samp edge must match the sign of the stage-1
        differential at that instant, and flip between the codes either side of the choice."""
        samp = edges(d, "samp", self.vdd)
        samp = samp[samp > self.ref0]
        diff = d["s1p"] - d["s1n"]
        signs, qs = [], []
        for ts in samp[:len(codes)]:
            sign = float(np.interp(ts, d["t"], diff)) > 0
            tq = ts + T_REF / 4
            q = float(np.interp(tq, d["t"], d["q"])) > self.vdd / 2
            signs.append(sign)
            qs.append(q)
        self.samp_agree = sum(1 for a, b in zip(signs, qs) if a == b)
        self.samp_n = len(qs)
        self.samp_flip = int(len(qs) >= 2 and qs[0] != qs[1])
        print(f"# sampler: codes {codes[:len(qs)]}: q = {[int(x) for x in qs]}, waveform sign "
              f"= {[int(x) for x in signs]}", flush=True)

    # ---- settled run ----
    def settle_deck(self, ref0):
        # the loop closes at mid-period after the first reference edge past T_ON - T_REF/2:
        # the PFD's reset lifts, the preset opens, pump and injection turn on together
        k_on = math.ceil((T_ON - T_REF / 2 - ref0) / T_REF)
        self.t_on = t_on = ref0 + k_on * T_REF + T_REF / 2
        tstop = t_on + SETTLE_CYCLES * T_REF
        rises = [ref0 + k * T_REF for k in range(int((tstop - ref0) / T_REF) + 1)]
        on = [(0, 0), (t_on, 1)]
        text = deck(self.s, "settled", tstop, vpre=self.vctrl, band=self.band, sel=self.sel,
                    codes=[(0.0, self.code)], ref_rises=rises, pre=[(0, 1), (t_on, 0)],
                    cp_en=on, inj_en=on, rst_n=on, start=self.start_state(self.vctrl))
        return ("settled", text, tstop)

    # ---- figures ----
    def figures(self):
        d, vdd = self.settled, self.vdd
        ref = edges(d, "ref", vdd)
        out = edges(d, "main", vdd)
        ref_after = ref[ref > self.t_on]
        drift = M.lock_drift_ps(ref_after, out, N_LAST)
        fewest, most = M.cycles_per_ref(ref_after, out, N_LAST)
        # start error: output timing against the reference at the first edges after T_ON,
        # against its mean over the last 10 (both unwrapped as lock_drift_ps does)
        j = np.searchsorted(out, ref_after, side="left")
        ok = j < out.size
        r, jj = ref_after[ok], j[ok]
        u = (out[jj] - r) - (jj - jj[0] - N_DIV * np.arange(r.size)) * T_OUT
        start_err = abs(u[0] - np.mean(u[-N_LAST:])) * 1e12
        t1 = r[-1]
        t0 = r[-1 - N_LAST]
        sel = (d["t"] >= t0 - 2 * STEP) & (d["t"] <= t1 + 2 * STEP)
        spur_aux = M.spur_dbc(d["t"][sel], d["aux"][sel], F_REF, F_OUT)
        spur_main = M.spur_dbc(d["t"][sel], d["main"][sel], F_REF, F_OUT)
        # injection: centre of each pulse_b low against the nearest stage-1 zero crossing
        gf = edges(d, "gb", vdd, "fall")
        gr = edges(d, "gb", vdd, "rise")
        gf = gf[(gf > t0) & (gf < t1)]
        centres = []
        for f in gf:
            rr = gr[gr > f]
            if rr.size == 0 or rr[0] - f > T_OUT:
                raise BenchError("settled run: an injection pulse has no end")
            centres.append((f + rr[0]) / 2)
        zc = stage1_zc(d)
        inj = M.inj_err_ps(np.array(centres), zc)
        power = M.power_mw(d["t"], -d["idd"], vdd, t0, t1)
        samp = edges(d, "samp", vdd)
        samp = samp[(samp > t0) & (samp < t1)]
        samp_vs_centre = float(np.mean(samp[:len(centres)] - np.array(centres))) * 1e12 \
            if samp.size >= len(centres) else float("nan")
        return dict(drift=drift, fewest=fewest, most=most, start_err=start_err,
                    spur_aux=spur_aux, spur_main=spur_main, inj=inj, power=power,
                    samp_vs_centre=samp_vs_centre, vctrl_end=float(d["vctrl"][-1]))


def figure_lines(lp, fig, corner, behav):
    """The lines the bench prints, `name = number` (and # comments); cycles_per_ref twice,
    fewest then most."""
    out = []
    if behav:
        out.append(f"# STAND-INS USED (not the IP): {','.join(sorted(behav))}")
    out.append(f"# corner {corner}: band {lp.band}, N = {N_DIV}, step {STEP * 1e12:.4f} ps")
    out.append(f"vctrl_op_v = {lp.vctrl:.6f}")
    out.append(f"f_op_err = {lp.freq_err:.3e}")
    out.append(f"band_code = {lp.band}")
    out.append(f"sel_code = {lp.sel}")
    out.append(f"dcdl_code = {lp.code}")
    out.append(f"div_ratio = {N_DIV}")
    out.append(f"div_start_count = {DIV_START}")
    out.append(f"step_halving_rel = {abs(lp.halving):.3e}")
    out.append(f"step_halving_ok = {int(abs(lp.halving) < HALVING_TOL)}")
    out.append(f"sampler_agree = {lp.samp_agree}")
    out.append(f"sampler_flip = {lp.samp_flip}")
    out.append("# below: the settled run (settled.sp), last 10 reference cycles; start_err_ps from "
               "its first edge after the loop closes")
    out.append(f"start_err_ps = {fmt(fig['start_err'])}")
    out.append(f"lock_drift_ps = {fmt(fig['drift'])}")
    out.append(f"cycles_per_ref = {fig['fewest']}")
    out.append(f"cycles_per_ref = {fig['most']}")
    out.append(f"spur_aux_dbc = {fmt(fig['spur_aux'])}")
    out.append(f"spur_main_dbc = {fmt(fig['spur_main'])}")
    out.append(f"spur_aux_below_main_db = {fmt(fig['spur_main'] - fig['spur_aux'])}")
    out.append(f"inj_err_ps = {fmt(fig['inj'])}")
    out.append(f"samp_vs_pulse_centre_ps = {fmt(fig['samp_vs_centre'])}")
    out.append(f"power_mw = {fmt(fig['power'])}")
    return out

def cpu_seconds():
    a = resource.getrusage(resource.RUSAGE_SELF)
    b = resource.getrusage(resource.RUSAGE_CHILDREN)
    return a.ru_utime + a.ru_stime + b.ru_utime + b.ru_stime


def fmt(x):
    return f"{x:.6g}"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("what", choices=["loop"])
    ap.add_argument("--behav", default="", help="blocks replaced by benches/behav stand-ins")
    a = ap.parse_args(argv)
    behav = [b for b in a.behav.split(",") if b]
    try:
        setup = Setup(behav)
        if setup.corner not in RUN_CORNERS:
            raise BenchError(f"corner {setup.corner}: the whole transistor loop is run at "
                             f"{', '.join(RUN_CORNERS)} only in this cut; the two-run path for "
                             "the other corners is not built yet (signoff/pending)")
        lp = Loop(setup)
        lp.run()
        fig = lp.figures()
    except (BenchError, M.MeasureError) as e:
        print(f"loop bench FAILED: {e}", flush=True)
        print(f"cpu_s = {fmt(cpu_seconds())}")
        return 1
    for line in figure_lines(lp, fig, setup.corner, behav):
        print(line)
    print(f"cpu_s = {fmt(cpu_seconds())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
