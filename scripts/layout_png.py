#!/usr/bin/env python3
"""Picture of a drawn cell"""

import sys

import klayout.lay as lay


def main(gds, png, width=800):
    view = lay.LayoutView()
    view.load_layout(gds)
    view.max_hier()
    view.zoom_fit()

    # keep the picture small enough to commit
    box = view.box()
    height = max(200, int(width * box.height() / box.width()))
    view.save_image(png, width, height)
    print(f"wrote {png}: {width} x {height} pixels from {gds}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: layout_png.py GDS PNG")
    main(sys.argv[1], sys.argv[2])
