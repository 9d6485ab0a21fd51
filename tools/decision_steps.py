#!/usr/bin/env python3
"""Writes benches/decision_steps.inc, the conversion benches' time-step guide at the comparator's
decision and reset and at the start of phase 2 (design review, findings R13 and R20).

    python3 tools/decision_steps.py > benches/decision_steps.inc

The comparator regenerates in well under a nanosecond at the start of each phase 1 (pc rising)
and resets at pc's fall, and the adder resets at p1a's rise, while the rest of the 1 us cycle
moves slowly. ngspice's step control let steps of 0.5 to 2.6 ns cross these edges (at reltol
1e-3 and 1e-4 alike), and the bistable StrongARM and its SR latch, solved over such a step,
landed in either state: decisions against the adder's output, and latched bits that changed
state at the comparator's reset or at the adder's. A source on a node of its own, whose waveform
is flat, puts a breakpoint every SPACING ns in windows of each cycle; at a breakpoint the solver
restarts with a short first-order step.
The windows are timed as the conversion benches time their cycles, from their ckn source's fall
(clk rises about 1 ns later), and come from clkgen's edges at every corner: EDGES, the 10% and
90% times that clkgen_t prints (t_SIG_EDGE10_ns, t_SIG_EDGE90_ns: cycle 3, after its source
starts to fall, clkgen's schematic at its bench loads). check() requires each edge of each corner
to lie in one window, the window starting BEFORE ns or more ahead of its 10% point and ending
AFTER ns or more past its 90% point, and for pc's rise past the decision too (its 90% point plus
DECISION, the comparator's delay for 1 mV at ss_cold, comp_t's delay_1mv_ns); main() refuses to
write a guide that fails it. The first window covers pc's rise and the decision (13.4 to 32.0
ns, the decision's end at ss_cold), pc's fall (44.9 to 105.1 ns) and p1a's rise (52.9 to 121.2
ns); the second the start of phase 2, where p2, p2h and p2d rise (512.9 to 536.2 ns). Without
the second the solver crossed those edges in 1.1 to 2.5 ns steps, and the comparator's SR latch,
holding its decision, changed state within one such step in 2 of 120 cycles of the demo run at
tt and in 6 of 300 of conv_tt (latch_upsets; the DAC then integrated the other bit).
The spacing: 0.5 ns, the widest of 0.5, 1 and 2 ns at which every decision went by the sign of
the adder's output s outside +/-2 mV (tools/decisions.py), with no missed decision and no latch
upset, in 100-cycle copies of conv_tt (decisions 51 to 100, drawn cells extracted, these windows)
at ss_cold and ff_hot: at 1 ns 9 of 50 decisions went against s at ff_hot, at 2 ns 7 of 50 and
one latch upset there (both clean at ss_cold). Time points a cycle at ss_cold: 1,600 at 0.5 ns,
920 at 1 ns, 570 at 2 ns (run times 1,317, 805 and 662 s); the fine setting (reltol 1e-4, steps
of at most 2 ns, 0.25 ns) 3,690 (2,574 s), with no decision against s either (run times on the
shared machine, three runs side by side). Earlier, with other windows: at 2 ns 3 of 40
decisions against s (tt, schematic), at 1 ns 4 and 17 of 200 at ss_hot and ff_hot (conv, drawn
cells extracted).
"""
import sys

SPACING = 0.5                      # ns, between breakpoints inside a window
PERIOD = 1000                      # ns, the clock period
# Windows, ns after the conversion bench's ckn starts to fall (clk rises about 1 ns later; cycle k
# starts at k us). Chosen from EDGES below: see check().
WINDOWS = [(10, 132), (508, 547)]

# clkgen's edges at its bench loads, as clkgen_t prints them (t_SIG_EDGE10_ns, t_SIG_EDGE90_ns:
# cycle 3, ns after its source starts to fall, clkgen's schematic, one run at each corner):
# (10%, 90%) of VDD; a falling edge as (90%, 10%).
EDGES = {
    "tt":      {"pc_rise": (19.337, 20.072), "pc_fall": (66.448, 66.9), "p1a_rise": (77.19, 78.26),
                "p2_rise": (519.22, 520.34), "p2h_rise": (521.24, 522.0), "p2d_rise": (523.53, 524.81)},
    "ss_cold": {"pc_rise": (28.524, 29.74), "pc_fall": (104.51, 105.11), "p1a_rise": (119.41, 121.2),
                "p2_rise": (528.21, 530.03), "p2h_rise": (522.4, 523.66), "p2d_rise": (533.68, 535.72)},
    "ss_hot":  {"pc_rise": (27.482, 28.468), "pc_fall": (86.237, 86.979), "p1a_rise": (101.62, 103.08),
                "p2_rise": (527.36, 528.86), "p2h_rise": (532.85, 533.88), "p2d_rise": (534.44, 536.16)},
    "ff_cold": {"pc_rise": (13.393, 13.941), "pc_fall": (45.476, 45.819), "p1a_rise": (52.911, 53.725),
                "p2_rise": (513.21, 514.03), "p2h_rise": (512.94, 513.54), "p2d_rise": (515.88, 516.84)},
    "ff_hot":  {"pc_rise": (15.725, 16.238), "pc_fall": (44.876, 45.312), "p1a_rise": (54.95, 55.722),
                "p2_rise": (515.56, 516.37), "p2h_rise": (520.35, 520.92), "p2d_rise": (519.59, 520.57)},
}
# ns, the comparator's longest decision for 1 mV after pc rises: comp_t's delay_1mv_ns at ss_cold,
# its worst corner: 2.24 ns in the datasheet's table, 1.71 ns in a run of the present comp_t
# (Ci1 6 pF); the larger is kept
DECISION = 2.24
BEFORE = 3.0       # ns, least margin of a window's start before the earliest edge in it
AFTER = 10.0       # ns, least margin of a window's end after the latest edge (or decision) in it


def check(windows=WINDOWS, edges=EDGES, decision=DECISION, before=BEFORE, after=AFTER):
    """The faults of a set of windows against the edges: [] when every edge of every corner lies
    in one window, at least BEFORE ns after its start, and the window ends at least AFTER ns
    after the edge's end (for pc's rise, after the decision: its 90% point plus DECISION)."""
    faults = []
    for corner, es in sorted(edges.items()):
        for name, (t10, t90) in sorted(es.items()):
            if t90 < t10:
                t10, t90 = t90, t10        # a falling edge given as (90%, 10%)
            last = t90 + (decision if name == "pc_rise" else 0.0)
            inside = [w for w in windows if w[0] + before <= t10 and last + after <= w[1]]
            if not inside:
                faults.append("%s %s (%g to %g ns): in no window with %g ns before and %g ns after"
                              % (corner, name, t10, last, before, after))
    return faults


def points(spacing=SPACING, windows=WINDOWS):
    pts = [0.0]
    for a, b in windows:
        t = a
        while t <= b + 1e-9:
            pts.append(round(t, 4))
            t += spacing
    pts.append(PERIOD)
    return pts


def main():
    spacing = float(sys.argv[1]) if len(sys.argv) > 1 else SPACING
    faults = check()
    if faults:
        sys.stderr.write("decision_steps: the windows miss clkgen's edges:\n  " + "\n  ".join(faults) + "\n")
        sys.exit(1)
    pts = points(spacing)
    arg = "" if len(sys.argv) < 2 else " " + sys.argv[1]
    print("* Generated by tools/decision_steps.py (python3 tools/decision_steps.py%s >" % arg)
    print("* benches/decision_steps.inc): do not edit by hand. The conversion benches' time-step guide")
    print("* (design review, findings R13 and R20): a flat PWL source on its own node, repeated every")
    print("* clock period, whose corners are breakpoints every %g ns from %s ns" % (
        spacing, " and ".join("%g to %g" % w for w in WINDOWS)))
    print("* after the bench's ckn starts to fall (clk rises about 1 ns later): the comparator's")
    print("* decision and reset, the adder's reset and the start of phase 2, over clkgen's edges at")
    print("* every corner (clkgen_t) with the decision's delay at ss_cold (comp_t).")
    body = " ".join("%gn 0" % t for t in pts)
    words = body.split(" ")
    lines, line = [], "Vsteps steps 0 PWL("
    for i in range(0, len(words), 2):
        pair = words[i] + " " + words[i + 1]
        if len(line) + len(pair) > 96:
            lines.append(line)
            line = "+"
        line += (" " if not line.endswith("(") else "") + pair
    lines.append(line + ") r=0")
    print("\n".join(lines))
    print("Rsteps steps 0 1k")


if __name__ == "__main__":
    main()
