"""Tests of tools/decisions.py on records with known answers."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import decisions  # noqa: E402


def write(tmp_path, name, rows):
    p = tmp_path / name
    p.write_text("".join(f" {c:.8e}  {s:.8e}  {c:.8e}  {b:.8e} \n" for c, s, b in rows))
    return str(p)


REF = [(51, 10.0, 1), (52, -5.0, 0), (53, 1.5, 0), (54, 30.0, 1), (55, -0.5, 1)]


def test_read_round_trip(tmp_path):
    assert decisions.read(write(tmp_path, "a.txt", REF)) == REF


def test_against_sign_counts_only_outside_band():
    rows = [(1, 10.0, 0), (2, -3.0, 1), (3, 1.9, 0), (4, -1.9, 1), (5, 2.5, 1)]
    # cycles 1 and 2 are wrong by more than 2 mV; 3 and 4 are wrong inside the band
    assert decisions.against_sign(rows, 2.0) == [1, 2]
    # a band twice as wide keeps only cycle 1: a factor of 2 in the band shows
    assert decisions.against_sign(rows, 4.0) == [1]


def test_first_difference_both_orders():
    chk = [(51, 10.2, 1), (52, -4.9, 0), (53, 1.4, 1), (54, 29.0, 0), (55, -0.4, 1)]
    assert decisions.first_difference(REF, chk) == (53, 1.5, 1.4)
    assert decisions.first_difference(chk, REF) == (53, 1.4, 1.5)
    assert decisions.first_difference(REF, REF) is None


def test_main_reports(tmp_path, capsys):
    a = write(tmp_path, "a.txt", REF)
    b = write(tmp_path, "b.txt", [(51, 10.0, 1), (52, -5.0, 1), (53, 1.5, 0)])
    assert decisions.main([a, b]) == 0
    out = capsys.readouterr().out
    assert "reference: 5 decisions, 0 against" in out
    assert "check: 3 decisions, 1 against the sign of s outside +/-2 mV (cycles [52])" in out
    assert "first different decision: cycle 52" in out and "outside the band" in out


@pytest.mark.parametrize("text", [
    "",                                           # empty
    " 5.0e+01  1.0e+00  5.0e+01\n",               # three columns
    " 5.0e+01  1.0e+00  5.1e+01  1.0e+00\n",      # cycle columns disagree
    " 5.0e+01  abc  5.0e+01  1.0e+00\n",          # not a number
    " 5.0e+01  1.0e+00  5.0e+01  0.5e+00\n",      # bit neither 0 nor 1
    " 5.0e+01  1.0  5.0e+01  1.0\n 5.2e+01  1.0  5.2e+01  1.0\n",  # a cycle missing
])
def test_garbled_records_fail(tmp_path, text):
    p = tmp_path / "bad.txt"
    p.write_text(text)
    with pytest.raises(decisions.RecordError):
        decisions.read(str(p))
    assert decisions.main([str(p), str(p)]) == 2


def test_missing_file_fails(tmp_path):
    assert decisions.main([str(tmp_path / "none.txt"), str(tmp_path / "none.txt")]) == 2
