#!/usr/bin/env python3
"""SUCIL model bench (signoff command bench `model`): block measurements, fits, model runs.

    python3 scripts/model.py bench          the bench, run by signoff once a corner
    python3 scripts/model.py typed OUT      writes the typical corner's typed-in parameter file

This first part holds the parameter file (its one format, model/README.md) and the ring's fit;
the block measurements and the model runs follow in this file.
"""

import concurrent.futures
import math
import os
import re
import resource
import subprocess
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as M  # noqa: E402  (scripts/measure.py)


class ModelError(RuntimeError):
    """A measurement, a fit or a model run failed: the bench exits non-zero."""


# =============================================================================================
# the parameter file: lines "name index value"; '#' starts a comment line (model/README.md)

# every name the plant reads, with the number of indices it takes (1 for a scalar)
PARAM_SHAPE = {
    "step_ps": 1, "refbuf_ps": 1, "dcdl_ps": 32, "pgen_centre_ps": 1, "pgen_samp_ps": 1,
    "pgen_half_ps": 1, "pgen_width_ps": 1, "phbuf_ps": 1, "phbuf_duty": 1, "pmux_ps": 24,
    "pmux_setup_ps": 1, "pmux_hold_ps": 1, "pmux_a_ps": 1, "pmux_b_ps": 1, "div_ps": 1,
    "div_ratio": 16, "fcnt_ps": 1, "samp_off_ps": 1, "samp_cq_ps": 1, "snap_cq_ps": 1,
    "pfd_rst_ps": 1, "pfd_det_ps": 1, "pfd_own_ps": 1, "pfd_q0_fc": 1, "cp_v_v": 3,
    "cp_iup_ua": 12, "cp_idn_ua": 12, "cp_leak_na": 1, "lpf_r_ohm": 1, "lpf_c1_f": 1,
    "lpf_c2_f": 1, "lpf_pre_tau_ps": 1, "vpre_v": 4, "ring_vmid_v": 1, "ring_vlo_v": 1,
    "ring_vhi_v": 1, "ring_p_ps": 24, "inj_f_ghz": 2, "inj_a": 16, "inj_b": 16, "inj_k": 1,
    "inj_x0": 2, "kick_ps": 1, "samp_pulse_x": 1,
}
# names that may be left out (the plant then takes the default given)
PARAM_OPTIONAL = {"pgen_half_ps", "pgen_width_ps", "div_ratio", "cp_leak_na", "pfd_q0_fc",
                  "samp_off_ps"}


def write_params(path, params, header):
    """Write params {name: scalar or list} to path, after the header lines (each written as a
    comment). Names and lengths are checked against PARAM_SHAPE; every value must be finite."""
    lines = ["# " + h if h else "#" for h in header]
    for name, value in params.items():
        if name not in PARAM_SHAPE and not name.startswith("info_"):
            raise ModelError(f"write_params: unknown parameter {name}")
        values = list(value) if isinstance(value, (list, tuple, np.ndarray)) else [value]
        shape = PARAM_SHAPE.get(name, len(values))
        if len(values) > shape or (shape > 1 and len(values) != shape
                                   and name not in ("div_ratio", "inj_a", "inj_b")):
            raise ModelError(f"write_params: {name} has {len(values)} values, expected {shape}")
        for i, v in enumerate(values):
            v = float(v)
            if not math.isfinite(v):
                raise ModelError(f"write_params: {name}[{i}] is not finite")
            lines.append(f"{name} {i} {v:.10g}")
    missing = [n for n in PARAM_SHAPE if n not in params and n not in PARAM_OPTIONAL]
    if missing:
        raise ModelError(f"write_params: missing parameters {missing}")
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")


def read_params(path):
    """{name: list of values} from a parameter file; a garbled line, an unknown name or an
    index out of range raises ModelError."""
    if not os.path.isfile(path):
        raise ModelError(f"{path}: no such file")
    out = {}
    with open(path) as f:
        for n, line in enumerate(f, 1):
            s = line.strip()
            if not s or s.startswith("#"):
                continue
            w = s.split()
            if len(w) != 3:
                raise ModelError(f"{path}:{n}: expected 'name index value': {s!r}")
            name = w[0]
            try:
                i, v = int(w[1]), float(w[2])
            except ValueError:
                raise ModelError(f"{path}:{n}: unreadable index or value: {s!r}") from None
            if not math.isfinite(v):
                raise ModelError(f"{path}:{n}: value not finite")
            if name not in PARAM_SHAPE and not name.startswith("info_"):
                raise ModelError(f"{path}:{n}: unknown parameter {name}")
            if not 0 <= i < PARAM_SHAPE.get(name, 1 << 30):
                raise ModelError(f"{path}:{n}: index {i} out of range for {name}")
            vals = out.setdefault(name, [])
            while len(vals) <= i:
                vals.append(float("nan"))
            vals[i] = v
    return out


# =============================================================================================
# the ring: 1/f = P0(v) + sum_b bit_b(band) Pb(v), each term a polynomial in (v - vmid)

def fit_ring(points, deg=3, weights="bits"):
    """Fit the ring's period to points [(band, vctrl, f_hz), ...].

    weights "bits": each band bit b has its own term Pb(v) (five terms); "linear": one unit term
    Pu(v) with Pb = 2^b Pu (two terms; for few points). Each term is a polynomial of degree deg
    in (v - vmid), vmid the middle of the points' vctrl span. Returns (params, report):
    params holds ring_vmid_v, ring_vlo_v, ring_vhi_v and ring_p_ps (20 values, [term*4 + power]);
    report holds the largest relative frequency residual over the points (max_rel_err)."""
    pts = list(points)
    if len(pts) < 3:
        raise ModelError(f"fit_ring: {len(pts)} points, need at least 3")
    b = np.array([int(p[0]) for p in pts])
    v = np.array([float(p[1]) for p in pts])
    f = np.array([float(p[2]) for p in pts])
    if np.any(~np.isfinite(v)) or np.any(~np.isfinite(f)) or np.any(f <= 0):
        raise ModelError("fit_ring: a point's vctrl or frequency is not a positive number")
    if np.any((b < 0) | (b > 15)):
        raise ModelError("fit_ring: band code outside 0 .. 15")
    if not 0 <= deg <= 3:
        raise ModelError("fit_ring: degree must be 0 .. 3")
    vlo, vhi = float(v.min()), float(v.max())
    if vhi - vlo <= 0:
        raise ModelError("fit_ring: all points at one vctrl")
    vmid = 0.5 * (vlo + vhi)
    x = v - vmid
    t_ps = 1e12 / f
    powers = [x ** k for k in range(deg + 1)]
    cross = np.array([cross_term(int(x)) for x in b], dtype=float)
    multi = sorted(set(np.round(v[cross > 0], 9)))          # vctrl points with multi-bit codes
    qdeg = min(len(multi) - 1, deg)                          # the cross term's degree in v
    if weights == "bits":
        cols = [p for p in powers]
        for bit in range(4):
            on = ((b >> bit) & 1).astype(float)
            cols += [on * p for p in powers]
        if multi:
            cols += [cross * powers[k] for k in range(qdeg + 1)]
        nterms = 5
    elif weights == "linear":
        cols = [p for p in powers] + [b.astype(float) * p for p in powers]
        nterms = 2
    elif weights == "scaled":
        return _fit_ring_scaled(b, v, f, vmid, vlo, vhi, deg)
    else:
        raise ModelError(f"fit_ring: unknown weights {weights!r}")
    A = np.stack(cols, axis=1)
    if np.linalg.matrix_rank(A) < A.shape[1]:
        raise ModelError("fit_ring: the points do not determine every term (too few bands or "
                         "vctrl points)")
    coef, *_ = np.linalg.lstsq(A, t_ps, rcond=None)
    terms = np.zeros((6, 4))
    if weights == "bits" and multi:
        terms[5, :qdeg + 1] = coef[nterms * (deg + 1):]
        coef = coef[:nterms * (deg + 1)]
    coef = coef.reshape(nterms, deg + 1)
    terms[0, :deg + 1] = coef[0]
    if weights == "bits":
        terms[1:5, :deg + 1] = coef[1:]
    else:
        for bit in range(4):
            terms[1 + bit, :deg + 1] = (1 << bit) * coef[1]
    params = {"ring_vmid_v": vmid, "ring_vlo_v": vlo, "ring_vhi_v": vhi,
              "ring_p_ps": terms.reshape(-1).tolist()}
    f_fit = np.array([ring_f_hz(params, bb, vv) for bb, vv in zip(b, v)])
    report = {"max_rel_err": float(np.max(np.abs(f_fit / f - 1)))}
    return params, report


def _fit_ring_scaled(b, v, f, vmid, vlo, vhi, deg):
    """T(b, v) = (1 + k b) P0(v): one stage resistance R(v) times (C0 + b Cu). k by a bounded
    scan (golden section on the residual), P0 by least squares at each k."""
    x = v - vmid
    t_ps = 1e12 / f
    A0 = np.stack([x ** i for i in range(deg + 1)], axis=1)

    def solve(k):
        A = A0 * (1 + k * b)[:, None]
        if np.linalg.matrix_rank(A) < A.shape[1]:
            raise ModelError("fit_ring: the points do not determine P0 (too few vctrl points)")
        c, *_ = np.linalg.lstsq(A, t_ps, rcond=None)
        return c, float(np.sum((A @ c / t_ps - 1) ** 2))

    lo, hi = 0.0, 2.0
    g = (math.sqrt(5) - 1) / 2
    for _ in range(80):
        m1, m2 = hi - g * (hi - lo), lo + g * (hi - lo)
        if solve(m1)[1] < solve(m2)[1]:
            hi = m2
        else:
            lo = m1
    k = 0.5 * (lo + hi)
    c, _ = solve(k)
    terms = np.zeros((6, 4))
    terms[0, :deg + 1] = c
    for bit in range(4):
        terms[1 + bit, :deg + 1] = (1 << bit) * k * c
    params = {"ring_vmid_v": vmid, "ring_vlo_v": vlo, "ring_vhi_v": vhi,
              "ring_p_ps": terms.reshape(-1).tolist()}
    f_fit = np.array([ring_f_hz(params, bb, vv) for bb, vv in zip(b, v)])
    return params, {"max_rel_err": float(np.max(np.abs(f_fit / f - 1))), "k": k}


def cross_term(band):
    """The band code's departure from additive bits: b^2 - sum_i bit_i 4^i (0 for one bit)."""
    return band * band - sum(((band >> i) & 1) * 4 ** i for i in range(4))


def ring_period_ps(params, band, v):
    """The plant's period: P0(v) + sum_b bit_b Pb(v) + cross(band) Pq(v), each term's cubic
    inside [vlo, vhi], its tangent outside."""
    vmid, vlo, vhi = params["ring_vmid_v"], params["ring_vlo_v"], params["ring_vhi_v"]
    vmid, vlo, vhi = (float(np.ravel([a])[0]) for a in (vmid, vlo, vhi))
    p = np.asarray(params["ring_p_ps"], dtype=float)
    p = np.concatenate([p, np.zeros(24 - p.size)]).reshape(6, 4)
    ve = min(max(v, vlo), vhi)
    x = ve - vmid
    t = 0.0
    for k in range(6):
        if 1 <= k <= 4 and not (band >> (k - 1)) & 1:
            continue
        w = cross_term(band) if k == 5 else 1.0
        c = p[k]
        val = c[0] + x * (c[1] + x * (c[2] + x * c[3]))
        der = c[1] + x * (2 * c[2] + x * 3 * c[3])
        t += w * (val + der * (v - ve))
    return max(t, 10.0)


def ring_f_hz(params, band, v):
    return 1e12 / ring_period_ps(params, band, v)


# =============================================================================================
# the corner, the run folder, ngspice

KIT_CDL = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "asap7", "netlist",
                       "asap7sc7p5t_28_R.cdl")
OSDI = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "asap7", "models", "osdi",
                    "bsimcmg.osdi")
JOBS = 3                                 # ngspice processes at once (one thread each); 3 since
                                         # the CI run of commit d5ad88a, where at 2 the tt run
                                         # passed its time-out (doc/ci-time.md)
RUN_TIMEOUT_S = 3600                     # one ngspice run (a hung run; at nice 10 beside the
                                         # loop bench a run takes several times its CPU)
NICE = 10                                # ngspice at nice 10: in `signoff run` the loop bench's
                                         # runs set the wall, this bench gives way to them
                                         # (doc/ci-time.md); the loop bench sets 0 for the
                                         # decks of this file that it runs itself


class Corner:
    """The corner signoff runs: its files, folder and parameters (from the environment, or
    given for a test or for another bench that calls the fits at its own corner)."""

    def __init__(self, env=None, **given):
        env = os.environ if env is None else env
        if given:
            self.__dict__.update(given)
        else:
            need = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_DIR", "SIGNOFF_HEADER",
                    "SIGNOFF_NETLIST", "SIGNOFF_RSCALE", "SIGNOFF_CSCALE", "SIGNOFF_CWIRE")
            missing = [k for k in need if not env.get(k)]
            if missing:
                raise ModelError("not run by signoff: missing " + ", ".join(missing))
            self.name = env["SIGNOFF_CORNER"]
            self.process = env.get("SIGNOFF_PROCESS", self.name)
            self.vdd = float(env["SIGNOFF_VDD"])
            self.temp = float(env.get("SIGNOFF_TEMP", "25"))
            self.dir = env["SIGNOFF_DIR"]
            self.header = env["SIGNOFF_HEADER"]
            self.netlist = env["SIGNOFF_NETLIST"]
            self.rscale = float(env["SIGNOFF_RSCALE"])
            self.cscale = float(env["SIGNOFF_CSCALE"])
            self.cwire = float(env["SIGNOFF_CWIRE"])
        for k in ("header", "netlist"):
            if not os.path.isfile(getattr(self, k)):
                raise ModelError(f"{k} file {getattr(self, k)} does not exist")
        self.dir = os.path.abspath(self.dir)
        os.makedirs(self.dir, exist_ok=True)
        with open(os.path.join(self.dir, ".spiceinit"), "w") as f:
            f.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
                    f"osdi {OSDI}\nsetcs sourcepath = ( $sourcepath '{ROOT}' )\n")
        cells = open(self.netlist).read()
        self.ports = subckt_port_lists(cells)
        self.nets = subckt_nets(cells)
        tro = os.path.join(ROOT, "spice", "tro.sp")
        if not os.path.isfile(tro):
            raise ModelError(f"{tro}: no such file")
        self.ports.update(subckt_port_lists(open(tro).read()))
        self.kit = os.path.join(self.dir, "kit_cells.spice")
        with open(self.kit, "w") as f:
            f.write(kit_cells_cdl(["INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R",
                                   "BUFx4_ASAP7_75t_R"]))


def subckt_port_lists(text):
    """{subcircuit: [ports]} of every .subckt in a SPICE text (continuation lines joined)."""
    out = {}
    lines = text.splitlines()
    for i, line in enumerate(lines):
        w = line.split()
        if w and w[0].lower() == ".subckt" and len(w) >= 2:
            ports = w[2:]
            j = i + 1
            while j < len(lines) and lines[j].lstrip().startswith("+"):
                ports += lines[j].lstrip()[1:].split()
                j += 1
            out[w[1]] = [p for p in ports if "=" not in p]
    return out


def subckt_nets(text):
    """{subcircuit: set of the node names its device and instance lines use}."""
    out, cur = {}, None
    for line in text.splitlines():
        w = line.split()
        if not w:
            continue
        if w[0].lower() == ".subckt" and len(w) >= 2:
            cur = out.setdefault(w[1], set())
        elif w[0].lower().startswith(".ends"):
            cur = None
        elif cur is not None and w[0][0].lower() in "nmrcxdlv" and len(w) >= 3:
            n = {"n": 4, "m": 4, "x": len(w) - 2, "r": 2, "c": 2, "l": 2, "d": 2, "v": 2}
            k = n[w[0][0].lower()]
            cur.update(x.lower() for x in w[1:1 + k] if "=" not in x)
    return out


def inst(c, name, cell, conn):
    """An instance line of cell with its ports connected by name (conn: {port: net}); a port
    of the cell that conn does not name, or a name that is not a port, fails."""
    if cell not in c.ports:
        raise ModelError(f"the netlist has no subcircuit {cell}")
    ports = c.ports[cell]
    missing = [p for p in ports if p not in conn]
    extra = [p for p in conn if p not in ports]
    if missing or extra:
        raise ModelError(f"{cell}: ports {missing} not connected, {extra} not its ports "
                         f"(its ports: {' '.join(ports)})")
    return f"{name} " + " ".join(conn[p] for p in ports) + f" {cell}"


def has_port(c, cell, port):
    return port in c.ports.get(cell, [])


def kit_cells_cdl(names, path=KIT_CDL):
    """Kit cells from the kit's schematic netlist (.cdl: transistors, no layout parasitics), with
    the port order of its .sp netlist (VSS VDD inputs output) and OSDI instances (N prefix,
    no W: the fin count sets it)."""
    if not os.path.isfile(path):
        raise ModelError(f"{path}: no such file")
    text = open(path).read()
    out = ["* kit cells from " + os.path.basename(path) + " (schematic), ports VSS VDD in out"]
    for name in names:
        m = re.search(r"^\.SUBCKT\s+" + re.escape(name) + r"\s+(.*?)\n(.*?)^\.ENDS", text,
                      re.S | re.M | re.I)
        if not m:
            raise ModelError(f"kit cell {name} is not in {path}")
        pins = m.group(1).split()
        order = ["VSS", "VDD"] + [p for p in pins if p not in ("VSS", "VDD", "Y")] + ["Y"]
        if sorted(order) != sorted(pins):
            raise ModelError(f"{name}: unexpected pins {pins}")
        body = [f".subckt {name} " + " ".join(order)]
        for line in m.group(2).splitlines():
            w = line.split()
            if not w or w[0].startswith("*"):
                continue
            if w[0][0] not in "mM":
                raise ModelError(f"{name}: unexpected line {line!r}")
            body.append(" ".join(["N" + w[0]] + [x for x in w[1:]
                                                  if not x.lower().startswith("w=")]))
        body.append(f".ends {name}")
        out.append("\n".join(body))
    return "\n".join(out) + "\n"


SPICE_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
                "p": 1e-12, "f": 1e-15}


def spice_value(text, params):
    """A SPICE value: a number with a suffix, or a {expression} of numbers with suffixes, the
    corner's parameters, + - * / and parentheses. Anything else raises ModelError."""
    s = text.strip()
    if s.startswith("{") and s.endswith("}"):
        s = s[1:-1]
    if "**" in s:
        raise ModelError(f"unreadable value {text!r}")
    tokens = re.findall(r"\d+\.?\d*(?:e[+-]?\d+)?[a-z]*|\.\d+(?:e[+-]?\d+)?[a-z]*|[a-z_]\w*|"
                        r"[-+*/()]|\S", s.lower())
    out = []
    for t in tokens:
        if re.fullmatch(r"(\d+\.?\d*|\.\d+)(e[+-]?\d+)?[a-z]*", t):
            m = re.fullmatch(r"((?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([a-z]*)", t)
            num, suf = float(m.group(1)), m.group(2)
            if suf:
                key = "meg" if suf.startswith("meg") else suf[0]
                if key not in SPICE_SUFFIX:
                    raise ModelError(f"unknown suffix in {text!r}")
                num *= SPICE_SUFFIX[key]
            out.append(repr(num))
        elif re.fullmatch(r"[a-z_]\w*", t):
            if t not in params:
                raise ModelError(f"unknown parameter {t!r} in {text!r}")
            out.append(repr(float(params[t])))
        elif t in "+-*/()":
            out.append(t)
        else:
            raise ModelError(f"unreadable value {text!r}")
    try:
        v = eval("".join(out), {"__builtins__": {}}, {})
    except Exception:
        raise ModelError(f"unreadable value {text!r}") from None
    if not isinstance(v, float) or not math.isfinite(v):
        raise ModelError(f"value {text!r} is not a finite number")
    return v


def lpf_from_netlist(netlist_text, rscale, cscale, cwire=0.15e-15):
    """R, C1, C2 of the loop filter (subcircuit lpf: the resistor from vout, the capacitor on
    its far node, the capacitor on vout), read from the netlist with the corner's scales."""
    m = re.search(r"^\.subckt\s+lpf\s+(.*?)$(.*?)^\.ends", netlist_text, re.S | re.M | re.I)
    if not m:
        raise ModelError("the netlist has no subcircuit lpf")
    ports = m.group(1).split()
    if not ports:
        raise ModelError("lpf has no ports")
    vout = ports[0].lower()
    prm = {"rscale": rscale, "cscale": cscale, "cwire": cwire}
    res, caps = [], []
    for line in m.group(2).splitlines():
        w = line.split()
        if not w or w[0].startswith("*") or w[0].startswith("$"):
            continue
        kind = w[0][0].lower()
        if kind in "rc" and len(w) >= 4:
            a, b = w[1].lower(), w[2].lower()
            val = spice_value(w[3], prm)
            (res if kind == "r" else caps).append((a, b, val))
    r_out = [r for r in res if vout in (r[0], r[1])]
    if len(r_out) != 1:
        raise ModelError(f"lpf: expected one resistor at {vout}, found {len(r_out)}")
    a, b, r = r_out[0]
    nz = b if a == vout else a
    gnd = {"vss", "0", "gnd"}
    c2 = [c for c in caps if {c[0], c[1]} & {vout} and {c[0], c[1]} & gnd]
    c1 = [c for c in caps if {c[0], c[1]} & {nz} and {c[0], c[1]} & gnd]
    big = lambda cs: [c for c in cs if c[2] > 1e-13]          # not the wire loads
    c2, c1 = big(c2), big(c1)
    if len(c2) != 1 or len(c1) != 1:
        raise ModelError(f"lpf: expected one capacitor on {vout} and one on {nz}")
    return {"lpf_r_ohm": r, "lpf_c1_f": c1[0][2], "lpf_c2_f": c2[0][2]}


LOG_BAD = re.compile(r"error|abort|timestep too small|singular matrix|interrupted|cannot|"
                     r"not found|unknown|fatal|failed|no such", re.I)
LOG_OK = re.compile(r"^\s*(warning: .*no. of iterations|note: )", re.I)
# an operating point that ngspice itself recovered: a singular matrix or a failed stepping
# method, followed by a stepping method that completed
OP_RETRY = re.compile(r"singular matrix|gmin stepping failed|source stepping failed", re.I)
OP_DONE = re.compile(r"stepping completed", re.I)
DONE = "model_run_done = 1"


RUN_CPU = {}                                # run name -> CPU seconds of its ngspice


def run_deck(c, name, text):
    """Write NAME.sp into the run folder, run ngspice on it, check its log (any error line, a
    missing end marker or a non-zero exit fails). Returns the log's text; the run's CPU time
    goes to RUN_CPU."""
    sp = os.path.join(c.dir, name + ".sp")
    log = os.path.join(c.dir, name + ".log")
    with open(sp, "w") as f:
        f.write(text)
    with open(log, "w") as lf:
        nice = NICE
        proc = subprocess.Popen(["ngspice", "-b", sp], cwd=c.dir, stdout=lf,
                                stderr=subprocess.STDOUT, preexec_fn=lambda: os.nice(nice))
        t0 = time.time()
        while True:
            pid, status, ru = os.wait4(proc.pid, os.WNOHANG)
            if pid:
                break
            if time.time() - t0 > RUN_TIMEOUT_S:
                proc.kill()
                os.wait4(proc.pid, 0)
                raise ModelError(f"{name}: ngspice timed out after {RUN_TIMEOUT_S} s")
            time.sleep(0.2)
        proc.returncode = os.waitstatus_to_exitcode(status)
        rc = proc.returncode
    RUN_CPU[name] = ru.ru_utime + ru.ru_stime
    with open(log, errors="replace") as f:
        out = f.read()
    lines = out.splitlines()
    bad = []
    for i, ln in enumerate(lines):
        if not LOG_BAD.search(ln) or LOG_OK.search(ln):
            continue
        if OP_RETRY.search(ln) and any(OP_DONE.search(x) for x in lines[i + 1:]):
            continue
        bad.append(ln)
    if rc != 0:
        bad.insert(0, f"ngspice exited {rc}")
    if DONE not in out:
        bad.append("the run did not reach its end")
    if bad:
        raise ModelError(f"{name}: " + " | ".join(bad[:4]) + f" (see {log})")
    return out


STEP_RETRIES = 2                            # a deck stopped by "timestep too small" runs again
STEP_SHRINK = 0.75                          # ... at this share of its step (the failure comes and
                                            # goes with the sixth digit of a source at ff)
RUN_STEP = {}                               # run name -> the step it ran at, where retried


def is_step_failure(e):
    return "timestep too small" in str(e).lower()


def run_deck_retry(c, name, text_fn, step):
    """run_deck on text_fn(step); on a "timestep too small" failure, again at STEP_SHRINK of
    the step, at most STEP_RETRIES times. Returns the step it ran at."""
    for k in range(STEP_RETRIES + 1):
        try:
            run_deck(c, name, text_fn(step))
            if k:
                RUN_STEP[name] = step
            return step
        except ModelError as e:
            if not is_step_failure(e) or k == STEP_RETRIES:
                raise
            step *= STEP_SHRINK
    raise ModelError(f"{name}: no step ran")


def run_decks(c, jobs):
    """Run jobs with at most JOBS ngspice at once: (name, text), or (name, text_fn, step) for a
    deck that may run again at a smaller step, or (name, fn) for a chain of runs (fn()).
    Returns {name: result}."""
    def one(job):
        if len(job) == 3:
            return run_deck_retry(c, *job)
        if callable(job[1]):
            return job[1]()
        return run_deck(c, *job)

    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, min(JOBS, len(jobs)))) as ex:
        futs = {job[0]: ex.submit(one, job) for job in jobs}
        return {name: f.result() for name, f in futs.items()}


def read_data(c, fname, tstop):
    """A wrdata file of the run folder as {column: array}; a transient must reach tstop."""
    d = M.read_wrdata(os.path.join(c.dir, fname))
    t = next(iter(d.values()))
    if t[-1] < tstop * (1 - 1e-6):
        raise ModelError(f"{fname}: ends at {t[-1]:.4g} s, before {tstop:.4g} s")
    return d


def control(tstop, step, out, vectors, uic=False):
    return [".control", "set num_threads=1",
            f"tran {step:.6g} {tstop:.10g} 0 {step:.6g}" + (" uic" if uic else ""),
            "set wr_vecnames", "set wr_singlescale",
            f"wrdata {out} " + " ".join(vectors),
            f'echo "{DONE}"', ".endc", ".end"]


def pwl(points):
    return "PWL(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def pwl_levels(levels, edge=20e-12):
    """PWL of a stepped signal: levels = [(t, value), ...], first at t = 0."""
    pts = [(0.0, levels[0][1])]
    cur = levels[0][1]
    for t, v in levels[1:]:
        if v == cur:
            continue
        pts += [(t, cur), (t + edge, v)]
        cur = v
    return pwl(pts)


def pwl_clock(rises, vdd, t_end, high, edge=20e-12):
    """PWL of a clock rising at each time in rises, high for `high`."""
    pts = [(0.0, 0.0)]
    for r in rises:
        pts += [(r, 0.0), (r + edge, vdd), (r + high, vdd), (r + high + edge, 0.0)]
    pts.append((max(t_end, pts[-1][0] + edge), 0.0))
    return pwl(pts)


def ring_ic(vdd, vctrl, nets):
    """tro.sp's start recipe: port k at m - a sin(2 pi k / 24), m = (vdd + vctrl) / 2,
    a = 0.4 (vdd - vctrl); nets[k] is the bench's net on port k."""
    m, a = (vdd + vctrl) / 2, 0.4 * (vdd - vctrl)
    w = [f"v({nets[k]})={m - a * math.sin(2 * math.pi * k / 24):.5f}" for k in range(24)]
    return [".ic " + " ".join(w[i:i + 8]) for i in range(0, 24, 8)]


def cpu_seconds():
    a = resource.getrusage(resource.RUSAGE_SELF)
    b = resource.getrusage(resource.RUSAGE_CHILDREN)
    return a.ru_utime + a.ru_stime + b.ru_utime + b.ru_stime


# =============================================================================================
# injection: the phase shift a pulse gives against its offset from the ring's crossing

def pulse_centres(t, gb, vdd, t_from=0.0):
    """(centres, widths) of pulse_b's lows at gb: the midpoint of each fall and the next rise at
    vdd/2 (s)."""
    falls = M.crossings(t, gb, vdd / 2, "fall")
    rises = M.crossings(t, gb, vdd / 2, "rise")
    falls = falls[falls > t_from]
    cs, ws = [], []
    for f in falls:
        r = rises[rises > f]
        if r.size == 0:
            break
        cs.append(0.5 * (f + r[0]))
        ws.append(r[0] - f)
    if not cs:
        raise ModelError("no injection pulse at gb")
    return np.array(cs), np.array(ws)


def free_grid(zc, t_end, n_last=8):
    """(a, half): the free-running ring's crossings before t_end lie at a + j half; a line
    through the last n_last of them."""
    z = zc[zc < t_end][-n_last:]
    if z.size < n_last:
        raise ModelError(f"injection: {z.size} free-running crossings, need {n_last}")
    half0 = float(np.median(np.diff(z)))
    j = np.round((z - z[0]) / half0)
    if np.any(np.abs((z - z[0]) - j * half0) > 0.2 * half0):
        raise ModelError("injection: the free-running crossings do not follow one period")
    half, a = np.polyfit(j, z, 1)
    return float(a), float(half)


def inj_samples(zc, centres, widths, half=None, a0=None, m_last=2, m_slope=4):
    """Phase shift of each pulse against its offset, from the stage-1 zero crossings zc (both
    directions, sorted, s) and the pulse centres and widths (s).

    The free-running ring's crossings lie on a grid a0 + j half: half from the last m_slope
    crossings of every gap after a pulse (one slope shared by the gaps: the settled free
    period; the crossings before the first pulse still carry the start's settling), a0 the
    last crossing before the first pulse (unless both are given). Before each pulse, and at
    the end, the ring's phase is the mean
    offset from that grid of its last m_last crossings before the pulse starts (less a quarter
    period): the phase the next pulse meets, after whatever the ring has recovered of the last
    one. Pulse k's shift d is the change of that phase across it (positive: later crossings);
    its offset is its centre minus the nearest crossing of the ring's phase before it. Returns
    (x, g, half): x = offset / half in [-1/2, 1/2), g = d / half."""
    zc = np.asarray(zc, dtype=float)
    centres = np.asarray(centres, dtype=float)
    widths = np.asarray(widths, dtype=float)
    if zc.size < 8 or centres.size < 2 or widths.size != centres.size:
        raise ModelError("injection: too few crossings or pulses")
    if np.any(np.diff(zc) <= 0) or np.any(np.diff(centres) <= 0):
        raise ModelError("injection: crossings or pulses not increasing")
    starts = centres - widths / 2
    if half is None or a0 is None:
        _, half0 = free_grid(zc, starts[0], n_last=4)
        rows, ys = [], []
        for k in range(len(centres)):
            hi = starts[k + 1] - 0.25 * half0 if k + 1 < len(centres) else np.inf
            z = zc[(zc > centres[k] + widths[k] / 2) & (zc < hi)][-m_slope:]
            if z.size < 2:
                raise ModelError("injection: a gap between pulses holds under two crossings")
            j = np.round((z - z[0]) / half0)
            for jj, zz in zip(j, z):
                r = np.zeros(len(centres) + 1)
                r[k] = 1.0
                r[-1] = jj
                rows.append(r)
                ys.append(zz)
        sol, *_ = np.linalg.lstsq(np.array(rows), np.array(ys), rcond=None)
        half = float(sol[-1])
        a0 = float(zc[zc < starts[0] - 0.25 * half][-1])

    def phase(t_end, t_from):
        z = zc[(zc < t_end) & (zc > t_from)][-m_last:]
        if z.size < m_last:
            raise ModelError("injection: no crossing between two pulses: they come too close")
        j = np.round((z - a0) / half)
        return float(np.mean(z - (a0 + j * half)))

    ph = [phase(starts[0] - 0.25 * half, -np.inf)]
    for k in range(len(centres)):
        t_end = starts[k + 1] - 0.25 * half if k + 1 < len(centres) else np.inf
        ph.append(phase(t_end, centres[k] + widths[k] / 2))
    xs, gs = [], []
    for k, tc in enumerate(centres):
        line = a0 + ph[k]
        nb = np.round((tc - line) / half)
        xs.append((tc - (line + nb * half)) / half)
        dph = ph[k + 1] - ph[k]
        dph -= np.round(dph / half) * half
        gs.append(dph / half)
    return np.array(xs), np.array(gs), float(half)


Q_READ_S = 0.25e-9                          # the sampler's q is read this long after samp's
                                            # edge (its clock to q: 60 to 120 ps over the corners)


def pulse_decisions(t, samp, q, zr, zc, centres, widths, half, samp_off_s, vdd):
    """The sampler's decision at each injection pulse, against what it would read with no
    pulse (design review R16's sampler in place; the background trim reads it).

    t, samp, q: the run's time and the sampler's clock and output; zr: the ring's rising stage-1
    crossings, zc: every crossing (sorted); centres, widths: the pulses (pulse_centres); half:
    half the ring's period; samp_off_s: the sampler's equivalent instant after samp's edge (its
    aperture). For each pulse: samp's last rising edge before the centre, q read Q_READ_S after
    it, and the ring's undisturbed grid from its last crossing before the pulse starts.
    Returns [{x, rising, inside, q, q_free}]: x the centre's offset from the nearest crossing in
    half periods ([-1/2, 1/2), positive after), rising that crossing's direction, inside whether
    the decision instant (samp + samp_off) falls inside the pulse, q the decision, q_free the
    sign of stage 1 at that instant on the undisturbed grid. A pulse with no samp edge before
    it, or q between 0.2 and 0.8 vdd, fails."""
    zr, zc = np.asarray(zr, dtype=float), np.asarray(zc, dtype=float)
    ts = M.crossings(t, samp, vdd / 2, "rise")
    out = []
    for c, w in zip(centres, widths):
        s = ts[(ts < c) & (ts > c - half)]
        if s.size == 0:
            raise ModelError(f"injection: no samp edge within half a period before the pulse at "
                             f"{c * 1e9:.4f} ns")
        s = float(s[-1])
        qv = float(np.interp(s + Q_READ_S, t, q))
        if 0.2 * vdd < qv < 0.8 * vdd:
            raise ModelError(f"injection: the sampler's q at {qv:.3f} V after samp at "
                             f"{s * 1e9:.4f} ns: undecided")
        zb = zc[zc < c - w / 2]
        if zb.size == 0:
            raise ModelError("injection: no ring crossing before a pulse")
        zb = float(zb[-1])
        rising_b = bool(np.any(np.abs(zr - zb) < 1e-15))

        def nearest(tx):
            k = int(round((tx - zb) / half))
            return zb + k * half, rising_b == (k % 2 == 0)
        tcr, rising = nearest(c)
        td = s + samp_off_s
        tcd, rising_d = nearest(td)
        q_free = rising_d if td > tcd else not rising_d
        out.append({"x": (c - tcr) / half, "rising": rising, "inside": abs(td - c) < w / 2,
                    "q": qv > vdd / 2, "q_free": bool(q_free)})
    return out


def samp_pulse_window(decisions):
    """(samp_pulse_x, clamped, free) from pulse_decisions' records: the decisions inside a
    pulse that tell the two readings apart (q_free unlike the crossing's direction) either read
    the direction of the crossing nearest the pulse centre (clamped: the injection switch holds
    stage 1) or the ring's undisturbed sign (free). samp_pulse_x, the model's window in half
    periods: 0 when none reads clamped; else midway between the farthest clamped |x| and the
    nearest free one (the farthest clamped |x| where none reads free). A free reading nearer a
    crossing than a clamped one is no single window and fails."""
    cl, fr = [], []
    for d in decisions:
        if not d["inside"] or d["q_free"] == d["rising"]:
            continue
        (cl if d["q"] == d["rising"] else fr).append(abs(d["x"]))
    if not cl:
        return 0.0, 0, len(fr)
    if fr and min(fr) <= max(cl):
        raise ModelError(f"injection: the sampler read the crossing's direction at |x| up to "
                         f"{max(cl):.3f} and the undisturbed ring at {min(fr):.3f} half periods: "
                         "no single window")
    x = 0.5 * (max(cl) + min(fr)) if fr else max(cl)
    return float(x), len(cl), len(fr)


def local_zero(xs, gs, x_near, width=0.12):
    """The rising zero of g from the samples within width of x_near: a line through them (at
    least two, on both sides of the zero); None if they do not bracket one."""
    xs, gs = np.asarray(xs), np.asarray(gs)
    sel = np.abs(xs - x_near) < width
    if np.count_nonzero(sel) < 2 or not (np.any(gs[sel] < 0) and np.any(gs[sel] > 0)):
        return None
    k, c = np.polyfit(xs[sel], gs[sel], 1)
    if k <= 0:
        return None
    return float(-c / k)


def fit_g(xs, gs, kmax=2, near=0.0):
    """Fourier fit of g(x) = sum_k a_k cos 2 pi k x + b_k sin 2 pi k x (k = 0 .. kmax) to the
    samples, by least squares; the samples must spread over the whole half period (every
    quarter of it holds one). Returns (a, b, x0, rms): x0 the no-shift point (g = 0 with g
    rising) nearest the samples' zero; rms the fit's residual."""
    xs = np.asarray(xs, dtype=float)
    gs = np.asarray(gs, dtype=float)
    if xs.size < 2 * kmax + 2:
        raise ModelError(f"injection: {xs.size} samples for {2 * kmax + 1} coefficients")
    quarters = set(np.floor((xs + 0.5) * 4).astype(int) % 4)
    if quarters != {0, 1, 2, 3}:
        raise ModelError("injection: the samples do not cover the whole half period")
    cols = [np.ones_like(xs)]
    for k in range(1, kmax + 1):
        cols += [np.cos(2 * np.pi * k * xs), np.sin(2 * np.pi * k * xs)]
    A = np.stack(cols, axis=1)
    c, *_ = np.linalg.lstsq(A, gs, rcond=None)
    a = [c[0]] + [c[2 * k - 1] for k in range(1, kmax + 1)]
    b = [0.0] + [c[2 * k] for k in range(1, kmax + 1)]
    rms = float(np.sqrt(np.mean((A @ c - gs) ** 2)))
    x0 = g_zero(a, b, near)
    return a, b, x0, rms


def fit_g_through(xs, gs, x0, kmax):
    """Least-squares Fourier fit of g (order kmax) to the samples under the constraint
    g(x0) = 0 (the no-shift point stays where the samples around it put it; the error spreads
    over the fit rather than into its constant term). Returns (a, b, largest residual)."""
    xs = np.asarray(xs, dtype=float)
    gs = np.asarray(gs, dtype=float)
    if xs.size != gs.size or xs.size < 2 * kmax + 2:
        raise ModelError(f"injection: {xs.size} samples for {2 * kmax + 1} coefficients and "
                         "one constraint")
    if not (np.all(np.isfinite(xs)) and np.all(np.isfinite(gs)) and math.isfinite(x0)):
        raise ModelError("injection: a sample or the no-shift point is not a number")
    cols, row = [np.ones_like(xs)], [1.0]
    for k in range(1, kmax + 1):
        cols += [np.cos(2 * np.pi * k * xs), np.sin(2 * np.pi * k * xs)]
        row += [math.cos(2 * math.pi * k * x0), math.sin(2 * math.pi * k * x0)]
    A = np.stack(cols, axis=1)
    r = np.array(row)
    m = A.shape[1]
    K = np.zeros((m + 1, m + 1))
    K[:m, :m] = 2 * A.T @ A
    K[:m, m] = r
    K[m, :m] = r
    try:
        c = np.linalg.solve(K, np.concatenate([2 * A.T @ gs, [0.0]]))[:m]
    except np.linalg.LinAlgError:
        raise ModelError("injection: the samples do not fix the constrained fit") from None
    a = [c[0]] + [c[2 * k - 1] for k in range(1, kmax + 1)]
    b = [0.0] + [c[2 * k] for k in range(1, kmax + 1)]
    return a, b, float(np.max(np.abs(A @ c - gs)))


def rising_zeros(a, b, n=4000):
    """The rising zeros of g over the half period [-1/2, 1/2) (on a grid of n points)."""
    x = np.linspace(-0.5, 0.5, n + 1)
    v = g_of(a, b, x)
    i = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    return [float(x[j] - v[j] * (x[j + 1] - x[j]) / (v[j + 1] - v[j])) for j in i]


def sample_rising_changes(xs, gs):
    """Rising sign changes of the samples taken in order of x around the half period (the last
    sample followed by the first): how many rising zeros the samples themselves show."""
    order = np.argsort(np.asarray(xs, dtype=float))
    g = np.asarray(gs, dtype=float)[order]
    return int(np.sum((g < 0) & (np.roll(g, -1) >= 0)))


def g_of(a, b, x):
    x = np.asarray(x, dtype=float)
    return sum(a[k] * np.cos(2 * np.pi * k * x) + b[k] * np.sin(2 * np.pi * k * x)
               for k in range(len(a)))


def g_zero(a, b, near=0.0):
    """The no-shift point: a zero of g in [-1/2, 1/2) where g rises (a late pulse delays the
    ring, an early one advances it: the ring settles there). Of several, the one nearest
    `near` (around the half period); none raises ModelError."""
    x = np.linspace(-0.5, 0.5, 2001)
    g = g_of(a, b, x)
    best = None
    for i in range(len(x) - 1):
        if g[i] <= 0 < g[i + 1]:
            lo, hi = x[i], x[i + 1]
            for _ in range(60):
                mid = 0.5 * (lo + hi)
                if g_of(a, b, mid) <= 0:
                    lo = mid
                else:
                    hi = mid
            z = 0.5 * (lo + hi)
            d = abs((z - near + 0.5) % 1.0 - 0.5)
            if best is None or d < best[0]:
                best = (d, z)
    if best is None:
        raise ModelError("injection: g(x) has no rising zero: no point where a pulse moves "
                         "nothing")
    x0 = best[1]
    return float(x0 - math.floor(x0 + 0.5))

# =============================================================================================
# decks (each a plain ngspice deck: the corner's header and netlist, the levels above, the kit
# cells it uses; sources through a real impedance with real edges; every net it wires carries
# cwire; each block loaded by its next stage)

PH = [f"p{k}" for k in range(24)]            # the bench's nets on tro's ports ph0 .. ph23
C_NEXT_PHBUF = 1.0e-15                      # a phase buffer's multiplexer and phsnap inputs and
                                            # their wire (estimate); its fabric driver is a kit
                                            # BUFx4 on the deck
C_PHBUF_LOAD = 2.0e-15                      # a phase buffer's loads as one capacitor (estimate:
                                            # fabric driver input 2 + 2 fins, multiplexer and
                                            # phsnap inputs, wire)
R_VCTRL, C_VCTRL = 10.0, "{8e-12*cscale}"   # vctrl held: a source through 10 ohm into the
                                            # filter's shunt capacitor C2 (through 100 ohm a
                                            # free run at ff aborted at its start, "timestep
                                            # too small ... vctrl"; through 10 ohm it ran)


def fabric_load(net, inner):
    """A phase buffer's fabric driver as its load: the kit BUFx4's first stage (its 2 + 2 fin
    inverter, what the buffer's output sees) with the output stage's gates (12 + 12 fins) as a
    capacitor (estimate: 1.2 fF); the output stage itself drives only the fabric and is left
    out (it made the clock-path deck several times slower). C_NEXT_PHBUF stands for the
    multiplexer's and phsnap's inputs."""
    return [f"N{inner}p {inner} {net} vdd vdd pmos_rvt l=20n nfin=2",
            f"N{inner}n {inner} {net} 0 0 nmos_rvt l=20n nfin=2",
            f"C{inner} {inner} 0 1.2f", f"Cn_{net} {net} 0 {C_NEXT_PHBUF:g}",
            f"Cw_{inner} {inner} 0 {{cwire}}"]


VDD, VSS = "vdd", "vss"                     # the supply ports' names in every block


def inst_dcdl(c, d_in, d_out):
    return inst(c, "Xdl", "dcdl", dict({f"d{i}": f"d{i}" for i in range(5)}, **{"in": d_in},
                                      out=d_out, vdd="vdd", vss="0"))


def inst_pgen(c, d_in, pulse_b, samp, half="half"):
    """pgen; its half-step input (where the netlist's pgen has one) on the net `half`, which
    the deck drives (held low where the deck does not step it)."""
    conn = {"in": d_in, "en": "en", "pulse_b": pulse_b, "samp": samp, VDD: "vdd", VSS: "0"}
    if has_port(c, "pgen", "half"):
        conn["half"] = half
    return inst(c, "Xpg", "pgen", conn)


def deck_head(c, title, shunt=True):
    # a 1 Gohm shunt on every node (as the dcdl bench has): at ff (-40 C) nodes that only off
    # devices hold (the DCDL's switched gate loads, latches) left the matrix singular; 0.7 nA
    # a node against the uA of every switching node. Not in the pump's DC deck, which reads
    # the pump's leakage (pA). The default sparse solver: KLU gave the same figures at tt (run
    # mk_tt2) but no CPU saved beside other runs, and was not run at ss and ff
    # (doc/notes/loop-klu.md)
    return [f"* SUCIL model bench: {title} ({c.name})", f".include {c.header}",
            f".include {c.netlist}", f".include {c.kit}",
            ".option method=trap" + (" rshunt=1e9" if shunt else "")]


def osc_core(c, band, vctrl_src, gb="vdd"):
    """tro, repbias and the 24 phase buffers (each driving a kit BUFx4 and C_NEXT_PHBUF), vctrl
    from vctrl_src through R_VCTRL into C_VCTRL, band bits through 1 kohm, gb as given."""
    L = [".include spice/tro.sp", "Vdd vdd 0 {vdd}", f"Vvc vcs 0 {vctrl_src}",
         f"Rvc vcs vctrl {R_VCTRL:g}", f"Cvc vctrl 0 {C_VCTRL}"]
    if isinstance(band, int):
        band = [f"{{vdd*{(band >> i) & 1}}}" for i in range(4)]
    for i in range(4):
        L += [f"Vb{i} b{i}s 0 {band[i]}", f"Rb{i} b{i}s b{i} 1k"]
    L += ["Vk1 k1s 0 0", "Rk1 k1s kick1 1k", "Vk2 k2s 0 0", "Rk2 k2s kick2 1k",
          inst(c, "Xrep", "repbias", {"vctrl": "vctrl", "vbn": "vbn", VDD: "vdd", VSS: "0"}),
          inst(c, "Xtro", "tro", dict({f"ph{k}": PH[k] for k in range(24)}, vctrl="vctrl",
                                      vbn="vbn", b0="b0", b1="b1", b2="b2", b3="b3", gb=gb,
                                      kick1="kick1", kick2="kick2", vdd="vdd", vss="0"))]
    for k in range(24):
        # the phase buffer loads the ring; its own load (fabric driver, multiplexer and phsnap
        # inputs) only shapes its output, which these decks read at buffer 0 alone (fcnt's
        # clock): a capacitor stands for it here (the clock-path deck has the real ones)
        L += [inst(c, f"Xpb{k}", "phbuf", {"in": f"p{k}", "out": f"q{k}", VDD: "vdd", VSS: "0"}),
              f"Cq{k} q{k} 0 {C_PHBUF_LOAD:g}"]
    for n in PH + [f"q{k}" for k in range(24)] + ["vctrl", "vbn", "b0", "b1", "b2", "b3",
                                                  "kick1", "kick2"]:
        L.append(f"Cw_{n} {n} 0 {{cwire}}")
    return L


def inj_path(c, code, ref_src):
    """The injection path as in sucil_ana: reference through the IP's input buffer (two kit
    inverters) to refi, the DCDL (code through 1 kohm), pgen (en high) driving gb, samp into
    the sampler on the main ring's stage-1 outputs (p0, p12) and phsnap's clock buffer (an
    inverter of its 4 + 4 fins)."""
    L = [f"Vref refs 0 {ref_src}", "Rref refs refp 50",
         "Xrb1 0 vdd refp refa INVx1_ASAP7_75t_R", "Xrb2 0 vdd refa refi INVx2_ASAP7_75t_R"]
    for i in range(5):
        L += [f"Vd{i} d{i}s 0 {{vdd*{(code >> i) & 1}}}", f"Rd{i} d{i}s d{i} 1k"]
    L += ["Ven ens 0 {vdd}", "Ren ens en 1k", "Vhf hfs 0 0", "Rhf hfs half 1k",
          inst_dcdl(c, "refi", "dly"), inst_pgen(c, "dly", "gb", "samp"),
          inst(c, "Xsa", "sampler", {"clk": "samp", "inp": "p0", "inn": "p12", "q": "q",
                                     VDD: "vdd", VSS: "0"}),
          "Nsnp sck samp vdd vdd pmos_rvt l=20n nfin=4",
          "Nsnn sck samp 0 0 nmos_rvt l=20n nfin=4",
          "Xql 0 vdd q qo INVx1_ASAP7_75t_R"]
    for n in ("refp", "refa", "refi", "d0", "d1", "d2", "d3", "d4", "en", "dly", "gb", "samp",
              "q", "qo", "sck", "half"):
        L.append(f"Cw_{n} {n} 0 {{cwire}}")
    return L


def deck_inj(c, band, vctrl, code, rises, tstop, step, out):
    """Injection: pgen's own pulse through the DCDL into gb of the running oscillator, one
    pulse a reference edge (rises, s), the reference off lock so that the pulse sweeps the
    ring's half period."""
    ref_src = pwl_clock(rises, c.vdd, tstop, high=1e-9) if rises else "0"
    L = deck_head(c, f"injection, band {band}, vctrl {vctrl:.5f} V, DCDL code {code}")
    L += osc_core(c, band, f"{vctrl:.6f}", gb="gb")
    L += inj_path(c, code, ref_src)
    L += ring_ic(c.vdd, vctrl, PH)
    L += control(tstop, step, out, ["v(refp)", "v(refi)", "v(dly)", "v(gb)", "v(samp)",
                                    "v(p0)", "v(p12)", "v(q)", "v(q0)"])
    return "\n".join(L) + "\n"


# ---- ring tuning ----
RING_BANDS = (0, 1, 2, 4, 8)                # the basis of the bit-weighted fit, every point
RING_CROSS_BAND = 15                        # all bits at the lowest and middle points: the
                                            # cross term (bits do not add exactly)
RING_CHECK_BAND = 3                         # checked against the fit at the middle point
RING_T_INIT = 1.2e-9                        # settle from the .ic start (phase buffers' bias)
RING_T_BAND = 0.4e-9                        # settle after a band change (times the process's
                                            # slowness: 0.4 ns left band 8 moving 1.2 % at ss)
RING_PERIODS = 2.0                          # periods measured a band (>= 4 crossings of the
                                            # differential while the estimate is not short)
RING_SLOW = {"tt": 1.0, "ff": 0.8, "ss": 1.6}   # the process's periods against the typical
RING_STEP = 4e-12                           # 62 points a cycle at 4 GHz (frequency); 5 ps
                                            # aborted at a band change ("timestep too small")


def ring_schedule(bands, t_period, slow=1.0):
    """[(band, t_set, t0, t1)]: each band set at t_set, measured over [t0, t1]; t_period(band)
    is an estimate of its period (s); the settling times stretch with the process's slowness."""
    out, t = [], RING_T_INIT * slow
    for k, b in enumerate(bands):
        t_set = 0.0 if k == 0 else t
        t0 = (RING_T_INIT * slow if k == 0 else t + RING_T_BAND * slow)
        t1 = t0 + max(0.8e-9, RING_PERIODS * t_period(b))
        out.append((b, t_set, t0, t1))
        t = t1
    return out


def deck_ring(c, vctrl, sched, out, step=RING_STEP):
    """The oscillator at one vctrl, the band code stepped along sched by PWL bits (each through
    1 kohm). (fcnt sits in the clock-path deck: with it here the operating point failed at ff.)"""
    bits = [pwl_levels([(ts, c.vdd * ((b >> i) & 1)) for b, ts, _, _ in sched])
            for i in range(4)]
    L = deck_head(c, f"ring tuning at vctrl {vctrl:.4f} V, bands "
                     + " ".join(str(x[0]) for x in sched))
    L += osc_core(c, bits, f"{vctrl:.6f}", gb="gbh")
    L += ["Vgb gbs 0 {vdd}", "Rgb gbs gbh 1k", "Cw_gbh gbh 0 {cwire}"]
    L += ring_ic(c.vdd, vctrl, PH)
    L += control(sched[-1][3], step, out, ["v(p0)", "v(p12)"])
    return "\n".join(L) + "\n"


def ring_points(d, vdd, sched, vctrl):
    """[(band, vctrl, f_hz)] from a tuning run: twice the mean spacing of the stage-1
    differential's zero crossings (both ways) inside each band's window."""
    t = d["time"]
    diff = d["v(p0)"] - d["v(p12)"]
    r = np.sort(np.concatenate([M.crossings(t, diff, 0.0, "rise"),
                                M.crossings(t, diff, 0.0, "fall")]))
    pts = []
    for b, _, t0, t1 in sched:
        z = r[(r >= t0) & (r <= t1)]
        if z.size < 4:
            raise ModelError(f"ring at vctrl {vctrl:.4f} V, band {b}: {z.size} crossings in its "
                             "window (the ring does not run, or runs too slowly)")
        h = np.diff(z)
        per = h[:-1] + h[1:]                        # each full period, starting on either edge
        if per.max() / per.min() - 1 > 0.01:
            raise ModelError(f"ring at vctrl {vctrl:.4f} V, band {b}: period moves "
                             f"{(per.max() / per.min() - 1) * 100:.2f} % in its window "
                             "(not settled)")
        pts.append((b, vctrl, 1.0 / (2.0 * float(np.mean(h)))))
    return pts


def buffer_figures(d, vdd, t0, t1):
    """fcnt over [t0, t1] of a tuning run: its ratio (buffered phase 0's rising edges a full
    period of its output, 4 for a /4) and its delay (buffered phase 0 rising to fcnt's output
    edge)."""
    t = d["time"]
    br = M.crossings(t, d["v(q0)"], vdd / 2, "rise")
    fe = np.sort(np.concatenate([M.crossings(t, d["v(fq)"], vdd / 2, "rise"),
                                 M.crossings(t, d["v(fq)"], vdd / 2, "fall")]))
    br, fe = (x[(x >= t0) & (x <= t1)] for x in (br, fe))
    if br.size < 8 or fe.size < 3:
        raise ModelError("fcnt: too few edges of buffered phase 0 or of fcnt's output")
    n_in = np.count_nonzero((br > fe[0]) & (br <= fe[-1]))
    ratio = 2.0 * n_in / (fe.size - 1)
    fdl = [e - br[br < e][-1] for e in fe if np.any(br < e)]
    return {"fcnt_ps": 1e12 * float(np.median(fdl)), "fcnt_ratio": ratio}


# ---- DCDL and pulse generator ----
DCDL_TREF = 0.5e-9                          # one code each 0.5 ns (pgen recovers in < 0.3 ns)
DCDL_STEP = 1e-12                           # 1 ps: the DCDL's step is about 1 ps


def deck_dcdl(c, vctrl, out):
    """Reference pin -> the IP's input buffer -> DCDL -> pgen (en high) -> gb on an injection
    switch across a ring-like biased pair; samp into the sampler and phsnap's clock buffer. The
    code steps 0 .. 31, one a reference edge, set half a period before it; one edge more at
    code 31 with pgen's half-step input high (samp's move with samp_half)."""
    rises = [1e-9 + k * DCDL_TREF for k in range(34)]
    tstop = rises[-1] + DCDL_TREF
    ref = pwl_clock(rises, c.vdd, tstop, high=DCDL_TREF / 2)
    L = deck_head(c, "DCDL and pulse generator, codes 0 .. 31")
    L += ["Vdd vdd 0 {vdd}", f"Vref refs 0 {ref}", "Rref refs refp 50",
          "Xrb1 0 vdd refp refa INVx1_ASAP7_75t_R", "Xrb2 0 vdd refa refi INVx2_ASAP7_75t_R"]
    for i in range(5):
        # code k reaches the DCDL half a period before edge k + 1 (edge 0 starts the chain)
        lv = [(0.0, 0.0)] + [(rises[k + 1] - DCDL_TREF / 2, c.vdd * ((k >> i) & 1))
                             for k in range(1, 32)]
        L += [f"Vd{i} d{i}s 0 {pwl_levels(lv)}", f"Rd{i} d{i}s d{i} 1k"]
    m = 0.5 * (c.vdd + vctrl)
    hl = pwl_levels([(0.0, 0.0), (rises[33] - DCDL_TREF / 2, c.vdd)])
    L += ["Ven ens 0 {vdd}", "Ren ens en 1k", f"Vhf hfs 0 {hl}", "Rhf hfs half 1k",
          inst_dcdl(c, "refi", "dly"), inst_pgen(c, "dly", "gb", "samp"),
          f"Vbp bps 0 {m:.4f}", "Rbp bps op 2k", "Rbn bps on 2k",
          inst(c, "Xinj", "injsw", {"outp": "op", "outn": "on", "gb": "gb", "kick": "kz",
                                    VDD: "vdd", VSS: "0"}), "Vkz kz 0 0",
          inst(c, "Xsa", "sampler", {"clk": "samp", "inp": "op", "inn": "on", "q": "q",
                                     VDD: "vdd", VSS: "0"}),
          "Xql 0 vdd q qo INVx1_ASAP7_75t_R",
          "Nsnp sck samp vdd vdd pmos_rvt l=20n nfin=4", "Nsnn sck samp 0 0 nmos_rvt l=20n nfin=4"]
    for n in ("refp", "refa", "refi", "d0", "d1", "d2", "d3", "d4", "en", "dly", "gb", "samp",
              "op", "on", "q", "qo", "sck", "half"):
        L.append(f"Cw_{n} {n} 0 {{cwire}}")
    L += control(tstop, DCDL_STEP, out, ["v(refp)", "v(refi)", "v(dly)", "v(gb)", "v(samp)"])
    return "\n".join(L) + "\n", rises


def dcdl_figures(d, vdd, rises):
    """Per reference edge (codes 0 .. 31, then code 31 with the half-step input high where the
    deck has that edge): refi - ref pin (refbuf), dly - refi (dcdl), pulse centre - dly,
    samp - dly, width, all rising edges at vdd/2 (the pulse's centre at gb's falling and rising
    vdd/2)."""
    t = d["time"]
    e = {k: M.crossings(t, d[f"v({k})"], vdd / 2, "rise") for k in ("refp", "refi", "dly", "samp")}
    gf = M.crossings(t, d["v(gb)"], vdd / 2, "fall")
    gr = M.crossings(t, d["v(gb)"], vdd / 2, "rise")
    rows = []
    for k in range(len(rises) - 1):
        lo, hi = rises[k + 1] - 0.1e-9, rises[k + 1] + 0.4e-9
        pick = lambda x: x[(x > lo) & (x < hi)]
        rp, ri, dl, sp, f = (pick(e["refp"]), pick(e["refi"]), pick(e["dly"]), pick(e["samp"]),
                             pick(gf))
        if min(rp.size, ri.size, dl.size, sp.size, f.size) < 1:
            raise ModelError(f"DCDL code {k}: an edge is missing")
        r = gr[gr > f[0]]
        if r.size == 0:
            raise ModelError(f"DCDL code {k}: the pulse does not end")
        rows.append({"refbuf": ri[0] - rp[0], "dcdl": dl[0] - ri[0],
                     "centre": 0.5 * (f[0] + r[0]) - dl[0], "samp": sp[0] - dl[0],
                     "width": r[0] - f[0]})
    return rows


# ---- PFD and pump ----
PFD_T = 1e-9                                # comparison period of the PFD deck
PFD_STEP = 1e-12


def cp_conn(c, up, dn, en, vout, code, vbn="vbn"):
    """The pump's ports by name: vbn (a pump biased from the replica) and the current code bits
    icp0, icp1 (a pump with a code) where the cell has them."""
    conn = {"up": up, "dn": dn, "en": en, "vout": vout, VDD: "vdd", VSS: "0"}
    if has_port(c, "cp", "vbn"):
        conn["vbn"] = vbn
    for i in range(2):
        if has_port(c, "cp", f"icp{i}"):
            conn[f"icp{i}"] = "hi" if (code >> i) & 1 else "lo"
    return conn


def pump_codes(c):
    """The pump's current codes: 0 .. 3 with a code, else one (0)."""
    return [0, 1, 2, 3] if has_port(c, "cp", "icp0") else [0]


def deck_pfd(c, vctrl, out):
    """PFD (ref and fb each through two kit inverters) driving the pump (code 0; vbn from
    repbias at vctrl where the pump takes it; output held at vctrl by a source whose current is
    the pump's), and the loop filter preset from 0 V by the preset generator (level 0) where
    the netlist has one, else from a stiff source at vctrl. Edges: 3 comparisons at zero
    offset, one with fb 20 ps late, then lim_en high and one fb edge missing (a trip), rst_n
    pulsed low, 2 more comparisons. Returns (deck, ref edges, fb edges, trip net, trip
    polarity)."""
    ref = [1e-9 + k * PFD_T for k in range(9)]
    fb = [r for k, r in enumerate(ref) if k != 4]
    fb[3] += 20e-12
    tstop = ref[-1] + PFD_T
    pconn = {"ref": "refi", "fb": "fbi", "rst_n": "rstn", "lim_en": "lim", "up": "up",
             "dn": "dn", VDD: "vdd", VSS: "0"}
    if has_port(c, "pfd", "trip"):
        pconn["trip"] = "trip"
        trip, trip_high = "trip", True
    else:
        trip, trip_high = "xpfd.tripn", False        # the limiter's trip inside the PFD
    L = deck_head(c, "PFD, pump and filter")
    L += ["Vdd vdd 0 {vdd}", "Vhi hi 0 {vdd}", "Vlo lo 0 0",
          f"Vr rs 0 {pwl_clock(ref, c.vdd, tstop, high=PFD_T / 2)}", "Rr rs rp 50",
          "Xr1 0 vdd rp ra INVx1_ASAP7_75t_R", "Xr2 0 vdd ra refi INVx2_ASAP7_75t_R",
          f"Vf fs 0 {pwl_clock(fb, c.vdd, tstop, high=PFD_T / 2)}", "Rf fs fp 50",
          "Xf1 0 vdd fp fa INVx1_ASAP7_75t_R", "Xf2 0 vdd fa fbi INVx2_ASAP7_75t_R",
          f"Vle les 0 {pwl_levels([(0, 0), (ref[4] - 0.5e-9, c.vdd)])}", "Rle les lim 1k",
          f"Vrn rns 0 {pwl_levels([(0, 0), (0.5e-9, c.vdd), (ref[6] - 0.6e-9, 0), (ref[6] - 0.4e-9, c.vdd)])}",
          "Rrn rns rstn 1k", "Ven ens 0 {vdd}", "Ren ens en 1k",
          inst(c, "Xpfd", "pfd", pconn),
          f"Vvc vc 0 {vctrl:.5f}",
          inst(c, "Xcp", "cp", cp_conn(c, "up", "dn", "en", "vo", 0)), f"Vo vo 0 {vctrl:.5f}",
          ]
    if has_port(c, "cp", "vbn"):
        L.append(inst(c, "Xrep", "repbias", {"vctrl": "vc", "vbn": "vbn", VDD: "vdd", VSS: "0"}))
    # the PFD's state in reset (rst_n low, ref and fb low), for its nets that the netlist has:
    # masters holding D = 1, slaves and outputs 0, the limiter's latch clear (the operating
    # point failed at ff without it)
    v = c.vdd
    state = {"mu": v, "md": v, "mbu": v, "mbd": v, "sbu": v, "sbd": v, "qu": 0, "qd": 0,
             "rst": v, "rstb": 0, "lat": 0, "latb": v}
    have = c.nets.get("pfd", set())
    w = [f"v(xpfd.{n})={x:.4g}" for n, x in state.items() if n in have]
    if w:
        L.append(".ic " + " ".join(w))
    nets = ["rp", "ra", "refi", "fp", "fa", "fbi", "lim", "rstn", "en", "up", "dn"] + \
        (["vbn"] if has_port(c, "cp", "vbn") else []) + (["trip"] if trip == "trip" else [])
    for n in nets:
        L.append(f"Cw_{n} {n} 0 {{cwire}}")
    L += control(tstop, PFD_STEP, out, ["v(refi)", "v(fbi)", "v(up)", "v(dn)", f"v({trip})",
                                        "i(vo)"])
    return "\n".join(L) + "\n", ref, fb, trip, trip_high


def pfd_figures(d, vdd, ref, fb, trip_node, trip_high):
    t = d["time"]
    up_r = M.crossings(t, d["v(up)"], vdd / 2, "rise")
    up_f = M.crossings(t, d["v(up)"], vdd / 2, "fall")
    dn_r = M.crossings(t, d["v(dn)"], vdd / 2, "rise")
    dn_f = M.crossings(t, d["v(dn)"], vdd / 2, "fall")

    def width(rr, ff, lo, hi):
        a = rr[(rr > lo) & (rr < hi)]
        if a.size != 1:
            raise ModelError(f"PFD: {a.size} pulses in [{lo:.3g}, {hi:.3g}] s, expected 1")
        b = ff[ff > a[0]]
        if b.size == 0:
            raise ModelError("PFD: a pulse does not end")
        return a[0], b[0] - a[0]

    wid = []
    for k in (1, 2):                                       # zero offset (the first settles)
        _, wu = width(up_r, up_f, ref[k] - 0.2e-9, ref[k] + 0.5e-9)
        _, wd = width(dn_r, dn_f, ref[k] - 0.2e-9, ref[k] + 0.5e-9)
        wid.append(0.5 * (wu + wd))
    # charge a comparison at zero offset: the pump's current integrated over periods 1 and 2
    i = -d["i(vo)"]                                        # into the source: sunk from vctrl
    sel = (t >= ref[1] - 0.3e-9) & (t <= ref[3] - 0.3e-9)
    q0 = float(np.trapezoid(i[sel], t[sel])) / 2
    _, wu = width(up_r, up_f, ref[3] - 0.2e-9, ref[3] + 0.5e-9)
    _, wd = width(dn_r, dn_f, ref[3] - 0.2e-9, ref[3] + 0.5e-9)
    gain = (wu - wd) / 20e-12                               # 1 for a 20 ps offset
    t_up, w_trip = width(up_r, up_f, ref[4] - 0.2e-9, ref[4] + 0.9e-9)
    tr = M.crossings(t, d[f"v({trip_node})"], vdd / 2, "rise" if trip_high else "fall")
    tr = tr[(tr > t_up) & (tr < t_up + 0.9e-9)]
    if tr.size == 0:
        raise ModelError("PFD: the limiter did not trip on a missing fb edge")
    det = tr[0] - t_up
    # held: no pulse between the trip and rst_n's pulse; released after it
    held = not np.any((up_r > t_up + w_trip + 1e-12) & (up_r < ref[6] - 0.6e-9))
    rel = np.any((up_r > ref[7] - 0.2e-9) & (up_r < ref[7] + 0.3e-9))
    return {"pfd_rst_ps": 1e12 * float(np.mean(wid)), "pfd_q0_fc": 1e15 * q0,
            "pfd_gain": gain, "pfd_det_ps": 1e12 * det, "pfd_own_ps": 1e12 * (w_trip - det),
            "pfd_trip_ps": 1e12 * w_trip, "pfd_held": int(held), "pfd_released": int(rel)}


PRESET_T = {True: 150e-9, False: 10e-9}     # the preset's run: with the preset generator (its
                                            # taps' ~150 ohm into the filter's 136 pF) or a stiff
                                            # source


def deck_preset(c, vctrl, out):
    """The filter preset from 0 V (its two nodes) at level 0: by the preset generator where the
    netlist has one, else from a stiff source at vctrl."""
    gen = "pregen" in c.ports
    tstop = PRESET_T[gen]
    L = deck_head(c, "filter preset")
    L += ["Vdd vdd 0 {vdd}", "Vlo lo 0 0", "Vpre pres 0 {vdd}", "Rpre pres pre 1k",
          inst(c, "Xlpf", "lpf", {"vout": "lfo", "pre": lpf_pre(c), "vpre": "vpre", VSS: "0"}),
          ".ic v(lfo)=0 v(xlpf.nz)=0"]
    if gen:
        L.append(inst(c, "Xpg", "pregen", pregen_conn(c, "pre", "lo", "lo", "vpre")))
    else:
        L += [f"Vvp vps 0 {vctrl:.5f}", "Rvp vps vpre 1"]
    for n in ["pre", "vpre", "lfo"] + (["prel"] if lpf_pre(c) == "prel" else []):
        L.append(f"Cw_{n} {n} 0 {{cwire}}")
    L += control(tstop, tstop / 2000, out, ["v(lfo)"])
    return "\n".join(L) + "\n", tstop


def preset_figures(d):
    """The preset's time constant: vout from 0 V towards its level (the run's end value, which
    must have settled), from the first to the third e-folding."""
    t, lo = d["time"], d["v(lfo)"]
    lv = float(lo[-1])
    if lv < 0.1 or abs(float(np.interp(t[-1] * 0.9, t, lo)) - lv) > 1e-3:
        raise ModelError(f"filter preset: vout did not settle (ends at {lv:.4f} V)")
    k1 = np.argmax(lo > lv * (1 - math.exp(-1)))
    k3 = np.argmax(lo > lv * (1 - math.exp(-3)))
    if k1 == 0 or k3 == 0:
        raise ModelError("filter preset: vout did not rise")
    return {"lpf_pre_tau_ps": 1e12 * (t[k3] - t[k1]) / 2}


CP_V = (0.25, 0.35, 0.45)                   # vctrl at which the pump's currents are measured


def deck_cp_dc(c, out_prefix):
    """The pump's DC currents at each of its codes: three copies a code (UP on, DN on, both off
    with en low), vbn from repbias at vctrl = vout where the pump takes vbn, vout swept over
    CP_V. Columns i(vu<code>), i(vd<code>), i(vl<code>)."""
    L = deck_head(c, "pump currents", shunt=False)
    L += ["Vdd vdd 0 {vdd}", f"Vo o 0 {CP_V[1]}", "Vhi hi 0 {vdd}", "Vlo lo 0 0"]
    if has_port(c, "cp", "vbn"):
        L += [inst(c, "Xrep", "repbias", {"vctrl": "o", "vbn": "vbn", VDD: "vdd", VSS: "0"}),
              "Cw_vbn vbn 0 {cwire}"]
    cols = []
    for code in pump_codes(c):
        for kind, (u, dd, e) in (("u", ("hi", "lo", "hi")), ("d", ("lo", "hi", "hi")),
                                 ("l", ("hi", "hi", "lo"))):
            L += [inst(c, f"Xc{kind}{code}", "cp", cp_conn(c, u, dd, e, f"o{kind}{code}", code)),
                  f"Vm{kind}{code} o{kind}{code} o 0"]
            cols.append(f"i(vm{kind}{code})")
    L += [".control", "set num_threads=1",
          f"dc Vo {CP_V[0]} {CP_V[-1]} {CP_V[1] - CP_V[0]}",
          f"print {' '.join(cols)} > {out_prefix}.txt", f'echo "{DONE}"', ".endc", ".end"]
    return "\n".join(L) + "\n", cols


def lpf_pre(c):
    """The net that drives lpf's pre: the preset generator's buffered pre where it has one."""
    return "prel" if has_port(c, "pregen", "pre_lpf") else "pre"


def pregen_conn(c, pre, s0, s1, vpre, pre_lpf="prel"):
    conn = {"pre": pre, "pre_sel0": s0, "pre_sel1": s1, "vpre": vpre, VDD: "vdd", VSS: "0"}
    if has_port(c, "pregen", "pre_lpf"):
        conn["pre_lpf"] = pre_lpf
    return conn


def deck_pregen(c, out):
    """The preset generator's levels (pre high, each pre_sel code), loaded by the filter."""
    L = deck_head(c, "preset levels")
    L += ["Vdd vdd 0 {vdd}", "Vhi hi 0 {vdd}", "Vlo lo 0 0"]
    cols = []
    for k in range(4):
        pl = f"pl{k}" if has_port(c, "pregen", "pre_lpf") else "hi"
        L += [inst(c, f"Xg{k}", "pregen", pregen_conn(c, "hi", "hi" if k & 1 else "lo",
                                                      "hi" if k & 2 else "lo", f"vp{k}", pl)),
              inst(c, f"Xl{k}", "lpf", {"vout": f"vo{k}", "pre": pl, "vpre": f"vp{k}",
                                        VSS: "0"})]
        cols.append(f"v(vp{k})")
    L += [".control", "set num_threads=1", "op", f"print {' '.join(cols)} > {out}",
          f'echo "{DONE}"', ".endc", ".end"]
    return "\n".join(L) + "\n", cols


def read_op_values(path, names):
    """{name: value} from an ngspice `print` after an operating point ('name = value' lines)."""
    if not os.path.isfile(path):
        raise ModelError(f"{path}: no such file")
    out = {}
    for line in open(path, errors="replace"):
        m = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        if m and m.group(1) in names:
            try:
                out[m.group(1)] = float(m.group(2))
            except ValueError:
                raise ModelError(f"{path}: unreadable value in {line.strip()!r}") from None
    missing = [n for n in names if n not in out]
    if missing:
        raise ModelError(f"{path}: no value of {missing}")
    return out


def read_print_table(path, names):
    """Rows of an ngspice `print` table: {name: [values]} for the given vector names. ngspice
    splits a wide table into blocks, each under its own 'Index <sweep> <names>' header: each
    row's values go to its block's names; every name must come with the same number of rows."""
    if not os.path.isfile(path):
        raise ModelError(f"{path}: no such file")
    cols = {}
    head = None
    for line in open(path, errors="replace"):
        w = line.split()
        if w and w[0] == "Index":
            head = [x.lower() for x in w[2:]]
            for x in head:
                cols.setdefault(x, [])
            continue
        if head and len(w) == len(head) + 2 and re.fullmatch(r"\d+", w[0]):
            try:
                vals = [float(x) for x in w[2:]]
            except ValueError:
                raise ModelError(f"{path}: unreadable row {line.strip()!r}") from None
            for x, v in zip(head, vals):
                cols[x].append(v)
    missing = [n for n in names if not cols.get(n.lower())]
    if missing:
        raise ModelError(f"{path}: no rows of " + ", ".join(missing))
    lens = {len(cols[n.lower()]) for n in names}
    if len(lens) != 1:
        raise ModelError(f"{path}: the columns have unequal numbers of rows {sorted(lens)}")
    return {n: np.array(cols[n.lower()]) for n in names}


# ---- sampler ----
# two sweeps of the clock against the input's crossing: a coarse one (25 decisions 2 ps apart
# around SAMP_AIM: the sampler decides about 8 to 13 ps after its clock; a sweep of +-10 ps
# missed it at ff), then a fine one (25 decisions 0.25 ps apart around where the coarse one
# flipped)
SAMP_COARSE = (25, 2e-12)
SAMP_FINE = (25, 0.25e-12)
SAMP_AIM = -8e-12
SAMP_TC = 2e-9 / 3                           # two 3 GHz periods a decision


def deck_sampler(c, f_ring, vctrl, out, aim=SAMP_AIM, sweep=SAMP_COARSE):
    """The sampler on a ring-like differential sine (the ring's frequency and swing, common mode
    between vdd and vctrl, each side through 2 kohm), clocked every two periods through pgen's
    output stage's equal (a 2 + 2 then 4 + 4 fin inverter pair); the input's crossing drifts
    sweep[1] against the clock each cycle, so sweep[0] decisions sweep the clock against it
    around aim."""
    SAMP_N, SAMP_D = sweep
    # input period such that 3 periods (at 3 GHz; round(f Tc) in general) fill Tc + SAMP_D
    n = max(1, round(f_ring * SAMP_TC))
    fin = n / (SAMP_TC + SAMP_D)
    m, a = 0.5 * (c.vdd + vctrl), 0.5 * (c.vdd - vctrl)
    t_clk0 = 2e-9
    # the input's rising crossing at the first clock edge + the clock buffer's delay (about
    # 10 ps) - SAMP_AIM + half the sweep; each clock then meets it SAMP_D later
    t_x = t_clk0 + 10e-12 - aim - 0.5 * SAMP_N * SAMP_D
    ph = -360.0 * fin * t_x
    tstop = t_clk0 + SAMP_N * SAMP_TC + 0.5e-9
    L = deck_head(c, "sampler")
    L += ["Vdd vdd 0 {vdd}",
          f"Vp ps 0 sin({m:.5f} {a:.5f} {fin:.9e} 0 0 {ph:.6f})",
          f"Vn ns 0 sin({m:.5f} {-a:.5f} {fin:.9e} 0 0 {ph:.6f})",
          "Rp ps inp 2k", "Rn ns inn 2k",
          f"Vck cks 0 pulse(0 {{vdd}} {t_clk0 - 20e-12:.6e} 20p 20p {SAMP_TC / 2 - 20e-12:.6e} "
          f"{SAMP_TC:.6e})",
          "Nc1p ckb cks vdd vdd pmos_rvt l=20n nfin=2", "Nc1n ckb cks 0 0 nmos_rvt l=20n nfin=2",
          "Nc2p clk ckb vdd vdd pmos_rvt l=20n nfin=4", "Nc2n clk ckb 0 0 nmos_rvt l=20n nfin=4",
          inst(c, "Xsa", "sampler", {"clk": "clk", "inp": "inp", "inn": "inn", "q": "q",
                                     VDD: "vdd", VSS: "0"}),
          "Xql 0 vdd q qo INVx1_ASAP7_75t_R",
          "Nsnp sck clk vdd vdd pmos_rvt l=20n nfin=4", "Nsnn sck clk 0 0 nmos_rvt l=20n nfin=4"]
    for nn in ("inp", "inn", "ckb", "clk", "q", "qo", "sck"):
        L.append(f"Cw_{nn} {nn} 0 {{cwire}}")
    L += control(tstop, 0.5e-12, out, ["v(clk)", "v(inp)", "v(inn)", "v(q)"])
    return "\n".join(L) + "\n"


def sampler_figures(d, vdd):
    """samp_off_ps: the sampler decides as if sampling the input this much after the clock's
    rising vdd/2 crossing (the clock against the nearest input crossing where q flips from 0 to
    1 as the clock moves later; the mean of the last 0 and first 1); samp_cq_ps: clock to q."""
    t = d["time"]
    clk = M.crossings(t, d["v(clk)"], vdd / 2, "rise")
    diff = d["v(inp)"] - d["v(inn)"]
    zr = M.crossings(t, diff, 0.0, "rise")
    zf = M.crossings(t, diff, 0.0, "fall")
    q = d["v(q)"]
    offs, qs, cqs = [], [], []
    for k, tc in enumerate(clk[:-1]):
        # the input's rising crossing nearest the clock
        j = np.argmin(np.abs(zr - tc))
        offs.append(tc - zr[j])
        tq = tc + 0.5 * (clk[k + 1] - tc)
        qs.append(float(np.interp(tq, t, q)) > vdd / 2)
        qe = np.sort(np.concatenate([M.crossings(t, q, vdd / 2, "rise"),
                                     M.crossings(t, q, vdd / 2, "fall")]))
        qe = qe[(qe > tc) & (qe < tq)]
        if qe.size:
            cqs.append(qe[0] - tc)
    offs, qs = np.array(offs), np.array(qs)
    order = np.argsort(offs)
    offs, qs = offs[order], qs[order]
    flips = [i for i in range(len(qs) - 1) if qs[i] != qs[i + 1]]
    if len(flips) != 1 or qs[0] or not qs[-1]:
        raise ModelError(f"sampler: decisions across the crossing are not one flip from 0 to 1 "
                         f"({''.join('1' if x else '0' for x in qs)})")
    i = flips[0]
    flip = 0.5 * (offs[i] + offs[i + 1])             # clock this late after the crossing
    if not cqs:
        raise ModelError("sampler: q never changed")
    return {"samp_off_ps": -1e12 * flip, "samp_cq_ps": 1e12 * float(np.median(cqs)),
            "samp_res_ps": 1e12 * float(np.median(np.diff(offs))),
            "samp_centre_ps": 1e12 * float(np.mean(offs))}


# ---- clock path: multiplexer (every selection), divider delay ----
CLK_F = 3.0e9                               # input frequency of the clock-path decks
CLK_STEP = 3.333e-12                        # 100 points a 3 GHz cycle
CLK_STEPS = {"ff": 2.5e-12}                 # at ff (-40 C) 3.33 ps stopped in a phase buffer
                                            # (run s3d_ff); 2.5 ps ran (run s3e_ff)
CLK_DWELL = 1                               # output cycles a selection is held
RING_R, RING_C = "{2k*rscale}", "{3f*cscale}"   # a ring-like source: sine through 2k into 3 fF


SRC_TD = 0.3e-9                             # the ring-like sources hold their start value this
                                            # long (a run from initial conditions settles the
                                            # phase buffers' bias first; at ff a start with the
                                            # sines running aborted, "timestep too small")


def ring_like_sources(c, vctrl, nets, f, lag):
    """Each net gets a ring-like phase: a sine from vctrl to vdd through 2 kohm into 3 fF, port
    k lagging by lag(k) cycles; each holds its start value until SRC_TD, then runs."""
    m, a = 0.5 * (c.vdd + vctrl), 0.5 * (c.vdd - vctrl)
    L = []
    for k, n in enumerate(nets):
        ph = -360.0 * lag(k)
        L += [f"Vs_{n} s_{n} 0 sin({m:.5f} {a:.5f} {f:.6e} {SRC_TD:.4e} 0 {ph:.4f})",
              f"Rs_{n} s_{n} {n} {RING_R}", f"Cs_{n} {n} 0 {RING_C}"]
    return L


def pmux_ic(x, vdd, code, uic=False):
    """pmux.sp's state recipe for select code `code` (its header): rank A as a Gray position and
    a Johnson group, rank B the one-hot enables; each bit with its complement and master."""
    b = [(code >> i) & 1 for i in range(5)]
    a = {"ag1": b[1] ^ b[2], "ag0": b[1] ^ b[0], "aj2": b[4] | (b[3] & b[2]),
         "aj1": ((1 - b[4]) & b[3]) | (b[4] & (1 - b[2])), "aj0": (1 - b[4]) & (b[3] | b[2])}
    g = code // 4
    pos = code % 4 if g % 2 == 0 else 3 - code % 4
    e = {f"ep{k}": int(k == pos) for k in range(4)}
    e.update({f"eg{k}": int(k == g) for k in range(6)})
    w = []
    for name, v in a.items():
        w += [f"v({x}.{name})={v * vdd:.4g}", f"v({x}.{name}b)={(1 - v) * vdd:.4g}",
              f"v({x}.m{name})={v * vdd:.4g}", f"v({x}.m{name}b)={(1 - v) * vdd:.4g}"]
    for name, v in e.items():
        w += [f"v({x}.{name})={v * vdd:.4g}", f"v({x}.{name}b)={(1 - v) * vdd:.4g}"]
    if uic:                                 # clocks with clk and mx low (pmux.sp's header)
        w += [f"v({x}.ack)=0", f"v({x}.ackb)={vdd:.4g}", f"v({x}.mx)=0",
              f"v({x}.mxb)={vdd:.4g}", f"v({x}.bck)={vdd:.4g}", f"v({x}.bckb)=0"]
    return [".ic " + " ".join(w[k:k + 8]) for k in range(0, len(w), 8)]


def div_ic(x, out, vdd, count, uic=False):
    """div.sp's state recipe: the count's bits (slaves and masters, with complements) and the
    output flop (1 when 3 <= count <= N - 1; here count <= 2, so 0); for a start from initial
    conditions also the masters' complements and the clock with its input low."""
    w = []
    for i in range(4):
        b = (count >> i) & 1
        w += [f"v({x}.c{i})={b * vdd:.4g}", f"v({x}.c{i}b)={(1 - b) * vdd:.4g}",
              f"v({x}.m{i})={b * vdd:.4g}"]
        if uic:
            w.append(f"v({x}.m{i}b)={(1 - b) * vdd:.4g}")
    w += [f"v({out})=0", f"v({x}.outb)={vdd:.4g}", f"v({x}.mo)=0"]
    if uic:
        w += [f"v({x}.mob)={vdd:.4g}", f"v({x}.ck)=0", f"v({x}.ckb)={vdd:.4g}"]
    return [".ic " + " ".join(w[k:k + 8]) for k in range(0, len(w), 8)]


def phbuf_ic(x, net_in, v_in, vdd):
    """A phase buffer's self-biased start for a run from initial conditions (as div.sp's bench):
    its input at the source's start value, I1's gate a little under and its output a little
    over vdd/2, the rest at the levels they settle to."""
    return [f"v({net_in})={v_in:.4g}", f"v({x}.g)={vdd / 2 - 0.03:.4g}",
            f"v({x}.a)={vdd / 2 + 0.1:.4g}", f"v({x}.b)=0", f"v({x}.c)={vdd:.4g}"]


def deck_clkpath(c, vctrl, out, step=None):
    """24 ring-like phases at 3.0 GHz -> 24 phase buffers (each loaded by its fabric driver's
    input and C_NEXT_PHBUF) -> the multiplexer -> the divider (N = 8; fb loaded by two kit
    inverters, the PFD's and the register's clock inputs). The select register is clocked
    once an output cycle from muxo through two kit inverters; the selection moves +1 every
    CLK_DWELL cycles through 0 .. 23, and each code's delay is read on the last rising edge it
    passes."""
    T = 1.0 / CLK_F
    t0 = SRC_TD + 3 * T                     # sources running, phase buffers biased
    ncyc = 24 * CLK_DWELL + 4
    tstop = t0 + ncyc * T
    nets = [f"r{k}" for k in range(24)]
    L = deck_head(c, "clock path: phase buffers, multiplexer, divider")
    L += ["Vdd vdd 0 {vdd}"]
    L += ring_like_sources(c, vctrl, nets, CLK_F, lambda k: k / 24.0)
    for k in range(24):
        L += [inst(c, f"Xpb{k}", "phbuf", {"in": f"r{k}", "out": f"b{k}", VDD: "vdd", VSS: "0"})]
        L += fabric_load(f"b{k}", f"fo{k}")
    for i in range(5):
        lv = [(0.0, 0.0)] + [(t0 + (CLK_DWELL * k) * T + k * T / 24 + 0.7 * T,
                              c.vdd * ((k >> i) & 1)) for k in range(1, 24)]
        L += [f"Vs{i} s{i}s 0 {pwl_levels(lv)}", f"Rs{i} s{i}s s{i} 1k"]
    L += [inst(c, "Xmux", "pmux", dict({f"in{k}": f"b{k}" for k in range(24)},
                                        **{f"s{i}": f"s{i}" for i in range(5)},
                                        clk="ck", out="mo", vdd="vdd", vss="0")),
          "Xc1 0 vdd mo cka INVx1_ASAP7_75t_R", "Xc2 0 vdd cka ck INVx1_ASAP7_75t_R",
          "Vhi hi 0 {vdd}", "Rh hi h 1k", "Vlo lo 0 0", "Rl lo l 1k",
          inst(c, "Xdiv", "div", {"in": "mo", "n0": "l", "n1": "l", "n2": "l", "n3": "h",
                                  "out": "fb", VDD: "vdd", VSS: "0"}),
          "Xl1 0 vdd fb fl1 INVx1_ASAP7_75t_R", "Xl2 0 vdd fb fl2 INVx1_ASAP7_75t_R",
          "Vfe fes 0 {vdd}", "Rfe fes fen 1k",
          inst(c, "Xfc", "fcnt", {"in": "b0", "en": "fen", "q": "fq", VDD: "vdd", VSS: "0"}),
          "Xfl 0 vdd fq fql INVx1_ASAP7_75t_R"]
    # from initial conditions (an operating point of the latches failed at ff): every latch's
    # recipe, the phase buffers' bias, the sources' start values, muxo low
    m, a = 0.5 * (c.vdd + vctrl), 0.5 * (c.vdd - vctrl)
    w = []
    for k in range(24):
        w += phbuf_ic(f"xpb{k}", f"r{k}", m + a * math.sin(-2 * math.pi * k / 24), c.vdd)
    w += ["v(mo)=0", f"v(cka)={c.vdd:.4g}", "v(ck)=0", "v(fb)=0"]
    v = c.vdd                               # fcnt (fcnt.sp's header): q = r = 0, en latched high,
    w += ["v(fq)=0", f"v(xfc.qn)={v:.4g}", "v(xfc.m1)=0", f"v(xfc.m1b)={v:.4g}", "v(xfc.r)=0",
          f"v(xfc.rn)={v:.4g}", "v(xfc.m2)=0", f"v(xfc.m2b)={v:.4g}", f"v(xfc.l)={v:.4g}",
          "v(xfc.lb)=0", f"v(xfc.inb)={v:.4g}", "v(xfc.ind)=0", f"v(xfc.gckb)={v:.4g}",
          "v(xfc.gck)=0", f"v(fen)={v:.4g}"]      # its clock with b0 low
    L += [".ic " + " ".join(w[k:k + 8]) for k in range(0, len(w), 8)]
    L += pmux_ic("xmux", c.vdd, 0, uic=True) + div_ic("xdiv", "fb", c.vdd, 1, uic=True)
    for n in nets + [f"b{k}" for k in range(24)] + ["s0", "s1", "s2", "s3", "s4", "mo", "cka",
                                                    "ck", "h", "l", "fb", "fl1", "fl2", "fen",
                                                    "fq", "fql"]:
        L.append(f"Cw_{n} {n} 0 {{cwire}}")
    L += control(tstop, step or CLK_STEP, out, ["v(r0)", "v(b0)", "v(mo)", "v(fb)", "v(fq)"]
                 + [f"v(b{k})" for k in range(1, 24)], uic=True)
    return "\n".join(L) + "\n", t0, T


def deck_div(c, vctrl, out, step=None):
    """The divider's ratios: one ring-like 3.0 GHz phase through a phase buffer (with its fabric
    driver's input as load) into the divider (fb loaded by two kit inverters). Started at count
    1 (div.sp's recipe), it loads at the first input edge; its ratio code steps 8, 9, .., 12,
    each set in the middle of the output period before the one that takes it, so that each
    ratio is counted over one whole output period."""
    T = 1.0 / CLK_F
    t0 = SRC_TD - T                         # the buffered phase rises from the source's first
                                            # cycle on: input edge number L comes near
                                            # SRC_TD + (L - 1) T
    loads = div_loads()
    tstop = t0 + (loads[-1] + 3) * T
    L = deck_head(c, "divider ratios 8 .. 12 at 3.0 GHz")
    L += ["Vdd vdd 0 {vdd}"]
    L += ring_like_sources(c, vctrl, ["r0"], CLK_F, lambda k: 0.0)
    L += [inst(c, "Xpb", "phbuf", {"in": "r0", "out": "b0", VDD: "vdd", VSS: "0"})]
    L += fabric_load("b0", "fo0")
    for i in range(4):
        lv = [(0.0, c.vdd * ((DIV_NS[0] >> i) & 1))]
        for j in range(1, len(DIV_NS)):
            tl = t0 + loads[j] * T - 0.5 * DIV_NS[j - 1] * T
            lv.append((tl, c.vdd * ((DIV_NS[j] >> i) & 1)))
        L += [f"Vn{i} n{i}s 0 {pwl_levels(lv)}", f"Rn{i} n{i}s n{i} 1k"]
    L += [inst(c, "Xdiv", "div", dict({f"n{i}": f"n{i}" for i in range(4)}, **{"in": "b0"},
                                      out="fb", vdd="vdd", vss="0")),
          "Xl1 0 vdd fb fl1 INVx1_ASAP7_75t_R", "Xl2 0 vdd fb fl2 INVx1_ASAP7_75t_R"]
    # from initial conditions (the latches' operating point failed at ff): the divider's
    # recipe, the phase buffer's bias, the source's start value
    m = 0.5 * (c.vdd + vctrl)
    w = phbuf_ic("xpb", "r0", m, c.vdd) + ["v(b0)=0"]              # the source starts at m
    L += [".ic " + " ".join(w)] + div_ic("xdiv", "fb", c.vdd, 1, uic=True)
    for n in ("r0", "b0", "n0", "n1", "n2", "n3", "fb", "fl1", "fl2"):
        L.append(f"Cw_{n} {n} 0 {{cwire}}")
    L += control(tstop, step or DIV_STEP, out, ["v(b0)", "v(fb)"], uic=True)
    return "\n".join(L) + "\n", t0, T


def div_loads():
    """Output cycles (counted from the clock-path deck's t0) at which the divider loads: the
    first muxo edge, then after each ratio of DIV_NS."""
    out = [1]
    for n in DIV_NS:
        out.append(out[-1] + n)
    return out


def clkpath_figures(d, vdd, vctrl, t0, T):
    """pmux_ps[k] (buffered phase k rising to muxo rising, last edge of code k's dwell), the
    phase buffer's delay (ring-like node 0 crossing its mean rising to b0 rising) and duty, and
    the divider's delay (muxo rising to fb rising)."""
    t = d["time"]
    mo = M.crossings(t, d["v(mo)"], vdd / 2, "rise")
    pm = []
    for k in range(24):
        # code k: set 0.7 T into cycle CLK_DWELL k, taken by the register's next clock, passed
        # from the old phase's next fall: its phase's edges come in the two cycles after
        te = t0 + (CLK_DWELL * k + CLK_DWELL + 1) * T + k * T / 24
        b = M.crossings(t, d[f"v(b{k})"], vdd / 2, "rise")
        bb = b[(b > te - 0.3 * T) & (b < te + 0.7 * T)]
        if bb.size != 1:
            raise ModelError(f"clock path: buffered phase {k}: {bb.size} rising edges where one "
                             "is expected")
        mm = mo[(mo > bb[0]) & (mo < bb[0] + 0.5 * T)]
        if mm.size != 1:
            raise ModelError(f"clock path: selection {k}: no multiplexer edge after its phase")
        pm.append(mm[0] - bb[0])
    m = 0.5 * (vdd + vctrl)
    rr2 = M.crossings(t, d["v(r0)"], m, "rise")
    b0 = M.crossings(t, d["v(b0)"], vdd / 2, "rise")
    b0f = M.crossings(t, d["v(b0)"], vdd / 2, "fall")
    sel = b0 > t0
    dl = [b - rr2[rr2 < b][-1] for b in b0[sel] if np.any(rr2 < b)]
    duty = [(b0f[b0f > b][0] - b) / T for b in b0[sel][:-1] if np.any(b0f > b)]
    fb = M.crossings(t, d["v(fb)"], vdd / 2, "rise")
    fb = fb[fb > t0 + 2 * T]
    if fb.size < 2 or not dl:
        raise ModelError("clock path: too few divider or phase-buffer edges")
    dd = [f - mo[mo < f][-1] for f in fb]
    return {"pmux_ps": [1e12 * x for x in pm], "phbuf_ps": 1e12 * float(np.median(dl)),
            "phbuf_duty": float(np.median(duty)), "div_ps": 1e12 * float(np.median(dd))}


# ---- divider ratios (in the clock-path deck) ----
DIV_NS = (8, 9, 10, 11, 12)
DIV_STEP = 2e-12                            # from initial conditions 3.33 ps aborted at ff


def div_figures(d, vdd, t0, T):
    """The ratio the divider divides by in each output period that DIV_NS[j] starts: the input
    rising edges from one fb rising edge to the next, over the first len(DIV_NS) periods after
    the first load; div_ratios_ok: how many of them equal their N. A slip moves the later
    loads, but each period is still counted in turn."""
    t = d["time"]
    ins = M.crossings(t, d["v(b0)"], vdd / 2, "rise")
    fb = M.crossings(t, d["v(fb)"], vdd / 2, "rise")
    ratios, ok = {}, 0
    for j, n in enumerate(DIV_NS):
        if fb.size < j + 2:
            ratios[n] = 0
            continue
        a, b = fb[j], fb[j + 1]
        ratios[n] = int(np.count_nonzero((ins > a - 0.9 * T) & (ins <= b - 0.9 * T)))
        ok += int(ratios[n] == n)
    return ratios, ok


# =============================================================================================
# the measurements of a corner (plain functions of the corner; the loop bench calls them too)

F_REF = 250e6
INJ_STEP = 4e-12                            # 83 points a cycle at 3 GHz: 5 ps aborted at the
                                            # pulse ("timestep too small") at tt; 3.33 ps ran
                                            # (runs s3d_tt, s3d_ss) at 17 % more CPU
INJ_STEPS = {"ff": 2.5e-12}                 # at ff 3.33 ps aborted (timestep too small at the
                                            # pulse) with the first oscillator; 2.5 ps runs with
                                            # today's (scratch rerun of run s3g_ff's decks: the
                                            # shifts within 0.3 ps of 1.875 ps's where the
                                            # pulses landed alike, 16 % less CPU)
INJ_T_FIRST = 2.5e-9                        # first pulse: the ring settled from its start
INJ_X_GUESS = -0.04                         # where the no-shift point is looked for first (the
                                            # inj bench's 7.5 ps early at 3 GHz, tt)
# pulse plan: the offset change each pulse is placed to bring (half periods, beside the
# ring's own response): 2 at the free period from x_guess + 0.08 (heading for the no-shift
# point from above), a jump of -0.16 and 1 at the free period (heading for it from below),
# then 4 sweeping the half period
INJ_PLAN = [0.0, 0.0, -0.16, 0.0] + [-0.25] * 4
INJ_FIRST_OFF = 0.08
INJ_CODE = 16
# the vctrl window of the ring's fit, by process: where the loop works (the preset levels
# 0.47 .. 0.59 vdd and the lock points at 2.0 and 3.0 GHz) and the rings run (at ff the replica
# bias gives out under about 0.295 V: the oscillator bench's window, doc/osc-design.md)
# the ring decks' vctrl span at each corner: inside the osc bench's usable window (tt 0.20 to
# 0.50, ss 0.21 to 0.45, ff 0.20 to 0.53 V), around where the loop runs: 3.0 GHz (tt band 3 at
# 0.33 V, ss band 0 at 0.25 V, ff band 9 at 0.37 V), 2.0 GHz and the band-search points (0.335,
# 0.300, 0.370 V); doc/osc-design.md, "Frequency, bands and fine range"
VWINS = {"tt": (0.29, 0.42), "ss": (0.23, 0.40), "ff": (0.30, 0.48)}
VWIN = VWINS["tt"]


def vwin(c):
    return VWINS.get(getattr(c, "process", c.name), VWIN)


def v_mid(c):
    lo, hi = vwin(c)
    return 0.5 * (lo + hi)
RING_VPOINTS = 5


def measure_ring(c, vpoints=None):
    """Tuning runs (one a vctrl point, bands stepped), the bit-weighted fit, and the phase
    buffer and fcnt figures from the run nearest 3 GHz. Returns (ring params, figures)."""
    vpoints = list(vpoints or np.linspace(vwin(c)[0], vwin(c)[1], RING_VPOINTS))
    # period estimates that size the windows (no figure depends on them): T = (1 + 0.10 b)
    # T0(v), T0 drawn at or above the typical corner's band-0 periods (241, 266, 297, 333, 376
    # ps at 0.29 .. 0.42 V; band 15 2.29 times band 0: model bench, tt, run s3c_tt), times a
    # slow-process factor
    slow = RING_SLOW.get(getattr(c, "process", c.name), 1.6)
    est = lambda b, v: ((1 + 0.10 * b) * 245e-12 * slow
                        * (1 + 2.6 * (v - 0.29) + 12.0 * (v - 0.29) ** 2))
    jobs, scheds = [], {}
    mid = vpoints[len(vpoints) // 2]
    for i, v in enumerate(vpoints):
        bands = (list(RING_BANDS) + ([RING_CROSS_BAND] if i in (0, len(vpoints) // 2) else [])
                 + ([RING_CHECK_BAND] if v == mid else []))
        sched = ring_schedule(bands, lambda b: est(b, v), slow)
        scheds[i] = (v, sched)
        jobs.append((f"ring{i}", lambda st, v=v, sched=sched, i=i:
                     deck_ring(c, v, sched, f"ring{i}.txt", st), RING_STEP))
    return jobs, scheds


def ring_results(c, scheds):
    pts, check, figs = [], [], None
    for i, (v, sched) in scheds.items():
        d = read_data(c, f"ring{i}.txt", sched[-1][3])
        p = ring_points(d, c.vdd, sched, v)
        pts += [x for x in p if x[0] != RING_CHECK_BAND]
        check += [x for x in p if x[0] == RING_CHECK_BAND]
    params, rep = fit_ring(pts, deg=3, weights="bits")
    chk = [abs(ring_f_hz(params, b, v) / f - 1) for b, v, f in check]
    rep["check_rel_err"] = max(chk) if chk else float("nan")
    rep["points"] = pts + check
    return params, rep


def bisect_ring_v(ring, band, f_hz, lo, hi, steps):
    """vctrl between lo and hi where the fitted ring makes f_hz in `band`, by `steps` halvings
    (the caller has checked that f_hz lies between the frequencies at lo and hi)."""
    falls = ring_f_hz(ring, band, lo) > ring_f_hz(ring, band, hi)
    for _ in range(steps):
        mid = 0.5 * (lo + hi)
        if (ring_f_hz(ring, band, mid) > f_hz) == falls:
            lo = mid
        else:
            hi = mid
    return 0.5 * (lo + hi)


def operating_point(ring, f_target, window=None):
    """(band, vctrl) where the ring makes f_target, in the band that reaches it nearest the
    middle of the window (default: the fit's own vctrl span); ModelError if no band does."""
    if window is None:
        window = tuple(float(np.ravel([ring[k]])[0]) for k in ("ring_vlo_v", "ring_vhi_v"))
    vmid = 0.5 * (window[0] + window[1])
    best = None
    for b in range(16):
        lo, hi = window
        flo, fhi = ring_f_hz(ring, b, lo), ring_f_hz(ring, b, hi)
        if not min(flo, fhi) <= f_target <= max(flo, fhi):
            continue
        v = bisect_ring_v(ring, b, f_target, lo, hi, 60)
        if best is None or abs(v - vmid) < abs(best[1] - vmid):
            best = (b, v)
    if best is None:
        raise ModelError(f"no band reaches {f_target / 1e9:.3f} GHz inside vctrl {window}")
    return best


def inj_point(ring, n):
    """(band, vctrl) of the injection runs at N: the ring's fit's operating point."""
    return operating_point(ring, n * F_REF)


def deck_inj_free(c, band, v, name, step=INJ_STEP):
    """The injection deck with no reference edge: the free ring's period and phase."""
    tstop = INJ_T_FIRST
    return deck_inj(c, band, v, INJ_CODE, [], tstop, step, name + ".txt"), tstop


def inj_plan(n, a0, half, t_pulse):
    """Reference edges of the injection run: pulse centres placed against the free ring's grid
    of crossings a0 + j half (from the same deck's free run) by INJ_PLAN; t_pulse is the delay
    from the reference pin to the pulse centre (DCDL deck, INJ_CODE)."""
    j = math.ceil((INJ_T_FIRST - a0) / half)
    tc = a0 + j * half + (INJ_X_GUESS + INJ_FIRST_OFF) * half
    rises = []
    for k, d in enumerate(INJ_PLAN):
        if k:
            tc += 2 * n * half + d * half
        rises.append(tc - t_pulse)
    tstop = rises[-1] + 2 * n * half - 0.02e-9
    return rises, tstop


def inj_results(c, name, band, v, rises, tstop, n, samp_off_s=None):
    """The injection run's fit; with samp_off_s (the sampler's aperture, s) also the sampler's
    decision at each pulse (pulse_decisions)."""
    d = read_data(c, name + ".txt", tstop)
    t = d["time"]
    diff = d["v(p0)"] - d["v(p12)"]
    zr = M.crossings(t, diff, 0.0, "rise")
    zc = np.sort(np.concatenate([zr, M.crossings(t, diff, 0.0, "fall")]))
    cs, ws = pulse_centres(t, d["v(gb)"], c.vdd, t_from=rises[0] - 0.1e-9)
    if cs.size != len(rises):
        raise ModelError(f"injection N = {n}: {cs.size} pulses at gb for {len(rises)} "
                         "reference edges")
    xs, gs, half = inj_samples(zc, cs, ws)
    decisions = (None if samp_off_s is None else
                 pulse_decisions(t, d["v(samp)"], d["v(q)"], zr, zc, cs, ws, half, samp_off_s,
                                 c.vdd))
    # the no-shift point from the samples around it (the first four head for it from both
    # sides), then the shape over the half period by a Fourier fit, its constant term set so
    # that it passes through that point
    x0 = local_zero(xs, gs, INJ_X_GUESS)
    if x0 is not None:                      # again, from the samples nearest it
        x0 = local_zero(xs, gs, x0, width=0.08) or x0
    a, b, x0_fit, rms = fit_g(xs, gs, kmax=2, near=INJ_X_GUESS if x0 is None else x0)
    if x0 is None:
        x0 = x0_fit
    # the shape through the no-shift point: order 3 where its rising zeros (the lock points a
    # half period) are as many as the samples show, else order 2 if that holds, else order 3
    # with both counts printed (doc/notes/model-inj-fit-order.md)
    zs = sample_rising_changes(xs, gs)
    fits = {k: fit_g_through(xs, gs, x0, k) for k in (3, 2)}
    k = next((k for k in (3, 2) if len(rising_zeros(*fits[k][:2])) == zs), 3)
    a, b, resid = fits[k]
    a, b = list(a), list(b)
    zf = len(rising_zeros(a, b))
    beta = float((g_of(a, b, x0 + 1e-3) - g_of(a, b, x0 - 1e-3)) / 2e-3)
    if beta <= 0:
        raise ModelError(f"injection N = {n}: the fit does not rise through its no-shift point")
    return {"n": n, "band": band, "vctrl": v, "f_hz": 0.5 / half, "a": a, "b": list(b),
            "x0": x0, "x0_fit": x0_fit, "rms": rms, "beta": beta, "order": k, "resid": resid,
            "zeros_fit": zf, "zeros_samples": zs,
            "width_ps": 1e12 * float(np.median(ws)), "xs": xs, "gs": gs, "half": half,
            "decisions": decisions}


KICK_PS = 10000.0                           # ESTIMATE: kick request to the ring in its mode
                                            # (kicksync's hold and release and the rings'
                                            # settling); no bench of this one measures it
SNAP_CQ_PS = 40.0                           # ESTIMATE: phsnap's clock to q (not simulated here)
MODEL_STEP_PS = 10.0
# ESTIMATE of the preset levels while the netlist has no preset generator (pregen): its
# design's fractions of vdd for pre_sel 0 .. 3 (band search, gain low, gain high, between)
VPRE_FRACTIONS = (0.53, 0.47, 0.59, 0.50)


def read_cells(c):
    with open(c.netlist) as f:
        return f.read()


def stage1_jobs(c):
    """The block decks that need nothing from another: ring tuning, DCDL and pgen, PFD and
    pump, pump currents, sampler, clock path. Returns (jobs, context)."""
    rj, scheds = measure_ring(c)
    V_MID = v_mid(c)
    dcdl_txt, dcdl_rises = deck_dcdl(c, V_MID, "dcdl.txt")
    pfd_txt, pref, pfb, trip, trip_high = deck_pfd(c, V_MID, "pfd.txt")
    cp_txt, cp_cols = deck_cp_dc(c, "cpdc")
    pre_txt, pre_tstop = deck_preset(c, V_MID, "preset.txt")
    clk_txt, clk_t0, clk_T = deck_clkpath(c, V_MID, "clk.txt")
    div_txt, div_t0, div_T = deck_div(c, V_MID, "div.txt")
    # the longest first, so that two workers end together
    # the transient decks run again at a smaller step after "timestep too small" (the clock
    # path stopped at ff, -40 C, in a phase buffer's inner node: run s3d_ff)
    clk_job = ("clk", lambda st: deck_clkpath(c, V_MID, "clk.txt", st)[0],
               CLK_STEPS.get(getattr(c, "process", c.name), CLK_STEP))
    div_job = ("div", lambda st: deck_div(c, V_MID, "div.txt", st)[0], DIV_STEP)
    jobs = [clk_job] + rj + [div_job, ("dcdl", dcdl_txt), ("pfd", pfd_txt),
                                      ("samp", deck_sampler(c, 3.0e9, V_MID, "samp.txt")),
                                      ("cpdc", cp_txt), ("preset", pre_txt)]
    if "pregen" in c.ports:
        pg_txt, pg_cols = deck_pregen(c, "pregen.txt")
        jobs.append(("pregen", pg_txt))
    else:
        pg_cols = None
    ctx = {"scheds": scheds, "dcdl_rises": dcdl_rises, "pfd_ref": pref, "pfd_fb": pfb,
           "clk_t0": clk_t0, "clk_T": clk_T, "div_t0": div_t0, "div_T": div_T,
           "trip": trip, "trip_high": trip_high, "cp_cols": cp_cols, "pg_cols": pg_cols,
           "pre_tstop": pre_tstop}
    return jobs, ctx




def div_results(c, ctx):
    """The divider deck's figures: div_ratios (the ratio it divided by, for each N of 8 to 12)
    and div_ratios_ok (how many equal their N)."""
    d = read_data(c, "div.txt", 0)
    ratios, ok = div_figures(d, c.vdd, ctx["div_t0"], ctx["div_T"])
    return {"div_ratios": ratios, "div_ratios_ok": ok}


def pump_results(c, cols):
    """The pump's parameters (cp_v_v, cp_iup_ua, cp_idn_ua by code, cp_leak_na) from the
    cpdc deck's table."""
    cp = read_print_table(os.path.join(c.dir, "cpdc.txt"), cols)
    # ngspice's i(V) flows from the source's + node (the pump's output) to its - node (vctrl):
    # UP sinks (negative), DN sources (positive); the off pump's leakage raises vctrl if positive
    iup, idn = [], []
    codes = pump_codes(c)
    for k in range(4):
        code = k if k in codes else codes[0]            # no code: every code the same pump
        u = [-1e6 * x for x in cp[f"i(vmu{code})"]]
        dd = [1e6 * x for x in cp[f"i(vmd{code})"]]
        if len(u) != len(CP_V):
            raise ModelError(f"pump currents: {len(u)} points, expected {len(CP_V)}")
        if min(u) <= 0 or min(dd) <= 0:
            raise ModelError(f"pump code {code}: currents of the wrong sign: UP {u}, DN {dd} uA")
        iup += u
        idn += dd
    P = {}
    P["cp_v_v"] = list(CP_V)
    P["cp_iup_ua"] = iup
    P["cp_idn_ua"] = idn
    P["cp_leak_na"] = 1e9 * float(cp[f"i(vml{codes[0]})"][1])
    return P


def stage1_results(c, ctx):
    """Figures and parameters from the stage-1 decks."""
    P, F = {}, {}
    ring, rep = ring_results(c, ctx["scheds"])
    P.update(ring)
    F["ring_fit_err_pct"] = 100 * rep["max_rel_err"]
    F["ring_check_err_pct"] = 100 * rep["check_rel_err"]
    F["ring_points"] = rep["points"]
    # DCDL and pgen
    d = read_data(c, "dcdl.txt", ctx["dcdl_rises"][-1])
    rows = dcdl_figures(d, c.vdd, ctx["dcdl_rises"])
    half_row = rows[32] if len(rows) > 32 else None
    rows = rows[:32]
    dl = [1e12 * r["dcdl"] for r in rows]
    P["dcdl_ps"] = dl
    P["refbuf_ps"] = 1e12 * float(np.median([r["refbuf"] for r in rows]))
    P["pgen_centre_ps"] = 1e12 * float(np.median([r["centre"] for r in rows]))
    P["pgen_samp_ps"] = 1e12 * float(np.median([r["samp"] for r in rows]))
    P["pgen_width_ps"] = 1e12 * float(np.median([r["width"] for r in rows]))
    # samp's move with the half-step input: the same code (31) with it high against low
    P["pgen_half_ps"] = (1e12 * (half_row["samp"] - rows[31]["samp"])
                         if half_row is not None and has_port(c, "pgen", "half") else 0.0)
    F["pgen_half_ps"] = P["pgen_half_ps"]
    steps = np.diff(dl)
    F["dcdl_range_ps"] = dl[31] - dl[0]
    F["dcdl_step_max_ps"] = float(steps.max())
    F["dcdl_step_min_ps"] = float(steps.min())
    F["dcdl_monotonic"] = int(np.all(steps > 0))
    # PFD, pump, filter
    d = read_data(c, "pfd.txt", ctx["pfd_ref"][-1])
    pf = pfd_figures(d, c.vdd, ctx["pfd_ref"], ctx["pfd_fb"], ctx["trip"], ctx["trip_high"])
    if not pf["pfd_held"] or not pf["pfd_released"]:
        raise ModelError("PFD: the limiter did not hold until rst_n, or did not release")
    for k in ("pfd_rst_ps", "pfd_det_ps", "pfd_own_ps", "pfd_q0_fc"):
        P[k] = pf[k]
    P.update(preset_figures(read_data(c, "preset.txt", ctx["pre_tstop"])))
    F["pfd_trip_ps"] = pf["pfd_trip_ps"]
    F["pfd_gain"] = pf["pfd_gain"]
    P.update(pump_results(c, ctx["cp_cols"]))
    if ctx["pg_cols"]:
        pg = read_op_values(os.path.join(c.dir, "pregen.txt"), ctx["pg_cols"])
        P["vpre_v"] = [pg[col] for col in ctx["pg_cols"]]
        F["vpre_source"] = "pregen"
    else:
        P["vpre_v"] = [f * c.vdd for f in VPRE_FRACTIONS]
        F["vpre_source"] = "estimate"
    P.update(lpf_from_netlist(read_cells(c), c.rscale, c.cscale, c.cwire))
    # sampler: the coarse sweep (the fine one runs beside the injection decks' free runs)
    d = read_data(c, "samp.txt", 0)
    sf = sampler_figures(d, c.vdd)
    P["samp_off_ps"] = sf["samp_off_ps"]
    P["samp_cq_ps"] = sf["samp_cq_ps"]
    F["samp_coarse_off_ps"] = sf["samp_off_ps"]
    # where the sweep really lay against where it was aimed (the clock's and the input's own
    # delays): the fine sweep is aimed with that correction
    P["info_samp_aim_bias_ps"] = sf["samp_centre_ps"] - 1e12 * SAMP_AIM
    # clock path and divider
    T, t0 = ctx["clk_T"], ctx["clk_t0"]
    d = read_data(c, "clk.txt", 0)
    cf = clkpath_figures(d, c.vdd, v_mid(c), t0, T)
    d["v(q0)"] = d["v(b0)"]                 # fcnt counts buffered phase 0
    bf = buffer_figures(d, c.vdd, t0, d["time"][-1])
    if abs(bf["fcnt_ratio"] - 4) > 0.01:
        raise ModelError(f"fcnt divides by {bf['fcnt_ratio']:.4f}, not 4")
    P["fcnt_ps"] = bf["fcnt_ps"]
    F["fcnt_ratio"] = bf["fcnt_ratio"]
    dv = div_results(c, ctx)
    ratios, ok = dv["div_ratios"], dv["div_ratios_ok"]
    P["pmux_ps"] = cf["pmux_ps"]
    P["phbuf_ps"] = cf["phbuf_ps"]
    P["phbuf_duty"] = cf["phbuf_duty"]
    P["div_ps"] = cf["div_ps"]
    P["div_ratio"] = [ratios.get(n, n) for n in range(16)]
    F["div_ratios_ok"] = ok
    F["div_ratios"] = ratios
    F["pmux_spread_ps"] = max(cf["pmux_ps"]) - min(cf["pmux_ps"])
    # settings and estimates
    P["pmux_setup_ps"], P["pmux_hold_ps"] = 150.0, 50.0       # pmux.sp's header (estimates)
    P["pmux_a_ps"] = P["div_ps"] + 40.0                       # fb, then a flip-flop (estimate)
    P["pmux_b_ps"] = 30.0                                     # bck and the latch (estimate)
    P["snap_cq_ps"] = SNAP_CQ_PS
    P["kick_ps"] = KICK_PS
    P["step_ps"] = MODEL_STEP_PS
    return P, F


def inj_chain(c, P, n, t_pulse):
    """The free run and then the injection run at N, at one step: a "timestep too small" in
    either runs both again at STEP_SHRINK of the step (the free run's grid must be the
    injection run's). Returns the plan (name, band, vctrl, rises, tstop)."""
    band, v = inj_point(P, n)
    step = INJ_STEPS.get(getattr(c, "process", c.name), INJ_STEP)
    for k in range(STEP_RETRIES + 1):
        try:
            txt, tstop0 = deck_inj_free(c, band, v, f"free{n}", step)
            run_deck(c, f"free{n}", txt)
            d = read_data(c, f"free{n}.txt", tstop0)
            diff = d["v(p0)"] - d["v(p12)"]
            zc = np.sort(np.concatenate([M.crossings(d["time"], diff, 0.0, "rise"),
                                         M.crossings(d["time"], diff, 0.0, "fall")]))
            a0, half = free_grid(zc, tstop0)
            rises, tstop = inj_plan(n, a0, half, t_pulse)
            name = f"inj{n}"
            run_deck(c, name, deck_inj(c, band, v, INJ_CODE, rises, tstop, step, name + ".txt"))
            if k:
                RUN_STEP[f"inj{n}"] = step
            return (name, band, v, rises, tstop)
        except ModelError as e:
            if not is_step_failure(e) or k == STEP_RETRIES:
                raise
            step *= STEP_SHRINK
    raise ModelError(f"injection at N = {n}: no step ran")


def stage2(c, P):
    """The injection runs at N = 12 and N = 8 at the ring fit's operating points (each a free
    run of its deck, then the run with pulses placed on it), beside the sampler's fine sweep
    around where its coarse sweep flipped. Returns the plans."""
    t_pulse = 1e-12 * (P["refbuf_ps"] + P["dcdl_ps"][INJ_CODE] + P["pgen_centre_ps"])
    aim = -1e-12 * (P["samp_off_ps"] + P["info_samp_aim_bias_ps"])
    res = run_decks(c, [("inj12", lambda: inj_chain(c, P, 12, t_pulse)),
                        ("inj8", lambda: inj_chain(c, P, 8, t_pulse)),
                        ("sampf", deck_sampler(c, 3.0e9, v_mid(c), "sampf.txt", aim=aim,
                                               sweep=SAMP_FINE))])
    sf = sampler_figures(read_data(c, "sampf.txt", 0), c.vdd)
    P["samp_off_ps"] = sf["samp_off_ps"]
    return {12: res["inj12"], 8: res["inj8"]}


def stage2_results(c, P, plans):
    R = {}
    for n, (name, band, v, rises, tstop) in plans.items():
        R[n] = inj_results(c, name, band, v, rises, tstop, n, 1e-12 * P["samp_off_ps"])
    lo, hi = R[8], R[12]
    P["inj_f_ghz"] = [lo["f_hz"] / 1e9, hi["f_hz"] / 1e9]
    P["inj_k"] = max(len(lo["a"]), len(hi["a"])) - 1
    pad = lambda v: list(v) + [0.0] * (8 - len(v))
    P["inj_a"] = pad(lo["a"]) + pad(hi["a"])
    P["inj_b"] = pad(lo["b"]) + pad(hi["b"])
    P["inj_x0"] = [lo["x0"], hi["x0"]]
    # the sampler with the pulse on: where it reads the crossing's direction (both runs' pulses)
    x, n_cl, n_fr = samp_pulse_window(lo["decisions"] + hi["decisions"])
    P["samp_pulse_x"] = x
    R["samp_pulse"] = {"x": x, "clamped": n_cl, "free": n_fr}
    return R


def measure_pump_pfd(c):
    """The pump's and the PFD's parameters at the corner, from two of the bench's own decks
    (pfd: a transient of the PFD driving the pump; cpdc: the pump's currents by code at three
    vctrl, DC), and the filter read from the netlist: {pfd_rst_ps, pfd_det_ps, pfd_own_ps,
    pfd_q0_fc, cp_v_v, cp_iup_ua, cp_idn_ua, cp_leak_na, lpf_r_ohm, lpf_c1_f, lpf_c2_f}, in
    the parameter file's names (a step_params dict takes them by update). About 25 s of CPU
    at tt, both decks side by side."""
    vm = v_mid(c)
    pfd_txt, pref, pfb, trip, trip_high = deck_pfd(c, vm, "pfd.txt")
    cp_txt, cp_cols = deck_cp_dc(c, "cpdc")
    run_decks(c, [("pfd", pfd_txt), ("cpdc", cp_txt)])
    d = read_data(c, "pfd.txt", pref[-1])
    pf = pfd_figures(d, c.vdd, pref, pfb, trip, trip_high)
    P = {k: pf[k] for k in ("pfd_rst_ps", "pfd_det_ps", "pfd_own_ps", "pfd_q0_fc")}
    P.update(pump_results(c, cp_cols))
    P.update(lpf_from_netlist(read_cells(c), c.rscale, c.cscale, c.cwire))
    return P


class DividerStop(Exception):
    """The divider does not divide by every ratio of 8 to 12: the block stage's figures (F)."""

    def __init__(self, F):
        super().__init__("divider ratios " + ", ".join(f"{n}: {r}" for n, r in F["div_ratios"].items()))
        self.F = F


def measure_corner(c, log=print):
    """Every block measurement and fit of the corner: (params, figures, injection results).
    The loop bench calls this (or the stage functions) at its own corner. Raises DividerStop
    after the divider's deck when the divider misses a ratio of 8 to 12: the injection fits and
    the model's runs rest on the loop dividing by N, so nothing after it would describe this
    loop (the row divider_ratios fails on the figure printed). The divider's deck runs first,
    alone, so that a slip stops the bench before the other block decks (the divider fault's
    reruns in signoff's faults check then cost that one deck a corner, not the block stage)."""
    jobs, ctx = stage1_jobs(c)
    first = [j for j in jobs if j[0] == "div"]
    run_decks(c, first)
    F = div_results(c, ctx)
    if F["div_ratios_ok"] < len(DIV_NS):
        raise DividerStop(F)
    run_decks(c, [j for j in jobs if j[0] != "div"])
    P, F = stage1_results(c, ctx)
    log(f"# stage 1 (blocks) done: cpu {cpu_seconds():.0f} s")
    plans = stage2(c, P)
    R = stage2_results(c, P, plans)
    log(f"# stage 2 (injection) done: cpu {cpu_seconds():.0f} s")
    return P, F, R


# =============================================================================================
# the model runs (the RTL as the logic)

VERILATOR_FLAGS = ["--binary", "--timing", "-j", "2", "-Wno-fatal", "-Wno-lint", "-Wno-style",
                   "--top-module", "sucil_model"]
MODEL_SV = ["model/sucil_refgen.sv", "model/sucil_plant.sv", "model/sucil_model.sv"]
COLD_ORDERS = range(9)                      # the right port map, the 7 wrong ones, all in phase
LOSS_FRACS = [k / 8 for k in range(8)]      # where in the reference period a loss starts
RELOCK_WATCH_NS = 1500.0                    # a loss's watch: a relock not within it counts at it
TRIM_US = 20.0                              # the relock runs: the background trim acts this long
                                            # after lock before the codes are held (a step at most
                                            # every 512 ns: from code 31 to 0 in 16 us)
R5_POINTS = 24                              # target positions over one output period: one in
                                            # each coarse step, half a step from its edges
MODEL_TIMEOUT_S = 300


def rtl_files():
    d = os.path.join(ROOT, "rtl")
    files = sorted(f for f in os.listdir(d) if f.endswith(".sv")) if os.path.isdir(d) else []
    if "sucil_ctrl.sv" not in files:
        raise ModelError("rtl/sucil_ctrl.sv (the logic) is missing: the model runs need it")
    return [os.path.join("rtl", f) for f in files]


def verilator_build(obj, name, args, log, what):
    """Run Verilator (VERILATOR_FLAGS, then args) into the folder obj, making the binary `name`;
    its output goes to the file log. Returns the binary's path; a missing Verilator, a failed
    build or a missing binary raises ModelError naming `what`."""
    cmd = ["verilator"] + VERILATOR_FLAGS + ["-Mdir", obj, "-o", name] + args
    with open(log, "w") as lf:
        try:
            rc = subprocess.run(cmd, cwd=ROOT, stdout=lf, stderr=subprocess.STDOUT,
                                timeout=MODEL_TIMEOUT_S).returncode
        except FileNotFoundError:
            raise ModelError("verilator is not installed") from None
    exe = os.path.join(obj, name)
    if rc != 0 or not os.path.isfile(exe):
        raise ModelError(f"{what}'s Verilator build failed (see {log})")
    return exe


def build_model(c):
    """Verilator build of the model with the RTL, in the run folder; the binary's path."""
    return verilator_build(os.path.join(c.dir, "vmodel_obj"), "vmodel",
                           ["+define+SUCIL_RTL"] + rtl_files() + MODEL_SV,
                           os.path.join(c.dir, "verilator.log"), "the model")


def run_model(exe, params, args, name, wd):
    """One model run; {figure: value} of its 'name = value' lines. A run that exits non-zero,
    prints an error, or leaves a line unread fails."""
    log = os.path.join(wd, name + ".log")
    cmd = [exe, f"+params={params}"] + [f"+{a}" for a in args]
    with open(log, "w") as lf:
        try:
            rc = subprocess.run(cmd, cwd=wd, stdout=lf, stderr=subprocess.STDOUT,
                                timeout=MODEL_TIMEOUT_S).returncode
        except subprocess.TimeoutExpired:
            raise ModelError(f"model run {name} timed out") from None
    text = open(log).read()
    if rc != 0 or re.search(r"%Error|%Fatal|Assertion failed", text):
        raise ModelError(f"model run {name} failed (see {log})")
    return parse_figures(text, log)


def parse_figures(text, where):
    """{name: float} from 'name = value' lines; any other line that is not Verilator's own
    report ('- ...'), a trace line ('edge ...') or a probe line ('probe ...') fails."""
    out = {}
    for line in text.splitlines():
        s = line.strip()
        if not s or s.startswith("- ") or s.startswith("edge ") or s.startswith("probe "):
            continue
        m = re.fullmatch(r"([a-z_0-9]+) = (\S+)", s)
        if not m:
            raise ModelError(f"{where}: unread line {s!r}")
        try:
            out[m.group(1)] = float(m.group(2))
        except ValueError:
            raise ModelError(f"{where}: unreadable value in {s!r}") from None
    return out


def run_models(exe, params, runs, wd, jobs=JOBS):
    """runs: [(name, args)] -> {name: figures}, at most `jobs` at once."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as ex:
        futs = {n: ex.submit(run_model, exe, params, a, n, wd) for n, a in runs}
        return {n: f.result() for n, f in futs.items()}


def worst(values, key=abs):
    """The value of largest key(value); the list must not be empty."""
    values = list(values)
    if not values:
        raise ModelError("no value to take the worst of")
    return max(values, key=key)


def cold_runs():
    return [(f"cold_n{n}_o{o}", ["logic=rtl", "scenario=cold", f"n={n}",
                                 f"seed={1 + 9 * (n - 8) + o}", f"order={o}"])
            for n in range(8, 13) for o in COLD_ORDERS]


def relock_runs():
    fr = ",".join(f"{f:.4f}" for f in LOSS_FRACS)
    runs = [(f"relock_n{n}", ["logic=rtl", "scenario=relock", f"n={n}", f"seed={50 + n}",
                              "loss=20", f"watch={RELOCK_WATCH_NS:g}", f"loss_fracs={fr}",
                              f"trim_us={TRIM_US:g}"])
            for n in range(8, 13)]
    runs.append(("loss1us_n12", ["logic=rtl", "scenario=relock", "n=12", "seed=77",
                                 "loss=1000", "watch=3000", "loss_fracs=0.3",
                                 f"trim_us={TRIM_US:g}"]))
    return runs


def r5_runs():
    out = []
    for n in (8, 12):
        tp = 1e12 / (n * F_REF)
        for k in range(R5_POINTS):
            out.append((f"r5_n{n}_k{k}", ["logic=rtl", "scenario=cold", f"n={n}",
                                          f"seed={200 + k}", "order=0",
                                          f"fb_extra={(k + 0.5) * tp / R5_POINTS:.4f}"]))
    return out


COLD_TIMEOUT_NS = 6000.0                    # the model top's wait for lock (cold_start)


def cold_figures(res):
    """cold_start_us: the longest time to lock over the runs (a run that did not lock, or ended
    in cal_fail, counts at the time-out); cold_start_fails: runs that did not lock."""
    ts = [r["cold_start_ns"] if r.get("cold_start_ok", 0) == 1 else COLD_TIMEOUT_NS
          for r in res.values()]
    fails = sum(1 for r in res.values() if r.get("cold_start_ok", 0) != 1)
    return {"cold_start_us": worst(ts) / 1e3, "cold_start_fails": fails}


def relock_figures(res):
    """relock_ns: the worst over the runs and over where the loss started; a loss after which
    the phase did not settle within the watch counts at the watch."""
    vals, fails = [], 0
    for name, r in res.items():
        if name.startswith("loss1us"):
            continue
        if r.get("cold_start_ok", 0) != 1:          # no lock to lose: counts at the watch
            vals.append(RELOCK_WATCH_NS)
            fails += 1
            continue
        k = [key for key in r if key.startswith("relock_ns_f")]
        if len(k) != len(LOSS_FRACS):
            raise ModelError(f"{name}: {len(k)} relock figures for {len(LOSS_FRACS)} losses")
        vals += [r[x] for x in k]
    return {"relock_ns": worst(vals), "relock_fails": fails}


def trim_figures(res):
    """After the background trim has acted TRIM_US in lock (the relock runs at N = 8 .. 12):
    trim_inj_err_ps, the largest |pulse centre - no-shift point|; trim_code_move, the largest
    change of the DCDL code since lock; trim_ends, runs whose trim asked to pass an end of the
    range. Absent from a run that did not lock (the row then gets no value)."""
    rs = [r for name, r in res.items() if name.startswith("relock_n")]
    if not rs or any(r.get("cold_start_ok", 0) != 1 for r in rs):
        return {}
    for r in rs:
        for k in ("trim_inj_off_ps", "trim_dcdl_lock", "trim_dcdl_end", "trim_end"):
            if k not in r:
                raise ModelError(f"a relock run printed no {k}")
    return {"trim_inj_err_ps": max(abs(r["trim_inj_off_ps"]) for r in rs),
            "trim_code_move": max(abs(r["trim_dcdl_end"] - r["trim_dcdl_lock"]) for r in rs),
            "trim_ends": sum(int(r["trim_end"]) for r in rs)}


def loop_bw(P, band, vctrl, code, n=12):
    """Unity-gain frequency (MHz) and phase margin (degrees) of the pump-only loop with the
    filter as built (R, C1, C2 of the parameter file), the pump's current for `code` at vctrl
    (mean of UP and DN) and the ring's gain from the fit at (band, vctrl):
      L(s) = Icp / (2 pi) * Z(s) * 2 pi Kv / s / N,
      Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2)))."""
    r, c1, c2 = (float(np.ravel([P[k]])[0]) for k in ("lpf_r_ohm", "lpf_c1_f", "lpf_c2_f"))
    cv = list(P["cp_v_v"])
    # the plant's quadratic through the three measured points
    iu = np.polyval(np.polyfit(cv, P["cp_iup_ua"][3 * code:3 * code + 3], 2), vctrl) * 1e-6
    idn = np.polyval(np.polyfit(cv, P["cp_idn_ua"][3 * code:3 * code + 3], 2), vctrl) * 1e-6
    icp = 0.5 * (iu + idn)
    dv = 1e-3
    kv = abs(ring_f_hz(P, band, vctrl + dv) - ring_f_hz(P, band, vctrl - dv)) / (2 * dv)
    bw, pm = loop_bw_of(icp, kv, r, c1, c2, n)
    return bw, pm, icp, kv


COUNT_ERR = (-1, 0, 1)               # the gain count one low, as read, one high (a count is good to
                                    # one: design review R15)
LOOP_BW_SPEC_MHZ = 5.0              # the specification's bandwidth: the worst case lies farthest
                                    # from it, as a ratio


def count_bw_figures(cold, bw_at, n=12, rule=None):
    """The loop's bandwidth at the pump code that the logic picks, over the count's error: for
    each cold start at N = n, the code that the logic's rule gives at the gain count G it read
    and at G - 1 and G + 1, and bw_at(band, vctrl, code) in MHz at the start's band and vctrl at
    its end. Returns ({loop_bw_count_mhz: the bandwidth farthest from 5 MHz as a ratio,
    loop_bw_count_lo_mhz, loop_bw_count_hi_mhz}, a line naming the worst case); ({}, a line)
    when a start did not lock. A start whose code differs from the rule's at its own G (the
    rule is not the RTL's), or that printed no G, band, vctrl or code, fails. rule(G, n): the
    logic's rule, by default as the loop bench holds it (scripts/sucil.py, logic_icp)."""
    if rule is None:
        from sucil import logic_icp as rule
    runs = sorted((k, r) for k, r in cold.items() if k.startswith(f"cold_n{n}_"))
    if not runs:
        raise ModelError(f"no cold start at N = {n}")
    if any(r.get("cold_start_ok", 0) != 1 for _, r in runs):
        return {}, f"a cold start at N = {n} did not lock: no value"
    cases = []
    for name, r in runs:
        for key in ("gain_g", "band_end", "vctrl_end_v", "icp_end"):
            if key not in r:
                raise ModelError(f"{name} printed no {key}")
        g = int(r["gain_g"])
        if rule(g, n) != int(r["icp_end"]):
            raise ModelError(f"{name}: the logic set code {int(r['icp_end'])} at G = {g}, the "
                             f"rule gives {rule(g, n)}")
        for d in COUNT_ERR:
            code = rule(max(g + d, 0), n)
            bw = bw_at(int(r["band_end"]), r["vctrl_end_v"], code)
            cases.append((bw, name, g, g + d, code))
    w = max(cases, key=lambda c: abs(math.log(c[0] / LOOP_BW_SPEC_MHZ)))
    bws = [c[0] for c in cases]
    return ({"loop_bw_count_mhz": w[0], "loop_bw_count_lo_mhz": min(bws),
             "loop_bw_count_hi_mhz": max(bws)},
            f"{w[1]}: G read {w[2]}, at G = {w[3]} code {w[4]}")


def loop_bw_of(icp, kv, r, c1, c2, n):
    """(unity-gain frequency in MHz, phase margin in degrees) of L(s) above; icp in A, kv in
    Hz/V (a magnitude), r in ohm, c1 and c2 in F."""
    for name, x in (("icp", icp), ("kv", kv), ("r", r), ("c1", c1), ("c2", c2), ("n", n)):
        if not (isinstance(x, (int, float, np.floating)) and math.isfinite(x) and x > 0):
            raise ModelError(f"loop gain: {name} must be a positive number, got {x!r}")
    cs = c1 * c2 / (c1 + c2)

    def L(w):
        s = 1j * w
        z = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * cs))
        return icp / (2 * math.pi) * z * 2 * math.pi * kv / s / n

    lo, hi = 2 * math.pi * 1e4, 2 * math.pi * 1e9
    if not abs(L(lo)) > 1 > abs(L(hi)):
        raise ModelError("loop gain: no unity crossing between 10 kHz and 1 GHz")
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        if abs(L(mid)) > 1:
            lo = mid
        else:
            hi = mid
    wc = math.sqrt(lo * hi)
    pm = 180 + math.degrees(np.angle(L(wc)))
    return wc / (2 * math.pi) / 1e6, pm


# =============================================================================================
# the model's response to a reference phase step from a given start (the loop bench's
# model_agreement: the same two steps as its transistor runs, from the same start)

STEP_REF_PS = 25.0                          # the loop bench's step: the reference this much later
STEP_EDGES = 20                             # reference edges whose phase error is compared
STEP_LAST = 10                              # the settled timing: the mean of the last edges
STEP_TREF_PS = 1e12 / F_REF


def build_step_model(wd):
    """Verilator build of the model with held codes (no RTL) in wd; the binary's path. About
    20 s of CPU and 11 s of wall (two compiler jobs)."""
    obj = os.path.join(os.path.abspath(wd), "vstep_obj")
    os.makedirs(obj, exist_ok=True)
    return verilator_build(obj, "vstep", list(MODEL_SV), os.path.join(obj, "verilator.log"),
                           "the step model")


def step_params(n, f_hz, kv_hz_v, v0, xfer, x_bal_s, icp_up_a, icp_dn_a, lpf,
                pfd_rst_s=50e-12, pfd_q0_c=0.0, leak_a=0.0, kv2_hz_v2=0.0, delays=None):
    """A parameter file's values for the step runs from figures that a loop bench measures
    itself at its corner (every one at the operating point of the step, with the codes held):

      n          the divider's ratio (8 .. 12)
      f_hz       the ring's frequency at vctrl = v0 in the held band (Hz)
      kv_hz_v    df/dvctrl there (Hz/V, signed: negative where the ring slows as vctrl rises)
      kv2_hz_v2  d2f/dvctrl2 (Hz/V^2; 0: f linear in vctrl)
      v0         that vctrl (V)
      xfer       the injection's phase transfer at f_hz, as scripts/sucil.py's fit_transfer
                 gives it: {c0, a1, b1, a2, b2, x0} in s, the shift (s, later positive) of a
                 pulse centred x s after the nearest stage-1 crossing being
                 c0 + a1 sin 4 pi f x + b1 cos 4 pi f x + a2 sin 8 pi f x + b2 cos 8 pi f x
      x_bal_s    where the pulse centre lies against the ring's nearest stage-1 crossing when
                 the ring sits at the PFD's balance (s, positive after), at the held codes
      icp_up_a, icp_dn_a   the pump's UP and DN currents at the held code (A, magnitudes; a
                 number, or three values at v0 - 0.1, v0, v0 + 0.1 V)
      lpf        (R ohm, C1 F, C2 F) as built at the corner (lpf_from_netlist reads them)
      pfd_rst_s  the PFD's reset pulse (both outputs high at zero offset, s)
      pfd_q0_c   net charge a comparison at zero offset (C, positive: sunk from vctrl)
      leak_a     the pump's leakage into vctrl (A)
      delays     optional {refbuf_ps, dcdl_ps, phbuf_ps, pmux_ps, div_ps}: where the PFD's
                 comparison lies against the pulse in the reference period (defaults near tt)

    The ring's period is the cubic Taylor series of 1/f(v) at v0 inside v0 +- 50 mV (its
    tangent outside; the band terms zero: the band is held); g(x) = shift / (T/2) over x in half periods; the pulse
    centre delay pgen_centre_ps places the pulse x_bal_s after the crossing at the balance with
    selection 0 and DCDL code 0, the codes that step_response runs these parameters at."""
    for name, x in (("n", n), ("f_hz", f_hz), ("v0", v0)):
        if not (isinstance(x, (int, float, np.floating)) and math.isfinite(x) and x > 0):
            raise ModelError(f"step_params: {name} must be a positive number, got {x!r}")
    if not 8 <= n <= 12:
        raise ModelError(f"step_params: n = {n} outside 8 .. 12")
    for name, x in (("kv_hz_v", kv_hz_v), ("x_bal_s", x_bal_s), ("pfd_q0_c", pfd_q0_c),
                    ("leak_a", leak_a), ("kv2_hz_v2", kv2_hz_v2)):
        if not (isinstance(x, (int, float, np.floating)) and math.isfinite(x)):
            raise ModelError(f"step_params: {name} must be a finite number, got {x!r}")
    if kv_hz_v == 0:
        raise ModelError("step_params: kv_hz_v is zero")
    missing = [k for k in ("c0", "a1", "b1", "a2", "b2", "x0") if k not in xfer]
    if missing:
        raise ModelError("step_params: xfer lacks " + ", ".join(missing))
    r, c1, c2 = lpf
    if not all(isinstance(x, (int, float, np.floating)) and x > 0 for x in (r, c1, c2)):
        raise ModelError(f"step_params: lpf must be three positive values, got {lpf!r}")
    cp_v = [v0 - 0.1, v0, v0 + 0.1]

    def three(i, name):
        vals = list(np.ravel([i]).astype(float))
        if len(vals) == 1:
            vals = vals * 3
        if len(vals) != 3 or not all(math.isfinite(x) and x >= 0 for x in vals):
            raise ModelError(f"step_params: {name} must be one or three currents >= 0")
        return [x * 1e6 for x in vals]
    iup, idn = three(icp_up_a, "icp_up_a"), three(icp_dn_a, "icp_dn_a")
    # the ring: 1/f of f(v) = f (1 + a x + b x^2), x = v - v0, a = kv / f, b = kv2 / (2 f),
    # by its Taylor series to x^3 (f and kv exact at v0)
    a1, b2 = kv_hz_v / f_hz, 0.5 * kv2_hz_v2 / f_hz
    if abs(a1) * 0.05 >= 0.5:
        raise ModelError("step_params: kv_hz_v moves f by half or more within 50 mV of v0")
    t0 = 1e12 / f_hz
    ring_p = [t0, -t0 * a1, t0 * (a1 * a1 - b2), t0 * (-a1 ** 3 + 2 * a1 * b2)] + [0.0] * 20
    # the injection: g(x) = 2 f shift(x / (2 f)), x in half periods
    k2 = 2 * f_hz
    a = [k2 * xfer["c0"], k2 * xfer["b1"], k2 * xfer["b2"]] + [0.0] * 5
    b = [0.0, k2 * xfer["a1"], k2 * xfer["a2"]] + [0.0] * 5
    x0 = k2 * xfer["x0"]
    d = {"refbuf_ps": 11.0, "dcdl_ps": 48.0, "phbuf_ps": 43.0, "pmux_ps": 50.0, "div_ps": 35.0}
    if delays:
        unknown = set(delays) - set(d)
        if unknown:
            raise ModelError("step_params: unknown delays " + ", ".join(sorted(unknown)))
        d.update(delays)
    # at the balance port 0 (stage 1's upward crossing, selection 0) crosses
    # refbuf - phbuf - pmux - div after the reference pin's edge; the pulse centre comes
    # refbuf + dcdl + pgen_centre after it: pgen_centre places it x_bal after that crossing,
    # whole half periods later so that it follows the DCDL (>= 20 ps)
    half_ps = 0.5e12 / f_hz
    base = d["dcdl_ps"] + d["phbuf_ps"] + d["pmux_ps"] + d["div_ps"]
    centre = x_bal_s * 1e12 - base
    centre += half_ps * math.ceil((20.0 - centre) / half_ps)
    f_ghz = f_hz / 1e9
    P = {
        "step_ps": 10.0, "refbuf_ps": d["refbuf_ps"], "dcdl_ps": [d["dcdl_ps"]] * 32,
        "pgen_centre_ps": centre, "pgen_samp_ps": centre, "pgen_half_ps": 0.0,
        "pgen_width_ps": 80.0, "phbuf_ps": d["phbuf_ps"], "phbuf_duty": 0.5,
        "pmux_ps": [d["pmux_ps"]] * 24, "pmux_setup_ps": 150.0, "pmux_hold_ps": 50.0,
        "pmux_a_ps": 80.0, "pmux_b_ps": 69.0, "div_ps": d["div_ps"],
        "div_ratio": list(range(16)), "fcnt_ps": 45.0, "samp_off_ps": 0.0,
        "samp_cq_ps": 70.0, "snap_cq_ps": SNAP_CQ_PS, "pfd_rst_ps": pfd_rst_s * 1e12,
        "samp_pulse_x": 0.0,                # the step runs hold the codes: no decision is read
        "pfd_det_ps": 1e6, "pfd_own_ps": 40.0, "pfd_q0_fc": pfd_q0_c * 1e15,
        "cp_v_v": cp_v, "cp_iup_ua": iup * 4, "cp_idn_ua": idn * 4, "cp_leak_na": leak_a * 1e9,
        "lpf_r_ohm": r, "lpf_c1_f": c1, "lpf_c2_f": c2, "lpf_pre_tau_ps": 1000.0,
        "vpre_v": [v0] * 4, "ring_vmid_v": v0, "ring_vlo_v": v0 - 0.05, "ring_vhi_v": v0 + 0.05,
        "ring_p_ps": ring_p, "inj_f_ghz": [f_ghz - 0.5, f_ghz + 0.5], "inj_a": a + a,
        "inj_b": b + b, "inj_k": 2, "inj_x0": [x0, x0], "kick_ps": KICK_PS,
        "info_step_codes": [0, 0],
    }
    return P


def _step_args(P, start, inj, refstep_ps, edges):
    """The model's plusargs for one step run (held codes) and the start as used."""
    need = ("n", "band", "sel", "dcdl", "icp", "err_ps")
    st = dict(start)
    codes = P.get("info_step_codes")
    if codes is not None:                       # step_params' values: selection 0, code 0
        for k, v in zip(("sel", "dcdl"), list(np.ravel([codes]))):
            if st.setdefault(k, int(v)) != int(v):
                raise ModelError(f"step_response: these parameters run at {k} = {int(v)}, "
                                 f"the start gives {st[k]}")
    missing = [k for k in need if k not in st]
    if "vctrl" not in st and "f_hz" not in st:
        missing.append("vctrl (or f_hz)")
    if missing:
        raise ModelError("step_response: the start lacks " + ", ".join(missing))
    n = int(st["n"])
    if not 8 <= n <= 12:
        raise ModelError(f"step_response: n = {n} outside 8 .. 12")
    for k in ("band", "sel", "dcdl", "icp"):
        hi = {"band": 15, "sel": 23, "dcdl": 31, "icp": 3}[k]
        if not (float(st[k]) == int(st[k]) and 0 <= int(st[k]) <= hi):
            raise ModelError(f"step_response: {k} = {st[k]!r} outside 0 .. {hi}")
    if not (math.isfinite(refstep_ps) and 0 < abs(refstep_ps) < STEP_TREF_PS / 4):
        raise ModelError(f"step_response: refstep_ps = {refstep_ps!r}: a step of a few ps to "
                         "a quarter of a reference period")
    if not (isinstance(edges, int) and STEP_LAST < edges <= 200):
        raise ModelError(f"step_response: edges = {edges!r} ({STEP_LAST + 1} .. 200)")
    if "vctrl" in st:
        v = float(st["vctrl"])
    else:                                        # the vctrl at which the model's ring makes f_hz
        v = ring_v_for_f(P, int(st["band"]), float(st["f_hz"]))
    st["vctrl"] = v
    for k in ("vctrl", "err_ps") + (("v1",) if "v1" in st else ()):
        if not math.isfinite(float(st[k])):
            raise ModelError(f"step_response: {k} = {st[k]!r} is not a number")
    if not abs(float(st["err_ps"])) < 0.5e12 / (n * F_REF):
        raise ModelError("step_response: err_ps must lie within half an output period")
    t0 = STEP_TREF_PS
    args = ["logic=held", "scenario=step", f"n={n}", f"band={int(st['band'])}",
            f"sel={int(st['sel'])}", f"dcdl={int(st['dcdl'])}", f"icp={int(st['icp'])}",
            f"cp={int(st.get('cp', 1))}", f"inj={1 if inj else 0}", f"lim={int(st.get('lim', 0))}",
            f"vctrl={v:.9f}", f"err={float(st['err_ps']):.6f}", f"refstep={refstep_ps:.6f}",
            "refstep_at=0", f"tref={STEP_TREF_PS:.6f}", f"t0={t0:.6f}", f"probe={edges}",
            f"tstop={(t0 + refstep_ps + edges * STEP_TREF_PS) * 1e-3 + 1.0:.6f}", "trace=1"]
    if "v1" in st:
        args.append(f"v1={float(st['v1']):.9f}")
    return args, st


def ring_v_for_f(P, band, f_hz):
    """vctrl (V) at which the model's ring makes f_hz in `band`, within 0.1 V of its fit's
    window (bisection); ModelError if it does not reach it there."""
    lo = float(np.ravel([P["ring_vlo_v"]])[0]) - 0.1
    hi = float(np.ravel([P["ring_vhi_v"]])[0]) + 0.1
    flo, fhi = ring_f_hz(P, band, lo), ring_f_hz(P, band, hi)
    if not min(flo, fhi) <= f_hz <= max(flo, fhi):
        raise ModelError(f"step_response: band {band} does not make {f_hz / 1e9:.4f} GHz "
                         f"between {lo:.3f} and {hi:.3f} V")
    return bisect_ring_v(P, band, f_hz, lo, hi, 80)


def step_figures(probes, n, refstep_ps, f_ref=F_REF):
    """The loop bench's figures of a step from the model's probes [(k, t_ps, phase_cycles,
    vctrl_v, f_ghz)] (half a reference period before each reference edge k = 0, 1, ...):

      u_ps          the output's timing against the reference at each edge (ps, positive
                    later): the wait from the instant to the ring's next crossing, less the
                    whole output periods (1 / (N f_ref)) counted beyond N a reference period
                    since edge 0, as scripts/sucil.py's phase_errors counts them
      settled_ps    u less the mean of its last STEP_LAST (the injection-on form)
      remaining_ps  the step less what the output has caught up since edge 0, refstep - (u -
                    u[0]) (the injection-off form)"""
    if len(probes) <= STEP_LAST:
        raise ModelError(f"step figures: {len(probes)} probes, need more than {STEP_LAST}")
    ks = [p[0] for p in probes]
    if ks != list(range(len(probes))):
        raise ModelError(f"step figures: probes out of order or missing: {ks}")
    t_out = 1e12 / (n * f_ref)
    ph = np.array([p[2] for p in probes], dtype=float)
    f = np.array([p[4] for p in probes], dtype=float) * 1e-3          # cycles per ps
    if np.any(~np.isfinite(ph)) or np.any(f <= 0):
        raise ModelError("step figures: a probe's phase or frequency is not a number")
    j = np.ceil(ph)                                                     # the next crossing
    wait = (j - ph) / f
    u = wait - (j - j[0] - n * np.arange(ph.size)) * t_out
    return {"u_ps": u - u[0], "settled_ps": u - np.mean(u[-STEP_LAST:]),
            "remaining_ps": refstep_ps - (u - u[0]),
            "vctrl_v": np.array([p[3] for p in probes], dtype=float)}


PROBE_LINE = re.compile(r"probe (\d+) (\S+) (\S+) (\S+) (\S+)")
EDGE_LINE = re.compile(r"edge (\d+) " + r" ".join([r"(\S+)"] * 8))


def parse_step_log(text, where, edges):
    """(probes, edges) of a step run's log: every probe line and trace line, each in order;
    a garbled one, a missing one or a value that is not a number fails."""
    probes, trace = [], []
    for line in text.splitlines():
        s = line.strip()
        if s.startswith("probe"):
            m = PROBE_LINE.fullmatch(s)
            if not m:
                raise ModelError(f"{where}: unread probe line {s!r}")
            try:
                vals = [float(x) for x in m.groups()[1:]]
            except ValueError:
                raise ModelError(f"{where}: unreadable probe value in {s!r}") from None
            if not all(math.isfinite(x) for x in vals):
                raise ModelError(f"{where}: a probe value is not a number: {s!r}")
            probes.append((int(m.group(1)), *vals))
        elif s.startswith("edge"):
            m = EDGE_LINE.fullmatch(s)
            if not m:
                raise ModelError(f"{where}: unread trace line {s!r}")
            try:
                trace.append((int(m.group(1)), *[float(x) for x in m.groups()[1:]]))
            except ValueError:
                raise ModelError(f"{where}: unreadable trace value in {s!r}") from None
    if len(probes) != edges:
        raise ModelError(f"{where}: {len(probes)} probe lines, need {edges}")
    return probes, trace


def step_response(P, start, inj, refstep_ps=STEP_REF_PS, edges=STEP_EDGES, wd=None, exe=None,
                  name=None):
    """The model's response to a reference phase step from a given start, the codes held.

    P      the model's parameters: from measure_corner (the block fits of the corner), from
           step_params (a loop bench's own figures), or read_params(file)
    start  {n, band, sel, dcdl, icp, vctrl (V) or f_hz (the ring's frequency at the start:
           the model's vctrl for it is solved), err_ps, v1 (optional, C1's node; default at
           vctrl), cp (1), lim (0)}; err_ps: the ring's timing against the PFD's balance at the
           start (ps, positive late: fb after refi); with step_params' values sel and dcdl
           are 0
    inj    True: injection and pump on; False: injection off, pump on
    The reference moves refstep_ps later from its first edge (the ring starts balanced on the
    unmoved one). Returns step_figures' arrays for the first `edges` edges (u_ps,
    settled_ps, remaining_ps, vctrl_v) and, per edge from the trace, bal_ps (the ring
    against the PFD balance at the edge), inj_off_ps (the last pulse against the no-shift
    point), pfd_err_ps; 'start' (the start as run) and 'log'. exe: a build_step_model binary
    (built in wd when None); wd: the folder for the parameter file and the log."""
    wd = os.path.abspath(wd or ".")
    os.makedirs(wd, exist_ok=True)
    name = name or ("step_inj_on" if inj else "step_inj_off")
    args, st = _step_args(P, start, inj, refstep_ps, edges)
    params = os.path.join(wd, name + "_params.txt")
    write_params(params, P, [f"SUCIL model parameters of the step run {name} (step_response)"])
    exe = exe or build_step_model(wd)
    log = os.path.join(wd, name + ".log")
    with open(log, "w") as lf:
        try:
            rc = subprocess.run([exe, f"+params={params}"] + [f"+{a}" for a in args], cwd=wd,
                                stdout=lf, stderr=subprocess.STDOUT,
                                timeout=MODEL_TIMEOUT_S).returncode
        except subprocess.TimeoutExpired:
            raise ModelError(f"step run {name} timed out") from None
    text = open(log).read()
    if rc != 0 or re.search(r"%Error|%Fatal|%Warning|Assertion failed", text):
        raise ModelError(f"step run {name} failed (see {log})")
    figs = parse_figures(text, log)
    if figs.get("pulses", -1) < 0:
        raise ModelError(f"step run {name}: no closing figures in {log}")
    probes, trace = parse_step_log(text, log, edges)
    out = step_figures(probes, int(st["n"]), refstep_ps)
    tr = trace[:edges]
    if len(tr) < edges:
        raise ModelError(f"step run {name}: {len(tr)} reference edges traced, need {edges}")
    out["bal_ps"] = np.array([e[2] for e in tr])
    out["inj_off_ps"] = np.array([e[6] for e in tr])
    out["pfd_err_ps"] = np.array([e[7] for e in tr])
    out["start"] = st
    out["log"] = log
    return out


def step_pair(P, start_on, start_off=None, refstep_ps=STEP_REF_PS, edges=STEP_EDGES, wd=None):
    """Both steps of the loop bench from one build: {'on': injection and pump on, 'off':
    injection off, pump on (from start_off, default start_on)}, each step_response's dict."""
    wd = os.path.abspath(wd or ".")
    exe = build_step_model(wd)
    return {"on": step_response(P, start_on, True, refstep_ps, edges, wd, exe),
            "off": step_response(P, start_off or start_on, False, refstep_ps, edges, wd, exe)}


def agreement_pct(model_ps, transistor_ps, start_ps):
    """Worst difference between the model's and the transistors' phase errors over the edges
    that both give, as a percentage of the start error |start_ps| (model_agreement's figure)."""
    m = np.asarray(model_ps, dtype=float)
    t = np.asarray(transistor_ps, dtype=float)
    if m.ndim != 1 or m.shape != t.shape or m.size == 0:
        raise ModelError(f"agreement: {m.size} model and {t.size} transistor edges")
    if not (np.all(np.isfinite(m)) and np.all(np.isfinite(t))):
        raise ModelError("agreement: a phase error is not a number")
    if not (math.isfinite(start_ps) and abs(start_ps) > 0):
        raise ModelError(f"agreement: start error {start_ps!r} must be a nonzero number")
    return float(np.max(np.abs(m - t))) / abs(start_ps) * 100.0


# =============================================================================================
# typed-in parameters of the typical corner (the first plant, before the bench measured any)

# Each figure is typed from a recorded bench figure in doc/ (the source beside it), or is an
# estimate where no bench recorded one (marked ESTIMATE). These feed the first plant only; the
# bench `model` measures every one of them at each corner.
TYPED_TT_RING = [
    # (band, vctrl, f_hz): doc/osc-design.md, "Frequency, bands and fine range" (runs S, tt)
    (0, 0.28, 5.546e9), (0, 0.38, 3.135e9), (1, 0.28, 5.033e9), (1, 0.38, 2.825e9),
    (15, 0.28, 1.911e9), (15, 0.38, 1.059e9),
    # doc/osc-design.md, "3.0 GHz operating points" (code 3: 0.32 / 0.34 / 0.36 V)
    (3, 0.32, 3.460e9), (3, 0.34, 3.084e9), (3, 0.36, 2.708e9),
    # the loop bench's operating point (README, loop settled run tt): band 3, 0.344453 V
    (3, 0.344453, 2.999966e9),
]


def typed_tt():
    """(params, header) of the typical corner, typed in from doc/ figures."""
    step_dcdl = 31.445 / 31          # doc: dcdl bench tt, range 31.445 ps, steps 1.011-1.017
    ring, rep = fit_ring(TYPED_TT_RING, deg=3, weights="scaled")
    beta, x0 = 0.323, -7.5 / (0.5e12 / 3.0e9)   # inj bench tt; no-shift point 7.5 ps early (R16)
    a1 = -beta / (2 * math.pi) * math.sin(2 * math.pi * x0)
    b1 = beta / (2 * math.pi) * math.cos(2 * math.pi * x0)
    p = {
        "step_ps": 10.0,
        "refbuf_ps": 12.0,                                  # ESTIMATE: two kit inverters
        "dcdl_ps": [48.903 + c * step_dcdl for c in range(32)],  # dcdl bench tt (doc/injtime)
        "pgen_centre_ps": 55.0,                             # ESTIMATE: start + width / 2
        "pgen_samp_ps": 55.036,                             # pgen bench tt: samp - centre 0.036
        "pgen_half_ps": 0.0,                                # pgen has no half-step input yet
        "pgen_width_ps": 78.65,                             # pgen bench tt
        "phbuf_ps": 48.6, "phbuf_duty": 0.491,              # phbuf bench tt (doc/clkpath)
        "pmux_ps": [49.3] * 24,                             # pmux bench tt mean (spread 0.33)
        "pmux_setup_ps": 150.0, "pmux_hold_ps": 50.0,       # ESTIMATE: pmux.sp header
        "pmux_a_ps": 80.0,                                  # ESTIMATE: pmux.sp header
        "pmux_b_ps": 69.0,                                  # scratch run 59 .. 79 ps (pmux.sp)
        "div_ps": 38.6,                                     # div bench tt
        "div_ratio": list(range(16)),                       # div bench: 8 .. 12 right
        "fcnt_ps": 30.0,                                    # ESTIMATE
        "samp_off_ps": 0.027, "samp_cq_ps": 64.6,           # sampler bench tt
        "samp_pulse_x": 0.1977,                             # model bench tt (run mB_tt)
        "snap_cq_ps": 40.0,                                 # ESTIMATE
        "pfd_rst_ps": 51.3, "pfd_det_ps": 102.1, "pfd_own_ps": 41.5,  # pfd bench tt
        "pfd_q0_fc": 0.085,                                 # pfd bench tt
        "cp_v_v": [0.25, 0.35, 0.45],                       # cp bench tt (no current code yet)
        "cp_iup_ua": [20.35, 20.74, 20.93] * 4,
        "cp_idn_ua": [21.06, 20.77, 20.29] * 4,
        "cp_leak_na": 0.007,
        "lpf_r_ohm": 1030.0, "lpf_c1_f": 128e-12, "lpf_c2_f": 8e-12,  # spice/lpf.sp, tt
        "lpf_pre_tau_ps": 3160.0 / math.log(350.0),         # cp bench tt: 3.16 ns to 1 mV
        "vpre_v": [0.35] * 4,                               # ESTIMATE: no preset levels yet
        "inj_f_ghz": [2.0, 3.0],
        "inj_a": [0.0, a1] + [0.0] * 6 + [0.0, a1] + [0.0] * 6,   # N = 8 taken equal to N = 12
        "inj_b": [0.0, b1] + [0.0] * 6 + [0.0, b1] + [0.0] * 6,
        "inj_k": 1,
        "inj_x0": [x0, x0],
        "kick_ps": 10000.0,                                 # ESTIMATE: kick hold and settling
    }
    p.update(ring)
    header = [
        "SUCIL model parameters, TYPICAL CORNER, TYPED IN from recorded bench figures in doc/",
        "(not measured by the model bench; ESTIMATE marks a figure that no bench recorded).",
        "Generated by: python3 scripts/model.py typed model/params_tt_typed.txt",
        f"ring: fit_ring(deg=3, weights='scaled') over {len(TYPED_TT_RING)} typed points, "
        f"largest residual {rep['max_rel_err'] * 100:.2f} % of f",
        "injection: g(x) = beta/(2 pi) sin 2 pi (x - x0), beta 0.323 (inj bench tt, 80 ps PWL "
        "pulse), x0 = 7.5 ps early (design review R16); N = 8 taken equal",
        "format: model/README.md",
    ]
    return p, header


def model_stage(c, P, path, log=print):
    """The model runs with the RTL: cold starts (N = 8 .. 12, every start port map, seeded
    start phases), relock after 20 ns losses (N = 8 .. 12, LOSS_FRACS), the 1 us loss of case 2,
    the R5 sweep (N = 8 and 12), and the loop's bandwidth at N = 12 (at the first start's codes,
    and over every start and the count's error). Returns the figures."""
    exe = build_model(c)
    wd = os.path.join(c.dir, "model_runs")
    os.makedirs(wd, exist_ok=True)
    F = {}
    cold = run_models(exe, path, cold_runs(), wd)
    F.update(cold_figures(cold))
    F["cold_nudges_max"] = max(int(r.get("nudges", 0)) for r in cold.values())
    F["cold_start_fails_by_n"] = {n: sum(1 for k, r in cold.items() if k.startswith(f"cold_n{n}_")
                                         and r.get("cold_start_ok", 0) != 1) for n in range(8, 13)}
    rl = run_models(exe, path, relock_runs(), wd)
    F.update(relock_figures(rl))
    F.update(trim_figures(rl))
    l1 = rl["loss1us_n12"]
    F["loss1us_relock_ns"] = l1.get("relock_ns_f0", 3000.0)
    F["loss1us_locked"] = l1.get("relock_locked_f0", 0)
    r5 = run_models(exe, path, r5_runs(), wd)
    for n in (8, 12):
        v = [r["lock_inj_off_ps"] for k, r in r5.items() if k.startswith(f"r5_n{n}_")
             and r.get("cold_start_ok", 0) == 1]
        F[f"r5_fails_n{n}"] = sum(1 for k, r in r5.items() if k.startswith(f"r5_n{n}_")
                                  and r.get("cold_start_ok", 0) != 1)
        if v:                                # none locked: the fails count says so
            F[f"r5_residual_ps_n{n}"] = abs(worst(v))
    # the loop's bandwidth with the codes that the logic chose at N = 12
    r12 = [r for k, r in cold.items() if k.startswith("cold_n12_") and r["cold_start_ok"] == 1]
    if r12:
        r = r12[0]
        band, vc, code = int(r["band_end"]), r["vctrl_end_v"], int(r["icp_end"])
        F["lock_inj_off_ps_n12"] = r["lock_inj_off_ps"]
        F["lock_bal_ps_n12"] = r["lock_bal_ps"]
        if "gain_g" in r:
            F["loop_gain_g"] = int(r["gain_g"])          # the count difference R15 read
        F["loop_point"] = "the N = 12 cold start's codes"
    else:
        # no cold start locked at N = 12: the fit's 3.0 GHz point and pump code 0 (the same
        # current at every code while the pump has no code), and the bench says so
        band, vc = operating_point(P, 12 * F_REF)
        code = 0
        F["loop_point"] = "the fit's 3.0 GHz point, pump code 0 (no cold start locked at N = 12)"
    bw, pm, icp, kv = loop_bw(P, band, vc, code)
    cf, F["loop_bw_count_case"] = count_bw_figures(cold, lambda b, v, k: loop_bw(P, b, v, k)[0])
    F.update(cf)
    F.update({"loop_bw_mhz": bw, "loop_pm_deg": pm, "loop_icp_ua": icp * 1e6,
              "loop_kv_ghz_v": kv / 1e9, "loop_icp_code": code, "loop_band": band})
    F["sel_unsafe"] = sum(x.get("sel_unsafe", 0) for d in (cold, rl, r5) for x in d.values())
    F["mux_runts"] = sum(x.get("mux_runts", 0) for d in (cold, rl, r5) for x in d.values())
    log(f"# stage 3 (model runs: {len(cold) + len(rl) + len(r5)}) done: cpu {cpu_seconds():.0f} s")
    return F


def block_lines(F):
    """The block stage's figures, as the bench prints them; a divider that missed a ratio
    stopped the stage after its own deck, and then its figure alone is printed."""
    if "dcdl_range_ps" not in F:
        return [f"div_ratios_ok = {F['div_ratios_ok']}"]
    return [f"dcdl_range_ps = {F['dcdl_range_ps']:.4f}",
           f"dcdl_step_max_ps = {F['dcdl_step_max_ps']:.4f}",
           f"dcdl_monotonic = {F['dcdl_monotonic']}",
           f"div_ratios_ok = {F['div_ratios_ok']}",
           f"pmux_spread_ps = {F['pmux_spread_ps']:.4f}",
           f"fcnt_ratio = {F['fcnt_ratio']:.5f}",
           f"ring_fit_err_pct = {F['ring_fit_err_pct']:.4f}",
           f"ring_check_err_pct = {F['ring_check_err_pct']:.4f}",
           f"pfd_trip_ps = {F['pfd_trip_ps']:.3f}",
           f"pgen_half_ps = {F['pgen_half_ps']:.4f}"]


def figure_lines(F, R):
    out = block_lines(F)
    for n in (12, 8):
        r = R[n]
        out += [f"inj_n{n}_beta = {r['beta']:.4f}",
                f"inj_n{n}_x0_ps = {r['x0'] * r['half'] * 1e12:.4f}",
                f"inj_n{n}_x0_fit_ps = {r['x0_fit'] * r['half'] * 1e12:.4f}",
                f"inj_n{n}_width_ps = {r['width_ps']:.3f}",
                f"inj_n{n}_fit_rms = {r['rms']:.5f}",
                f"inj_n{n}_fit_order = {r['order']}",
                f"inj_n{n}_fit_resid_ps = {r['resid'] * r['half'] * 1e12:.3f}",
                f"inj_n{n}_lock_points = {r['zeros_fit']}",
                f"inj_n{n}_lock_points_samples = {r['zeros_samples']}"]
    sp = R["samp_pulse"]
    out += [f"samp_pulse_x = {sp['x']:.4f}", f"samp_pulse_clamped = {sp['clamped']}",
            f"samp_pulse_free = {sp['free']}"]
    for k in ("cold_start_us", "cold_start_fails", "cold_nudges_max", "relock_ns", "loss1us_relock_ns",
              "loss1us_locked", "r5_residual_ps_n8", "r5_fails_n8", "r5_residual_ps_n12",
              "r5_fails_n12", "lock_inj_off_ps_n12", "lock_bal_ps_n12", "loop_bw_mhz",
              "loop_pm_deg", "loop_icp_ua", "loop_kv_ghz_v", "loop_icp_code", "loop_gain_g",
              "loop_bw_count_mhz", "loop_bw_count_lo_mhz", "loop_bw_count_hi_mhz",
              "loop_band", "trim_inj_err_ps", "trim_code_move", "trim_ends",
              "sel_unsafe", "mux_runts", "relock_fails"):
        if k in F:
            v = F[k]
            out.append(f"{k} = {v:.4f}" if isinstance(v, float) else f"{k} = {v}")
    return out


def bench():
    """The signoff command bench: measure, fit, write the parameter file, run the model."""
    t_wall = time.time()
    try:
        c = Corner()
        P, F, R = measure_corner(c)
        path = os.path.join(c.dir, f"params_{c.name}.txt")
        write_params(path, P, [f"SUCIL model parameters, corner {c.name}: measured by the model "
                               "bench (scripts/model.py, bench model) in this run"])
        F.update(model_stage(c, P, path))
    except DividerStop as e:
        # the divider's figure stands (divider_ratios fails on it); the rows of the other
        # block decks and of the later stages print no value, and signoff fails them for that
        for line in block_lines(e.F):
            print(line)
        print(f"# model bench stopped after its divider deck: {e}; the other block decks, the "
              "injection fits and the model's runs (cold start, relock, bandwidth) were not run",
              flush=True)
        print(f"cpu_s = {cpu_seconds():.1f}")
        return 0
    except (ModelError, M.MeasureError) as e:
        print(f"model bench FAILED: {e}", flush=True)
        print(f"cpu_s = {cpu_seconds():.1f}")
        return 1
    for line in figure_lines(F, R):
        print(line)
    print(f"# loop_bw_mhz at {F['loop_point']}; preset levels: {F['vpre_source']}")
    print(f"# loop_bw_count_mhz, worst of the N = 12 cold starts at G - 1, G and G + 1: "
          f"{F['loop_bw_count_case']}")
    print("# ngspice CPU by run (s): " + ", ".join(f"{k} {v:.1f}" for k, v in RUN_CPU.items()))
    if RUN_STEP:
        print("# runs again at a smaller step after 'timestep too small': "
              + ", ".join(f"{k} {1e12 * v:.3f} ps" for k, v in RUN_STEP.items()))
    print(f"wall_s = {time.time() - t_wall:.1f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv == ["bench"] and os.environ.get("SUCIL_PROBE"):
        for k, v in sorted(os.environ.items()):
            if k.startswith("SIGNOFF"):
                print("#", k, v)
        return 1
    if argv == ["bench"]:
        return bench()
    if len(argv) == 2 and argv[0] == "typed":
        p, header = typed_tt()
        write_params(argv[1], p, header)
        return 0
    print(__doc__)
    return 2


if __name__ == "__main__":
    sys.exit(main())
