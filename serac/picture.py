"""Renders a drawn cell to a PNG for the design notes."""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


def render(gds, png, width=1200):
    """Write the top cell of GDS to PNG, WIDTH pixels wide and as tall as the cell's aspect needs."""
    if not os.path.isfile(gds):
        raise FileNotFoundError(f"no GDS {gds}")
    layout = db.Layout()
    layout.read(gds)
    box = layout.top_cells()[0].dbbox()
    height = max(1, round(width * box.height() / box.width()))
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.resize(width, height)
    view.zoom_box(box.enlarged(box.width() * 0.01, box.width() * 0.01))
    view.save_image(png, width, height)
    return width, height


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1200, help="pixels")
    args = parser.parse_args(argv)
    try:
        width, height = render(args.gds, args.png, args.width)
    except (OSError, RuntimeError) as error:
        print(f"picture: {error}", file=sys.stderr)
        return 1
    print(f"{args.png}: {width} x {height}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
