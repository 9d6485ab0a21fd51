#!/usr/bin/env python3
"""int1sw drawn: the first integrator's capacitors, plain switches and DAC gating (cells/int1sw.spice).

    $PYTHON_EXE layout/draw.py int1sw build/gds/int1sw.gds

draw_int1sw(layout) returns the cell "int1sw". It reuses layout/primitives.py's generators (MOSFET
strips, tap rings, MIM units, tracks, trunks, vias). The p half is drawn west of the cell's axis (x = 0), the n
half east of it as its mirror image with the n nets.

Plan, north at the top (the OTA side), south the input and reference side:

    north edge  port labels of the OTA side
    NW, NE      auto-zero switch Xaz, PMOS bias pair Xgp (p1, p1b and vp1 cross between them)
    small MIMs  two columns either side of the summing-node channel:
                    Ccnp  | x |  Ccnn        19.21 um: bottom on x, top on gn
                    Ccpp  | x |  Ccpn        19.21 um: bottom on x, top on gp
                    Cmpp  | x |  Cmpn        19.21 um: top on x, bottom on cmp
                    Cmnp  | x |  Cmnn        19.21 um: top on x, bottom on cmn
    big MIMs    27.24 um units (1.5 pF), two columns, a dummy at each end (both plates on vss):
                    D     | x |  D
                    Ci1p  | x |  Ci1n
                    Ci1n  | x |  Ci1p
                    Cs1p  | x |  Cs1n
                    Ci1n  | x |  Ci1p
                    Ci1p  | x |  Ci1n
                    D     | x |  D
    south       y1p and y1n links between the two sides (met3)
    SW, SE      reference-low switch Xrn and the gating logic of the clock it takes (ckdn on the
                p side, where Xrnp uses it; ckdp on the n side), p2d and vrefn crossing between them

Common centroid: each side's four Ci1 units have their centroid at the array's centre (two in
each column, at rows symmetric about the middle one), so a linear gradient in either direction
cancels in Ci1p against Ci1n. Cs1p and Cs1n, one unit each, stand side by side in the middle row,
symmetric about the centre: a gradient across the columns gives them errors of equal size and
opposite sign (16 um, half the column pitch, of gradient), and so Ci1/Cs1 errors of opposite sign
on the two sides, which cancel to first order in the differential gain; a gradient along the
columns cancels in all of them. The plan (which unit is which) is symmetric under a half turn
that swaps p and n and under the mirror about the axis that swaps them; the drawing (straps
included) under the half turn. Every active unit has the same surroundings: the
summing-node channel on one side, the bottom-plate channel on the other, a unit or a dummy 1.5 um
above and below; so dummies stand only at the columns' ends. Ccn, Ccp and Cm are matched as
mirror pairs across the channel (p side against n side).

Summing nodes: xp and xn run as two met3 buses in the channel between the columns, 1.4 um from
every MIM (Magic's capm.11), with the capacitor rows on both sides; each unit's top plate reaches
its bus by a met4 strap (xp straps in a unit's upper half, xn straps in its lower half), which
crosses the other bus where it must. No clock runs along the channel; p1, p1b and vp1 cross it at
the north end in met2.

Bottom plates: met3 tabs into the outer channels, met2 spines there (west, from the array out:
y1n, ap, vss, vdd, y1p; the east side mirrored with n and p swapped), met3 links across the
south for y1. The vss and vdd spines join the north and south groups on each side (vss also
takes the dummies); the groups' shared tracks join the two sides.

Size: 67.58 x 308.57 um (20,853 um2), origin at the lower left corner, axis at x = 33.79.
Pins (label text = port), x in um; north labels at y = 308.07 (y1p, y1n at 307.77), on met3
except gnp gnn gpp gpn on met4 (the Cc top-plate lines):
    y1p 0.25  cmp 9.18  gpp 10.38  gnp 11.18  p2b 17.965  p2 18.765  outp 19.965  p1 20.665
    p1b 21.365  vp1 22.065  vdd 22.765  xp 33.04  xn 34.54  outn 47.615  gnn 56.4  gpn 57.2
    cmn 58.4  y1n 67.33
south labels at y = 0.5, all on met3 trunks or pads reaching the edge:
    p2db 3.485  p1db 4.285  p1d 5.085  vcm 5.885  vrefp 6.685  vinn 7.485  vinp 8.285  ap 9.485
    vrefn 10.185  p2d 10.885  db 11.585  ckdn 12.285  ckdnb 12.985  vss 13.685  vdd 14.385
    ckdpb 55.995  ckdp 56.695  d 57.395  an 58.095
vdd is labelled twice (north and south), on one net. vinp vinn vrefp vcm p1d p1db p2 p2b p2db are
pads alone: no device of this cell uses them (int1's bootstrapped switches do).
"""
import sys

import klayout.db as db

import primitives
from primitives import (Cell, Strip, Zone, mim, nm, tap_ring, tie, trunks, via2, via3, BAR_GAP,
                        BAR_H, CAPM_KEEP, ENDCAP, LICON, MIM_GAP, NPC_LICON, POLY_LICON, SD, TAP_W,
                        NWELL_PDIFF, TRUNK)

primitives.LAYER.setdefault("m4_label", (71, 5))
primitives.LAYER.setdefault("m2_label", (69, 5))

# ---- device sizes: W (um, all fingers), L (um), fingers; they equal cells/int1sw.spice -------
SIZES = {
    "Xrnp": (2, 0.15, 1), "Xrnn": (2, 0.15, 1),
    "Xazp": (2, 0.15, 1), "Xazn": (2, 0.15, 1),
    "Xgpnp": (2, 0.15, 1), "Xgppp": (2, 0.15, 1), "Xgpnn": (2, 0.15, 1), "Xgppn": (2, 0.15, 1),
    "Xndp1": (1, 0.15, 1), "Xndp2": (1, 0.15, 1), "Xpdp1": (1, 0.15, 1), "Xpdp2": (1, 0.15, 1),
    "Xidpn": (0.5, 0.15, 1), "Xidpp": (1, 0.15, 1),
    "Xndn1": (1, 0.15, 1), "Xndn2": (1, 0.15, 1), "Xpdn1": (1, 0.15, 1), "Xpdn2": (1, 0.15, 1),
    "Xidnn": (0.5, 0.15, 1), "Xidnp": (1, 0.15, 1),
}
BIG = nm(27.24)     # Cs1 and Ci1 unit, 1.5 pF
CC = nm(19.21)      # Ccn, Ccp, 0.75 pF
CM = nm(19.21)      # Cm, 0.75 pF (the Cc unit)
PITCH_BIG = BIG + MIM_GAP

# the p half's groups of switches: (device, kind, source/drain, gate, drain/source), west to
# east in their rings; the n half takes the mirror image with the names in N_NAMES
NORTH_P = [("Xazp", "n", "outp", "p1", "gnp"), ("Xgpnp", "n", "vp1", "p1", "gpp"),
           ("Xgppp", "p", "vp1", "p1b", "gpp")]
SOUTH_P = [("Xrnp", "n", "ap", "ckdn", "vrefn"), ("Xidnn", "n", "vss", "ckdnb", "ckdn"),
           ("Xndn2", "n", "vss", "db", "ndn"), ("Xndn1", "n", "ndn", "p2d", "ckdnb"),
           ("Xpdn1", "p", "vdd", "p2d", "ckdnb"), ("Xpdn2", "p", "vdd", "db", "ckdnb"),
           ("Xidnp", "p", "vdd", "ckdnb", "ckdn")]
N_NAMES = {"outp": "outn", "gnp": "gnn", "gpp": "gpn", "ap": "an", "ckdn": "ckdp",
           "ckdnb": "ckdpb", "db": "d", "ndn": "ndp", "cmp": "cmn", "xp": "xn", "y1p": "y1n",
           "Xazp": "Xazn", "Xgpnp": "Xgpnn", "Xgppp": "Xgppn", "Xrnp": "Xrnn", "Xidnn": "Xidpn",
           "Xndn2": "Xndp2", "Xndn1": "Xndp1", "Xpdn1": "Xpdp1", "Xpdn2": "Xpdp2",
           "Xidnp": "Xidpp"}
# nets the two halves share: drawn by both up to the axis, labelled once on the p side
SHARED_N = ["p1", "p1b", "vp1", "vss", "vdd"]
SHARED_S = ["p2d", "vrefn", "vss", "vdd"]


class Mirror:
    """A Cell seen through a mirror about x = 0: the n half drawn with the p half's code."""

    def __init__(self, cell, flip):
        self.base, self.flip = cell, flip
        self.layout, self.cell = cell.layout, cell.cell

    def box(self, layer, x1, y1, x2, y2):
        if self.flip:
            x1, x2 = -x2, -x1
        self.base.box(layer, x1, y1, x2, y2)

    def label(self, layer, text, x, y):
        self.base.label(layer, text, -x if self.flip else x, y)


def name(net, flip):
    return N_NAMES.get(net, net) if flip else net


# ---- geometry (nm), p half; x = 0 is the axis -----------------------------------------------
CH = 2400                       # the summing-node channel: capm edges at -CH and +CH
XP_BUS = (-CH + CAPM_KEEP, -CH + CAPM_KEEP + 500)   # xp bus, met3, 1.4 from the MIMs
XN_BUS = (-XP_BUS[1], -XP_BUS[0])
XW = -CH - BIG                  # west edge of the big column's MIMs
SPINE = {"y1n": XW - 1100, "ap": XW - 1800, "vss": XW - 2500, "vdd": XW - 3200,
         "y1p": XW - 3900}       # met2, 0.4 wide
SPINE_W = 400
CC_W = -CH - CC                 # west edge of Ccn/Ccp
LINE = {"gnp": CC_W - 1000, "gpp": CC_W - 1800, "cmp": CC_W - 3000}   # gn, gp met4; cmp met3
# big array rows from the south: 0 and 6 dummies; the p column (west) per row
BIG_W = {1: ("Ci1p", "xp", "y1p"), 2: ("Ci1n", "xn", "y1n"), 3: ("Cs1p", "xp", "ap"),
         4: ("Ci1n", "xn", "y1n"), 5: ("Ci1p", "xp", "y1p")}


def swap(net):
    return {"xp": "xn", "xn": "xp", "y1p": "y1n", "y1n": "y1p", "ap": "an", "an": "ap"}.get(net, net)


def box_m3_via2(c, x, y, w=400, h=800, w2=None, h2=None):
    """A via2 at (x, y) with a met3 pad w x h round it (0.24 um2, m3.6) and a met2 pad w2 x h2
    (default the same)."""
    w2, h2 = w2 or w, h2 or h
    via2(c, x, y)
    c.box("m2", x - w2 // 2, y - h2 // 2, x + w2 // 2, y + h2 // 2)
    c.box("m3", x - w // 2, y - h // 2, x + w // 2, y + h // 2)


def via3_pad(c, x, y):
    """A via3 at (x, y) with met3 and met4 pads round it (0.1 enclosure)."""
    via3(c, x, y)
    c.box("m3", x - 200, y - 200, x + 200, y + 200)
    c.box("m4", x - 200, y - 200, x + 200, y + 200)


def big_unit(c, side, row, y0, nets):
    """One big unit of the column on side -1 (west, p) or +1 (east, n). nets = (top, bottom) or
    None for a dummy. Returns the capm box."""
    x = XW if side < 0 else CH
    y = y0 + row * PITCH_BIG
    mim(c, x, y, BIG, BIG)
    inner = -CH if side < 0 else CH          # the capm edge facing the channel
    outer = XW if side < 0 else -XW          # the capm edge facing the bottom-plate channel
    s = -1 if side < 0 else 1                # outward direction of the bottom-plate channel
    yc = y + BIG // 2
    if nets is None:                         # dummy: bottom plate to the vss spine, top to it too
        xs = s * -SPINE["vss"] if side > 0 else SPINE["vss"]
        c.box("m3", outer, yc - 400, xs + s * 250, yc + 400)
        via2(c, xs, yc)
        xv = outer + s * 700
        via3(c, xv, yc)
        c.box("m4", outer - s * 300, yc - 300, xv + s * 200, yc + 300)
        return
    top, bot = nets
    # top plate strap, met4, to its bus: xp in the unit's upper half, xn in its lower half
    bus = XP_BUS if top == "xp" else XN_BUS
    ys = y + (3 * BIG // 4 if top == "xp" else BIG // 4)
    ys = ys // 5 * 5
    far = bus[1] if side < 0 else bus[0]
    c.box("m4", inner + s * 500, ys - 500, far, ys + 500)
    xb = (bus[0] + bus[1]) // 2
    for dy in (-250, 250):
        via3(c, xb, ys + dy)
    # bottom plate tab, met3, over the spines to its own, with a via2
    key = bot if side < 0 else swap(bot)
    xs = SPINE[key] if side < 0 else -SPINE[key]
    c.box("m3", outer, yc - 400, xs + s * 250, yc + 400)
    via2(c, xs, yc)


def measure(devices, order, trunk_nets):
    """The width and height of a group, drawn once in a scratch layout."""
    scratch = db.Layout()
    scratch.dbu = 0.001
    sc = Cell(scratch, "scratch")
    _, _, _, bb, _ = group(sc, False, devices, 0, 0, order, trunk_nets, {}, 5000)
    return bb[2] - bb[0], bb[3] - bb[1]


NORTH_ORDER = ["vss", "vdd", "p1", "p1b", "vp1", "gpp", "gnp", "outp"]
SOUTH_ORDER = ["vdd", "vss", "vrefn", "p2d", "ap", "ckdn", "ckdnb", "db", "ndn"]
NORTH_TRUNKS_P = ["outp", "p1", "p1b", "vp1", "vdd"]
NORTH_TRUNKS_N = ["outp"]
SOUTH_TRUNKS_P = ["ap", "vrefn", "p2d", "db", "ckdn", "ckdnb", "vss", "vdd"]
SOUTH_TRUNKS_N = ["ap", "db", "ckdn", "ckdnb"]
# ports that no device of this cell uses: the bootstrapped switches that int1 places beside it
PASS_SOUTH = ["vinp", "vinn", "vrefp", "vcm", "p1d", "p1db", "p2db"]
PASS_NORTH = ["p2", "p2b"]


def draw_int1sw(layout):
    c = Cell(layout, "int1sw")
    labels = []          # (layer, text, x, y)

    # ---------------- south groups ----------------
    gw_s, gh_s = measure(SOUTH_P, SOUTH_ORDER, SOUTH_TRUNKS_P)
    y_s = 2000
    x_s = -2000 - gw_s
    zs = {}
    levels = None
    for flip in (False, True):
        tn = SOUTH_TRUNKS_N if flip else SOUTH_TRUNKS_P
        ext = {"ap": [SPINE["ap"]], "vss": [SPINE["vss"], 0], "vdd": [SPINE["vdd"], 0],
               "p2d": [0], "vrefn": [0]}
        zs[flip] = group(c, flip, SOUTH_P, x_s, y_s, SOUTH_ORDER, tn, ext, 0, levels)
        levels = zs[flip][4]
    for flip in (False, True):
        _, xt, spans, _, _ = zs[flip]
        for net, x in xt.items():
            labels.append(("m3_label", net, -x if flip else x, 300))
    y_s_top = zs[False][3][3]

    # ---------------- y1 links (met3) under the big array ----------------
    y_l1 = y_s_top + 1500            # y1p
    y_l2 = y_l1 + 1000               # y1n
    c.box("m3", SPINE["y1p"] - 250, y_l1 - 250, -SPINE["y1n"] + 250, y_l1 + 250)
    c.box("m3", SPINE["y1n"] - 250, y_l2 - 250, -SPINE["y1p"] + 250, y_l2 + 250)
    for x, y in ((SPINE["y1p"], y_l1), (-SPINE["y1n"], y_l1), (SPINE["y1n"], y_l2),
                 (-SPINE["y1p"], y_l2)):
        via2(c, x, y)

    # ---------------- big array ----------------
    y_big = y_l2 + 250 + CAPM_KEEP + 200
    for row in range(7):
        for side in (-1, 1):
            if row in (0, 6):
                big_unit(c, side, row, y_big, None)
            else:
                _, t, b = BIG_W[row]
                nets = (t, b) if side < 0 else (swap(t), swap(b))
                big_unit(c, side, row, y_big, nets)

    # ---------------- small MIMs ----------------
    y_small = y_big + 7 * PITCH_BIG
    boxes, y_small_top = small_block(c, y_small)

    # ---------------- north groups ----------------
    gw_n, gh_n = measure(NORTH_P, NORTH_ORDER, NORTH_TRUNKS_P)
    y_n = y_small_top + 140 + 1500
    x_n = -2000 - gw_n
    y_edge = y_n + gh_n + 1500
    zn = {}
    levels = None
    for flip in (False, True):
        tn = NORTH_TRUNKS_N if flip else NORTH_TRUNKS_P
        ext = {"gnp": [LINE["gnp"]], "gpp": [LINE["gpp"]], "vss": [SPINE["vss"], 0],
               "vdd": [SPINE["vdd"], 0], "p1": [0], "p1b": [0], "vp1": [0]}
        zn[flip] = group(c, flip, NORTH_P, x_n, y_n, NORTH_ORDER, tn, ext, y_edge, levels)
        levels = zn[flip][4]
    for flip in (False, True):
        _, xt, spans, _, _ = zn[flip]
        for net, x in xt.items():
            labels.append(("m3_label", net, -x if flip else x, y_edge - 300))
        z = zn[flip][0]
        m = Mirror(c, flip)
        for net in ("gnp", "gpp"):          # the tracks' via stacks onto the met4 lines
            yt = z.at[name(net, flip)]
            box_m3_via2(m, LINE[net], yt, 400, 800, 800, 300)
            via3(m, LINE[net], yt)

    # ---------------- lines to the north edge ----------------
    cc_y = {k: (b[1] + b[3]) // 2 for (k, side), b in boxes.items() if side < 0}
    for flip in (False, True):
        m = Mirror(c, flip)
        for net, key in (("gnp", "Ccn"), ("gpp", "Ccp")):
            m.box("m4", LINE[net] - 250, cc_y[key] - 500, LINE[net] + 250, y_edge)
            labels.append(("m4_label", name(net, flip), -LINE[net] if flip else LINE[net],
                           y_edge - 300))
        # cm line: from the Cmn row's centre north; its tab from the cm unit's outer edge
        net = "cmp"
        key = "Cmp" if not flip else "Cmn"
        m.box("m3", LINE[net] - 250, cc_y["Cmn"] - 400, LINE[net] + 250, y_edge)
        b = boxes[(key, -1)]
        m.box("m3", LINE[net], cc_y[key] - 400, b[0], cc_y[key] + 400)
        labels.append(("m3_label", name(net, flip), -LINE[net] if flip else LINE[net],
                       y_edge - 300))

    # ---------------- summing-node buses ----------------
    y_x0 = y_big + PITCH_BIG + BIG // 4 - 700
    c.box("m3", XP_BUS[0], y_x0, XP_BUS[1], y_edge)
    c.box("m3", XN_BUS[0], y_x0, XN_BUS[1], y_edge)
    labels.append(("m3_label", "xp", (XP_BUS[0] + XP_BUS[1]) // 2, y_edge - 300))
    labels.append(("m3_label", "xn", (XN_BUS[0] + XN_BUS[1]) // 2, y_edge - 300))

    # ---------------- spines (met2) ----------------
    row_y = lambda r: y_big + r * PITCH_BIG + BIG // 2
    z_s, z_n = zs[False][0], zn[False][0]
    for flip in (False, True):
        m = Mirror(c, flip)
        spine_y = {
            "y1n": (y_l1 if flip else y_l2, row_y(4)), "ap": (z_s.at["ap"], row_y(3)),
            "vss": (z_s.at["vss"], z_n.at["vss"]), "vdd": (z_s.at["vdd"], z_n.at["vdd"]),
            "y1p": (y_l2 if flip else y_l1, y_edge - 600),
        }
        for net, (lo, hi) in spine_y.items():
            x = SPINE[net]
            m.box("m2", x - SPINE_W // 2, lo - 200, x + SPINE_W // 2, hi + 200)
        box_m3_via2(m, SPINE["y1p"], y_edge - 600, 400, 800)
        labels.append(("m3_label", name("y1p", flip), -SPINE["y1p"] if flip else SPINE["y1p"],
                       y_edge - 600))

    # ---------------- ports that pass to int1's bootstrapped switches ----------------
    for i, net in enumerate(PASS_SOUTH):
        x = x_s - 1000 - i * 800
        c.box("m3", x - 200, 0, x + 200, 800)
        labels.append(("m3_label", net, x, 300))
    for i, net in enumerate(PASS_NORTH):
        x = x_n - 1000 - i * 800
        c.box("m3", x - 200, y_edge - 800, x + 200, y_edge)
        labels.append(("m3_label", net, x, y_edge - 300))
    for layer, text, x, y in labels:
        c.label(layer, text, x, y)
    # the origin to the cell's lower left corner
    bb = c.cell.bbox()
    c.cell.transform(db.Trans(-bb.left, -bb.bottom))
    return c


def small_block(c, y0):
    """Ccn, Ccp and Cm of both sides, east edges on the channel's walls. Rows from the south:
    Cm (cmn), Cm (cmp), Ccp, Ccn; the p side west. Returns the rows' capm boxes (west side)."""
    rows = [("Cmn", CM, "xp", "cmn"), ("Cmp", CM, "xp", "cmp"), ("Ccp", CC, "gpp", "xp"),
            ("Ccn", CC, "gnp", "xp")]
    y = y0
    boxes = {}
    for key, size, top_net, bot_net in rows:
        for side in (-1, 1):
            m = Mirror(c, side > 0)
            x = -CH - size                      # drawn west, mirrored east
            mim(m, x, y, size, size)
            yc = y + size // 2
            if top_net == "xp":                 # Cm: top plate strap to the xp bus (upper half)
                ys = (y + 3 * size // 4) // 5 * 5
                m.box("m4", -CH - 500, ys - 500, XP_BUS[1], ys + 500)
                for dy in (-250, 250):
                    via3(m, (XP_BUS[0] + XP_BUS[1]) // 2, ys + dy)
                # bottom plate: a tab into the channel, via2, and met2 across to the other side
                m.box("m3", -CH, yc - 400, -CH + 900, yc + 400)
                via2(m, -CH + 650, yc)
                if side < 0:
                    c.box("m2", -CH + 450, yc - 200, CH - 450, yc + 200)
            else:                               # Cc: bottom plate tab joins the xp bus
                m.box("m3", -CH, yc - 400, XP_BUS[0] + 250, yc + 400)
                # top plate strap west to its met4 line
                line = LINE[top_net]
                m.box("m4", x + 500, yc - 500, line - 250, yc + 500)
            boxes[(key, side)] = (x, y, x + size, y + size)
        y += size + MIM_GAP
    # the cm lines: cmp up the west side from the Cmp row, cmn up the east side from the Cmn row;
    # both start at the Cmn row's centre, so that the two lines are equally long
    return boxes, y - MIM_GAP


def assign_levels(spans, order):
    """Greedy tracks: each net (in order) on the lowest level where its span, widened by 0.3 and
    0.14 of spacing, meets no other. spans: net -> (lo, hi). Returns levels, lowest first."""
    levels = []
    for net in order:
        lo, hi = spans[net]
        for lv in levels:
            if all(hi + 300 + 140 <= spans[o][0] - 300 or spans[o][1] + 300 + 140 <= lo - 300
                   for o in lv):
                lv.append(net)
                break
        else:
            levels.append([net])
    return levels


def group(c, flip, devices, x0, y0, order, trunk_nets, extend, trunk_end, levels=None):
    """A row of single-finger switches: the n devices in a p-tap ring on vss, the p devices in an
    n-well ringed by n taps on vdd, east of it; every gate bar on top with its stub at the right,
    every stripe and stub up into one zone of met2 tracks above the devices, inside the rings.
    x0, y0: the lower left corner (west half's coordinates; flip draws the mirror image).
    trunk_nets get met3 trunks, west of the rings, to y = trunk_end; extend[net] = x that the
    net's track reaches (a spine, a line, the axis). Returns (zone, trunk x, ring box)."""
    m = Mirror(c, flip)
    gates = {name(d, flip): name(g, flip) for d, _, _, g, _ in devices}
    strips = []
    for d, kind, s_net, g, d_net in devices:
        d, s_net, g, d_net = (name(v, flip) for v in (d, s_net, g, d_net))
        st = Strip(SIZES, gates, kind, [s_net, d, d_net], {g: ("top", "right")},
                   {s_net: "up", d_net: "up"})
        strips.append((kind, st))
    gap = 500
    bar = BAR_GAP + BAR_H + NPC_LICON - POLY_LICON
    tnames = [name(n, flip) for n in trunk_nets]
    xt = {n: x0 + 200 + i * 700 for i, n in enumerate(tnames)}
    rx1 = x0 + 200 + len(tnames) * 700 if tnames else x0
    wmax = max(st.w for _, st in strips)
    y_top = y0 + TAP_W + gap + ENDCAP + wmax
    ends = []
    nx = [st for k, st in strips if k == "n"]
    px = [st for k, st in strips if k == "p"]
    p_ring = n_ring = None
    x = rx1
    for kind, row in (("n", nx), ("p", px)):
        if not row:
            continue
        if kind == "p" and p_ring:
            x += 300 + NWELL_PDIFF     # the n-well 0.3 past the p ring, its n taps 0.18 inside
        x1 = x
        x += TAP_W + gap
        for i, st in enumerate(row):
            ends += st.draw(m, x, y_top - st.w)
            # the gate's poly contact on its bar: a gate of 0.15 is narrower than the contact, and
            # the bar starts at the gate's left edge, so poly is added 0.08 past the contact there
            # (licon.8a, in the bar's direction; the bar gives more to the right)
            l_g = st.gates[0][2]
            xc = x + st.left + SD + l_g // 2
            yb = y_top + BAR_GAP
            m.box("poly", xc - LICON // 2 - 80, yb, xc, yb + BAR_H)
            x += st.width + (800 if i < len(row) - 1 else 0)
        x += gap + TAP_W
        if kind == "n":
            p_ring = (x1, x)
        else:
            n_ring = (x1, x)
    # zone
    z_y = y_top + bar + 200
    spans = {}
    for net, xe, _, _ in ends:
        lo, hi = spans.get(net, (xe, xe))
        spans[net] = (min(lo, xe), max(hi, xe))
    ring_y2 = None
    # ties, at the rings' top left corners, go down to the vss and vdd tracks
    tie_x = {}
    if nx:
        tie_x[name("vss", flip)] = p_ring[0] + TAP_W // 2
    if px:
        tie_x["vdd"] = n_ring[0] + TAP_W // 2
    for net, xx in tie_x.items():
        lo, hi = spans.get(net, (xx, xx))
        spans[net] = (min(lo, xx), max(hi, xx))
    for net in tnames:
        lo, hi = spans.get(net, (xt[net], xt[net]))
        spans[net] = (min(lo, xt[net]), max(hi, xt[net]))
    for net, xxs in extend.items():
        net = name(net, flip)
        for xx in xxs:
            lo, hi = spans.get(net, (xx, xx))
            spans[net] = (min(lo, xx), max(hi, xx))
    order = [name(n, flip) for n in order if name(n, flip) in spans]
    assert set(order) == set(spans), (set(spans) - set(order))
    if levels is None:
        levels = assign_levels(spans, order)
    else:
        levels = [[name(n, flip) for n in lv] for lv in levels]
    z = Zone("g", z_y, levels)
    ring_y2 = z.y + z.height + gap + TAP_W
    for e in ends:
        z.take(m, e)
    if nx:
        tap_ring(m, "p", p_ring[0], y0, p_ring[1], ring_y2)
        z.take(m, tie(m, p_ring[0] + TAP_W // 2, ring_y2 - TAP_W // 2, name("vss", flip), "down"))
    if px:
        tap_ring(m, "n", n_ring[0], y0, n_ring[1], ring_y2)
        z.take(m, tie(m, n_ring[0] + TAP_W // 2, ring_y2 - TAP_W // 2, "vdd", "down"))
        m.box("nwell", n_ring[0] - NWELL_PDIFF, y0 - NWELL_PDIFF, n_ring[1] + NWELL_PDIFF,
              ring_y2 + NWELL_PDIFF)
    for net, xxs in extend.items():
        z.xs[name(net, flip)].extend(xxs)
    ends_t = {n: [trunk_end] for n in tnames}
    spans_t = trunks(m, [z], xt, ends_t)
    z.draw(m)
    x_right = (n_ring or p_ring)[1]
    return z, xt, spans_t, (x0, y0, x_right, ring_y2), levels


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    draw_int1sw(layout)
    layout.write(sys.argv[1])


if __name__ == "__main__":
    main()
