#!/usr/bin/env python3
"""Writes doc/NAME_layout.png, a small picture of each drawn leaf.

    $PYTHON_EXE doc/layout_png.py [NAME ...]   (default: each layout/NAME.tcl)

Reads build/layout/NAME.gds (make layout) with KLayout's Python module and
the kit's layer colours (sg13g2.lyp), all hierarchy levels shown, 600 pixels
wide. Stops with an error on a missing GDS.
"""

import glob
import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
WIDTH = 600


def picture(name):
    gds = os.path.join(ROOT, "build", "layout", name + ".gds")
    if not os.path.isfile(gds):
        sys.exit(f"{gds}: no such file (make layout)")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(LYP)
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(0.5, 0.5)
    height = round(WIDTH * box.height() / box.width())
    out = os.path.join(ROOT, "doc", name + "_layout.png")
    view.save_image_with_options(out, WIDTH, height, 0, 1, 0, box, False)
    print(f"wrote {out} ({WIDTH} x {height})")


names = sys.argv[1:] or sorted(os.path.basename(f)[:-4] for f in glob.glob(os.path.join(ROOT, "layout", "kv_*.tcl")))
for name in names:
    picture(name)
