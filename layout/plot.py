"""Writes a PNG picture of a layout from its GDS, for the datasheet. With --pins, only the top cell's labels are
shown, so that the picture of the whole buffer names its ports and not every net of its leaves."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
LONGER_SIDE = 1200
PIN_TEXT = 6.0


def outside(box, x, y):
    """The place and alignment of a port's name just outside the edge that the port lies on."""
    gap = PIN_TEXT / 2
    edges = {"left": x - box.left, "right": box.right - x, "bottom": y - box.bottom, "top": box.top - y}
    edge = min(edges, key=edges.get)
    if edge == "left":
        return box.left - gap, y, db.HAlign.HAlignRight, db.VAlign.VAlignCenter
    if edge == "right":
        return box.right + gap, y, db.HAlign.HAlignLeft, db.VAlign.VAlignCenter
    if edge == "bottom":
        return x, box.bottom - gap, db.HAlign.HAlignCenter, db.VAlign.VAlignTop
    return x, box.top + gap, db.HAlign.HAlignCenter, db.VAlign.VAlignBottom


def ports_only(layout):
    """Keep the top cell's labels alone, each moved just outside the edge that its port lies on."""
    top = layout.top_cell()
    box = top.dbbox()
    for layer in layout.layer_indexes():
        shapes = top.shapes(layer)
        for text in list(shapes.each(db.Shapes.STexts)):
            label = text.dtext
            label.size = PIN_TEXT
            label.x, label.y, label.halign, label.valign = outside(box, label.x, label.y)
            shapes.replace(text, label)
    for index in top.called_cells():
        for layer in layout.layer_indexes():
            shapes = layout.cell(index).shapes(layer)
            for text in list(shapes.each(db.Shapes.STexts)):
                shapes.erase(text)


def main(gds, png, *options):
    if any(option != "--pins" for option in options):
        sys.exit(f"usage: plot.py GDS PNG [--pins]; unknown option in {options}")
    pins = "--pins" in options
    layout = db.Layout()
    layout.read(gds)
    if pins:
        ports_only(layout)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    if pins:
        view.set_config("text-color", "#000000")
    view.show_layout(layout, True)
    view.load_layer_props(LAYERS)
    view.max_hier()
    margin = 6 * PIN_TEXT if pins else 2
    box = view.active_cellview().cell.dbbox().enlarged(margin, margin)
    view.zoom_box(box)
    scale = LONGER_SIDE / max(box.width(), box.height())
    view.save_image(png, round(scale * box.width()), round(scale * box.height()))


if __name__ == "__main__":
    main(*sys.argv[1:])
