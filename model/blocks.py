"""The block runs that fill the loop model's parameters (model/params.py) at one corner.

measure(workdir, header, netlist, corner_env) writes its decks into workdir, runs each with
`ngspice -b` there (one thread each, at most three at once; a run that ends non-zero or logs an
error fails), reads every figure from the runs'
logs and returns a LoopParams with a one-line source for each measured field. It reads no other
bench's output and writes no cache: every figure comes from a run of this call. Its steps are
base_params() (the capacitors, no simulation), block_decks(), run_decks() and fill() (the logs).

read_run(workdir) rebuilds, with no simulation, the LoopParams that an earlier measure() returned
in workdir (a model bench's run folder): the same base_params() and fill() on the header, netlist
and logs left there, once each deck there is found to be the one block_decks() makes now. The
model bench never calls it; tools/plot_model.py does, to draw a run's curves.

- header, netlist: the files that signoff names in $SIGNOFF_HEADER (models, .temp, .param vdd,
  seed) and $SIGNOFF_NETLIST (every listed cell; ota1, bootsw, int1sw and int1 extracted, int1
  flat). The decks include both, and the parents that are not leaf cells (cells/int2.spice,
  cells/addnet.spice) by absolute path.
- corner_env: a mapping with SIGNOFF_VDD, SIGNOFF_TEMP and SIGNOFF_SEED (empty outside
  mismatch runs), as signoff sets them (os.environ will do).

The decks (each named after its block run):
  ota1_dc    benches/ota1_dc.sp as it stands: ota1's DC gain every 50 mV from 0.2 V to VDD-0.2 V
  ota2_dc    benches/ota2_dc.sp as it stands: ota2's DC gain about vcm
  int1_tran  model/decks/int1_tran.sp: int1 in the loop's surroundings, no DAC, 16 cycles
  int2_tran  model/decks/int2_tran.sp: int2 with bench-driven y1, 15 cycles (R19)
  comp_off   model/decks/comp_offset.sp: the comparator on the adder network, a 30-decision ramp
  int1_noise benches/int1_noise.sp as it stands (with benches/int1_phase2.inc): .noise of the
             held integrating phase, its Cb probe first (R21)
The capacitors (c1p ... a1, the kT/C variances) come from the netlist's MIM instances and the
kit's MIM model at the corner, with no simulation.

A run whose log lacks a figure, or holds one that does not read as a finite number, raises
BlockRunError naming the deck and the figure.
"""
import math
import os
import re
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from model.params import LoopParams

ROOT = Path(__file__).resolve().parent.parent
DECKS = Path(__file__).resolve().parent / "decks"
K_BOLTZMANN = 1.380649e-23
MAX_PARALLEL = 3            # ngspice processes at once (the machine is shared)
SPICEINIT = ("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
             "set ngbehavior=hsa\n")

# the runs of the last measure() call: {deck: seconds}, for the bench to print
LAST_RUNS = {}

_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BlockRunError(RuntimeError):
    """A block run gave no figure, or a garbled one."""


# ---------------------------------------------------------------------------------------------
# reading logs (pure: tests/test_blocks.py checks these on small logs in tests/cases/)

def _number(deck, name, text):
    text = text.strip()
    if not re.fullmatch(_NUM, text):
        raise BlockRunError(f"block run {deck}: figure {name} is garbled: {text!r}")
    v = float(text)
    if not math.isfinite(v):
        raise BlockRunError(f"block run {deck}: figure {name} is not finite: {text!r}")
    return v


def figure(log, deck, name):
    """The last `name = number` line of a run's log (echo or print), as a float."""
    hits = re.findall(r"^[ \t]*" + re.escape(name) + r"[ \t]*=[ \t]*(.*?)[ \t]*$", log, re.M)
    if not hits:
        raise BlockRunError(f"block run {deck}: figure {name} is missing from its log")
    return _number(deck, name, hits[-1])


def figures(log, deck, names):
    return {n: figure(log, deck, n) for n in names}


def read_figures(path, names):
    """{name: float} of the figures named, from the log file at path (BlockRunError if one is
    missing or garbled; OSError if there is no such file)."""
    path = Path(path)
    return figures(path.read_text(errors="replace"), path.parent.name + "/" + path.name, names)


def level_table(log, deck):
    """The `level X gain_db Y` lines of benches/ota1_dc.sp and ota2_dc.sp: [(level V, gain dB)],
    rising in level, a level met twice read once (the two must agree within 0.01 dB)."""
    rows = re.findall(r"^[ \t]*level[ \t]+(\S*)[ \t]+gain_db[ \t]+(\S*)[ \t]*$", log, re.M)
    if not rows:
        raise BlockRunError(f"block run {deck}: figure level/gain_db is missing from its log")
    table = {}
    for lv, g in rows:
        lv = _number(deck, "level", lv)
        g = _number(deck, f"gain_db at {lv:.3f} V", g)
        key = round(lv, 6)
        if key in table and abs(table[key] - g) > 0.01:
            raise BlockRunError(f"block run {deck}: figure gain_db at {lv:.3f} V read twice as "
                                f"{table[key]} and {g} dB")
        table[key] = g
    return sorted(table.items())


# ---------------------------------------------------------------------------------------------
# capacitors: the netlist's MIM instances and the kit's MIM model at the corner

def _joined_lines(text):
    out = []
    for line in text.splitlines():
        s = line.strip()
        if s.startswith("+") and out:
            out[-1] += " " + s[1:]
        else:
            out.append(s)
    return out


def subckts(text):
    """{name: [lines]} of every .subckt in a netlist (continuations joined, comments kept out)."""
    res, cur = {}, None
    for s in _joined_lines(text):
        low = s.lower()
        if low.startswith(".subckt"):
            cur = s.split()[1].lower()
            res[cur] = [s]
        elif low.startswith(".ends"):
            cur = None
        elif cur is not None and s and not s.startswith("*"):
            res[cur].append(s)
    return res


def _params(tokens):
    p = {}
    for t in tokens:
        if "=" in t:
            k, v = t.split("=", 1)
            p[k.lower()] = v
    return p


def capacitors(lines, kit):
    """[(node a, node b, farads, area um^2)] of one subckt's MIM instances (the kit's model at the
    corner: C = ca (w + dw)(l + dw) m) and plain capacitors (Cxxx a b value); a capacitor with both
    plates on one net is left out (the drawing's dummies)."""
    out = []
    for s in lines[1:]:
        tok = s.split()
        if not tok:
            continue
        low = [t.lower() for t in tok]
        if tok[0][0] in "xX" and "sky130_fd_pr__cap_mim_m3_1" in low:
            i = low.index("sky130_fd_pr__cap_mim_m3_1")
            a, b = tok[1].lower(), tok[2].lower()
            p = _params(tok[i + 1:])
            w, l = float(p["w"]), float(p["l"])
            # only ngspice's instance multiplier m multiplies: the kit's subcircuit has no MF,
            # and its mult enters only the mismatch term (an MF=5 on such an instance is one
            # unit's capacitance in ngspice: a 10 x 10 um MIM with MF=5 draws one unit's
            # current in an .ac at tt, with m=5 five times it)
            mult = float(p.get("m", "1"))
            c = kit["ca"] * (w + kit["dw_um"]) * (l + kit["dw_um"]) * mult
            area = (w + kit["dw_um"]) * (l + kit["dw_um"]) * mult
        elif tok[0][0] in "cC" and len(tok) >= 4:
            a, b = tok[1].lower(), tok[2].lower()
            c = _spice_value(tok[3])
            area = 0.0
        else:
            continue
        if a != b:
            out.append((a, b, c, area))
    return out


def _spice_value(s):
    m = re.fullmatch(r"(" + _NUM + r")([a-zA-Z]*)", s.strip())
    if not m:
        raise ValueError(f"not a SPICE value: {s!r}")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
             "g": 1e9, "t": 1e12, "": 1.0}
    suf = m.group(2).lower()
    key = "meg" if suf.startswith("meg") else (suf[:1] if suf else "")
    return float(m.group(1)) * scale[key]


def kit_mim(header_text):
    """The kit's MIM model at the corner, from the files the header includes:
    ca (F/um^2) and dw (um) from parameters_cap_*.spice, with corner_factor from the header;
    sw_mm_cmim from models_global.spice (the MIM's mismatch coefficient: the model
    sky130_fd_pr__cap_mim_m3_1 in models_capacitors.spice multiplies its area capacitance by
    1 + mismatch_factor AGAUSS(0,1,1) sw_mm_cmim / sqrt(wc lc mult), wc, lc in um)."""
    inc = re.findall(r"^\s*\.include\s+(\S+)", header_text, re.M | re.I)
    cap = [p for p in inc if re.search(r"parameters_cap_\w+\.spice$", p)]
    glob = [p for p in inc if p.endswith("models_global.spice")]
    if len(cap) != 1 or len(glob) != 1:
        raise BlockRunError("capacitors: the header does not name one parameters_cap_*.spice "
                            "and one models_global.spice")

    def hparam(name, default=None):
        m = re.findall(r"^\s*\.param\s+" + name + r"\s*=\s*(" + _NUM + ")", header_text,
                       re.M | re.I)
        if not m:
            if default is None:
                raise BlockRunError(f"capacitors: the header sets no {name}")
            return default
        return float(m[-1])

    cf = hparam("corner_factor")
    mmf = hparam("mismatch_factor", 1.0)
    ctext = Path(cap[0].strip('"')).read_text()

    def kparam(text, name):
        m = re.search(r"\.param\s+" + name + r"\s*=\s*\{\s*(" + _NUM + r")\s*\+\s*corner_factor\s*\*\s*("
                      + _NUM + r")\s*\}", text)
        if not m:
            raise BlockRunError(f"capacitors: {name} not read from {cap[0]}")
        return float(m.group(1)) + cf * float(m.group(2))

    ca = kparam(ctext, "sw_cap_mim_ca")
    dw = kparam(ctext, "sw_cap_mim_dw") * 1e6
    g = re.search(r"sw_mm_cmim\s*=\s*(" + _NUM + ")", Path(glob[0].strip('"')).read_text())
    if not g:
        raise BlockRunError(f"capacitors: sw_mm_cmim not read from {glob[0]}")
    return {"ca": ca, "dw_um": dw, "mm": float(g.group(1)) * mmf, "file": cap[0]}


# the capacitor groups, in the order of their seeded draws: (name, subckt, plate a, plate b)
GROUPS = [
    ("Cs1p", "int1", "xp", "ap"), ("Cs1n", "int1", "xn", "an"),
    ("Ci1p", "int1", "xp", "y1p"), ("Ci1n", "int1", "xn", "y1n"),
    ("Cs2p", "int2sw", "x2p", "a2p"), ("Cs2n", "int2sw", "x2n", "a2n"),
    ("Ci2p", "int2sw", "x2p", "y2p"), ("Ci2n", "int2sw", "x2n", "y2n"),
    ("Ca1p", "adder", "sp", "l1p"), ("Ca1n", "adder", "sn", "l1n"),
    ("Ca2p", "adder", "sp", "l2p"), ("Ca2n", "adder", "sn", "l2n"),
]


def capacitor_groups(netlist_text, header_text, seed):
    """{group: farads}, each group the MIM capacitors between its two nets in its cell (int1
    flat and extracted, or int1sw when int1 holds no such capacitor), times one seeded draw of
    the kit's MIM mismatch for the group's whole area: 1 + sw_mm_cmim z / sqrt(area / um^2).
    Also 'Csp', 'Csn': every capacitor of the adder cell on sp (sn), MIM and wire estimates."""
    kit = kit_mim(header_text)
    cells = subckts(netlist_text)
    z = np.random.default_rng(seed).standard_normal(len(GROUPS))
    res = {}
    for (name, cell, a, b), zi in zip(GROUPS, z):
        cand = [cell] + (["int1sw"] if cell == "int1" else [])
        c = area = 0.0
        for cc in cand:
            if cc not in cells:
                continue
            for x, y, cv, ar in capacitors(cells[cc], kit):
                if {x, y} == {a, b} and ar > 0:
                    c += cv
                    area += ar
            if c > 0:
                break
        if c <= 0:
            raise BlockRunError(f"capacitors: no MIM capacitor between {a} and {b} in {cand}")
        res[name] = c * (1.0 + kit["mm"] * zi / math.sqrt(area))
    if "adder" not in cells:
        raise BlockRunError("capacitors: the netlist holds no adder")
    adder = capacitors(cells["adder"], kit)
    for side, s, ca1, ca2 in (("p", "sp", "Ca1p", "Ca2p"), ("n", "sn", "Ca1n", "Ca2n")):
        other = sum(cv for x, y, cv, ar in adder if s in (x, y) and ar == 0)
        res["Cs" + side] = res[ca1] + res[ca2] + other
    res["_kit"] = kit
    return res


# ---------------------------------------------------------------------------------------------
# decks

def _netlist_flat_int1(netlist_text):
    cells = subckts(netlist_text)
    body = " ".join(cells.get("int1", []))
    return re.search(r"\bxrpp_bt\b", body) is not None


def _inline(path, drop_cells, depth=0):
    """A bench file's text with its .include lines replaced by the included text (paths relative
    to the including file), but cells that the netlist holds already (drop_cells) left out."""
    if depth > 5:
        raise BlockRunError(f"includes nested too deep at {path}")
    out = []
    for line in Path(path).read_text().splitlines():
        m = re.match(r"^\s*\.include\s+(\S+)\s*$", line, re.I)
        if m:
            inc = (Path(path).parent / m.group(1).strip('"')).resolve()
            if inc.parent == (ROOT / "cells").resolve() and inc.stem in drop_cells:
                out.append(f"* (cell {inc.stem}: from the netlist)")
                continue
            if inc.parent == (ROOT / "cells").resolve():
                out.append(f".include {inc}")
                continue
            out.append(_inline(inc, drop_cells, depth + 1))
        else:
            out.append(line)
    return "\n".join(out)


def bench_deck(bench, header, netlist, netlist_text):
    """A bench deck of benches/ as it stands, around the header and the netlist: its includes
    inlined (cells/int2.spice and the like by absolute path, int1 from the netlist), and the names
    inside int1 as the flat extracted netlist has them (xint1.xrpp.bt becomes xint1.xrpp_bt)."""
    cells = subckts(netlist_text)
    text = _inline(ROOT / "benches" / bench, set(cells))
    lines = text.splitlines()
    title, body = lines[0], "\n".join(lines[1:])
    if _netlist_flat_int1(netlist_text):
        body = re.sub(r"\b(xint1)\.(x\w+)\.(\w+)", r"\1.\2_\3", body, flags=re.I)
    body = re.sub(r"^\s*\.end\s*$", "", body, flags=re.M | re.I)
    return (f"{title}\n* block run of model/blocks.py: {bench} at the corner\n"
            f".include {header}\n.include {netlist}\n{body}\n.end\n")


def _template(name, header, netlist, **subs):
    text = (DECKS / name).read_text()
    subs = dict(subs, HEADER=header, NETLIST=netlist, ROOT=str(ROOT))
    for k, v in subs.items():
        text = text.replace(f"@{k}@", str(v))
    left = re.findall(r"@[A-Z0-9]+@", text)
    if left:
        raise BlockRunError(f"deck {name}: placeholders left: {left}")
    return text


def _pwl(points, tramp, expr):
    """PWL pairs: 0 V at 0, then expr(level) from tramp, each later level from its time with a
    10 ns ramp. points: [(time s, level)], the first at tramp."""
    out = ["0 0"]
    prev = None
    for t, lv in points:
        if prev is not None and lv != prev:
            out.append(f"{t:.9g} {{{expr(prev)}}}")
            out.append(f"{t + 10e-9:.9g} {{{expr(lv)}}}")
        elif prev is None:
            out.append(f"{tramp:.9g} {{{expr(lv)}}}")
        prev = lv
    return " ".join(out)


# int1: the input per cycle (differential volts, in units of U1) and the cycles fitted
INT1_PATTERN = [0, 0, 1, 1, 1, 0, 0, 0, -1, -1, -1, -1, -1, -1, 0, 0]
INT1_U = 1.0 / 3.0          # y1 reaches +/-0.25 V differential, about the loop's swing (0.30 V)
INT1_FIT_FROM = 2           # cycles 0 and 1 settle the start
INT2_PATTERN = [0, 0, 1, 1, 0, 0, 0, 0, -2, -2, 0, 0, 0, 0]
INT2_Y = 0.25               # y2 reaches +/-0.1 V differential, about the loop's swing (0.08 V)
INT2_FIT_FROM = 2
COMP_RAMP_MV = 6.0          # the ramp spans +/-6 mV (the offset at the corners, without
COMP_RAMP_N = 30            # mismatch, is well inside; 0.41 mV a step)


def _pair(pattern, unit, t_first, tramp):
    """The PWL pair vcm +/- level/2 of a differential input that takes unit * pattern[n] from
    t_first + n us (pattern[0] from the supply's ramp)."""
    pts = [(tramp, 0.0)] + [(t_first + n * 1e-6, unit * k) for n, k in enumerate(pattern) if n > 0]
    return (_pwl(pts, tramp, lambda v: f"vdd/2+({v / 2:.9g})"),
            _pwl(pts, tramp, lambda v: f"vdd/2-({v / 2:.9g})"))


def _reads(name, vector, t_first, n):
    """meas and print lines that read vector as name_0 ... name_(n-1), at t_first + k us."""
    out = []
    for k in range(n):
        out.append(f"meas tran {name}_{k} find {vector} at={t_first + k * 1e-6:.9g}")
        out.append(f"print {name}_{k}")
    return "\n".join(out)


def int1_deck(header, netlist):
    tramp = 1e-6
    vip, vin = _pair(INT1_PATTERN, INT1_U, 0.75e-6, tramp)
    n = len(INT1_PATTERN)
    # d for cycle k (1 + k us to 2 + k us) set at 1.25 + k us, inside its phase 1
    dk = [int1_decision(k) for k in range(n)]
    dpts = [(tramp, dk[0])] + [(1.25e-6 + k * 1e-6, dk[k]) for k in range(1, n)]
    vd = _pwl(dpts, tramp, lambda d: "vdd" if d > 0 else "0")
    vdb = _pwl(dpts, tramp, lambda d: "0" if d > 0 else "vdd")
    return _template("int1_tran.sp", header, netlist, VIP=vip, VIN=vin, VD=vd, VDB=vdb,
                     TSTOP=f"{2.0e-6 + (n - 1) * 1e-6:.9g}", MEAS=_reads("y1", "y1d", 1.99e-6, n))


def int1_decision(k):
    """d in cycle k: 1 for a step up or none, 0 for a step down (model/decks/int1_tran.sp)."""
    return 1 if INT1_PATTERN[k] >= 0 else -1


def int2_deck(header, netlist):
    tramp = 1e-6
    vyp, vyn = _pair(INT2_PATTERN, INT2_Y, 1.25e-6, tramp)
    n = len(INT2_PATTERN) + 1
    return _template("int2_tran.sp", header, netlist, VYP=vyp, VYN=vyn,
                     TSTOP=f"{1.5e-6 + (n - 1) * 1e-6:.9g}", MEAS=_reads("y2", "y2d", 1.49e-6, n))


def comp_levels():
    """u (V) for decisions 1, 2, ... (the ramp from decision 3)."""
    r = COMP_RAMP_MV * 1e-3
    ramp = [-r + 2 * r * j / (COMP_RAMP_N - 1) for j in range(COMP_RAMP_N)]
    return [1e-3, -1e-3] + ramp


def comp_deck(header, netlist):
    us = comp_levels()
    # the level of decision k (1-based) is set at 0.3 + (k - 1) us; decision 1's from 0
    pp, pn = [], []
    prev = None
    for k, u in enumerate(us, start=1):
        t = 0.3e-6 + (k - 1) * 1e-6
        if prev is None:
            pp.append(f"0 {{gy*{u / 2:.9g}}}")
            pn.append(f"0 {{gy*{-u / 2:.9g}}}")
        else:
            pp.append(f"{t:.9g} {{gy*{prev / 2:.9g}}} {t + 2e-9:.9g} {{gy*{u / 2:.9g}}}")
            pn.append(f"{t:.9g} {{gy*{-prev / 2:.9g}}} {t + 2e-9:.9g} {{gy*{-u / 2:.9g}}}")
        prev = u
    klast = len(us)
    meas = []
    for k in range(3, klast + 1):
        t0 = 0.1e-6 + k * 1e-6 - 20e-9
        meas += [f"meas tran tpc{k} when v(xdut.pc)=$&vm rise=1 td={t0:.9g}",
                 f"let tb{k} = tpc{k} - 1e-9",
                 f"let tq{k} = tpc{k} + 300e-9",
                 f"meas tran vs_{k} find vdf at=$&tb{k}",
                 f"meas tran d_{k} find v(d) at=$&tq{k}",
                 f"print vs_{k} d_{k}"]
    meas.append("let vmid_v = vm")
    meas.append("print vmid_v")
    return _template("comp_offset.sp", header, netlist, VY1P=" ".join(pp), VY1N=" ".join(pn),
                     KLAST=klast, RLO=f"{-COMP_RAMP_MV:g}", RHI=f"{COMP_RAMP_MV:g}",
                     TSTOP=f"{0.1e-6 + klast * 1e-6 + 350e-9:.9g}", MEAS="\n".join(meas))


# ---------------------------------------------------------------------------------------------
# fits (pure)

def fit_steps(y, x, fit_from, split=False):
    """Fit the steps of an integrator's output read once a cycle to
        y[n] - y[n-1] = g x[n] - leak y[n-1] + k      (n >= fit_from, n >= 1)
    x[n]: the ideal step of cycle n (c times its input). Returns (g, leak, k, rms residual, rms
    ideal step), both rms over the fitted cycles; with split, g is (g_up, g_down), one gain for
    x[n] > 0 and one for x[n] < 0."""
    y = np.asarray(y, float)
    x = np.asarray(x, float)
    idx = [n for n in range(max(1, fit_from), len(y))]
    if split:
        a = np.array([[max(x[n], 0.0), min(x[n], 0.0), -y[n - 1], 1.0] for n in idx])
    else:
        a = np.array([[x[n], -y[n - 1], 1.0] for n in idx])
    b = np.array([y[n] - y[n - 1] for n in idx])
    sol, *_ = np.linalg.lstsq(a, b, rcond=None)
    res = b - a @ sol
    rms = float(np.sqrt(np.mean(res ** 2)))
    step = float(np.sqrt(np.mean(x[idx] ** 2)))
    if split:
        return (float(sol[0]), float(sol[1])), float(sol[2]), float(sol[3]), rms, step
    return float(sol[0]), float(sol[1]), float(sol[2]), rms, step


# A fit whose rms residual is above this share of the rms ideal step it fits is no fit: the block
# does not follow the model's equation. A share, not a fixed voltage: a stage's departure from a
# linear step grows with its swing. The model bench's runs in the CI run of 2378948 fit within
# 0.4 % (int1's 270 uV at ss_cold the widest, int2's 43 uV at ss_hot); int1 stepping down through
# a reference switch at mid-rail, which the block could not take at ss_cold, left 8.9 mV, 13 %.
FIT_RMS_REL = 0.01


def _check_fit(deck, name, rms, step):
    if not (step > 0 and rms <= FIT_RMS_REL * step):
        raise BlockRunError(f"block run {deck}: figure {name}: its steps do not fit the model's "
                            f"equation (rms residual {rms * 1e3:.2f} mV on rms steps of "
                            f"{step * 1e3:.1f} mV, at most {FIT_RMS_REL * 100:g} % of them)")


def comp_offset_from(deck, vs, d, vmid):
    """The offset from a rising ramp: vs[k], d[k] per decision. The threshold lies between the
    last decision with d low and the first with d high; the decisions must fall in that order
    (all low, then all high), else the run is not a clean search and fails."""
    hi = [dv > vmid for dv in d]
    if not any(hi) or all(hi):
        raise BlockRunError(f"block run {deck}: figure comp_offset: the comparator's threshold "
                            f"lies outside the ramp ({min(vs) * 1e3:.2f} to {max(vs) * 1e3:.2f} mV)")
    first = hi.index(True)
    if not all(hi[first:]) or any(hi[:first]):
        raise BlockRunError(f"block run {deck}: figure comp_offset: decisions not monotonic on "
                            f"the ramp: {''.join('1' if h else '0' for h in hi)}")
    return 0.5 * (vs[first - 1] + vs[first])


# ---------------------------------------------------------------------------------------------
# running, and reading a run's folder back

# the block runs, in the order measure() starts them (longest first)
DECK_NAMES = ("int1_tran", "comp_off", "int2_tran", "int1_noise", "ota1_dc", "ota2_dc")


def _log_errors(text):
    """The error lines of an ngspice log (ngspice -b ends 0 after some errors)."""
    return [l for l in text.splitlines() if re.match(r"^\s*Error\b", l, re.I)]


def _run(workdir, deck, text):
    wd = Path(workdir)
    (wd / f"{deck}.sp").write_text(text)
    t0 = time.monotonic()
    with open(wd / f"{deck}.log", "w") as log:
        rc = subprocess.run(["ngspice", "-b", f"{deck}.sp"], cwd=wd, stdout=log,
                            stderr=subprocess.STDOUT, check=False).returncode
    LAST_RUNS[deck] = time.monotonic() - t0
    text = (wd / f"{deck}.log").read_text(errors="replace")
    # ngspice -b ends 0 after some errors: its error lines fail the run as its exit code does
    err = _log_errors(text)
    if rc != 0 or err:
        raise BlockRunError(f"block run {deck}: ngspice ended {rc}"
                            + (f", {err[0].strip()}" if err else "") + f" (log {wd / deck}.log)")
    return text


def base_params(header, netlist, corner_env):
    """(p, netlist_text): a LoopParams with the fields that need no simulation filled (the
    capacitors and their kT/C from the netlist and the kit's MIM model at the corner, vcm, vref),
    each with its source; header, netlist: paths; corner_env as measure()'s."""
    header_text, netlist_text = Path(header).read_text(), Path(netlist).read_text()
    vdd = float(corner_env["SIGNOFF_VDD"])
    temp_k = float(corner_env["SIGNOFF_TEMP"]) + 273.15
    seed_s = (corner_env.get("SIGNOFF_SEED") or "").strip()
    seed = int(seed_s) if seed_s else 1

    p = LoopParams()
    src = p.source

    # capacitors (no simulation)
    cg = capacitor_groups(netlist_text, header_text, seed)
    kit = cg["_kit"]
    p.c1p, p.c1n = cg["Cs1p"] / cg["Ci1p"], cg["Cs1n"] / cg["Ci1n"]
    p.c2p, p.c2n = cg["Cs2p"] / cg["Ci2p"], cg["Cs2n"] / cg["Ci2n"]
    p.a_ratio = (cg["Ca2p"] + cg["Ca2n"]) / (cg["Ca1p"] + cg["Ca1n"])
    p.a1 = 0.5 * (cg["Ca1p"] / cg["Csp"] + cg["Ca1n"] / cg["Csn"])
    capsrc = (f"netlist MIM capacitors, kit model at the corner (ca {kit['ca'] * 1e15:.3f} fF/um^2,"
              f" edge {kit['dw_um']:.3f} um), one draw of sw_mm_cmim mismatch a group, seed {seed}")
    for f in ("c1p", "c1n", "c2p", "c2n", "a_ratio"):
        src[f] = capsrc
    src["a1"] = capsrc + "; Ca1 over all of the adder cell's capacitance on s (MIM and wires)"
    cs1 = 0.5 * (cg["Cs1p"] + cg["Cs1n"])
    cs2 = 0.5 * (cg["Cs2p"] + cg["Cs2n"])
    cs = 0.5 * (cg["Csp"] + cg["Csn"])
    kt = K_BOLTZMANN * temp_k
    # kT/C of Cs1 sampled in both phases on both halves: 4 kT/Cs1 differential (each half's
    # sample is kT/Cs1 a phase, and the two halves' independent errors add in y1p - y1n)
    p.var_in1 = 4 * kt / cs1
    p.var_in2 = 4 * kt / cs2
    # the adder's node s, reset on each side (kT/C_s a side, C_s the side's whole capacitance on
    # s), the two sides independent in sp - sn: 2 kT/C_s
    p.var_s = 2 * kt / cs
    src["var_in1"] = f"4 kT/Cs1, T {temp_k:.2f} K, Cs1 {cs1 * 1e12:.4f} pF (netlist)"
    src["var_in2"] = f"4 kT/Cs2, T {temp_k:.2f} K, Cs2 {cs2 * 1e12:.4f} pF (netlist)"
    src["var_s"] = f"2 kT/C_s, T {temp_k:.2f} K, C_s {cs * 1e12:.4f} pF (adder cell on s)"
    p.vcm, p.vref = vdd / 2, 0.8
    src["vcm"] = "VDD/2 at the corner"
    src["vref"] = "vrefp - vrefn = 0.8 V (the bench's references)"
    return p, netlist_text


def block_decks(header, netlist, netlist_text):
    """{deck: text} of every block run, in the order of DECK_NAMES (header, netlist: absolute
    paths, as the decks include them)."""
    decks = {
        "int1_tran": int1_deck(header, netlist),
        "comp_off": comp_deck(header, netlist),
        "int2_tran": int2_deck(header, netlist),
        "int1_noise": bench_deck("int1_noise.sp", header, netlist, netlist_text),
        "ota1_dc": bench_deck("ota1_dc.sp", header, netlist, netlist_text),
        "ota2_dc": bench_deck("ota2_dc.sp", header, netlist, netlist_text),
    }
    assert tuple(decks) == DECK_NAMES
    return decks


def run_decks(workdir, decks):
    """Runs each deck in workdir (in the order given, at most MAX_PARALLEL at once); returns
    {deck: log text}. A run that ends non-zero or logs an error raises BlockRunError."""
    with ThreadPoolExecutor(max_workers=MAX_PARALLEL) as ex:
        futs = {k: ex.submit(_run, workdir, k, v) for k, v in decks.items()}
        return {k: f.result() for k, f in futs.items()}


def measure(workdir, header, netlist, corner_env):
    """Every block run at the corner; returns a LoopParams (fields as in model/params.py)."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(SPICEINIT)
    LAST_RUNS.clear()
    header, netlist = str(Path(header).resolve()), str(Path(netlist).resolve())
    p, netlist_text = base_params(header, netlist, corner_env)
    # the block runs, longest first, at most MAX_PARALLEL at once
    logs = run_decks(workdir, block_decks(header, netlist, netlist_text))
    fill(p, logs, float(corner_env["SIGNOFF_VDD"]))
    return p


def measure_from_env(workdir, env=os.environ):
    """measure() with the header, netlist and corner that signoff gives a command or a post:
    SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD, SIGNOFF_TEMP and SIGNOFF_SEED."""
    for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        if not env.get(k):
            raise BlockRunError(f"the block runs need {k}, which is not set")
    for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(env[k]).is_file():
            raise BlockRunError(f"{k} names no file: {env[k]}")
    return measure(workdir, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env)


def header_corner(header_text):
    """The corner as measure() takes it, from a header's last `.param vdd=` and `.temp` lines:
    {SIGNOFF_VDD, SIGNOFF_TEMP, SIGNOFF_SEED} (the seed empty: a run outside a mismatch run)."""
    vdd = re.findall(r"^\s*\.param\s+vdd\s*=\s*(" + _NUM + r")\s*$", header_text, re.M | re.I)
    temp = re.findall(r"^\s*\.temp\s+(" + _NUM + r")\s*$", header_text, re.M | re.I)
    if not vdd or not temp:
        raise BlockRunError("the header sets no .param vdd or no .temp")
    return {"SIGNOFF_VDD": vdd[-1], "SIGNOFF_TEMP": temp[-1], "SIGNOFF_SEED": ""}


def read_run(workdir, header=None, netlist=None, corner_env=None):
    """The LoopParams that an earlier measure() call in workdir returned, rebuilt with no
    simulation from what it left there: base_params() on its header and netlist (by default
    header.spice and cells.spice in workdir, where signoff puts a command bench's
    $SIGNOFF_HEADER and $SIGNOFF_NETLIST), and fill() on its block runs' logs. corner_env: as
    measure()'s; by default header_corner() of the header (no mismatch seed).

    Each deck in workdir must be, byte for byte, the deck that block_decks() makes now from that
    header and netlist (else the logs are not this code's runs, and could be misread), and each
    log must be free of ngspice's error lines; otherwise BlockRunError."""
    workdir = Path(workdir)
    header = str(Path(header or workdir / "header.spice").resolve())
    netlist = str(Path(netlist or workdir / "cells.spice").resolve())
    for f in (header, netlist):
        if not Path(f).is_file():
            raise BlockRunError(f"run folder {workdir}: no file {f}")
    if corner_env is None:
        corner_env = header_corner(Path(header).read_text())
    p, netlist_text = base_params(header, netlist, corner_env)
    logs = {}
    for deck, text in block_decks(header, netlist, netlist_text).items():
        sp, log = workdir / f"{deck}.sp", workdir / f"{deck}.log"
        if not sp.is_file() or not log.is_file():
            raise BlockRunError(f"run folder {workdir}: block run {deck} has no deck or no log")
        if sp.read_text() != text:
            raise BlockRunError(f"run folder {workdir}: {deck}.sp is not the deck that "
                                f"model/blocks.py makes now from {header} and {netlist}")
        logs[deck] = log.read_text(errors="replace")
        err = _log_errors(logs[deck])
        if err:
            raise BlockRunError(f"block run {deck}: {err[0].strip()} (log {log})")
    fill(p, logs, float(corner_env["SIGNOFF_VDD"]))
    return p


def fill(p, logs, vdd):
    """The simulated fields of p from the runs' logs (pure: the tests feed it small logs)."""
    src = p.source
    # ota1: gain against output level, 0.2 V to VDD - 0.2 V
    t1 = [(lv, g) for lv, g in level_table(logs["ota1_dc"], "ota1_dc")
          if 0.2 - 1e-6 <= lv <= vdd - 0.2 + 1e-6]
    if len(t1) < 3:
        raise BlockRunError("block run ota1_dc: figure level/gain_db: fewer than 3 levels in "
                            "0.2 V to VDD - 0.2 V")
    p.gain1_v = [lv for lv, _ in t1]
    p.gain1 = [10 ** (g / 20) for _, g in t1]
    src["gain1_v"] = src["gain1"] = (
        f"ota1_dc block run (benches/ota1_dc.sp), {len(t1)} levels {t1[0][0]:.2f} to "
        f"{t1[-1][0]:.2f} V, {min(g for _, g in t1):.1f} to {max(g for _, g in t1):.1f} dB")
    # ota2: the gain at vcm
    t2 = level_table(logs["ota2_dc"], "ota2_dc")
    lv2, g2 = min(t2, key=lambda r: abs(r[0] - vdd / 2))
    if abs(lv2 - vdd / 2) > 1e-3:
        raise BlockRunError(f"block run ota2_dc: figure gain_db at vcm is missing (nearest level "
                            f"{lv2:.3f} V)")
    p.gain2 = 10 ** (g2 / 20)
    src["gain2"] = f"ota2_dc block run (benches/ota2_dc.sp), {g2:.2f} dB at vcm"

    # int1: steps against the input and the held level
    n1 = len(INT1_PATTERN)
    y1 = [figure(logs["int1_tran"], "int1_tran", f"y1_{k}") for k in range(n1)]
    c1 = 0.5 * (p.c1p + p.c1n)
    x1 = [c1 * INT1_U * k for k in INT1_PATTERN]
    g1, lk1, k1, r1, s1 = fit_steps(y1, x1, INT1_FIT_FROM)
    _check_fit("int1_tran", "y1", r1, s1)
    # the steps up and down apart, printed only: in this run they take different reference
    # paths (d follows the step's sign, both references at vcm; model/decks/int1_tran.sp), where
    # the loop's steps of either sign take both, so the model takes the common share
    (g1u, g1d), _, _, _, _ = fit_steps(y1, x1, INT1_FIT_FROM, split=True)
    # the loop model's integrate() already takes the finite gain's pole shift (1/A) and gain error
    # (1 + c)/A from gain1: leak1 and settle1 are what the run shows beyond them (A at vcm)
    a1g = _gain_at(p.gain1_v, p.gain1, vdd / 2)
    p.leak1 = 1.0 - (1.0 - lk1) / (1.0 - 1.0 / a1g)
    p.settle1 = 1.0 - g1 * (1.0 + (1.0 + c1) / a1g)
    src["settle1"] = (
        f"int1_tran block run (model/decks/int1_tran.sp, no DAC, {n1} cycles): step {g1:.6f} of "
        f"c1 u (up {g1u:.6f}, down {g1d:.6f}, not used apart), less ota1's gain error at vcm; "
        f"fit residual {r1 * 1e6:.1f} uV ({100 * r1 / s1:.2f} % of its rms step), constant step "
        f"{k1 * 1e6:.1f} uV a cycle")
    src["leak1"] = (f"int1_tran block run: held y1 loses {lk1:.3g} a cycle, less ota1's 1/A at "
                    f"vcm ({1 / a1g:.3g})")
    # int2
    n2 = len(INT2_PATTERN) + 1
    y2 = [figure(logs["int2_tran"], "int2_tran", f"y2_{k}") for k in range(n2)]
    c2 = 0.5 * (p.c2p + p.c2n)
    x2 = [0.0] + [c2 * INT2_Y * k for k in INT2_PATTERN]
    g2s, lk2, k2, r2, s2 = fit_steps(y2, x2, INT2_FIT_FROM + 1)
    _check_fit("int2_tran", "y2", r2, s2)
    p.leak2 = 1.0 - (1.0 - lk2) / (1.0 - 1.0 / p.gain2)
    src["leak2"] = (f"int2_tran block run (model/decks/int2_tran.sp, y1 from the bench, 15 "
                    f"cycles): held y2 loses {lk2:.3g} a cycle, less ota2's 1/A ({1 / p.gain2:.3g});"
                    f" step {g2s:.5f} of c2 y1, fit residual {r2 * 1e6:.1f} uV "
                    f"({100 * r2 / s2:.2f} % of its rms step), constant step {k2 * 1e6:.1f} uV a "
                    f"cycle")

    # comparator
    us = comp_levels()
    ks = range(3, len(us) + 1)
    vs = [figure(logs["comp_off"], "comp_off", f"vs_{k}") for k in ks]
    dd = [figure(logs["comp_off"], "comp_off", f"d_{k}") for k in ks]
    vm = figure(logs["comp_off"], "comp_off", "vmid_v")
    p.comp_offset = comp_offset_from("comp_off", vs, dd, vm)
    step = (max(vs) - min(vs)) / max(1, len(vs) - 1)
    src["comp_offset"] = (f"comp_off block run (model/decks/comp_offset.sp, {len(vs)}-decision "
                          f"ramp, reltol 1e-5): s where D turns from -1 to +1, within "
                          f"{step * 1e3 / 2:.2f} mV")

    # noise of the held integrating phase (an estimate)
    nz = figures(logs["int1_noise"], "int1_noise", ["gx", "x_noise_uv", "cb_hold_v"])
    var_x = (nz["x_noise_uv"] * 1e-6) ** 2
    p.var_ota1 = nz["gx"] ** 2 * var_x
    src["var_ota1"] = (f"estimate: int1_noise block run (benches/int1_noise.sp, .noise of the held "
                       f"phase, keepers at Cb {nz['cb_hold_v']:.3f} V): gx {nz['gx']:.3f}, x "
                       f"{nz['x_noise_uv']:.2f} uV rms, gx^2 var_x per sample")
    return p


def _gain_at(levels, gains, v):
    if not levels:
        return math.inf
    return float(np.interp(v, levels, gains))
