#!/usr/bin/env python3
# ==============================================================================
# layout_png.py   Pictures of the drawn cells for the datasheet
# ==============================================================================
"""Draws each drawn cell's GDS from build/layout into doc/CELL.png with the
klayout module (run with $PYTHON_EXE)."""

import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# layer, datatype: colour
LAYERS = {
    (64, 20): 0xa0a0ff,   # n-well
    (65, 20): 0x40c040,   # diffusion
    (65, 44): 0x208020,   # tap
    (66, 20): 0xff4040,   # poly
    (67, 20): 0xc080ff,   # local interconnect
    (68, 20): 0x4080ff,   # metal 1
    (69, 20): 0xff80c0,   # metal 2
    (70, 20): 0x40c0c0,   # metal 3
    (89, 44): 0x806040,   # MIM
    (71, 20): 0xc0a040,   # metal 4
}
WIDTH = 1000


def picture(cell):
    source = os.path.join(ROOT, "build", "layout", cell + ".gds")
    if not os.path.isfile(source):
        raise SystemExit("layout_png: no %s; run make layout first" % os.path.relpath(source, ROOT))
    view = lay.LayoutView()
    view.load_layout(source, False)
    view.max_hier()
    layout = view.cellview(0).layout()
    view.clear_layers()
    for (layer, datatype), colour in LAYERS.items():
        if layout.find_layer(layer, datatype) is None:
            continue
        node = lay.LayerPropertiesNode()
        node.source = "%d/%d@1" % (layer, datatype)
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 5 if layer < 68 else 1
        view.insert_layer(view.end_layers(), node)
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    box = view.box()
    height = max(200, int(WIDTH * box.height() / box.width())) if box.width() > 0 else WIDTH
    target = os.path.join(ROOT, "doc", cell + ".png")
    view.save_image(target, WIDTH, min(height, 1400))
    print("layout_png: wrote %s" % os.path.relpath(target, ROOT))


def main(cells):
    if not cells:
        raise SystemExit("usage: layout_png.py CELL ...")
    for cell in cells:
        picture(cell)


if __name__ == "__main__":
    main(sys.argv[1:])
