#!/usr/bin/env python3
"""Draws a PNG of the routed sinc3 decimator from the stock flow's final GDS, as
layout/plot_layout.py draws the project's layouts (KLayout's LayoutView, the kit's layer colours),
with only the routing shown: met1 to met5, their vias, and the pins' labels.

    $PYTHON_EXE flow/plot_routed.py build/flow/results/sky130hd/sinc3/base/6_final.gds doc/plots/sinc3_routed.png [WIDTH]

The GDS comes from `bash flow/sinc3_flow.sh`. The PNG's header (a tEXt chunk) names this script
and the GDS it was drawn from.
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "layout"))
from plot_layout import png_text  # noqa: E402

# GDS layer/datatype shown: met1 to met5 with the vias under each (mcon, via, via2, via3, via4),
# and the pin labels on met2, met3 and met5. Cell interiors (diffusion, poly, li1) are left out.
SHOWN = {"68/20", "68/44", "69/20", "69/44", "70/20", "70/44", "71/20", "71/44", "72/20",
         "67/44", "69/5", "70/5", "72/5"}
SOLID = {71, 72}  # the power grid's straps, drawn solid under the signal routing


def main():
    gds, png = sys.argv[1], sys.argv[2]
    width = int(sys.argv[3]) if len(sys.argv) > 3 else 700
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        shown = f"{node.source_layer}/{node.source_datatype}" in SHOWN
        node.visible = shown
        if shown:
            node.dither_pattern = 1 if node.source_layer in SOLID else 5
            node.transparent = True
        it.next()
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-font", "0")
    view.set_config("default-text-size", "1.2")
    view.set_config("apply-text-trans", "false")
    view.set_config("text-color", "#000000")
    die = view.cellview(0).layout().top_cell().dbbox()
    box = db.DBox(die.left - 8, die.bottom - 4, die.right + 24, die.top + 8)  # room for the pins' labels
    view.zoom_box(box)
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)
    png_text(png, "Software", f"flow/plot_routed.py from {os.path.relpath(gds)}")


if __name__ == "__main__":
    main()
