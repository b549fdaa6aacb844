#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# layout_plot.py    picture of the drawn fine line
# -----------------------------------------------------------------------------

# Draws the first stage of the fine line with its two dummies and four loads,
# front end to metal 3, from the GDS in the kit's KLayout colours. The other
# seven stages repeat it along x.

import os
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer/datatype pairs shown, from diffusion up
SHOWN = {(65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44),
         (69, 20), (69, 44), (70, 20), (64, 20)}
WIDTH = 1600

# First stage group (um): the stage, a dummy, four loads and a dummy
GROUP = db.DBox(-0.2, -0.2, 3.20 + 2 * 1.33 + 4 * 3.64 + 0.2, 9.9)


def main(argv):
    if len(argv) != 3:
        print("usage: layout_plot.py LAYOUT.gds OUT.png", file=sys.stderr)
        return 2
    gds, png = pathlib.Path(argv[1]), pathlib.Path(argv[2])
    if not gds.is_file():
        print(f"layout_plot.py: no layout {gds}", file=sys.stderr)
        return 1
    properties = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
        "sky130A/libs.tech/klayout/tech/sky130A.lyp"

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    if properties.is_file():
        view.load_layer_props(str(properties))
    else:
        view.add_missing_layers()
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.max_hier()
    view.zoom_box(GROUP)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    height = int(WIDTH * GROUP.height() / GROUP.width())
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), WIDTH, height)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
