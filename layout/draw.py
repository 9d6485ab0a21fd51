#!/usr/bin/env python3
"""Draws the first integrator's cells on SKY130 (sky130A) with klayout.db, every device by hand.

    $PYTHON_EXE layout/draw.py CELL build/gds/CELL.gds     (CELL: ota1, bootsw, int1sw, int1)
    $PYTHON_EXE layout/draw.py --spans CELL                 (ota1, bootsw: each zone's connection spans)

The cells: ota1, one half of the first integrator's OTA (layout/ota1.py); bootsw, the
bootstrapped switch (layout/bootsw.py); int1sw, the capacitor array with the plain switches and
the DAC gating (layout/int1sw.py); int1, the first integrator assembled from them (layout/int1.py).
The generators they share (layers, rules, a MOSFET strip with fingers, tap rings, a MIM unit,
tracks and trunks) are in layout/primitives.py.
"""
import sys

import klayout.db as db

from bootsw import bootsw
from int1 import draw_int1
from int1sw import draw_int1sw
from ota1 import ota1

CELLS = {"ota1": ota1, "bootsw": bootsw, "int1": draw_int1, "int1sw": draw_int1sw}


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
