#!/usr/bin/env python3
"""Writes tb/params_tt.txt: the typical-corner plant parameters of the logic bench (bench
`logic`), typed in from recorded bench runs of the design as merged.

    python3 tb/params_tt.py            writes tb/params_tt.txt
    python3 tb/params_tt.py OUT        writes OUT

The logic bench runs the RTL around the model's plant (model/sucil_plant.sv); it runs no block
simulation itself, so its plant's figures are typed in here, each beside the run it comes from
(the command and corner; every run is of the schematic at tt: 0.70 V, 25 C, rscale = cscale = 1).
Blocks that have not changed since the model bench's typical-corner run (its committed
model/params_tt.txt) take that run's figures, typed below; blocks changed since (the rings, pgen, the PFD,
the pump with its current code, the preset generator) are typed from their own benches.
Format and meaning of each name: model/README.md. The writer and the reader are the model
bench's (scripts/model.py: write checks, read_params reads the result back)."""

import math
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import model as M                                   # noqa: E402  (scripts/model.py)

# ---- rings: `signoff sim signoff/sucil.toml osc --corner tt --out build/osc_tt_D` (osc bench,
# run osc_tt_D of doc/osc-design.md), its tuning points (tuning.csv, run "tune"): every band at
# vctrl 0.200, 0.275, 0.350, 0.425, 0.500 V; f in GHz
TUNE_V = (0.200, 0.275, 0.350, 0.425, 0.500)
TUNE_F = {
    0: (5.24163, 4.34157, 3.44030, 2.61406, 2.04382),
    1: (4.88555, 4.04420, 3.20207, 2.43396, 1.90128),
    2: (4.54746, 3.76426, 2.97990, 2.26565, 1.76934),
    3: (4.26266, 3.52935, 2.79397, 2.12494, 1.65924),
    4: (3.97702, 3.29455, 2.60872, 1.98519, 1.55014),
    5: (3.74779, 3.10627, 2.46031, 1.87354, 1.46297),
    6: (3.52991, 2.92717, 2.31907, 1.76715, 1.38002),
    7: (3.34341, 2.77358, 2.19812, 1.67602, 1.30911),
    8: (3.13856, 2.60486, 2.06558, 1.57723, 1.23256),
    9: (2.98778, 2.47972, 1.96675, 1.50247, 1.17478),
    10: (2.84113, 2.35797, 1.87058, 1.42960, 1.11829),
    11: (2.71308, 2.25257, 1.78693, 1.36606, 1.06879),
    12: (2.58220, 2.14396, 1.70106, 1.30090, 1.01767),
    13: (2.47489, 2.05383, 1.62938, 1.24639, 0.97571),
    14: (2.36975, 1.96610, 1.55950, 1.19310, 0.93441),
    15: (2.27721, 1.88883, 1.49816, 1.14627, 0.89782),
}

# ---- injection in place: `signoff sim signoff/sucil.toml inj --corner tt` (inj bench, the run
# of doc/injtime-design.md "The pulse in place"): pgen's own pulse through the DCDL into gb
INJ = {   # N: (ring f GHz, no-shift point: pulse centre minus crossing ps, beta, samp's edge
          #      minus crossing at the no-shift point ps, pulse width at gb ps)
    8: (1.95861, -4.79281, 0.310022, -10.3801, 78.725),
    12: (3.08031, -4.54855, 0.315093, -10.1759, 78.553),
}
# ---- pgen: `signoff sim signoff/sucil.toml pgen --corner tt` (pgen bench): DCDL out to the
# pulse centre (pgen_delay_ps), samp's move with half high (pgen_half_ps)
PGEN_DELAY_PS = 68.451
PGEN_HALF_PS = 0.522
# ---- sampler in place: `signoff sim signoff/sucil.toml trim --corner tt` (trim bench, N = 12):
# samp minus the crossing where the decision flips (trim_flip_samp_ps); the sampler decides on
# the waveform this long after samp's edge (near 2.0 GHz, a scratch run of the same deck with
# nsel = 8: -9.44 ps; the model takes one figure)
TRIM_FLIP_SAMP_PS = -9.491
# ---- sampler with the pulse on: `signoff sim signoff/sucil.toml model --corner tt --out
# build/mB_tt` (model bench, its injection runs at N = 12 and 8: samp_pulse_x): a decision made
# inside a pulse centred within this many half periods of a stage-1 crossing reads that
# crossing's direction, not the ring's sign (5 such decisions, 3 farther out that read the ring)
SAMP_PULSE_X = 0.1977
# ---- PFD: `signoff sim signoff/sucil.toml pfd --corner tt` (pfd bench, doc/loop-design.md):
# reset pulse at 0 ps, limiter detection (DN side, the later), limiter's own delay, net charge
PFD = {"pfd_rst_ps": 54.0, "pfd_det_ps": 91.3, "pfd_own_ps": 17.4, "pfd_q0_fc": 0.017}
# ---- pump: `signoff sim signoff/sucil.toml cp --corner tt` (cp bench): Iup and Idn (uA) at
# vout 0.25, 0.35, 0.45 V for codes 0 .. 3 (its run log, vout steps 0, 2, 4); leakage
CP_V = (0.25, 0.35, 0.45)
CP_IUP = {0: (20.93574, 21.31502, 21.56355), 1: (31.02057, 31.58280, 31.91137),
          2: (45.79299, 46.67954, 47.11854), 3: (67.08187, 68.71227, 69.33363)}
CP_IDN = {0: (21.82378, 21.41573, 20.88878), 1: (31.95509, 31.42968, 30.69037),
          2: (46.67707, 46.00493, 44.93446), 3: (67.91068, 67.03318, 65.36077)}
CP_LEAK_NA = 0.022
# ---- preset: `signoff sim benches/blocks.toml pregen --corner tt` (pregen bench, run
# pregen_tt_L2: L0 0.45, L1 0.51, L2 0.57, L3 0.48 vdd): L0 .. L3 on vctrl, and the settling
# within 1 mV after the step L0 -> L1 (76.4 ns for 42.0 mV): a first-order time constant of
# 76.4 ns / ln(42.0)
VPRE_V = (0.31471, 0.35674, 0.39877, 0.33572)
PRE_TAU_PS = 76424.0 / math.log((0.35674 - 0.31471) / 1e-3)
# ---- filter: spice/lpf.sp at tt (R 1.03 kOhm, C1 128 pF, C2 8 pF; rscale = cscale = 1)
LPF = {"lpf_r_ohm": 1030.0, "lpf_c1_f": 128e-12, "lpf_c2_f": 8e-12}
# ---- kicks: ESTIMATE (doc/kick-design.md, "Sequence"): release one to three ring periods after
# the request falls, 1.5 ns to settle, the held rings' phase buffers 4.5 ns to recover: about
# 7 ns at 3.0 GHz; 10 ns taken
KICK_PS = 10000.0
# ---- copied from the model bench's typical-corner file (model/params_tt.txt as committed at
# 5e8e962, written by `signoff sim signoff/sucil.toml model --corner tt`): the blocks unchanged
# since that run (the IP's reference buffer, DCDL, phase buffer, pmux, divider, fcnt, sampler's
# clock to q, phsnap's clock to q); typed here so that a later model run does not change the
# logic bench's plant unseen
MODEL_TT = {
    'refbuf_ps': 10.94112729,
    'dcdl_ps': [
        48.1647904, 49.17809643, 50.19303436, 51.20671144, 52.22248976, 53.23621533,
        54.25097265, 55.26477347, 56.28067892, 57.29445903, 58.30901503, 59.32281188,
        60.33782096, 61.35159482, 62.36595784, 63.37969526, 64.39482547, 65.40843665,
        66.42250737, 67.43601783, 68.45023627, 69.46356492, 70.47718298, 71.49025434,
        72.5040889, 73.5167777, 74.52962749, 75.54215376, 76.55551157, 77.5680171, 78.58040636,
        79.59410686
    ],
    'phbuf_ps': 42.51513237,
    'phbuf_duty': 0.4936749439,
    'pmux_ps': [
        49.99157492, 49.77276574, 49.59584023, 49.7077853, 49.94333844, 49.80172569,
        49.59487582, 49.72250077, 49.94654354, 49.79496755, 49.65100599, 49.77342312,
        50.01913711, 49.81783008, 49.61600229, 49.75945661, 50.01818778, 49.81876214,
        49.61276986, 49.75700648, 50.02040287, 49.81692823, 49.60489481, 49.74832618
    ],
    'pmux_setup_ps': 150.0,
    'pmux_hold_ps': 50.0,
    'pmux_a_ps': 74.98901218,
    'pmux_b_ps': 30.0,
    'div_ps': 34.98901218,
    'div_ratio': [
        0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0, 9.0, 10.0, 11.0, 12.0, 13.0, 14.0, 15.0
    ],
    'fcnt_ps': 46.86207911,
    'samp_cq_ps': 79.18243994,
    'snap_cq_ps': 40.0,
}


def params():
    """(params, header) of the logic bench's typical corner."""
    p = {name: (list(v) if isinstance(v, list) else v) for name, v in MODEL_TT.items()}
    pts = [(b, v, f * 1e9) for b, fs in TUNE_F.items() for v, f in zip(TUNE_V, fs)]
    ring, rep = M.fit_ring(pts, deg=3, weights="bits")
    p.update(ring)
    p["step_ps"] = 10.0
    # pgen: the pulse centre from the pgen bench; samp against it as in place (inj bench, N = 12:
    # samp's edge minus crossing, less the pulse centre minus crossing, at the no-shift point)
    samp_centre = INJ[12][3] - INJ[12][1]
    p["pgen_centre_ps"] = PGEN_DELAY_PS
    p["pgen_samp_ps"] = PGEN_DELAY_PS + samp_centre
    p["pgen_half_ps"] = PGEN_HALF_PS
    p["pgen_width_ps"] = INJ[12][4]
    p["samp_off_ps"] = -TRIM_FLIP_SAMP_PS
    p["samp_pulse_x"] = SAMP_PULSE_X
    p.update(PFD)
    p["cp_v_v"] = list(CP_V)
    p["cp_iup_ua"] = [i for c in range(4) for i in CP_IUP[c]]
    p["cp_idn_ua"] = [i for c in range(4) for i in CP_IDN[c]]
    p["cp_leak_na"] = CP_LEAK_NA
    p.update(LPF)
    p["lpf_pre_tau_ps"] = PRE_TAU_PS
    p["vpre_v"] = list(VPRE_V)
    # injection: g(x) = beta / (2 pi) sin 2 pi (x - x0), x in half periods (positive: the pulse
    # after the crossing); x0 = the no-shift point (pulse centre minus crossing) in half periods
    inj_a, inj_b, x0s = [], [], []
    for n in (8, 12):
        f_ghz, ns_ps, beta = INJ[n][0], INJ[n][1], INJ[n][2]
        x0 = ns_ps * 2.0 * f_ghz * 1e-3
        a1 = -beta / (2 * math.pi) * math.sin(2 * math.pi * x0)
        b1 = beta / (2 * math.pi) * math.cos(2 * math.pi * x0)
        inj_a += [0.0, a1] + [0.0] * 6
        inj_b += [0.0, b1] + [0.0] * 6
        x0s.append(x0)
    p["inj_f_ghz"] = [INJ[8][0], INJ[12][0]]
    p["inj_a"], p["inj_b"], p["inj_k"], p["inj_x0"] = inj_a, inj_b, 1, x0s
    p["kick_ps"] = KICK_PS
    header = [
        "SUCIL logic bench: plant parameters of the TYPICAL CORNER, TYPED IN from recorded runs",
        "(schematic, tt) of the design as merged; not measured in the bench's own run.",
        "GENERATED by python3 tb/params_tt.py (the runs behind each figure are named there).",
        f"rings: osc bench tt (run osc_tt_D), 80 tuning points, fit_ring(deg=3, 'bits'), largest "
        f"residual {rep['max_rel_err'] * 100:.2f} % of f",
        "pgen: pgen bench tt (centre), inj bench tt (samp against the centre in place, width);",
        "sampler: trim bench tt (decision 9.49 ps after samp's edge), with the pulse on: model",
        "bench tt (run mB_tt, samp_pulse_x); injection: inj bench tt",
        "(no-shift point -4.55 / -4.79 ps from the crossing, beta 0.315 / 0.310 at N = 12 / 8);",
        "PFD: pfd bench tt; pump: cp bench tt (codes 0 .. 3); preset: pregen bench tt;",
        "kick_ps: ESTIMATE; refbuf, DCDL, phase buffer, pmux, divider, fcnt, sampler clock to q,",
        "phsnap: the model bench's tt run (model/params_tt.txt at 5e8e962; blocks unchanged since).",
        "format: model/README.md",
    ]
    return p, header


def main(argv):
    out = argv[0] if argv else os.path.join(HERE, "params_tt.txt")
    p, header = params()
    M.write_params(out, p, header)
    M.read_params(out)                      # read back: a garbled file fails here
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
