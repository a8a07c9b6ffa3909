"""Writes a PNG picture of a leaf's layout from its GDS, for the datasheet."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
LONGER_SIDE = 1200


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, 0)
    view.load_layer_props(LAYERS)
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(2, 2)
    view.zoom_box(box)
    scale = LONGER_SIDE / max(box.width(), box.height())
    view.save_image(png, round(scale * box.width()), round(scale * box.height()))


if __name__ == "__main__":
    main(*sys.argv[1:3])
