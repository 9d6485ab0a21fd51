"""Tests of tools/decision_steps.py: the windows' check against clkgen's edges, and the points."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import decision_steps as ds  # noqa: E402

EDGES = {"c": {"pc_rise": (20.0, 21.0), "p1a_rise": (60.0, 61.0)}}


def test_project_windows_cover_every_corner():
    assert ds.check() == []
    assert ds.check_supplies() == []


def test_window_ending_before_the_decision_is_a_fault():
    # pc rises to 90% at 21 ns, the decision ends at 21 + 2 = 23 ns: a window must end at 33 ns
    assert ds.check([(10, 32.9), (50, 80)], EDGES, decision=2.0, before=3, after=10) != []
    assert ds.check([(10, 33.0), (50, 80)], EDGES, decision=2.0, before=3, after=10) == []


def test_decision_counts_only_for_pc_rise():
    # p1a's rise ends at 61 ns: 71 is enough for it, whatever the decision time
    assert ds.check([(10, 40), (50, 71)], EDGES, decision=5.0, before=3, after=10) == []


def test_window_starting_too_late_is_a_fault():
    assert ds.check([(17.1, 40), (50, 80)], EDGES, before=3, after=10) != []
    assert ds.check([(17.0, 40), (50, 80)], EDGES, before=3, after=10) == []


def test_edge_must_lie_in_one_window():
    # two windows that touch do not make one: the edge's margins must hold inside one of them
    faults = ds.check([(10, 20.5), (20.5, 40), (50, 80)], EDGES, decision=0, before=3, after=10)
    assert len(faults) == 1 and "pc_rise" in faults[0]


def test_a_falling_edge_given_as_90_then_10_is_accepted():
    edges = {"c": {"pc_fall": (45.0, 44.5)}}
    assert ds.check([(41.5, 55.0)], edges, before=3, after=10) == []
    assert ds.check([(41.6, 55.0)], edges, before=3, after=10) != []


def test_points_spacing_and_period():
    pts = ds.points(0.75, [(10, 12), (500, 501)])
    assert pts == [0.0, 10.0, 10.75, 11.5, 500.0, 500.75, 1000]


def test_every_corner_has_a_supply_with_windows():
    edges = {"c": EDGES["c"], "d": EDGES["c"]}
    ws = {1.8: [(10, 40), (50, 80)]}
    assert ds.check_supplies(ws, {"c": 1.8, "d": 1.8}, edges, [(10, 40), (50, 80)]) == []
    faults = ds.check_supplies(ws, {"c": 1.8, "d": 1.62}, edges, [(10, 40), (50, 80)])
    assert faults == ["d: no supply with windows"]


def test_a_supply_window_missing_its_corner_edge_is_a_fault():
    # the windows at 1.62 V end at 70 ns: p1a's rise (61 ns) needs 71
    edges = {"c": EDGES["c"], "d": EDGES["c"]}
    ws = {1.8: [(10, 40), (50, 80)], 1.62: [(10, 40), (50, 70)]}
    faults = ds.check_supplies(ws, {"c": 1.8, "d": 1.62}, edges, [(10, 40), (50, 80)])
    assert len(faults) == 1 and faults[0].startswith("d p1a_rise")


def test_the_all_corner_windows_are_checked_too():
    edges = {"c": EDGES["c"]}
    faults = ds.check_supplies({1.8: [(10, 40), (50, 80)]}, {"c": 1.8}, edges, [(10, 40)])
    assert len(faults) == 1 and "p1a_rise" in faults[0]


def _time_points(vdd, tmp_path):
    """The time points (ns) of a short ngspice run of the committed guide at supply VDD: two
    clock periods of an RC on a sine, which alone would take steps of up to 50 ns."""
    import subprocess
    root = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
    deck = tmp_path / "guide.sp"
    deck.write_text(
        "guide\n.param vdd=%g\n.include %s/benches/decision_steps.inc\n"
        "Vb b 0 SIN(0 1 1k)\nR4 a b 1k\nC1 a 0 1p\n.tran 10n 2u 0 50n\n"
        ".control\nrun\nwrdata %s/points.txt v(a)\n.endc\n.end\n" % (vdd, root, tmp_path))
    subprocess.run(["ngspice", "-b", str(deck)], check=True, capture_output=True, cwd=tmp_path)
    with open(tmp_path / "points.txt") as f:
        return [float(ln.split()[0]) * 1e9 for ln in f if ln.strip()]


def _breaks(windows, spacing=ds.SPACING):
    return [p + k * ds.PERIOD for k in (0, 1) for p in ds.points(spacing, windows)[1:-1]]


def _spacing(vdd):
    """The guide's spacing at a supply: its own, or the finest for any other supply."""
    return ds.SPACING_BY_SUPPLY.get(vdd, ds.SPACING)


def _hit(t, pts):
    return any(abs(t - p) < 1e-3 for p in pts)


@pytest.mark.parametrize("vdd", [1.62, 1.8, 1.98, 1.7])
def test_the_run_takes_its_supplys_breakpoints_only(vdd, tmp_path):
    # at a corner's supply, every breakpoint of that supply's windows, at its spacing, is a time
    # point in both periods, and of another supply's that its own windows lack almost none (a step
    # may land on one by chance after the period's end); any other supply (1.7 V) takes the
    # windows of every corner at the finest spacing
    pts = _time_points(vdd, tmp_path)
    own = _breaks(ds.WINDOWS.get(vdd, ds.ALL_WINDOWS), _spacing(vdd))
    assert all(_hit(t, pts) for t in own)
    others = set(b for v, ws in list(ds.WINDOWS.items()) + [(None, ds.ALL_WINDOWS)]
                 for b in _breaks(ws, _spacing(v)))
    foreign = [t for t in others if not _hit(t, own)]
    assert bool(foreign) == (set(own) != set(_breaks(ds.ALL_WINDOWS)))
    assert sum(_hit(t, pts) for t in foreign) <= 0.02 * len(foreign)


def test_the_committed_guide_is_the_generators_output():
    import subprocess
    root = os.path.join(os.path.dirname(__file__), "..")
    out = subprocess.run([sys.executable, os.path.join(root, "tools", "decision_steps.py")],
                         check=True, capture_output=True, text=True).stdout
    with open(os.path.join(root, "benches", "decision_steps.inc")) as f:
        assert f.read() == out


def test_a_window_starting_before_zero_wraps_to_the_periods_end():
    assert ds.points(0.5, [(-1, 1)]) == [0.0, 0.5, 1.0, 999.0, 999.5, 1000]
    # p2 falls 1.3 ns into the cycle: a window from -2 ns holds it with 3 ns before
    edges = {"c": {"p2_fall": (1.3, 2.0)}}
    assert ds.check([(-2, 12.0)], edges, before=3, after=10) == []
    assert ds.check([(-1, 12.0)], edges, before=3, after=10) != []
