"""Draw the loop model's curves for the datasheet from model bench runs.

Each run folder is one that `signoff sim signoff/metermodulator.toml model --corner C` leaves
(OUT/spec/model/C): the block runs' decks and logs, header.spice, cells.spice and command.log,
what the bench printed. For each folder this script
1. rebuilds the corner's parameter record (LoopParams) from the folder's block runs with
   model/blocks.py's read_run(), the bench's own parsing code, with no simulation;
2. prints the record as the bench prints it (model/report.py) and requires the text to equal the
   parameter lines of the run's command.log, line for line, and the loop runs below to give the
   dr_db and sndr_db that the run printed (to the printed 0.01 dB); otherwise it stops, exit 1;
3. runs the loop (model/loop.py) as model/bench.py does: 101,000 cycles, a tone at 490 Hz,
   seed 1 for every level (the bench's -60 dBFS run) and seed 2 for the bench's -6 dBFS run;
   spectra and figures by model/spectrum.py (1,000 cycles dropped, 100,000 samples, Hann).

Writes, into --outdir:
- spectrum_ff_hot.png (named after the --spectrum run's corner): the output's spectrum for the
  bench's -6 dBFS run, power a 10 Hz bin in dBFS (full scale: a sine of amplitude vref, vref^2/2),
  log frequency to 500 kHz, the band edge marked, the SNDR printed;
- sndr_level.png: SNDR against input level for each --levels run, the dynamic range as the bench
  reads it (full scale over the in-band noise and distortion of the -60 dBFS run, so that the
  line SNDR = level + DR meets 0 dB at -DR dBFS) in the legend. Points where an integrator half
  leaves 0.3 V to VDD-0.3 V (the specification's swing; the circuit would clip there, the model
  does not) are drawn hollow. A level whose bitstream holds no in-band content at all (tone and
  noise both rounding error: a fixed pattern that the input does not reach, as a leaky loop's
  dead zone gives) has no SNDR and is marked x at the foot of the plot. The legend also gives
  the level where the curve itself comes up through 0 dB (linear between grid levels).
It also prints each level's SNDR and the integrators' swing, and the ideal loop's at -6 dBFS.

Usage:
    plot_model.py --spectrum RUN --levels RUN [RUN ...] --outdir DIR
"""
import argparse
import contextlib
import io
import math
import subprocess
import sys
import textwrap
import time
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

# no path simplification on a 50,000-point spectrum (the tone's three-bin peak is also marked:
# it is narrower than a pixel)
plt.rcParams["path.simplify"] = False

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import blocks, bench, loop, spectrum  # noqa: E402
from model.params import LoopParams  # noqa: E402
from model.report import print_params  # noqa: E402

# the level grid (dBFS): 2 dB steps up to -20 dBFS, 1 dB steps above, where the loop overloads;
# -60 dBFS is on it (the bench's dynamic-range run). About 1.1 s a loop run of 101,000 cycles.
LEVELS = [float(x) for x in range(-100, -20, 2)] + [float(x) for x in range(-20, 1)]
SWING_MARGIN = 0.3        # V from either rail: the specification's integrator swing
DEAD = 1e-20              # tone and in-band noise both under this share of full scale: no content


def fail(msg):
    print(f"plot_model: {msg}", file=sys.stderr)
    raise SystemExit(1)


def printed(folder):
    """(parameter lines, {figure: value}) of the run's command.log: the lines before the first
    '# block run' line, and its dr_db and sndr_db."""
    log = Path(folder) / "command.log"
    if not log.is_file():
        fail(f"{folder}: no command.log (not a model bench run folder)")
    lines = log.read_text().splitlines()
    head = []
    for line in lines:
        if line.startswith("# block run "):
            break
        head.append(line)
    figs = {}
    for line in lines:
        for name in ("dr_db", "sndr_db"):
            if line.startswith(name + " = "):
                figs[name] = float(line.split("=", 1)[1])
    if set(figs) != {"dr_db", "sndr_db"}:
        fail(f"{log}: no dr_db or no sndr_db: the bench did not finish")
    return head, figs


def params(folder):
    """The corner's LoopParams from the run folder, checked against what the run printed."""
    try:
        p = blocks.read_run(folder)
    except (OSError, blocks.BlockRunError) as e:
        fail(f"{folder}: {e}")
    buf = io.StringIO()
    with contextlib.redirect_stdout(buf):
        print_params(p)
    mine = buf.getvalue().splitlines()
    head, figs = printed(folder)
    if mine != head:
        diff = [f"  printed {a!r}\n  read    {b!r}" for a, b in zip(head, mine) if a != b]
        fail(f"{folder}: the parameters read back differ from those the run printed "
             f"({len(head)} and {len(mine)} lines):\n" + "\n".join(diff[:5]))
    print(f"{folder}: {len(mine)} parameter lines read back, equal to the run's command.log")
    return p, figs


def corner_of(folder):
    return Path(folder).resolve().name


def run_name(folder):
    """'signoff sim of the model bench at C (OUT, DATE)' for a caption."""
    f = Path(folder).resolve()
    out = f.parents[2]
    try:
        out = out.relative_to(ROOT)
    except ValueError:
        pass
    day = time.strftime("%Y-%m-%d", time.localtime((f / "command.log").stat().st_mtime))
    return f"signoff sim of the model bench at {corner_of(f)} ({out}, {day})"


def commit():
    try:
        head = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"],
                              capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--",
                                "model", "cells", "benches", "layout", "signoff"],
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "commit unknown"
    return f"commit {head}" + (" with uncommitted changes" if dirty else "")


def loop_run(p, level, seed):
    """One run of the bench's length: (decisions, simulate()'s record)."""
    u = loop.sine(bench.N, 10 ** (level / 20), bench.F0, vref=p.vref)
    r = loop.simulate(u, p, seed=seed)
    return r["d"], r


def swing(p, r):
    """(y1 peak, y2 peak differential, lowest and highest half level) after the settling cycles."""
    s = spectrum.SETTLE
    halves = np.concatenate([r[k][s:] for k in ("y1p", "y1n", "y2p", "y2n")])
    return (float(np.max(np.abs(r["y1"][s:]))), float(np.max(np.abs(r["y2"][s:]))),
            float(halves.min()), float(halves.max()))


def within(p, sw):
    vdd = 2 * p.vcm
    return sw[2] >= SWING_MARGIN and sw[3] <= vdd - SWING_MARGIN


def check(name, folder, got, figs):
    if round(got, 2) != round(figs[name], 2):
        fail(f"{folder}: {name} {got:.4f} from the loop run here, {figs[name]:.2f} printed by "
             "the run")
    print(f"{folder}: {name} {got:.2f} dB, as the run printed")


def caption(fig, text, width=128):
    """The run's caption under the axes; returns the share of the figure's height it takes."""
    lines = textwrap.wrap(text, width)
    fig.text(0.01, 0.01, "\n".join(lines), fontsize=6, va="bottom", ha="left")
    return 0.02 + len(lines) * (6 * 1.25 / 72) / fig.get_figheight()


VIEW = "block runs on ota1, bootsw, int1sw and int1 extracted, the other cells schematic"


def plot_spectrum(folder, outdir):
    p, figs = params(folder)
    corner = corner_of(folder)
    t0 = time.monotonic()
    d, r = loop_run(p, bench.LEVEL_SNDR_DBFS, bench.SEED + 1)
    sndr = spectrum.sndr_db(d, p.vref, bench.F0)
    check("sndr_db", folder, sndr, figs)
    _, noise = spectrum.tone_and_noise(d, p.vref, bench.F0)
    v = p.vref * np.asarray(d[spectrum.SETTLE:], float)
    pw = spectrum.periodogram(v)
    fs_power = p.vref ** 2 / 2
    f = np.arange(len(pw)) * spectrum.FS / len(v)
    db = 10 * np.log10(np.maximum(pw, 1e-30) / fs_power)
    sw = swing(p, r)
    print(f"{corner} -6 dBFS (seed {bench.SEED + 1}): SNDR {sndr:.2f} dB, y1 peak {sw[0]:.3f} V, "
          f"y2 peak {sw[1]:.3f} V, halves {sw[2]:.3f} to {sw[3]:.3f} V "
          f"({time.monotonic() - t0:.1f} s)")

    fig, ax = plt.subplots(figsize=(6.4, 3.9))
    ax.semilogx(f[1:], db[1:], lw=0.4, color="C0")
    m = int(np.argmax(pw[spectrum.DC_BINS:])) + spectrum.DC_BINS
    ax.plot([f[m]], [db[m]], "v", color="C3", ms=4)
    ax.annotate(f"tone, {db[m]:.1f} dBFS in its peak bin", (f[m], db[m]), xytext=(-8, 0), ha="right",
                textcoords="offset points", fontsize=7, color="C3")
    ax.axvline(spectrum.BAND, color="k", lw=0.8, ls="--")
    ax.text(spectrum.BAND * 1.08, -20, "band edge 1.95 kHz", fontsize=7, rotation=90, va="top")
    ax.set_xlim(10, spectrum.FS / 2)
    ax.set_ylim(-180, 5)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("power in a 10 Hz bin (dBFS)")
    ax.set_title(f"Model output spectrum, -6 dBFS at 490 Hz, {corner}", fontsize=9)
    ax.text(0.03, 0.05, f"SNDR {sndr:.2f} dB in 1.95 kHz\nin-band noise and distortion "
            f"{10 * math.log10(noise / fs_power):.1f} dBFS", transform=ax.transAxes, fontsize=8,
            va="bottom", bbox=dict(fc="white", ec="0.7"))
    ax.grid(alpha=0.3, which="both", lw=0.4)
    h = caption(fig, f"model (model/loop.py), parameters from its {VIEW}, {corner}: "
                     f"{run_name(folder)}, {commit()}; 100,000 samples after 1,000, Hann (a tone's "
                     f"peak bin reads 1.8 dB under its level), noise seed {bench.SEED + 1}; "
                     "tools/plot_model.py")
    fig.tight_layout(rect=(0, h, 1, 1))
    out = Path(outdir) / f"spectrum_{corner}.png"
    fig.savefig(out, dpi=90)
    plt.close(fig)
    print(f"wrote {out} ({out.stat().st_size // 1024} kB)")


def zero_crossing(rows):
    """The level where the curve last comes up through SNDR = 0 dB: between the highest level at
    which SNDR <= 0 (or no signal at all) and the next, linearly; None if there is no such level.
    rows: (level, SNDR or None, ...) rising in level."""
    below = [i for i, r in enumerate(rows) if r[1] is None or r[1] <= 0]
    if not below or below[-1] + 1 >= len(rows):
        return None
    i = below[-1]
    (l0, s0), (l1, s1) = rows[i][:2], rows[i + 1][:2]
    if s0 is None:
        return l1
    return l0 + (0 - s0) * (l1 - l0) / (s1 - s0)


def plot_levels(folders, outdir):
    fig, ax = plt.subplots(figsize=(6.8, 4.4))
    names = []
    dead_any = False
    for i, folder in enumerate(folders):
        p, figs = params(folder)
        corner = corner_of(folder)
        names.append(run_name(folder))
        fs_power = p.vref ** 2 / 2
        t0 = time.monotonic()
        rows = []
        dr = None
        for lv in LEVELS:
            d, r = loop_run(p, lv, bench.SEED)
            tone, noise = spectrum.tone_and_noise(d, p.vref, bench.F0)
            # a bitstream with no in-band content at all (a fixed pattern, as the loop's dead zone
            # gives) has no SNDR: tone and noise are both rounding error
            dead = max(tone, noise) < DEAD * fs_power
            sn = None if dead else spectrum.sndr_db(d, p.vref, bench.F0)
            rows.append((lv, sn, swing(p, r)))
            if lv == bench.LEVEL_DR_DBFS:
                dr = spectrum.dr_db(d, p.vref, bench.F0)
        check("dr_db", folder, dr, figs)
        dt = time.monotonic() - t0
        print(f"{corner}: {len(LEVELS)} loop runs in {dt:.0f} s ({dt / len(LEVELS):.2f} s a run)")
        print(f"{corner}: level dBFS, SNDR dB, y1 peak V, y2 peak V, lowest and highest half V")
        for lv, sn, sw in rows:
            flag = "" if within(p, sw) else "  (a half beyond 0.3 V of a rail)"
            st = "   none (no in-band content: a fixed pattern)" if sn is None else f"{sn:7.2f}"
            print(f"  {lv:6.1f} {st} {sw[0]:.3f} {sw[1]:.3f} {sw[2]:.3f} {sw[3]:.3f}{flag}")
        cross = zero_crossing(rows)
        print(f"{corner}: DR {dr:.2f} dB from the -60 dBFS run; the curve crosses 0 dB at "
              + (f"{cross:.1f} dBFS" if cross is not None else "no level of the grid"))
        color = f"C{i}"
        live = [r for r in rows if r[1] is not None]
        lv = np.array([r[0] for r in live])
        sn = np.array([r[1] for r in live])
        ok = np.array([within(p, r[2]) for r in live])
        peak = max(live, key=lambda r: r[1] if within(p, r[2]) else -math.inf)
        ax.plot(lv, sn, color=color, lw=0.8)
        ax.plot(lv[ok], sn[ok], "o", color=color, ms=3,
                label=f"{corner}: DR {dr:.2f} dB (SNDR = 0 dB at {-dr:.2f} dBFS from the "
                      f"-60 dBFS run)\n    curve through 0 dB at "
                      + (f"{cross:.1f} dBFS" if cross is not None else "none") +
                      f"; peak {peak[1]:.1f} dB at {peak[0]:.0f} dBFS")
        if (~ok).any():
            ax.plot(lv[~ok], sn[~ok], "o", mfc="none", color=color, ms=4)
        dead = [r[0] for r in rows if r[1] is None]
        if dead:
            dead_any = True
            ax.plot(dead, [-17 + 1.5 * i] * len(dead), "x", color=color, ms=4)
        # the bench's reading: SNDR = level + DR, through the -60 dBFS run's noise
        x = np.array([-dr, bench.LEVEL_DR_DBFS])
        ax.plot(x, x + dr, color=color, lw=0.7, ls=":")
        # the bench's SNDR run (-6 dBFS, its own seed)
        d, _ = loop_run(p, bench.LEVEL_SNDR_DBFS, bench.SEED + 1)
        s6 = spectrum.sndr_db(d, p.vref, bench.F0)
        check("sndr_db", folder, s6, figs)
        ax.plot([bench.LEVEL_SNDR_DBFS], [s6], "*", color=color, mec="k", mew=0.5, ms=9)
    ax.axhline(0, color="k", lw=0.6)
    ax.axvline(-86, color="0.4", lw=0.7, ls="--")
    ax.text(-85.5, 40, "DR 86 dB\n(specification)", fontsize=6.5, color="0.3")
    ax.set_xlim(-102, 2)
    ax.set_ylim(-20, 110)
    ax.set_xlabel("input level (dBFS), 490 Hz")
    ax.set_ylabel("SNDR in 1.95 kHz (dB)")
    ax.set_title("Model SNDR against input level", fontsize=9)
    ax.grid(alpha=0.3, lw=0.4)
    ax.legend(fontsize=6.5, loc="upper left")
    h = caption(fig, f"model (model/loop.py), parameters from its {VIEW}: "
                     + "; ".join(names) + f"; {commit()}. Noise seed 1 at every level; star: the "
                     "bench's -6 dBFS run (seed 2); dotted: SNDR = level + DR; hollow: an "
                     "integrator half beyond 0.3 V of a rail (the model does not clip)"
                     + ("; x: no in-band content at all, the bitstream a fixed pattern that the "
                        "input does not reach (no SNDR)" if dead_any else "")
                     + ". tools/plot_model.py")
    fig.tight_layout(rect=(0, h, 1, 1))
    out = Path(outdir) / "sndr_level.png"
    fig.savefig(out, dpi=90)
    plt.close(fig)
    print(f"wrote {out} ({out.stat().st_size // 1024} kB)")


def ideal_swing():
    p = LoopParams()
    _, r = loop_run(p, bench.LEVEL_SNDR_DBFS, bench.SEED + 1)
    sw = swing(p, r)
    print(f"ideal loop (LoopParams()), -6 dBFS: y1 peak {sw[0]:.3f} V, y2 peak {sw[1]:.3f} V")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--spectrum", required=True, help="model bench run folder (spec/model/C)")
    ap.add_argument("--levels", required=True, nargs="+", help="model bench run folders")
    ap.add_argument("--outdir", required=True)
    a = ap.parse_args(argv)
    t0 = time.monotonic()
    Path(a.outdir).mkdir(parents=True, exist_ok=True)
    ideal_swing()
    plot_spectrum(a.spectrum, a.outdir)
    plot_levels(a.levels, a.outdir)
    print(f"plot_model: {time.monotonic() - t0:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
