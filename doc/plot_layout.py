"""Writes a small PNG of a drawn block: python3 doc/plot_layout.py build/gds/CELL.gds doc/CELL.png.

Generator of doc/lna_core.png, doc/lna_bias.png, doc/cgm_ref.png and doc/sf_buffer.png (make
layout-png), from the GDS that make layout builds; every layer in KLayout's default colours,
labels shown.
"""
import sys

import klayout.lay as lay


def plot(gds, png, width=1200):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    box = view.box()
    height = max(200, int(width * box.height() / box.width()) + 40)
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py CELL.gds CELL.png")
    plot(sys.argv[1], sys.argv[2])
