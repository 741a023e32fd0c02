#!/usr/bin/env python3
"""SUCIL model bench (signoff command bench `model`): block measurements, fits, model runs.

    python3 scripts/model.py bench          the bench, run by signoff once a corner
    python3 scripts/model.py typed OUT      writes the typical corner's typed-in parameter file

This first part holds the parameter file (its one format, model/README.md) and the ring's fit;
the block measurements and the model runs follow in this file.
"""

import math
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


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
    "ring_vhi_v": 1, "ring_p_ps": 20, "inj_f_ghz": 2, "inj_a": 16, "inj_b": 16, "inj_k": 1,
    "inj_x0": 2, "kick_ps": 1,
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
    if weights == "bits":
        cols = [p for p in powers]
        for bit in range(4):
            on = ((b >> bit) & 1).astype(float)
            cols += [on * p for p in powers]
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
    coef = coef.reshape(nterms, deg + 1)
    terms = np.zeros((5, 4))
    terms[0, :deg + 1] = coef[0]
    if weights == "bits":
        terms[1:, :deg + 1] = coef[1:]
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
    terms = np.zeros((5, 4))
    terms[0, :deg + 1] = c
    for bit in range(4):
        terms[1 + bit, :deg + 1] = (1 << bit) * k * c
    params = {"ring_vmid_v": vmid, "ring_vlo_v": vlo, "ring_vhi_v": vhi,
              "ring_p_ps": terms.reshape(-1).tolist()}
    f_fit = np.array([ring_f_hz(params, bb, vv) for bb, vv in zip(b, v)])
    return params, {"max_rel_err": float(np.max(np.abs(f_fit / f - 1))), "k": k}


def ring_period_ps(params, band, v):
    """The plant's period: each term's polynomial inside [vlo, vhi], its tangent outside."""
    vmid, vlo, vhi = params["ring_vmid_v"], params["ring_vlo_v"], params["ring_vhi_v"]
    vmid, vlo, vhi = (float(np.ravel([a])[0]) for a in (vmid, vlo, vhi))
    p = np.asarray(params["ring_p_ps"], dtype=float).reshape(5, 4)
    ve = min(max(v, vlo), vhi)
    x = ve - vmid
    t = 0.0
    for k in range(5):
        if k > 0 and not (band >> (k - 1)) & 1:
            continue
        c = p[k]
        val = c[0] + x * (c[1] + x * (c[2] + x * c[3]))
        der = c[1] + x * (2 * c[2] + x * 3 * c[3])
        t += val + der * (v - ve)
    return max(t, 10.0)


def ring_f_hz(params, band, v):
    return 1e12 / ring_period_ps(params, band, v)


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


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) == 2 and argv[0] == "typed":
        p, header = typed_tt()
        write_params(argv[1], p, header)
        return 0
    print(__doc__)
    return 2


if __name__ == "__main__":
    sys.exit(main())
