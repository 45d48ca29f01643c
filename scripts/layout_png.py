#!/usr/bin/env python3
"""PNG of a drawn cell, from its GDS, with the kit's KLayout layer colours.

usage: layout_png.py CELL.gds OUT.png [WIDTH]
Run with a Python that has the klayout module ($PYTHON_EXE). The PNGs in docs/img are written by this script.
"""
import os
import sys

import klayout.lay as lay


def main(argv):
    if len(argv) not in (3, 4):
        print(__doc__, file=sys.stderr)
        return 2
    gds, out = argv[1], argv[2]
    width = int(argv[3]) if len(argv) == 4 else 800
    props = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech",
                         "sky130A.lyp")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds)
    if os.path.exists(props):
        view.load_layer_props(props)
    view.max_hier()
    view.zoom_fit()
    height = int(width * view.box().height() / max(view.box().width(), 1))
    view.save_image(out, width, max(height, 100))
    print(f"layout_png: {out}, {width} x {height}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
