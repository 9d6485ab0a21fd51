"""bootsw drawn: the bootstrapped switch (cells/bootsw.spice).

    $PYTHON_EXE layout/draw.py bootsw build/gds/bootsw.gds
    $PYTHON_EXE layout/draw.py --spans bootsw     (prints each zone's connection spans)
"""
from primitives import (BAR_GAP, BAR_H, CAPM_KEEP, CAPM_M3, Cell, ENDCAP, IMP, NPC_LICON,
                        NWELL_PDIFF, NWELL_S, POLY_LICON, Strip, TAP_W, TRUNK, Zone, mim, nm,
                        tap_bar, tap_ring, tie, trunks, via3)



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
