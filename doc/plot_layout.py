"""Writes a small PNG of a drawn block: python3 doc/plot_layout.py build/gds/CELL.gds doc/CELL.png.

Generator of doc/lna_core.png, doc/lna_bias.png, doc/cgm_ref.png and doc/sf_buffer.png (make
layout-png), from the GDS that make layout builds; every layer in KLayout's default colours,
labels shown, and a scale bar under the block.
"""
import math
import sys

import klayout.db as db
import klayout.lay as lay


def bar_length(width_um):
    """The round length (1, 2 or 5 times a power of ten) nearest a fifth of the block's width."""
    target = width_um / 5
    decade = 10 ** math.floor(math.log10(target))
    return min((step * decade for step in (1, 2, 5, 10)), key=lambda length: abs(math.log(length / target)))


def plot(gds, png, width=1200):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    box = view.active_cellview().cell.dbbox()

    # scale bar, a ruler below the block's lower left corner
    length = bar_length(box.width())
    y = box.bottom - 0.06 * box.height()
    ruler = lay.Annotation()
    ruler.p1 = db.DPoint(box.left + 0.02 * box.width(), y)
    ruler.p2 = db.DPoint(box.left + 0.02 * box.width() + length, y)
    ruler.style = lay.Annotation.StyleRuler
    ruler.fmt = f"{length:g} um"
    view.insert_annotation(ruler)
    view.set_config("ruler-color", "#000000")
    framed = db.DBox(box.left, box.bottom - 0.1 * box.height(), box.right, box.top).enlarged(0.02 * box.width())
    height = max(200, int(width * framed.height() / framed.width()))
    view.save_image_with_options(png, width, height, 0, 0, 0, framed, False)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py CELL.gds CELL.png")
    plot(sys.argv[1], sys.argv[2])
