# =============================================================================
# layout_png.py  Generates the layout pictures from GDS files
# =============================================================================
"""Render the top cell of a GDS file to a PNG in the kit's layer colours.

Usage: $PYTHON_EXE scripts/layout_png.py LAYOUT.gds PICTURE.png [--width 800]

Needs the klayout module, which $PYTHON_EXE has.
"""

import argparse
import os
import sys

import klayout.lay as lay

LAYER_COLOURS = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def render(layout_path, picture_path, width):
    """Write the whole hierarchy of ``layout_path`` to ``picture_path``."""
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(layout_path, True)

    colours = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), LAYER_COLOURS)
    if os.path.exists(colours):
        view.load_layer_props(colours, True)

    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = max(1, round(width * box.height() / box.width()))
    view.save_image(picture_path, width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="layout_png.py",
        description="Render the top cell of a GDS file to a PNG.")
    parser.add_argument("layout", help="GDS file")
    parser.add_argument("picture", help="PNG file to write")
    parser.add_argument("--width", type=int, default=800,
                        help="picture width in pixels (default 800)")
    args = parser.parse_args(argv)

    if not os.path.isfile(args.layout):
        print("%s: %s: no such file" % (parser.prog, args.layout), file=sys.stderr)
        return 1
    render(args.layout, args.picture, args.width)
    return 0


if __name__ == "__main__":
    sys.exit(main())
