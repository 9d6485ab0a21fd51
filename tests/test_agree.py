"""Tests of the agreement post's reading of a conversion run (model/agree.py): the start state
from run.log and the decisions from decisions.txt. The small files are written here with known
answers; no ngspice."""
import pytest

from model import agree, blocks

LOG = """Circuit: test log written for tests/test_agree.py
y1_start_v = 1.250000e-01
y2_start_v = -3.500000e-02
u_in_v = -4.000000e-01
"""
# cycle, s_mv, cycle, bit: three decisions, 1 0 1
DECISIONS = "51 2.5 51 1\n52 -1.0 52 0\n53 0.7 53 1\n"


def _run(tmp_path, log=LOG, dec=DECISIONS):
    (tmp_path / "run.log").write_text(log)
    (tmp_path / "decisions.txt").write_text(dec)
    return str(tmp_path)


def test_reads_state_input_and_bits(tmp_path):
    y1, y2, u, d = agree.transistor_run(_run(tmp_path))
    assert (y1, y2, u) == (0.125, -0.035, -0.4)
    assert list(d) == [1.0, -1.0, 1.0]


@pytest.mark.parametrize("name", ["y1_start_v", "y2_start_v", "u_in_v"])
def test_missing_state_figure_fails_naming_it(tmp_path, name):
    log = "\n".join(l for l in LOG.splitlines() if not l.startswith(name))
    with pytest.raises(blocks.BlockRunError, match=name):
        agree.transistor_run(_run(tmp_path, log=log))


def test_garbled_state_figure_fails(tmp_path):
    with pytest.raises(blocks.BlockRunError, match="u_in_v"):
        agree.transistor_run(_run(tmp_path, log=LOG.replace("-4.000000e-01", "nan")))


def test_missing_decision_record_fails(tmp_path):
    folder = _run(tmp_path)
    (tmp_path / "decisions.txt").unlink()
    with pytest.raises(OSError):
        agree.transistor_run(folder)


def test_garbled_decision_record_fails(tmp_path):
    with pytest.raises(ValueError):
        agree.transistor_run(_run(tmp_path, dec="51 2.5 51 1\n52 -1.0 52 x\n"))
