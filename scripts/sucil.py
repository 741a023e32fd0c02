#!/usr/bin/env python3
"""SUCIL loop bench (signoff command bench `loop`): the whole injection-locked loop on transistors.

    python3 scripts/sucil.py loop [--behav NAME,NAME...]

Run by signoff once a corner, in the project's root, with SIGNOFF_HEADER (models, corner
parameters), SIGNOFF_NETLIST (the 15 leaf cells), SIGNOFF_DIR (its run folder) and
SIGNOFF_CORNER / _VDD set. Every deck it writes includes those two files, the levels above
(spice/ring4.sp, spice/tro.sp, spice/sucil_ana.sp) and the kit cells that this level and the
bench use; ngspice runs in SIGNOFF_DIR with this script's own .spiceinit, one thread, trap, at
most JOBS at once. doc/loopbench.md gives each run's cost and the plan per corner.

Every run but the first two continues an earlier transistor run: ngspice writes every node's
voltage at the end of a run (wrnodev), and the next run holds them by .ic through an operating
point (no uic), which settles only the devices' inner nodes; the rings do not relax again.
(ngspice's snapshot commands, snsave and snload, were tried and do not continue these decks
faithfully: doc/loopbench.md.)

Steps, at N = 12 (250 MHz reference, 3.0 GHz output):
 1. Side by side, from the operating point of a stand-in deck held at the rings' start (uic):
    wrelax, the whole deck for 6 ns (its end state starts the check run's digital blocks; its
    fb edge against the ring's crossings gives the first choice of selection), and rrelax, the
    ring deck (the rings with every block that loads them, ring_deck_netlist) for 10 ns at the
    guessed vctrl. Every free run steps the DCDL code once a reference period, which times the
    codes on transistors (samp against the reference pin).
 2. Operating point on the ring deck at STEP, beside wrelax: each run continues the last and
    moves vctrl by the correction that its last two points give (the guessed gain at first),
    until |f/3 GHz - 1| <= FREQ_TOL; the frequency is taken over whole reference periods after
    the rings have settled 2 ns from the move. Then, side by side: the last run again at half
    the step (step_halving_rel), the preset's release with the pump off (the step it leaves
    on vctrl), and the operating point at POINTS_COARSE, the same way (the injection-off step
    run runs there; its halving check at STEP uses the operating point above).
 3. Check runs on the whole deck at the operating point and the chosen selection, from the
    ring deck's end state (rings, bias, injection path) and wrelax's (the rest): the whole
    deck's frequency there (printed against the ring deck's: ring_deck_err; the check runs
    move vctrl by the whole deck's own error until within FREQ_TOL), fb edges and crossings,
    samp for the codes either side of the choice and the choice, the sampler's decisions.
    Check runs repeat until the choice holds.
 4. From the check run's end, side by side: settle (200 points a cycle; the reference placed
    to balance the PFD against the check run's fb edges, moved REF_SHIFT later; the preset
    opens and pump and injection turn on between reference edges (close_time), 10 reference
    cycles) then
    settled (10 reference cycles more from settle's end: every figure of the last 10 cycles);
    and, one after the other beside them, pump (the same start with injection off, 20
    reference edges at POINTS_COARSE) and pump_half (its first 3 edges at 200 points a cycle:
    the step-halving check of pump). On the two-run path (SUCIL_PATH=two) settle and
    settled give way to xfer (the injection's phase transfer on the ring deck), bsettle (the
    settling run with the rings and the divider as stand-ins fitted from the runs above:
    benches/behav/tro_fit.sp, div_fit.sp) and tsettled (N_LAST reference cycles on transistors
    from the check run's end, the reference and vctrl moved by what bsettle ended at).
    The preset is set so that vctrl lands on the operating point of the run's own step once the
    release has moved it. A pump run whose vctrl moves the wrong way fails the bench.

Figures are printed as `name = number`. Any failed simulation, an error in a log, or a figure
that can't be measured ends the script with a non-zero exit after saying why. Each run's
simulated time, CPU and wall time are printed as # lines, then cpu_s.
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
POINTS = 200                       # points an output cycle where a spur or a timing is read
STEP = T_OUT / POINTS              # 1.667 ps: the step of every run that feeds a timing figure
POINTS_COARSE = 100                # the injection-off step run (no spur read): 50 points a cycle
                                   # fails here ("timestep too small"; doc/notes/loop-50-points.md)
FREQ_TOL = 2e-5                    # operating point: |f / 3.0 GHz - 1| at the run's own step (R18)
COARSE_TOL = 5e-5                  # the same at POINTS_COARSE, for the injection-off step run (a
                                   # ramp of 0.2 ps a reference cycle against a >= 20 ps step; the
                                   # ring deck's frequency scatters by ~2e-5 at that step)
HALVING_TOL = 1e-4                 # frequency move allowed when the step is halved
STEP_HALVING_PS = 1.0              # coarse step run: phase errors move less than this at half the step
REF_SHIFT = 25e-12                 # reference moved later than its balanced timing (the step)
N_LAST = 10                        # cycles judged at the end
N_EDGES = 20                       # reference edges whose phase error is kept (model_agreement)
# Corners at which this cut runs the loop. At ss and ff the bench stops with an error and says
# so: the band plan and Kvco change with the oscillator's repairs (issue 6, items 2 and 3), and
# the two-run path's stand-ins are fitted at tt only so far. Their rows stand in signoff/pending.
RUN_CORNERS = ("tt",)
JOBS = int(os.environ.get("SUCIL_JOBS", "2"))   # ngspice processes at once (one thread each)
# Which settled run: "whole" (the whole-transistor settled run: settle, then settled) or "two"
# (the specification's two-run path: a settling run with the rings and the divider as stand-ins
# fitted at the corner, then N_LAST reference cycles on transistors started where it ended).
# The default stays "whole": at tt the two-run path's settling run ends about 15 ps from the
# transistors' lock point (the ring stand-in's pulse comes 12 ps late: its gb load is an
# estimate), so its transistor cycles start off lock and still drift (5.6 ps over 9 cycles,
# doc/loopbench.md); neither path fits CI's budget yet.
PATH = os.environ.get("SUCIL_PATH", "whole")
BEHAV_FIT = ("tro_fit", "div_fit")   # benches/behav stand-ins of the two-run path's settling run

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
# Starting points until the model bench's fit gives them at the corner (scripts/model.py): band
# code, vctrl guess for 3.0 GHz and the oscillator gain (Hz/V) that the first correction uses.
GUESS = {"tt": (3, 0.3445, -19e9), "ss": (1, 0.33, -15e9), "ff": (12, 0.34, -25e9)}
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


# The ring deck: the rings with every block that loads them (tro, repbias, the 24 phase
# buffers, the sampler on the main ring's stage 1, the injection path that drives gb and samp,
# pump and filter on vctrl and vbn). The blocks that hang on the phase buffers' outputs only
# (fabric drivers, multiplexer, divider, PFD, phsnap, fcnt) are left out, and the nets they
# drove are tied low through 1 kohm as a bench would. Used for the free-running frequency
# alone; the check runs give the whole deck's frequency at the operating point, and the bench
# moves vctrl by the whole deck's own error (the ring deck is 1.5e-5 fast at tt: doc/loopbench.md).
RING_DROP = re.compile(r"^X(fd\d+|mux|div|pfd|ps|fc)\s", re.I)
RING_TIES = ("up", "dn", "fb", "muxo")


def ring_deck_netlist(ana_text):
    """sucil_ana's text less the instances in RING_DROP, with RING_TIES tied to vss (1 kohm)."""
    out, dropped = [], 0
    skip = False
    for line in ana_text.splitlines():
        if skip and line.startswith("+"):
            continue
        skip = False
        if RING_DROP.match(line):
            skip, dropped = True, dropped + 1
            continue
        if line.strip().lower().startswith(".ends"):
            out.append("* ring deck (bench only): nets of the blocks left out, tied low")
            out += [f"Rtie_{n} {n} vss 1k" for n in RING_TIES]
        out.append(line)
    if dropped != 29:
        raise BenchError(f"ring deck: dropped {dropped} instances of sucil_ana, expected 29 "
                         "(24 fabric drivers, mux, div, pfd, phsnap, fcnt)")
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
        # the ring deck: the same files with sucil_ana less the blocks that load no ring node
        ring_ana = os.path.join(self.dir, "sucil_ana_ring.spice")
        with open(ring_ana, "w") as f:
            f.write(ring_deck_netlist(open(os.path.join(ROOT, "spice", "sucil_ana.sp")).read()))
        self.includes_ring = [ring_ana if p.endswith(os.path.join("spice", "sucil_ana.sp"))
                              else p for p in self.includes]
        # the two-run path's settling deck: the rings (tro, ring4) and the divider as stand-ins
        kept = os.path.join(self.dir, "cells_behav.spice")
        with open(kept, "w") as f:
            f.write(drop_subckts(cells, {"div"}))
        self.includes_behav = ([self.header, kept]
                               + [os.path.join(ROOT, "benches", "behav", b + ".sp")
                                  for b in BEHAV_FIT]
                               + [kit, os.path.join(ROOT, "spice", "sucil_ana.sp")])
        for p in self.includes_behav:
            if not os.path.isfile(p):
                raise BenchError(f"{p}: no such file")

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
    """PWL(...) of a clock that rises at each of rise_times and falls `high` later. A rise
    before t = 0 (a run that continues an earlier one) sets the level at t = 0."""
    level0 = 0.0
    pts = []
    for r in sorted(rise_times):
        if r + high + edge <= 0:
            continue
        if r < 0:                         # high (or rising) at t = 0: start high
            level0 = vdd
            pts += [(r + high, vdd), (r + high + edge, 0.0)]
            continue
        pts += [(r, 0.0), (r + edge, vdd), (r + high, vdd), (r + high + edge, 0.0)]
    pts = [(0.0, level0)] + [(t, v) for t, v in pts if t > 0]
    pts.append((max(t_end, pts[-1][0] + edge), 0.0 if len(pts) > 1 else level0))
    return "PWL(" + " ".join(f"{t:.6e} {v:.4g}" for t, v in pts) + ")"


def bits(value, n):
    return [(value >> k) & 1 for k in range(n)]


# vectors saved by every run, in this order (columns of its wrdata file after time)
SAVE = [("ref", "v(refp)"), ("main", f"v(ph{MAIN_PORT})"), ("aux", f"v(ph{AUX_PORT})"),
        ("s1p", f"v(xana.r{MAIN_P})"), ("s1n", f"v(xana.r{MAIN_N})"), ("gb", "v(xana.gb)"),
        ("samp", "v(xana.samp)"), ("fb", "v(xana.fb)"), ("refi", "v(xana.refi)"),
        ("vctrl", "v(vctrl)"), ("q", "v(q)"), ("idd", "i(vdd)"), ("muxo", "v(xana.muxo)")]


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
    """pmux.sp's state for a select code c: rank A (Gray position, Johnson group: bit,
    complement, master) and rank B (one-hot enables and complements; latches, no master)."""
    s = bits(code, 5)
    a = {"ag1": s[1] ^ s[2], "ag0": s[1] ^ s[0], "aj2": s[4] | (s[3] & s[2]),
         "aj1": ((1 - s[4]) & s[3]) | (s[4] & (1 - s[2])), "aj0": (1 - s[4]) & (s[3] | s[2])}
    g = code // 4
    p = code % 4 if g % 2 == 0 else 3 - code % 4
    b = {f"ep{k}": int(k == p) for k in range(4)}
    b.update({f"eg{k}": int(k == g) for k in range(6)})
    x = "xana.xmux"
    w = []
    for name, v in a.items():
        w += [f"v({x}.{name})={v * vdd:.4g}", f"v({x}.{name}b)={(1 - v) * vdd:.4g}",
              f"v({x}.m{name})={v * vdd:.4g}", f"v({x}.m{name}b)={(1 - v) * vdd:.4g}"]
    for name, v in b.items():
        w += [f"v({x}.{name})={v * vdd:.4g}", f"v({x}.{name}b)={(1 - v) * vdd:.4g}"]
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
    start that the first runs share (rings_only: the first two, for the start-state deck)."""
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


# Start recipes from the blocks' headers (spice/tro.sp, spice/div.sp).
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


# Nodes of a saved state that a continuing run does not take: nets that a source drives (the
# source sets them) and the ring deck's ties (they hold the left-out blocks' nets, not theirs).
SOURCE_NODES = re.compile(r"^(vdd|vddf|vdb|vpre|refs|.*_s)$")
RING_ONLY = {f"xana.{n}" for n in RING_TIES} | {f"q{k}" for k in range(24)} | {"fcnt_q"}


def deck(setup, title, tstop, *, vpre, band, sel, codes, ref_src, pre, cp_en, inj_en,
         rst_n, step=STEP, start=None, uic=True, ring=False, ref_high=T_REF / 2,
         out="out.txt", state="state.ic", op_only=False, ic_over=None, behav_params=None):
    """The bench around sucil_ana: supplies, reference through kit inverters, codes and
    controls through 1 kohm, 10 fF after each fabric driver; saves SAVE to `out` and every
    node's voltage at the end to `state` (ngspice's wrnodev).

    ref_src: rise times of the reference source (those before t = 0 set its level at 0).
    codes: [(t, code), ...] for the DCDL (first at t = 0); pre, cp_en, inj_en, rst_n:
    [(t, 0/1), ...]. start: {node: volts}. uic: start from `start` plus the blocks' recipes
    without an operating point (the first runs); else `start` is the state of an earlier run,
    held by .ic through an operating point that settles the devices' inner nodes (a continuing
    run). ring: the ring deck (ring_deck_netlist). ic_over: .ic values that replace the
    state's (a new vctrl)."""
    vdd = setup.vdd
    L = [f"* SUCIL loop bench: {title} ({setup.corner})"]
    if behav_params is not None:
        inc = setup.includes_behav
    else:
        inc = setup.includes_op if op_only else (setup.includes_ring if ring else setup.includes)
    L += [f".include {p}" for p in inc]
    if behav_params is not None:
        L.append("* STAND-INS (benches/behav, not the IP): the rings and the divider, fitted at "
                 "this corner")
        L += [f".param {k}={v:.9g}" for k, v in behav_params.items()]
    L.append("* supplies: vdd feeds the IP alone; vddf the fabric drivers; vdb the bench's drivers")
    L.append("Vdd vdd 0 {vdd}")
    L.append("Vddf vddf 0 {vdd}")
    L.append("Vdb vdb 0 {vdd}")
    L.append("* reference: PWL source, then two kit inverters on the bench supply (real edges)")
    L.append(f"Vref refs 0 {pwl_clock(ref_src, vdd, tstop, high=ref_high)}")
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
    L.append(f"Vvpre vpre 0 {vpre:.7f}")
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
        L.append(".end")
        return "\n".join(L) + "\n"
    if start is None:
        raise BenchError("a transient deck needs its start state")
    # a continuing run leaves the sources' nets to its sources (the operating point sets them
    # from its own PWL values); a run from the start state holds them, since with uic a net
    # without .ic starts at 0 V and the supplies would kick every capacitor
    ics = dict(start) if uic else {n: v for n, v in start.items() if not SOURCE_NODES.match(n)}
    if behav_params is not None:
        ics = {n: v for n, v in ics.items()
               if n in STANDIN_STATE or not n.startswith(("xana.xtro.", "xana.xdiv."))}
    if ring:
        ics = {n: v for n, v in ics.items() if not n.startswith(RING_LEFT_OUT)}
    if uic:
        ics.update(ic_dict(ic_lines(setup, vpre, band, sel)))
    if ic_over:
        ics.update(ic_over)
    items = list(ics.items())
    L += [".ic " + " ".join(f"v({n})={v:.9g}" for n, v in items[k:k + 6])
          for k in range(0, len(items), 6)]
    L.append(f".tran {step:.6e} {tstop:.6e} 0 {step:.6e}" + (" uic" if uic else ""))
    L.append(".save " + " ".join(v for _, v in SAVE))
    L.append(".control")
    L.append("set wr_vecnames")
    L.append("set wr_singlescale")
    L.append("run")
    L.append(f"wrdata {out} " + " ".join(v for _, v in SAVE))
    L.append(f"wrnodev {state}")
    L.append(".endc")
    L.append(".end")
    return "\n".join(L) + "\n"


def vctrl_move(state, v_new, vdd):
    """.ic values that move a saved state to a new vctrl: vctrl and the filter's zero node at
    v_new, and each ring phase r0..r23 mapped onto the new swing (the rings swing from vdd down
    to vctrl: v' = vdd - (vdd - v) (vdd - v_new) / (vdd - v_old)), so that the coupling and band
    capacitors hold the charge of the new common mode instead of settling to it through the
    phase buffers' 1 Mohm self-bias (a few ns)."""
    if "vctrl" not in state:
        raise BenchError("the saved state has no vctrl")
    v_old = state["vctrl"]
    k = (vdd - v_new) / (vdd - v_old)
    over = {"vctrl": v_new, "xana.xlpf.nz": v_new}
    for i in range(24):
        n = f"xana.r{i}"
        if n not in state:
            raise BenchError(f"the saved state has no ring node {n}")
        over[n] = vdd - (vdd - state[n]) * k
    return over


# the stand-ins' own state nets (benches/behav/tro_fit.sp, div_fit.sp), set by Loop.standin_state
STANDIN_STATE = {"xana.xtro.xs", "xana.xtro.ys", "xana.xtro.hx", "xana.xtro.hy"}


# instances of sucil_ana that the ring deck leaves out (their inner nodes are not in it)
RING_LEFT_OUT = tuple(f"xana.{x}." for x in ("xmux", "xdiv", "xpfd", "xps", "xfc")) + tuple(
    f"xana.xfd{k}." for k in range(24))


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


def read_state(path):
    """{node: volts} from ngspice's wrnodev file (`.ic v(node) = value` lines), less the
    devices' inner nodes (names with '#': an operating point settles them). A missing file, an
    unreadable line or no node at all raises BenchError."""
    if not os.path.isfile(path):
        raise BenchError(f"{path}: no such file (the run wrote no end state)")
    out = {}
    for no, line in enumerate(open(path, errors="replace"), start=1):
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        m = re.fullmatch(r"\.ic\s+v\((\S+)\)\s*=\s*(\S+)", s, re.I)
        if not m:
            raise BenchError(f"{path}:{no}: unreadable line {s!r}")
        try:
            v = float(m.group(2))
        except ValueError:
            raise BenchError(f"{path}:{no}: not a number in {s!r}") from None
        if not math.isfinite(v):
            raise BenchError(f"{path}:{no}: not finite in {s!r}")
        if "#" not in m.group(1):
            out[m.group(1)] = v
    if not out:
        raise BenchError(f"{path}: no node voltage")
    return out


class Run:
    """One ngspice run: its waveforms (data: SAVE keys and 't', local time from 0), its end
    state, where its t = 0 lies on the bench's time line (t0), and what it cost."""

    def __init__(self, name, data, state, t0, tstop, step, cpu, wall):
        self.name, self.data, self.state = name, data, state
        self.t0, self.tstop, self.step, self.cpu, self.wall = t0, tstop, step, cpu, wall

    @property
    def t_end(self):
        return self.t0 + self.tstop


COST = []                          # (name, simulated ns, points a cycle, cpu s, wall s)


def run_decks(setup, jobs, at_once=None):
    """Run [(name, deck text, tstop, t0, step)] with at most JOBS (or at_once) ngspice at
    once; return {name: Run}. Each run's own CPU time comes from the operating system
    (wait4)."""
    def one(job):
        name, text, tstop, t0, step = job
        dpath = os.path.join(setup.dir, name + ".sp")
        out = name + ".txt"
        st = name + ".ic"
        text = text.replace("wrdata out.txt", f"wrdata {out}").replace(
            "wrnodev state.ic", f"wrnodev {st}")
        with open(dpath, "w") as f:
            f.write(text)
        for old in (os.path.join(setup.dir, out), os.path.join(setup.dir, st)):
            if os.path.exists(old):
                os.remove(old)
        log = os.path.join(setup.dir, name + ".log")
        w0 = time.time()
        with open(log, "w") as lf:
            p = subprocess.Popen(["ngspice", "-b", dpath], cwd=setup.dir, stdout=lf,
                                 stderr=subprocess.STDOUT)
            _, status, ru = os.wait4(p.pid, 0)
            p.returncode = os.waitstatus_to_exitcode(status)
        wall = time.time() - w0
        cpu = ru.ru_utime + ru.ru_stime
        if p.returncode != 0:
            raise BenchError(f"ngspice exited {p.returncode} on {dpath}; see {log}")
        raw = check_log(log, tstop, os.path.join(setup.dir, out))
        cols = list(raw.values())
        if len(cols) != len(SAVE) + 1:
            raise BenchError(f"{out}: {len(cols)} columns, expected {len(SAVE) + 1}")
        data = {"t": cols[0]}
        for (key, _), col in zip(SAVE, cols[1:]):
            data[key] = col
        state = read_state(os.path.join(setup.dir, st))
        pts = int(round(T_OUT / step))
        COST.append((name, tstop * 1e9, pts, cpu, wall))
        print(f"# run {name}: {tstop * 1e9:.1f} ns at {pts} points a cycle, {cpu:.0f} s CPU, "
              f"{wall:.0f} s wall", flush=True)
        return name, Run(name, data, state, t0, tstop, step, cpu, wall)

    results = {}
    limit = JOBS if at_once is None else at_once
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, min(limit, len(jobs)))) as ex:
        for name, r in ex.map(one, jobs):
            results[name] = r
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


def ring_freq(d, t_from, t_to=None):
    """Free-running frequency (Hz) of the main ring from its stage-1 rising zero crossings in
    [t_from, t_to], over a whole number of reference periods where the window holds one (the
    sampler's clock and the injection path disturb the ring once a reference period; a whole
    number of periods averages that out exactly)."""
    t, v = d["t"], d["s1p"] - d["s1n"]
    if t_to is not None:
        keep = t <= t_to
        t, v = t[keep], v[keep]
    c = M.crossings(t, v, 0.0, "rise")
    c = c[c >= t_from]
    if c.size < 3:
        raise BenchError(f"{c.size} rising zero crossings after {t_from:g} s, need 3")
    m = math.floor((c[-1] - c[0]) / T_REF * (1 + 1e-9))
    if m >= 1:
        n = int(np.argmin(np.abs(c - (c[0] + m * T_REF))))
        return n / (c[n] - c[0])
    return (c.size - 1) / (c[-1] - c[0])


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


def secant_root(pts, target):
    """vctrl where the line through the two points (v, f) nearest the target crosses it."""
    near = sorted(pts, key=lambda p: abs(p[1] - target))[:2]
    (v0, f0), (v1, f1) = near
    if abs(v1 - v0) < 1e-9 or f1 == f0:
        raise BenchError("operating point: two points at one vctrl or one frequency")
    return v0 + (target - f0) * (v1 - v0) / (f1 - f0)


def phase_errors(ref, out, t_start, n_edges, t_out=T_OUT, settled=None, lag=-T_REF / 2):
    """Output timing against the reference at each of the first n_edges reference edges after
    t_start, unwrapped by counting output edges (as lock_drift_ps does), less `settled` (the
    timing the loop heads for; default the mean of the last N_LAST of those edges), in s.
    Positive: the output comes later than in the settled state.
    The output edge timed for reference edge r is the first one at or after r + lag: by
    default half a reference period before r, where no injection pulse acts (a pulse pulls the
    main ring's stage-1 outputs together and delays the next edge of the outputs they feed),
    and before the pulse that r itself makes, so the first edge gives the state the run
    starts from."""
    r = ref[ref > t_start]
    if r.size < n_edges:
        raise BenchError(f"{r.size} reference edges after the start, need {n_edges}")
    r = r[:n_edges]
    j = np.searchsorted(out, r + lag, side="left")
    if np.any(j >= out.size):
        raise BenchError("a reference edge has no output edge after it")
    u = (out[j] - r - lag) - (j - j[0] - N_DIV * np.arange(r.size)) * t_out
    base = np.mean(u[-N_LAST:]) if settled is None else settled
    return u - base, u


def phase_transfer(d, vdd, f_ring):
    """The injection's phase transfer from a free run with isolated pulses: for each pulse
    (pulse_b low), its centre's offset x from the nearest stage-1 zero crossing (s; positive:
    the pulse comes after the crossing) and the shift P it gives the crossings (s; positive:
    later), from lines fitted to the crossings before it and after it (the half period from
    f_ring). Returns (x, P, widths) as arrays in the order of the pulses."""
    half = 0.5 / f_ring
    zc = stage1_zc(d)
    gf = edges(d, "gb", vdd, "fall")
    gr = edges(d, "gb", vdd, "rise")
    xs, ps, ws = [], [], []
    for k, f in enumerate(gf):
        r = gr[gr > f]
        if r.size == 0:
            break
        c, w = (f + r[0]) / 2, r[0] - f
        nxt = gf[k + 1] if k + 1 < gf.size else d["t"][-1]
        pre = zc[(zc > c - 1.3e-9) & (zc < f - 0.2e-9)]
        post = zc[(zc > r[0] + 0.6e-9) & (zc < nxt - 0.2e-9)]
        if pre.size < 4 or post.size < 4:
            continue
        # crossings are t = a + n half (n whole): a from each side, n counted from the pulse
        a_pre = float(np.mean(pre - np.round((pre - pre[-1]) / half) * half))
        a_post = float(np.mean(post - np.round((post - post[0]) / half) * half))
        shift = wrap(a_post - a_pre, half)
        x = -float(wrap(a_pre - c, half))
        xs.append(x)
        ps.append(float(shift))
        ws.append(w)
    if len(xs) < 6:
        raise BenchError(f"phase transfer: {len(xs)} pulses measured, need 6")
    return np.array(xs), np.array(ps), np.array(ws)


def fit_transfer(x, P, f_ring):
    """Least-squares fit P(x) = c0 + a1 sin(2 w x) + b1 cos(2 w x) + a2 sin(4 w x)
    + b2 cos(4 w x), w = 2 pi f_ring (periodic in half a period). Returns c0, a1, b1, a2, b2,
    the no-shift point x0 (P = 0 with positive slope: a pulse there moves nothing and the
    lock is stable), the slope dP/dx there, and the largest residual. These small fits stand in
    until scripts/model.py's (the model bench's) exist."""
    w = 2 * math.pi * f_ring
    x = np.asarray(x, dtype=float)
    P = np.asarray(P, dtype=float)
    if x.size < 6 or x.size != P.size:
        raise BenchError("phase transfer fit: need at least 6 points of x and P")
    A = np.column_stack([np.ones_like(x), np.sin(2 * w * x), np.cos(2 * w * x),
                         np.sin(4 * w * x), np.cos(4 * w * x)])
    coef, *_ = np.linalg.lstsq(A, P, rcond=None)
    c0, a1, b1, a2, b2 = (float(v) for v in coef)
    res = float(np.max(np.abs(A @ coef - P)))
    grid = np.linspace(-0.25 / f_ring, 0.25 / f_ring, 4001)
    Pg = np.column_stack([np.ones_like(grid), np.sin(2 * w * grid), np.cos(2 * w * grid),
                          np.sin(4 * w * grid), np.cos(4 * w * grid)]) @ coef
    sgn = np.sign(Pg)
    up = np.nonzero((sgn[:-1] < 0) & (sgn[1:] >= 0))[0]
    if up.size == 0:
        raise BenchError("phase transfer fit: no point where a pulse moves nothing")
    i = up[np.argmin(np.abs(grid[up]))]
    x0 = float(grid[i] - Pg[i] * (grid[i + 1] - grid[i]) / (Pg[i + 1] - Pg[i]))
    slope = float((Pg[i + 1] - Pg[i]) / (grid[i + 1] - grid[i]))
    return dict(c0=c0, a1=a1, b1=b1, a2=a2, b2=b2, x0=x0, slope=slope, res=res)


# =============================================================================================
# the bench

class Loop:
    """The flow at one corner (see the module's docstring): each run starts from the end state
    of an earlier transistor run, except the first two, which start from the stand-in
    operating point."""

    def __init__(self, setup):
        self.s = setup
        self.vdd = setup.vdd
        self.band, self.v_guess, self.kv_guess = GUESS.get(setup.corner, GUESS["tt"])
        self.timing = {}                       # code -> list of (samp - ref pin) delays
        self.starts = {}                       # vpre -> start state
        self.notes = []                        # '# ...' lines for the output

    # ---- start state (the first runs only) ----
    def start_state(self, vpre):
        """{node: volts} to start a run at this vpre: the operating point of the deck with
        OP_STANDINS as stand-ins, held at the rings' start, less the stand-ins' inner nodes."""
        key = round(vpre, 9)
        if key in self.starts:
            return self.starts[key]
        name = f"start{len(self.starts)}"
        text = deck(self.s, name, 0.0, vpre=vpre, band=self.band, sel=0, codes=[(0.0, 0)],
                    ref_src=[1e-9], pre=[(0, 1)], cp_en=[(0, 0)], inj_en=[(0, 0)],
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
    def free_job(self, name, vpre, *, parent=None, ring=False, sel=0, codes=(0,),
                 tstop, step=STEP, ref_grid=None, release_at=None):
        """A free run. parent: the Run whose end state it continues (None: the start state,
        uic). ring: the ring deck. ref_grid: (first source rise on the bench's time line,
        period); a DCDL code a reference period.
        release_at: the preset opens there (to measure the step its release leaves)."""
        t0 = parent.t_end if parent is not None else 0.0
        period = T_REF
        if ref_grid is None:
            ref_grid = (1e-9, period)
        g0, per = ref_grid
        k0 = math.floor((t0 - per - g0) / per)
        src = [g0 + k * per - t0 for k in range(k0, k0 + int(tstop / per) + 3)]
        src = [r for r in src if r < tstop]
        firsts = [r for r in src if r > 0]
        steps = [(0.0, codes[0])] + [(r + per / 2, c) for r, c in zip(firsts, codes[1:])]
        pre = [(0, 1)] if release_at is None else [(0, 1), (release_at, 0)]
        if parent is None:
            start, uic, over = self.start_state(vpre), True, None
        else:
            start, uic = parent.state, False
            over = vctrl_move(parent.state, vpre, self.vdd)
        text = deck(self.s, name, tstop, vpre=vpre, band=self.band, sel=sel, codes=steps,
                    ref_src=src, pre=pre, cp_en=[(0, 0)], inj_en=[(0, 0)], rst_n=[(0, 0)],
                    step=step, start=start, uic=uic, ring=ring, ref_high=per / 2,
                    ic_over=over)
        self.job_codes[name] = (codes, firsts, per, parent is None, ring)
        return (name, text, tstop, t0, step)

    def record_timing(self, run):
        """samp edge - reference pin edge for each code a free run stepped (one a reference
        period; in a run from the start state, from its first reference edge after 2 ns, once
        the start has settled)."""
        codes, firsts, per, fresh, ring = self.job_codes[run.name]
        d = run.data
        ref = edges(d, "ref", self.vdd)
        samp = edges(d, "samp", self.vdd)
        refi = edges(d, "refi", self.vdd)
        for k, c in enumerate(codes):
            if k >= len(firsts):
                break
            rk = ref[(ref > firsts[k]) & (ref < firsts[k] + per / 2)]
            if rk.size == 0:
                raise BenchError(f"{run.name}: no reference edge after the source's rise {k}")
            if fresh and rk[0] < 2e-9:
                continue
            after = samp[samp > rk[0]]
            if after.size == 0 or after[0] - rk[0] > per / 2:
                raise BenchError(f"{run.name}: no samp edge after reference edge {k}")
            self.timing.setdefault((c, ring), []).append(after[0] - rk[0])
        if firsts:
            rk = ref[ref > firsts[0]]
            ai = refi[refi > rk[0]]
            self.d_in = float(ai[0] - rk[0])
            mid = firsts[0] + 10e-12             # the source edge's mid-point (20 ps edges)
            self.d_drv = float(ref[ref > mid][0] - mid)

    def code_delay(self):
        """samp delay (from the reference pin) of the whole deck for every code: the mean of its
        own measurements where the whole deck timed the code, else a least-squares fit on the
        code's bits (binary-weighted line) over every code timed, with one more constant for
        the codes that the ring deck timed (its reference input and samp carry fewer loads:
        the PFD and phsnap are left out)."""
        meas = {}
        for (c, ring), v in self.timing.items():
            meas[(c, ring)] = float(np.mean(v))
        keys = sorted(meas)
        if len(keys) < CODE_BITS + 2:
            raise BenchError(f"DCDL: {len(keys)} codes timed, the bit fit needs "
                             f"{CODE_BITS + 2}")
        if not any(not ring for _, ring in keys):
            raise BenchError("DCDL: no code timed on the whole deck")
        A = np.array([[1.0, float(ring)] + bits(c, CODE_BITS) for c, ring in keys])
        y = np.array([meas[k] for k in keys])
        w, *_ = np.linalg.lstsq(A, y, rcond=None)
        table = {}
        for c in range(2 ** CODE_BITS):
            table[c] = meas.get((c, False), float(np.dot([1.0, 0.0] + bits(c, CODE_BITS), w)))
        self.dcdl_fit_res = float(np.max(np.abs(A @ w - y)))
        self.ring_deck_samp = float(w[1])
        return table, {c: v for (c, ring), v in meas.items() if not ring}

    def choose(self, d, sel_now, table, t_from, current=None, sel_changed=True):
        """(sel, code, error) that put the pulse centre nearest a stage-1 zero crossing when
        the PFD is balanced (buffered reference edge on the fb edge), from a whole-deck run at
        selection sel_now (fb against the ring's crossings, modulo the output period); with
        current = (sel, code), that choice's own error as a fourth value."""
        fb = edges(d, "fb", self.vdd)
        zc = stage1_zc(d)
        # the multiplexer takes a new selection at an fb edge: the run's first fb edge still
        # comes from the selection before (a check run continues a run at another selection)
        if sel_changed:
            fb = fb[1:]
        fb = fb[(fb > t_from) & (fb < zc[-1] - T_OUT)]
        if fb.size == 0:
            raise BenchError("no fb edge after the start settled")
        best = None
        for sel in range(SEL_COUNT):
            shift = (sel - sel_now) * T_OUT / 24      # a later phase to the divider: fb later
            for c in range(2 ** CODE_BITS):
                centre = fb + shift - self.d_in + table[c]
                err = circular_mean(nearest_offset(centre, zc, T_OUT / 2), T_OUT / 2)
                score = abs(err) + 1e-3 * abs(c - 15.5) * 1e-12
                if best is None or score < best[0]:
                    best = (score, sel, c, err)
                if current == (sel, c):
                    err_now = err
        if current is not None:
            return best[1], best[2], best[3], err_now
        return best[1], best[2], best[3]

    # ---- the flow ----
    def run(self):
        t_start = time.time()
        self.job_codes = {}
        v0 = self.v_guess
        codes = iter([[0, 31, 16], [8, 4], [2, 1], [24, 12], [20, 28], [6, 3], [5, 9],
                      [17, 10], [22, 14], [26, 11], [19, 7], [13, 21], [25, 27], [29, 30],
                      [15, 18], [23, 0], [31, 16], [8, 4]])
        # 1. the first runs, side by side, from the stand-in operating point: the whole deck
        #    (its end state starts the check run's digital blocks; its fb edge against the
        #    ring's crossings gives the first choice of selection) beside the ring deck, whose
        #    rings settle and then find the operating point (step 2).
        pool = concurrent.futures.ThreadPoolExecutor(max_workers=1)
        wjob = pool.submit(run_decks, self.s,
                           [self.free_job("wrelax", v0, sel=0, codes=next(codes), tstop=6e-9)])
        rr = run_decks(self.s, [self.free_job("rrelax", v0, ring=True, codes=next(codes),
                                              tstop=10e-9)])["rrelax"]
        self.record_timing(rr)
        f0 = ring_freq(rr.data, 6e-9)
        pts = [(v0, f0)]
        print(f"# ring deck, relax: vctrl = {v0:.7f} V, f = {f0 / 1e9:.7f} GHz "
              f"({f0 / F_OUT - 1:+.2e})", flush=True)
        # 2. the operating point on the ring deck at the loop's own step: each run continues
        #    the last and moves vctrl by the correction that the last two points give (the
        #    guessed gain at first); as the moves shrink, so does what is left of the rings'
        #    settling after each move (a few ns), until |f/3 GHz - 1| <= FREQ_TOL.
        self.kv, v, f, last = self.kv_guess, v0, f0, rr
        for it in range(6):
            if len(pts) >= 2 and abs(pts[-1][0] - pts[-2][0]) > 2e-6:
                self.kv = (pts[-1][1] - pts[-2][1]) / (pts[-1][0] - pts[-2][0])
            v = v - (f - F_OUT) / self.kv
            if not VCTRL_WINDOW[0] <= v <= VCTRL_WINDOW[1]:
                raise BenchError(f"3.0 GHz needs vctrl = {v:.4f} V in band {self.band}, "
                                 f"outside {VCTRL_WINDOW}")
            name = f"rop{it}"
            last = run_decks(self.s, [self.free_job(name, v, parent=last, ring=True,
                                                    codes=next(codes), tstop=6e-9)])[name]
            self.record_timing(last)
            f = ring_freq(last.data, 2e-9)
            pts.append((v, f))
            ferr = f / F_OUT - 1
            print(f"# ring deck, {name}: vctrl = {v:.7f} V, f = {f / 1e9:.7f} GHz "
                  f"({ferr:+.2e})", flush=True)
            if abs(ferr) <= FREQ_TOL:
                break
        else:
            raise BenchError(f"operating point: |f/3GHz - 1| = {abs(ferr):.2e} after 6 runs "
                             f"(limit {FREQ_TOL})")
        vop = v
        self.vctrl, self.f_ring, self.freq_err = vop, f, ferr
        self.v_at = {POINTS: vop}
        # beside the coarse steps' operating points: the same run at half the step (the step
        # check), and the preset's release with the pump off (the step it leaves on vctrl)
        res = run_decks(self.s, [
            self.free_job("half", vop, parent=last, ring=True, codes=next(codes), tstop=6e-9,
                          step=STEP / 2),
            self.free_job("release", vop, parent=last, ring=True, codes=[0], tstop=1.5e-9,
                          release_at=0.5e-9)])
        self.halving = ring_freq(res["half"].data, 2e-9) / f - 1
        r = res["release"]
        vc, t = r.data["vctrl"], r.data["t"]
        self.release_mv = (float(np.interp(1.45e-9, t, vc))
                           - float(np.interp(0.45e-9, t, vc))) * 1e3
        print(f"# preset release (pump off): vctrl moves {self.release_mv:+.4f} mV; step halving"
              f" {self.halving:+.2e}", flush=True)
        self.coarse_points(vop, last, codes)
        wrelax = wjob.result()["wrelax"]
        pool.shutdown()
        self.record_timing(wrelax)
        self.ring_run = last
        table, meas = self.code_delay()
        print(f"# DCDL: {len(self.timing)} codes timed on transistors ({len(meas)} on the whole "
              f"deck), delay {table[0] * 1e12:.2f} to {table[31] * 1e12:.2f} ps from the "
              f"reference pin to samp; bit-fit residual {self.dcdl_fit_res * 1e12:.2f} ps, ring "
              f"deck {self.ring_deck_samp * 1e12:+.2f} ps", flush=True)
        sel, code, err = self.choose(wrelax.data, 0, table, 1.5e-9, sel_changed=False)
        print(f"# predicted from the whole deck's first run: sel = {sel}, code = {code}, "
              f"error {err * 1e12:+.2f} ps", flush=True)
        # 3. check runs on the whole deck at the operating point and the chosen selection,
        #    started from the ring deck's end state (rings, bias, injection path) and the first
        #    whole-deck run's (the rest). The frequency there is the whole deck's at vop.
        merged = dict(wrelax.state)
        merged.update({n: v for n, v in last.state.items() if n not in RING_ONLY})
        merged.update({"vctrl": vop, "xana.xlpf.nz": vop})
        parent = Run("merged", None, merged, 0.0, 0.0, STEP, 0, 0)
        it = 0
        while True:
            lo, hi = max(code - 3, 0), min(code + 3, 31)
            codes = [lo, hi, code]
            name = f"check{it}"
            # the reference first rises 1 ns into the first check run; a later one places it
            # where the PFD would balance against the last check run's fb edges (moved by the
            # change of selection), so that samp falls on the crossing the choice aims at and
            # the sampler's decisions across the codes mean something (three codes timed)
            if it == 0:
                grid = (parent.t_end + 1e-9, T_REF)
            else:
                g0 = self.balanced_grid(0.0, run=parent)[0] + (sel - sel_prev) * T_OUT / 24
                grid = (g0 + math.ceil((parent.t_end + 0.8e-9 - g0) / T_REF) * T_REF, T_REF)
            c = run_decks(self.s, [self.free_job(name, vop, parent=parent, sel=sel,
                                                 codes=codes, tstop=11e-9,
                                                 ref_grid=grid)])[name]
            self.record_timing(c)
            fw = ring_freq(c.data, 1.5e-9)
            table, meas = self.code_delay()
            sel2, code2, err2, err_now = self.choose(c.data, sel, table, 1.5e-9, (sel, code))
            ferr_w = fw / F_OUT - 1
            if it == 0:
                # the ring deck's frequency against the whole deck's at the same vctrl
                self.ring_deck_err = fw / self.f_ring - 1
            print(f"# check run {it}: vctrl = {vop:.7f} V, f = {fw / 1e9:.7f} GHz "
                  f"({ferr_w:+.2e}); sel {sel}, code {code}: error {err_now * 1e12:+.2f} ps; "
                  f"best sel {sel2}, code {code2}, error {err2 * 1e12:+.2f} ps", flush=True)
            parent = c
            # the choice holds while its own error is within 1 ps of the best one's (a
            # selection step and ~14 codes are the same timing; so are selections 12 apart,
            # the other zero crossing of the same ring)
            holds = abs(err_now) <= abs(err2) + 1.0e-12
            if abs(ferr_w) <= FREQ_TOL and holds:
                break
            it += 1
            if it >= 3:
                raise BenchError(f"check runs: f {ferr_w:+.2e}, choice error "
                                 f"{err_now * 1e12:+.2f} ps after {it} runs")
            if abs(ferr_w) > FREQ_TOL:
                # the operating point from the whole deck: move vctrl by its own error (the
                # ring deck's offset from the whole deck applies at every step alike)
                dv = -(fw - F_OUT) / self.kv
                vop += dv
                for p in self.v_at:
                    self.v_at[p] += dv
            sel_prev = sel
            if not holds:
                sel, code = sel2, code2
        self.vctrl, self.freq_err = vop, ferr_w
        self.v_at[POINTS] = vop
        self.f_op = fw
        self.sel, self.code, self.pred_err = sel, code, err_now
        self.check = c
        self.sampler_check(c.data, codes)
        self.t_pre = time.time() - t_start
        self.d_div = self.divider_delay(c)
        # 4. the settled run (injection and pump on) beside the injection-off step run
        if PATH == "whole":
            self.closed_runs()
        elif PATH == "two":
            self.two_run()
        else:
            raise BenchError(f"SUCIL_PATH={PATH!r}: 'two' or 'whole'")
        self.wall = time.time() - t_start

    def coarse_points(self, vop, parent, more):
        """vctrl for 3.0 GHz at POINTS_COARSE (the injection-off step run), solved on the ring
        deck at that step like the operating point: the trapezoidal step alone moves a ring's
        frequency (design review R3: ~1e-3 at 50 points a cycle), and each transistor run
        starts at the operating point of its own step."""
        self.f_at_vop = {}
        vs = {POINTS_COARSE: vop}
        parents = {p: parent for p in vs}
        pts = {p: [] for p in vs}
        for it in range(4):
            jobs = [self.free_job(f"rop{p}_{it}", vs[p], parent=parents[p], ring=True,
                                  codes=next(more), tstop=6e-9, step=T_OUT / p) for p in vs]
            res = run_decks(self.s, jobs)
            done = True
            for p in list(vs):
                r = res[f"rop{p}_{it}"]
                self.record_timing(r)
                f = ring_freq(r.data, 2e-9)
                if it == 0:
                    self.f_at_vop[p] = f
                pts[p].append((vs[p], f))
                print(f"# ring deck at {p} points a cycle: vctrl = {vs[p]:.7f} V, f = "
                      f"{f / 1e9:.7f} GHz ({f / F_OUT - 1:+.2e})", flush=True)
                if abs(f / F_OUT - 1) <= COARSE_TOL:
                    self.v_at[p] = vs[p]
                    self.coarse_err = f / F_OUT - 1
                    del vs[p]
                    continue
                done = False
                parents[p] = r
                vs[p] = vs[p] - (f - F_OUT) / self.kv
            if done:
                return
        raise BenchError(f"operating point at {sorted(vs)} points a cycle: not within "
                         f"{COARSE_TOL} after 4 runs")

    def sampler_check(self, d, codes):
        """The sampler's decision after each samp edge must match the sign of the stage-1
        differential at that instant, and flip between the codes either side of the choice."""
        samp = edges(d, "samp", self.vdd)
        samp = samp[samp > 0.2e-9]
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

    # ---- closed-loop runs ----
    def balanced_grid(self, shift, run=None):
        """(first reference source rise, T_REF) on the bench's time line such that the
        buffered reference meets the fb edges of the check run (or of `run`: PFD balanced),
        moved by `shift`."""
        c = self.check if run is None else run
        fb = edges(c.data, "fb", self.vdd)
        fb = fb[fb > 1.5e-9]
        if fb.size == 0:
            raise BenchError("check run: no fb edge to place the reference on")
        pin = c.t0 + fb[-1] - self.d_in + shift
        return (pin - self.d_drv - 10e-12, T_REF)

    def closed_job(self, name, parent, *, grid, inj, tstop, step, close_at=None,
                   behav_params=None):
        """The loop closed (PFD reset lifted, preset open, pump on; injection on if inj) at
        close_at (None: closed from t = 0, continuing a closed run)."""
        t0 = parent.t_end
        g0, per = grid
        k0 = math.floor((t0 - per - g0) / per)
        src = [g0 + k * per - t0 for k in range(k0, k0 + int(tstop / per) + 3)]
        src = [r for r in src if r < tstop]
        if close_at is None:
            on = [(0, 1)]
            pre = [(0, 0)]
        else:
            on = [(0, 0), (close_at, 1)]
            pre = [(0, 1), (close_at, 0)]
        over = None
        v_step = self.v_at[int(round(T_OUT / step))]
        if close_at is not None:
            # preset so that vctrl lands on the operating point of this step once the preset's
            # release has moved it (the release measured on the ring deck, pump off)
            vpre = v_step - self.release_mv * 1e-3
            over = vctrl_move(parent.state, vpre, self.vdd)
        else:
            vpre = v_step
        text = deck(self.s, name, tstop, vpre=vpre, band=self.band, sel=self.sel,
                    codes=[(0.0, self.code)], ref_src=src, pre=pre, cp_en=on,
                    inj_en=on if inj else [(0, 0)], rst_n=on, step=step,
                    start=parent.state, uic=False, ic_over=over, behav_params=behav_params)
        return (name, text, tstop, t0, step)

    def closed_runs(self):
        """Settled run (injection on): closes at mid reference period, N_EDGES - N_LAST cycles,
        then N_LAST cycles more in a second run from its end state, both at STEP. Beside them
        the injection-off step run (pump alone) at POINTS_COARSE, and its step-halving check
        over its first 3 reference edges."""
        grid = self.balanced_grid(REF_SHIFT)
        close = self.close_time()
        n1 = N_EDGES - N_LAST
        t1 = close + n1 * T_REF + T_REF / 4
        coarse = T_OUT / POINTS_COARSE
        t_step = close + N_EDGES * T_REF + T_REF / 4
        t_half = close + 3 * T_REF + T_REF / 4
        pool = concurrent.futures.ThreadPoolExecutor(max_workers=1)
        pumps = pool.submit(run_decks, self.s, [
            self.closed_job("pump", self.check, grid=grid, inj=False, tstop=t_step,
                            step=coarse, close_at=close),
            self.closed_job("pump_half", self.check, grid=grid, inj=False, tstop=t_half,
                            step=STEP, close_at=close)], 1)
        self.settle = run_decks(self.s, [
            self.closed_job("settle", self.check, grid=grid, inj=True, tstop=t1, step=STEP,
                            close_at=close)])["settle"]
        t2 = (N_LAST + 1) * T_REF + T_REF / 4     # N_LAST whole periods after an edge
        self.settled = run_decks(self.s, [
            self.closed_job("settled", self.settle, grid=grid, inj=True, tstop=t2,
                            step=STEP)])["settled"]
        res = pumps.result()
        pool.shutdown()
        self.pump, self.pump_half = res["pump"], res["pump_half"]

    # ---- the two-run path ----
    def xfer_job(self, parent, n_pulses=12):
        """Ring deck at the operating point, pump off, injection on: one pulse every 2 ns plus
        7/48 of the output period, a step larger than any pulse's pull (a step of a 24th was
        dragged into lock by the pulses), so that n_pulses pulses sweep the half period about
        three times; between pulses the ring runs free, which times each pulse's shift."""
        t0 = parent.t_end
        gap = 2e-9 + 7 * T_OUT / 48
        src = [1e-9 + k * gap for k in range(n_pulses)]
        tstop = src[-1] + 2e-9
        over = vctrl_move(parent.state, self.vctrl, self.vdd)
        text = deck(self.s, "xfer", tstop, vpre=self.vctrl, band=self.band, sel=self.sel,
                    codes=[(0.0, self.code)], ref_src=src, pre=[(0, 1)], cp_en=[(0, 0)],
                    inj_en=[(0, 1)], rst_n=[(0, 0)], step=STEP, start=parent.state,
                    uic=False, ring=True, ref_high=1e-9, ic_over=over)
        return ("xfer", text, tstop, t0, STEP)

    def two_run(self):
        """The specification's two-run path: the injection's phase transfer measured on the
        ring deck; the stand-ins fitted; the settling run (rings and divider stand-ins, every
        other block transistors) from the check run's end, closed like the settled run; then
        N_LAST reference cycles on transistors alone from the check run's end, the reference
        placed where the settling run ended (in lock) and vctrl moved by what it moved. Beside
        them, the injection-off step run and its halving check, as in closed_runs."""
        grid = self.balanced_grid(REF_SHIFT)
        close = self.close_time()
        coarse = T_OUT / POINTS_COARSE
        t_b = close + N_LAST * T_REF + T_REF / 4
        t_step = close + N_EDGES * T_REF + T_REF / 4
        t_half = close + 3 * T_REF + T_REF / 4
        # the pump runs (pump, then pump_half) in the background, one ngspice; the path's own
        # runs (xfer, bsettle, tsettled) one after another beside them
        pool = concurrent.futures.ThreadPoolExecutor(max_workers=1)
        pumps = pool.submit(run_decks, self.s, [
            self.closed_job("pump", self.check, grid=grid, inj=False, tstop=t_step,
                            step=coarse, close_at=close),
            self.closed_job("pump_half", self.check, grid=grid, inj=False, tstop=t_half,
                            step=STEP, close_at=close)], 1)
        xfer = run_decks(self.s, [self.xfer_job(self.ring_run)])["xfer"]
        x, P, w = phase_transfer(xfer.data, self.vdd, self.f_ring)
        self.xfer = fit_transfer(x, P, self.f_ring)
        self.xfer["width"] = float(np.mean(w))
        self.xfer["points"] = (x, P)
        print(f"# injection phase transfer (ring deck, {len(x)} pulses): no-shift point "
              f"{self.xfer['x0'] * 1e12:+.2f} ps from the crossing, slope "
              f"{self.xfer['slope']:.3f}, pulse {self.xfer['width'] * 1e12:.1f} ps wide; fit "
              f"residual {self.xfer['res'] * 1e12:.2f} ps", flush=True)
        params = self.standin_params()
        bstate = self.standin_state(self.check)
        params["df_i"] = self.div_count
        # the stand-ins' fb edge against the transistors': a short free run of the settling
        # deck from the check run's end, to the first fb edge, gives one correction for the
        # whole path (ring stand-in, phase buffers, multiplexer, divider stand-in)
        fb = edges(self.check.data, "fb", self.vdd)
        t_fb = fb[-1] + N_DIV / self.f_op - self.check.tstop
        start = Run("check", None, bstate, self.check.t0, self.check.tstop, STEP, 0, 0)
        rel, self.release_mv = self.release_mv, 0.0     # the preset holds the operating point
        try:
            cal = run_decks(self.s, [self.closed_job("bcal", start, grid=grid, inj=False,
                                                     tstop=t_fb + 0.3e-9, step=STEP,
                                                     close_at=t_fb + 1e-9,
                                                     behav_params=params)])["bcal"]
        finally:
            self.release_mv = rel
        fbc = edges(cal.data, "fb", self.vdd)
        if fbc.size == 0:
            raise BenchError("bcal: the stand-ins gave no fb edge")
        params["df_d"] += t_fb - fbc[0]
        print(f"# stand-ins: divider delay {params['df_d'] * 1e12:.2f} ps after a "
              f"{(t_fb - fbc[0]) * 1e12:+.2f} ps correction (bcal)", flush=True)
        self.bsettle = run_decks(self.s, [
            self.closed_job("bsettle", start, grid=grid, inj=True, tstop=t_b, step=STEP,
                            close_at=close, behav_params=params)])["bsettle"]
        # where the settling run ended: its output's timing against the reference over its
        # last cycles, against the balanced timing (REF_SHIFT at the start), and its vctrl
        # the output's timing against the reference: u_b[0] before the first pulse (the
        # reference REF_SHIFT later than balanced), the mean of the last 3 in lock; in lock the
        # reference sits this far from its balanced place against the unmoved ring
        err_b, u_b = self.step_response(self.bsettle)
        self.b_shift = float(u_b[0] + REF_SHIFT - np.mean(u_b[-3:]))
        vb = self.bsettle.data["vctrl"]
        rs = edges(self.bsettle.data, "ref", self.vdd)
        rs = rs[rs > close]
        self.b_dv = float(vb[-1] - np.interp(rs[0] - 20e-12, self.bsettle.data["t"], vb))
        print(f"# settling run (stand-ins): the reference ends {self.b_shift * 1e12:+.2f} ps "
              f"from the balanced timing in lock, vctrl moved {self.b_dv * 1e3:+.4f} mV",
              flush=True)
        # ten cycles on transistors, started in lock: the check run's end, the reference moved
        # by what the settling run ends at, vctrl by what it moved
        grid_l = self.balanced_grid(self.b_shift)
        self.v_at[POINTS] += self.b_dv
        t_t = close + (N_LAST + 1) * T_REF + T_REF / 4   # N_LAST whole periods after an edge
        self.settled = run_decks(self.s, [
            self.closed_job("tsettled", self.check, grid=grid_l, inj=True, tstop=t_t,
                            step=STEP, close_at=close)])["tsettled"]
        self.v_at[POINTS] -= self.b_dv
        res = pumps.result()
        pool.shutdown()
        self.pump, self.pump_half = res["pump"], res["pump_half"]

    def close_time(self):
        """Where the loop closes in a run that continues the check run: at least 0.2 ns into the
        run and at least 0.6 ns before a reference edge reaches the pin (mid-period at most)."""
        grid = self.balanced_grid(REF_SHIFT)
        t0 = self.check.t_end
        g0 = grid[0] + 10e-12 + self.d_drv      # pin edges on the bench's time line
        k = math.ceil((t0 + 0.2e-9 - g0) / T_REF)
        first_pin = g0 + k * T_REF - t0
        # as early as the run allows: 0.2 ns in, or mid-period, at least 0.6 ns before a pin edge
        if first_pin - 0.6e-9 >= 0.2e-9:
            close = max(0.2e-9, first_pin - T_REF / 2)
        else:
            close = first_pin + T_REF / 2
        self.close_local = close
        return close

    def standin_params(self):
        """.param values of benches/behav/tro_fit.sp and div_fit.sp from this corner's
        transistor runs (these small fits stand until scripts/model.py's fits exist)."""
        w = 2 * math.pi * self.f_op
        x = self.xfer
        p = {"tf_f0": self.f_op, "tf_kv": self.kv, "tf_v0": self.vctrl,
             "tf_num": -(w * STEP) ** 2 / 12, "tf_w": x["width"],
             "tf_hw": math.pi * self.f_op * x["width"], "tf_c0": x["c0"], "tf_a1": x["a1"],
             "tf_b1": x["b1"], "tf_a2": x["a2"], "tf_b2": x["b2"],
             "tf_lam": 0.2 * w, "tf_amp": 0.4, "tf_cg": 5e-15, "tf_cv": 20e-15,
             "tf_cb": 10e-15, "df_n": N_DIV, "df_d": self.d_div - 5e-12 - STEP / 2,
             "df_i": 0, "df_vdd": self.vdd, "df_cin": 1e-15}
        return p

    def standin_state(self, run):
        """The check run's end state with the ring stand-in's phase added (0 at the main ring's
        upward stage-1 crossing); the divider's count since its last output edge goes to
        self.div_count (the stand-in's initial count, a parameter)."""
        d = run.data
        t_end = d["t"][-1]
        diff = d["s1p"] - d["s1n"]
        up = M.crossings(d["t"], diff, 0.0, "rise")
        th = 2 * math.pi * self.f_op * (t_end - up[-1])
        mux = edges(d, "muxo", self.vdd)
        fb = edges(d, "fb", self.vdd)
        if fb.size < 2 or mux.size < N_DIV:
            raise BenchError("check run: too few fb or muxo edges for the divider stand-in")
        # muxo edges since the one that made the last fb edge: the next fb edge comes at the
        # (N - n)th edge from here, which d_fdiv's initial count N - (N - n - 1) = n + 1 gives
        n = int(np.sum(mux > fb[-1] - self.d_div + T_OUT / 4))
        self.div_count = (n + 1) % N_DIV
        st = dict(run.state)
        st.update({"xana.xtro.xs": math.cos(th), "xana.xtro.ys": math.sin(th),
                   "xana.xtro.hx": math.cos(th), "xana.xtro.hy": math.sin(th)})
        return st

    def divider_delay(self, run):
        """Mean delay (s) from the multiplexer's output edge to the divider's output edge."""
        d = run.data
        mux = edges(d, "muxo", self.vdd)
        fb = edges(d, "fb", self.vdd)
        fb = fb[fb > 1.5e-9]
        dl = []
        for f in fb:
            before = mux[mux < f]
            if before.size:
                dl.append(f - before[-1])
        if not dl:
            raise BenchError("check run: no fb edge after a multiplexer edge")
        return float(np.mean(dl))

    # ---- figures ----
    def step_response(self, run, settled=None, extra=None):
        """Phase errors (s) at the first N_EDGES reference edges after the loop closes, from
        `run` (and `extra`, a run continuing it), unwrapped; settled: the timing subtracted
        (None: the mean of the last N_LAST)."""
        d = run.data
        ref = edges(d, "ref", self.vdd) + run.t0
        out = edges(d, "main", self.vdd) + run.t0
        if extra is not None:
            ref = np.concatenate([ref, edges(extra.data, "ref", self.vdd) + extra.t0])
            out = np.concatenate([out, edges(extra.data, "main", self.vdd) + extra.t0])
        return phase_errors(ref, out, run.t0 + self.close_local, N_EDGES if extra is not None
                            else min(N_EDGES, int((run.tstop - self.close_local) / T_REF)),
                            settled=settled)

    def figures(self):
        vdd = self.vdd
        d = self.settled.data
        if PATH == "whole":
            # injection on: the settle run and the settled run together give N_EDGES edges
            err_on, u_on = self.step_response(self.settle, extra=self.settled)
        else:
            # the settling run with the stand-ins (behavioural) gives the first N_LAST edges
            err_on, u_on = self.step_response(self.bsettle)
        ref = edges(d, "ref", vdd)
        out = edges(d, "main", vdd)
        drift = M.lock_drift_ps(ref, out, N_LAST)
        fewest, most = M.cycles_per_ref(ref, out, N_LAST)
        start_err = abs(err_on[0]) * 1e12
        t1 = ref[-1]
        t0 = ref[-1 - N_LAST]
        sel = (d["t"] >= t0 - 2 * STEP) & (d["t"] <= t1 + 2 * STEP)
        spur_aux = M.spur_dbc(d["t"][sel], d["aux"][sel], F_REF, F_OUT)
        spur_main = M.spur_dbc(d["t"][sel], d["main"][sel], F_REF, F_OUT)
        # injection: centre of each pulse_b low against the nearest stage-1 zero crossing
        gf = edges(d, "gb", vdd, "fall")
        gr = edges(d, "gb", vdd, "rise")
        gf = gf[(gf > t0) & (gf < t1)]
        centres, widths = [], []
        for f in gf:
            rr = gr[gr > f]
            if rr.size == 0 or rr[0] - f > T_OUT:
                raise BenchError("settled run: an injection pulse has no end")
            centres.append((f + rr[0]) / 2)
            widths.append(rr[0] - f)
        zc = stage1_zc(d)
        inj = M.inj_err_ps(np.array(centres), zc)
        # against the ring's own crossing, extrapolated from the crossings before each pulse
        # (the pulse itself moves the node's crossing: doc/notes/loop-inj-err.md)
        starts = np.array([c - wd / 2 for c, wd in zip(centres, widths)])
        inj_ring = M.inj_err_free_ps(starts, starts + np.array(widths), zc, 0.5 / self.f_op)
        signed = [float(np.mean(nearest_offset(np.array([c]), zc, T_OUT / 2))) for c in centres]
        half = len(signed) // 2
        inj_move = abs(np.mean(signed[half:]) - np.mean(signed[:half])) * 1e12
        power = M.power_mw(d["t"], -d["idd"], vdd, t0, t1)
        samp = edges(d, "samp", vdd)
        samp = samp[(samp > t0) & (samp < t1)]
        samp_vs_centre = float(np.mean(samp[:len(centres)] - np.array(centres))) * 1e12 \
            if samp.size >= len(centres) else float("nan")
        # injection off, pump on: phase errors against the balanced timing (the reference was
        # moved by REF_SHIFT from it), and vctrl's move, which must have the right sign: a
        # later reference gives DN pulses, which raise vctrl (Kvco < 0), slowing the ring
        pd = self.pump.data
        n_pump = N_EDGES
        _, u_pump = self.step_response(self.pump, settled=0.0)
        _, u_half = self.step_response(self.pump_half, settled=0.0)
        # the reference moved REF_SHIFT later: the output, timed against it, starts REF_SHIFT
        # early and catches up; the error left is REF_SHIFT less what it has caught up
        u_pump = REF_SHIFT - (u_pump - u_pump[0])
        u_half = REF_SHIFT - (u_half - u_half[0])
        halving_ps = float(np.max(np.abs(u_pump[:len(u_half)] - u_half))) * 1e12
        rp = edges(pd, "ref", vdd)
        rp = rp[rp > self.close_local]
        v_first = float(np.interp(rp[0] - 20e-12, pd["t"], pd["vctrl"]))
        v_last = float(np.interp(rp[min(9, rp.size - 1)], pd["t"], pd["vctrl"]))
        dv_pump = (v_last - v_first) * 1e3
        right_way = int(dv_pump * np.sign(REF_SHIFT) > 0)
        # the transistor run judged (settled, or tsettled on the two-run path): vctrl's move
        # over it against the PFD's mean error (buffered reference - fb) there: the pump must
        # move vctrl so as to shrink that error (UP, reference first, pulls vctrl down)
        rs = edges(d, "ref", vdd)
        dv_inj = (float(d["vctrl"][-1]) - float(np.interp(rs[0] - 20e-12, d["t"],
                                                            d["vctrl"]))) * 1e3
        refi = edges(d, "refi", vdd)
        fbe = edges(d, "fb", vdd)
        pe = [r - fbe[np.argmin(np.abs(fbe - r))] for r in refi[refi > rs[0]]]
        pfd_err = float(np.mean(pe)) * 1e12
        correction = int(dv_inj * pfd_err > 0) if abs(pfd_err) > 0.05 else 1
        return dict(drift=drift, fewest=fewest, most=most, start_err=start_err,
                    spur_aux=spur_aux, spur_main=spur_main, inj=inj, inj_move=inj_move,
                    inj_ring=inj_ring,
                    power=power, samp_vs_centre=samp_vs_centre,
                    pulse_ps=float(np.mean(widths)) * 1e12,
                    vctrl_end=float(d["vctrl"][-1]), err_on=err_on, u_pump=u_pump,
                    n_pump=n_pump, pump_halving_ps=halving_ps, dv_pump=dv_pump,
                    right_way=right_way, dv_inj=dv_inj, pfd_err=pfd_err,
                    correction=correction)


def figure_lines(lp, fig, corner, behav):
    """The lines the bench prints, `name = number` (and # comments); cycles_per_ref twice,
    fewest then most."""
    out = []
    if behav:
        out.append(f"# STAND-INS USED (not the IP): {','.join(sorted(behav))}")
    out.append(f"# corner {corner}: band {lp.band}, N = {N_DIV}, step {STEP * 1e12:.4f} ps")
    out.append(f"vctrl_op_v = {lp.vctrl:.7f}")
    out.append(f"f_op_err = {lp.freq_err:.3e}")
    out.append(f"ring_deck_err = {lp.ring_deck_err:.3e}")
    out.append(f"kvco_ghz_per_v = {lp.kv / 1e9:.4g}")
    out.append(f"preset_release_mv = {lp.release_mv:.4f}")
    out.append(f"band_code = {lp.band}")
    out.append(f"sel_code = {lp.sel}")
    out.append(f"dcdl_code = {lp.code}")
    out.append(f"div_ratio = {N_DIV}")
    out.append(f"step_halving_rel = {abs(lp.halving):.3e}")
    out.append(f"step_halving_ok = {int(abs(lp.halving) < HALVING_TOL)}")
    out.append(f"f_coarse_err = {lp.coarse_err:.3e}")
    out.append(f"sampler_agree = {lp.samp_agree}")
    out.append(f"sampler_flip = {lp.samp_flip}")
    if PATH == "whole":
        out.append("# below: the whole-transistor settled run (settle.sp, then settled.sp from its "
                   "end state); the last 10 reference cycles are settled.sp's; start_err_ps from "
                   "settle.sp's first edge after the loop closes")
    else:
        out.append("# below: the two-run path: start_err_ps and the first 10 edges from the "
                   "settling run with the rings and the divider as fitted stand-ins (bsettle.sp, "
                   "behavioural); every other figure from the 10 reference cycles on transistors "
                   "alone started in lock (tsettled.sp, schematic)")
    out.append(f"start_err_ps = {fmt(fig['start_err'])}")
    out.append(f"lock_drift_ps = {fmt(fig['drift'])}")
    out.append(f"cycles_per_ref = {fig['fewest']}")
    out.append(f"cycles_per_ref = {fig['most']}")
    out.append(f"spur_aux_dbc = {fmt(fig['spur_aux'])}")
    out.append(f"spur_main_dbc = {fmt(fig['spur_main'])}")
    out.append(f"spur_aux_below_main_db = {fmt(fig['spur_main'] - fig['spur_aux'])}")
    out.append(f"inj_err_ps = {fmt(fig['inj'])}")
    out.append(f"inj_err_move_ps = {fmt(fig['inj_move'])}")
    out.append(f"inj_err_ring_ps = {fmt(fig['inj_ring'])}")
    out.append(f"pulse_width_ps = {fmt(fig['pulse_ps'])}")
    out.append(f"samp_vs_pulse_centre_ps = {fmt(fig['samp_vs_centre'])}")
    out.append(f"vctrl_move_inj_mv = {fmt(fig['dv_inj'])}")
    out.append(f"pfd_err_ps = {fmt(fig['pfd_err'])}")
    out.append(f"correction_right_sign = {fig['correction']}")
    out.append(f"power_mw = {fmt(fig['power'])}")
    out.append("# injection on (" + ("settle.sp + settled.sp" if PATH == "whole" else
                                    "bsettle.sp, behavioural") + "): phase error (ps) at each "
               "reference edge after the loop closes, against the mean of the last 10")
    out.append("# " + " ".join(f"{x * 1e12:.2f}" for x in fig["err_on"]))
    out.append(f"# injection off, pump on (pump.sp, {POINTS_COARSE} points a cycle): phase error"
               " (ps) at each reference edge: the step less what the output has caught up")
    out.append("# " + " ".join(f"{x * 1e12:.2f}" for x in fig["u_pump"]))
    out.append(f"pump_step_halving_ps = {fmt(fig['pump_halving_ps'])}")
    out.append(f"pump_step_halving_ok = {int(fig['pump_halving_ps'] < STEP_HALVING_PS)}")
    out.append(f"vctrl_move_pump_mv = {fmt(fig['dv_pump'])}")
    out.append(f"vctrl_right_way = {fig['right_way']}")
    return out


def cost_lines():
    """# lines: each run's simulated time, points a cycle, CPU and wall."""
    out = ["# runs: name, simulated ns, points a cycle, CPU s, wall s"]
    for name, ns, pts, cpu, wall in COST:
        out.append(f"# {name} {ns:.2f} {pts} {cpu:.0f} {wall:.0f}")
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
        if PATH not in ("two", "whole"):
            raise BenchError(f"SUCIL_PATH={PATH!r}: 'two' (the two-run path) or 'whole'")
        setup = Setup(behav)
        if setup.corner not in RUN_CORNERS:
            raise BenchError(f"corner {setup.corner}: the loop is run at "
                             f"{', '.join(RUN_CORNERS)} only in this cut (signoff/pending)")
        lp = Loop(setup)
        lp.run()
        fig = lp.figures()
        if not fig["right_way"]:
            raise BenchError(f"injection-off step: vctrl moved {fig['dv_pump']:+.4f} mV, the "
                             "wrong way for a later reference")
    except (BenchError, M.MeasureError) as e:
        print(f"loop bench FAILED: {e}", flush=True)
        for line in cost_lines():
            print(line)
        print(f"cpu_s = {fmt(cpu_seconds())}")
        return 1
    # the phase errors at the first reference edges, for the model comparison in this run
    with open(os.path.join(setup.dir, "steps.csv"), "w") as f:
        f.write("edge,inj_on_ps,inj_off_pump_on_ps\n")
        for k in range(N_EDGES):
            on = fig["err_on"][k] * 1e12 if k < len(fig["err_on"]) else float("nan")
            f.write(f"{k},{on:.4f},{fig['u_pump'][k] * 1e12:.4f}\n")
    for line in figure_lines(lp, fig, setup.corner, behav):
        print(line)
    for line in cost_lines():
        print(line)
    print(f"cpu_s = {fmt(cpu_seconds())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
