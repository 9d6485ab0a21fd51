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
starts to fall, clkgen's schematic at its bench loads), for the first rise and the first fall of
every phase (pc, p1, p1d, p1a, p2, p2h, p2d). check() requires each edge of each corner to lie
in one window, the window starting BEFORE ns or more ahead of its 10% point and ending AFTER ns
or more past its 90% point, and for pc's rise past the decision too (its 90% point plus
DECISION, the comparator's delay for 1 mV at ss_cold, comp_t's delay_1mv_ns); main() refuses to
write a guide that fails it. A window may start before 0: its first part then lies at the end
of the period, before the next cycle's edges.
The first guide covered pc's rise, pc's fall and p1a's rise (10 to 132 ns) and the start of
phase 2 (508 to 547 ns) at every corner at once. Without the second the solver crossed those
edges in 1.1 to 2.5 ns steps, and the comparator's SR latch, holding its decision, changed state
within one such step in 2 of 120 cycles of the demo run at tt and in 6 of 300 of conv_tt
(latch_upsets; the DAC then integrated the other bit). It left out the edges that end each phase
(p2 and p2d falling as a cycle starts, p1, p1a and p1d falling in its middle), where the
integrators' switches open, except where a window held them by chance (p2d's fall at ss_cold).
Windows that held only the listed edges at each supply moved y1's common mode at ss_cold from
-22 to -40 mV (the mean of conv's 200 readings; the largest from 26.6 to 61.4 mV, over its 50 mV
row): p2d's fall, 11.5 to 12.6 ns there, had left the window. So every phase edge is listed.
The guide picks its windows by the supply that the corner's header sets (.param vdd; the
specification's corners pair the slow process with 1.62 V, the typical with 1.8 V and the fast
with 1.98 V): every other supply's source has its corners moved past the run's end by a
parameter of vdd (an ngspice .if left the kit's parameters undefined, and a PULSE source's
breakpoints were lost after its first period, in a test run), and each supply's windows
(WINDOWS) must hold the edges of every corner at that supply, with the same margins (check()).
Any other supply takes ALL_WINDOWS, which hold every corner's edges. At 1.62 V the windows that
hold only the listed edges, -2 to 47, 83 to 132 and 498 to 547 ns, left 3 of 200 decisions
against the sign of s outside +/-2 mV in conv at ss_hot (|s| 2.6 to 4.9 mV; 0 at ss_cold), where
the first guide, with no gap from 10 to 132 ns, had left none in the CI run of c2692d9; the cause
is not found, so at 1.62 V the first window runs on through that gap, as ALL_WINDOWS does. With
it, conv at ss_hot still decided 2 of 200 against s (|s| 2.6 and 3.8 mV; CI run of 26a81d4): the
gap was not the cause either, and the cause stays open.
Windows a cycle: 100 ns at 1.8 V and 91 ns at 1.98 V, against 183 ns at 1.62 V and for
ALL_WINDOWS (161 ns in the first guide); the time points a cycle go about as 240 plus 4.2 for
each breakpoint (the runs below at ss_cold).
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
The spacing by supply (SPACING_BY_SUPPLY): 1 ns at 1.62 and 1.8 V, 0.5 ns at 1.98 V. In the
100-cycle copies above, 1 ns left every decision by the sign of s at ss_cold, and only ff_hot
needed 0.5 ns. With 1 ns at 1.62 and 1.8 V (signoff sim of conv_tt at tt and conv at ss_cold and
ss_hot, drawn cells extracted, with their agreement posts): 0 of 300 decisions against s at tt
and 0 of 200 at ss_cold, as with 0.5 ns in the CI run of ed68650; 3 of 200 at ss_hot, for |s| of
2.05, 2.07 and 2.20 mV, where 0.5 ns had left 2 for |s| of 2.6 and 3.8 mV; no missed decision
and no latch upset; the runs took 34, 33 and 30 minutes, three side by side, where the CI run
of ed68650 took 77, 79 and 75 minutes with every bench beside them. What moved: conv's mean
error at ss_cold, 0.0099 to 0.00013 FS (a 200-cycle mean moves by 0.01 for each decision, and
the agreement post, from each run's own state, gives the model the same mean in both), and the
largest common-mode errors at ss_cold, y1 21.8 to 16.4 mV and y2 33.9 to 21.1 mV (50 mV rows).
"""
import sys

SPACING = 0.5                      # ns, between breakpoints inside a window: the finest, at 1.98 V
# and for ALL_WINDOWS; by the supply (see the docstring's last paragraph)
SPACING_BY_SUPPLY = {1.62: 1.0, 1.8: 1.0, 1.98: 0.5}
PERIOD = 1000                      # ns, the clock period
# Windows, ns after the conversion bench's ckn starts to fall (clk rises about 1 ns later; cycle k
# starts at k us). Chosen from EDGES below: see check(). ALL_WINDOWS holds every corner's edges;
# WINDOWS, by the corner's supply in volts, holds the edges of the corners at that supply (SUPPLY).
ALL_WINDOWS = [(-2, 132), (498, 547)]
WINDOWS = {
    1.62: [(-2, 132), (498, 547)],             # ss_cold and ss_hot (see above)
    1.8:  [(-2, 35), (63, 89), (498, 535)],    # tt
    1.98: [(-2, 31), (41, 66), (498, 531)],    # ff_cold and ff_hot
}
# each corner's supply, as the specification's corner table sets it
SUPPLY = {"tt": 1.8, "ss_cold": 1.62, "ss_hot": 1.62, "ff_cold": 1.98, "ff_hot": 1.98}

# clkgen's edges at its bench loads, as clkgen_t prints them (t_SIG_EDGE10_ns, t_SIG_EDGE90_ns:
# cycle 3, ns after its source starts to fall, clkgen's schematic, one run at each corner): each
# phase's first rise and first fall after that instant, a rising edge as (10%, 90%) of VDD, a
# falling one as (90%, 10%).
EDGES = {
    "tt":      {"pc_rise": (19.337, 20.072), "pc_fall": (66.448, 66.9),
                "p1_rise": (19.377, 20.493), "p1_fall": (501.188, 501.923),
                "p1d_rise": (23.677, 24.939), "p1d_fall": (507.668, 508.505),
                "p1a_rise": (77.19, 78.26), "p1a_fall": (501.319, 502.034),
                "p2_rise": (519.221, 520.336), "p2_fall": (1.317, 2.026),
                "p2h_rise": (521.241, 521.997), "p2h_fall": (69.169, 69.709),
                "p2d_rise": (523.535, 524.811), "p2d_fall": (7.793, 8.596)},
    "ss_cold": {"pc_rise": (28.524, 29.74), "pc_fall": (104.511, 105.114),
                "p1_rise": (28.546, 30.365), "p1_fall": (501.606, 502.56),
                "p1d_rise": (33.97, 36.014), "p1d_fall": (511.191, 512.241),
                "p1a_rise": (119.41, 121.2), "p1a_fall": (501.804, 502.785),
                "p2_rise": (528.214, 530.033), "p2_fall": (1.947, 2.885),
                "p2h_rise": (522.399, 523.657), "p2h_fall": (108.333, 109.05),
                "p2d_rise": (533.678, 535.718), "p2d_fall": (11.509, 12.55)},
    "ss_hot":  {"pc_rise": (27.482, 28.468), "pc_fall": (86.237, 86.979),
                "p1_rise": (27.51, 29.011), "p1_fall": (501.441, 502.675),
                "p1d_rise": (34.59, 36.31), "p1d_fall": (510.738, 512.13),
                "p1a_rise": (101.619, 103.082), "p1a_fall": (501.617, 502.891),
                "p2_rise": (527.357, 528.863), "p2_fall": (1.575, 2.812),
                "p2h_rise": (532.846, 533.883), "p2h_fall": (90.837, 91.758),
                "p2d_rise": (534.441, 536.161), "p2d_fall": (10.845, 12.242)},
    "ff_cold": {"pc_rise": (13.393, 13.941), "pc_fall": (45.476, 45.819),
                "p1_rise": (13.46, 14.285), "p1_fall": (501.059, 501.55),
                "p1d_rise": (16.142, 17.101), "p1d_fall": (505.436, 506.01),
                "p1a_rise": (52.911, 53.725), "p1a_fall": (501.034, 501.525),
                "p2_rise": (513.21, 514.033), "p2_fall": (1.221, 1.716),
                "p2h_rise": (512.94, 513.54), "p2h_fall": (47.225, 47.528),
                "p2d_rise": (515.881, 516.842), "p2d_fall": (5.616, 6.19)},
    "ff_hot":  {"pc_rise": (15.725, 16.238), "pc_fall": (44.876, 45.312),
                "p1_rise": (15.767, 16.581), "p1_fall": (501.107, 501.719),
                "p1d_rise": (19.805, 20.78), "p1d_fall": (506.328, 507.047),
                "p1a_rise": (54.95, 55.722), "p1a_fall": (501.078, 501.686),
                "p2_rise": (515.564, 516.37), "p2_fall": (1.257, 1.877),
                "p2h_rise": (520.353, 520.923), "p2h_fall": (47.253, 47.708),
                "p2d_rise": (519.59, 520.565), "p2d_fall": (6.486, 7.206)},
}
# ns, the comparator's longest decision for 1 mV after pc rises: comp_t's delay_1mv_ns at ss_cold,
# its worst corner: 2.24 ns in the datasheet's table, 1.71 ns in a run of the present comp_t
# (Ci1 6 pF); the larger is kept
DECISION = 2.24
BEFORE = 3.0       # ns, least margin of a window's start before the earliest edge in it
AFTER = 10.0       # ns, least margin of a window's end after the latest edge (or decision) in it


def check(windows=ALL_WINDOWS, edges=EDGES, decision=DECISION, before=BEFORE, after=AFTER):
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


def points(spacing=SPACING, windows=ALL_WINDOWS):
    """The PWL's corners (ns) over one period: 0, every SPACING ns through each window, and the
    period's end; a window's part before 0 lies at the end of the period."""
    pts = set()
    for a, b in windows:
        t = a
        while t <= b + 1e-9:
            pts.add(round(t % PERIOD, 4))
            t += spacing
    pts.discard(0.0)
    return [0.0] + sorted(pts) + [PERIOD]


def check_supplies(windows=WINDOWS, supply=SUPPLY, edges=EDGES, all_windows=ALL_WINDOWS):
    """The faults of the guide as a whole: every corner of EDGES has a supply with windows, each
    supply's windows hold the edges of its corners, and ALL_WINDOWS holds every corner's."""
    faults = ["%s: no supply with windows" % c for c in sorted(edges) if supply.get(c) not in windows]
    for v, ws in sorted(windows.items()):
        faults += check(ws, {c: e for c, e in edges.items() if supply.get(c) == v})
    return faults + check(all_windows, edges)


def pwl_lines(name, node, off, pts):
    """A flat PWL source NAME on NODE with corners at PTS (ns), each moved by the parameter OFF
    (0, or 1 s for a supply the run is not at, which puts every corner past the run's end),
    repeated every period from its first point, as deck lines of about 100 characters at most."""
    words = ["{%s + %gn} 0" % (off, t) for t in pts]
    lines, line = [], "%s %s 0 PWL(" % (name, node)
    for w in words:
        if len(line) + len(w) > 96:
            lines.append(line)
            line = "+"
        line += (" " if not line.endswith("(") else "") + w
    lines.append(line + ") r={%s}" % off)
    lines.append("R%s %s 0 1k" % (name[1:], node))
    return lines


def tag(v):
    return "v%d" % round(v * 100)


def main():
    # one spacing (ns) for every supply when given (the solver check), else SPACING_BY_SUPPLY
    given = float(sys.argv[1]) if len(sys.argv) > 1 else None
    faults = check_supplies()
    if faults:
        sys.stderr.write("decision_steps: the windows miss clkgen's edges:\n  " + "\n  ".join(faults) + "\n")
        sys.exit(1)
    arg = "" if len(sys.argv) < 2 else " " + sys.argv[1]
    out = [
        "* Generated by tools/decision_steps.py (python3 tools/decision_steps.py%s >" % arg,
        "* benches/decision_steps.inc): do not edit by hand. The conversion benches' time-step guide",
        "* (design review, findings R13 and R20): flat PWL sources on nodes of their own, repeated every",
        "* clock period, whose corners are breakpoints every %s in windows after the bench's ckn"
        % ("%g ns" % given if given else "1 ns (1.62 and 1.8 V) or 0.5 ns (1.98 V and any other supply)"),
        "* starts to fall (clk rises about 1 ns later), over every rise and fall of clkgen's phases",
        "* (clkgen_t), pc's rise with the decision's delay at ss_cold (comp_t): the comparator's",
        "* decision and reset, the adder's reset, and the switches of each phase opening and closing.",
        "* One source for each supply of the specification's corners holds",
        "* the windows of the corners at that supply, one more those of every corner; the run's",
        "* supply (.param vdd from its header) picks one: each other source's corners move 1 s later,",
        "* past the run's end. (An ngspice .if in place of the offsets left the kit's parameters",
        "* undefined.)",
    ]
    supplies = sorted(WINDOWS)
    offs = ["steps_off_" + tag(v) for v in supplies]
    for v, off in zip(supplies, offs):
        out.append(".param %s = {abs(vdd - %g) < 1e-3 ? 0 : 1}" % (off, v))
    out.append(".param steps_off_any = {%s == %d ? 0 : 1}" % (" + ".join(offs), len(offs)))
    for v, off in zip(supplies, offs):
        corners = ", ".join(c for c in sorted(SUPPLY) if SUPPLY[c] == v)
        spacing = given or SPACING_BY_SUPPLY[v]
        out.append("* %g V (%s): %s ns, every %g ns" % (v, corners, ", ".join("%g to %g" % w for w in WINDOWS[v]), spacing))
        out += pwl_lines("Vsteps_" + tag(v), "steps_" + tag(v), off, points(spacing, WINDOWS[v]))
    spacing = given or SPACING
    out.append("* any other supply: %s ns, every %g ns" % (", ".join("%g to %g" % w for w in ALL_WINDOWS), spacing))
    out += pwl_lines("Vsteps_any", "steps_any", "steps_off_any", points(spacing, ALL_WINDOWS))
    print("\n".join(out))


if __name__ == "__main__":
    main()
