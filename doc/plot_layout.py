#!/usr/bin/env python3
# ============================================================================
# plot_layout.py   Picture of the castor_integ layout
# ============================================================================
# Generates doc/castor_integ.png from the built GDS with KLayout and the
# kit's layer colours. Run it with the EDA Python, which holds klayout:
#   $PYTHON_EXE doc/plot_layout.py build/layout/castor_integ.gds doc/castor_integ.png

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH_PX = 1400

# Layers drawn, bottom to top (layer, datatype)
SHOWN = [
    (31, 0),   # NWell
    (1, 0),    # Activ
    (5, 0),    # GatPoly
    (8, 0),    # Metal1
    (10, 0),   # Metal2
    (30, 0),   # Metal3
    (50, 0),   # Metal4
    (67, 0),   # Metal5
    (36, 0),   # MIM
    (126, 0),  # TopMetal1
]


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py LAYOUT.gds OUT.png")
    source, target = sys.argv[1:]
    if not os.path.isfile(source):
        sys.exit(f"plot_layout.py: {source} not found")

    view = lay.LayoutView()
    view.load_layout(source, True)
    properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.load_layer_props(properties)

    # only the layers above, so the picture stays readable
    shown = set(SHOWN)
    for node in view.each_layer():
        node.visible = (node.source_layer, node.source_datatype) in shown

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()

    box = view.active_cellview().cell.dbbox()
    height_px = int(WIDTH_PX * box.height() / box.width()) + 1
    view.save_image(target, WIDTH_PX, height_px)
    print(f"wrote {target}, {box.width():.1f} um x {box.height():.1f} um")


if __name__ == "__main__":
    main()
