"""Tests of tools/decision_steps.py: the windows' check against clkgen's edges, and the points."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import decision_steps as ds  # noqa: E402

EDGES = {"c": {"pc_rise": (20.0, 21.0), "p1a_rise": (60.0, 61.0)}}


def test_project_windows_cover_every_corner():
    assert ds.check() == []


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
