"""Renders a built layout to a small PNG with the kit's layer colours.

usage: $PYTHON_EXE tools/layout_png.py build/layout/CELL.gds doc/CELL_layout.png
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(gds, png, width=900, height=700):
    if not os.path.isfile(gds):
        sys.exit(f"layout_png: no layout {gds}")
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if not os.path.isfile(properties):
        sys.exit(f"layout_png: no layer properties {properties}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()

    # the top cell's size goes under the picture's name in the docs
    layout = view.cellview(0).layout()
    top = layout.top_cell()
    box = top.dbbox()
    view.save_image(png, width, height)
    print(f"{top.name}: {box.width():.2f} x {box.height():.2f} um, written to {png}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: layout_png.py LAYOUT.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
