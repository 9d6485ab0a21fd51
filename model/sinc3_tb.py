"""The decimator's bench: rtl/sinc3.sv in Icarus against the model's words (model/sinc3.py).

signoff starts this command in the project's root with a run folder of its own in SIGNOFF_DIR. It
1. makes the segments' bitstreams: the ideal loop of model/loop.py (LoopParams(), which draws
   no noise; its seed fixed all the same) on a -6 dBFS tone at 490 Hz and on a DC input of
   +0.3 FS, seeded random bits, and runs of all ones and all zeros (2,048 samples each, over
   the filter's 766), both ways round;
2. computes the model's words for each segment (a direct convolution with the filter's 766
   coefficients, from the segment's reset) and checks that the full-scale runs give exactly
   +2^24 and -2^24;
3. writes plan.txt, bits.mem and words.mem into SIGNOFF_DIR, compiles rtl/sinc3.sv and
   rtl/sinc3_tb.sv with iverilog -g2012 and runs vvp there (rtl/sinc3_tb.sv: each segment after
   a reset asserted and released between clock edges, every word compared, unknown outputs
   counted from the first assertion on);
4. prints the bench's figures: failures, words_checked, words_expected, reset_unknowns, and the
   run's size as the SV bench read it (segments, samples, resets); the model's count of
   full-scale words as a comment line.
Anything that fails to run (no SIGNOFF_DIR; iverilog or vvp missing or failing, any warning of
iverilog -Wall, anything vvp writes to stderr; a line of the bench's output that is not
understood, a figure missing, a word count other than the model's) ends the bench with no figure
(exit 1).
"""
import os
import re
import shutil
import subprocess
import sys
import time

import numpy as np

from model import loop, sinc3
from model.params import LoopParams

SEED = 1                     # the loop's noise (none in the ideal loop) and the random bits
F_TONE = 490.0               # Hz, as the model bench's tones
TONE_DBFS = -6.0
N_TONE = 60_000              # 234 x 256 + 96: the next reset cuts a word in progress
DC_FS = 0.3
N_DC = 20_000
N_RANDOM = 5_000
N_RUN = 2_048                # each run of ones or zeros: 8 words, the last 5 of them at +/-2^24
RTL = ["rtl/sinc3.sv", "rtl/sinc3_tb.sv"]
FIGURES = ["failures", "words_checked", "words_expected", "reset_unknowns", "segments",
           "samples", "resets"]


class BenchError(Exception):
    pass


def segments():
    """[(name, bits as 0/1 int array)]: the bitstreams, one a reset."""
    p = LoopParams()

    def loop_bits(u):
        d = loop.simulate(u, p, seed=SEED)["d"]
        return (np.asarray(d) > 0).astype(np.int64)

    tone = loop_bits(loop.sine(N_TONE, 10 ** (TONE_DBFS / 20), F_TONE, vref=p.vref))
    dc = loop_bits(np.full(N_DC, DC_FS * p.vref))
    rand = np.random.default_rng(SEED).integers(0, 2, N_RANDOM).astype(np.int64)
    ones, zeros = np.ones(N_RUN, dtype=np.int64), np.zeros(N_RUN, dtype=np.int64)
    return [("tone_m6dbfs", tone), ("dc_p0.3fs", dc), ("random", rand),
            ("ones_then_zeros", np.concatenate([ones, zeros])),
            ("zeros_then_ones", np.concatenate([zeros, ones]))]


def check_full_scale(segs, words):
    """The runs of ones and zeros must reach exactly +2^24 and -2^24: returns how many words do."""
    n_fs = 0
    for (name, _), w in zip(segs, words):
        if name in ("ones_then_zeros", "zeros_then_ones"):
            pos = sum(1 for v in w if v == sinc3.FULL_SCALE)
            neg = sum(1 for v in w if v == -sinc3.FULL_SCALE)
            if pos < 1 or neg < 1:
                raise BenchError(f"model: segment {name} gives {pos} words at +2^24 and {neg} at -2^24")
            n_fs += pos + neg
        if any(abs(v) > sinc3.FULL_SCALE for v in w):
            raise BenchError(f"model: segment {name} has a word beyond +/-2^24")
    return n_fs


def write_inputs(run_dir, segs, words):
    with open(os.path.join(run_dir, "plan.txt"), "w") as f:
        f.write(f"{len(segs)} {sinc3.SYNC_EDGES} {sinc3.LATENCY} {sinc3.FIRST_NEWEST} {sinc3.R}\n")
        for (_, b), w in zip(segs, words):
            f.write(f"{len(b)} {len(w)}\n")
    with open(os.path.join(run_dir, "bits.mem"), "w") as f:
        for _, b in segs:
            f.write("".join(f"{int(v):x}\n" for v in b))
    mask = (1 << 26) - 1
    with open(os.path.join(run_dir, "words.mem"), "w") as f:
        for w in words:
            f.write("".join(f"{v & mask:07x}\n" for v in w))
    with open(os.path.join(run_dir, "segments.txt"), "w") as f:
        f.write("# segment samples words (model/sinc3.py; word j's newest sample is "
                f"{sinc3.FIRST_NEWEST} + {sinc3.R} j)\n")
        for (name, b), w in zip(segs, words):
            f.write(f"{name} {len(b)} {len(w)}\n")


def run_icarus(root, run_dir):
    """Compile and run the bench; returns vvp's stdout lines."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    exe = os.path.join(run_dir, "sinc3_tb.vvp")
    comp = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", exe] + [os.path.join(root, f) for f in RTL],
                          capture_output=True, text=True)
    with open(os.path.join(run_dir, "iverilog.log"), "w") as f:
        f.write(comp.stdout + comp.stderr)
    if comp.returncode != 0 or not os.path.isfile(exe):
        raise BenchError(f"iverilog failed (exit {comp.returncode}):\n{comp.stdout}{comp.stderr}")
    if (comp.stdout + comp.stderr).strip():          # -Wall but the RTL's missing `timescale (zero-delay logic): any warning fails
        raise BenchError(f"iverilog reported a problem:\n{comp.stdout}{comp.stderr}")
    sim = subprocess.run(["vvp", "-n", exe], cwd=run_dir, capture_output=True, text=True)
    with open(os.path.join(run_dir, "vvp.log"), "w") as f:
        f.write(sim.stdout + sim.stderr)
    if sim.returncode != 0:
        raise BenchError(f"vvp failed (exit {sim.returncode}):\n{sim.stdout[-2000:]}{sim.stderr}")
    if sim.stderr.strip():
        raise BenchError(f"vvp wrote to stderr:\n{sim.stderr}")
    return sim.stdout.splitlines()


def parse(lines):
    """The bench's results from its output: every line must be FAIL, SEGMENT, RESULT or the final
    DONE."""
    results, fails, per_seg, done = {}, [], [], False
    for line in lines:
        if done:
            raise BenchError(f"bench output after DONE: {line!r}")
        if line.startswith("FAIL "):
            fails.append(line[5:])
            continue
        m = re.fullmatch(r"SEGMENT (\d+) failures (\d+) words (\d+)", line)
        if m:
            per_seg.append(tuple(int(g) for g in m.groups()))
            continue
        m = re.fullmatch(r"RESULT (\w+) (-?\d+)", line)
        if m:
            if m.group(1) in results:
                raise BenchError(f"bench printed {m.group(1)} twice")
            results[m.group(1)] = int(m.group(2))
            continue
        if line == "DONE":
            done = True
            continue
        raise BenchError(f"bench output not understood: {line!r}")
    if not done:
        raise BenchError("the bench did not finish (no DONE)")
    missing = [k for k in FIGURES if k not in results]
    if missing:
        raise BenchError(f"bench printed no {', '.join(missing)}")
    return results, fails, per_seg


def main():
    t0 = time.time()
    try:
        run_dir = os.environ.get("SIGNOFF_DIR")
        if not run_dir or not os.path.isdir(run_dir):
            raise BenchError("SIGNOFF_DIR is not set to a folder")
        root = os.getcwd()
        segs = segments()
        words = [sinc3.words(b) for _, b in segs]
        n_fs = check_full_scale(segs, words)
        n_words = sum(len(w) for w in words)
        n_bits = sum(len(b) for _, b in segs)
        write_inputs(run_dir, segs, words)
        results, fails, per_seg = parse(run_icarus(root, run_dir))
        if [s for s, _, _ in per_seg] != list(range(len(segs))):
            raise BenchError(f"the bench reported segments {[s for s, _, _ in per_seg]}")
        if results["words_expected"] != n_words or results["samples"] != n_bits \
                or results["segments"] != len(segs):
            raise BenchError(f"the bench read {results['segments']} segments, {results['samples']} samples "
                             f"and {results['words_expected']} words; the model wrote {len(segs)}, "
                             f"{n_bits} and {n_words}")
        if results["words_checked"] != n_words:
            for f in fails:
                print(f"sinc3_tb: {f}", file=sys.stderr)
            raise BenchError(f"the RTL gave {results['words_checked']} of the model's {n_words} words")
        if results["failures"] < 0 or results["reset_unknowns"] < 0:
            raise BenchError("negative counts")
    except (BenchError, OSError, ValueError) as e:
        print(f"sinc3_tb: {e}", file=sys.stderr)
        return 1
    for ((name, b), w), (_, nf, nr) in zip(zip(segs, words), per_seg):
        print(f"# segment {name}: {len(b)} samples, {len(w)} words in the model, {nr} read, {nf} failures")
    for f in fails:
        print(f"# {f}")
    for k in FIGURES:
        print(f"{k} = {results[k]}")
    print(f"# the model's words at exactly +/-2^24 (the runs of ones and zeros): {n_fs}")
    print(f"# run time {time.time() - t0:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
