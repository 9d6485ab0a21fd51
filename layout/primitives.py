"""Drawing primitives for the first integrator's cells on SKY130 (sky130A), with klayout.db.

The kit's GDS layers, the design rules in nm, and the generators that every cell script reuses: a
cell wrapper (Cell), vias, a MOSFET strip with fingers, its contacts and straps (Strip), tap rings
and bars, a MIM unit, track zones (Zone) and met3 trunks. The cell scripts (layout/ota1.py,
layout/bootsw.py, layout/int1sw.py, layout/int1.py) import these; layout/draw.py draws the cells.

Wiring plan, kept in every cell: source and drain stripes in met1 (vertical), horizontal met2
tracks in zones above and below each strip, vertical met3 trunks between zones, the MIM's top
plate in met4. Every length is an integer in nm on the 5 nm grid.
"""
import klayout.db as db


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
