"""The agreement post of the conversion benches (conv, conv_tt): the model against the transistors.

After a conversion deck has run, signoff starts this script in the project's root with the run's
folder in SIGNOFF_DIR (run.log, decisions.txt), the corner in SIGNOFF_CORNER, SIGNOFF_VDD and
SIGNOFF_TEMP, and the deck's cells in SIGNOFF_HEADER and SIGNOFF_NETLIST (design review, findings
R8 and R18). It
1. reads from the run its own state at the window's start: y1_start_v and y2_start_v (printed by
   benches/agree_state.inc), the input u_in_v, and the decisions of the window (decisions.txt,
   benches/decision_record.inc: one bit per cycle);
2. makes the model's block runs at the same corner (model/blocks.py, the same code as the model
   bench, in a folder of its own under the run's, model_blocks/), on the run's own cells.spice
   and the header that signoff wrote into the run's deck (run_header below);
3. runs the model over the window's cycles from that state, its first decision the run's own,
   with the same input, noise on and seeded;
4. prints model_mean, transistor_mean (the mean of the recorded bits, +1 for 1 and -1 for 0) and
   model_diff = |model_mean - transistor_mean|, in full-scale units; then run_time_s, the
   conversion's own run time, and post_time_s, this post's.
Any missing or garbled input is an error (exit 1, no figure).
"""
import os
import sys
import time

import numpy as np

from model import blocks, loop
from model.report import print_params

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import decisions  # noqa: E402  (the decision record's reader)

SEED = 1          # the model's noise, fixed
T0 = time.monotonic()
STATE = ("y1_start_v", "y2_start_v", "u_in_v")


def transistor_run(folder):
    """(y1, y2, u, bits as +1/-1) of the conversion run in folder."""
    figs = blocks.read_figures(os.path.join(folder, "run.log"), STATE)
    rows = decisions.read(os.path.join(folder, "decisions.txt"))
    d = np.array([1 if b else -1 for _, _, b in rows], dtype=float)
    return figs["y1_start_v"], figs["y2_start_v"], figs["u_in_v"], d


def run_header(folder, work, header):
    """The corner's header (models, .temp, .param vdd, seed) for the block runs. A post is given
    SIGNOFF_HEADER, but in a deck's run folder the file it names is not written (signoff writes
    the header into the deck, run.sp, ahead of `.include cells.spice`); then the header is those
    lines of run.sp, written to work/header.spice. Fails if run.sp holds no such include."""
    if header and os.path.isfile(header):
        return header
    with open(os.path.join(folder, "run.sp")) as f:
        lines = f.read().splitlines()
    for i, line in enumerate(lines):
        if line.strip().lower() == ".include cells.spice":
            os.makedirs(work, exist_ok=True)
            out = os.path.join(work, "header.spice")
            with open(out, "w") as f:
                f.write("\n".join(lines[1:i]) + "\n")
            return out
    raise blocks.BlockRunError(f"the run's deck {folder}/run.sp has no '.include cells.spice' "
                               f"line to take the header from")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("agreement: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        y1, y2, u, d_tr = transistor_run(folder)
    except (OSError, ValueError, blocks.BlockRunError) as e:
        print(f"agreement: the transistor run's record: {e}", file=sys.stderr)
        return 1
    work = os.path.join(folder, "model_blocks")
    try:
        env = dict(os.environ)
        env["SIGNOFF_HEADER"] = run_header(folder, work, env.get("SIGNOFF_HEADER", ""))
        p = blocks.measure_from_env(work, env)
    except (OSError, KeyError, blocks.BlockRunError) as e:
        print(f"agreement: the model's block runs failed: {e}", file=sys.stderr)
        return 1
    print_params(p)
    res = loop.simulate(np.full(len(d_tr), u), p, seed=SEED, state=(y1, y2),
                        first_decision=int(d_tr[0]))
    model_mean = float(np.mean(res["d"]))
    transistor_mean = float(np.mean(d_tr))
    print(f"model_cycles = {len(d_tr)}")
    print(f"model_mean = {model_mean:.6f}")
    print(f"transistor_mean = {transistor_mean:.6f}")
    print(f"model_diff = {abs(model_mean - transistor_mean):.6f}")
    # the conversion's own run time: signoff writes run.log.cmd as the deck starts, and ngspice
    # writes run.log to its end; and this post's, block runs included
    try:
        run_s = (os.path.getmtime(os.path.join(folder, "run.log"))
                 - os.path.getmtime(os.path.join(folder, "run.log.cmd")))
        print(f"run_time_s = {run_s:.0f}")
    except OSError as e:
        print(f"agreement: the run's time is not read: {e}", file=sys.stderr)
        return 1
    print(f"post_time_s = {time.monotonic() - T0:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
