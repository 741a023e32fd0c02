#!/usr/bin/env python3
"""SUCIL loop bench (signoff command bench `loop`): the whole injection-locked loop on transistors.

    python3 scripts/sucil.py loop [--behav NAME,NAME...]

Run by signoff once a corner, in the project's root, with SIGNOFF_HEADER (models, corner
parameters), SIGNOFF_NETLIST (the leaf cells), SIGNOFF_DIR (its run folder) and
SIGNOFF_CORNER / _VDD set. Every deck it writes includes those two files, the levels above
(spice/ring4.sp, spice/tro.sp, spice/sucil_ana.sp) and the kit cells that this level and the
bench use; ngspice runs in SIGNOFF_DIR with this script's own .spiceinit, one thread, trap, at
most JOBS at once. doc/loopbench.md gives each run's cost and the plan per corner.

Every run but the band scans and wrelax continues an earlier transistor run: ngspice writes every node's
voltage at the end of a run (wrnodev), and the next run holds them by .ic through an operating
point (no uic), which settles only the devices' inner nodes; the rings do not relax again.
(ngspice's snapshot commands, snsave and snload, were tried and do not continue these decks
faithfully: doc/loopbench.md.)

Steps, at N = 12 (250 MHz reference, 3.0 GHz output); doc/loopbench.md gives each run's cost:
 1. Band search (band_search): the ring deck (the rings with every block that loads them,
    ring_deck_netlist) from the start state at the IP's two preset levels (pregen's pre_sel 0
    and 1), the band code stepped through SCAN_BANDS; the band and the pump-current code chosen
    from the counts as the logic chooses them (rtl/: band tolerance, R15's thresholds); the
    vctrl guess for 3.0 GHz. A band that no count brackets is printed (band_bracketed = 0) and
    the nearest is kept.
 2. Operating points (operating_points), side by side: the ring deck at STEP (and at
    POINTS_COARSE, where that differs: today every run is at 100 points a cycle), each run
    continuing the last and moving vctrl until |f/3 GHz - 1| <= FREQ_TOL; wrelax, the whole deck for 6 ns from the start state (its fb edge gives the
    first choice of selection); the sampler's aperture from the model's own sampler decks
    (scripts/model.py deck_sampler) at this corner. Every free run steps the DCDL code once a
    reference period, which times the codes (samp against the reference pin).
 3. Trim (trim), side by side: trim_a, the whole deck at the operating point and the chosen
    selection (its frequency corrects both operating points); xfer, the injection's phase
    transfer on the ring deck (11 isolated pulses across the half period; its fit sets the
    ring stand-in's injection and the closed runs' starting vctrl, no figure); balance, the PFD and pump's zero-charge
    delay. Then trim_b from trim_a's end: pump on with the
    reference at that balance, injection off, three DCDL codes around the code that puts the
    sampler's decision (samp plus its aperture) on stage 1's falling crossing, one a reference
    cycle; the sampler's decisions choose the code as the logic's sign search does.
 4. Closed runs (closed_runs). PATH chooses (SUCIL_PATH: two, the default and CI's; whole, `make
    loop`; auto). On the two-run path (closed_runs_two; issue 13 item 1, design review R21, R28
    to R30): bsettle, the settling run, from trim_b's end with its codes, the oscillator and the
    dividers as stand-ins fitted at this corner (benches/behav/tro_fit.sp: the whole deck's
    frequency and gain at the operating point, the injection's transfer from xfer;
    ringdiv_fit.sp: the whole deck's delay from stage 1 to fb), phsnap, fcnt and kicksync left
    out, every other block on transistors, the reference REF_SHIFT later than the balance,
    N_SETTLE cycles: start error and lock drift. Then, side by side from trim_b's transistor
    state with vctrl and the filter from the settling run's end and the reference placed where
    it left the ring: lock (LOCK_LEAD + LOCK_JUDGED cycles in lock: spurs, power, and the
    injection error as the phase P that each pulse restores over beta, inlock_reading; then the
    DCDL code stepped by BETA_CODES, a cycle each: beta on transistors) and lstep (STEP_LEAD
    cycles in lock, then the reference REF_SHIFT later and N_AFTER cycles: the count, the
    correction and the step's edges). Beside them, at PUMP_CORNERS, pump (the reference
    REF_SHIFT later, injection off, N_EDGES edges). On the whole-transistor path: inlock
    (INLOCK_LEAD + N_INLOCK cycles, the same figures), pump, and settled (the reference
    REF_SHIFT later, injection on, N_EDGES edges: start error, the first edges, lock drift and
    count over the last N_LAST), side by side.
 5. The model's same two steps from the same start (model_agreement: scripts/model.py
    step_params with the delays measured on trim_b, measure_pump_pfd, step_pair);
    model_err_pct the worse of the two (the injection-on step alone where the pump run did
    not run).
 Every printed check is judged (bench_failures): a band that no count brackets, a pump run
 whose vctrl moves the wrong way, an injection-on step whose correction has the wrong sign or
 is too small to judge, an in-lock run whose injection error still moves more than
 INJ_MOVE_PS, and beta up and down more than BETA_AGREE apart each fail the bench. An in-lock
 reading that fails its own line check prints no injection figure (the row inj_timing has no
 value there and fails) and leaves the bench's other figures standing. (The
 step-halving runs half and pump_half, whose checks nothing judged, left the bench: design
 review R27.)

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
import threading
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
POINTS = 100                       # points an output cycle of every run (issue 13 item 1: 100
                                   # points a cycle unless a judged halving check says otherwise;
                                   # 200 before, for the runs that feed a timing or a spur)
STEP = T_OUT / POINTS              # 3.333 ps: the step of every run that feeds a timing figure
POINTS_COARSE = 100                # the step runs (settled, pump) and their operating point:
                                   # 50 and 67 points a cycle stop here ("timestep too small"
                                   # at ff; doc/notes/loop-50-points.md)
# The two-run path (issue 13 item 1; design review R21, R28 to R30)
N_SETTLE = 40                      # reference cycles of the settling run (30 to 50)
LOCK_LEAD = 2                      # whole-deck run: cycles after its start not judged, then
LOCK_JUDGED = 4                    # cycles judged in lock (spurs, injection error, power): about
                                   # six lead cycles before the step (R30), then the DCDL code
                                   # stepped by BETA_CODES (beta), then the reference step and
N_AFTER = 10                       # the cycles after it (count, correction, model_agreement)
STEP_LEAD = 3                      # the step runs beside the in-lock run from the same state
                                   # (one run in series would set the bench's wall: about 19
                                   # cycles at 19 s of CPU a ns): this many cycles in lock before
                                   # the step, the first left out of the mean it is read against
# corners at which the injection-off, pump-on step runs (second review case 3; issue 13 item 3:
# tt in CI, every corner in `make loop-corners`)
PUMP_CORNERS = tuple(c for c in os.environ.get("SUCIL_PUMP_CORNERS", "tt").split(",") if c)
FREQ_TOL = 2e-5                    # operating point: |f / 3.0 GHz - 1| at the run's own step,
                                   # at both steps (issue 6 item 7, design review R18)
OP_RUNS = 9                        # ring-deck runs allowed to reach it, at each step
OP_MIN_RUNS = 3                    # and at least this many: each times two DCDL codes, and the
                                   # code table's bit fit needs seven timed codes or more
                                   # (code_delay; the ring deck's runs are 5.4 ns, about 30 s)
KV_MIN_DV = 1e-4                   # the last two points give the gain only this far apart: at
                                   # ss the frequency read from a run moves by about 2e-5 from
                                   # run to run at the same vctrl (doc/notes/loop-op-noise.md)
OP_FROM = 1.2e-9                   # each is measured from here (the rings settle within 0.5 ns
OP_TSTOP = 5.4e-9                  # of a move) over one whole reference period
REF_SHIFT = 25e-12                 # reference moved later than its balanced timing (the step)
N_LAST = 10                        # cycles judged at the end
N_INLOCK = 4                       # cycles the in-lock run judges on the whole-transistor path
                                   # (spurs, injection timing, power: one reference period
                                   # reads the spur; lock drift and count come from the
                                   # settled run there), after INLOCK_LEAD cycles it does not
                                   # judge; the two-run path judges N_LAST after one
INLOCK_LEAD = 4                    # at ss the injection error still moved 0.302 ps over 4
                                   # cycles after one (run lss3), at tt 0.433 ps after two (run
                                   # ltt7; doc/notes/loop-inlock-lead.md)
N_EDGES = 20                       # reference edges whose phase error is kept (model_agreement)
SEL_RECHECKS = 2                   # new choices of the selection from the check run (trim)
INJ_MOVE_PS = 0.3                  # the in-lock run fails while inj_err moves more than this (R16)
# beta on transistors where the trim is made (design review R32): after the judged cycles the
# in-lock run steps the DCDL code one up, then one down, then back, a reference cycle each (the
# last pulse closes the window after the step down); the phase that each stepped pulse restores,
# against the last judged pulse's and less the ring's own move since the steps began, over the
# pulse's move gives beta (measure.beta_from_steps)
BETA_CODES = (+1, -1, 0)
BETA_AGREE = 0.30                  # the bench fails where beta up and down differ by more than this
                                   # share of their mean
RESTORE_GUARD_AFTER = 1.2e-9       # the ring's crossings are read from this long after a pulse ends:
                                   # at tt its crossings still sit 0.66 / 0.40 / 0.13 ps off their
                                   # line 0.46 / 0.79 / 1.13 ns after a pulse, within 0.03 ps from
                                   # 1.46 ns (run base_tt's in-lock run, read with this
                                   # bench's functions: note loop-inj-restored); the jump moves
                                   # 0.07 ps between guards of 1.2 and 2.2 ns
RESTORE_GUARD_BEFORE = 0.2e-9      # to this long before the next one starts (measure.restored_phase)
RESTORE_RESID = 0.2e-12            # a window's crossing this far off its line fails the reading
CORR_EDGES = 10                    # the step run's correction is read over its first ten edges, and
CORR_MIN = 0.2                     # is judged where the output moved at least this share of the step
JOBS = int(os.environ.get("SUCIL_JOBS", "4"))   # ngspice processes at once (one thread each)
# Corners at which the bench runs (SUCIL_CORNERS, comma-separated; default tt). On the two-run
# path a corner takes about 49 CPU-minutes (tt about 70 with the injection-off step), against
# CI's 300 CPU-minutes of which the other benches take about 190: so CI runs the bench at tt
# only; at ss and ff it stops at once with a failure that names this reason, and its rows
# there stand in signoff/pending (loop_cost). `make loop-corners` runs all three.
CORNERS_RUN = tuple(c for c in os.environ.get("SUCIL_CORNERS", "tt").split(",") if c)
# Which closed runs: "two" (the default, which CI runs: the specification's two runs, the
# settling run with the oscillator and the dividers as stand-ins fitted at the corner, then the
# whole transistor deck from its state: closed_runs_two), "whole" (the whole-transistor settled
# run, `make loop`, the main job) or "auto" (the whole-transistor run where it is predicted to
# fit SETTLED_WALL_S of wall, from this bench's own whole-deck runs, else the two-run path).
PATH = os.environ.get("SUCIL_PATH", "two")
SETTLED_WALL_S = 30 * 60           # the specification's rule: 30 minutes of wall a corner
COARSE_COST_RATIO = 0.65           # wall a simulated ns at POINTS_COARSE against POINTS, the
                                   # whole deck (13 to 23 against 23 to 34 s: doc/loopbench.md)
BEHAV_FIT = ("tro_fit", "ringdiv_fit")   # benches/behav stand-ins of the two-run path's settling run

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

VCTRL_WINDOW = (0.12, 0.12)        # vctrl kept this far from vss and from vdd (a guess
                                   # outside means no band reaches 3.0 GHz)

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


# rshunt of the start-state deck, tried in turn: at 10 Gohm its operating point failed (gmin
# and source stepping, then "timestep too small" in the transient operating point) with vctrl
# held at the band-search preset (tt); 1 Gohm converged at tt and failed at ss (vctrl at the
# guess) and ff (preset closed); 0.1 Gohm converged at both (doc/notes/loop-kicksync-op.md)
START_RSHUNT = (1e9, 1e8)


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
RING_TIES = ("up", "dn", "fb", "muxo", "pfd_trip")


def drop_instances(ana_text, pattern, added):
    """(sucil_ana's text less the instances whose line matches pattern, with their continuation
    lines; the lines `added` put just before .ends), the number of instances dropped."""
    out, dropped = [], 0
    skip = False
    for line in ana_text.splitlines():
        if skip and line.startswith("+"):
            continue
        skip = False
        if pattern.match(line):
            skip, dropped = True, dropped + 1
            continue
        if line.strip().lower().startswith(".ends"):
            out += added
        out.append(line)
    return "\n".join(out) + "\n", dropped


def ring_deck_netlist(ana_text):
    """sucil_ana's text less the instances in RING_DROP, with RING_TIES tied to vss (1 kohm)."""
    text, dropped = drop_instances(
        ana_text, RING_DROP, ["* ring deck (bench only): nets of the blocks left out, tied low"]
        + [f"Rtie_{n} {n} vss 1k" for n in RING_TIES])
    if dropped != 29:
        raise BenchError(f"ring deck: dropped {dropped} instances of sucil_ana, expected 29 "
                         "(24 fabric drivers, mux, div, pfd, phsnap, fcnt)")
    return text


# The settling deck (the two-run path's first run, issue 13 item 1): sucil_ana with the
# oscillator and the dividers behavioural. The rings with their injection become the fitted
# phase oscillator (benches/behav/tro_fit.sp, the same instance Xtro); the phase buffers,
# fabric drivers, multiplexer and divider become one stand-in from the main ring's stage-1
# crossings to fb with the whole deck's delay (benches/behav/ringdiv_fit.sp); phsnap, fcnt and
# kicksync, idle in lock, are left out (their loads are inside the fitted oscillator, whose
# frequency is the whole deck's). The reference buffer, PFD, pump, filter, preset generator,
# replica bias, DCDL, pgen and sampler stay transistors. The main and auxiliary ports (ph0, ph4)
# are the ring's stage-1 differential through a smooth comparator, for timing only.
SETTLE_DROP = re.compile(r"^X(ks|pb\d+|fd\d+|mux|div|ps|fc)\s", re.I)
SETTLE_DROPPED = 1 + 24 + 24 + 4


def settle_deck_netlist(ana_text):
    """sucil_ana's text for the settling run (see above)."""
    aux_n = (AUX_PORT + 12) % 24
    added = ["* settling deck (bench only, not the IP): the dividers as one fitted stand-in on "
             "the main ring's stage 1",
             f"Xrdv r{MAIN_P} r{MAIN_N} fb vdd vss ringdiv",
             "* the main and auxiliary ports for timing: stage-1 differential through a smooth "
             "comparator",
             f"Bmain ph{MAIN_PORT} vss V=0.5*v(vdd)*(1+tanh((v(r{MAIN_P})-v(r{MAIN_N}))/0.01))",
             f"Baux ph{AUX_PORT} vss V=0.5*v(vdd)*(1+tanh((v(r{AUX_PORT})-v(r{aux_n}))/0.01))",
             "* nets of the blocks left out, tied low"]
    added += [f"Rtie_{n} {n} vss 1k" for n in ("muxo", "fcnt_q")
              + tuple(f"q{k}" for k in range(24))]
    text, dropped = drop_instances(ana_text, SETTLE_DROP, added)
    if dropped != SETTLE_DROPPED:
        raise BenchError(f"settling deck: dropped {dropped} instances of sucil_ana, expected "
                         f"{SETTLE_DROPPED} (kicksync, 24 phase buffers, 24 fabric drivers, mux, "
                         "div, phsnap, fcnt)")
    return text


def settle_keep(text):
    """(nets, instances) of the settling deck's sucil_ana (lower case): a saved state's node
    xana.NET is kept if NET is one of the nets, xana.XI.* if XI is one of the instances."""
    nets, inst = set(), set()
    body = False
    for line in text.splitlines():
        low = line.strip().lower()
        if low.startswith(".subckt sucil_ana"):
            body = True
            nets.update(low.split()[2:])
            continue
        if not body or not low or low[0] in "*.":
            if low.startswith(".ends"):
                body = False
            continue
        toks = [t for t in low.split() if "=" not in t and not t.startswith("$")]
        if low[0] == "+":
            nets.update(toks[1:])
            continue
        if "$" in low:
            toks = [t for t in low.split("$")[0].split() if "=" not in t]
        inst.add(toks[0])
        nets.update(toks[1:-1] if toks[0][0] == "x" else toks[1:3])
    return nets, inst


def settle_state(state, keep):
    """A saved whole-deck state less the nodes that the settling deck does not have."""
    nets, inst = keep
    out = {}
    for n, v in state.items():
        parts = n.split(".")
        if parts[0] != "xana":
            out[n] = v
            continue
        if len(parts) == 2:
            if parts[1] in nets:
                out[n] = v
        elif parts[1] in inst and parts[1] != "xtro":
            out[n] = v
    return out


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
        self.kit = kit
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
        # the two-run path's settling deck: sucil_ana with the oscillator (rings, phase
        # buffers, injection) and the dividers (multiplexer, divider, counter) as stand-ins fitted
        # at the corner, and the blocks idle in lock (phsnap, kicksync) and the fabric drivers
        # left out (settle_deck_netlist)
        settle_ana = os.path.join(self.dir, "sucil_ana_settle.spice")
        settle_text = settle_deck_netlist(open(os.path.join(ROOT, "spice", "sucil_ana.sp")).read())
        with open(settle_ana, "w") as f:
            f.write(settle_text)
        self.settle_keep = settle_keep(settle_text)
        self.includes_behav = ([self.header, self.netlist]
                               + [os.path.join(ROOT, "benches", "behav", b + ".sp")
                                  for b in BEHAV_FIT]
                               + [kit, settle_ana])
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


FLOAT_V = 0.0                      # mean of an off capbank unit's node (its keeper holds it near 0 V)


def capbank_nodes():
    """[(node, ring port of the output it hangs on, bit)] of every capbank unit's node
    (tro > ring4 > capbank n0..n3): stage st of ring r has outputs at ports (4 r + 3 (st - 1))
    mod 24 (p) and that + 12 (n)."""
    out = []
    for r in range(3):
        for st in range(1, 5):
            pp = (4 * r + 3 * (st - 1)) % 24
            for pol, port in (("p", pp), ("n", (pp + 12) % 24)):
                for i in range(4):
                    out.append((f"xana.xtro.xr{r}.xb{st}{pol}.n{i}", port, i))
    return out


def capbank_ic(band, vdd, vctrl):
    """.ic of the node under each OFF capbank unit: on its settled path (mean FLOAT_V, following
    its output's start value through the unit's capacitor), so that a run from the start recipe
    does not spend its first nanoseconds charging it (the keeper settles it in ~2 ns; without
    a keeper it crept for microseconds: doc/notes/loop-capbank-float.md)."""
    m, a = (vdd + vctrl) / 2, 0.4 * (vdd - vctrl)
    w = []
    for node, port, i in capbank_nodes():
        if not (band >> i) & 1:
            v0 = m - a * math.sin(2 * math.pi * port / 24)
            w.append(f"v({node})={FLOAT_V + 0.9 * (v0 - m):.4f}")
    return [".ic " + " ".join(w[k:k + 8]) for k in range(0, len(w), 8)]


def capbank_switch(state, old_band, new_band, vdd, vctrl):
    """.ic values for a run that continues `state` with another band code: the nodes of the
    units that the new code turns off start on their settled path from the state's ring
    outputs (as capbank_ic), the units it turns on at 0 V (their switch holds them there)."""
    m = (vdd + vctrl) / 2
    over = {}
    for node, port, i in capbank_nodes():
        was, now = (old_band >> i) & 1, (new_band >> i) & 1
        if was == now:
            continue
        if now:
            over[node] = 0.0
        else:
            ring = f"xana.r{port}"
            if ring not in state:
                raise BenchError(f"the saved state has no ring node {ring}")
            over[node] = FLOAT_V + 0.9 * (state[ring] - m)
    return over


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
    lines = lines + kicksync_ic(setup.vdd)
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


def kicksync_ic(vdd):
    """kicksync.sp's 'no kick' recipe for a deck that starts from an operating point with the
    requests low: masters (m*) at vdd, slaves (x*) and both kicks at 0."""
    x = "xana.xks"
    w = [f"v({x}.{n}_{c})={vdd:.4g}" for c in (1, 2) for n in ("m1", "m2")]
    w += [f"v({x}.{n}_{c})=0" for c in (1, 2) for n in ("x1", "x2")]
    w += ["v(xana.kick1)=0", "v(xana.kick2)=0"]
    return [".ic " + " ".join(w)]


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
SOURCE_NODES = re.compile(r"^(vdd|vddf|vdb|refs|.*_s)$")
RING_ONLY = {f"xana.{n}" for n in RING_TIES} | {f"q{k}" for k in range(24)} | {"fcnt_q"}


BREAK_LEAD = 3e-12                 # a closed run's time point this long before each samp edge


def step_breaks(times):
    """Deck lines that make ngspice take a time point at each of `times` (s) and restart its
    step small there: a 1 mV bump, 1 ps long, on a node of its own (1 kohm to ground), which
    nothing else touches. A simulation aid, no part of the IP or of the bench's drives: at ff
    the closed runs at 100 points a cycle stopped on "Timestep too small" a few ps after samp,
    in the sampler's decision, which a step of 3.3 ps entered from its full length
    (doc/notes/loop-ff-sampler-step.md)."""
    ts = sorted(t for t in times if t > 2e-12)
    if not ts:
        return []
    pts = " ".join(f"{t - 1e-12:.6e} 0 {t:.6e} 1m {t + 1e-12:.6e} 0" for t in ts)
    if any(b - a < 3e-12 for a, b in zip(ts, ts[1:])):
        raise BenchError("step breaks closer than 3 ps")
    return ["* step breaks (simulation aid, not the IP): a time point before each samp edge",
            f"Vbp bpn 0 PWL(0 0 {pts})", "Rbp bpn 0 1k"]


def deck(setup, title, tstop, *, vctrl, band, sel, codes, ref_src, cp_en, inj_en,
         rst_n, icp=0, pre=((0, 0),), pre_sel=0, step=STEP, start=None, uic=True, ring=False,
         ref_high=T_REF / 2, out="out.txt", state="state.ic", op_only=False, op_hold=False,
         ic_over=None, behav_params=None, options="", rshunt=1e10, breaks=()):
    """The bench around sucil_ana: supplies, reference through kit inverters, codes and
    controls through 1 kohm, 10 fF after each fabric driver; saves SAVE to `out` and every
    node's voltage at the end to `state` (ngspice's wrnodev).

    vctrl: its start value in a run from the start state (uic; the filter's two nodes are set
    to it). ref_src: rise times of the reference source (those before t = 0 set its level at
    0). codes: [(t, code), ...] for the DCDL (first at t = 0); pre, cp_en, inj_en, rst_n:
    [(t, 0/1), ...]. icp, pre_sel: the pump-current and preset-level codes (static). The
    preset (pregen, inside the IP) stays open in every transient: with pump and preset off,
    vctrl floats on the filter's capacitors (lpf.sp: under 4 uV in 390 ns), so each run sets it
    by .ic. start: {node: volts}. uic: start from `start` plus the blocks' recipes without an
    operating point (the first runs); else `start` is the state of an earlier run, held by .ic
    through an operating point that settles the devices' inner nodes (a continuing run). ring:
    the ring deck (ring_deck_netlist). ic_over: .ic values that replace the state's (a new
    vctrl). op_only: the start-state deck's operating point, with the preset closed (pre high)
    at level pre_sel, or (op_hold) vctrl held at `vctrl` by a bench source (that deck only
    gives a start state; no figure reads it). options: extra .option text. breaks: times at
    which ngspice must take a time point (step_breaks)."""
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
    L += step_breaks(breaks)
    L.append("* reference: PWL source, then two kit inverters on the bench supply (real edges)")
    L.append(f"Vref refs 0 {pwl_clock(ref_src, vdd, tstop, high=ref_high)}")
    L.append("Xr1 0 vdb refs ra INVx1_ASAP7_75t_R")
    L.append("Xr2 0 vdb ra refp INVx2_ASAP7_75t_R")
    L.append("Cw_ra ra 0 {cwire}")
    L.append("Cw_refp refp 0 {cwire}")
    L.append("* static codes and controls, each through 1 kohm")
    static = {}
    band0 = band_at_start(band)
    if isinstance(band, int):
        for k, b in enumerate(bits(band, 4)):
            static[f"b{k}"] = b
    else:
        L.append("* band code stepped: [(t, code), ...] = " + repr(list(band)))
        for k in range(4):
            L.append(f"Vb{k} b{k}_s 0 {pwl_logic([(t, (c >> k) & 1) for t, c in band], vdd)}")
            L.append(f"Rb{k} b{k}_s b{k} 1k")
    for k, b in enumerate(bits(sel, 5)):
        static[f"s{k}"] = b
    for k, b in enumerate(bits(N_DIV, 4)):
        static[f"n{k}"] = b
    for k, b in enumerate(bits(icp, 2)):
        static[f"icp{k}"] = b
    for k, b in enumerate(bits(pre_sel, 2)):
        static[f"pre_sel{k}"] = b
    static["lim_en"] = 0
    static["kreq1"] = 0                     # no kick requested: kicksync holds 'no kick'
    static["kreq2"] = 0
    static["samp_half"] = 0                 # pgen's half-step option off (the trim's codes are whole)
    static["fcnt_en"] = 0
    for name, b in static.items():
        L.append(f"V{name} {name}_s 0 {b * vdd:.4g}")
        L.append(f"R{name} {name}_s {name} 1k")
    for k in range(CODE_BITS):
        steps = [(t, (c >> k) & 1) for t, c in codes]
        L.append(f"Vd{k} d{k}_s 0 {pwl_logic(steps, vdd)}")
        L.append(f"Rd{k} d{k}_s d{k} 1k")
    if op_only:
        pre = [(0, 0 if op_hold else 1)]
    for name, steps in (("pre", pre), ("cp_en", cp_en), ("inj_en", inj_en), ("rst_n", rst_n)):
        L.append(f"V{name} {name}_s 0 {pwl_logic(list(steps), vdd)}")
        L.append(f"R{name} {name}_s {name} 1k")
    if op_only and op_hold:
        L.append("* start-state deck only: vctrl held by the bench while the preset is open")
        L.append(f"Vhold vctrl 0 {vctrl:.7f}")
    L.append("* loads: 10 fF after each fabric driver; cwire on every net this level wires")
    for k in range(24):
        L.append(f"Cf{k} ph{k} 0 10f")
    port_nets = (["vctrl", "q", "fcnt_q", "pfd_trip"] + [f"q{k}" for k in range(24)]
                 + [f"b{k}" for k in range(4)] + [f"s{k}" for k in range(5)]
                 + [f"d{k}" for k in range(5)] + [f"n{k}" for k in range(4)]
                 + ["cp_en", "icp0", "icp1", "inj_en", "lim_en", "pre", "pre_sel0",
                    "pre_sel1", "rst_n", "kreq1", "kreq2", "samp_half", "fcnt_en"])
    for n in port_nets:
        L.append(f"Cw_{n} {n} 0 {{cwire}}")
    ph = " ".join(f"ph{k}" for k in range(24))
    qs = " ".join(f"q{k}" for k in range(24))
    L.append(f"Xana refp {ph} vctrl b0 b1 b2 b3 s0 s1 s2 s3 s4 d0 d1 d2 d3 d4 n0 n1 n2 n3")
    L.append(f"+ cp_en icp0 icp1 inj_en lim_en pre pre_sel0 pre_sel1 rst_n pfd_trip kreq1 kreq2"
             f" samp_half q {qs} fcnt_en fcnt_q")
    L.append("+ vdd vddf 0 sucil_ana")
    # rshunt: a resistor from every node to ground: kicksync's stack nodes between two off
    # devices leave the operating point singular without one (spice/kicksync.sp's header); the
    # start-state deck needs 1 Gohm (doc/notes/loop-kicksync-op.md), every other deck 10 Gohm.
    # klu noopiter (transient decks, which start from an earlier run's state): the KLU solver
    # and the operating point straight into gmin stepping (the direct Newton attempt before it
    # never converges on these decks): the same operating point, about a third of its CPU, and
    # the transient about 30 % faster (doc/notes/loop-klu.md). The start-state deck (an
    # operating point from nothing, with the stand-ins) keeps the sparse solver: with klu
    # noopiter it ended in NaN at tt. A KLU run that stops on "Timestep too small" runs once
    # more on the sparse solver (sparse_retry_text)
    solver = "" if op_only else KLU_OPTION
    L.append(f".option method=trap{solver} rshunt={rshunt:g}"
             + (" " + options if options else ""))
    if op_only:
        L += ic_lines(setup, vctrl, band0, sel, rings_only=True)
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
        kept = settle_state(ics, setup.settle_keep)
        kept.update({n: v for n, v in ics.items() if n in STANDIN_STATE})
        ics = kept
    if ring:
        ics = {n: v for n, v in ics.items() if not n.startswith(RING_LEFT_OUT)}
    if uic:
        ics.update(ic_dict(ic_lines(setup, vctrl, band0, sel)))
        ics.update({"vctrl": vctrl, "xana.xlpf.nz": vctrl})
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


def band_at_start(band):
    """The band code at t = 0 of a static code or of a [(t, code), ...] schedule."""
    if isinstance(band, int):
        return band
    band = list(band)
    if not band or band[0][0] != 0:
        raise BenchError("a band schedule starts at t = 0")
    return int(band[0][1])


REPBIAS_NODES = ("xana.xrep.", "xana.vbn")


def released(state):
    """A saved state less the replica bias's nodes and vbn: a run that moves vctrl lets its
    operating point solve them anew (the replica is a DC circuit, so that is its settled state);
    held at their old values they settled through the rings for several ns after every move
    (period still moving 0.6 ps 6 ns after a 0.5 mV move, against flat within 0.5 ns released:
    scratch runs at tt, doc/loopbench.md)."""
    return {n: v for n, v in state.items() if not n.startswith(REPBIAS_NODES)}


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


# the ring stand-in's own state nets (benches/behav/tro_fit.sp), set by Loop.standin_state
STANDIN_STATE = {"xana.xtro.xs", "xana.xtro.ys", "xana.xtro.hx", "xana.xtro.hy"}


# instances of sucil_ana that the ring deck leaves out (their inner nodes are not in it)
RING_LEFT_OUT = tuple(f"xana.{x}." for x in ("xmux", "xdiv", "xpfd", "xps", "xfc")) + tuple(
    f"xana.xfd{k}." for k in range(24))


# =============================================================================================
# running ngspice

LOG_BAD = re.compile(r"error|abort|timestep too small|singular matrix|interrupted|"
                     r"cannot|not found|unknown|fatal|failed", re.I)
LOG_OK = re.compile(r"^\s*(warning: .*no. of iterations|note: )", re.I)
GMIN_DONE = re.compile(r"^\s*note: .*gmin stepping completed", re.I)
GMIN_WARN = re.compile(r"^\s*warning: singular matrix:", re.I)


def check_log(log_path, tstop, data_path):
    """Raise BenchError if the log shows any error or the data stops short of tstop."""
    text = open(log_path, errors="replace").read()
    lines = text.splitlines()
    # a singular-matrix warning inside a gmin stepping that then completed is ngspice's own
    # way to the operating point (the replica bias is solved anew in a run that moves vctrl)
    done = [i for i, ln in enumerate(lines) if GMIN_DONE.search(ln)]
    last_done = done[-1] if done else -1
    bad = [ln for i, ln in enumerate(lines) if LOG_BAD.search(ln) and not LOG_OK.search(ln)
           and not (i < last_done and GMIN_WARN.search(ln))]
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
SLOTS = threading.BoundedSemaphore(JOBS)   # ngspice processes at once, over every thread
CANCEL = threading.Event()                 # set when a run fails: no further run starts


def ngspice(setup, name, dpath):
    """ngspice -b on a written deck in the run folder, inside one of the JOBS slots; (return
    code, CPU s of that process, wall s)."""
    log = os.path.join(setup.dir, name + ".log")
    with SLOTS:
        if CANCEL.is_set():
            raise BenchError(f"{name}: not started (an earlier run failed)")
        w0 = time.time()
        with open(log, "w") as lf:
            p = subprocess.Popen(["ngspice", "-b", dpath], cwd=setup.dir, stdout=lf,
                                 stderr=subprocess.STDOUT)
            _, status, ru = os.wait4(p.pid, 0)
        wall = time.time() - w0
    return os.waitstatus_to_exitcode(status), ru.ru_utime + ru.ru_stime, wall, log


KLU_OPTION = " klu noopiter"
STEP_TOO_SMALL = re.compile(r"timestep too small", re.I)


def sparse_retry_text(text, log_text):
    """The deck again on the sparse solver (noopiter kept), if the run on KLU stopped on
    "Timestep too small" (at ff a settled run did, at 7.1 ns, on the reference driver's inner
    node: doc/notes/loop-klu.md); else None (the failure is final)."""
    if KLU_OPTION not in text or not STEP_TOO_SMALL.search(log_text):
        return None
    return text.replace(KLU_OPTION, " noopiter", 1)


TRAN_LINE = re.compile(r"^\.tran (\S+) ", re.M)
SMALL_START = 1e-13                # the .tran's first step on the last retry


def small_start_retry_text(text, log_text):
    """The deck again with the transient's first step at SMALL_START (its step cap unchanged),
    if the run on the sparse solver stopped on "Timestep too small": at ff the ring deck's xfer
    run stopped 7.6 ps in on both solvers, on the reference driver's inner node, and ran
    through with a first step of 0.1 ps (scratch copies of run t5_ff's deck; trtol = 1, xmu
    = 0.4 or gear integration also ran through; doc/notes/loop-two-run.md); else None."""
    if KLU_OPTION in text or not STEP_TOO_SMALL.search(log_text):
        return None
    m = TRAN_LINE.search(text)
    if m is None or float(m.group(1)) <= SMALL_START:
        return None
    return text[:m.start(1)] + f"{SMALL_START:.6e}" + text[m.end(1):]


def run_one(setup, job):
    """Run one (name, deck text, tstop, t0, step) job; its Run. Each run's own CPU time comes
    from the operating system (wait4). A run whose KLU deck stops on "Timestep too small" runs
    once more on the sparse solver (sparse_retry_text); both runs' CPU and wall count."""
    name, text, tstop, t0, step = job
    try:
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
        rc, cpu, wall, log = ngspice(setup, name, dpath)
        retry = sparse_retry_text(text, open(log, errors="replace").read())
        if retry is not None:
            os.replace(log, os.path.join(setup.dir, name + "_klu.log"))
            print(f"# run {name}: KLU stopped on 'Timestep too small' after {cpu:.0f} s CPU; "
                  "again on the sparse solver", flush=True)
            with open(dpath, "w") as f:
                f.write(retry)
            rc, cpu2, wall2, log = ngspice(setup, name, dpath)
            cpu, wall = cpu + cpu2, wall + wall2
            retry = small_start_retry_text(retry, open(log, errors="replace").read())
            if retry is not None:
                os.replace(log, os.path.join(setup.dir, name + "_sparse.log"))
                print(f"# run {name}: the sparse solver stopped on 'Timestep too small' too; "
                      f"again with a first step of {SMALL_START * 1e12:.1f} ps", flush=True)
                with open(dpath, "w") as f:
                    f.write(retry)
                rc, cpu3, wall3, log = ngspice(setup, name, dpath)
                cpu, wall = cpu + cpu3, wall + wall3
        if rc != 0:
            raise BenchError(f"ngspice exited {rc} on {dpath}; see {log}")
        raw = check_log(log, tstop, os.path.join(setup.dir, out))
        cols = list(raw.values())
        if len(cols) != len(SAVE) + 1:
            raise BenchError(f"{out}: {len(cols)} columns, expected {len(SAVE) + 1}")
        data = {"t": cols[0]}
        for (key, _), col in zip(SAVE, cols[1:]):
            data[key] = col
        state = read_state(os.path.join(setup.dir, st))
    except BaseException:
        CANCEL.set()
        raise
    pts = int(round(T_OUT / step))
    COST.append((name, tstop * 1e9, pts, cpu, wall))
    print(f"# run {name}: {tstop * 1e9:.2f} ns at {pts} points a cycle, {cpu:.0f} s CPU, "
          f"{wall:.0f} s wall", flush=True)
    return Run(name, data, state, t0, tstop, step, cpu, wall)


def run_decks(setup, jobs):
    """Run [(name, deck text, tstop, t0, step)] side by side (at most JOBS ngspice at once
    over the whole bench); {name: Run}."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, len(jobs))) as ex:
        futs = {job[0]: ex.submit(run_one, setup, job) for job in jobs}
        return {n: f.result() for n, f in futs.items()}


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


def step_after(ref, out, t_start, lead, k0, j, n_after):
    """A reference step inside a run in lock: (errors, timings), both in s, at the step's edge
    j and the n_after - 1 after it: the output's timing against the reference (phase_errors'
    u, from the run's first edge after t_start) less its mean over the edges lead .. k0 - 1
    before the step, where the loop returns once it has followed the reference. A reference
    dt later gives errors from about -dt back to 0."""
    if not lead < k0 <= j:
        raise BenchError(f"step_after: edges {lead} .. {k0} must come before the step's {j}")
    _, u = phase_errors(ref, out, t_start, j + n_after)
    u0 = float(np.mean(u[lead:k0]))
    return u[j:j + n_after] - u0, u[j:j + n_after]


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


def centre_after_samp(d, vdd):
    """For each injection pulse (pulse_b low), its centre less the samp edge before it (s)."""
    st, en = pulses(d, vdd, 0.0, d["t"][-1])
    samp = edges(d, "samp", vdd)
    out = []
    for a, b in zip(st, en):
        s = samp[(samp < (a + b) / 2) & (samp > a - T_OUT)]
        if s.size:
            out.append((a + b) / 2 - s[-1])
    if not out:
        raise BenchError("no samp edge before an injection pulse")
    return np.array(out)


XFER_OUTLIER = 5e-12               # a pulse whose shift lies this far (and 4x the median
XFER_DROP_MAX = 1                  # residual) off the fit is dropped, at most one: at tt
                                   # one pulse of 11 read -51.6 ps where its neighbours gave -4
                                   # to -6 (doc/notes/loop-xfer-outlier.md); and only if it also
                                   # lies this far outside the range of its two neighbours'
                                   # shifts: at ff the only pulse in a 52 ps gap round the
                                   # crossing read -2.4 ps between its neighbours' -2.8 and +7.1,
                                   # the fit without it swung to -16.5 ps there, and dropping it
                                   # started the closed runs 0.78 mV off (doc/notes/loop-ff-start.md)


def fit_transfer(x, P, f_ring):
    """Least-squares fit P(x) = c0 + a1 sin(2 w x) + b1 cos(2 w x) + a2 sin(4 w x)
    + b2 cos(4 w x), w = 2 pi f_ring (periodic in half a period). Returns c0, a1, b1, a2, b2,
    the no-shift point x0 (P = 0 with positive slope: a pulse there moves nothing and the
    lock is stable), the slope dP/dx there, the largest residual, how many pulses were dropped
    as misread (XFER_OUTLIER) and which were kept. These small fits stand in until
    scripts/model.py's (the model bench's) exist."""
    w = 2 * math.pi * f_ring
    x = np.asarray(x, dtype=float)
    P = np.asarray(P, dtype=float)
    if x.ndim != 1 or x.size < 6 or x.size != P.shape[0] or P.ndim != 1:
        raise BenchError("phase transfer fit: need at least 6 points of x and P")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(P))):
        raise BenchError("phase transfer fit: a pulse's offset or shift is not a number")
    A = np.column_stack([np.ones_like(x), np.sin(2 * w * x), np.cos(2 * w * x),
                         np.sin(4 * w * x), np.cos(4 * w * x)])
    keep = np.ones(x.size, dtype=bool)
    dropped = 0
    while dropped < XFER_DROP_MAX and keep.sum() > 6:
        # each pulse against the fit of the others (leave one out): the worst one is dropped
        # if it lies over XFER_OUTLIER and 4x the others' median residual off that fit, and
        # over XFER_OUTLIER outside its two neighbours' shifts (a pulse alone in a wide gap
        # lies far off a fit that has nothing else there, though it agrees with its neighbours)
        worst, worst_r, worst_med = None, 0.0, 0.0
        for i in np.nonzero(keep)[0]:
            if outside_neighbours(x, P, keep, i, 0.5 / f_ring) <= XFER_OUTLIER:
                continue
            k = keep.copy()
            k[i] = False
            cf, *_ = np.linalg.lstsq(A[k], P[k], rcond=None)
            ri = abs(float(A[i] @ cf - P[i]))
            if ri > worst_r:
                worst, worst_r = i, ri
                worst_med = float(np.median(np.abs(A[k] @ cf - P[k])))
        if worst is None or worst_r <= XFER_OUTLIER or worst_r <= 4 * worst_med:
            break
        keep[worst] = False
        dropped += 1
    coef, *_ = np.linalg.lstsq(A[keep], P[keep], rcond=None)
    c0, a1, b1, a2, b2 = (float(v) for v in coef)
    res = float(np.max(np.abs(A[keep] @ coef - P[keep])))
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
    return dict(c0=c0, a1=a1, b1=b1, a2=a2, b2=b2, x0=x0, slope=slope, res=res,
                dropped=dropped, kept=keep.copy())


def outside_neighbours(x, P, keep, i, period):
    """How far (s, >= 0) pulse i's shift P[i] lies outside the range of the shifts of its two
    nearest kept neighbours in x, one on each side, x taken round `period` (the transfer's own
    period, half the ring's): 0 if it lies between them."""
    others = np.nonzero(keep)[0]
    others = others[others != i]
    if others.size < 2:
        raise BenchError("phase transfer fit: fewer than two other pulses")
    d = (x[others] - x[i]) % period                 # how far each other pulse lies after it
    after = others[np.argmin(d)]
    before = others[np.argmax(d)]
    lo, hi = min(P[before], P[after]), max(P[before], P[after])
    return float(max(lo - P[i], P[i] - hi, 0.0))


# =============================================================================================
# the logic's own rules, as the loop bench uses them (rtl/sucil_ctrl.sv, rtl/sucil_regs.sv)

COUNT_WINDOW = 32 * T_REF          # fcnt counts both edges of the ring / 4 for 32 reference
COUNT_DIV = 2                      # cycles: f x 32 T_REF / 2 edges, less the edge at which
COUNT_OPEN = 2                     # each of its two sides clears (rtl/sucil_fcnt.sv)
COUNT_TARGET = 16                  # the band search's target count per N (rtl/sucil_ctrl.sv)
BAND_TOL = 12                      # band_tol's reset value (1/64 of the target; rtl/sucil_regs.sv)
GAIN_T = (22, 27, 40)              # T0 T1 T2 reset values (pump-current thresholds, R15;
                                   # rtl/sucil_regs.sv: the bench held 12 18 27 while the RTL
                                   # had moved, doc/notes/loop-logic-mirror.md)


def logic_count(f):
    """fcnt's count over the band-search window for a ring at f (whole counts)."""
    return int(math.floor(f * COUNT_WINDOW / COUNT_DIV)) - COUNT_OPEN


def logic_band(counts, target, tol):
    """(band, bracketed) as the logic's band search chooses it from the count of each band
    (counts[b], b = 0 .. 15, falling as b rises): a binary search for the slowest band counted
    at or above the target, then the nearer of it and the next slower band; an end band that
    misses the target by more than tol would be cal_fail (bracketed False)."""
    if len(counts) != 16:
        raise BenchError("logic_band: need the count of each of the 16 bands")
    bsar = 0
    for bit in (3, 2, 1, 0):
        trial = bsar | (1 << bit)
        if counts[trial] >= target:
            bsar = trial
    if bsar == 15:
        return 15, counts[15] <= target + tol
    if bsar == 0 and counts[0] < target:
        return 0, counts[0] + tol >= target
    if (target - counts[bsar + 1]) < (counts[bsar] - target):
        return bsar + 1, True
    return bsar, True


def logic_icp(gain, n=N_DIV, thresholds=GAIN_T):
    """The pump-current code the logic sets from the gain count G (count at the gain level
    against the band-search level): 12 G below T0 N gives code 3, below T1 N 2, below T2 N 1,
    else 0."""
    g12 = 12 * gain
    t0, t1, t2 = (t * n for t in thresholds)
    if g12 < t0:
        return 3
    if g12 < t1:
        return 2
    if g12 < t2:
        return 1
    return 0


# the band scan: the ring deck at each preset level, the band code stepped through SCAN_BANDS
SCAN_BANDS = (0, 3, 6, 9, 12, 15)
SCAN_FIRST = 8e-9                  # the first band from the start state: the rings settle
                                   # from the start with a time constant of about 2.5 ns
                                   # (band 0 at tt read 3.9712 / 3.8091 GHz after 2.5 ns from
                                   # two starts, 3.8599 / 3.8522 after 8 ns, settled 3.855;
                                   # doc/notes/loop-scan-start.md)
SCAN_SETTLE_PCT = 1.0              # the first band's last two windows may differ this much
SCAN_EACH = 2.0e-9                 # each further band: at ss the slowest band (15 at the
                                   # upper level, 1.01 GHz, 494 ps a half period) held two
                                   # stage-1 crossings in 1.3 ns (run lss11); three need up
                                   # to 1.5 ns (doc/notes/loop-scan-start.md)
SCAN_MEAS = 1.2e-9                 # measured over the end of each band's stretch
SCAN_POINTS = 100                  # a guess only: the operating point is solved afterwards


def scan_schedule(bands=SCAN_BANDS):
    """[(t, band), ...] of a band scan and its length."""
    sched = [(0.0, bands[0])]
    t = SCAN_FIRST
    for b in bands[1:]:
        sched.append((t, b))
        t += SCAN_EACH
    return sched, t


def segment_freq(d, t0, t1, t_wide=None):
    """Frequency of the main ring from its stage-1 zero crossings (both directions) in
    [t0, t1]: half periods counted over the span; over [t_wide, t1] where [t0, t1] holds fewer
    than 3 (a slow band: at ss band 15 ran under 1.25 GHz)."""
    zc = stage1_zc(d)
    zs = zc[(zc >= t0) & (zc <= t1)]
    if zs.size < 3 and t_wide is not None:
        zs = zc[(zc >= t_wide) & (zc <= t1)]
    zc = zs
    if zc.size < 3:
        raise BenchError(f"{zc.size} stage-1 crossings in [{t0:g}, {t1:g}] s, need 3")
    return (zc.size - 1) / (2 * (zc[-1] - zc[0]))


def settle_pct(d, t1):
    """How far the first band still moves at its end (t1): the main ring's frequency over
    the last SCAN_MEAS against the SCAN_MEAS before, in per cent (a count of the logic's band
    search is about 1 %)."""
    early = segment_freq(d, t1 - 2 * SCAN_MEAS, t1 - SCAN_MEAS)
    late = segment_freq(d, t1 - SCAN_MEAS, t1)
    return abs(late / early - 1) * 100


def band_curve(bands, freqs):
    """The period against the band code, a quadratic fitted to the scanned bands: (f of each
    band 0 .. 15, largest relative residual)."""
    b = np.asarray(bands, dtype=float)
    t = 1 / np.asarray(freqs, dtype=float)
    if b.size < 4 or b.size != t.size:
        raise BenchError("band scan: need at least 4 bands")
    A = np.column_stack([np.ones_like(b), b, b * b])
    c, *_ = np.linalg.lstsq(A, t, rcond=None)
    res = float(np.max(np.abs(A @ c / t - 1)))
    allb = np.arange(16, dtype=float)
    per = c[0] + c[1] * allb + c[2] * allb ** 2
    if np.any(per <= 0) or np.any(np.diff(per) <= 0):
        raise BenchError("band scan: the fitted period does not rise with the band code")
    return 1 / per, res


def balance_deck(setup, vctrl, icp, deltas, step=STEP):
    """A pump-balance deck (bench only): per delta, one PFD and its pump (the netlist's cells,
    cp_en high, current code icp), the reference and fb each from a PWL source through two kit
    inverters (real edges), fb delta later than the reference (positive: UP wider), vout held at
    vctrl through a 0 V ammeter; started from a supply ramp with rst_n low (the PFD's operating
    point fails on these models: doc/loop-design.md). Saves each ammeter's current."""
    L = [f"* SUCIL loop bench: pump balance ({setup.corner}): PFD and pump at fb - ref = "
         + ", ".join(f"{d * 1e12:+.1f} ps" for d in deltas)]
    L += [f".include {p}" for p in (setup.header, setup.netlist, setup.kit)]
    L.append("Vdd vdd 0 PWL(0 0 0.3n {vdd})")
    L.append("Vss vss 0 0")
    L.append("Vrst srst 0 PWL(0 0 0.5n 0 0.52n {vdd})")
    L.append("Xr1 vss vdd srst r1 INVx1_ASAP7_75t_R")
    L.append("Xr2 vss vdd r1 rstn INVx1_ASAP7_75t_R")
    L.append("Vhi shi 0 0")
    L.append("Xh vss vdd shi hi INVx1_ASAP7_75t_R")
    L.append("Vlo slo 0 PWL(0 0 0.3n {vdd})")
    L.append("Xl vss vdd slo lo INVx1_ASAP7_75t_R")
    for k, b in enumerate(bits(icp, 2)):
        L.append(f"Xi{k} vss vdd {'slo' if b else 'shi'} ic{k} INVx1_ASAP7_75t_R")
    for n in ("r1", "rstn", "hi", "lo", "ic0", "ic1"):
        L.append(f"Cw_{n} {n} 0 {{cwire}}")
    L.append(f"Vo vo 0 {vctrl:.7f}")
    tstop = 1e-9 + 2 * T_REF + 0.3e-9
    for i, dl in enumerate(deltas):
        L.append(f"Vref{i} sref{i} 0 PULSE(0 {{vdd}} 1n 20p 20p {T_REF / 2 - 20e-12:.6e} "
                 f"{T_REF:.6e})")
        L.append(f"Vfb{i} sfb{i} 0 PULSE(0 {{vdd}} {1e-9 + dl:.6e} 20p 20p "
                 f"{T_REF / 2 - 20e-12:.6e} {T_REF:.6e})")
        L.append(f"Xra{i} vss vdd sref{i} ra{i} INVx1_ASAP7_75t_R")
        L.append(f"Xrb{i} vss vdd ra{i} ref{i} INVx1_ASAP7_75t_R")
        L.append(f"Xfa{i} vss vdd sfb{i} fa{i} INVx1_ASAP7_75t_R")
        L.append(f"Xfb{i} vss vdd fa{i} fb{i} INVx1_ASAP7_75t_R")
        L.append(f"Xp{i} ref{i} fb{i} rstn lo up{i} dn{i} tr{i} vdd vss pfd")
        L.append(f"Xc{i} up{i} dn{i} hi ic0 ic1 o{i} vdd vss cp")
        L.append(f"Vm{i} vo o{i} 0")
        for n in (f"ra{i}", f"ref{i}", f"fa{i}", f"fb{i}", f"up{i}", f"dn{i}", f"tr{i}"):
            L.append(f"Cw_{n} {n} 0 {{cwire}}")
    L.append(".option method=trap")
    L.append(f".tran {step:.6e} {tstop:.6e} 0 {step:.6e} uic")
    vecs = " ".join(f"i(vm{i})" for i in range(len(deltas)))
    L.append(".control")
    L.append("set wr_vecnames")
    L.append("set wr_singlescale")
    L.append("run")
    L.append(f"wrdata balance.txt {vecs}")
    L.append(".endc")
    L.append(".end")
    return "\n".join(L) + "\n", tstop


def balance_from(t, currents, deltas, t0, t1):
    """(delta at which a comparison delivers no net charge, charge at delta 0 in C, slope in
    C/s) from each instance's ammeter current (positive: flowing from the held node into the
    pump, i.e. sunk by UP) integrated over [t0, t1], one comparison."""
    sel = (t >= t0) & (t <= t1)
    if np.count_nonzero(sel) < 10:
        raise BenchError("pump balance: no samples in the comparison's window")
    q = [float(np.trapezoid(i[sel], t[sel])) for i in currents]
    A = np.column_stack([np.ones(len(deltas)), np.asarray(deltas, dtype=float)])
    (q0, k), *_ = np.linalg.lstsq(A, np.array(q), rcond=None)
    if k <= 0:
        raise BenchError(f"pump balance: the charge falls as fb comes later (slope {k:.3g})")
    return float(-q0 / k), float(q0), float(k)


def pulses(d, vdd, t0, t1):
    """(starts, ends) of pulse_b's lows (gb) that begin in [t0, t1]."""
    gf = edges(d, "gb", vdd, "fall")
    gr = edges(d, "gb", vdd, "rise")
    gf = gf[(gf >= t0) & (gf <= t1)]
    ends = []
    for f in gf:
        r = gr[gr > f]
        if r.size == 0 or r[0] - f > T_OUT:
            raise BenchError("an injection pulse has no end")
        ends.append(r[0])
    return gf, np.array(ends)


def inlock_reading(d, ref, vdd, lead, n_in, n_all, x_code):
    """The in-lock run's injection figures: the phase P that each judged pulse restores (the
    jump between the ring's undisturbed crossing lines, measure.restored_phase, on stage 1's
    upward zero crossings), beta from the pulses stepped by BETA_CODES after them
    (measure.beta_from_steps, each pulse's move timed against its reference edge in the run),
    and the injection error as a time (signed: positive, the pulse lies after the point where a
    pulse moves nothing).

    A pulse x_k from the ring's crossing restores P_k = beta (x_k - x0), x0 the point where a
    pulse moves nothing, so P_k / beta is the offset the pulse holds in this run (inj_run).
    The run starts at a vctrl the bench predicts, not where the pump takes the loop, and the
    pump moves the ring slowly (0.3 to 1 us) to the place where the PFD balances; there the
    pulse lies x_code from the crossing (the trim run's own timing at the balance). The
    residual error after trim is the offset there: x_code - x0 = P_k / beta + (x_code - x_k),
    read at each judged pulse (inj_signed: their mean; inj_move: how far it moves over them).
    d: the run's data; ref: its reference pin's edges from the first (pulse j follows edge j);
    lead, n_in: how many cycles lead and how many are judged; n_all: every edge; x_code (s)."""
    F = {}
    st, en = pulses(d, vdd, 0.2e-9, d["t"][-1])
    if st.size != n_all or ref.size < n_all:
        raise BenchError(f"in-lock run: {st.size} injection pulses and {ref.size} reference "
                         f"edges for {n_all} cycles")
    if np.any((st < ref[:n_all]) | (st > ref[:n_all] + T_REF / 2)):
        raise BenchError("in-lock run: a pulse lies outside the half period after its "
                         "reference edge")
    centres = (st + en) / 2
    # the phase each pulse restores: the jump between the ring's undisturbed crossing lines
    # (stage 1's upward zero crossings), from the window before the first judged pulse (the
    # lead cycles' first windows hold the start's own settling) to the last pulse, whose start
    # closes the window after the one before it: jumps[i] and offs[i] are pulse lead + i's
    up = M.crossings(d["t"], d["s1p"] - d["s1n"], 0.0, "rise")
    jumps, periods, F["restore_resid_ps"], offs = M.restored_phase(
        up, st[lead - 1:-1], en[lead - 1:-1], st[-1], RESTORE_GUARD_AFTER,
        RESTORE_GUARD_BEFORE, resid_max=RESTORE_RESID)
    F["restore_resid_ps"] *= 1e12
    pj = jumps[:n_in]                               # the judged pulses lead .. lead+n_in-1
    F["P"] = pj
    P = float(np.mean(pj))
    F["P_mean_ps"] = P * 1e12
    # the same from the ring's period in the windows after the judged pulses
    F["P_period_ps"] = float(np.mean(T_REF - N_DIV * periods[1:n_in + 1])) * 1e12
    F["spur_main_implied"] = 20 * math.log10(F_OUT * abs(P)) if P != 0 else -math.inf
    # beta: the stepped pulses against the judged ones, their moves timed in the run
    k0 = lead + n_in
    shifts_all = (centres - ref[:n_all])
    base_shift = float(np.mean(shifts_all[lead:k0]))
    n_st = len(BETA_CODES) - 1                      # the stepped pulses (the last is back)
    dsteps = shifts_all[k0:k0 + n_st] - base_shift
    dsteps = np.where(np.array(BETA_CODES[:n_st]) == 0, 0.0, dsteps)
    steps_p = jumps[n_in:n_in + n_st]
    if steps_p.size != n_st:
        raise BenchError(f"in-lock run: {steps_p.size} stepped pulses read, need {n_st}")
    # the phase the stepped pulses would restore unstepped: the judged pulses' own approach to
    # rest carried on (measure.settling_base: the last step between them, shrinking by the ratio
    # of the last two). Against the judged pulses' mean, beta up and down came out 43 % apart
    # at tt (run r1_tt), against their line 103 % at ff; against the last judged pulse 23 / 22
    # / 3 % at tt / ff / ss (doc/loopbench.md section 12), and 43 % at tt in the two-run path's
    # lock run, whose judged pulses still settled by 0.05 to 0.07 ps a cycle (run t6_tt;
    # doc/notes/loop-two-run.md)
    base = M.settling_base(pj, n_st)
    b = M.beta_from_steps(steps_p, base, dsteps)
    F["beta_steps"] = [(BETA_CODES[k], float(dsteps[k]), beta) for k, beta in b]
    ups = [beta for k, beta in b if BETA_CODES[k] > 0]
    downs = [beta for k, beta in b if BETA_CODES[k] < 0]
    if not ups or not downs:
        raise BenchError("in-lock run: beta needs a step up and a step down")
    F["beta_up"], F["beta_down"] = float(np.mean(ups)), float(np.mean(downs))
    F["beta"] = 0.5 * (F["beta_up"] + F["beta_down"])
    if F["beta"] <= 0:
        raise BenchError(f"in-lock run: beta {F['beta']:.4f} is not positive (a later pulse "
                         "must make the ring later)")
    F["beta_disagree"] = abs(F["beta_up"] - F["beta_down"]) / F["beta"]
    # the injection error: the offset from the point where a pulse moves nothing that
    # restores P, as a time (signed: positive, the pulse comes after that point)
    x = offs[:n_in]                                 # the judged pulses' offsets from the ring
    F["x"] = x
    F["inj_run_signed"] = P / F["beta"] * 1e12
    eq = (pj / F["beta"] + (x_code - x)) * 1e12       # each judged pulse's reading of x_code - x0
    F["inj_each"] = eq
    F["inj_signed"] = float(np.mean(eq))
    F["inj"] = abs(F["inj_signed"])
    F["x_code_ps"] = x_code * 1e12
    h = n_in // 2
    F["inj_move"] = abs(float(np.mean(eq[h:]) - np.mean(eq[:h])))
    F["starts"], F["ends"], F["centres"] = st, en, centres
    return F


def transfer_at(fit, x, f_ring):
    """P(x) of a fit_transfer result: the shift (s, later positive) that a pulse centred x
    from the crossing gives the ring."""
    w = 2 * math.pi * f_ring
    return (fit["c0"] + fit["a1"] * math.sin(2 * w * x) + fit["b1"] * math.cos(2 * w * x)
            + fit["a2"] * math.sin(4 * w * x) + fit["b2"] * math.cos(4 * w * x))


# =============================================================================================
# the bench

class Loop:
    """The flow at one corner (see the module's docstring): each run starts from the end state
    of an earlier transistor run, except the band scans and the first whole-deck run, which
    start from a stand-in operating point."""

    def __init__(self, setup):
        self.s = setup
        self.vdd = setup.vdd
        self.timing = {}                       # (code, ring deck, coarse step) -> [samp - ref pin delays]
        self.starts = {}                       # start states by (band, vctrl, pre_sel)
        self.job_codes = {}
        self.run_band = {}                     # run name -> its band code at the end
        self.first_pin = {}                    # closed run -> local time of its first pin edge
        self.lines = []                        # '# ...' lines, printed again at the end
        self.lock = threading.Lock()

    def say(self, msg):
        with self.lock:
            self.lines.append("# " + msg)
        print("# " + msg, flush=True)

    # ---- start states (the band scans and the first whole-deck run only) ----
    def start_state(self, band, vctrl=None, pre_sel=None):
        """({node: volts}, vctrl) to start a run from: the operating point of the deck with
        OP_STANDINS as stand-ins, either with the IP's preset closed at level pre_sel (vctrl is
        then the IP's own preset level) or with vctrl held by the bench, less the stand-ins'
        inner nodes; the rings and the blocks with a recipe get theirs in the run's deck."""
        key = (band, None if vctrl is None else round(vctrl, 9), pre_sel)
        with self.lock:
            if key in self.starts:
                return self.starts[key]
            name = f"start{len(self.starts)}"
            self.starts[key] = None
        for attempt, rsh in enumerate(START_RSHUNT):
            if attempt:
                name = f"{name.split('_')[0]}_r{attempt}"
            text = deck(self.s, name, 0.0, vctrl=0.35 if vctrl is None else vctrl, band=band,
                        sel=0, codes=[(0.0, 0)], ref_src=[1e-9], cp_en=[(0, 0)],
                        inj_en=[(0, 0)], rst_n=[(0, 0)], pre_sel=pre_sel or 0,
                        out=name + ".op", op_only=True, op_hold=pre_sel is None, rshunt=rsh)
            path = os.path.join(self.s.dir, name + ".sp")
            with open(path, "w") as f:
                f.write(text)
            rc, _, _, log = ngspice(self.s, name, path)
            text = open(log, errors="replace").read()
            failed = rc != 0 or re.search(r"gmin stepping failed|source stepping failed|"
                                          r"Transient op|could not be simulated|error",
                                          text, re.I)
            if not failed:
                break
            self.say(f"{name}: the start-state operating point failed at rshunt {rsh:g} ohm "
                     f"(ngspice exit {rc}; see {log})")
        else:
            raise BenchError(f"start-state operating point failed at every rshunt "
                             f"{START_RSHUNT}; see {log}")
        values = parse_print_all(os.path.join(self.s.dir, name + ".op"))
        drop = tuple(f"xana.{STANDIN_INSTANCES[b]}." for b in OP_STANDINS)
        state = {n: v for n, v in values.items()
                 if "#" not in n and not n.startswith(drop) and not n.startswith("n.")}
        if len(state) < 100 or "vctrl" not in state:
            raise BenchError(f"{name}: only {len(state)} node voltages in the operating point")
        v = state["vctrl"]
        # phbuf's coupling capacitor (Cc from the ring phase to its self-biased gate g): the
        # operating point charges it to (start value - threshold); running, it holds
        # (mean - threshold). Moving g by the phase's start offset from the mean starts it there.
        a = 0.4 * (self.vdd - v)
        for k in range(24):
            g = f"xana.xpb{k}.g"
            if g not in state:
                raise BenchError(f"{name}: no node {g} (phbuf's self-biased gate) in the "
                                 "operating point")
            state[g] -= a * math.sin(2 * math.pi * k / 24)
        with self.lock:
            self.starts[key] = (state, v)
        return state, v

    # ---- free runs (pump and injection off, vctrl floating on the filter) ----
    def free_job(self, name, vctrl, *, band, parent=None, start=None, ring=False, sel=0,
                 codes=(0,), tstop, step=STEP, ref_grid=None, no_ref=False, sel_state=False):
        """A free run. parent: the Run whose end state it continues (its band may differ:
        the units that change start on their settled path); else start: a start state (uic).
        band: a code or a schedule. ring: the ring deck. ref_grid: (first source rise on the
        bench's time line, period); a DCDL code a reference period (codes). no_ref: the
        reference held low. sel_state: the multiplexer's registers set to sel (a run that
        continues a run at another selection)."""
        t0 = parent.t_end if parent is not None else 0.0
        g0, per = ref_grid if ref_grid is not None else (t0 + 1e-9, T_REF)
        k0 = math.floor((t0 - per - g0) / per)
        src = [g0 + k * per - t0 for k in range(k0, k0 + int(tstop / per) + 3)]
        src = [r for r in src if r < tstop]
        if no_ref:
            src = []
        firsts = [r for r in src if r > 0]
        steps = [(0.0, codes[0])] + [(r + per / 2, c) for r, c in zip(firsts, codes[1:])]
        over = None
        if parent is None:
            st, uic = start, True
        else:
            st, uic = released(parent.state), False
            over = vctrl_move(parent.state, vctrl, self.vdd)
            b_old, b_new = self.run_band[parent.name], band_at_start(band)
            if b_old != b_new:
                moved = dict(parent.state)
                moved.update(over)
                over.update(capbank_switch(moved, b_old, b_new, self.vdd, vctrl))
            if sel_state:
                over.update(ic_dict(pmux_ic(self.vdd, sel)))
        text = deck(self.s, name, tstop, vctrl=vctrl, band=band, sel=sel, codes=steps,
                    ref_src=src, cp_en=[(0, 0)], inj_en=[(0, 0)], rst_n=[(0, 0)], step=step,
                    start=st, uic=uic, ring=ring, ref_high=per / 2, ic_over=over)
        self.job_codes[name] = (codes, firsts, per, parent is None, ring, step)
        self.run_band[name] = band if isinstance(band, int) else band[-1][1]
        return (name, text, tstop, t0, step)

    def record_timing(self, run):
        """samp edge - reference pin edge for each code a free run stepped (one a reference
        period; in a run from the start state, from its first reference edge after 2 ns, once
        the start has settled). The ring-deck runs at POINTS_COARSE time their codes as well:
        at ff the search at STEP reached its operating point in two runs, and the bit fit then
        had five codes for its seven terms (doc/notes/loop-dcdl-codes.md); an edge is timed by
        interpolation between points, well inside a code's step at either step."""
        codes, firsts, per, fresh, ring, step = self.job_codes[run.name]
        if not firsts:
            return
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
            if after.size == 0:
                continue                              # the run ended before samp
            if after[0] - rk[0] > per / 2:
                raise BenchError(f"{run.name}: no samp edge after reference edge {k}")
            with self.lock:
                self.timing.setdefault((c, ring, step > STEP * 1.001), []).append(
                    after[0] - rk[0])
        if not ring:
            rk = ref[ref > firsts[0]]
            ai = refi[refi > rk[0]]
            self.d_in = float(ai[0] - rk[0])
            mid = firsts[0] + 10e-12             # the source edge's mid-point (20 ps edges)
            self.d_drv = float(ref[ref > mid][0] - mid)

    def code_delay(self):
        """samp delay (from the reference pin) of the whole deck at STEP for every code: the
        mean of its own measurements where the whole deck timed the code at STEP, else a
        least-squares fit on the code's bits (binary-weighted line) over every code timed, with
        one more constant for the codes that the ring deck timed (its reference input and samp
        carry fewer loads: the PFD and phsnap are left out) and one for the codes timed at the
        coarse step (samp comes about 1 ps later there: code 16 143.48 ps at 100 points a
        cycle against 142.05 at 200 on the whole deck, CI run of commit ca1568a; without this
        constant the coarse runs' mostly even codes took the offset into the LSB's weight and
        the trim's codes missed the sampler's flip: doc/notes/loop-trim-sampler.md)."""
        meas = {}
        for (c, ring, coarse), v in self.timing.items():
            meas[(c, ring, coarse)] = float(np.mean(v))
        keys = sorted(meas)
        has_coarse = any(coarse for _, _, coarse in keys)
        need = CODE_BITS + 2 + int(has_coarse)
        if len(keys) < need:
            raise BenchError(f"DCDL: {len(keys)} codes timed, the bit fit needs {need}")
        if not any(not ring and not coarse for _, ring, coarse in keys):
            raise BenchError("DCDL: no code timed on the whole deck at the fine step")
        # with every run at one step (POINTS = POINTS_COARSE) the coarse column is all zero
        # and leaves the fit
        A = np.array([[1.0, float(ring)] + ([float(coarse)] if has_coarse else [])
                      + bits(c, CODE_BITS) for c, ring, coarse in keys])
        y = np.array([meas[k] for k in keys])
        if np.linalg.matrix_rank(A) < A.shape[1]:
            raise BenchError(f"DCDL: the {len(keys)} codes timed ({sorted(set(keys))}) do not "
                             "fix every bit's weight and the decks' offset")
        w, *_ = np.linalg.lstsq(A, y, rcond=None)
        table = {}
        for c in range(2 ** CODE_BITS):
            table[c] = meas.get((c, False, False), float(np.dot(
                [1.0, 0.0] + ([0.0] if has_coarse else []) + bits(c, CODE_BITS), w)))
        self.dcdl_fit_res = float(np.max(np.abs(A @ w - y)))
        self.ring_deck_samp = float(w[1])
        return table

    # ---- the flow ----
    def run(self):
        t_start = time.time()
        self.band_search()                  # 1. band scans: band, pump-current code, vctrl guess
        self.operating_points()             # 2. ring deck at both steps, first whole-deck run
        self.trim()                         # 3. whole-deck check, phase transfer, the trim
        self.t_pre = time.time() - t_start
        self.closed_runs()                  # 4. settled or settling run, in-lock run, pump runs
        self.wall = time.time() - t_start

    # 1. ----------------------------------------------------------------------------------
    def band_search(self):
        """The band and the pump-current code as the logic chooses them, from the ring deck run
        at the IP's own preset levels (pre_sel 0: the band-search point; pre_sel 1: the gain
        point), the band code stepped through SCAN_BANDS; and the vctrl guess for 3.0 GHz."""
        sched, t_end = scan_schedule()
        jobs = []
        self.levels = {}
        for ps in (0, 1):
            # the IP's own preset level (an operating point with the preset closed), then the
            # start state held there by the bench with the preset open, as in the runs
            _, v = self.start_state(sched[0][1], pre_sel=ps)
            st, v = self.start_state(sched[0][1], vctrl=v)
            self.levels[ps] = v
            jobs.append(self.free_job(f"scan{ps}", v, band=sched, start=st, ring=True,
                                      tstop=t_end, step=T_OUT / SCAN_POINTS, no_ref=True))
        res = run_decks(self.s, jobs)
        self.scans = res
        f_at = {}
        self.scan_settle_pct = 0.0
        for ps in (0, 1):
            d = res[f"scan{ps}"].data
            self.scan_settle_pct = max(self.scan_settle_pct, settle_pct(d, sched[1][0]))
            bounds = [t for t, _ in sched[1:]] + [t_end]
            fs = [segment_freq(d, t1 - SCAN_MEAS, t1, t1 - SCAN_EACH + 0.3e-9)
                  for t1 in bounds]
            f_at[ps], resid = band_curve(SCAN_BANDS, fs)
            if self.scan_settle_pct > SCAN_SETTLE_PCT:
                raise BenchError(f"band scan at pre_sel {ps}: band {SCAN_BANDS[0]} still moved "
                                 f"{self.scan_settle_pct:.2f} % between its last two "
                                 f"{SCAN_MEAS * 1e9:.1f} ns windows (limit {SCAN_SETTLE_PCT} %)")
            self.say(f"band scan at pre_sel {ps} (vctrl {self.levels[ps]:.4f} V, ring deck, "
                     f"{SCAN_POINTS} points a cycle): " + ", ".join(
                         f"band {b} {f / 1e9:.4f}" for b, f in zip(SCAN_BANDS, fs))
                     + f" GHz; period fit residual {resid:.1e}")
        target = COUNT_TARGET * N_DIV
        counts0 = [logic_count(f) for f in f_at[0]]
        tol = target * BAND_TOL // 64
        self.band, self.band_ok = logic_band(counts0, target, tol)
        c0, c1 = logic_count(f_at[0][self.band]), logic_count(f_at[1][self.band])
        self.gain_count = abs(c1 - c0)
        self.icp = logic_icp(self.gain_count)
        f0, f1 = f_at[0][self.band], f_at[1][self.band]
        v0, v1 = self.levels[0], self.levels[1]
        self.kv = (f1 - f0) / (v1 - v0)
        self.v_guess = v0 + (F_OUT - f0) / self.kv
        self.say(f"band search as the logic's: counts {counts0} (target {target}, tol {tol}): "
                 f"band {self.band}{'' if self.band_ok else ' (NOT bracketed: cal_fail)'}; "
                 f"gain count {self.gain_count}: icp {self.icp}; Kvco {self.kv / 1e9:.2f} "
                 f"GHz/V between the levels; vctrl guess {self.v_guess:.4f} V")
        lo, hi = VCTRL_WINDOW[0], self.vdd - VCTRL_WINDOW[1]
        if not lo <= self.v_guess <= hi:
            raise BenchError(f"3.0 GHz needs vctrl = {self.v_guess:.4f} V in band {self.band}, "
                             f"outside {lo:.2f} .. {hi:.2f} V")

    # 2. ----------------------------------------------------------------------------------
    def solve(self, tag, parent, v, points, codes):
        """The ring deck's operating point at `points` a cycle: each run continues the last and
        moves vctrl by the correction that its last two points give (the band scan's gain at
        first) until |f/3 GHz - 1| <= FREQ_TOL. Returns (vctrl, f, last run, gain)."""
        step = T_OUT / points
        pts, kv, last = [], self.kv, parent
        for it in range(OP_RUNS):
            name = f"{tag}_{it}"
            last = run_one(self.s, self.free_job(name, v, band=self.band, parent=last,
                                                 ring=True, codes=next(codes), tstop=OP_TSTOP,
                                                 step=step))
            self.record_timing(last)
            f = ring_freq(last.data, OP_FROM)
            pts.append((v, f))
            ferr = f / F_OUT - 1
            self.say(f"ring deck at {points} points a cycle, {name}: vctrl = {v:.7f} V, f = "
                     f"{f / 1e9:.7f} GHz ({ferr:+.2e})")
            if abs(ferr) <= FREQ_TOL and it + 1 >= OP_MIN_RUNS:
                return v, f, last, kv
            if len(pts) >= 2 and abs(pts[-1][0] - pts[-2][0]) > KV_MIN_DV:
                k = (pts[-1][1] - pts[-2][1]) / (pts[-1][0] - pts[-2][0])
                if k < 0:
                    kv = k
            v = v - (f - F_OUT) / kv
        raise BenchError(f"operating point at {points} points a cycle: |f/3GHz - 1| = "
                         f"{abs(ferr):.2e} after {OP_RUNS} runs (limit {FREQ_TOL})")

    def operating_points(self):
        """Side by side: the ring deck's operating point at STEP and at POINTS_COARSE, each
        continuing the band-search-point scan with the band switched to the chosen one; and the first whole-deck run at the guess (its end state starts the
        whole-deck runs' digital blocks; its fb edge against the ring's crossings gives the
        first choice of selection)."""
        # the DCDL codes each run steps (one a reference period): a fixed list for each search,
        # so that every run's deck is the same whatever order the threads take (the runs at
        # both steps time the codes: record_timing)
        # the first three runs time 16, 8, 4, 2, 1 and 31, which fix every bit's weight on
        # their own (OP_MIN_RUNS); with 0, 31, 1, 24, 3 and 5 first, bits 3 and 4 came only
        # together, and at ff, whose whole-deck codes were 16 and 20, the table put samp 48 ps
        # early (run t3_ff; doc/notes/loop-two-run.md)
        codes200 = iter([[16, 8], [4, 2], [1, 31], [0, 24], [3, 5], [9, 17], [10, 22],
                         [14, 26], [25, 15]])
        codes100 = iter([[16, 8], [4, 2], [12, 20], [28, 6], [11, 19], [7, 13], [21, 27],
                         [30, 23], [5, 14]])
        with concurrent.futures.ThreadPoolExecutor(max_workers=4) as ex:
            fa = ex.submit(self.sampler_aperture)
            st, _ = self.start_state(self.band, vctrl=self.v_guess)
            fw = ex.submit(run_one, self.s, self.free_job(
                "wrelax", self.v_guess, band=self.band, start=st, codes=[16, 16], tstop=6e-9))
            f200 = ex.submit(self.solve, "rop", self.scans["scan0"], self.v_guess, POINTS,
                             codes200)
            # one step for every run (POINTS = POINTS_COARSE): one operating point; the ring
            # deck then times the codes of both lists (the bit fit needs eight codes or more)
            f100 = (ex.submit(self.solve, f"rop{POINTS_COARSE}", self.scans["scan0"],
                              self.v_guess, POINTS_COARSE, codes100)
                    if POINTS_COARSE != POINTS else None)
            self.vop, self.f_ring, self.ring_run, self.kv = f200.result()
            self.v_at = {POINTS: self.vop}
            v100 = f100.result()[0] if f100 is not None else self.vop
            self.v_at[POINTS_COARSE] = v100
            self.wrelax = fw.result()
            fa.result()
        self.record_timing(self.wrelax)

    def sampler_aperture(self):
        """The sampler's aperture (s): it decides as if it sampled its input this long after
        samp crosses vdd/2. From the model's own sampler decks (scripts/model.py deck_sampler:
        the sampler alone on a ring-like differential sine at 3.0 GHz, the clock swept 2 ps a
        decision, then 0.25 ps around the flip), run here at this corner inside one of this
        bench's ngspice slots (benches share no results)."""
        try:
            import model  # scripts/model.py
            model.NICE = 0                       # the loop's own runs do not give way
            c = model.Corner(env=dict(os.environ, SIGNOFF_DIR=os.path.join(self.s.dir, "samp")))
            model.JOBS = 1                       # one deck at a time, in one of our slots
            with SLOTS:
                if CANCEL.is_set():
                    raise BenchError("sampler aperture: not started (an earlier run failed)")
                t0 = time.time()
                model.run_decks(c, [("samp", model.deck_sampler(c, F_OUT, self.v_guess,
                                                                "samp.txt"))])
                sf = model.sampler_figures(model.read_data(c, "samp.txt", 0), c.vdd)
                # the fine sweep aimed as the model bench aims it (its stage2)
                aim = -1e-12 * (sf["samp_off_ps"] + sf["samp_centre_ps"]
                                - 1e12 * model.SAMP_AIM)
                model.run_decks(c, [("sampf", model.deck_sampler(
                    c, F_OUT, self.v_guess, "sampf.txt", aim=aim, sweep=model.SAMP_FINE))])
                sf = model.sampler_figures(model.read_data(c, "sampf.txt", 0), c.vdd)
                wall = time.time() - t0
        except model.ModelError as e:
            raise BenchError(f"sampler aperture: {e}") from None
        self.aperture = sf["samp_off_ps"] * 1e-12
        with self.lock:
            COST.append(("sampler (model decks samp, sampf)", 2 * 17.2, 0, float("nan"), wall))
        self.say(f"sampler aperture (scripts/model.py's sampler decks at this corner): "
                 f"{sf['samp_off_ps']:.2f} ps after samp, clock to q {sf['samp_cq_ps']:.1f} ps")
        return self.aperture

    # 3. ----------------------------------------------------------------------------------
    def trim(self):
        """Side by side: the whole deck's check run (trim_a: the operating point and the chosen
        selection, pump and injection off: the whole deck's frequency, its fb edges, samp);
        the injection's phase transfer
        (xfer, ring deck: the point where a pulse moves nothing); the pump's balance (a PFD
        and pump deck). Then the trim run (trim_b, from trim_a's end): pump on at that balance,
        injection off, the DCDL code stepped around the code the timing predicts, one a
        reference cycle: the sampler's decisions choose the code as the logic's search does."""
        table = self.code_delay()
        sel, code, err = self.choose_code(self.wrelax, 0, table, 1.5e-9)
        self.say(f"from the whole deck's first run: sel {sel}, code {code} (the sampler's "
                 f"decision {err * 1e12:+.2f} ps from the falling crossing)")
        merged = dict(self.wrelax.state)
        merged.update({n: v for n, v in self.ring_run.state.items() if n not in RING_ONLY})
        parent = Run("merged", None, merged, 0.0, 0.0, STEP, 0, 0)
        self.run_band["merged"] = self.band
        grid = (1e-9, T_REF)
        with concurrent.futures.ThreadPoolExecutor(max_workers=4) as ex:
            fa = ex.submit(run_one, self.s, self.free_job(
                "trim_a", self.vop, band=self.band, parent=parent, sel=sel,
                codes=[code, min(code + 4, 31)], tstop=6.3e-9, ref_grid=grid, sel_state=True))
            fx = ex.submit(run_one, self.s, self.xfer_job(self.ring_run))
            fb = ex.submit(self.pump_balance)
            a = fa.result()
            self.record_timing(a)
            table = self.code_delay()
            # the whole deck's frequency at vop: the ring deck's error is taken out of both
            # steps' operating points (the offset applies at every step alike)
            fw = ring_freq(a.data, 1.2e-9)
            self.ring_deck_err = fw / self.f_ring - 1
            self.freq_err_check = fw / F_OUT - 1
            dv = -(fw - F_OUT) / self.kv
            for p in self.v_at:
                self.v_at[p] += dv
            self.vop = self.v_at[POINTS]
            self.say(f"whole deck (trim_a) at vctrl {self.vop - dv:.7f} V: f = {fw / 1e9:.7f} "
                     f"GHz ({self.freq_err_check:+.2e}; ring deck {self.ring_deck_err:+.2e} "
                     f"against it): operating points moved {dv * 1e6:+.2f} uV")
            self.delta_b, self.q0, self.kpd = fb.result()
            self.say(f"pump balance (icp {self.icp}): {self.q0 * 1e15:+.4f} fC a comparison at "
                     f"fb = ref, {self.kpd * 1e6:.2f} uA slope: balanced with fb "
                     f"{self.delta_b * 1e12:+.2f} ps after refi")
            # the trim run: the reference where the PFD balances against trim_a's fb edges
            fbe = edges(a.data, "fb", self.vdd)
            fbe = fbe[fbe > 1.0e-9]
            if fbe.size == 0:
                raise BenchError("trim_a: no fb edge")
            self.sel = sel
            fb_next = a.t0 + fbe[-1] + N_DIV / fw            # on the bench's time line
            pin = fb_next - self.delta_b - self.d_in
            self.grid = (pin - self.d_drv - 10e-12, T_REF)
            # the code whose samp falls first after stage 1's falling crossing (the logic's
            # sign-only search: the first code at which q reads 0)
            cf = self.code_for_samp(a, table, pin)
            # a selection chosen from wrelax (run at the guessed vctrl, its multiplexer not yet
            # set by the bench) can leave the crossing outside the DCDL's range: choose again
            # from the check run itself, at its own selection, and run the check again there,
            # as the logic moves the selection (at most SEL_RECHECKS times)
            for again in range(SEL_RECHECKS):
                if 0.5 <= cf <= 30.5:
                    break
                sel2, code2, e2 = self.choose_code(a, sel, table, 1.0e-9)
                self.say(f"the code the timing predicts ({cf:.2f}) lies outside the DCDL's "
                         f"range at sel {sel}: the check run again at sel {sel2}, code "
                         f"{code2} ({e2 * 1e12:+.2f} ps from the crossing)")
                if sel2 == sel:
                    break
                sel = sel2
                a = run_one(self.s, self.free_job(
                    f"trim_a{again + 2}", self.vop, band=self.band, parent=a, sel=sel,
                    codes=[code2, min(code2 + 4, 31)], tstop=6.3e-9, ref_grid=grid,
                    sel_state=True))
                self.record_timing(a)
                table = self.code_delay()
                fbe = edges(a.data, "fb", self.vdd)
                fbe = fbe[fbe > 1.0e-9]
                if fbe.size == 0:
                    raise BenchError(f"{a.name}: no fb edge")
                self.sel = sel
                fb_next = a.t0 + fbe[-1] + N_DIV / fw
                pin = fb_next - self.delta_b - self.d_in
                self.grid = (pin - self.d_drv - 10e-12, T_REF)
                cf = self.code_for_samp(a, table, pin)
            if not 0.5 <= cf <= 30.5:
                raise BenchError(f"the code the timing predicts ({cf:.2f}) lies outside the "
                                 f"DCDL's range at sel {sel} after {SEL_RECHECKS} new choices "
                                 "of the selection")
            c_pred = int(min(max(math.ceil(cf), 1), 30))
            codes = [c_pred - 1, c_pred + 1, c_pred]
            b = run_one(self.s, self.closed_job("trim_b", a, grid=self.grid, inj=False,
                                                edges_n=3, step=STEP, vctrl=self.vop,
                                                codes=codes, close=True))
            xfer = fx.result()
        self.trim_run = b
        self.trim_codes = codes
        self.code_timing = c_pred
        self.code_timing_frac = cf
        self.sampler_trim(b, codes)
        x, P, w = phase_transfer(xfer.data, self.vdd, self.f_ring)
        cs = centre_after_samp(xfer.data, self.vdd)
        self.xfer = fit_transfer(x, P, self.f_ring)
        self.xfer["width"] = float(np.mean(w))
        self.xfer["centre_vs_samp"] = float(np.mean(cs))
        self.xfer["points"] = (x, P)
        self.say(f"injection phase transfer (xfer, ring deck, {len(x)} pulses): no-shift point "
                 f"{self.xfer['x0'] * 1e12:+.2f} ps from the crossing, slope "
                 f"{self.xfer['slope']:.3f}, pulse {self.xfer['width'] * 1e12:.1f} ps wide, "
                 f"centre {self.xfer['centre_vs_samp'] * 1e12:+.2f} ps after samp; fit "
                 f"residual {self.xfer['res'] * 1e12:.2f} ps, {self.xfer['dropped']} pulse(s) "
                 "dropped as misread")

    def code_for_samp(self, run, table, pin, per=T_OUT):
        """The code (fractional, by interpolation of the code table) whose decision instant
        (samp plus the sampler's aperture), for the reference pin edge at `pin` (bench time
        line), falls on stage 1's falling crossing (outp falling through outn) predicted from
        `run`'s last crossing, `per` a period on (the trim run runs at the operating point
        corrected to 3.0 GHz: T_OUT; the last three periods of the check run, used before,
        swing by 0.05 ps with the reference period's activity and put the crossing 0.7 ps
        off over nine periods at tt: doc/notes/loop-trim-sampler.md)."""
        d = run.data
        diff = d["s1p"] - d["s1n"]
        falls = M.crossings(d["t"], diff, 0.0, "fall") + run.t0
        if falls.size == 0:
            raise BenchError(f"{run.name}: no falling crossing of stage 1")
        best = None
        for c in range(2 ** CODE_BITS):
            s = pin + table[c] + self.aperture          # where the sampler decides
            k = round((s - falls[-1]) / per)
            e = s - (falls[-1] + k * per)
            if best is None or abs(e) < abs(best[1]):
                best = (c, e)
        # fractional code: along the table's slope near the best code
        c = best[0]
        c2 = c + 1 if c < 31 else c - 1
        slope = (table[c2] - table[c]) / (c2 - c)
        return c - best[1] / slope

    def sampler_trim(self, run, codes):
        """The sampler's decision after each samp edge of the trim run, against the sign of the
        stage-1 differential at that instant; the code chosen as the logic's sign-only search
        does (the first code at which q reads 0 after a 1), or the timing's code if the
        decisions do not flip once across the codes."""
        d = run.data
        samp = edges(d, "samp", self.vdd)
        ref = edges(d, "ref", self.vdd)
        ref = ref[ref > 0.05e-9]
        diff = d["s1p"] - d["s1n"]
        signs, qs = [], []
        self.samp_times = []
        for k, c in enumerate(codes):
            if k >= ref.size:
                raise BenchError("trim_b: fewer reference edges than codes")
            s = samp[(samp > ref[k]) & (samp < ref[k] + T_REF / 2)]
            if s.size == 0:
                raise BenchError(f"trim_b: no samp edge after reference edge {k}")
            self.samp_times.append(float(s[0]))
            # the waveform's sign where the sampler decides (its aperture after samp)
            signs.append(int(float(np.interp(s[0] + self.aperture, d["t"], diff)) > 0))
            tq = s[0] + T_REF / 8            # the decision is out within 0.1 ns of samp
            if tq > d["t"][-1]:
                raise BenchError("trim_b: ended before the last decision")
            qs.append(int(float(np.interp(tq, d["t"], d["q"])) > self.vdd / 2))
        self.samp_q, self.samp_sign = qs, signs
        self.samp_agree = sum(1 for a, b in zip(signs, qs) if a == b)
        by = dict(zip(codes, qs))
        lo, mid, hi = sorted(codes)
        self.samp_flip = int(by[lo] == 1 and by[hi] == 0)
        if self.samp_flip:
            self.code_sampler = mid if by[mid] == 0 else hi
            self.code = self.code_sampler
        else:
            self.code_sampler = None
            self.code = self.code_timing
        self.say(f"trim (trim_b, pump on at the balance, injection off): codes {codes}: q = "
                 f"{qs}, waveform sign an aperture after samp = {signs}; code from the sampler "
                 f"{self.code_sampler}, from the timing {self.code_timing} "
                 f"({self.code_timing_frac:.2f}); chosen {self.code}")

    def pump_balance(self):
        """The fb - ref delay at which the PFD and pump deliver no net charge (balance_deck at
        the operating point and the chosen current code)."""
        deltas = (-6e-12, 0.0, 6e-12)
        text, tstop = balance_deck(self.s, self.v_guess, self.icp, deltas)
        path = os.path.join(self.s.dir, "balance.sp")
        with open(path, "w") as f:
            f.write(text)
        out = os.path.join(self.s.dir, "balance.txt")
        if os.path.exists(out):
            os.remove(out)
        rc, cpu, wall, log = ngspice(self.s, "balance", path)
        if rc != 0:
            raise BenchError(f"ngspice exited {rc} on {path}; see {log}")
        raw = check_log(log, tstop, out)
        cols = list(raw.values())
        if len(cols) != len(deltas) + 1:
            raise BenchError(f"{out}: {len(cols)} columns, expected {len(deltas) + 1}")
        with self.lock:
            COST.append(("balance", tstop * 1e9, POINTS, cpu, wall))
        print(f"# run balance: {tstop * 1e9:.2f} ns at {POINTS} points a cycle, {cpu:.0f} s "
              f"CPU, {wall:.0f} s wall", flush=True)
        # the second comparison (reference edge at 1 ns + T_REF), over one reference period
        # from half a period before it; the ammeter current runs from vo into the pump
        t0 = 1e-9 + T_REF / 2
        return balance_from(cols[0], cols[1:], deltas, t0, t0 + T_REF)

    def xfer_job(self, parent, n_pulses=11):
        """Ring deck at the operating point, pump off, injection on: one pulse every 2 ns plus
        7/48 of the output period, a step larger than any pulse's pull (a step of a 24th was
        dragged into lock by the pulses: doc/notes/loop-xfer-sweep.md), so that n_pulses pulses
        sweep the half period about three times; between pulses the ring runs free, which
        times each pulse's shift. The DCDL code is stepped a pulse (samp timed on the ring
        deck: the code table)."""
        t0 = parent.t_end
        gap = 2e-9 + 7 * T_OUT / 48
        src = [1e-9 + k * gap for k in range(n_pulses)]
        tstop = src[-1] + 2e-9
        codes = [(5 * k + 2) % 32 for k in range(n_pulses)]
        steps = [(0.0, codes[0])] + [(r + 1e-9, c) for r, c in zip(src, codes[1:])]
        over = vctrl_move(parent.state, self.vop, self.vdd)
        # the reference source starts at the level its parent's ended at: the operating point
        # holds the reference drivers' nodes at the parent's end, and a source low against a
        # driver held high stopped the run at 7.6 ps at ff ("Timestep too small" on the first
        # driver's inner node, on KLU and on the sparse solver; run t4_ff,
        # doc/notes/loop-two-run.md). A parent that ended high gets a rise 0.2 ns before the
        # start: high until 0.8 ns, so no edge rises before the first pulse's at 1 ns.
        ref_src = list(src)
        if parent.data is not None and parent.data["ref"][-1] > self.vdd / 2:
            ref_src = [-0.2e-9] + ref_src
        text = deck(self.s, "xfer", tstop, vctrl=self.vop, band=self.band, sel=0,
                    codes=steps, ref_src=ref_src, cp_en=[(0, 0)], inj_en=[(0, 1)], rst_n=[(0, 0)],
                    step=STEP, start=released(parent.state), uic=False, ring=True, ref_high=1e-9,
                    ic_over=over)
        self.job_codes["xfer"] = (codes, src, gap, False, True, STEP)
        self.run_band["xfer"] = self.band
        return ("xfer", text, tstop, t0, STEP)

    # 4. ----------------------------------------------------------------------------------
    def closed_job(self, name, parent, *, grid, inj, edges_n, step, vctrl, codes=None,
                   close=False, behav_params=None, shift_from=None, ic_more=None):
        """The loop closed (pump on; injection on if inj) from parent's end, the reference on
        `grid` (first source rise on the bench's time line, period), edges_n reference edges,
        ending 0.25 T_REF after the last so that the next run's first edge comes 0.75 T_REF in.
        close: the PFD's reset lifts and the pump turns on 0.2 ns in (parent ran with them
        off); else they are on from t = 0. Injection turns on 0.2 ns in. vctrl: its value at
        the start (the operating point of this step plus the offsets predicted). codes: the
        DCDL code a reference edge (default self.code throughout). shift_from = (j, dt): the
        reference dt later from its edge j on (a phase step). ic_more: .ic values beside
        vctrl's move (a filter state)."""
        t0 = parent.t_end
        g0, per = grid
        pin0 = g0 + 10e-12 + self.d_drv
        k = math.ceil((t0 + 0.4e-9 - pin0) / per)
        first_pin = pin0 + k * per - t0                  # local time of the first pin edge
        j_sh, dt_sh = shift_from if shift_from is not None else (edges_n + 2, 0.0)

        def later(j):
            return dt_sh if j >= j_sh else 0.0
        tstop = first_pin + (edges_n - 1) * per + later(edges_n - 1) + 0.25 * per
        src = [g0 + (k + j) * per + later(j) - t0 for j in range(-1, edges_n + 1)]
        src = [r for r in src if r < tstop]
        on = [(0, 0), (0.2e-9, 1)] if close else [(0, 1)]
        inj_on = [(0, 0), (0.2e-9, 1)] if inj else [(0, 0)]
        if codes is None:
            steps = [(0.0, self.code)]
        else:
            steps = [(0.0, codes[0])] + [(first_pin + j * per + per / 2, c)
                                         for j, c in enumerate(codes[1:])]
        over = vctrl_move(parent.state, vctrl, self.vdd)
        if ic_more:
            over.update(ic_more)
        # a time point just before each samp edge (the sampler's decision: step_breaks)
        table = self.code_delay()
        edge_codes = [self.code] * edges_n if codes is None else (
            list(codes) + [codes[-1]] * max(0, edges_n - len(codes)))
        breaks = [first_pin + j * per + later(j) + table[c] - BREAK_LEAD
                  for j, c in enumerate(edge_codes[:edges_n])]
        text = deck(self.s, name, tstop, vctrl=vctrl, band=self.band, sel=self.sel,
                    codes=steps, ref_src=src, cp_en=on, inj_en=inj_on, rst_n=on,
                    icp=self.icp, step=step, start=released(parent.state), uic=False,
                    ic_over=over,
                    behav_params=behav_params, breaks=breaks)
        self.run_band[name] = self.band
        self.first_pin[name] = first_pin
        return (name, text, tstop, t0, step)

    def equilibrium(self, points):
        """vctrl at which the loop starts in lock at `points` a cycle: the pulse lands where the
        code puts it (x_c against the ring's crossing, at the PFD's balance), and there a pulse
        takes back exactly what the free-running ring drifts in a reference period:
        P(x_c) = e T_REF, e = f/3 GHz - 1, so vctrl = vop + e 3 GHz / Kvco."""
        e = transfer_at(self.xfer, self.x_code, self.f_ring) / T_REF
        return self.v_at[points] + e * F_OUT / self.kv, e

    def closed_runs(self):
        """Side by side from the trim run's end (pump on at the balance): the settled run
        (whole-transistor path) or the settling run (two-run path), the in-lock run, the
        injection-off step run. The in-lock run ends with the DCDL code stepped one up, one
        down and back (BETA_CODES), a reference cycle each: beta on transistors."""
        # where the chosen code puts the pulse against the ring's crossing at the balance
        table = self.code_delay()
        a = self.trim_run
        pin = self.grid[0] + 10e-12 + self.d_drv
        d = a.data
        diff = d["s1p"] - d["s1n"]
        zc = np.sort(np.concatenate([M.crossings(d["t"], diff, 0.0, "rise"),
                                     M.crossings(d["t"], diff, 0.0, "fall")])) + a.t0
        half = 0.5 / self.f_ring
        # the pulse centre from trim_b's own samp edge at the chosen code (the sampler's trim
        # ran it), else from the code table (at ff the table's bit fit put it 43 ps off where
        # the sampler's flip said: doc/notes/loop-xcode-table.md)
        if self.code in self.trim_codes:
            j = len(self.trim_codes) - 1 - self.trim_codes[::-1].index(self.code)
            c_last = self.samp_times[j] + a.t0 + self.xfer["centre_vs_samp"]
        else:
            centre = pin + table[self.code] + self.xfer["centre_vs_samp"]
            k = math.floor((zc[-1] - pin) / T_REF)
            c_last = centre + k * T_REF                   # the last centre inside trim_b
        self.x_code = float(wrap(c_last - zc[np.argmin(np.abs(zc - c_last))], half))
        self.inj_pred = self.x_code - self.xfer["x0"]
        # fb - refi over trim_b's comparisons (the start of every step run): the model's step
        # starts from it (scripts/model.py step_response's err_ps)
        refi = edges(d, "refi", self.vdd)
        fbe = edges(d, "fb", self.vdd)
        pe = [fbe[np.argmin(np.abs(fbe - r))] - r for r in refi[refi > 0.3e-9]]
        if not pe:
            raise BenchError("trim_b: no reference comparison")
        self.e_trim = float(np.mean(pe))
        v200, e200 = self.equilibrium(POINTS)
        v100, _ = self.equilibrium(POINTS_COARSE)
        self.say(f"code {self.code} puts the pulse centre {self.x_code * 1e12:+.2f} ps from the "
                 f"ring's crossing ({self.inj_pred * 1e12:+.2f} ps from the no-shift point): "
                 f"the loop holds the ring {e200:+.2e} off free-running, vctrl {v200:.7f} V "
                 f"({POINTS} points), {v100:.7f} V ({POINTS_COARSE})")
        self.v_eq = {POINTS: v200, POINTS_COARSE: v100}
        # the reference moved REF_SHIFT later for the step runs
        step_grid = (self.grid[0] + REF_SHIFT, T_REF)
        coarse = T_OUT / POINTS_COARSE
        # which path: the whole-transistor settled run if it fits SETTLED_WALL_S of wall,
        # judged from the whole deck's own wall time a simulated ns in this bench (trim_a,
        # trim_b at STEP) and the cost ratio of the two steps measured here (doc/loopbench.md)
        w_ns = sum(c[4] for c in COST if c[0] in ("trim_a", "trim_b")) / sum(
            c[1] for c in COST if c[0] in ("trim_a", "trim_b"))
        settled_ns = (N_EDGES + 0.25) * T_REF * 1e9
        self.settled_wall_pred = settled_ns * w_ns * COARSE_COST_RATIO
        path = PATH
        if path == "auto":
            path = "whole" if self.settled_wall_pred <= SETTLED_WALL_S else "two"
        self.path = path
        self.say(f"path: {path} (the whole-transistor settled run predicted at "
                 f"{self.settled_wall_pred / 60:.1f} min of wall: {settled_ns:.1f} ns at "
                 f"{w_ns:.1f} s of wall a ns at {POINTS} points x {COARSE_COST_RATIO} at "
                 f"{POINTS_COARSE}; limit {SETTLED_WALL_S / 60:.0f} min"
                 + (f"; SUCIL_PATH={PATH}" if PATH != "auto" else "") + ")")
        self.pump_run = path == "whole" or self.s.corner in PUMP_CORNERS
        if path == "two":
            self.closed_runs_two(a, step_grid)
            return
        jobs = {}
        self.n_inlock = N_INLOCK
        lead = INLOCK_LEAD
        self.inlock_lead = lead
        c = self.code
        if not 1 <= c <= 2 ** CODE_BITS - 2:
            raise BenchError(f"code {c}: the DCDL has no code either side of it to step beta")
        inlock_codes = [c] * (lead + self.n_inlock) + [c + k for k in BETA_CODES]
        jobs["inlock"] = self.closed_job("inlock", a, grid=self.grid, inj=True,
                                         edges_n=len(inlock_codes), step=STEP, vctrl=v200,
                                         codes=inlock_codes)
        self.inlock_codes = inlock_codes
        jobs["pump"] = self.closed_job("pump", a, grid=step_grid, inj=False, edges_n=N_EDGES,
                                       step=coarse, vctrl=self.v_at[POINTS_COARSE])
        jobs["settled"] = self.closed_job("settled", a, grid=step_grid, inj=True,
                                          edges_n=N_EDGES, step=coarse, vctrl=v100)
        # longest first: the settled and pump runs, then in-lock
        order = ["settled", "pump", "inlock"]
        with concurrent.futures.ThreadPoolExecutor(max_workers=4) as ex:
            futs = {}
            for n in order:
                futs[n] = ex.submit(run_one, self.s, jobs[n])
                time.sleep(0.5)                          # starts in this order
            res = {n: f.result() for n, f in futs.items()}
        self.inlock, self.pump = res["inlock"], res["pump"]
        self.settled = res.get("settled")

    def closed_runs_two(self, a, step_grid):
        """The specification's two runs (issue 13 item 1). The settling run (bsettle): from the
        trim run's end with the preset codes (band, selection, DCDL code of the transistor
        search), the oscillator and the dividers as stand-ins fitted at this corner (tro_fit:
        the whole deck's frequency and gain at the operating point, the injection's transfer
        from xfer; ringdiv_fit: the whole deck's delay from stage 1 to fb), every other block
        on transistors, the reference REF_SHIFT later than the balance, injection on, N_SETTLE
        reference cycles: start error and lock drift. Then the whole transistor deck from
        the trim run's end with vctrl and the filter taken from the settling run's end and the
        reference placed where the settling run left the ring against it, in two runs side by
        side from that state: lock, LOCK_LEAD + LOCK_JUDGED cycles in lock (spurs, injection
        error, power) and the DCDL code stepped by BETA_CODES (beta); lstep, STEP_LEAD cycles
        in lock, then the reference REF_SHIFT later and N_AFTER cycles (count, correction,
        model_agreement). Beside them all, at PUMP_CORNERS, the injection-off, pump-on step on
        the whole deck (pump)."""
        coarse = T_OUT / POINTS_COARSE
        c = self.code
        if not 1 <= c <= 2 ** CODE_BITS - 2:
            raise BenchError(f"code {c}: the DCDL has no code either side of it to step beta")
        self.d_ring_fb = self.ring_to_fb(a)
        start = self.standin_state(a)                    # sets the divider stand-in's count
        params = self.standin_params()
        self.behav_params = params
        v_set = self.v_eq[POINTS_COARSE]
        jobs = {"bsettle": self.closed_job("bsettle", Run(
            a.name, None, start, a.t0, a.tstop, STEP, 0, 0), grid=step_grid, inj=True,
            edges_n=N_SETTLE, step=coarse, vctrl=v_set, behav_params=params)}
        if self.pump_run:
            jobs["pump"] = self.closed_job("pump", a, grid=step_grid, inj=False,
                                           edges_n=N_EDGES, step=coarse,
                                           vctrl=self.v_at[POINTS_COARSE])
        with concurrent.futures.ThreadPoolExecutor(max_workers=3) as ex:
            fp = ex.submit(run_one, self.s, jobs["pump"]) if self.pump_run else None
            time.sleep(0.5)
            self.bsettle = run_one(self.s, jobs["bsettle"])
            self.settled = None
            # the whole deck from the settling run's state: vctrl and the filter's zero node
            # from its end, the reference placed so that the ring's stage-1 crossing lies where
            # the settling run left it against the buffered reference
            bs = self.bsettle.state
            for n in ("vctrl", "xana.xlpf.nz"):
                if n not in bs:
                    raise BenchError(f"bsettle: no {n} in its end state")
            self.v_lock = bs["vctrl"]
            phi_set = self.ring_vs_refi(self.bsettle, N_LAST)
            pin0 = self.grid[0] + 10e-12 + self.d_drv
            dd = a.data
            up = M.crossings(dd["t"], dd["s1p"] - dd["s1n"], 0.0, "rise") + a.t0
            phi_bal = float(wrap(up[-1] - (pin0 + self.d_in), T_OUT)) % T_OUT
            self.lock_shift = float(wrap(phi_bal - phi_set, T_OUT))
            grid = (self.grid[0] + self.lock_shift, T_REF)
            lead = LOCK_LEAD
            self.n_inlock = LOCK_JUDGED
            self.inlock_lead = lead
            codes = [c] * (lead + LOCK_JUDGED) + [c + k for k in BETA_CODES]
            self.inlock_codes = codes
            self.step_edge = STEP_LEAD                   # the reference's step at this edge
            ic_more = {"xana.xlpf.nz": bs["xana.xlpf.nz"]}
            jl = self.closed_job("lock", a, grid=grid, inj=True, edges_n=len(codes), step=STEP,
                                 vctrl=self.v_lock, codes=codes, ic_more=ic_more)
            # one edge more than the cycles after the step: the count reads N_AFTER whole cycles
            js = self.closed_job("lstep", a, grid=grid, inj=True,
                                 edges_n=STEP_LEAD + N_AFTER + 1,
                                 step=STEP, vctrl=self.v_lock,
                                 shift_from=(STEP_LEAD, REF_SHIFT), ic_more=ic_more)
            self.say(f"settling run (bsettle, stand-ins): vctrl {v_set:.7f} V at its start, "
                     f"{self.v_lock:.7f} V at its end; stage 1 {phi_set * 1e12:.2f} ps after "
                     f"refi at its end: the whole deck's reference moved "
                     f"{self.lock_shift * 1e12:+.2f} ps from the balance (lock.sp, lstep.sp)")
            fs = ex.submit(run_one, self.s, js)
            time.sleep(0.5)
            self.inlock = run_one(self.s, jl)
            self.steprun = fs.result()
            self.pump = fp.result() if fp is not None else None

    def ring_vs_refi(self, run, n_last):
        """Stage 1's first upward crossing after each buffered reference edge, less that edge,
        over the run's last n_last reference edges (circular mean, one output period)."""
        d = run.data
        refi = edges(d, "refi", self.vdd)
        up = M.crossings(d["t"], d["s1p"] - d["s1n"], 0.0, "rise")
        vals = []
        for r in refi[-n_last:]:
            after = up[up > r]
            if after.size:
                vals.append(float(after[0] - r))
        if len(vals) < n_last // 2:
            raise BenchError(f"{run.name}: too few stage-1 crossings after refi")
        return float(circular_mean(np.array(vals), T_OUT)) % T_OUT

    def ring_to_fb(self, run):
        """The delay (s) from the main ring's stage-1 upward crossing to fb on a whole-deck run
        (phase buffer, multiplexer at the chosen selection, divider), modulo one output period:
        the divider stand-in's delay (its count takes up the whole periods)."""
        d = run.data
        up = M.crossings(d["t"], d["s1p"] - d["s1n"], 0.0, "rise")
        fb = edges(d, "fb", self.vdd)
        dl = [f - up[up < f][-1] for f in fb if np.any(up < f)]
        if len(dl) < 2:
            raise BenchError(f"{run.name}: too few fb edges after stage-1 crossings")
        return float(circular_mean(np.array(dl), T_OUT)) % T_OUT

    # ---- the two-run path's stand-ins ----
    def standin_params(self):
        """.param values of benches/behav/tro_fit.sp and ringdiv_fit.sp from this corner's
        transistor runs: the whole deck runs at 3.0 GHz at vop (trim_a's correction), with the
        ring deck's gain between the band scans' levels; the injection's transfer from xfer;
        the divider's delay from trim_b (ring_to_fb)."""
        w = 2 * math.pi * F_OUT
        x = self.xfer
        h = T_OUT / POINTS_COARSE
        d = self.d_ring_fb - 5e-12 - h / 2
        if d < 10e-12:
            d += T_OUT                         # one period more, one count less (standin_state)
        self.rd_d = d
        p = {"tf_f0": F_OUT, "tf_kv": self.kv, "tf_v0": self.vop,
             "tf_num": -(w * h) ** 2 / 12,
             "tf_w": x["width"], "tf_hw": math.pi * F_OUT * x["width"],
             "tf_c0": x["c0"], "tf_a1": x["a1"], "tf_b1": x["b1"], "tf_a2": x["a2"],
             "tf_b2": x["b2"], "tf_lam": 0.2 * w, "tf_amp": 0.4, "tf_cg": 5e-15,
             "tf_cv": 20e-15, "tf_cb": 10e-15, "rd_n": N_DIV, "rd_d": d,
             "rd_i": self.standin_count, "rd_vdd": self.vdd, "rd_cin": 1e-15}
        return p

    def standin_state(self, run):
        """The run's end state with the ring stand-in's phase added (0 at the main ring's
        upward stage-1 crossing) and the divider stand-in's count (self.standin_count): the
        crossings since the one that completed the count of the run's last fb edge (that fb
        edge less the stand-in's delay, as standin_params sets it)."""
        d = run.data
        t_end = d["t"][-1]
        up = M.crossings(d["t"], d["s1p"] - d["s1n"], 0.0, "rise")
        fb = edges(d, "fb", self.vdd)
        if fb.size < 1 or up.size < N_DIV:
            raise BenchError(f"{run.name}: too few fb edges or crossings for the stand-ins")
        th = 2 * math.pi * F_OUT * (t_end - up[-1])
        h = T_OUT / POINTS_COARSE
        dly = self.d_ring_fb if self.d_ring_fb - 5e-12 - h / 2 >= 10e-12 else \
            self.d_ring_fb + T_OUT
        c_star = fb[-1] - dly
        n = int(np.sum(up > c_star + T_OUT / 4))
        self.standin_count = (n + 1) % N_DIV
        st = dict(run.state)
        st.update({"xana.xtro.xs": math.cos(th), "xana.xtro.ys": math.sin(th),
                   "xana.xtro.hx": math.cos(th), "xana.xtro.hy": math.sin(th)})
        return st

    def step_delays(self, run):
        """The delays that place the PFD's comparison against the pulse in the model's step
        runs (scripts/model.py step_params, in ps), measured on a whole-deck run at this
        corner (design review R27): refbuf, the reference pin to refi; phbuf, stage 1's upward
        crossing to the main port's buffered edge (ph0, the same polarity); pmux, that edge to
        the multiplexer's output at the chosen selection (the selection's own phase in it:
        the model runs at selection 0); div, the multiplexer's output to fb; dcdl, refi to
        samp at the chosen code (pgen's samp path in it; step_params places the pulse from
        x_bal, where the DCDL's delay cancels)."""
        d = run.data
        diff = d["s1p"] - d["s1n"]
        up = M.crossings(d["t"], diff, 0.0, "rise")
        main = edges(d, "main", self.vdd)
        mux = edges(d, "muxo", self.vdd)
        main = main[main > up[0]]
        mux = mux[mux > main[0]] if main.size else mux[:0]
        if main.size < 4 or mux.size < 4:
            raise BenchError(f"{run.name}: too few main-port or multiplexer edges to time the "
                             "phase buffer and the multiplexer")
        ph = [m - up[up < m][-1] for m in main]
        mx = [x - main[main < x][-1] for x in mux]
        out = {"refbuf_ps": self.d_in * 1e12, "phbuf_ps": float(np.mean(ph)) * 1e12,
               "pmux_ps": float(np.mean(mx)) * 1e12,
               "div_ps": self.divider_delay(run) * 1e12,
               "dcdl_ps": (self.code_delay()[self.code] - self.d_in) * 1e12}
        for k, v in out.items():
            if not (0 < v < T_OUT * 1e12 or (k == "dcdl_ps" and 0 < v < T_REF * 1e12)):
                raise BenchError(f"{run.name}: {k} {v:.2f} ps outside (0, one period)")
        return out

    def divider_delay(self, run):
        """Mean delay (s) from the multiplexer's output edge to the divider's output edge."""
        d = run.data
        mux = edges(d, "muxo", self.vdd)
        fb = edges(d, "fb", self.vdd)
        dl = [f - mux[mux < f][-1] for f in fb if np.any(mux < f)]
        if not dl:
            raise BenchError(f"{run.name}: no fb edge after a multiplexer edge")
        return float(np.mean(dl))

    # ---- the selection ----
    def choose_code(self, run, sel_now, table, t_from):
        """(sel, code, error) from a whole-deck run at selection sel_now: for each selection,
        where the PFD is balanced (refi on the fb edge, fb moved by the change of selection)
        the code whose samp falls nearest after stage 1's falling crossing (the crossing the
        logic's search trims to); the selection whose code lies nearest the middle of the
        range (the most room either way)."""
        d = run.data
        fb = edges(d, "fb", self.vdd)
        fb = fb[fb > t_from]
        diff = d["s1p"] - d["s1n"]
        falls = M.crossings(d["t"], diff, 0.0, "fall")
        if fb.size == 0 or falls.size < 4:
            raise BenchError(f"{run.name}: no fb edge or too few crossings after the start")
        fb0 = fb[-1]
        best = None
        for sel in range(SEL_COUNT):
            pin = fb0 + (sel - sel_now) * T_OUT / 24 - self.d_in
            errs = []
            for c in range(2 ** CODE_BITS):
                s = pin + table[c] + self.aperture      # where the sampler decides
                near = falls[np.argmin(np.abs(falls - s))]
                k = round((s - near) / T_OUT)
                errs.append(s - (near + k * T_OUT))
            errs = np.array(errs)
            c = int(np.argmin(np.abs(errs)))
            score = abs(c - 15.5) + abs(errs[c]) / 1e-12
            if best is None or score < best[0]:
                best = (score, sel, c, float(errs[c]))
        return best[1], best[2], best[3]

    # ---- figures ----
    def step_errors(self, run, settled=None):
        """Phase errors (s) at the first N_EDGES reference edges of a step run (the reference
        moved REF_SHIFT later at its start), each timed half a reference period before the
        edge (phase_errors), against the mean of the last N_LAST (or `settled`)."""
        d = run.data
        ref = edges(d, "ref", self.vdd)
        out = edges(d, "main", self.vdd)
        n = min(N_EDGES, int(np.sum(ref > self.first_pin[run.name] - 20e-12)))
        return phase_errors(ref, out, self.first_pin[run.name] - 20e-12, n, settled=settled)

    def figures(self):
        if self.path == "two":
            return self.figures_two()
        vdd = self.vdd
        F = {}
        # injection on: the whole-transistor settled run: start error and the first N_EDGES
        # edges, lock drift and count over the last N_LAST
        srun = self.settled
        err_on, u_on = self.step_errors(srun)
        F["err_on"] = err_on
        F["start_err"] = abs(err_on[0]) * 1e12
        sd = self.settled.data
        ref = edges(sd, "ref", vdd)
        out = edges(sd, "main", vdd)
        F["drift"] = M.lock_drift_ps(ref, out, N_LAST)
        F["fewest"], F["most"] = M.cycles_per_ref(ref, out, N_LAST)
        # the in-lock run: spurs, injection timing, power over its judged cycles
        self.inlock_figures(F, "inlock")
        # a correction of the right sign (the step run with injection on): the reference moved
        # REF_SHIFT later at the start, so the output must move later to follow it: its timing
        # against the reference (u, unwrapped by counting edges) rises over the first ten edges;
        # judged only where it moved at least CORR_MIN of the step (else the bench fails: main).
        # vctrl's move and the first comparison's offset from the balance are printed beside it
        # (with injection on they follow where the pulses hold the ring, not the step alone)
        F["corr_ps"] = float(u_on[min(CORR_EDGES, u_on.size) - 1] - u_on[0]) * 1e12
        F["correction_judged"] = int(abs(F["corr_ps"]) >= CORR_MIN * abs(REF_SHIFT) * 1e12)
        F["correction"] = int(F["corr_ps"] * REF_SHIFT > 0)
        sd = srun.data
        rs = edges(sd, "ref", vdd)
        rs = rs[rs > self.first_pin[srun.name] - 20e-12]
        refi = edges(sd, "refi", vdd)
        fbe = edges(sd, "fb", vdd)
        ri = refi[refi > rs[0]]
        if ri.size == 0 or fbe.size == 0:
            raise BenchError(f"{srun.name}: no reference comparison")
        F["pfd_err"] = float(fbe[np.argmin(np.abs(fbe - ri[0]))] - ri[0]) * 1e12 - \
            self.delta_b * 1e12
        v_a = float(np.interp(rs[0] - 20e-12, sd["t"], sd["vctrl"]))
        v_b = float(np.interp(rs[min(9, rs.size - 1)], sd["t"], sd["vctrl"]))
        F["dv_inj"] = (v_b - v_a) * 1e3
        # injection off, pump on
        self.pump_figures(F)
        return F

    def figures_two(self):
        """The two-run path's figures: start error and lock drift from the settling run
        (bsettle, stand-ins); spurs, the injection error, beta and power over the whole deck's
        judged cycles in lock (lock, before the step); the count, the correction and the
        step's phase errors over the N_AFTER cycles after the reference step; the pump run's
        where it ran."""
        vdd = self.vdd
        F = {}
        # the settling run: its edges from its first pin edge, against the mean of its last
        # N_LAST (it ends settled)
        sd = self.bsettle.data
        ref = edges(sd, "ref", vdd)
        out = edges(sd, "main", vdd)
        fp = self.first_pin["bsettle"]
        r_s = ref[ref > fp - 20e-12]
        if r_s.size < N_SETTLE:
            raise BenchError(f"bsettle: {r_s.size} reference edges, need {N_SETTLE}")
        err_s, _ = phase_errors(ref, out, fp - 20e-12, N_SETTLE)
        F["err_settle"] = err_s
        F["start_err"] = abs(err_s[0]) * 1e12
        F["drift"] = M.lock_drift_ps(r_s[:N_SETTLE], out, N_LAST)
        F["settle_fewest"], F["settle_most"] = M.cycles_per_ref(r_s[:N_SETTLE], out, N_LAST)
        # the whole deck (lock): the judged cycles before the step
        self.inlock_figures(F, "lock")
        # the step (lstep, from the same state): the output's timing against the reference at
        # the step's edge and the N_AFTER - 1 after it, less its mean over the cycles before the
        # step but the first (where the loop returns once it has followed the reference)
        d = self.steprun.data
        fp = self.first_pin["lstep"]
        ref = edges(d, "ref", vdd)
        ref = ref[ref > fp - 20e-12]
        out = edges(d, "main", vdd)
        j = self.step_edge
        if ref.size < j + N_AFTER + 1:
            raise BenchError(f"step run: {ref.size} reference edges, need {j + N_AFTER + 1}")
        err_on, u_on = step_after(ref, out, fp - 20e-12, 1, j, j, N_AFTER)
        F["err_on"] = err_on
        F["step_err_ps"] = abs(err_on[0]) * 1e12
        after = ref[j:j + N_AFTER + 1]
        F["fewest"], F["most"] = M.cycles_per_ref(after, out, N_AFTER)
        F["after_drift"] = M.lock_drift_ps(after, out, N_AFTER)
        F["corr_ps"] = float(u_on[min(CORR_EDGES, u_on.size) - 1] - u_on[0]) * 1e12
        F["correction_judged"] = int(abs(F["corr_ps"]) >= CORR_MIN * abs(REF_SHIFT) * 1e12)
        F["correction"] = int(F["corr_ps"] * REF_SHIFT > 0)
        refi = edges(d, "refi", vdd)
        fbe = edges(d, "fb", vdd)
        ri = refi[refi > ref[j]]
        if ri.size == 0 or fbe.size == 0:
            raise BenchError("step run: no reference comparison after the step")
        F["pfd_err"] = float(fbe[np.argmin(np.abs(fbe - ri[0]))] - ri[0]) * 1e12 - \
            self.delta_b * 1e12
        v_a = float(np.interp(ref[j] - 20e-12, d["t"], d["vctrl"]))
        v_b = float(np.interp(ref[min(j + 9, ref.size - 1)], d["t"], d["vctrl"]))
        F["dv_inj"] = (v_b - v_a) * 1e3
        if self.pump is not None:
            self.pump_figures(F)
        return F

    def inlock_figures(self, F, name):
        """The run in lock (inlock, or lock on the two-run path; self.inlock): over its judged
        cycles, after its lead cycles and before the DCDL steps that read beta, the drift and
        count, the spurs at the main and auxiliary ports, power, and the injection reading
        (inj_figures)."""
        vdd = self.vdd
        d = self.inlock.data
        fp = self.first_pin[name]
        ref = edges(d, "ref", vdd)
        ref = ref[ref > fp - 20e-12]
        out = edges(d, "main", vdd)
        n_in, lead = self.n_inlock, self.inlock_lead
        n_all = len(self.inlock_codes)
        if ref.size < n_all:
            raise BenchError(f"{name} run: {ref.size} reference edges, need {n_all}")
        t0, t1 = ref[lead], ref[lead + n_in]
        judged_ref = ref[:lead + n_in + 1]
        F["inlock_drift"] = M.lock_drift_ps(judged_ref, out, n_in)
        F["inlock_fewest"], F["inlock_most"] = M.cycles_per_ref(judged_ref, out, n_in)
        sel = (d["t"] >= t0 - 2 * STEP) & (d["t"] <= t1 + 2 * STEP)
        F["spur_aux"] = M.spur_dbc(d["t"][sel], d["aux"][sel], F_REF, F_OUT)
        F["spur_main"] = M.spur_dbc(d["t"][sel], d["main"][sel], F_REF, F_OUT)
        F["power"] = M.power_mw(d["t"], -d["idd"], vdd, t0, t1)
        self.inj_figures(F, d, ref, lead, n_in, n_all)

    def inj_figures(self, F, d, ref, lead, n_in, n_all):
        """The in-lock reading (inlock_reading) into F, with the pulses' width and samp against
        their centres. A reading that fails its own checks (a window whose crossings do not lie
        on a line, a pulse missing) leaves F["inj_fail"] with the reason and no injection
        figure: the row inj_timing then has no value at this corner and fails there, while the
        bench's other figures stand."""
        try:
            R = inlock_reading(d, ref, self.vdd, lead, n_in, n_all, self.x_code)
        except (BenchError, M.MeasureError) as e:
            F["inj_fail"] = str(e)
            return
        F.update(R)
        st, en, centres = R["starts"], R["ends"], R["centres"]
        k0 = lead + n_in
        F["inj_ring"] = abs(float(np.mean(R["x"]))) * 1e12
        F["pulse_ps"] = float(np.mean(en[lead:k0] - st[lead:k0])) * 1e12
        samp = edges(d, "samp", self.vdd)
        sv = [samp[(samp > c - T_OUT) & (samp < c + T_OUT)] for c in centres[lead:k0]]
        F["samp_vs_centre"] = float(np.mean([s_[0] - c for s_, c in zip(sv, centres[lead:k0])
                                             if s_.size])) * 1e12

    def pump_figures(self, F):
        """The injection-off, pump-on step: the step less what the output has caught up, and
        vctrl's move, which must have the right sign: a later reference gives DN pulses, which
        raise vctrl (Kvco < 0), slowing the ring."""
        vdd = self.vdd
        _, u_pump = self.step_errors(self.pump, settled=0.0)
        u_pump = REF_SHIFT - (u_pump - u_pump[0])
        F["u_pump"] = u_pump
        pd = self.pump.data
        rp = edges(pd, "ref", vdd)
        rp = rp[rp > 0.3e-9]
        v_first = float(np.interp(rp[0] - 20e-12, pd["t"], pd["vctrl"]))
        v_last = float(np.interp(rp[min(9, rp.size - 1)], pd["t"], pd["vctrl"]))
        F["dv_pump"] = (v_last - v_first) * 1e3
        F["right_way"] = int(F["dv_pump"] * np.sign(REF_SHIFT) > 0)


def figure_lines(lp, F, corner, behav):
    """The lines the bench prints, `name = number` (and # comments); cycles_per_ref twice,
    fewest then most."""
    out = []
    if behav:
        out.append(f"# STAND-INS USED (not the IP): {','.join(sorted(behav))}")
    out.append(f"# corner {corner}: N = {N_DIV}, steps {STEP * 1e12:.4f} ps ({POINTS} points a "
               f"cycle) and {T_OUT / POINTS_COARSE * 1e12:.4f} ps ({POINTS_COARSE})")
    out.append(f"band_code = {lp.band}")
    out.append(f"band_bracketed = {int(lp.band_ok)}")
    out.append(f"scan_settle_pct = {lp.scan_settle_pct:.4f}")
    out.append(f"icp_code = {lp.icp}")
    out.append(f"gain_count = {lp.gain_count}")
    out.append(f"vctrl_op_v = {lp.v_at[POINTS]:.7f}")
    out.append(f"vctrl_op_coarse_v = {lp.v_at[POINTS_COARSE]:.7f}")
    out.append(f"f_op_err = {lp.freq_err_check:.3e}")
    out.append(f"ring_deck_err = {lp.ring_deck_err:.3e}")
    out.append(f"kvco_ghz_per_v = {lp.kv / 1e9:.4g}")
    out.append(f"pump_balance_ps = {lp.delta_b * 1e12:.4f}")
    out.append(f"sel_code = {lp.sel}")
    out.append(f"dcdl_code = {lp.code}")
    out.append(f"dcdl_code_timing = {lp.code_timing}")
    out.append(f"dcdl_code_sampler = {-1 if lp.code_sampler is None else lp.code_sampler}")
    out.append(f"trim_agree = {int(lp.code_sampler is not None and abs(lp.code_sampler - lp.code_timing) <= 1)}")
    out.append(f"sampler_agree = {lp.samp_agree}")
    out.append(f"sampler_flip = {lp.samp_flip}")
    out.append("# the transfer fit (xfer, ring deck) sets only "
               + ("the closed runs' starting vctrl" if lp.path == "whole" else
                  "the ring stand-in's injection and the settling run's starting vctrl")
               + f": no-shift point {lp.xfer['x0'] * 1e12:+.4f} ps from the crossing, slope "
               f"{lp.xfer['slope']:.4f}, the code's pulse {lp.inj_pred * 1e12:+.4f} ps from it")
    out.append(f"div_ratio = {N_DIV}")
    if lp.path == "whole":
        out.append("# below: start_err_ps, the first 20 edges, lock_drift_ps and cycles_per_ref "
                   "from the whole-transistor settled run (settled.sp, schematic, "
                   f"{POINTS_COARSE} points a cycle); spurs, injection, power from "
                   f"{lp.n_inlock} reference cycles of the in-lock run after its "
                   f"{lp.inlock_lead} lead cycles (inlock.sp, schematic, {POINTS} points a "
                   f"cycle), beta from its last {len(BETA_CODES)}, the DCDL code stepped")
    else:
        out.append("# below: the two-run path (issue 13 item 1): start_err_ps, lock_drift_ps and "
                   f"the settling run's edges from the settling run ({N_SETTLE} reference "
                   "cycles, the oscillator and the dividers as stand-ins fitted at this corner: "
                   "bsettle.sp, behavioural); spurs, injection, power from "
                   f"{lp.n_inlock} reference cycles of the whole transistor deck in lock after "
                   f"its {lp.inlock_lead} lead cycles, beta from the next {len(BETA_CODES)} "
                   f"(lock.sp, schematic, {POINTS} points a cycle); cycles_per_ref, the "
                   f"correction and the step's edges from the {N_AFTER} cycles after the "
                   f"reference's {REF_SHIFT * 1e12:.0f} ps step in the run beside it from the "
                   f"same state ({STEP_LEAD} cycles in lock before the step: lstep.sp, "
                   "schematic)")
        out.append(f"settle_cycles_fewest = {F['settle_fewest']}")
        out.append(f"settle_cycles_most = {F['settle_most']}")
        out.append(f"step_err_ps = {fmt(F['step_err_ps'])}")
        out.append(f"after_step_drift_ps = {fmt(F['after_drift'])}")
        out.append(f"lock_ref_shift_ps = {fmt(lp.lock_shift * 1e12)}")
        out.append(f"vctrl_lock_v = {lp.v_lock:.7f}")
        out.append(f"ring_to_fb_ps = {fmt(lp.d_ring_fb * 1e12)}")
        out.append(f"standin_count = {lp.standin_count}")
    out.append(f"settled_path_whole = {int(lp.path == 'whole')}")
    out.append(f"settled_wall_pred_min = {lp.settled_wall_pred / 60:.2f}")
    out.append(f"start_err_ps = {fmt(F['start_err'])}")
    out.append(f"lock_drift_ps = {fmt(F['drift'])}")
    out.append(f"cycles_per_ref = {F['fewest']}")
    out.append(f"cycles_per_ref = {F['most']}")
    out.append(f"inlock_drift_ps = {fmt(F['inlock_drift'])}")
    out.append(f"inlock_cycles_fewest = {F['inlock_fewest']}")
    out.append(f"inlock_cycles_most = {F['inlock_most']}")
    out.append(f"spur_aux_dbc = {fmt(F['spur_aux'])}")
    out.append(f"spur_main_dbc = {fmt(F['spur_main'])}")
    out.append(f"spur_aux_below_main_db = {fmt(F['spur_main'] - F['spur_aux'])}")
    if "inj_fail" in F:
        out.append("# the in-lock reading FAILED, so inj_err_ps, beta and P are not printed and "
                   "the row inj_timing has no value at this corner: " + F["inj_fail"])
    else:
        out.append(f"spur_main_implied_dbc = {fmt(F['spur_main_implied'])}")
        out.append(f"restored_phase_ps = {fmt(F['P_mean_ps'])}")
        out.append(f"restored_phase_period_ps = {fmt(F['P_period_ps'])}")
        out.append(f"restore_fit_resid_ps = {fmt(F['restore_resid_ps'])}")
        out.append(f"beta_up = {fmt(F['beta_up'])}")
        out.append(f"beta_down = {fmt(F['beta_down'])}")
        out.append(f"beta = {fmt(F['beta'])}")
        out.append(f"beta_disagree_pct = {fmt(100 * F['beta_disagree'])}")
        out.append(f"inj_err_ps = {fmt(F['inj'])}")
        out.append(f"inj_err_signed_ps = {fmt(F['inj_signed'])}")
        out.append(f"inj_err_run_ps = {fmt(F['inj_run_signed'])}")
        out.append(f"x_code_ps = {fmt(F['x_code_ps'])}")
        out.append(f"inj_err_ring_ps = {fmt(F['inj_ring'])}")
        out.append(f"inj_err_move_ps = {fmt(F['inj_move'])}")
        out.append(f"pulse_width_ps = {fmt(F['pulse_ps'])}")
        out.append(f"samp_vs_pulse_centre_ps = {fmt(F['samp_vs_centre'])}")
    out.append(f"vctrl_move_step_mv = {fmt(F['dv_inj'])}")
    out.append(f"pfd_err_step_ps = {fmt(F['pfd_err'])}")
    out.append(f"correction_ps = {fmt(F['corr_ps'])}")
    out.append(f"correction_right_sign = {F['correction']}")
    out.append(f"power_mw = {fmt(F['power'])}")
    if lp.path == "whole":
        out.append("# injection on (settled.sp): phase error (ps) at each reference edge, "
                   "against the mean of the last 10")
        out.append("# " + " ".join(f"{x * 1e12:.2f}" for x in F["err_on"]))
    else:
        out.append("# settling run (bsettle.sp, stand-ins): phase error (ps) at each reference "
                   "edge, against the mean of its last 10")
        out.append("# " + " ".join(f"{x * 1e12:.2f}" for x in F["err_settle"]))
        out.append("# the step on the whole deck (lstep.sp): phase error (ps) at the step's edge "
                   "and after it, against the mean over the cycles before it but the first")
        out.append("# " + " ".join(f"{x * 1e12:.2f}" for x in F["err_on"]))
    if "inj_fail" not in F:
        run = "inlock.sp" if lp.path == "whole" else "lock.sp"
        out.append("# injection: pulse centre against the ring's own crossing at each of the "
                   f"{lp.n_inlock} judged pulses of {run} (ps)")
        out.append("# " + " ".join(f"{x * 1e12:.2f}" for x in F["x"]))
        out.append("# the phase each judged pulse restores (ps; positive: the pulse sets the "
                   "ring later)")
        out.append("# " + " ".join(f"{x * 1e12:.3f}" for x in F["P"]))
        out.append("# the injection error at the PFD's balance read at each judged pulse, P / "
                   "beta + (x_code - x) (ps)")
        out.append("# " + " ".join(f"{x:.3f}" for x in F["inj_each"]))
        out.append("# beta steps: code step, the pulse's move (ps), beta")
        out.append("# " + "; ".join(f"{c:+d} {dd * 1e12:+.3f} {b:.4f}" for c, dd, b in
                                    F["beta_steps"]))
    if "u_pump" in F:
        out.append(f"# injection off, pump on (pump.sp, {POINTS_COARSE} points a cycle): phase "
                   "error (ps) at each reference edge: the step less what the output has caught "
                   "up")
        out.append("# " + " ".join(f"{x * 1e12:.2f}" for x in F["u_pump"]))
        out.append(f"vctrl_move_pump_mv = {fmt(F['dv_pump'])}")
        out.append(f"vctrl_right_way = {F['right_way']}")
    else:
        out.append(f"# injection off, pump on: not run at this corner (SUCIL_PUMP_CORNERS "
                   f"{','.join(PUMP_CORNERS)}; `make loop-corners` runs it at every corner)")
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
    fails = []
    try:
        if PATH not in ("two", "whole", "auto"):
            raise BenchError(f"SUCIL_PATH={PATH!r}: 'two' (the two-run path), 'whole' or "
                             "'auto'")
        setup = Setup(behav)
        if setup.corner not in CORNERS_RUN:
            raise BenchError(f"not run at corner {setup.corner}: the bench runs at "
                             f"{', '.join(CORNERS_RUN)} (SUCIL_CORNERS); a corner costs about "
                             "100 CPU-minutes, which CI's budget holds once (pending loop_cost)")
        lp = Loop(setup)
        lp.run()
        fig = lp.figures()
        fails = bench_failures(lp, fig)
        model_lines = model_agreement(setup, lp, fig)
        write_steps(setup, lp, fig)
    except (BenchError, M.MeasureError) as e:
        print(f"loop bench FAILED: {e}", flush=True)
        for line in cost_lines():
            print(line)
        print(f"cpu_s = {fmt(cpu_seconds())}")
        return 1
    for line in figure_lines(lp, fig, setup.corner, behav):
        print(line)
    for line in model_lines:
        print(line)
    for line in cost_lines():
        print(line)
    print(f"# wall: {lp.wall:.0f} s in all, {lp.t_pre:.0f} s before the closed runs")
    print(f"cpu_s = {fmt(cpu_seconds())}")
    if fails:
        for f in fails:
            print(f"loop bench FAILED: {f}", flush=True)
        return 1
    return 0


def bench_failures(lp, F):
    """The bench's own checks (each printed check is judged here or by a row): a reason for
    every one that fails."""
    fails = []
    if not lp.band_ok:
        fails.append(f"band search: no band brackets the count target (band {lp.band} kept); "
                     "the logic would end in cal_fail")
    if "right_way" in F and not F["right_way"]:
        fails.append(f"injection-off step: vctrl moved {F['dv_pump']:+.4f} mV, the wrong way "
                     "for a later reference")
    if not F["correction_judged"]:
        fails.append(f"injection-on step: the output moved {F['corr_ps']:+.3f} ps against the "
                     f"reference over the first {CORR_EDGES} edges, too little to judge the "
                     f"correction's sign (at least {CORR_MIN:.0%} of the "
                     f"{REF_SHIFT * 1e12:.0f} ps step)")
    elif not F["correction"]:
        fails.append(f"injection-on step: the output moved {F['corr_ps']:+.3f} ps against the "
                     f"reference over the first {CORR_EDGES} edges, away from a reference "
                     f"{REF_SHIFT * 1e12:.0f} ps later: the wrong sign")
    if "inj_fail" in F:
        pass                        # no injection figure: the row inj_timing fails, unmeasured
    elif F["inj_move"] > INJ_MOVE_PS:
        fails.append(f"in-lock run: the injection error still moves {F['inj_move']:.3f} ps "
                     f"(limit {INJ_MOVE_PS} ps)")
    if "inj_fail" not in F and F["beta_disagree"] > BETA_AGREE:
        fails.append(f"beta: {F['beta_up']:.4f} stepping up, {F['beta_down']:.4f} stepping "
                     f"down, {100 * F['beta_disagree']:.1f} % apart (limit "
                     f"{100 * BETA_AGREE:.0f} %)")
    return fails


def write_steps(setup, lp, fig):
    """steps.csv in the run folder: the start of both steps (codes, vctrl, the reference's
    step) and the phase error at each of the first N_EDGES reference edges, for the model's
    run of the same steps."""
    with open(os.path.join(setup.dir, "steps.csv"), "w") as f:
        f.write(f"# corner {setup.corner}: band {lp.band}, sel {lp.sel}, dcdl {lp.code}, icp "
                f"{lp.icp}, N {N_DIV}; reference stepped {REF_SHIFT * 1e12:.1f} ps later at the "
                f"start; vctrl at the start {lp.v_eq[POINTS_COARSE]:.7f} V (injection on), "
                f"{lp.v_at[POINTS_COARSE]:.7f} V (injection off, pump on)\n")
        f.write("edge,inj_on_ps,inj_off_pump_on_ps,model_inj_on_ps,model_inj_off_ps\n")
        u_pump = fig.get("u_pump", [])
        for k in range(N_EDGES):
            on = fig["err_on"][k] * 1e12 if k < len(fig["err_on"]) else float("nan")
            off = u_pump[k] * 1e12 if k < len(u_pump) else float("nan")
            f.write(f"{k},{on:.4f},{off:.4f},{fig['model_on'][k]:.4f},"
                    f"{fig['model_off'][k]:.4f}\n")


def model_agreement(setup, lp, fig):
    """The model's run of the same two steps from the same start (scripts/model.py: its
    step_params, measure_pump_pfd and step_pair, run here at this corner; nothing is read from
    the model bench): the worse of the injection-on and the injection-off step, each the
    largest difference over the first N_EDGES edges as a share of that step's start error.
    Returns the lines to print; the model's figures go to steps.csv beside the transistors'."""
    try:
        import model  # scripts/model.py
        model.NICE = 0                           # the loop's own runs do not give way
    except ImportError as e:
        raise BenchError(f"scripts/model.py does not import: {e}") from None
    try:
        wd = os.path.join(setup.dir, "model")
        c = model.Corner(env=dict(os.environ, SIGNOFF_DIR=wd))
        model.JOBS = 1                           # its two decks in turn, in one of our slots
        with SLOTS:
            pp = model.measure_pump_pfd(c)
        lpf = (pp["lpf_r_ohm"], pp["lpf_c1_f"], pp["lpf_c2_f"])
        # the ring at the step runs' own step (POINTS_COARSE): 3.0 GHz at v_at[POINTS_COARSE]
        # on the whole deck (the check run's correction is in it), the gain from the ring deck
        x = dict(lp.xfer)
        delays = lp.step_delays(lp.trim_run)
        P = model.step_params(N_DIV, F_OUT, lp.kv, lp.v_at[POINTS_COARSE], x,
                              lp.x_code + lp.e_trim, 21e-6, 21e-6, lpf, delays=delays)
        P.update(pp)
        err_ps = lp.e_trim * 1e12
        on = {"n": N_DIV, "band": lp.band, "icp": lp.icp, "err_ps": err_ps,
              "vctrl": lp.v_eq[POINTS_COARSE] if lp.path == "whole" else lp.v_lock}
        off = dict(on, vctrl=lp.v_at[POINTS_COARSE])
        r = model.step_pair(P, on, off, refstep_ps=REF_SHIFT * 1e12, edges=N_EDGES, wd=wd)
        t_on = np.asarray(fig["err_on"]) * 1e12
        n_on = min(N_EDGES, t_on.size)
        a_on = model.agreement_pct(r["on"]["settled_ps"][:n_on], t_on[:n_on], t_on[0])
        a_off = None
        if "u_pump" in fig:
            t_off = np.asarray(fig["u_pump"]) * 1e12
            n_off = min(N_EDGES, t_off.size)
            a_off = model.agreement_pct(r["off"]["remaining_ps"][:n_off], t_off[:n_off],
                                        REF_SHIFT * 1e12)
    except model.ModelError as e:
        raise BenchError(f"model step runs: {e}") from None
    fig["model_on"] = r["on"]["settled_ps"]
    fig["model_off"] = r["off"]["remaining_ps"]
    fig["model_vctrl_off"] = r["off"]["vctrl_v"]
    worst = a_on if a_off is None else max(a_on, a_off)
    return [f"model_err_on_pct = {fmt(a_on)}"]  + (
        [f"model_err_off_pct = {fmt(a_off)}"] if a_off is not None else
        ["# model_err_off_pct: the injection-off step did not run at this corner"]) + [
            f"model_err_pct = {fmt(worst)}",
            f"# the injection-on step compared over its first {n_on} edges"
            + (" (the whole deck's cycles after the step)" if lp.path == "two" else ""),
            "# the model's delays, measured on trim_b (whole deck, this corner; ps): " + ", ".join(
                f"{k[:-3]} {v:.2f}" for k, v in delays.items()),
            "# model (scripts/model.py step_pair at this corner's own fits) against the "
            "transistor steps: steps.csv in the run folder",
            "# model, injection on (ps): " + " ".join(f"{v:.2f}" for v in r["on"]["settled_ps"]),
            "# model, injection off, pump on (ps): " + " ".join(
                f"{v:.2f}" for v in r["off"]["remaining_ps"])]


if __name__ == "__main__":
    sys.exit(main())
