"""Plot ota1's DC gain against its output level, one curve a corner, for the datasheet.

Reads the run.log files that benches/ota1_dc.sp leaves in a signoff run folder (one subfolder a
corner), from the lines 'level V gain_db G' that the deck echoes, and writes a small PNG. It
measures nothing itself: the gains are ngspice's. Usage:
    plot_gain.py SPEC_FOLDER/ota1_dc OUT.png
"""
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

LINE = re.compile(r"^level\s+(\S+)\s+gain_db\s+(\S+)\s*$")


def read(log):
    points = sorted((float(m[1]), float(m[2])) for m in map(LINE.match, log.read_text().splitlines()) if m)
    if not points:
        raise SystemExit(f"{log}: no 'level V gain_db G' lines")
    return points


def main(folder, target):
    runs = sorted(p for p in pathlib.Path(folder).iterdir() if (p / "run.log").is_file() and "sample" not in p.name)
    if not runs:
        raise SystemExit(f"{folder}: no corner folders with a run.log")
    fig, ax = plt.subplots(figsize=(6, 3.6))
    for run in runs:
        levels, gains = zip(*read(run / "run.log"))
        ax.plot(levels, gains, marker=".", lw=1, label=run.name)
    ax.axhline(60, color="k", lw=0.8, ls="--")
    ax.set_xlabel("output level (V)")
    ax.set_ylabel("DC gain (dB)")
    ax.set_title("ota1 extracted, bias cell (schematic) at 1 uA (bench ota1_dc)", fontsize=9)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(target, dpi=90)


if __name__ == "__main__":
    main(*sys.argv[1:3])
