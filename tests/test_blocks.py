"""Tests of model/blocks.py's reading of block runs: logs, fits, capacitors and decks. Parsing
only: no ngspice. The small logs are written for each run by tests/cases/blocks/make_logs.py,
with known answers (the int1 and int2 logs from the fitted equation with chosen step, leak and
constant)."""
import math
import os
import sys
import tempfile
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from model import blocks as B  # noqa: E402
from model.params import LoopParams  # noqa: E402

sys.path.insert(0, str(Path(__file__).parent / "cases" / "blocks"))
import make_logs  # noqa: E402  (writes the known-answer logs)

DECKS = ["ota1_dc", "ota2_dc", "int1_tran", "int2_tran", "comp_off", "int1_noise"]


def logs():
    with tempfile.TemporaryDirectory() as d:
        make_logs.write(d)
        return {k: (Path(d) / f"{k}.log").read_text() for k in DECKS}


def test_fill_reads_known_answers():
    p = B.fill(LoopParams(), logs(), 1.8)
    # ota1: 0.2 to 1.6 V every 50 mV, each level once, gain 100 - 200 (v - 0.9)^2 dB
    assert p.gain1_v == pytest.approx([0.2 + 0.05 * k for k in range(29)])
    assert p.gain1[14] == pytest.approx(1e5)
    assert p.gain1[0] == pytest.approx(10 ** ((100 - 200 * 0.49) / 20))
    # ota2: 76 dB at vcm
    assert p.gain2 == pytest.approx(10 ** (76 / 20))
    # int1: step 0.9995 of c1 u, loss 2e-4 a cycle; less the model's own 1/A terms at vcm
    a = 1e5
    assert p.leak1 == pytest.approx(1 - (1 - 2e-4) / (1 - 1 / a), rel=1e-6)
    assert p.settle1 == pytest.approx(1 - 0.9995 * (1 + 1.25 / a), rel=1e-6)
    a2 = 10 ** (76 / 20)
    assert p.leak2 == pytest.approx(1 - (1 - 1e-3) / (1 - 1 / a2), rel=1e-6)
    # comparator: the log's threshold lies between two ramp points round +0.5 mV
    assert abs(p.comp_offset - 0.5e-3) < 0.25e-3
    # noise: gx^2 var_x, 3^2 (100 uV)^2
    assert p.var_ota1 == pytest.approx(9 * 1e-8)
    for f in ("gain1", "gain2", "settle1", "leak1", "leak2", "comp_offset", "var_ota1"):
        assert p.source[f]


@pytest.mark.parametrize("deck,name", [("int1_tran", "y1_7"), ("int2_tran", "y2_3"),
                                       ("comp_off", "vs_10"), ("int1_noise", "gx"),
                                       ("comp_off", "vmid_v")])
def test_missing_figure_names_deck_and_figure(deck, name):
    lg = logs()
    lg[deck] = "\n".join(l for l in lg[deck].splitlines() if not l.startswith(name + " "))
    with pytest.raises(B.BlockRunError, match=f"{deck}.*{name}.*missing"):
        B.fill(LoopParams(), lg, 1.8)


@pytest.mark.parametrize("garble", ["", "nan", "1.2.3", "$&ys7", "inf"])
def test_garbled_figure_names_deck_and_figure(garble):
    # a failed meas leaves `y1_7 = ` (an unset vector) or an unexpanded name in the echo
    lg = logs()
    lg["int1_tran"] = "\n".join(f"y1_7 = {garble}" if l.startswith("y1_7 ") else l
                                for l in lg["int1_tran"].splitlines())
    with pytest.raises(B.BlockRunError, match="int1_tran.*y1_7"):
        B.fill(LoopParams(), lg, 1.8)


def test_level_table_missing_and_garbled():
    with pytest.raises(B.BlockRunError, match="ota1_dc.*missing"):
        B.level_table("gain_min_db = 60\n", "ota1_dc")
    with pytest.raises(B.BlockRunError, match="ota1_dc.*garbled"):
        B.level_table("level 0.90 gain_db x1\n", "ota1_dc")
    with pytest.raises(B.BlockRunError, match="read twice"):
        B.level_table("level 0.90 gain_db 80\nlevel 0.90 gain_db 70\n", "ota1_dc")


def test_ota2_without_vcm_fails():
    lg = logs()
    lg["ota2_dc"] = "\n".join(l for l in lg["ota2_dc"].splitlines() if "level 0.90" not in l)
    with pytest.raises(B.BlockRunError, match="ota2_dc.*vcm"):
        B.fill(LoopParams(), lg, 1.8)


def test_fit_steps_recovers_known_terms():
    rng = np.random.default_rng(1)
    x = rng.uniform(-0.1, 0.1, 20)
    y = [0.0]
    for n in range(1, 20):
        y.append(y[-1] + 0.998 * x[n] - 3e-4 * y[-1] + 2e-6)
    g, leak, k, rms, _ = B.fit_steps(y, x, 1)
    assert (g, leak, k) == pytest.approx((0.998, 3e-4, 2e-6), rel=1e-6, abs=1e-12)
    assert rms < 1e-12


def test_comp_offset_outside_and_not_monotonic():
    vs = [(-6 + 0.4 * k) * 1e-3 for k in range(31)]
    with pytest.raises(B.BlockRunError, match="comp_off.*outside"):
        B.comp_offset_from("comp_off", vs, [0.0] * 31, 0.9)
    with pytest.raises(B.BlockRunError, match="comp_off.*outside"):
        B.comp_offset_from("comp_off", vs, [1.8] * 31, 0.9)
    d = [0.0] * 15 + [1.8] * 16
    d[20] = 0.0
    with pytest.raises(B.BlockRunError, match="not monotonic"):
        B.comp_offset_from("comp_off", vs, d, 0.9)
    d[20] = 1.8
    assert B.comp_offset_from("comp_off", vs, d, 0.9) == pytest.approx(0.5 * (vs[14] + vs[15]))


def kit_files(tmp_path, ca="{2e-15+corner_factor*2.3e-16}", dw="{1.5e-07+corner_factor*9.5e-08}"):
    cap = tmp_path / "parameters_cap_high.spice"
    cap.write_text(f".param sw_cap_mim_ca = {ca} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.027,1)\n"
                   f".param sw_cap_mim_dw = {dw} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,2.4e-08,1)\n")
    glob = tmp_path / "models_global.spice"
    glob.write_text(".param\n+ sw_mm_cmim = 4.700e-03 ;  MIM capacitor Ca CBCM data\n")
    return (f".param corner_factor=1\n.param mismatch_factor=1\n.include {cap}\n"
            f".include {glob}\n.temp -40\n.param vdd=1.62\n")


NETLIST = """* a flat int1 as extracted, and schematic int2sw and adder
.subckt int1 vinp vinn xp xn ap an y1p y1n vss
X1 xp ap sky130_fd_pr__cap_mim_m3_1 l=27.24 w=27.24
X2 an xn sky130_fd_pr__cap_mim_m3_1 l=27.24 w=27.24
X3 xp y1p sky130_fd_pr__cap_mim_m3_1 l=27.24 w=27.24
X4 xp y1p sky130_fd_pr__cap_mim_m3_1 l=27.24 w=27.24
X5 xn y1n sky130_fd_pr__cap_mim_m3_1 l=27.24
+ w=27.24
X6 xn y1n sky130_fd_pr__cap_mim_m3_1 l=27.24 w=27.24
X7 vss vss sky130_fd_pr__cap_mim_m3_1 l=27.24 w=27.24
X8 xrpp_bt xrpp_bb sky130_fd_pr__cap_mim_m3_1 l=6.4 w=10.4
Cw1 xp ap 1e-15
.ends
.subckt int2sw x2p x2n a2p a2n y2p y2n vss
XCs2p x2p a2p sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
XCs2n x2n a2n sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
XCi2p x2p y2p sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 m=5
XCi2n x2n y2n sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=5
.ends int2sw
.subckt adder sp sn l1p l1n l2p l2n vss
XCa1p sp l1p sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
XCa1n sn l1n sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
XCa2p sp l2p sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XCa2n sn l2n sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
Cwsp sp vss 3f
Cwsn sn vss 3f
Cl1 l1p vss 5f
.ends adder
"""


def test_capacitor_groups_from_netlist_and_kit(tmp_path):
    header = kit_files(tmp_path)
    cg = B.capacitor_groups(NETLIST, header, seed=1)
    ca, dw = 2e-15 + 2.3e-16, 0.15 + 0.095
    unit = ca * (27.24 + dw) ** 2
    z = np.random.default_rng(1).standard_normal(len(B.GROUPS))
    sig = 4.7e-3 / (27.24 + dw)
    assert cg["Cs1p"] == pytest.approx(unit * (1 + sig * z[0]))
    assert cg["Cs1n"] == pytest.approx(unit * (1 + sig * z[1]))
    assert cg["Ci1p"] == pytest.approx(2 * unit * (1 + sig / math.sqrt(2) * z[2]))
    assert cg["Ci1n"] == pytest.approx(2 * unit * (1 + sig / math.sqrt(2) * z[3]))
    # ngspice's instance multiplier m multiplies; MF, which the kit's subcircuit does not take,
    # leaves one unit (as ngspice simulates it)
    unit2 = ca * (6.92 + dw) ** 2
    assert cg["Ci2p"] == pytest.approx(5 * unit2, rel=1e-2)
    assert cg["Ci2n"] == pytest.approx(unit2, rel=1e-2)
    # s: Ca1 + Ca2 + the 3 fF wire (l1p's 5 fF is not on s)
    assert cg["Csp"] == pytest.approx(cg["Ca1p"] + cg["Ca2p"] + 3e-15)
    # another seed, another draw; the same seed, the same values
    assert B.capacitor_groups(NETLIST, header, seed=2)["Cs1p"] != cg["Cs1p"]
    assert B.capacitor_groups(NETLIST, header, seed=1)["Cs1p"] == cg["Cs1p"]


def test_capacitor_group_missing_fails(tmp_path):
    header = kit_files(tmp_path)
    with pytest.raises(B.BlockRunError, match="xp and ap"):
        B.capacitor_groups(NETLIST.replace("X1 xp ap", "X1 xp aq"), header, seed=1)


def test_kit_without_cap_parameters_fails(tmp_path):
    header = kit_files(tmp_path, ca="2e-15")
    with pytest.raises(B.BlockRunError, match="sw_cap_mim_ca"):
        B.kit_mim(header)


def test_bench_deck_maps_names_into_flat_int1(tmp_path):
    text = B.bench_deck("int1_noise.sp", "/h.spice", "/n.spice", NETLIST)
    assert "xint1.xrpp_bb" in text and "xint1.xrpp.bb" not in text
    assert ".include /h.spice" in text and ".include /n.spice" in text
    # int1 comes from the netlist; int2 and addnet, not leaf cells, by absolute path
    assert "cells/int1.spice" not in text
    assert f".include {B.ROOT / 'cells' / 'int2.spice'}" in text
    assert f".include {B.ROOT / 'cells' / 'addnet.spice'}" in text


def test_decks_have_no_placeholders_left():
    for text in (B.int1_deck("/h", "/n"), B.int2_deck("/h", "/n"), B.comp_deck("/h", "/n")):
        assert "@" not in text.replace("$&", "")
        assert "num_threads=1" in text


def test_steps_that_do_not_fit_fail():
    # int1's steps as in the known-answer log, one of them cut to half: the fit's residual is
    # then millivolts, and the run fails in place of giving a wrong settling share
    lg = logs()
    rows = lg["int1_tran"].splitlines()
    ys = {l.split()[0]: float(l.split()[2]) for l in rows if l.startswith("y1_")}
    ys["y1_3"] = 0.5 * (ys["y1_2"] + ys["y1_3"])
    lg["int1_tran"] = "".join(f"{k} = {v:.12e}\n" for k, v in ys.items())
    with pytest.raises(B.BlockRunError, match="int1_tran.*do not fit"):
        B.fill(LoopParams(), lg, 1.8)


def test_fit_limit_scales_with_the_steps():
    # int2's steps (c2 = 0.2, about 46 mV rms) with the same 0.9 mV of alternating error on every
    # reading (a residual of about 1.8 mV): within 1 % of steps five times the designed ones (as
    # under the fault int2sw_ci2_as_mf5), not within 1 % of the designed ones; and a run with no
    # steps at all fits nothing
    def run(scale):
        x = [0.0] + [scale * 0.2 * B.INT2_Y * k for k in B.INT2_PATTERN]
        y = [0.0]
        for n in range(1, len(x)):
            y.append(y[-1] + x[n] - 0.02 * y[-1])
        y = [v + 0.9e-3 * (-1) ** n for n, v in enumerate(y)]
        _, _, _, rms, step = B.fit_steps(y, x, B.INT2_FIT_FROM + 1)
        return rms, step
    B._check_fit("int2_tran", "y2", *run(5.0))
    with pytest.raises(B.BlockRunError, match="int2_tran.*do not fit"):
        B._check_fit("int2_tran", "y2", *run(1.0))
    with pytest.raises(B.BlockRunError, match="do not fit"):
        B._check_fit("int2_tran", "y2", *run(0.0))


def test_fit_steps_split_recovers_up_and_down_gains():
    # steps up at 0.97 and down at 0.70 of the ideal (as int1 at ss_cold), a loss of 1e-3
    x = [0.0, 0.0] + [0.08] * 3 + [0.0] * 3 + [-0.08] * 6 + [0.0] * 2
    y = [0.0]
    for n in range(1, len(x)):
        g = 0.97 if x[n] > 0 else 0.70
        y.append(y[-1] + g * x[n] - 1e-3 * y[-1] + 1e-6)
    (gu, gd), leak, k, rms, _ = B.fit_steps(y, x, 2, split=True)
    assert (gu, gd, leak, k) == pytest.approx((0.97, 0.70, 1e-3, 1e-6), rel=1e-6, abs=1e-12)
    assert rms < 1e-12


# ---- a run's folder read back (read_run): the parameters that measure() returned, no simulation

def _fake_runs(monkeypatch):
    """measure() with each ngspice run replaced by the known-answer log of its deck."""
    known = logs()

    def run(workdir, deck, text):
        (Path(workdir) / f"{deck}.sp").write_text(text)
        (Path(workdir) / f"{deck}.log").write_text(known[deck])
        B.LAST_RUNS[deck] = 0.0
        return known[deck]
    monkeypatch.setattr(B, "_run", run)


def _measured_folder(tmp_path, monkeypatch):
    kit = tmp_path / "kit"
    kit.mkdir()
    run = tmp_path / "run"
    run.mkdir()
    (run / "header.spice").write_text(kit_files(kit).replace("vdd=1.62", "vdd=1.8"))
    (run / "cells.spice").write_text(NETLIST)
    _fake_runs(monkeypatch)
    env = {"SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "-40", "SIGNOFF_SEED": ""}
    return run, B.measure(run, run / "header.spice", run / "cells.spice", env)


def test_read_run_gives_what_measure_gave(tmp_path, monkeypatch):
    run, p = _measured_folder(tmp_path, monkeypatch)
    q = B.read_run(run)
    assert q == p                     # every field and every source line
    assert q.gain1 and q.settle1 != 0 and q.c1p != LoopParams().c1p
    # the corner from the header: .param vdd and .temp, no seed
    assert B.header_corner((run / "header.spice").read_text()) == {
        "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "-40", "SIGNOFF_SEED": ""}
    # another corner than the run's is another record (kT/C at another temperature)
    other = B.read_run(run, corner_env={"SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27"})
    assert other.var_in1 == pytest.approx(p.var_in1 * 300.15 / 233.15)


def test_read_run_refuses_a_deck_this_code_did_not_make(tmp_path, monkeypatch):
    run, _ = _measured_folder(tmp_path, monkeypatch)
    sp = run / "int2_tran.sp"
    sp.write_text(sp.read_text().replace("y2_3", "y2_03"))
    with pytest.raises(B.BlockRunError, match="int2_tran.sp is not the deck"):
        B.read_run(run)


def test_read_run_missing_or_failed_log_fails(tmp_path, monkeypatch):
    run, _ = _measured_folder(tmp_path, monkeypatch)
    log = run / "comp_off.log"
    log.write_text("Error: no such vector vs_3\n" + log.read_text())
    with pytest.raises(B.BlockRunError, match="comp_off.*Error"):
        B.read_run(run)
    log.unlink()
    with pytest.raises(B.BlockRunError, match="comp_off has no deck or no log"):
        B.read_run(run)
    (run / "cells.spice").unlink()
    with pytest.raises(B.BlockRunError, match="no file"):
        B.read_run(run)


def test_header_corner_needs_vdd_and_temp():
    with pytest.raises(B.BlockRunError, match="vdd"):
        B.header_corner(".temp 27\n")
    with pytest.raises(B.BlockRunError, match="temp"):
        B.header_corner(".param vdd=1.8\n")
