"""Bandwidth and phase margin of SUCIL's tracking loop, and the pump-current code chosen from the
oscillator gain (design review R15). A calculation, not a simulation: doc/loop-design.md labels
every figure it makes as such.

The loop (doc/loop-design.md, "Loop model and formulas"), continuous time, injection off:

    L(s)  = (Icp / 2 pi) * Z(s) * (2 pi Kv / s) / N
    Z(s)  = (1 + s R C1) / ( s (C1 + C2) (1 + s R Cs) ),   Cs = C1 C2 / (C1 + C2)

    fc: |L(j 2 pi fc)| = 1            PM = 180 deg + arg L(j 2 pi fc)
    sampling lag (the PFD acts once a reference period): 2 pi fc Tref / 2, in degrees

R and C are the filter's (spice/lpf.sp) times the corner's rscale and cscale.

The code: cp.sp makes Icp = Icp0 x 1.5^code (code = icp0 + 2 icp1). The logic measures the gain
between two preset levels (pregen.sp), divides it by N, and takes the code whose
centre gain lies nearest on a log scale: the thresholds are the geometric means of neighbouring
centres, K_c = P5 / Icp_c, where P5 is the product Icp Kv that gives 5 MHz at N = 12 with the
nominal filter, and Icp_c the typical corner's current at code c (benches/cp.sp, tt).

Usage:
    python3 scripts/loopbw.py point ICP_UA KV_GHZ_V N CORNER
    python3 scripts/loopbw.py table --icp tt=a,b,c,d --icp ss=... --icp ff=... \
        --kv tt=18.8 --kv ss=11.9 --kv ff=18.4 [--scale 1,0.5,0.333]
The currents (uA at codes 0 to 3) and gains (GHz/V at 3.0 GHz) are typed in from the runs that
made them; the caller names those runs.
"""
import argparse
import cmath
import math
import sys

# filter (spice/lpf.sp), before the corner's scale factors
R_OHM = 1.03e3
C1_F = 128e-12
C2_F = 8e-12
TREF_S = 4e-9          # 250 MHz reference
N_ROW = 12             # the row's divide ratio
FC_TARGET_HZ = 5e6
CODE_STEP = 1.5        # planned ratio of neighbouring codes (cp.sp)

# corner scale factors of the filter (the locked limits' corners)
CORNERS = {"tt": (1.0, 1.0), "ss": (1.15, 1.10), "ff": (0.85, 0.90)}
# the corners' supply: the gain the logic reads is a frequency step between two preset levels,
# fractions of vdd, taken at their 0.7 V spacing, so it reads Kv x vdd / 0.7 (and Icp, a fraction
# of vdd over a resistor, carries the same factor)
VDD = {"tt": 0.70, "ss": 0.665, "ff": 0.735}
VDD_NOM = 0.70


def open_loop(f_hz, icp_a, kv_hz_v, n, r, c1, c2):
    """L(j 2 pi f): the open-loop gain, complex."""
    s = 2j * math.pi * f_hz
    cs = c1 * c2 / (c1 + c2)
    z = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * cs))
    return (icp_a / (2 * math.pi)) * z * (2 * math.pi * kv_hz_v / s) / n


def crossover(icp_a, kv_hz_v, n, r, c1, c2, lo=1e3, hi=1e9):
    """fc where |L| = 1, by bisection on log f; |L| falls monotonically for this filter."""
    if icp_a <= 0 or kv_hz_v <= 0 or n <= 0 or r <= 0 or c1 <= 0 or c2 <= 0:
        raise ValueError("every loop value must be positive")
    g_lo = abs(open_loop(lo, icp_a, kv_hz_v, n, r, c1, c2))
    g_hi = abs(open_loop(hi, icp_a, kv_hz_v, n, r, c1, c2))
    if not (g_lo > 1 > g_hi):
        raise ValueError("crossover outside %g to %g Hz" % (lo, hi))
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        if abs(open_loop(mid, icp_a, kv_hz_v, n, r, c1, c2)) > 1:
            lo = mid
        else:
            hi = mid
    return math.sqrt(lo * hi)


def phase_margin_deg(fc_hz, icp_a, kv_hz_v, n, r, c1, c2):
    """180 deg + arg L at fc (arg taken in (-360, 0])."""
    ph = math.degrees(cmath.phase(open_loop(fc_hz, icp_a, kv_hz_v, n, r, c1, c2)))
    if ph > 0:
        ph -= 360
    return 180 + ph


def sampling_lag_deg(fc_hz, tref=TREF_S):
    """First-order lag of a detector that acts once a reference period: wc Tref / 2."""
    return math.degrees(2 * math.pi * fc_hz * tref / 2)


def filter_at(corner):
    """R, C1, C2 at a corner's rscale and cscale."""
    if corner not in CORNERS:
        raise ValueError("unknown corner %r" % corner)
    rs, cs = CORNERS[corner]
    return R_OHM * rs, C1_F * cs, C2_F * cs


def loop_point(icp_ua, kv_ghz_v, n, corner):
    """fc (MHz), PM (deg) and PM less the sampling lag (deg) of one operating point."""
    r, c1, c2 = filter_at(corner)
    icp, kv = icp_ua * 1e-6, kv_ghz_v * 1e9
    fc = crossover(icp, kv, n, r, c1, c2)
    pm = phase_margin_deg(fc, icp, kv, n, r, c1, c2)
    return fc / 1e6, pm, pm - sampling_lag_deg(fc)


def product_for(fc_hz=FC_TARGET_HZ, n=N_ROW, corner="tt"):
    """P5: the product Icp Kv (A Hz/V) that puts the crossover at fc_hz with the corner's filter."""
    r, c1, c2 = filter_at(corner)
    lo, hi = 1.0, 1e9           # A Hz/V: 1 uA x 1 MHz/V to 1 mA x 1 THz/V
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        if crossover(mid, 1.0, n, r, c1, c2, lo=1.0, hi=1e12) < fc_hz:
            lo = mid
        else:
            hi = mid
    return math.sqrt(lo * hi)


def code_centres(icp_tt_ua, n=N_ROW):
    """Centre gain of each code, as Kv / N in GHz/V: P5 / (Icp_c N)."""
    if len(icp_tt_ua) != 4 or any(i <= 0 for i in icp_tt_ua):
        raise ValueError("four positive currents, codes 0 to 3, are needed")
    p5 = product_for(n=N_ROW)
    return [p5 / (i * 1e-6) / 1e9 / N_ROW for i in icp_tt_ua]


def thresholds(centres):
    """Kv / N at which the code steps: geometric means of neighbouring centres (falling)."""
    if any(b >= a for a, b in zip(centres, centres[1:])):
        raise ValueError("centres must fall with the code")
    return [math.sqrt(a * b) for a, b in zip(centres, centres[1:])]


def choose_code(kv_over_n, ths):
    """The code the logic sets: 0 above the first threshold, 3 below the last."""
    if kv_over_n <= 0:
        raise ValueError("gain must be positive")
    code = 0
    for t in ths:
        if kv_over_n < t:
            code += 1
    return code


def _pairs(items, conv):
    out = {}
    for item in items:
        if "=" not in item:
            raise ValueError("expected CORNER=VALUES, got %r" % item)
        k, v = item.split("=", 1)
        out[k] = conv(v)
    return out


def measured_gain(kv_ghz_v, corner, n=N_ROW):
    """Kv / N as the logic reads it: a step of a fraction of vdd, divided by that fraction of 0.7 V."""
    return kv_ghz_v * VDD[corner] / VDD_NOM / n


def table(icp, kv, scales, n=N_ROW):
    """Markdown rows: corner, Kv scale, Kv, the gain read, code, Icp, fc, PM, PM with lag; * marks
    the code that the logic chooses."""
    cen = code_centres(icp["tt"])
    ths = thresholds(cen)
    lines = ["thresholds (Kv/N, GHz/V, code 0 above the first): "
             + ", ".join("%.3f" % t for t in ths),
             "centres (Kv/N, GHz/V): " + ", ".join("%.3f" % c for c in cen),
             "", "| corner | Kv x | Kv (GHz/V) | read Kv/N (GHz/V) | code | Icp (uA) | fc (MHz) | PM (deg) | PM with sampling (deg) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for corner in ("tt", "ss", "ff"):
        if corner not in icp or corner not in kv:
            raise ValueError("corner %s missing" % corner)
        for sc in scales:
            k = kv[corner] * sc
            g = measured_gain(k, corner, n)
            chosen = choose_code(g, ths)
            for code, i in enumerate(icp[corner]):
                fc, pm, pml = loop_point(i, k, n, corner)
                mark = "*" if code == chosen else ""
                lines.append("| %s | %.3g | %.2f | %.3f | %d%s | %.2f | %.2f | %.1f | %.1f |"
                             % (corner, sc, k, g, code, mark, i, fc, pm, pml))
    return "\n".join(lines)


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    p = sub.add_parser("point")
    p.add_argument("icp_ua", type=float)
    p.add_argument("kv_ghz_v", type=float)
    p.add_argument("n", type=int)
    p.add_argument("corner")
    t = sub.add_parser("table")
    t.add_argument("--icp", action="append", required=True)
    t.add_argument("--kv", action="append", required=True)
    t.add_argument("--scale", default="1")
    a = ap.parse_args(argv)
    if a.cmd == "point":
        fc, pm, pml = loop_point(a.icp_ua, a.kv_ghz_v, a.n, a.corner)
        print("fc_mhz = %.4f" % fc)
        print("pm_deg = %.2f" % pm)
        print("pm_sampled_deg = %.2f" % pml)
        return 0
    icp = _pairs(a.icp, lambda v: [float(x) for x in v.split(",")])
    kv = _pairs(a.kv, float)
    scales = [float(x) for x in a.scale.split(",")]
    print(table(icp, kv, scales))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
