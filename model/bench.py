"""The model bench: the loop model's dynamic range and SNDR at one corner.

signoff starts this command in the project's root with the corner in SIGNOFF_CORNER, SIGNOFF_VDD,
SIGNOFF_TEMP (and SIGNOFF_SEED in mismatch runs), the cells in SIGNOFF_HEADER and SIGNOFF_NETLIST,
and a run folder of its own in SIGNOFF_DIR. It
1. makes the block runs of model/blocks.py in SIGNOFF_DIR (one ngspice thread each) and prints
   every parameter with the run behind it;
2. runs the loop of model/loop.py, noise seeded, for 101,000 cycles twice: a -60 dBFS tone and a
   -6 dBFS tone, both at 490 Hz (bin 49 of the 100,000-sample record, coherent);
3. prints dr_db, the full-scale sine's power (vref^2/2 = 0.32 V^2 differential) over the in-band
   noise and distortion of the -60 dBFS run, and sndr_db, the -6 dBFS tone over its in-band noise
   and distortion (model/spectrum.py: 1,000 settling cycles dropped, 100,000 samples, Hann window,
   band 1.95 kHz).
A block run that fails, or a figure it lacks, ends the bench with no figure (exit 1).
"""
import os
import sys

from model import blocks, loop, spectrum
from model.report import print_params

SEED = 1                                  # the loop's noise, fixed
N = spectrum.SETTLE + spectrum.RECORD     # 101,000 cycles a run
F0 = spectrum.F_TONE                      # 490 Hz
LEVEL_DR_DBFS = -60.0                     # the dynamic range's tone
LEVEL_SNDR_DBFS = -6.0                    # the SNDR's tone


def run(p, level_dbfs, seed):
    u = loop.sine(N, 10 ** (level_dbfs / 20), F0, vref=p.vref)
    return loop.simulate(u, p, seed=seed)["d"]


def main():
    try:
        p = blocks.measure_from_env(os.environ["SIGNOFF_DIR"])
    except (KeyError, blocks.BlockRunError) as e:
        print(f"model: the block runs failed: {e}", file=sys.stderr)
        return 1
    print_params(p)
    for deck, s in blocks.LAST_RUNS.items():
        print(f"# block run {deck}: {s:.0f} s")
    d_dr = run(p, LEVEL_DR_DBFS, SEED)
    d_sn = run(p, LEVEL_SNDR_DBFS, SEED + 1)
    print(f"dr_db = {spectrum.dr_db(d_dr, p.vref, F0):.2f}")
    print(f"sndr_db = {spectrum.sndr_db(d_sn, p.vref, F0):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
