"""ota1 drawn: one half of the first integrator's OTA (cells/ota1.spice), the gain-boost inverter
with its two folded-cascode boosters and level-shift branches.

    $PYTHON_EXE layout/draw.py ota1 build/gds/ota1.gds
    $PYTHON_EXE layout/draw.py --spans ota1       (prints each zone's connection spans)
"""
from primitives import (BAR_GAP, BAR_H, CAPM_KEEP, CAPM_M3, Cell, ENDCAP, MIM_GAP, NDIFF_NWELL,
                        NPC_LICON, NWELL_PDIFF, NWELL_S, POLY_LICON, Strip, TAP_W, TRUNK, Zone,
                        mim, nm, tap_ring, tie, trunks, via3)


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
