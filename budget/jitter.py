#!/usr/bin/env python3
"""jitter: SUCIL's random-jitter budget at 3.0 GHz, 10 kHz to 40 MHz (signoff command bench).

Every figure this prints is an ESTIMATE: ngspice has no periodic noise analysis and its devices
are silent in a transient, so the jitter is built from simulated sensitivities and small-signal
device noise; it is never the jitter of a noiseless run.

At the corner that signoff gives ($SIGNOFF_HEADER, $SIGNOFF_NETLIST), on transistors:

 1. Ring, in two passes (scripts/model.py's tuning decks): pass 1 steps the bands of RING_BASIS
    at the middle vctrl, and the bit-weighted terms there give every band's frequency; the
    band nearest 3.0 GHz is chosen; pass 2 runs that band at three vctrl points, and the
    quadratic through them gives vctrl at 3.0 GHz and Kvco there.
 2. Impulse sensitivity function (ISF) of the oscillator (tro, repbias, 24 phase buffers) at
    that point: the deck without kicks runs first; then one transient (both at ISF_STEP) with
    N_KICK small charge kicks Q_KICK into the main ring's stage-1 outp (ph0), kick k at phase
    (k + 1/2) / N_KICK of every KICK_SPACING-th period of the first run (kick_times), so the
    kicks sit evenly round the ring's own cycle. Each kick's timing shift s_k is the step in the mean
    crossing time of the three rings' stage-1 differentials, fitted over all crossings (crossings
    within
    SETTLE_PERIODS after a kick are left out), against the same deck run without kicks (which
    takes out the ring's own slow settling); Gamma(x_k) = s_k / Q_KICK, in s/C, positive for a
    later edge. Between samples Gamma is interpolated linearly round the cycle.
 3. Ring device noise: a .noise deck of one stage (dcell with its capbanks, injection-switch
    dummy, phase buffers, coupling capacitors to AC ground) copied at the N_KICK bias points of the
    cycle (the kicks' phases), inputs and outputs held at the transient's voltages; each
    copy's output is
        y_j = Gamma_p(x_j) i(outp) + Gamma_n(x_j) i(outn)          (dtau/dt, dimensionless)
    with Gamma_n(x) = Gamma_p(x + 1/2) (outn is outp half a period later). The timing drift of
    the 12 equal stages has the one-sided density
        S_y(f) = 12 mean_j |y_j(f)|^2                              (1/Hz)
    and the free-running phase noise is S_phi(f) = (2 pi f0)^2 S_y(f) / (2 pi f)^2.
    (Exact for white noise; for flicker the mean of squares bounds the squared mean that sets
    upconversion (Cauchy-Schwarz), so the ring's flicker share is an upper bound.)
    The same deck's .ac runs give the frequency's sensitivity to vctrl and vbn through the ISF,
        K = -f0 12 mean_j Re(y_j / v),
    which, with the replica's dvbn/dvctrl, is checked against the fit's Kvco (KVCO_TOL).
 4. Tracking loop: the pump's noise current with UP and DN both on (.noise on cp), on for the
    PFD's reset time each reference period (measured, duty d = t_rst fref); the filter
    resistor 4 k T R (R from the netlist with rscale); the replica bias's noise at vbn
    (.noise on repbias loading 12 tails). Icp, the filter, the pump's code (the one whose
    bandwidth is nearest 5 MHz at N = 12) from model.py's pump deck and filter reader.
 5. Injection path (reference buffer, DCDL at code INJ_CODE, pulse generator): each node's
    sampled noise sigma_v^2 (.noise integrated, mean of the path's two static states) over its
    slew at vdd/2 in the path's own transient gives the pulse centre's timing variance per
    reference edge, sigma_c^2; white at fref: S_tau = 2 sigma_c^2 / fref.
 6. Injection strength beta at N = 12 (model.py's injection decks, plan and fit, at the band
    and vctrl of step 1): the injection removes beta of the phase error a reference period, a
    rate w_i = -ln(1 - beta) fref.
 7. Reference: -150 dBc/Hz flat at 250 MHz (architecture), times N^2 at the output; printed
    apart.

The output's phase (output radians) obeys, with G(s) = Icp Z(s) Kv / (N s), Z the filter,
D(s) = s (1 + G(s)) + w_i:
    ring (free-running phase)        s / D
    reference (output rad)           (s G + w_i) / D
    injection path timing (out rad)  w_i / D
    pump noise current (A)           2 pi Kv Z(s) / D
    vctrl noise (V)                  2 pi Kv / D      (filter resistor: times its divider)
    vbn noise (V)                    2 pi K_vbn / D
Jitter: sigma_t = sqrt(integral of S_phi from F_LO to F_HI) / (2 pi f0); L(f) = S_phi(f) / 2.

Prints rj_ps (all sources, the reference included), rj_noref_ps, each source's ps rms and
per cent of the variance, the measured parameters, cpu_s. Exits non-zero when a simulation,
a measurement or a fit fails. Decks, logs and phase_noise.csv (the plot's data) stay in the
run folder; nothing is cached.
"""

import math
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import measure as M  # noqa: E402  (scripts/measure.py)
import model as MD  # noqa: E402   (scripts/model.py: decks, runs and fits)

K_B = 1.380649e-23
F_REF = 250e6                  # reference (architecture)
N_DIV = 12                     # 3.0 GHz = 12 x 250 MHz
F0 = N_DIV * F_REF             # the budget's output frequency
F_LO, F_HI = 1e4, 40e6         # integration band (specification)
REF_DBC = -150.0               # reference phase noise, flat, at 250 MHz (architecture)
BW_AIM = 5e6                   # the tracking bandwidth the pump code holds (architecture, R15)
N_STAGES = 12                  # 3 rings x 4 stages, equal by symmetry (mean-phase ISF)
N_KICK = 20                    # kicks across one period (20 to 50: known.md; 24 cost 40 s more)
Q_KICK = 0.2e-15               # 0.2 fC: ~1.5 % of a ring node's charge swing (~35 fF x 0.4 V)
KICK_W = 6e-12                 # triangular kick, 6 ps base: short against the 333 ps period
KICK_SPACING = 2               # whole periods between kicks (plus 1/N_KICK of a period); 3
                               # before (cost and effect: doc/jitter.md)
SETTLE_PERIODS = 1.5           # crossings this long after a kick are left out: the three rings'
                               # mean phase settles within 1.5 to 2 periods of a kick (ff run
                               # jit_ff2, difference against the run without kicks)
T_FIRST = 2.0e-9               # first kick: the ring's start settled (what still drifts, the
                               # run without kicks takes out)
ISF_STEP = 3.0e-12             # 111 points a cycle at 3 GHz (known.md asks 200 for jitter; the
                               # kicked and the reference run share it; cost: doc/jitter.md)
if os.environ.get("JITTER_ISF_HALF") == "1":
    ISF_STEP /= 2              # the halving check (make jitter-isf-half), outside CI
STAGE_GROUPS = N_KICK          # one stage copy a deck: several copies' operating point together
                               # failed at ff, -40 C (each alone converges); a copy alone
                               # costs 0.2 to 0.4 s of CPU, five in one deck 1.4 to 2 s at ss
                               # (doc/notes/jitter-ff-op.md)
KVCO_TOL = 0.35                # |K_isf / K_fit - 1| allowed (a unit slip in Gamma is a factor
                               # of 2 pi, 2 or 1e3 and fails it)
NZ_PTS = 2                     # .noise points a decade, 10 kHz to 40 MHz (white and 1/f:
                               # smooth; interpolated log-log)
C_CS_AC = 40e-15               # a stage's cs node: two 20 fF Cc to other rings' cs (AC ground)
INJ_CODE = MD.INJ_CODE         # DCDL code of the injection path's runs (mid-range)
PATH_STEP = 1e-12              # the path's transient (the DCDL step is about 1 ps)
PATH_T = 4e-9                  # reference period of the path's transient (250 MHz)
RING_VPOINTS = 3               # ring pass 2: the chosen band at 3 vctrl points (a quadratic)
ISF_JOBS = int(os.environ.get("JITTER_JOBS", "2"))  # ngspice processes at once, one thread each
NICE = 10                      # ngspice at nice 10 (beside the loop bench's runs)


class JitterError(RuntimeError):
    """A simulation, a measurement or a fit failed: the bench exits non-zero."""


# =============================================================================================
# conversions (each unit named; tests/test_jitter.py catches a slip of 2, 2 pi or 10 log)

def dbc_from_sphi(s_phi):
    """L(f) in dBc/Hz from the one-sided phase-noise density S_phi (rad^2/Hz): L = S_phi / 2."""
    s = np.asarray(s_phi, dtype=float)
    if np.any(~np.isfinite(s)) or np.any(s <= 0):
        raise JitterError("S_phi must be positive and finite")
    return 10.0 * np.log10(s / 2.0)


def sphi_from_dbc(l_dbc):
    """One-sided S_phi (rad^2/Hz) from L(f) in dBc/Hz."""
    return 2.0 * 10.0 ** (np.asarray(l_dbc, dtype=float) / 10.0)


def rad_to_s(phi_rad, f0):
    """Phase at the output (rad) to time (s): tau = phi / (2 pi f0)."""
    return phi_rad / (2.0 * math.pi * f0)


def integrate_sphi(f, s_phi, f1=F_LO, f2=F_HI):
    """Integral of a one-sided S_phi (rad^2/Hz) from f1 to f2 (rad^2), log-log between the
    given points (exact for power laws), the band inside the points' span."""
    f = np.asarray(f, dtype=float)
    s = np.asarray(s_phi, dtype=float)
    if f.ndim != 1 or f.size < 2 or f.shape != s.shape:
        raise JitterError("integrate_sphi: f and S_phi must be equal 1-D arrays of 2 or more")
    if np.any(np.diff(f) <= 0) or f[0] > f1 * (1 + 1e-9) or f[-1] < f2 * (1 - 1e-9):
        raise JitterError("integrate_sphi: f must rise and span the band")
    if np.any(~np.isfinite(s)) or np.any(s < 0):
        raise JitterError("integrate_sphi: S_phi must be finite and not negative")
    g = np.geomspace(f1, f2, 2001)
    sg = np.exp(np.interp(np.log(g), np.log(f), np.log(np.maximum(s, 1e-300))))
    # exact integral of a power law between neighbouring points
    a = np.log(sg[1:] / sg[:-1]) / np.log(g[1:] / g[:-1])
    seg = np.where(np.abs(a + 1) < 1e-9, sg[:-1] * g[:-1] * np.log(g[1:] / g[:-1]),
                   sg[:-1] * g[:-1] / (a + 1) * ((g[1:] / g[:-1]) ** (a + 1) - 1))
    return float(np.sum(seg))


def jitter_s(f, s_phi, f0=F0, f1=F_LO, f2=F_HI):
    """RMS jitter (s) of a one-sided S_phi (rad^2/Hz at the output) from f1 to f2."""
    return rad_to_s(math.sqrt(integrate_sphi(f, s_phi, f1, f2)), f0)


def sphi_from_drift(f, s_y, f0=F0):
    """Free-running phase noise (rad^2/Hz) from the density S_y (1/Hz) of the timing drift
    rate dtau/dt: S_tau = S_y / (2 pi f)^2, S_phi = (2 pi f0)^2 S_tau."""
    f = np.asarray(f, dtype=float)
    return (2 * math.pi * f0) ** 2 * np.asarray(s_y, dtype=float) / (2 * math.pi * f) ** 2


def sphi_from_edge_jitter(sigma_s, f_ref=F_REF, f0=F0):
    """A white timing error of sigma_s (s rms) on each reference edge, as an output phase
    density (rad^2/Hz, one-sided, flat below f_ref / 2): S_tau = 2 sigma^2 / f_ref."""
    return (2 * math.pi * f0) ** 2 * 2.0 * sigma_s ** 2 / f_ref


def omega_inj(beta, f_ref=F_REF):
    """The injection's correction rate (1/s): a fraction beta of the error removed each
    reference period, (1 - beta)^n = exp(-w_i n / f_ref)."""
    if not 0 < beta < 1:
        raise JitterError(f"injection beta {beta!r} is outside (0, 1)")
    return -math.log(1.0 - beta) * f_ref


# =============================================================================================
# the loop's transfer functions

def z_filter(s, r, c1, c2):
    """Impedance of the loop filter (R in series with C1, C2 across): ohm."""
    return (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))


def transfers(f, p):
    """|H|^2 of each source to the output phase, at frequencies f (Hz). p: kv (Hz/V, a
    magnitude), icp (A), r, c1, c2, n, w_i (1/s), k_vbn (Hz/V, a magnitude)."""
    s = 2j * math.pi * np.asarray(f, dtype=float)
    z = z_filter(s, p["r"], p["c1"], p["c2"])
    g = p["icp"] * z * p["kv"] / (p["n"] * s)
    d = s * (1 + g) + p["w_i"]
    div_r = (1 / (s * p["c2"])) / (p["r"] + 1 / (s * p["c1"]) + 1 / (s * p["c2"]))
    h = {"ring": s / d, "ref": (s * g + p["w_i"]) / d, "inj": p["w_i"] / d,
         "pump": 2 * math.pi * p["kv"] * z / d, "vctrl": 2 * math.pi * p["kv"] / d,
         "filter_r": 2 * math.pi * p["kv"] * div_r / d, "vbn": 2 * math.pi * p["k_vbn"] / d}
    return {k: np.abs(v) ** 2 for k, v in h.items()}


# =============================================================================================
# the ISF from the kicked transient

def isf_from_crossings(rings, kicks, q, settle, ref_rings):
    """Gamma at each kick (s/C) and the period T (s) from the zero crossings of the three rings'
    stage-1 differentials (rings: list of increasing arrays of crossing times, both directions)
    in the kicked run and in the same deck without kicks (ref_rings), and the kick centres (s).
    The difference of the two runs, crossing by crossing, takes out whatever the ring still
    drifts from its start: for ring r, t_rn - tref_rn = a_r + sum_k s_k [t_rn > t_k]; crossings
    within `settle` (s) after a kick are left out; one least-squares solve for the a_r and the
    common shifts s_k. T is the mean spacing of the reference run's crossings. Returns
    (s_k / q, T)."""
    kicks = np.asarray(kicks, dtype=float)
    if kicks.size < 1 or np.any(np.diff(kicks) <= 0):
        raise JitterError("isf: kick times must rise")
    if len(rings) != len(ref_rings):
        raise JitterError("isf: the kicked and the reference run have different rings")
    rows, rhs, per = [], [], []
    nr, nk = len(rings), kicks.size
    for r, (tc, tr) in enumerate(zip(rings, ref_rings)):
        tc, tr = np.asarray(tc, dtype=float), np.asarray(tr, dtype=float)
        if tc.size < 2 * nk + 4 or abs(tc.size - tr.size) > 1:
            raise JitterError(f"isf: ring {r} has {tc.size} crossings kicked, {tr.size} without, "
                              f"for {nk} kicks")
        m = min(tc.size, tr.size)
        tc, tr = tc[:m], tr[:m]
        if np.max(np.abs(tc - tr)) > 0.25 * np.mean(np.diff(tr)):
            raise JitterError(f"isf: ring {r}'s crossings moved over a quarter of their spacing")
        per.append(2 * (tr[-1] - tr[0]) / (m - 1))
        for t, t0 in zip(tc, tr):
            after = t - kicks
            if np.any((after > 0) & (after <= settle)):
                continue
            row = np.zeros(nr + nk)
            row[r] = 1.0
            row[nr:] = (after > 0).astype(float)
            rows.append(row)
            rhs.append(t - t0)
    a = np.array(rows)
    if a.shape[0] < a.shape[1] + 3 or np.linalg.matrix_rank(a) < a.shape[1]:
        raise JitterError("isf: the crossings do not determine every kick's shift")
    sol, *_ = np.linalg.lstsq(a, np.array(rhs), rcond=None)
    return sol[nr:] / q, float(np.mean(per))


def periodic_interp(xs, gs, x):
    """Gamma at phases x (periods) by linear interpolation of the samples (xs, gs) round the
    cycle (the ISF is sharp at the crossings: no smoothing fit)."""
    xs = np.asarray(xs, dtype=float) % 1.0
    o = np.argsort(xs)
    xs, gs = xs[o], np.asarray(gs, dtype=float)[o]
    xp = np.concatenate([xs - 1.0, xs, xs + 1.0])
    return np.interp(np.asarray(x, dtype=float) % 1.0, xp, np.tile(gs, 3))


def ring_drift_density(onoise, n_stages=N_STAGES):
    """S_y (1/Hz) of the whole oscillator from the stage's bias points: onoise[j][f] is copy j's
    output noise density (1/sqrt(Hz)) = |Gamma_p i_p + Gamma_n i_n|; mean of squares over the
    cycle, times the equal stages."""
    a = np.asarray(onoise, dtype=float)
    if a.ndim != 2 or a.shape[0] < 2:
        raise JitterError("ring noise: need 2 or more bias points")
    return n_stages * np.mean(a ** 2, axis=0)


def kv_from_isf(y_per_volt, f0=F0, n_stages=N_STAGES):
    """Frequency sensitivity (Hz/V) from the stage copies' responses y_j per volt (dtau/dt):
    df = -f0 n_stages mean_j y_j dv."""
    y = np.asarray(y_per_volt, dtype=float)
    return -f0 * n_stages * float(np.mean(y))


def path_sigma_s(nodes):
    """Timing sigma (s) of the injection pulse's centre per reference edge from the path's
    nodes: each (weight, sigma_v in V, slew in V/s); sigma^2 = sum w sigma_v^2 / slew^2. The
    weight is 1 before the pulse generator splits the edge, 1/4 on each of the two edges that
    set the pulse's start and end (the centre is their mean)."""
    tot = 0.0
    for name, w, sv, sl in nodes:
        if not (w > 0 and math.isfinite(sv) and sv >= 0 and math.isfinite(sl) and sl > 0):
            raise JitterError(f"injection path node {name}: weight {w}, sigma {sv}, slew {sl}")
        tot += w * (sv / sl) ** 2
    return math.sqrt(tot)


# =============================================================================================
# reading ngspice's noise and ac outputs

NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_spectrum(path, f_expect=None):
    """(f, onoise) of a `wrdata` file of onoise_spectrum (frequency, density): every row two
    finite numbers, frequency rising; f_expect (if given) must match. Missing or garbled
    fails."""
    try:
        d = M.read_wrdata(path)
    except M.MeasureError as e:
        raise JitterError(str(e)) from None
    if "frequency" not in d or "onoise_spectrum" not in d or len(d) != 2:
        raise JitterError(f"{path}: expected columns frequency onoise_spectrum, got {list(d)}")
    f, v = d["frequency"], d["onoise_spectrum"]
    if np.any(np.diff(f) <= 0) or np.any(v < 0):
        raise JitterError(f"{path}: frequency not rising or a negative density")
    if f_expect is not None and (f.size != len(f_expect)
                                 or np.any(np.abs(f / np.asarray(f_expect) - 1) > 1e-6)):
        raise JitterError(f"{path}: frequencies differ from the analysis asked for")
    return f, v


def read_totals(path, names):
    """{name: value} from `print name > file` lines 'name = value'; each name exactly once."""
    if not os.path.isfile(path):
        raise JitterError(f"{path}: no such file")
    out = {}
    with open(path) as fh:
        for line in fh:
            m = re.match(r"\s*(\S+)\s*=\s*(" + NUM + r")\s*$", line)
            if m:
                if m.group(1) in out:
                    raise JitterError(f"{path}: {m.group(1)} twice")
                out[m.group(1)] = float(m.group(2))
            elif line.strip():
                raise JitterError(f"{path}: unreadable line {line.strip()!r}")
    missing = [n for n in names if n not in out]
    if missing:
        raise JitterError(f"{path}: missing {missing}")
    return out


# =============================================================================================
# decks (plain ngspice, at the corner signoff gives; model.py's subcircuit helpers)

def head(c, title):
    # KLU breaks .noise (known.md): the sparse solver in every deck of this bench
    return [f"* SUCIL jitter bench: {title} ({c.name})", f".include {c.header}",
            f".include {c.netlist}", f".include {c.kit}", ".option method=trap sparse"]


def deck_isf(c, band, vctrl, kicks, tstop, out, q=Q_KICK):
    """The oscillator (model.osc_core: tro, repbias, 24 phase buffers) at band and vctrl, the
    injection gate held off through 1 kohm, and a current source kicking Q_KICK into ph0 at
    each time in kicks (triangles KICK_W wide, centred there)."""
    pk = 2 * q / KICK_W
    pts = [(0.0, 0.0)]
    for t in kicks:
        pts += [(t - KICK_W / 2, 0.0), (t, pk), (t + KICK_W / 2, 0.0)]
    if not kicks:
        pts.append((tstop, 0.0))                         # the run without kicks
    L = head(c, f"ISF: {len(kicks)} kicks of {q * 1e15:.2f} fC into ph0, band {band}, "
                f"vctrl {vctrl:.5f} V")
    L += MD.osc_core(c, band, f"{vctrl:.6f}", gb="gbh")
    L += ["Vgb gbs 0 {vdd}", "Rgb gbs gbh 1k", "Cw_gbh gbh 0 {cwire}",
          "Ikick 0 p0 " + MD.pwl(pts) + "  $ the charge kicks (bench stimulus, into ph0)"]
    L += MD.ring_ic(c.vdd, vctrl, MD.PH)
    vec = ["v(p0)", "v(p12)", "v(p4)", "v(p16)", "v(p8)", "v(p20)", "v(p21)", "v(p9)",
           "v(vctrl)", "v(vbn)", "v(xtro.c0_1)"]
    L += MD.control(tstop, ISF_STEP, out, vec)
    return "\n".join(L) + "\n"


def stage_copy(c, j, band, v, gp, gn):
    """Copy j of one ring stage at a bias point: v = dict of held voltages inp, inn, outp,
    outn; the output y<j> = gp i(outp) + gn i(outn) (noiseless current-controlled sources)."""
    s = f"_{j}"
    L = [f"Vip{s} ip{s} 0 {v['inp']:.6f}", f"Vin{s} in{s} 0 {v['inn']:.6f}",
         f"Vhp{s} op{s} 0 {v['outp']:.6f}  $ holds outp; its current is the noise into outp",
         f"Vhn{s} on{s} 0 {v['outn']:.6f}",
         MD.inst(c, f"Xd{s}", "dcell", {"inp": f"ip{s}", "inn": f"in{s}", "outp": f"op{s}",
                                       "outn": f"on{s}", "cs": f"cs{s}", "vctrl": "vctrl",
                                       "vbn": "vbn", "vdd": "vdd", "vss": "0"}),
         f"Ccs{s} cs{s} 0 {C_CS_AC:g}  $ the two Cc to the other rings' cs nodes",
         f"Cwcs{s} cs{s} 0 {{cwire}}"]
    for side in ("p", "n"):
        o = f"o{side}{s}"
        L += [MD.inst(c, f"Xb{side}{s}", "capbank", {"out": o, "b0": "b0", "b1": "b1",
                                                    "b2": "b2", "b3": "b3", "vss": "0"}),
              MD.inst(c, f"Xq{side}{s}", "phbuf", {"in": o, "out": f"q{side}{s}",
                                                  "vdd": "vdd", "vss": "0"}),
              f"Cq{side}{s} q{side}{s} 0 {MD.C_PHBUF_LOAD:g}",
              f"Cw{side}{s} {o} 0 {{cwire}}"]
    L += [MD.inst(c, f"Xi{s}", "injsw", {"outp": f"op{s}", "outn": f"on{s}", "gb": "vdd",
                                        "kick": "0", "vdd": "vdd", "vss": "0"}),
          f"Hp{s} yh{s} 0 Vhp{s} {gp:.6e}", f"Hn{s} y{s} yh{s} Vhn{s} {gn:.6e}"]
    return L


def deck_stage(c, band, vctrl, vbn, points, gps, gns, first, g):
    """Copies first .. first + len(points) - 1 of the stage (deck g): .ac to vctrl and to vbn,
    then each copy's .noise."""
    L = head(c, f"ring stage at bias points {first} .. {first + len(points) - 1} of the cycle")
    # 1 Gohm from every node: at ff, -40 C the phase buffers' AC-coupled inputs and the dummy
    # switches' gate nodes left the operating point singular (doc/notes/jitter-ff-op.md); its
    # noise, 4 k T / 1 Gohm = 1.6e-29 A^2/Hz a node, is six decades under the devices'
    L[-1] += " rshunt=1e9"
    L += ["Vdd vdd 0 {vdd}", f"Vvc vctrl 0 dc {vctrl:.6f} ac 1",
          f"Vbn vbn 0 dc {vbn:.6f} ac 0"]
    for i in range(4):
        L += [f"Vb{i} b{i} 0 {c.vdd * ((band >> i) & 1):g}"]
    js = range(first, first + len(points))
    for j, v, gp, gn in zip(js, points, gps, gns):
        L += stage_copy(c, j, band, v, gp, gn)
    lets = [f"let yr_{j} = real(v(y_{j}))" for j in js]
    ys = " ".join(f"yr_{j}" for j in js)
    L += [".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale",
          "ac lin 1 1e3 1e3"] + lets + [f"wrdata ac_vctrl_{g}.txt {ys}",
          "alter @Vvc[acmag]=0", "alter @Vbn[acmag]=1",
          "ac lin 1 1e3 1e3"] + lets + [f"wrdata ac_vbn_{g}.txt {ys}",
          "alter @Vvc[acmag]=1", "alter @Vbn[acmag]=0"]
    for j in js:
        L += [f"noise v(y_{j}) Vvc dec {NZ_PTS} {F_LO:g} {F_HI:g}",
              "setplot previous", f"wrdata nz_stage_{j}.txt onoise_spectrum"]
    L += [f'echo "{MD.DONE}"', ".endc", ".end"]
    return "\n".join(L) + "\n"


def deck_bias(c, band, vctrl):
    """The replica bias with 12 ring stages' tails on vbn (each stage fully switched, as in the
    ring), vctrl held: dvbn/dvctrl (.ac) and vbn's noise (.noise)."""
    L = head(c, "replica bias noise at vbn")
    L += ["Vdd vdd 0 {vdd}", f"Vvc vctrl 0 dc {vctrl:.6f} ac 1",
          MD.inst(c, "Xrb", "repbias", {"vctrl": "vctrl", "vbn": "vbn", "vdd": "vdd",
                                        "vss": "0"}), "Cw_vbn vbn 0 {cwire}"]
    for k in range(N_STAGES):
        L += [MD.inst(c, f"Xs{k}", "dcell", {"inp": "vdd", "inn": "vctrl", "outp": f"rp{k}",
                                            "outn": f"rn{k}", "cs": f"cs{k}", "vctrl": "vctrl",
                                            "vbn": "vbn", "vdd": "vdd", "vss": "0"}),
              f"Cw_rp{k} rp{k} 0 {{cwire}}", f"Cw_rn{k} rn{k} 0 {{cwire}}",
              f"Cw_cs{k} cs{k} 0 {{cwire}}"]
    L += [".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale",
          "ac lin 1 1e3 1e3", "let gr = real(v(vbn))", "wrdata ac_bias.txt gr",
          f"noise v(vbn) Vvc dec {NZ_PTS} {F_LO:g} {F_HI:g}", "setplot previous",
          "wrdata nz_vbn.txt onoise_spectrum", f'echo "{MD.DONE}"', ".endc", ".end"]
    return "\n".join(L) + "\n"


def deck_pump(c, vctrl, code):
    """The pump with UP and DN both on (the PFD's reset overlap), its output held at vctrl;
    y = i(Vo) (1 V/A, noiseless)."""
    L = head(c, f"pump noise, code {code}, UP and DN on")
    L += ["Vdd vdd 0 {vdd}", "Vhi hi 0 {vdd}", "Vlo lo 0 0",
          f"Vo o 0 dc {vctrl:.6f} ac 1  $ holds the output at vctrl; its current is the pump's",
          MD.inst(c, "Xcp", "cp", MD.cp_conn(c, "hi", "hi", "hi", "o", code)),
          "Hy y 0 Vo 1", "Ry y 0 1e12"]
    L += [".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale",
          f"noise v(y) Vo dec {NZ_PTS} {F_LO:g} {F_HI:g}", "setplot previous",
          "wrdata nz_pump.txt onoise_spectrum", f'echo "{MD.DONE}"', ".endc", ".end"]
    return "\n".join(L) + "\n"


# the injection path's nodes: (name in the deck, weight) for the pulse centre; 'both' nodes
# switch twice (the pulse's start and end), each edge at weight 1/4
PATH_PRE = ["refa", "refi", "xdl.na", "xdl.nb", "xdl.nc", "dly"]
PATH_START = ["xpg.a1", "xpg.a2"]
PATH_END = [f"xpg.c{k}" for k in range(12)] + ["xpg.ed"]
PATH_BOTH = ["xpg.x", "xpg.xb", "gb"]


def path_core(c, ref_src):
    L = ["Vdd vdd 0 {vdd}", f"Vref refs 0 {ref_src}", "Rref refs refp 50",
         "Xrb1 0 vdd refp refa INVx1_ASAP7_75t_R", "Xrb2 0 vdd refa refi INVx2_ASAP7_75t_R"]
    for i in range(5):
        L += [f"Vd{i} d{i} 0 {c.vdd * ((INJ_CODE >> i) & 1):g}"]
    m = 0.5 * (c.vdd + 0.3)
    L += ["Ven en 0 {vdd}", "Vhf half 0 0",
          MD.inst_dcdl(c, "refi", "dly"), MD.inst_pgen(c, "dly", "gb", "samp"),
          f"Vbp bps 0 {m:.4f}", "Rbp bps op 2k", "Rbn bps on 2k",
          MD.inst(c, "Xinj", "injsw", {"outp": "op", "outn": "on", "gb": "gb", "kick": "0",
                                      "vdd": "vdd", "vss": "0"}),
          MD.inst(c, "Xsa", "sampler", {"clk": "samp", "inp": "op", "inn": "on", "q": "q",
                                        "vdd": "vdd", "vss": "0"}),
          "Nsnp sck samp vdd vdd pmos_rvt l=20n nfin=4", "Nsnn sck samp 0 0 nmos_rvt l=20n nfin=4"]
    for n in ("refp", "refa", "refi", "dly", "gb", "samp", "op", "on", "q", "sck"):
        L.append(f"Cw_{n} {n} 0 {{cwire}}")
    return L


def deck_path_tran(c, out):
    rises = [0.5e-9 + k * PATH_T for k in range(2)]
    tstop = rises[-1] + 1.0e-9
    L = head(c, f"injection path transient, DCDL code {INJ_CODE}")
    L += path_core(c, MD.pwl_clock(rises, c.vdd, tstop, high=PATH_T / 2))
    nodes = PATH_PRE + PATH_START + PATH_END + PATH_BOTH
    L += MD.control(tstop, PATH_STEP, out, [f"v({n})" for n in nodes])
    return "\n".join(L) + "\n", rises


def deck_path_noise(c):
    """The path's two static states (reference low, high): each node's noise integrated from
    1 kHz to 10 THz (its whole kT/C; 2 points a decade, integrated log-log by ngspice)."""
    nodes = PATH_PRE + PATH_START + PATH_END + PATH_BOTH
    L = head(c, "injection path node noise, both static states")
    L += path_core(c, "dc 0 ac 1")
    L += [".control", "set num_threads=1"]
    for state, lvl in (("lo", 0.0), ("hi", c.vdd)):
        L.append(f"alter @Vref[dc]={lvl:g}")
        for n in nodes:
            L += [f"noise v({n}) Vref dec 2 1e3 1e13",
                  f"print onoise_total > nzp_{state}_{n.replace('.', '_')}.txt"]
    L += [f'echo "{MD.DONE}"', ".endc", ".end"]
    return "\n".join(L) + "\n", nodes


# =============================================================================================
# the bench

def corner():
    try:
        c = MD.Corner()
    except MD.ModelError as e:
        raise JitterError(str(e)) from None
    return c


RING_BASIS = (0, 1, 2, 4, 8, 15)   # pass 1's bands at the middle vctrl: the four bits alone,
                                  # none and all (the cross term: bits do not add exactly)


def ring_period_est(c):
    """model.py's period estimate that sizes the tuning windows (no figure depends on it):
    T = (1 + 0.10 b) 245 ps slow (1 + 2.6 (v - 0.29) + 12 (v - 0.29)^2)."""
    slow = MD.RING_SLOW.get(getattr(c, "process", c.name), 1.6)
    return slow, lambda b, v: ((1 + 0.10 * b) * 245e-12 * slow
                               * (1 + 2.6 * (v - 0.29) + 12.0 * (v - 0.29) ** 2))


def ring_deck(c, name, v, bands):
    """A tuning deck (model.py's) at vctrl v with the bands stepped in turn: (job, schedule)."""
    slow, est = ring_period_est(c)
    sched = MD.ring_schedule(list(bands), lambda b: est(b, v), slow)
    return (name, lambda st: MD.deck_ring(c, v, sched, f"{name}.txt", st), MD.RING_STEP), sched


def band_periods(points):
    """Every band's period (ps, 16 values) at one vctrl from the bands of RING_BASIS measured
    there, points [(band, f_hz)]: T(b) = t0 + sum_i bit_i(b) t_i + cross(b) t_q (model.py's
    bit-weighted terms at one vctrl; six points, six terms)."""
    got = {}
    for b, f in points:
        if not (math.isfinite(f) and f > 0) or b in got:
            raise JitterError(f"ring pass 1: band {b} at {f!r} Hz (twice or not a frequency)")
        got[int(b)] = float(f)
    if sorted(got) != sorted(RING_BASIS):
        raise JitterError(f"ring pass 1: bands {sorted(got)}, need {list(RING_BASIS)}")
    row = lambda b: [1.0] + [float((b >> i) & 1) for i in range(4)] + [float(MD.cross_term(b))]
    a = np.array([row(b) for b in RING_BASIS])
    t = np.array([1e12 / got[b] for b in RING_BASIS])
    coef = np.linalg.solve(a, t)
    return np.array([np.dot(row(b), coef) for b in range(16)])


def choose_band(periods_ps, f_target=F0):
    """The band whose frequency at the middle vctrl is nearest f_target (the band that reaches
    it nearest the middle of the window, as the ring's slope is alike in every band)."""
    f = 1e12 / np.asarray(periods_ps, dtype=float)
    if f.shape != (16,) or np.any(~np.isfinite(f)) or np.any(f <= 0):
        raise JitterError("ring pass 1: need 16 positive band periods")
    return int(np.argmin(np.abs(f - f_target)))


def ring_curve(points, vlo, vhi):
    """Band b*'s period as the quadratic through its three measured points [(v, f_hz)] in
    (v - vmid), as model.py's ring parameters (term 0 only: MD.ring_f_hz(params, b, v) gives
    this band's curve whatever b; the bench uses it at b* only)."""
    if len(points) != 3:
        raise JitterError(f"ring pass 2: {len(points)} points, need 3")
    v = np.array([p[0] for p in points], dtype=float)
    f = np.array([p[1] for p in points], dtype=float)
    if np.any(~np.isfinite(v)) or np.any(~np.isfinite(f)) or np.any(f <= 0):
        raise JitterError("ring pass 2: a point is not a positive frequency")
    if np.min(np.diff(np.sort(v))) <= 1e-4:
        raise JitterError("ring pass 2: two points at one vctrl")
    vmid = 0.5 * (vlo + vhi)
    c2, c1, c0 = np.polyfit(v - vmid, 1e12 / f, 2)
    terms = np.zeros((6, 4))
    terms[0, :3] = [c0, c1, c2]
    return {"ring_vmid_v": vmid, "ring_vlo_v": float(vlo), "ring_vhi_v": float(vhi),
            "ring_p_ps": terms.reshape(-1).tolist()}


def ring_point(ring, band, lo, hi, f_target=F0):
    """vctrl in [lo, hi] where band's curve makes f_target; JitterError if it does not reach it."""
    flo, fhi = MD.ring_f_hz(ring, band, lo), MD.ring_f_hz(ring, band, hi)
    if not min(flo, fhi) <= f_target <= max(flo, fhi):
        raise JitterError(f"band {band} spans {flo / 1e9:.3f} to {fhi / 1e9:.3f} GHz over vctrl "
                          f"{lo:.3f} to {hi:.3f} V: not {f_target / 1e9:.3f} GHz")
    return MD.bisect_ring_v(ring, band, f_target, lo, hi, 60)


PFD_LAST = 3                   # model.py's PFD deck run to its reference edge 3: the reset
                               # overlap is read at the zero-offset edges 1 and 2 (edge 0
                               # settles); its later edges (offset, limiter trip, reset) are the
                               # model bench's


def deck_pfd_short(c, vctrl, out):
    """model.py's PFD deck (PFD, pump at code 0, filter) stopped at reference edge PFD_LAST:
    (deck, ref edges, tstop)."""
    txt, ref, _, _, _ = MD.deck_pfd(c, vctrl, out)
    tstop = ref[PFD_LAST]
    lines = txt.splitlines()
    k = [i for i, ln in enumerate(lines) if ln.startswith("tran ")]
    if len(k) != 1:
        raise JitterError("PFD deck: expected one tran line")
    w = lines[k[0]].split()
    w[2] = f"{tstop:.10g}"
    lines[k[0]] = " ".join(w)
    return "\n".join(lines) + "\n", ref, tstop


def pfd_reset_ps(d, vdd, ref):
    """The PFD's reset overlap (ps): the mean width of UP's and DN's pulses (at vdd/2) at the
    zero-offset reference edges 1 and 2, each the one pulse rising within -0.2 .. +0.5 ns of
    its edge (as model.py's pfd_figures reads it)."""
    t = d["time"]
    wid = []
    for k in (1, 2):
        for n in ("v(up)", "v(dn)"):
            r = M.crossings(t, d[n], vdd / 2, "rise")
            f = M.crossings(t, d[n], vdd / 2, "fall")
            a = r[(r > ref[k] - 0.2e-9) & (r < ref[k] + 0.5e-9)]
            if a.size != 1:
                raise JitterError(f"PFD: {a.size} pulses of {n} at reference edge {k}, "
                                  "expected 1")
            e = f[f > a[0]]
            if e.size == 0:
                raise JitterError(f"PFD: the pulse of {n} at reference edge {k} does not end")
            wid.append(e[0] - a[0])
    return 1e12 * float(np.mean(wid))


def pump_code(P, band, vctrl):
    """The pump code whose bandwidth at N = 12 is nearest BW_AIM (the logic's aim, R15)."""
    best = None
    for code in range(len(P["cp_iup_ua"]) // 3):
        bw, pm, icp, kv = MD.loop_bw(P, band, vctrl, code, N_DIV)
        if best is None or abs(bw - BW_AIM / 1e6) < abs(best[1] - BW_AIM / 1e6):
            best = (code, bw, pm, icp, kv)
    return best


def inj_chain(c, band, v, t_pulse):
    """model.py's free run and then its injection run at the 3.0 GHz point (N = 12, its plan's
    eight pulses) at the band and vctrl given (model.py's own chain takes the operating point
    from its bit-weighted fit, which this bench does not make); a "timestep too small" in
    either runs both again at model.py's shrunk step. Returns (name, band, vctrl, rises,
    tstop)."""
    step = MD.INJ_STEPS.get(getattr(c, "process", c.name), MD.INJ_STEP)
    for k in range(MD.STEP_RETRIES + 1):
        try:
            txt, tstop0 = MD.deck_inj_free(c, band, v, "free12", step)
            MD.run_deck(c, "free12", txt)
            d = MD.read_data(c, "free12.txt", tstop0)
            zc = diff_crossings(d["time"], d["v(p0)"], d["v(p12)"])
            a0, half = MD.free_grid(zc, tstop0)
            rises, tstop = MD.inj_plan(N_DIV, a0, half, t_pulse)
            MD.run_deck(c, "inj12", MD.deck_inj(c, band, v, MD.INJ_CODE, rises, tstop, step,
                                                "inj12.txt"))
            return ("inj12", band, v, rises, tstop)
        except MD.ModelError as e:
            if not MD.is_step_failure(e) or k == MD.STEP_RETRIES:
                raise
            step *= MD.STEP_SHRINK
    raise JitterError("injection run: no step ran")


def kick_times(up, t_first, n_kick=N_KICK, spacing=KICK_SPACING):
    """Kick k at phase (k + 1/2) / n_kick of the period that starts at rising crossing
    i0 + k spacing of ph0's differential in the run without kicks (i0: the first crossing
    after t_first), so that the kicks sit evenly round the ring's own cycle whatever its
    frequency (kicks placed by the nominal 3.0 GHz period walked 0.77 to 0.83 of the cycle at
    ss, where the ring ran 0.27 % slow: doc/notes/jitter-isf-phases.md)."""
    up = np.asarray(up, dtype=float)
    if up.ndim != 1 or np.any(np.diff(up) <= 0):
        raise JitterError("kick times: the crossings must rise")
    i0 = int(np.searchsorted(up, t_first))
    last = i0 + (n_kick - 1) * spacing + 1
    if last >= up.size:
        raise JitterError(f"kick times: {up.size - i0} crossings after {t_first:.3g} s, need "
                          f"{last - i0 + 1}")
    out = []
    for k in range(n_kick):
        m = i0 + k * spacing
        out.append(up[m] + (k + 0.5) / n_kick * (up[m + 1] - up[m]))
    return out


def diff_crossings(t, a, b):
    d = a - b
    return np.sort(np.concatenate([M.crossings(t, d, 0.0, "rise"), M.crossings(t, d, 0.0, "fall")]))


def bench():
    out = []

    def emit(name, value, fmt="{:.4g}", note=""):
        if not (isinstance(value, (int, float, np.floating)) and math.isfinite(value)):
            raise JitterError(f"{name}: not a finite number ({value!r})")
        out.append(f"{name} = {fmt.format(value)}" + (f"  # {note}" if note else ""))
        print(out[-1], flush=True)

    MD.NICE = NICE
    MD.JOBS = ISF_JOBS
    c = corner()
    print(f"# jitter bench at {c.name}: every figure an ESTIMATE (ISF and .noise, no noisy "
          "transient)", flush=True)

    # ---- 1. ring pass 1 (every band at the middle vctrl), pump and PFD, the path's transient
    # (side by side); pass 2: the chosen band at three vctrl points ----
    path_txt, path_rises = deck_path_tran(c, "path.txt")
    lo, hi = MD.vwin(c)
    vm = MD.v_mid(c)
    rjob, sched1 = ring_deck(c, "ringb", vm, RING_BASIS)
    pfd_txt, pref, pfd_t = deck_pfd_short(c, vm, "pfd.txt")
    cp_txt, cp_cols = MD.deck_cp_dc(c, "cpdc")
    MD.run_decks(c, [rjob, ("pfd", pfd_txt), ("cpdc", cp_txt), ("path", path_txt)])
    d1 = MD.read_data(c, "ringb.txt", sched1[-1][3])
    per = band_periods([(b, f) for b, _, f in MD.ring_points(d1, c.vdd, sched1, vm)])
    band = choose_band(per)
    vps = list(np.linspace(lo, hi, RING_VPOINTS))
    jobs2 = [ring_deck(c, f"ringv{i}", v, [band]) for i, v in enumerate(vps)]
    MD.run_decks(c, [j for j, _ in jobs2])
    pts2 = []
    for i, (v, (_, sch)) in enumerate(zip(vps, jobs2)):
        d2 = MD.read_data(c, f"ringv{i}.txt", sch[-1][3])
        pts2 += [(v, f) for _, _, f in MD.ring_points(d2, c.vdd, sch, v)]
    ring = ring_curve(pts2, lo, hi)
    vctrl = ring_point(ring, band, lo, hi)
    fit_err = MD.ring_f_hz(ring, band, vm) * per[band] * 1e-12 - 1
    P = dict(ring)
    P["pfd_rst_ps"] = pfd_reset_ps(MD.read_data(c, "pfd.txt", pfd_t), c.vdd, pref)
    P.update(MD.pump_results(c, cp_cols))
    P.update(MD.lpf_from_netlist(MD.read_cells(c), c.rscale, c.cscale, c.cwire))
    kv_fit = (MD.ring_f_hz(ring, band, vctrl + 1e-3) - MD.ring_f_hz(ring, band, vctrl - 1e-3)) / 2e-3
    T0 = 1.0 / F0
    code, bw, pm, icp, kv = pump_code(P, band, vctrl)
    emit("band", band, "{:d}")
    emit("vctrl_v", vctrl, "{:.5f}")
    emit("ring_check_err_pct", 100 * fit_err, "{:.3f}",
         "the band at the middle vctrl, pass 2's curve against pass 1's bit terms")
    emit("kvco_fit_ghz_v", kv_fit / 1e9, "{:.4f}")
    emit("icp_code", code, "{:d}")
    emit("icp_ua", icp * 1e6, "{:.3f}")
    emit("loop_bw_mhz", bw, "{:.3f}", "injection off, N = 12")
    emit("loop_pm_deg", pm, "{:.2f}")

    # ---- 2. the ISF's run without kicks beside the injection runs; then the kicked run (its
    # kicks placed on the first run's crossings) beside the bias and pump decks ----
    tstop = T_FIRST + (N_KICK * (KICK_SPACING + 1.0 / N_KICK) + KICK_SPACING + 2) * T0
    dp = MD.read_data(c, "path.txt", path_rises[-1] + 0.9e-9)
    cs_, _ = MD.pulse_centres(dp["time"], dp["v(gb)"], c.vdd)
    if cs_.size != len(path_rises):
        raise JitterError(f"injection path: {cs_.size} pulses for {len(path_rises)} edges")
    t_pulse = float(cs_[-1] - path_rises[-1])          # reference pin to the pulse's centre
    res = MD.run_decks(c, [("isfref", deck_isf(c, band, vctrl, [], tstop, "isfref.txt")),
                           ("inj", lambda: inj_chain(c, band, vctrl, t_pulse))])
    dr = MD.read_data(c, "isfref.txt", tstop)
    kicks = kick_times(M.crossings(dr["time"], dr["v(p0)"] - dr["v(p12)"], 0.0, "rise"), T_FIRST)
    if kicks[-1] + (SETTLE_PERIODS + 1) * T0 > tstop:
        raise JitterError("ISF: the last kick leaves under a period of crossings to read")
    MD.run_decks(c, [("isf", deck_isf(c, band, vctrl, kicks, tstop, "isf.txt")),
                     ("bias", deck_bias(c, band, vctrl)), ("pump", deck_pump(c, vctrl, code))])
    name, b_i, v_i, rises, t_i = res["inj"]
    R = MD.inj_results(c, name, b_i, v_i, rises, t_i, N_DIV)
    beta = R["beta"]
    w_i = omega_inj(beta)
    emit("inj_beta", beta, "{:.4f}", "N = 12, model.py's injection fit")
    emit("inj_bw_mhz", w_i / (2 * math.pi) / 1e6, "{:.3f}", "w_i / 2 pi")

    d = MD.read_data(c, "isf.txt", tstop)
    t = d["time"]
    rings = [diff_crossings(t, d[f"v(p{4 * r})"], d[f"v(p{4 * r + 12})"]) for r in range(3)]
    up0 = M.crossings(t, d["v(p0)"] - d["v(p12)"], 0.0, "rise")
    refr = [diff_crossings(dr["time"], dr[f"v(p{4 * r})"], dr[f"v(p{4 * r + 12})"])
            for r in range(3)]
    gam, T_isf = isf_from_crossings(rings, kicks, Q_KICK, SETTLE_PERIODS * T0, refr)
    x_k = np.array([((k - up0[up0 < k][-1]) / T_isf) % 1.0 for k in kicks])
    emit("isf_f_ghz", 1e-9 / T_isf, "{:.5f}", "free-running, the ISF run")
    emit("isf_rms_ps_fc", 1e-3 * float(np.sqrt(np.mean(gam ** 2))), "{:.4f}", "Gamma, ps/fC")
    emit("isf_dc_ps_fc", 1e-3 * float(np.mean(gam)), "{:.4f}", "the mean of Gamma")
    emit("isf_peak_ps_fc", 1e-3 * float(np.max(np.abs(gam))), "{:.4f}")
    emit("isf_step_ps", 1e12 * ISF_STEP, "{:.2f}", "the ISF runs' time step")

    # ---- 3. the stage at the kicks' phases, over one cycle before the first kick ----
    t_a = up0[(up0 < kicks[0] - 1.2 * T_isf)][-1]
    ph = lambda n, tt: float(np.interp(tt, t, d[f"v({n})"]))
    xs = np.sort(x_k)
    pts = [{"outp": ph("p0", t_a + x * T_isf), "outn": ph("p12", t_a + x * T_isf),
            "inp": ph("p21", t_a + x * T_isf), "inn": ph("p9", t_a + x * T_isf)} for x in xs]
    vbn = ph("vbn", t_a)
    gps = periodic_interp(x_k, gam, xs)
    gns = periodic_interp(x_k, gam, xs + 0.5)
    nb = len(xs)
    cut = [round(g * nb / STAGE_GROUPS) for g in range(STAGE_GROUPS + 1)]
    MD.run_decks(c, [(f"stage{g}", deck_stage(c, band, vctrl, vbn, pts[cut[g]:cut[g + 1]],
                                              gps[cut[g]:cut[g + 1]], gns[cut[g]:cut[g + 1]],
                                              cut[g], g)) for g in range(STAGE_GROUPS)])
    f_nz = None
    onz = []
    for j in range(nb):
        f, v = read_spectrum(os.path.join(c.dir, f"nz_stage_{j}.txt"), f_nz)
        f_nz = f if f_nz is None else f_nz
        onz.append(v)
    s_y = ring_drift_density(onz)
    # the real parts at 1 kHz (the decks write real(v(y_j)) as yr_j)
    yv, yb = [], []
    for g in range(STAGE_GROUPS):
        acv = M.read_wrdata(os.path.join(c.dir, f"ac_vctrl_{g}.txt"))
        acb = M.read_wrdata(os.path.join(c.dir, f"ac_vbn_{g}.txt"))
        yv += [float(acv[f"yr_{j}"][0]) for j in range(cut[g], cut[g + 1])]
        yb += [float(acb[f"yr_{j}"][0]) for j in range(cut[g], cut[g + 1])]
    k_direct = kv_from_isf(yv)
    k_vbn = kv_from_isf(yb)
    bias = M.read_wrdata(os.path.join(c.dir, "ac_bias.txt"))
    g_rep = float(bias["gr"][0])
    kv_isf = k_direct + k_vbn * g_rep
    emit("kvco_isf_ghz_v", kv_isf / 1e9, "{:.4f}", "ISF and .ac: vctrl direct + vbn x dvbn/dvctrl")
    emit("kvbn_ghz_v", k_vbn / 1e9, "{:.4f}")
    emit("kvco_isf_over_fit", kv_isf / kv_fit, "{:.4f}")
    if not abs(kv_isf / kv_fit - 1) <= KVCO_TOL:
        raise JitterError(f"the ISF's Kvco {kv_isf / 1e9:.3f} GHz/V disagrees with the fit's "
                          f"{kv_fit / 1e9:.3f} GHz/V by more than {100 * KVCO_TOL:.0f} %")

    # ---- 4. loop sources ----
    f_b, s_vbn_a = read_spectrum(os.path.join(c.dir, "nz_vbn.txt"), f_nz)
    f_p, s_cp_a = read_spectrum(os.path.join(c.dir, "nz_pump.txt"), f_nz)
    duty = P["pfd_rst_ps"] * 1e-12 * F_REF
    emit("pump_on_ps", P["pfd_rst_ps"], "{:.2f}", "PFD reset overlap a reference period")
    temp_k = c.temp + 273.15
    r = P["lpf_r_ohm"]
    s_src = {"pump": duty * s_cp_a ** 2, "filter_r": np.full_like(f_nz, 4 * K_B * temp_k * r),
             "vbn": s_vbn_a ** 2}

    # ---- 5. injection path ----
    MD.run_deck(c, "pathnz", deck_path_noise(c)[0])
    nodes = []
    for n in PATH_PRE + PATH_START + PATH_END + PATH_BOTH:
        key = n.replace(".", "_")
        sv2 = np.mean([read_totals(os.path.join(c.dir, f"nzp_{s}_{key}.txt"),
                                   ["onoise_total"])["onoise_total"] ** 2 for s in ("lo", "hi")])
        v, tt = dp[f"v({n})"], dp["time"]
        lo_, hi_ = path_rises[-1] - 0.05e-9, path_rises[-1] + 0.9e-9
        sel = (tt > lo_) & (tt < hi_)
        edges = []
        for kind in ("rise", "fall"):
            for tc in M.crossings(tt[sel], v[sel], c.vdd / 2, kind):
                i = np.searchsorted(tt, tc)
                edges.append(abs((v[i] - v[i - 1]) / (tt[i] - tt[i - 1])))
        want = 2 if n in PATH_BOTH else 1
        if len(edges) != want:
            raise JitterError(f"injection path node {n}: {len(edges)} edges after the reference "
                              f"edge, expected {want}")
        w = 1.0 if n in PATH_PRE else 0.25
        for sl in edges:
            nodes.append((n, w, math.sqrt(sv2), sl))
    sig_c = path_sigma_s(nodes)
    emit("inj_path_sigma_fs", sig_c * 1e15, "{:.2f}", "pulse centre, per reference edge")

    # ---- 6. the budget ----
    p = {"kv": abs(kv_fit), "icp": icp, "r": r, "c1": P["lpf_c1_f"], "c2": P["lpf_c2_f"],
         "n": N_DIV, "w_i": w_i, "k_vbn": abs(k_vbn)}
    fg = np.geomspace(F_LO, F_HI, 400)
    H = transfers(fg, p)
    interp = lambda s: np.exp(np.interp(np.log(fg), np.log(f_nz), np.log(np.maximum(s, 1e-300))))
    sphi = {
        "ring": H["ring"] * sphi_from_drift(fg, interp(s_y)),
        "pump": H["pump"] * interp(s_src["pump"]),
        "filter_r": H["filter_r"] * interp(s_src["filter_r"]),
        "vbn": H["vbn"] * interp(s_src["vbn"]),
        "inj_path": H["inj"] * sphi_from_edge_jitter(sig_c),
        "ref": H["ref"] * N_DIV ** 2 * sphi_from_dbc(REF_DBC),
    }
    var = {k: integrate_sphi(fg, v) for k, v in sphi.items()}
    tot = sum(var.values())
    noref = tot - var["ref"]
    emit("rj_ps", 1e12 * rad_to_s(math.sqrt(tot), F0), "{:.4f}",
         "ESTIMATE, 10 kHz to 40 MHz at 3.0 GHz, every source, the reference included")
    emit("rj_noref_ps", 1e12 * rad_to_s(math.sqrt(noref), F0), "{:.4f}", "ESTIMATE, the IP alone")
    for k, v in var.items():
        emit(f"rj_{k}_ps", 1e12 * rad_to_s(math.sqrt(v), F0), "{:.4f}", "ESTIMATE")
        emit(f"rj_{k}_pct", 100 * v / tot, "{:.2f}", "share of the variance")
    free = sphi_from_drift(fg, interp(s_y))
    emit("ring_free_dbc_1mhz", float(np.interp(6.0, np.log10(fg), dbc_from_sphi(free))), "{:.2f}",
         "free-running ring, L(1 MHz), ESTIMATE")
    tot_s = sum(sphi.values())
    emit("out_dbc_1mhz", float(np.interp(6.0, np.log10(fg), dbc_from_sphi(tot_s))), "{:.2f}",
         "the output, L(1 MHz), ESTIMATE")
    with open(os.path.join(c.dir, "phase_noise.csv"), "w") as fh:
        fh.write(f"# SUCIL phase noise by source at {c.name}, L(f) in dBc/Hz at 3.0 GHz, "
                 "ESTIMATE (budget/jitter.py)\n")
        keys = list(sphi)
        fh.write("f_hz," + ",".join(keys) + ",total,ring_free\n")
        for i, fv in enumerate(fg):
            row = [dbc_from_sphi(sphi[k][i]) for k in keys] + [dbc_from_sphi(tot_s[i]),
                                                               dbc_from_sphi(free[i])]
            fh.write(f"{fv:.6e}," + ",".join(f"{x:.3f}" for x in row) + "\n")
    print("# ngspice CPU by run (s): " + ", ".join(f"{k} {v:.1f}" for k, v in MD.RUN_CPU.items()))
    return 0


def main():
    try:
        rc = bench()
    except (JitterError, MD.ModelError, M.MeasureError, KeyError, IndexError, ValueError) as e:
        print(f"jitter bench FAILED: {type(e).__name__}: {e}", flush=True)
        print("# ngspice CPU by run (s): "
              + ", ".join(f"{k} {v:.1f}" for k, v in MD.RUN_CPU.items()), flush=True)
        rc = 1
    print(f"cpu_s = {MD.cpu_seconds():.1f}", flush=True)
    return rc


if __name__ == "__main__":
    sys.exit(main())
