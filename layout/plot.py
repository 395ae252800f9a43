#!/usr/bin/env python3
"""Layout plot: one cell of a GDS as a small PNG with a title (KLayout's view, no matplotlib).

A cell taller than it is wide is turned a quarter turn (its bottom to the left).
Usage: $PYTHON_EXE layout/plot.py GDS CELL OUT.png "title" [width_px]
"""
import sys

import klayout.db as db
import klayout.lay as lay

# sky130 layers drawn, bottom to top: (layer, datatype, colour, dither pattern)
LAYERS = [(64, 20, 0x80c080, 1), (65, 20, 0x00a000, 9), (65, 44, 0x806000, 9), (66, 20, 0xe02020, 5),
          (66, 44, 0x000000, 0), (67, 20, 0x8040c0, 3), (68, 20, 0x2060ff, 2), (68, 44, 0x000060, 0),
          (69, 20, 0xe0a000, 4), (70, 20, 0x00c0c0, 7), (71, 20, 0xc000c0, 8)]
TITLE = (255, 0)   # a layer of the plot only, for the title's letters


def main(gds, cell, out, title, width=1600):
    ly = db.Layout()
    ly.read(gds)
    src = ly.cell(cell)
    box = src.dbbox()
    turn = box.height() > box.width()
    view = ly.create_cell("plot_view")
    t = db.DCplxTrans(1, 270, False, 0, 0) if turn else db.DCplxTrans()
    view.insert(db.DCellInstArray(src.cell_index(), t))
    b = view.dbbox()
    # title in polygon letters above the cell
    h = min(b.height() / 5, b.width() / (0.8 * len(title) + 2))
    text = db.TextGenerator.default_generator().text(title, ly.dbu, h / 0.7)
    text.move(db.Vector(int(b.left / ly.dbu), int((b.top + h * 0.4) / ly.dbu)))
    view.shapes(ly.layer(*TITLE)).insert(text)
    v = lay.LayoutView()
    v.set_config("background-color", "#ffffff")
    v.set_config("grid-visible", "false")
    v.set_config("text-visible", "false")
    i = v.show_layout(ly, False)
    v.cellview(i).cell = view
    for l, dt, col, dith in LAYERS + [TITLE + (0x000000, 0)]:
        p = lay.LayerPropertiesNode()
        p.source = "%d/%d@1" % (l, dt)
        p.fill_color = p.frame_color = col
        p.dither_pattern = dith
        v.insert_layer(v.end_layers(), p)
    v.max_hier()
    full = view.dbbox().enlarged(b.height() / 20, b.height() / 20)
    v.zoom_box(full)
    v.save_image_with_options(out, width, int(width * full.height() / full.width()), 0, 0, 0, full, False)
    print("%s: %s (%.2f x %.2f um): %s" % (out, cell, box.width(), box.height(), title))


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], sys.argv[3], sys.argv[4], *[int(a) for a in sys.argv[5:]])
