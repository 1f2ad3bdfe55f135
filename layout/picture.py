"""Picture of a layout"""

import os
import sys

import klayout.lay as lay

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import kit

WIDTH = 1600
LEAST_HEIGHT = 240


def main():
    gds, png = globals().get("gds"), globals().get("png")
    if not gds or not png:
        kit.fail("picture: give -rd gds=LAYOUT -rd png=PICTURE")
    if not os.path.isfile(gds):
        kit.fail(f"picture: layout {gds} not found; run make layout")
    properties = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp")
    if not os.path.isfile(properties):
        kit.fail(f"picture: no layer properties at {properties}; set KLAYOUT_PATH to the kit's klayout folder")

    # draw every layer of the top cell with the kit's colours on a white ground
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(properties)
    # show every level, or the cells as named frames above the given depth
    depth = globals().get("depth")
    if depth is None:
        view.max_hier()
    else:
        view.set_config("cell-box-visible", "true")
        view.set_config("cell-box-color", "#000000")
        view.set_config("cell-box-text-font", "3")
        view.set_config("cell-box-text-transform", "false")
        view.min_hier_levels = 0
        view.max_hier_levels = int(depth)
    view.zoom_fit()

    # follow the cell's own aspect, with a margin, so a long row stays readable
    top = view.active_cellview().layout().top_cell()
    box = top.dbbox()
    height = max(LEAST_HEIGHT, min(WIDTH, round(WIDTH * box.height() / box.width() * 1.15)))
    os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
    view.save_image(png, WIDTH, height)
    print(f"picture: wrote {png} of {top.name}, {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
