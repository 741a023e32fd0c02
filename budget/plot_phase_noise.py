#!/usr/bin/env python3
"""Plot SUCIL's phase noise by source (an ESTIMATE) from the jitter bench's phase_noise.csv.

    python3 budget/plot_phase_noise.py RUN_DIR/phase_noise.csv doc/plots/phase_noise.png "CAPTION"

The csv is written by budget/jitter.py into its run folder (L(f) in dBc/Hz at 3.0 GHz by
source); CAPTION names the run (command and corner) and goes under the title. The title and
caption carry no path of the machine.
"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

LABELS = {"ring": "ring (after injection and loop)", "pump": "charge pump",
          "filter_r": "filter resistor", "vbn": "replica bias (vbn)",
          "inj_path": "injection path (DCDL, pulse generator)",
          "ref": "reference (-150 dBc/Hz assumed)", "total": "total",
          "ring_free": "ring free-running"}


def main(argv):
    if len(argv) != 3:
        print(__doc__)
        return 2
    src, out, caption = argv
    with open(src) as fh:
        lines = [ln for ln in fh if not ln.startswith("#")]
    names = lines[0].strip().split(",")
    data = np.array([[float(x) for x in ln.strip().split(",")] for ln in lines[1:]])
    if data.ndim != 2 or data.shape[1] != len(names) or names[0] != "f_hz":
        raise SystemExit(f"{src}: unexpected table")
    f = data[:, 0]
    fig, ax = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    for i, n in enumerate(names[1:], start=1):
        style = {"total": dict(color="k", lw=2.0), "ring_free": dict(color="0.6", ls="--")}
        ax.semilogx(f, data[:, i], label=LABELS.get(n, n), **style.get(n, {}))
    ax.set_xlim(1e4, 4e7)
    ax.set_ylim(-200, -60)
    ax.set_xlabel("offset from 3.0 GHz (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.set_title("SUCIL phase noise by source (ESTIMATE)\n" + caption, fontsize=9)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, loc="lower left")
    fig.tight_layout()
    fig.savefig(out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
