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

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "layout"))
from plot_layout import draw  # noqa: E402

# GDS layer/datatype shown: met1 to met5 with the vias under each (mcon, via, via2, via3, via4),
# and the pin labels on met2, met3 and met5. Cell interiors (diffusion, poly, li1) are left out.
SHOWN = {"68/20", "68/44", "69/20", "69/44", "70/20", "70/44", "71/20", "71/44", "72/20",
         "67/44", "69/5", "70/5", "72/5"}
SOLID = {71, 72}  # the power grid's straps, drawn solid under the signal routing


def main():
    width = int(sys.argv[3]) if len(sys.argv) > 3 else 700
    # room round the die for the pins' labels: left, bottom, right, top (um)
    draw(sys.argv[1], sys.argv[2], width, SHOWN, SOLID, (8, 4, 24, 8), "flow/plot_routed.py")


if __name__ == "__main__":
    main()
