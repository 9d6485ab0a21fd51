#!/usr/bin/env python3
"""int1 drawn: the first integrator assembled from its drawn cells (cells/int1.spice).

    $PYTHON_EXE layout/draw.py int1 build/gds/int1.gds

draw_int1(layout) places, by hand, int1sw (the capacitor array, the plain switches and the DAC
gating; layout/int1sw.py), the two ota1 halves (one the mirror image of the other) and the twelve
bootsw, and wires them through four channels round int1sw. Plan, north at the top:

        [ ota1 p (mirrored) | ota1 n ]        ports facing south
        ======== north channel ========
    [W]  ||W ||  [ int1sw ]  || E||  [E]       W, E: columns of six bootsw, ports facing int1sw
        ======== south channel ========

- The p half's switches stand west of int1sw, the n half's east, in the same order from the
  north, so the two halves are mirror images (int1sw draws its n half as the mirror of its p half).
- The north and south channels carry horizontal met4 tracks; the ports of the cells above and
  below reach them by vertical met3 drops with a via3. The west and east channels carry vertical
  met4 tracks, reached by horizontal met3 drops from the bootsw columns; a net that the west or
  east channel shares with the north or south one turns to met3 at the channel's end and rises
  (or falls) to its track there. A cell's port is the met3 (or met4) trunk end that its own
  drawing labels on its outline; met4 ports step to met3 by a via3 outside the cell.
- Track order: each channel's nets are packed by their spans, nearest track first, under three
  rules: where a drop from one side and a drop from the other side would meet (less than a wire
  and a space apart), the net from the near side takes the nearer track; a net and its twin of
  the other half share a track where they can, and the east channel packs from its own (east)
  side, so that the two halves' wiring is one mirror image; no clock runs beside an analog node
  and only supplies run beside the summing nodes xp and xn (a gap otherwise). The script asserts
  that no two nets' metal meet and that every net fits in its channel.
- int1's ports are labelled on their tracks, in met4, in this cell. Each OTA output (otap, otan)
  and the switches it drives (outp, outn) are separate nets on separate tracks: the level above
  joins them (design review, finding R17).
"""
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import primitives  # noqa: E402
from bootsw import bootsw  # noqa: E402
from int1sw import draw_int1sw  # noqa: E402
from ota1 import ota1  # noqa: E402

primitives.LAYER.setdefault("m4_label", (71, 5))

WIRE = 400          # met3 and met4 wires: 0.1 past a via3 each side (m3.4 0.065, m4.3 0.065)
SPACE = 400         # between wires of different nets (m3.2 and m4.2 ask 0.3)
PITCH = WIRE + SPACE
PAD = 400           # via3 landing in met3 (drops 0.7 apart keep 0.3 between landings)
PAD4 = 500          # and in met4 (m4.4a: 0.24 um2 at least, where a track is no longer)
KEEP = 2000         # channel metal from a cell's outline: Magic's capm.11 keeps met3 1.34 from a
                    # MIM that is not its own, and a cell's MIMs may stand 0.14 inside its outline
CELL_GAP = 2000     # between the bootsw of a column (their MIMs 1.5 apart at least, MIM_GAP)

# int1's ports (cells/int1.spice), labelled in this cell
PORTS = ("vinp vinn vrefp vrefn vcm d db y1p y1n otap otan outp outn vp1 vbn vbp vcn vcp vrn vrp "
         "p1 p1b p1d p1db p2 p2b p2d p2db vdd vss").split()

# the bootsw instances of each column, north to south: (name, in, out, ck, ckb)
WEST = [("Xcsp", "outp", "cmp", "p2", "p2b"), ("Xcrp", "vcm", "cmp", "p1", "p1b"),
        ("Xop", "outp", "y1p", "p2", "p2b"), ("Xxrp", "vcm", "xp", "p1", "p1b"),
        ("Xrpp", "vrefp", "ap", "ckdp", "ckdpb"), ("Xsip", "vinp", "ap", "p1d", "p1db")]
EAST = [("Xcsn", "outn", "cmn", "p2", "p2b"), ("Xcrn", "vcm", "cmn", "p1", "p1b"),
        ("Xon", "outn", "y1n", "p2", "p2b"), ("Xxrn", "vcm", "xn", "p1", "p1b"),
        ("Xrpn", "vrefp", "an", "ckdn", "ckdnb"), ("Xsin", "vinn", "an", "p1d", "p1db")]
# each half's net and the other half's (the mirror image's) net
TWIN = dict(p for a, b in [("gnp", "gnn"), ("gpp", "gpn"), ("otap", "otan"), ("outp", "outn"),
                           ("cmp", "cmn"), ("xp", "xn"), ("y1p", "y1n"), ("ap", "an"),
                           ("vinp", "vinn"), ("ckdp", "ckdn"), ("ckdpb", "ckdnb"), ("d", "db")]
            for p in ((a, b), (b, a)))


# Neighbouring tracks: a summing node (high impedance in both phases) runs beside supplies or
# nothing; no clock runs beside an analog node. Each rule keeps a clock edge's charge off a node
# that holds a sample (an early drawing ran xp between p1 and p2b: 11 and 10 fF in extraction).
SUMMING = {"xp", "xn"}
SUPPLY = {"vss", "vdd", "vcm"}
CLOCKS = set("p1 p1b p1d p1db p2 p2b p2d p2db ckdp ckdpb ckdn ckdnb d db".split())


def clash(n1, n2):
    """Whether two nets may not run side by side on neighbouring tracks."""
    if n1 in SUMMING or n2 in SUMMING:
        return not ({n1, n2} - SUMMING) <= SUPPLY
    return (n1 in CLOCKS) != (n2 in CLOCKS) and not ({n1, n2} & SUPPLY)


def canonical(net):
    """The p half's name of a net (its own name where it has no twin), for ordering."""
    return min(net, TWIN.get(net, net))


# ota1's ports as int1 names them, p half and n half
OTA_P = {"gn": "gnp", "gp": "gpp", "out": "otap"}
OTA_N = {"gn": "gnn", "gp": "gpn", "out": "otan"}


def box(c, layer, x1, y1, x2, y2):
    """A box on the 5 nm grid (coordinates rounded outwards)."""
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    c.box(layer, x1 // 5 * 5, y1 // 5 * 5, -(-x2 // 5) * 5, -(-y2 // 5) * 5)


def pad3(c, x, y):
    """A via3 with met3 and met4 landings."""
    primitives.via3(c, x, y)
    box(c, "m3", x - PAD // 2, y - PAD // 2, x + PAD // 2, y + PAD // 2)
    box(c, "m4", x - PAD4 // 2, y - PAD4 // 2, x + PAD4 // 2, y + PAD4 // 2)


def ports_of(cell, layout):
    """A drawn cell's port labels: [(name, x, y, layer)] on met3 (70/5) or met4 (71/5)."""
    out = []
    for layer, key in (("m3", (70, 5)), ("m4", (71, 5))):
        li = layout.find_layer(*key)
        if li is None:
            continue
        for s in cell.shapes(li).each():
            if s.is_text():
                t = s.text
                out.append((t.string, t.x, t.y, layer))
    return out


class Channel:
    """Parallel met4 tracks between two rows of ports. Horizontal ("h": tracks along x, drops
    along y) or vertical ("v"). lo is the band's lower (or western) edge; tracks are packed from
    it. Each connection is (net, along, side, start): a drop at coordinate 'along' coming from
    side "lo" or "hi", in met3 from 'start' (the port's end, or a riser's turn) to the track."""

    def __init__(self, name, orient, lo, n_tracks, from_hi=False):
        self.name, self.orient, self.lo, self.n, self.from_hi = name, orient, lo, n_tracks, from_hi
        self.hi = lo + n_tracks * PITCH
        self.conns = []
        self.ends = []                          # (net, along): a track's end with no drop

    def connect(self, net, along, side, start):
        self.conns.append((net, along, side, start))

    def nets(self):
        return sorted({c[0] for c in self.conns} | {e[0] for e in self.ends})

    def extent(self, lo, hi):
        """A track's metal along the channel for drops from lo to hi: the met4 landings at its
        ends, and at least 0.8 long (m4.4a: a lone drop's track is a short wire)."""
        a1, a2 = lo - PAD4 // 2, hi + PAD4 // 2
        if a2 - a1 < 800:
            a1, a2 = a1 - (800 - (a2 - a1)) // 2, a2 + (800 - (a2 - a1)) // 2
        return a1 // 5 * 5, -(-a2 // 5) * 5

    def assign(self):
        """Tracks: packed by span from the near edge (lo, or hi where from_hi), under the drops'
        order constraints; a net and its twin (the other half's net, TWIN) share a track where
        their spans allow, so that the two halves' wiring is the mirror image of each other."""
        span = {}
        for net, a in [(n, a) for n, a, _, _ in self.conns] + self.ends:
            lo, hi = span.get(net, (a, a))
            span[net] = (min(lo, a), max(hi, a))
        ext = {net: self.extent(*sp) for net, sp in span.items()}
        near_side = "hi" if self.from_hi else "lo"
        close = WIRE + 300                   # two drops closer than this would touch
        below = {net: set() for net in span}  # below[n]: nets whose track must be nearer the edge
        for n1, a1, s1, _ in self.conns:
            for n2, a2, s2, _ in self.conns:
                if n1 == n2 or abs(a1 - a2) >= close:
                    continue
                assert s1 != s2, f"channel {self.name}: drops of {n1} and {n2} meet at {a1}, {a2}"
                if s1 == near_side:
                    below[n2].add(n1)
        level, rows = {}, []

        def fits(k, nets):
            iv = [ext[n] for n in nets] + [r[:2] for r in (rows[k] if k < len(rows) else [])]
            iv.sort()
            if not all(b[0] - a[1] >= SPACE for a, b in zip(iv, iv[1:])):
                return False
            for adj in (k - 1, k + 1):            # the neighbouring tracks along the same stretch
                for a1, a2, other in (rows[adj] if 0 <= adj < len(rows) else []):
                    for n in nets:
                        if a1 < ext[n][1] and ext[n][0] < a2 and clash(n, other):
                            return False
            return True

        todo = sorted(span, key=lambda n: (span[n][0], canonical(n)))
        while todo:
            ready = [n for n in todo if below[n] <= set(level)]
            assert ready, f"channel {self.name}: a cycle of drop constraints among {todo}"
            net = ready[0]
            group = [net]
            twin = TWIN.get(net)
            if twin in todo and twin in ready and fits(len(rows), [net, twin]):
                group.append(twin)
            k = max([level[b] + 1 for n in group for b in below[n]], default=0)
            while not fits(k, group):         # above the last track too: a clash leaves a gap
                k += 1
            while k >= len(rows):
                rows.append([])
            for n in group:
                rows[k].append((*ext[n], n))
                level[n] = k
                todo.remove(n)
        assert len(rows) <= self.n, f"channel {self.name}: {len(rows)} tracks needed, {self.n} drawn"
        self.level, self.span, self.ext = level, span, ext
        return level

    def at(self, net):
        if self.from_hi:
            return self.hi - PITCH // 2 - self.level[net] * PITCH
        return self.lo + PITCH // 2 + self.level[net] * PITCH

    def draw(self, c):
        self.assign()
        for net in self.span:
            t = self.at(net)
            a1, a2 = self.ext[net]
            if self.orient == "h":
                box(c, "m4", a1, t - WIRE // 2, a2, t + WIRE // 2)
            else:
                box(c, "m4", t - WIRE // 2, a1, t + WIRE // 2, a2)
        for net, a, side, start in self.conns:
            t = self.at(net)
            if self.orient == "h":
                box(c, "m3", a - WIRE // 2, min(start, t - PAD // 2), a + WIRE // 2, max(start, t + PAD // 2))
                pad3(c, a, t)
            else:
                box(c, "m3", min(start, t - PAD // 2), a - WIRE // 2, max(start, t + PAD // 2), a + WIRE // 2)
                pad3(c, t, a)

    def label(self, c, net):
        """The net's name in met4 on its track, at the track's middle."""
        t = self.at(net)
        m = (self.span[net][0] + self.span[net][1]) // 2 // 5 * 5
        x, y = (m, t) if self.orient == "h" else (t, m)
        c.label("m4_label", net, x // 5 * 5, y // 5 * 5)


def placed_ports(layout, child, trans, rename):
    """A child's ports in int1's frame: [(net, x, y, layer, direction)]. direction is the unit
    vector out of the child's outline at the port (the side of its bounding box nearest to it)."""
    bb = child.bbox()
    out = []
    for name, x, y, layer in ports_of(child, layout):
        d = {(0, 1): bb.top - y, (0, -1): y - bb.bottom, (1, 0): bb.right - x, (-1, 0): x - bb.left}
        side = min(d, key=d.get)
        p = trans * db.Point(x, y)
        v = trans * db.Point(*side) - trans * db.Point(0, 0)
        out.append((rename.get(name, name), p.x, p.y, layer, (v.x, v.y)))
    return out


def child_int1sw(layout):
    """int1sw's cell (a klayout.db.Cell), drawn by layout/int1sw.py."""
    cell = draw_int1sw(layout)
    return getattr(cell, "cell", cell)


# ---- the assembly ------------------------------------------------------------------------------
N_TRACKS, S_TRACKS, W_TRACKS = 19, 16, 15     # by hand, two or three spare; assign() asserts that each suffices


def draw_int1(layout):
    c = primitives.Cell(layout, "int1")
    ota = ota1(layout).cell
    bsw = bootsw(layout).cell
    sw = child_int1sw(layout)
    ob, bb, sb = ota.bbox(), bsw.bbox(), sw.bbox()

    def place(child, rot, x, y):
        """Insert child under rotation/mirror rot with its bounding box's lower left at (x, y)."""
        t = db.Trans(rot, False, 0, 0) if isinstance(rot, int) else rot
        b = child.bbox().transformed(t)
        t = db.Trans(x - b.left, y - b.bottom) * t
        c.cell.insert(db.CellInstArray(child.cell_index(), t))
        return t

    # x: west column, west channel, int1sw, east channel, east column
    col_w = bb.height()                            # a bootsw turned a quarter
    w_lo = col_w + KEEP
    ch_w = W_TRACKS * PITCH
    x_sw = w_lo + ch_w + KEEP
    e_lo = x_sw + sb.width() + KEEP
    x_ecol = e_lo + ch_w + KEEP
    # y: south channel, int1sw, north channel, the OTAs
    s_lo = 0
    y_sw = s_lo + S_TRACKS * PITCH + KEEP
    n_lo = y_sw + sb.height() + KEEP
    y_ota = n_lo + N_TRACKS * PITCH + KEEP

    north = Channel("north", "h", n_lo, N_TRACKS)
    south = Channel("south", "h", s_lo, S_TRACKS)
    west = Channel("west", "v", w_lo, W_TRACKS)
    east = Channel("east", "v", e_lo, W_TRACKS, from_hi=True)   # the west one's mirror image

    # int1sw
    t_sw = place(sw, db.Trans.R0, x_sw, y_sw)
    ends = []                                      # (net, x, y, layer, direction)
    ends += placed_ports(layout, sw, t_sw, {})
    # the OTAs, ports facing south; the p half the mirror image of the n half about the axis
    axis = x_sw + sb.width() // 2
    t_p = place(ota, db.Trans.R180, axis - KEEP // 2 - ob.width(), y_ota)
    t_n = place(ota, db.Trans.M0, axis + KEEP // 2, y_ota)
    ends += placed_ports(layout, ota, t_p, OTA_P)
    ends += placed_ports(layout, ota, t_n, OTA_N)
    # the bootsw columns, ports facing int1sw, tops at the north channel
    y = n_lo - KEEP
    west_t = db.Trans.R270
    east_t = db.Trans(db.Trans.M90) * db.Trans(db.Trans.R270)
    for (wn, wi, wo, wk, wkb), (en, ei, eo, ek, ekb) in zip(WEST, EAST):
        y -= bb.width()
        tw = place(bsw, west_t, 0, y)
        te = place(bsw, east_t, x_ecol, y)
        ends += placed_ports(layout, bsw, tw, {"in": wi, "out": wo, "ck": wk, "ckb": wkb})
        ends += placed_ports(layout, bsw, te, {"in": ei, "out": eo, "ck": ek, "ckb": ekb})
        y -= CELL_GAP

    # every port to its channel
    for net, x, y, layer, d in ends:
        if layer == "m4":                           # step to met3 outside the cell
            out = (x + d[0] * 1500, y + d[1] * 1500)
            box(c, "m4", min(x, out[0]) - WIRE // 2, min(y, out[1]) - WIRE // 2,
                max(x, out[0]) + WIRE // 2, max(y, out[1]) + WIRE // 2)
            pad3(c, *out)
            x, y = out
        if d == (0, -1) and y > n_lo:
            north.connect(net, x, "hi", y)
        elif d == (0, 1) and y < n_lo:
            north.connect(net, x, "lo", y)
        elif d == (0, -1):
            south.connect(net, x, "hi", y)
        elif d == (1, 0) and x < axis:
            west.connect(net, y, "lo", x)
        elif d == (-1, 0) and x < axis:
            west.connect(net, y, "hi", x)
        elif d == (1, 0):
            east.connect(net, y, "lo", x)
        else:
            east.connect(net, y, "hi", x)

    # nets of the side channels that the north or south channel holds too: the side track runs
    # to the channel's edge, turns to met3 and meets its track there; a net of the north and
    # south channels alone runs down a side channel (west for the p half and shared nets)
    turn_n, turn_s = n_lo - 600, south.hi + 600
    side_of = {}
    for ch in (west, east):
        for net in ch.nets():
            side_of.setdefault(net, []).append(ch)
    for net in sorted(set(north.nets()) & set(south.nets())):
        if net not in side_of:
            xs = [a for n, a, _, _ in north.conns if n == net]
            side_of[net] = [west if sum(xs) / len(xs) < axis else east]
    risers = []
    for net, chs in sorted(side_of.items()):
        for ch in chs:
            for other, turn, side in ((north, turn_n, "lo"), (south, turn_s, "hi")):
                if net in other.nets():
                    ch.ends.append((net, turn))
                    risers.append((net, ch, other, turn, side))
    for ch in (west, east):
        ch.assign()
    for net, ch, other, turn, side in risers:
        x = ch.at(net)
        other.connect(net, x, side, turn)
        pad3(c, x, turn)

    for ch in (north, south, west, east):
        ch.draw(c)
    labelled = set()
    for net in PORTS:
        for ch in (north, south, west, east):
            if net in ch.nets():
                ch.label(c, net)
                labelled.add(net)
                break
    # a port that reaches no device here (p2db: int1sw's cell takes it, none of its devices
    # does) still gets its pin, a met4 pad south of the south channel
    for k, net in enumerate(p for p in PORTS if p not in labelled):
        x = x_sw + k * 2 * PITCH
        box(c, "m4", x, s_lo - 2 * PITCH, x + 600, s_lo - 2 * PITCH + 600)
        c.label("m4_label", net, x + 300, s_lo - 2 * PITCH + 300)
    return c
