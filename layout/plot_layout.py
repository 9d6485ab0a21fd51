#!/usr/bin/env python3
"""Draws a PNG of a layout with KLayout's LayoutView and the kit's layer colours.

    $PYTHON_EXE layout/plot_layout.py build/gds/ota1.gds doc/plots/ota1_layout.png [WIDTH]

The PNG's header (a tEXt chunk) names this script as its generator and the GDS it was drawn from.
"""
import os
import sys
import zlib

import klayout.db as db
import klayout.lay as lay

# layers shown (the rest, implants and npc, would hide the devices): GDS layer/datatype
SHOWN = {"64/20", "65/20", "65/44", "66/20", "66/44", "67/20", "67/44", "68/20", "68/44",
         "69/20", "69/44", "70/20", "70/44", "71/20", "89/44", "70/5"}
SOLID = {64, 70, 71, 89}  # filled; the other layers hatched


def png_text(path, key, text):
    """Insert a tEXt chunk after the PNG's IHDR."""
    data = open(path, "rb").read()
    chunk = key.encode() + b"\0" + text.encode()
    entry = len(chunk).to_bytes(4, "big") + b"tEXt" + chunk
    entry += zlib.crc32(b"tEXt" + chunk).to_bytes(4, "big")
    at = 8 + 4 + 4 + 13 + 4  # signature, IHDR length, type, data, crc
    open(path, "wb").write(data[:at] + entry + data[at:])


def draw(gds, png, width, shown, solid, margins=(1.0, 1.0, 1.0, 1.0), generator="layout/plot_layout.py"):
    """Draws the GDS's top cell into a PNG WIDTH pixels wide: the layers in SHOWN (layer/datatype)
    only, those whose layer is in SOLID filled, the rest hatched; MARGINS (left, bottom, right,
    top, um) round the cell's box; the PNG's header names GENERATOR and the GDS."""
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        on = f"{node.source_layer}/{node.source_datatype}" in shown
        node.visible = on
        if on:
            node.dither_pattern = 1 if node.source_layer in solid else 5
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
    b = view.cellview(0).layout().top_cell().dbbox()
    box = db.DBox(b.left - margins[0], b.bottom - margins[1], b.right + margins[2], b.top + margins[3])
    view.zoom_box(box)
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)
    png_text(png, "Software", f"{generator} from {os.path.relpath(gds)}")


def main():
    width = int(sys.argv[3]) if len(sys.argv) > 3 else 1200
    draw(sys.argv[1], sys.argv[2], width, SHOWN, SOLID)


if __name__ == "__main__":
    main()
