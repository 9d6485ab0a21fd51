#!/usr/bin/env python3
"""Draws the first integrator's cells on SKY130 (sky130A) with klayout.db, every device by hand.

    $PYTHON_EXE layout/draw.py CELL build/gds/CELL.gds     (CELL: ota1, bootsw)
    $PYTHON_EXE layout/draw.py --spans CELL                 (prints each zone's connection spans)

Here: ota1, one half of the first integrator's OTA (cells/ota1.spice), and bootsw, the
bootstrapped switch (cells/bootsw.spice). The generators below (a
MOSFET strip with fingers, its contacts and straps; a tap ring; a MIM unit; tracks and trunks)
are the ones the first integrator's drawing is to reuse: two ota1 placed mirrored, the switches,
and Cs1 and Ci1 in a common-centroid MIM array.

Wiring plan, kept in every cell: source and drain stripes in met1 (vertical), horizontal met2
tracks in zones above and below each strip, vertical met3 trunks between zones, the MIM's top
plate in met4. Every length is an integer in nm on the 5 nm grid.
"""
import sys

import klayout.db as db


# ---- device sizes, the one place they are set: W (um, all fingers), L (um), fingers ------------
# They must equal cells/ota1.spice (LVS compares W and L within 1% after merging parallel fingers).
OTA1 = {
    "M1": (32, 1, 2), "M3": (32, 1, 2),          # main NMOS and its cascode: two 16 um fingers each
    "M2": (128, 1, 32), "M4": (128, 0.5, 32),    # main PMOS and its cascode: 32 fingers of 4 um
    "M5": (8, 0.5, 2), "M5R": (8, 0.5, 2),       # N booster's PMOS pair (own n-well on tn)
    "M13": (16, 1, 4), "M11": (8, 1, 2),         # N booster's tail and load (vbp mirror)
    "M7": (2.1, 2, 1), "M9": (2, 0.5, 1),        # N booster's fold sink and level shift
    "M6": (4, 1, 1), "M6R": (4, 1, 1),           # P booster's NMOS pair
    "M14": (2, 2, 1), "M12A": (2, 2, 1), "M12B": (2, 2, 1),  # P booster's tail and load stack
    "M8": (16, 1, 4), "M10": (16, 0.5, 4),       # P booster's fold source and level shift
    "CC3": (5, 5), "CC4": (7, 7),                # booster compensation MIMs, W x L
}
# each MOSFET's gate net (the schematic's)
OTA1_GATES = {
    "M1": "gn", "M3": "gn3", "M2": "gp", "M4": "gp4", "M5": "a", "M5R": "vrn", "M13": "vbp",
    "M11": "vbp", "M7": "vbn", "M9": "vcn", "M6": "b", "M6R": "vrp", "M14": "vbn", "M12A": "vbn",
    "M12B": "vbn", "M8": "vbp", "M10": "vcp",
}
OTA1_PORTS = ["gn", "gp", "out", "vbn", "vbp", "vcn", "vcp", "vrn", "vrp", "vdd", "vss"]

# ---- SKY130 GDS layers (libs.tech/klayout/tech/sky130A.lyp, the KLayout deck's inputs) ---------
LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "li": (67, 20), "mcon": (67, 44),
    "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
    "via3": (70, 44), "m4": (71, 20), "capm": (89, 44), "m3_label": (70, 5),
}

# ---- rules, nm (SKY130 periphery rules; the names are the kit's, as its DRC decks print them) --
LICON = 170            # licon.1: licon is exactly 0.17 square
LICON_S = 170          # licon.2
LICON_GATE = 60        # licon.11 asks 0.055 from licon on diff to a gate; 0.06 keeps the 5 nm grid
SD = 2 * LICON_GATE + LICON  # 290: a contacted source or drain between two gates
DIFF_LICON = 60        # licon.5c: diff encloses licon by 0.06 in one direction (0.04 all round)
ENDCAP = 130           # poly.8: poly extends 0.13 past diffusion
BAR_GAP = 350          # gate bar from diffusion: over ENDCAP + poly.2 (0.21) to a gate not on it
POLY_LICON = 50        # licon.8: poly encloses licon by 0.05 (0.08 one way, licon.8a: along the bar)
BAR_H = LICON + 2 * POLY_LICON  # 270
GATE_LICON = 80        # licon.8a along the bar: a gate under 0.33 gets no licon of its own
NPC_LICON = 100        # npc encloses a poly licon by 0.1 (the kit's front-end rule table)
LI_LICON = 80          # li.5: li passes licon by 0.08 on two opposite sides
MCON = 170             # ct.1
MCON_S = 190           # ct.2
M1_MCON = 60           # m1.5: met1 encloses mcon by 0.06 one way (0.03 all round, m1.4)
STRIPE = 260           # met1 source/drain stripe: via1 (0.15) plus 0.055 a side (via.4a)
VIA1 = 150             # via.1a
V1_END = 85            # via.5a / m2.5: met1 and met2 pass a via1 by 0.085 at its ends
STUB = 400             # gate stub's centre from the diffusion's end (stub met1 0.14 from stripe)
STUB_PAD = LICON // 2 + 80  # poly and li past the stub licon (licon.8a, li.5)
TRACK = 300            # met2 track; via1 enclosure 0.075 across (m2.4 asks 0.055)
PITCH = 500            # track pitch: 0.2 between tracks (m2.2 asks 0.14)
VIA2 = 200             # via2.1a
V2_END = 85            # via2.5: met2 passes via2 by 0.085 at the track's end
TRUNK = 400            # met3 trunk; via2 enclosure 0.1 (m3.4 asks 0.065), via3 0.1 (via3.5 0.09)
TRUNK_S = 300          # m3.2
VIA3 = 200             # via3.1
IMP = 125              # implant round diffusion and tap, as Magic grows it in its GDS (0.125)
NWELL_PDIFF = 180      # difftap.8: n-well encloses p diffusion by 0.18 (n-tap too, difftap.10)
NWELL_S = 1270         # nwell.2a
NDIFF_NWELL = 340      # difftap.9
TAP_W = 290            # tap ring: licon plus 0.06 across; along the ring licon.7's 0.12 holds
TAP_PITCH = 680        # licons along a ring
CAPM_M3 = 140          # capm.3: met3 encloses capm by 0.14
CAPM_VIA3 = 140        # capm.4: capm encloses via3 by 0.14
CAPM_KEEP = 1400       # capm.11 in Magic's rules: 1.34 from capm to unrelated met3
MIM_GAP = 1500         # between two MIMs' capm: capm.2b keeps their plates (capm + 0.14) 1.2
                       # apart, and Magic's capm.11 takes the other's plate for unrelated met3
M3_MIN = 800           # a trunk of one via2 is 0.4 x 0.8 at least (m3.6: 0.24 um2)
VIA3_PITCH = 500       # via3 on capm (via3.2: 0.2 apart)


def nm(um):
    """A size in um as nm on the 5 nm grid."""
    value = round(um * 1000)
    assert value % 5 == 0, f"{um} um is off the 5 nm grid"
    return value


class Cell:
    """A cell being drawn: rectangles by layer name, in nm."""

    def __init__(self, layout, name):
        self.layout, self.cell = layout, layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        x1, x2, y1, y2 = min(x1, x2), max(x1, x2), min(y1, y2), max(y1, y2)
        assert all(v % 5 == 0 for v in (x1, y1, x2, y2)), (layer, x1, y1, x2, y2)
        self.cell.shapes(self.layout.layer(*LAYER[layer])).insert(db.Box(x1, y1, x2, y2))

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*LAYER[layer])).insert(db.Text(text, db.Trans(x, y)))


def fit(span, cut, space, enclosure):
    """Cut offsets that fit in span with at least the enclosure at each end, centred on 5 nm."""
    n = max(1, (span - 2 * enclosure - cut) // (cut + space) + 1)
    slack = span - 2 * enclosure - (n * cut + (n - 1) * space)
    assert slack >= 0, (span, cut, space, enclosure)
    start = enclosure + (slack // 2) // 5 * 5
    return [start + i * (cut + space) for i in range(n)]


# ---- contacts and vias -----------------------------------------------------------------------
def via1(c, x, y):
    """via1 centred at (x, y); the met1 and met2 round it are the caller's."""
    c.box("via1", x - VIA1 // 2, y - VIA1 // 2, x + VIA1 // 2, y + VIA1 // 2)


def via2(c, x, y):
    c.box("via2", x - VIA2 // 2, y - VIA2 // 2, x + VIA2 // 2, y + VIA2 // 2)


def via3(c, x, y):
    c.box("via3", x - VIA3 // 2, y - VIA3 // 2, x + VIA3 // 2, y + VIA3 // 2)


def poly_contact(c, x, y):
    """A licon on poly centred at (x, y) with its npc; poly and li are the caller's."""
    h = LICON // 2
    c.box("licon", x - h, y - h, x + h, y + h)
    c.box("npc", x - h - NPC_LICON, y - h - NPC_LICON, x + h + NPC_LICON, y + h + NPC_LICON)


def li_to_m1(c, x, y):
    """An mcon centred at (x, y) on li, with a met1 pad as wide as a stripe."""
    h = MCON // 2
    c.box("mcon", x - h, y - h, x + h, y + h)
    c.box("m1", x - STRIPE // 2, y - h - M1_MCON, x + STRIPE // 2, y + h + M1_MCON)


# ---- a MOSFET strip: fingers side by side on one diffusion ------------------------------------
class Strip:
    """One diffusion of fingers: pattern alternates source/drain nets and device names, e.g.
    ["vdd", "M13", "tn", "M13", "vdd"]. A net of None is an uncontacted node between two gates
    in series. bars maps a gate net to (side, stub end): its poly bar runs above ("top") or
    below ("bot") the diffusion and is brought to met1 by a stub at its "left" or "right" end.
    sd maps a source/drain net to the side its met1 stripe leaves by ("up" or "down").

    Gates run vertically; each finger's W is the diffusion's height."""

    def __init__(self, sizes, gates, kind, pattern, bars, sd):
        self.kind, self.pattern, self.bars, self.sd = kind, pattern, bars, sd
        devices = pattern[1::2]
        widths = {nm(sizes[d][0] / sizes[d][2]) for d in devices}
        assert len(widths) == 1, f"fingers on one diffusion must share a width: {pattern}"
        self.w = widths.pop()
        self.gates = [(d, gates[d], nm(sizes[d][1])) for d in devices]
        self.length = SD * len(pattern[0::2]) + sum(l for _, _, l in self.gates)
        ends = [end for _, end in bars.values()]
        self.left = (STUB + STUB_PAD) if "left" in ends else 0    # room left of the diffusion
        self.right = (STUB + STUB_PAD) if "right" in ends else 0  # and right of it
        self.width = self.left + self.length + self.right

    def draw(self, c, x, y):
        """Draw with the footprint's left edge at x and the diffusion's bottom at y. Returns the
        connections: [(net, x, y_end, direction)] of every stripe and stub, to be taken to a track."""
        x0, w = x + self.left, self.w
        c.box("diff", x0, y, x0 + self.length, y + w)
        imp = "nsdm" if self.kind == "n" else "psdm"
        c.box(imp, x0 - IMP, y - IMP, x0 + self.length + IMP, y + w + IMP)
        ends, cursor, gate_x = [], x0, []
        for i, item in enumerate(self.pattern):
            if i % 2 == 0:  # source or drain
                if item is not None:
                    ends.append(self._stripe(c, cursor + SD // 2, y, item))
                cursor += SD
            else:
                _, net, l = self.gates[i // 2]
                side = self.bars[net][0]
                top = y + w + (BAR_GAP + BAR_H if side == "top" else ENDCAP)
                bot = y - (BAR_GAP + BAR_H if side == "bot" else ENDCAP)
                c.box("poly", cursor, bot, cursor + l, top)
                gate_x.append((net, cursor + l // 2, cursor, cursor + l))
                cursor += l
        for net, (side, end) in self.bars.items():
            xs = [g for g in gate_x if g[0] == net]
            assert xs, f"bar {net} has no gate"
            yb = y + w + BAR_GAP if side == "top" else y - BAR_GAP - BAR_H
            yc = yb + BAR_H // 2
            stub = x0 + self.length + STUB if end == "right" else x0 - STUB
            lo = min(xs[0][2], stub - STUB_PAD)
            hi = max(xs[-1][3], stub + STUB_PAD)
            c.box("poly", lo, yb, hi, yb + BAR_H)
            # a licon on each gate long enough to enclose it (licon.8a: 0.08 each side along the
            # bar); shorter gates reach the stub through the bar's poly alone
            wide = [g for g in xs if g[3] - g[2] >= LICON + 2 * GATE_LICON]
            for _, xc, _, _ in wide:
                poly_contact(c, xc, yc)
            poly_contact(c, stub, yc)
            first = min([g[1] for g in wide] + [stub])
            last = max([g[1] for g in wide] + [stub])
            c.box("li", first - LICON // 2 - LI_LICON, yc - LICON // 2,
                  last + LICON // 2 + LI_LICON, yc + LICON // 2)
            li_to_m1(c, stub, yc)
            ends.append((net, stub, yc, "up" if side == "top" else "down"))
        return ends

    def _stripe(self, c, xc, y, net):
        """Contacts down a source or drain: licons, li, mcons, a met1 stripe."""
        w = self.w
        licons = fit(w, LICON, LICON_S, DIFF_LICON)
        h = LICON // 2
        for off in licons:
            c.box("licon", xc - h, y + off, xc + h, y + off + LICON)
        li_lo, li_hi = y + licons[0] - LI_LICON, y + licons[-1] + LICON + LI_LICON
        c.box("li", xc - h, li_lo, xc + h, li_hi)
        mcons = fit(li_hi - li_lo, MCON, MCON_S, 0)
        for off in mcons:
            c.box("mcon", xc - h, li_lo + off, xc + h, li_lo + off + MCON)
        m_lo, m_hi = li_lo + mcons[0] - M1_MCON, li_lo + mcons[-1] + MCON + M1_MCON
        c.box("m1", xc - STRIPE // 2, m_lo, xc + STRIPE // 2, m_hi)
        direction = self.sd[net]
        return (net, xc, m_hi if direction == "up" else m_lo, direction)


# ---- taps --------------------------------------------------------------------------------------
def tap_ring(c, kind, x1, y1, x2, y2):
    """A closed tap ring whose outer edge is the box: p tap (psdm) on the substrate or n tap
    (nsdm) in an n-well, with licons and li all round. Returns the li's centre line offsets, for
    ties (tie())."""
    imp = "psdm" if kind == "p" else "nsdm"
    t = TAP_W
    for (a, b, cc, d) in ((x1, y1, x2, y1 + t), (x1, y2 - t, x2, y2),
                          (x1, y1, x1 + t, y2), (x2 - t, y1, x2, y2)):
        c.box("tap", a, b, cc, d)
    c.box(imp, x1 - IMP, y1 - IMP, x2 + IMP, y1 + t + IMP)
    c.box(imp, x1 - IMP, y2 - t - IMP, x2 + IMP, y2 + IMP)
    c.box(imp, x1 - IMP, y1 - IMP, x1 + t + IMP, y2 + IMP)
    c.box(imp, x2 - t - IMP, y1 - IMP, x2 + IMP, y2 + IMP)
    h, m = LICON // 2, t // 2
    # li ring on the tap's centre line
    for (a, b, cc, d) in ((x1 + m - h, y1 + m - h, x2 - m + h, y1 + m + h),
                          (x1 + m - h, y2 - m - h, x2 - m + h, y2 - m + h),
                          (x1 + m - h, y1 + m - h, x1 + m + h, y2 - m + h),
                          (x2 - m - h, y1 + m - h, x2 - m + h, y2 - m + h)):
        c.box("li", a, b, cc, d)
    keep = 400  # licons stay clear of the corners, where the tap's ends are only 0.06 past them
    for xo in fit(x2 - x1 - 2 * keep, LICON, TAP_PITCH - LICON, 0):
        for yc in (y1 + m, y2 - m):
            c.box("licon", x1 + keep + xo, yc - h, x1 + keep + xo + LICON, yc + h)
    for yo in fit(y2 - y1 - 2 * keep, LICON, TAP_PITCH - LICON, 0):
        for xc in (x1 + m, x2 - m):
            c.box("licon", xc - h, y1 + keep + yo, xc + h, y1 + keep + yo + LICON)
    return m


def tie(c, x, y, net, direction):
    """An mcon and met1 on a ring's li at (x, y), to be taken to a track like a stripe."""
    li_to_m1(c, x, y)
    return (net, x, y + MCON // 2 + M1_MCON if direction == "up" else y - MCON // 2 - M1_MCON, direction)


def tap_bar(c, kind, x, y1, y2, net, direction):
    """A straight vertical tap, TAP_W wide from y1 to y2 with its left edge at x: p tap (psdm)
    or n tap (nsdm; the caller's n-well encloses it by 0.18, difftap.10), licons along it, li
    over them, and an mcon with met1 at its middle, returned as a connection like a stripe's."""
    imp = "psdm" if kind == "p" else "nsdm"
    c.box("tap", x, y1, x + TAP_W, y2)
    c.box(imp, x - IMP, y1 - IMP, x + TAP_W + IMP, y2 + IMP)
    xc, h = x + TAP_W // 2, LICON // 2
    offs = fit(y2 - y1, LICON, LICON_S, 120)      # licon.7: tap passes licon by 0.12 at its ends
    for off in offs:
        c.box("licon", xc - h, y1 + off, xc + h, y1 + off + LICON)
    lo, hi = y1 + offs[0] - LI_LICON, y1 + offs[-1] + LICON + LI_LICON
    c.box("li", xc - h, lo, xc + h, hi)
    yc = (lo + hi) // 2 // 5 * 5
    return tie(c, xc, yc, net, direction)


# ---- MIM capacitor -----------------------------------------------------------------------------
def mim(c, x, y, w, l, plate=(0, 0, 0, 0)):
    """sky130_fd_pr__cap_mim_m3_1, capm w x l with its lower left corner at (x, y): the bottom
    plate in met3 (0.14 round it, plus plate = extra on left, bottom, right, top), via3 on the
    top plate and met4 over it. Returns the met4 box (top plate)."""
    c.box("capm", x, y, x + w, y + l)
    c.box("m3", x - CAPM_M3 - plate[0], y - CAPM_M3 - plate[1],
          x + w + CAPM_M3 + plate[2], y + l + CAPM_M3 + plate[3])
    for xo in fit(w, VIA3, VIA3_PITCH - VIA3, CAPM_VIA3):
        for yo in fit(l, VIA3, VIA3_PITCH - VIA3, CAPM_VIA3):
            c.box("via3", x + xo, y + yo, x + xo + VIA3, y + yo + VIA3)
    c.box("m4", x, y, x + w, y + l)
    return (x, y, x + w, y + l)


# ---- tracks and trunks -------------------------------------------------------------------------
class Zone:
    """Horizontal met2 tracks between strips. levels lists, from the bottom, the nets of each
    track (several nets share a level where their spans do not overlap)."""

    def __init__(self, name, y, levels):
        self.name, self.y, self.levels = name, y, levels
        self.height = len(levels) * PITCH
        self.at = {}
        for i, nets in enumerate(levels):
            for net in nets:
                assert net not in self.at, f"{net} twice in zone {name}"
                self.at[net] = y + PITCH // 2 + i * PITCH
        self.xs = {net: [] for net in self.at}
        self.trunk_xs = {}

    def take(self, c, end):
        """Take a stripe or stub (net, x, y_end, direction) to its track, with a via1."""
        net, x, y_end, direction = end
        assert net in self.at, f"{net} has no track in zone {self.name}"
        yt = self.at[net]
        reach = yt + VIA1 // 2 + V1_END if direction == "up" else yt - VIA1 // 2 - V1_END
        assert (reach - y_end) * (1 if direction == "up" else -1) >= 0, (self.name, end)
        c.box("m1", x - STRIPE // 2, y_end, x + STRIPE // 2, reach)
        via1(c, x, yt)
        self.xs[net].append(x)

    def trunk(self, net, x):
        """A via2 at the trunk's x on this zone's track of net."""
        self.trunk_xs[net] = x

    def draw(self, c):
        for net, yt in self.at.items():
            xs = self.xs[net]
            t = self.trunk_xs.get(net)
            lo = min(x - VIA1 // 2 - V1_END for x in xs)
            hi = max(x + VIA1 // 2 + V1_END for x in xs)
            if t is not None:
                lo, hi = min(lo, t - VIA2 // 2 - V2_END), max(hi, t + VIA2 // 2 + V2_END)
            lo, hi = lo // 5 * 5, -(-hi // 5) * 5
            c.box("m2", lo, yt - TRACK // 2, hi, yt + TRACK // 2)
            if t is not None:
                via2(c, t, yt)
        for i, nets in enumerate(self.levels):  # nets sharing a level must not touch
            spans = []
            for net in nets:
                xs = self.xs[net] + ([self.trunk_xs[net]] if net in self.trunk_xs else [])
                spans.append((min(xs) - 300, max(xs) + 300, net))
            spans.sort()
            for a, b in zip(spans, spans[1:]):
                assert a[1] + 140 <= b[0], f"zone {self.name} level {i}: {a[2]} meets {b[2]}"


def trunks(c, zones, xs, ends=None):
    """met3 trunks: for each net, a vertical line at xs[net] through every zone that has its
    track; ends[net] = (y_lo, y_hi) stretches a trunk beyond its tracks (to a MIM, a label)."""
    spans = {}
    for net, x in xs.items():
        ys = []
        for z in zones:
            if net in z.at:
                z.trunk(net, x)
                ys.append(z.at[net])
        if ends and net in ends:
            ys += list(ends[net])
        assert len(ys) >= 1, f"trunk {net} meets no track"
        lo, hi = min(ys) - VIA2 // 2 - 100, max(ys) + VIA2 // 2 + 100
        if hi - lo < M3_MIN:
            lo, hi = lo - (M3_MIN - (hi - lo)) // 2, hi + (M3_MIN - (hi - lo)) // 2
        c.box("m3", x - TRUNK // 2, lo, x + TRUNK // 2, hi)
        spans[net] = (lo, hi)
    order = sorted(xs.items(), key=lambda kv: kv[1])
    for (n1, x1), (n2, x2) in zip(order, order[1:]):
        overlap = spans[n1][0] < spans[n2][1] and spans[n2][0] < spans[n1][1]
        assert not overlap or x2 - x1 >= TRUNK + TRUNK_S, f"trunks {n1} and {n2} too close"
    return spans


# ---- ota1 --------------------------------------------------------------------------------------
def ota1_strips(sizes, gates):
    """ota1's strips: each a diffusion of fingers (patterns: source/drain nets and devices, left to
    right), its gate bars and the side each stripe leaves by."""
    S = lambda kind, pattern, bars, sd: Strip(sizes, gates, kind, pattern, bars, sd)
    st = {}
    # M1/M3 stack, two 16 um fingers each: a | M1 | vss | M1 | a | M3 | out | M3 | a. Each device's
    # fingers sit side by side, so both bars run on top without crossing (gn's stub left, gn3's right).
    st["col"] = S("n", ["a", "M1", "vss", "M1", "a", "M3", "out", "M3", "a"],
                  {"gn": ("top", "left"), "gn3": ("top", "right")}, {"vss": "up", "a": "up", "out": "up"})
    # N booster's level shift and fold sink, f5 ends facing (widths differ: two diffusions).
    st["m9"] = S("n", ["gn3", "M9", "f5"], {"vcn": ("top", "right")}, {"gn3": "up", "f5": "up"})
    st["m7"] = S("n", ["f5", "M7", "vss"], {"vbn": ("top", "right")}, {"f5": "up", "vss": "up"})
    # P booster's load stack M12A/M12B and tail M14 on one diffusion (all gates on vbn); the
    # node m12 between M12A and M12B is left uncontacted.
    st["chain"] = S("n", ["gp4", "M12A", None, "M12B", "vss", "M14", "tp"], {"vbn": ("top", "right")},
                    {"gp4": "up", "vss": "up", "tp": "up"})
    # P booster's pair: one finger each, on the shared tail node tp.
    st["pair6"] = S("n", ["f6", "M6", "tp", "M6R", "vdd"], {"b": ("top", "left"), "vrp": ("top", "right")},
                    {"f6": "up", "tp": "up", "vdd": "up"})
    # N booster's pair, common centroid (ABBA): M5 at both ends, M5R inside, tail tn between.
    st["pair5"] = S("p", ["f5", "M5", "tn", "M5R", "vss", "M5R", "tn", "M5", "f5"],
                    {"a": ("top", "right"), "vrn": ("bot", "right")},
                    {"f5": "down", "tn": "down", "vss": "down"})
    # vbp mirror legs M8 (4 fingers), M11 (2), M13 (4) on one diffusion, vdd between them: M8
    # next to M10 (f6), M13 at the end over the tn well (tn).
    st["mirror"] = S("p", ["vdd", "M8", "f6", "M8", "vdd", "M8", "f6", "M8", "vdd", "M11", "gn3",
                           "M11", "vdd", "M13", "tn", "M13", "vdd", "M13", "tn", "M13", "vdd"],
                     {"vbp": ("bot", "right")}, {"vdd": "down", "tn": "down", "gn3": "down", "f6": "down"})
    st["m10"] = S("p", ["f6", "M10", "gp4", "M10", "f6", "M10", "gp4", "M10", "f6"],
                  {"vcp": ("bot", "right")}, {"f6": "down", "gp4": "down"})
    # M2/M4 stack, half its fingers a strip: vdd | M2 | b | M4 | out | M4 | b | M2 | vdd ...
    assert sizes["M2"][2] == sizes["M4"][2] and sizes["M2"][2] % 4 == 0
    half = ["vdd"]
    for _ in range(sizes["M2"][2] // 4):
        half += ["M2", "b", "M4", "out", "M4", "b", "M2", "vdd"]
    st["stack_lo"] = S("p", half, {"gp": ("top", "right"), "gp4": ("bot", "left")},
                       {"vdd": "up", "b": "up", "out": "down"})
    # the upper half mirrored, so that both halves' vdd, b and gp share the tracks between them
    st["stack_hi"] = S("p", half, {"gp": ("bot", "right"), "gp4": ("top", "left")},
                       {"vdd": "down", "b": "down", "out": "up"})
    return st


# trunk x positions (nm), by hand from the connection spans that --spans prints: gn3 over CC3 and
# gp4 over CC4 (their met4 straps drop straight down), a port's lone trunk beside its stub (no via2
# on a via1), 0.7 apart where they overlap (0.4 wide, m3.2).
OTA1_TRUNKS = {
    "gn": 1600, "out": 3400, "vcp": 5400, "gp4": 9000, "f6": 11000, "b": 13000, "vbn": 14300,
    "gn3": 17500, "vdd": 19200, "vbp": 20100, "vrp": 21800, "vcn": 22900, "gp": 34800,
}
# the tn well's trunks, from the left edge of the N booster's pair (which follows CC3, so that
# they keep capm.11's 1.34 from it), 0.7 apart; vrn right of the pair's stubs, so that it clears a on
# its way up to the cell's top edge
OTA1_TN_TRUNKS = {"vss": -200, "f5": 500, "tn": 1200, "a": 2600, "vrn": 4100}


def ota1(layout, sizes=OTA1, gates=OTA1_GATES, trunk_x=None, show_spans=False):
    """One half of the first integrator's OTA. From the bottom: the NMOS block in a p-tap ring on
    vss (the M1/M3 stack at the left; the booster NMOS in a row at its top right; under that row
    the compensation MIMs and the N booster's PMOS pair in its own n-well on tn), then the PMOS
    block in one n-well ringed by vdd taps (the vbp mirror row, then the M2/M4 stack's two
    halves, mirrored about the tracks they share). The first integrator places this cell twice,
    mirrored."""
    c = Cell(layout, "ota1")
    st = ota1_strips(sizes, gates)
    trunk_x = dict(OTA1_TRUNKS if trunk_x is None else trunk_x)
    bar = BAR_GAP + BAR_H + NPC_LICON - POLY_LICON  # a diffusion edge to its bar's npc edge: 0.72
    gap = 500      # a ring's inner edge from anything inside it (over difftap.3 and the implants)
    margin = 200   # a bar's npc edge to its zone's first track (met2 may cross poly and li)
    zones = []

    # ---------------- NMOS block ----------------
    col = st["col"]
    # left to right over the MIMs: chain over CC4 (gp4 ends on the left, next to CC4's trunk),
    # pair6 over CC3, M9 and M7 over the tn well (f5 drops straight to M5's drains)
    row = [st["chain"], st["pair6"], st["m9"], st["m7"]]
    col_x = TAP_W + gap
    x = col_x + col.width + 800        # 0.8: a right stub's poly to the next diffusion
    row_x = x
    row_at = []
    for s in row:
        if row_at:
            x += 1400 if s.left else 800  # two facing stubs need 1.4 between diffusions (poly.2)
        row_at.append((s, x))
        x += s.width
    row_x2 = x
    col_y = TAP_W + gap + ENDCAP
    top = col_y + col.w                # the row's diffusion tops line up with the column's: one
                                       # bar height and one zone above both
    # every stripe and stub of the block ends here; nets share a level where their spans don't meet
    z_n = Zone("n", top + bar + margin, [["gn", "tp", "vcn"], ["out", "gp4", "vbn"], ["vss"], ["a"],
                                          ["gn3", "f5"], ["f6", "vrp"], ["b", "vdd"]])
    zones.append(z_n)
    for e in col.draw(c, col_x, col_y):
        z_n.take(c, e)
    for s, sx in row_at:
        for e in s.draw(c, sx, top - s.w):
            z_n.take(c, e)
    ring_y2 = z_n.y + z_n.height + gap + TAP_W

    # compensation MIMs under the row, bottom plates on vss (joined, to the vss trunk)
    w3, l3 = nm(sizes["CC3"][0]), nm(sizes["CC3"][1])
    w4, l4 = nm(sizes["CC4"][0]), nm(sizes["CC4"][1])
    cap_y = TAP_W + gap + CAPM_M3
    cc4_x = row_x + CAPM_M3
    cc3_x = cc4_x + w4 + MIM_GAP
    cap4 = mim(c, cc4_x, cap_y, w4, l4)
    cap3 = mim(c, cc3_x, cap_y, w3, l3)

    # the N booster's pair in its own n-well (bodies on tn), ringed by n taps on tn, right of CC3
    p5 = st["pair5"]
    tw_x1 = cc3_x + w3 + CAPM_KEEP - 300  # its trunks, over it, keep capm.11's 1.34 from CC3
    tr_x1 = tw_x1 + NWELL_PDIFF
    tr_y1 = TAP_W + gap + NDIFF_NWELL + NWELL_PDIFF  # p-ring's n-diffusion-free edge: difftap.9
    z_td = Zone("tn_dn", tr_y1 + TAP_W + 300, [["vrn"], ["vss"], ["tn"], ["f5"]])
    p5_y = z_td.y + z_td.height + bar + margin
    z_tu = Zone("tn_up", p5_y + p5.w + bar + margin, [["a"]])
    zones += [z_td, z_tu]
    p5_x = tr_x1 + TAP_W + gap
    trunk_x.update({net: p5_x + dx for net, dx in OTA1_TN_TRUNKS.items()})
    # met3 along the plates' lower edges: one polygon from CC4 through CC3 to the vss trunk,
    # so that Magic sees no unrelated met3 by either capm (capm.11)
    c.box("m3", cc4_x, cap_y, trunk_x["vss"] + TRUNK // 2, cap_y + 1000)
    for e in p5.draw(c, p5_x, p5_y):
        (z_td if e[3] == "down" else z_tu).take(c, e)
    tr_x2 = p5_x + p5.width + gap + TAP_W
    tr_y2 = z_tu.y + z_tu.height + 300 + TAP_W
    m = tap_ring(c, "n", tr_x1, tr_y1, tr_x2, tr_y2)
    z_td.take(c, tie(c, tr_x1 + m, tr_y1 + m, "tn", "up"))  # the well's tap to tn (nwell.4)
    c.box("nwell", tw_x1, tr_y1 - NWELL_PDIFF, tr_x2 + NWELL_PDIFF, tr_y2 + NWELL_PDIFF)
    assert tr_y2 + NWELL_PDIFF + NDIFF_NWELL <= top - st["pair6"].w - ENDCAP, "tn well meets the row"

    # the block's p-tap ring on vss (LU.2: every n diffusion within 15 um of a p tap)
    ring_x2 = max(row_x2, tr_x2 + NWELL_PDIFF + NDIFF_NWELL) + gap + TAP_W
    m = tap_ring(c, "p", 0, 0, ring_x2, ring_y2)
    z_n.take(c, tie(c, m, ring_y2 - m, "vss", "down"))  # at the top left corner, clear of stubs

    # ---------------- PMOS block: one n-well on vdd ----------------
    pw_y1 = ring_y2 + 300              # difftap.11 asks 0.13 from a p tap to an n-well
    assert pw_y1 - (tr_y2 + NWELL_PDIFF) >= NWELL_S, "the two n-wells are too close (nwell.2a)"
    pr_x1, pr_y1 = NWELL_PDIFF, pw_y1 + NWELL_PDIFF
    mir, m10, lo, hi = st["mirror"], st["m10"], st["stack_lo"], st["stack_hi"]
    px = pr_x1 + TAP_W + gap
    # the mirror row's zone, under it (its bars are below, its top has only end caps)
    z_p0 = Zone("p0", pr_y1 + TAP_W + 300, [["vcp", "gn3", "vbp"], ["gp4", "tn"], ["f6"], ["vdd"]])
    y = z_p0.y + z_p0.height + bar + margin
    # M10 first: its f6 ends face M8's, on the same track
    for e in m10.draw(c, px, y) + mir.draw(c, px + m10.width + 800, y):
        z_p0.take(c, e)
    z_p1 = Zone("p1", y + mir.w + ENDCAP + 300, [["out"], ["gp4"]])  # the lower M2/M4 half's out, gp4
    y = z_p1.y + z_p1.height + bar + margin
    z_p2 = Zone("p2", y + lo.w + bar + margin, [["b", "gp"], ["vdd"]])  # shared by both halves
    for e in lo.draw(c, px, y):
        (z_p1 if e[3] == "down" else z_p2).take(c, e)
    y = z_p2.y + z_p2.height + bar + margin
    z_p3 = Zone("p3", y + hi.w + bar + margin, [["gp4"], ["out"]])  # the upper half's out, gp4
    for e in hi.draw(c, px, y):            # the same fingers at the same x as the lower half,
        (z_p2 if e[3] == "down" else z_p3).take(c, e)  # so both meet on p2's tracks net by net
    zones += [z_p0, z_p1, z_p2, z_p3]
    pr_x2 = px + max(lo.width, mir.width + 800 + m10.width) + gap + TAP_W
    pr_y2 = z_p3.y + z_p3.height + 300 + TAP_W
    m = tap_ring(c, "n", pr_x1, pr_y1, pr_x2, pr_y2)     # LU.3: p diffusion within 15 um of an n tap
    z_p0.take(c, tie(c, pr_x1 + m, pr_y1 + m, "vdd", "up"))  # bottom left corner, clear of M10
    c.box("nwell", 0, pw_y1, pr_x2 + NWELL_PDIFF, pr_y2 + NWELL_PDIFF)

    if show_spans:
        for z in zones:
            for net, xs in z.xs.items():
                print(f"{z.name:6} {net:5} {min(xs):7} {max(xs):7}")
        print("capm", cap4, cap3, "tn well x", tw_x1, tr_x2 + NWELL_PDIFF)
        return c

    # ---------------- trunks, MIM straps, ports ----------------
    ends = {"vss": [cap_y + 500]}      # the vss trunk goes down into the joined bottom plates
    cell_top = pr_y2 + NWELL_PDIFF
    for net in OTA1_PORTS:             # every port's trunk runs up to the cell's top edge, where
        ends.setdefault(net, []).append(cell_top - 300)  # the first integrator meets it
    strap = {}
    for net, cap in (("gp4", cap4), ("gn3", cap3)):
        strap[net] = cap[3] + CAPM_KEEP + 300  # the trunk's lower end stays 1.34 off the capm
        ends[net] = [strap[net]]
    spans = trunks(c, zones, trunk_x, ends)
    for cap in (cap4, cap3):           # capm.11: no other trunk within 1.34 of a capm
        for net, (y1, y2) in spans.items():
            near_y = y1 < cap[3] + CAPM_KEEP and y2 > cap[1] - CAPM_KEEP
            near_x = trunk_x[net] + TRUNK // 2 > cap[0] - CAPM_KEEP and trunk_x[net] - TRUNK // 2 < cap[2] + CAPM_KEEP
            assert net == "vss" or not (near_x and near_y), f"trunk {net} is within 1.34 um of a capm"
    for net, cap in (("gp4", cap4), ("gn3", cap3)):
        xt, yv = trunk_x[net], strap[net]
        assert cap[0] + 300 <= xt <= cap[2] - 300, f"{net} trunk is not over its MIM"
        via3(c, xt, yv)                # top plate: met4 straight up from the MIM to its trunk
        c.box("m4", xt - 250, cap[3] - 500, xt + 250, yv + 250)
    for net in OTA1_PORTS:             # every port labelled on its met3 trunk, in this cell
        y1, y2 = spans[net]
        c.label("m3_label", net, trunk_x[net], y2 - 200)
    for z in zones:
        z.draw(c)
    return c


# ---- bootsw ------------------------------------------------------------------------------------
# device sizes (W um, L um, fingers), as cells/bootsw.spice; Cb is W x L of the MIM (10.4 um: the
# cell's height less the tap ring and the bottom plate's margins, so that Cb grows without
# widening the cell more than 0.6 um)
BOOTSW = {
    "Msw": (2, 0.15, 1), "Mcb": (2, 0.15, 1), "Mgx": (1.5, 0.15, 1),
    "Mib": (0.42, 0.15, 1), "Mck": (0.42, 0.15, 1), "Mnt": (0.42, 0.5, 1),
    "Mct": (0.5, 0.15, 1), "Mgt": (1, 0.15, 1), "Mpn": (1, 0.15, 1), "Mdn": (1, 0.15, 1),
    "Cb": (6.4, 10.4),
}
BOOTSW_GATES = {"Msw": "g", "Mcb": "ckb", "Mgx": "n", "Mib": "g", "Mck": "ck", "Mnt": "g",
                "Mct": "g", "Mgt": "n", "Mpn": "ck", "Mdn": "ckb"}
BOOTSW_PORTS = ["in", "out", "ck", "ckb", "vdd", "vss"]
# trunk x positions (nm), by hand from the spans that --spans prints, 0.7 apart (all overlap)
BOOTSW_TRUNKS = {"out": 500, "in": 1300, "ck": 2000, "vdd": 2700, "n": 3400, "g": 4800, "bt": 7200,
                 "ckb": 10300, "vss": 11000, "bb": 11900}


def bootsw(layout, sizes=BOOTSW, gates=BOOTSW_GATES, trunk_x=None, show_spans=False):
    """The bootstrapped switch. From the bottom: the NMOS row in a p-tap ring on vss (switch,
    the three small devices on one diffusion, the gate discharge, the bottom-plate pull-down),
    over it two n-wells, one on bt (Mct, Mgt) and one on vdd (Mpn and the dummy Mdn), each with
    one n-tap bar; Cb at the right, as tall as the cell, its top plate reached by a met4 strap
    from the bt trunk near its top edge. Every port's met3 trunk runs to the cell's top edge,
    where the level above meets it."""
    c = Cell(layout, "bootsw")
    S = lambda kind, pattern, bars, sd: Strip(sizes, gates, kind, pattern, bars, sd)
    trunk_x = dict(BOOTSW_TRUNKS if trunk_x is None else trunk_x)
    bar = BAR_GAP + BAR_H + NPC_LICON - POLY_LICON
    gap, margin = 500, 200
    # NMOS: stripes and stubs all up, into zone n
    up = lambda *nets: {n: "up" for n in nets}
    down = lambda *nets: {n: "down" for n in nets}
    row = [S("n", ["out", "Msw", "in"], {"g": ("top", "right")}, up("out", "in")),
           S("n", ["in", "Mib", "bb", "Mnt", "n", "Mck", "bb"], {"g": ("top", "left"), "ck": ("top", "right")},
             up("in", "bb", "n")),
           S("n", ["g", "Mgx", "bb"], {"n": ("top", "right")}, up("g", "bb")),
           S("n", ["bb", "Mcb", "vss"], {"ckb": ("top", "right")}, up("bb", "vss"))]
    x = TAP_W + gap
    at = []
    for s in row:
        if at:
            x += 1400 if s.left else 800
        at.append((s, x))
        x += s.width
    ring_x2 = x + gap + TAP_W
    top = TAP_W + gap + ENDCAP + max(s.w for s in row)
    z_n = Zone("n", top + bar + margin, [["out", "bb"], ["in", "ckb"], ["g"], ["n"], ["ck", "vss"]])
    for s, sx in at:
        for e in s.draw(c, sx, top - s.w):
            z_n.take(c, e)
    ring_y2 = z_n.y + z_n.height + gap + TAP_W
    m = tap_ring(c, "p", 0, 0, ring_x2, ring_y2)
    z_n.take(c, tie(c, ring_x2 - m, ring_y2 - m, "vss", "down"))  # top right corner
    zones = [z_n]

    # PMOS: two small n-wells side by side over the NMOS ring, each a vertical n tap and its
    # devices; stripes and stubs down into one zone of tracks under both wells. The wells are
    # kept small: bt's well loads the boosted node (its junction to the substrate is Magic's
    # largest capacitance on bt: 6 fF for the first drawing's ringed well of 28 um2).
    wells = [("vdd", [S("p", ["n", "Mpn", "vdd"], {"ck": ("bot", "right")}, down("n", "vdd")),
                      S("p", ["n", "Mdn", "n"], {"ckb": ("bot", "right")}, down("n"))]),
             ("bt", [S("p", ["vdd", "Mct", "bt"], {"g": ("bot", "right")}, down("vdd", "bt")),
                     S("p", ["bt", "Mgt", "g"], {"n": ("bot", "right")}, down("bt", "g"))])]
    z_p = Zone("p", ring_y2 + 100, [["ckb"], ["vdd"], ["n"], ["bt", "ck"], ["g"]])
    zones.append(z_p)
    y = z_p.y + z_p.height + bar + margin   # the diffusions' lower edge
    wx = 0
    tops = []
    for body, strips in wells:
        hw = max(s.w for s in strips)
        tx = wx + NWELL_PDIFF
        z_p.take(c, tap_bar(c, "n", tx, y, y + hw, body, "down"))
        x = tx + TAP_W + 270 + IMP              # difftap.3 and the implants' edges apart
        for i, s in enumerate(strips):
            if i:
                x += 1400 if s.left else 800
            for e in s.draw(c, x, y):
                z_p.take(c, e)
            x += s.width
        x2 = x - s.right + NWELL_PDIFF           # the last stub's poly may leave the well
        c.box("nwell", wx, y - NWELL_PDIFF, x2, y + hw + NWELL_PDIFF)
        tops.append(y + hw + ENDCAP)
        wx = x2 + NWELL_S
    assert y - NWELL_PDIFF - ring_y2 >= 300, "n-well too near the p-tap ring"
    cell_top = max(tops) + 500
    wells_x2 = wx - NWELL_S

    # Cb at the right, its bottom plate (met3) stretched left to the bb trunk
    wc, lc = nm(sizes["Cb"][0]), nm(sizes["Cb"][1])
    cap_x = max(ring_x2, wells_x2) + CAPM_KEEP + 1000
    cap_y = TAP_W + gap + CAPM_M3

    if show_spans:
        for z in zones:
            for net, xs in z.xs.items():
                print(f"{z.name:6} {net:5} {min(xs):7} {max(xs):7}")
        print("capm x", cap_x, "ring_x2", ring_x2, "wells_x2", wells_x2, "top", cell_top)
        return c

    assert trunk_x["bb"] + TRUNK // 2 <= cap_x - CAPM_M3, "bb trunk runs under Cb"
    cap = mim(c, cap_x, cap_y, wc, lc, plate=(cap_x - CAPM_M3 - trunk_x["bb"] + TRUNK // 2, 0, 0, 0))
    ends = {net: [cell_top - 300] for net in BOOTSW_PORTS}
    ends["bb"] = [cap_y + 500]
    strap = cap[3] - 500                  # bt's met4 strap meets the top plate near its top edge
    ends["bt"] = [strap]
    spans = trunks(c, zones, trunk_x, ends)
    for net, (y1, y2) in spans.items():   # capm.11: only bb's met3 within 1.34 of the capm
        near_y = y1 < cap[3] + CAPM_KEEP and y2 > cap[1] - CAPM_KEEP
        near_x = trunk_x[net] + TRUNK // 2 > cap[0] - CAPM_KEEP
        assert net == "bb" or not (near_x and near_y), f"trunk {net} is within 1.34 um of Cb"
    xt = trunk_x["bt"]
    via3(c, xt, strap)                     # top plate: met4 from Cb's top plate over to the bt trunk
    c.box("m4", xt - 250, strap - 250, cap[0] + 1000, strap + 250)
    for net in BOOTSW_PORTS:               # every port labelled at its trunk's top end
        c.label("m3_label", net, trunk_x[net], spans[net][1] - 200)
    for z in zones:
        z.draw(c)
    return c


def int1(layout):
    import int1 as assembly   # layout/int1.py, beside this script
    return assembly.draw_int1(layout)


CELLS = {"ota1": ota1, "bootsw": bootsw, "int1": int1,
         "int1sw": lambda layout: __import__("int1sw").draw_int1sw(layout)}  # layout/int1sw.py


def main():
    args = sys.argv[1:]
    layout = db.Layout()
    layout.dbu = 0.001
    if args[0] == "--spans":
        CELLS[args[1]](layout, show_spans=True)
        return
    name, out = args
    CELLS[name](layout)
    layout.write(out)


if __name__ == "__main__":
    main()
