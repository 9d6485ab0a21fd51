"""Plot the demo run: y1 and y2 (differential) and the bitstream against time.

Reads the file that benches/demo.sp writes with ngspice's wrdata (pairs of columns: time, value)
and writes a small PNG. It measures nothing; the bitstream mean is printed by the deck itself.
"""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main(source, target):
    data = np.loadtxt(source)
    if data.ndim != 2 or data.shape[1] < 6:
        raise SystemExit(f"{source}: expected time/value pairs for y1, y2 and bs")
    t_us = data[:, 0] * 1e6
    fig, axes = plt.subplots(3, 1, figsize=(7, 5), sharex=True)
    for ax, column, label in zip(axes, (1, 3, 5), ("y1 (V, differential)", "y2 (V, differential)", "bs (V)")):
        ax.plot(t_us, data[:, column], lw=0.8)
        ax.set_ylabel(label, fontsize=8)
        ax.grid(alpha=0.3)
    axes[-1].set_xlabel("time (us)")
    axes[0].set_title("metermodulator, transistors, tt, +0.3 FS DC input", fontsize=9)
    fig.tight_layout()
    fig.savefig(target, dpi=90)


if __name__ == "__main__":
    main(*sys.argv[1:3])
