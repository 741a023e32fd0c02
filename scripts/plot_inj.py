#!/usr/bin/env python3
"""Plot of what one injection pulse does to the ring against where it lands (inj bench).

    python3 scripts/plot_inj.py OUT.png CORNER=RUN_LOG [CORNER=RUN_LOG ...]

Each RUN_LOG is the log of one inj bench run (`signoff sim signoff/sucil.toml inj --corner C`
leaves it as spec/inj/C/run.log in its run folder). From the figures the bench prints as
`name = number` it takes, for N = 12 and N = 8, the period (inj12_t_ps), the offsets
inj12_off<k>_ps and the phase shifts inj12_shift<k>_ps, and the no-shift point inj12_noshift_ps,
and draws the shift against the offset as a fraction of the period, one panel a frequency, one
line a corner. doc/plots/inj_shift.png is made by this script.
"""

import re
import sys

LINE = re.compile(r"^\s*(inj(?:12|8)_[a-z0-9_]+)\s*=\s*(\S+)\s*$")


class PlotError(RuntimeError):
    """A log is missing, or lacks or garbles a figure the plot needs."""


def read_figures(text):
    """{name: value} of the inj bench's figures in a log's text; a figure printed twice or
    unreadable is an error."""
    out = {}
    for line in text.splitlines():
        m = LINE.match(line)
        if not m:
            continue
        name, value = m.groups()
        try:
            v = float(value)
        except ValueError:
            raise PlotError(f"unreadable value in {line.strip()!r}") from None
        if name in out:
            raise PlotError(f"{name} printed twice")
        out[name] = v
    return out


def curve(fig, n):
    """(offsets / T, shifts in ps, no-shift point / T) for N = n, sorted by offset."""
    p = f"inj{n}_"
    for key in ("t_ps", "noshift_ps"):
        if p + key not in fig:
            raise PlotError(f"{p}{key} missing")
    t = fig[p + "t_ps"]
    if t <= 0:
        raise PlotError(f"{p}t_ps is {t}")
    pts = []
    k = 0
    while p + f"off{k}_ps" in fig:
        if p + f"shift{k}_ps" not in fig:
            raise PlotError(f"{p}shift{k}_ps missing")
        pts.append((fig[p + f"off{k}_ps"] / t, fig[p + f"shift{k}_ps"]))
        k += 1
    if len(pts) < 4:
        raise PlotError(f"{p}: only {len(pts)} offsets")
    pts.sort()
    return [a for a, _ in pts], [b for _, b in pts], fig[p + "noshift_ps"] / t


def main(argv):
    if len(argv) < 3:
        raise PlotError(__doc__.strip().splitlines()[2].strip())
    out, runs = argv[1], []
    for arg in argv[2:]:
        if "=" not in arg:
            raise PlotError(f"{arg!r}: expected CORNER=RUN_LOG")
        corner, path = arg.split("=", 1)
        try:
            text = open(path, errors="replace").read()
        except OSError as e:
            raise PlotError(f"{path}: {e.strerror}") from None
        runs.append((corner, read_figures(text)))
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    for ax, n, f in zip(axes, (12, 8), ("3.0", "2.0")):
        for corner, figs in runs:
            x, y, x0 = curve(figs, n)
            line, = ax.plot(x, y, "o-", ms=3, label=corner)
            ax.plot([x0], [0], "x", color=line.get_color(), ms=8)
        ax.axhline(0, color="0.6", lw=0.6)
        ax.axvline(0, color="0.6", lw=0.6)
        ax.set_title(f"N = {n} (near {f} GHz)")
        ax.set_xlabel("pulse centre - undisturbed crossing (periods)")
    axes[0].set_ylabel("phase shift of the ring (ps)")
    axes[0].legend(title="corner (x: no shift)", fontsize=8)
    fig.suptitle("One injection pulse, pgen through the DCDL (inj bench, schematic)", fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=90)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except PlotError as e:
        print(f"plot_inj: {e}", file=sys.stderr)
        sys.exit(1)
