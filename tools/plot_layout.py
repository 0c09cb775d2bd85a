#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# plot_layout.py   PNG of a drawn cell from its GDS
# -----------------------------------------------------------------------------
"""Render a GDS into a PNG with the kit's KLayout layer colours.

Usage: plot_layout.py LAYOUT.gds OUT.png [WIDTH_PX]
"""
import os
import sys

import klayout.lay as lay


def main(gds, target, width=1000):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    props = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                         "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.exists(props):
        view.load_layer_props(props)
        view.add_missing_layers()
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
    height = max(200, int(width * box.height() / box.width()))
    view.zoom_box(box)
    view.save_image(target, width, height)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2], *(int(a) for a in sys.argv[3:4]))
