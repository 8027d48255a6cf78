#!/usr/bin/env python3
"""Render a GDS to a small PNG with the kit's KLayout layer colours (run with $PYTHON_EXE)."""

import os
import sys

import klayout.lay as lay


def main(argv) -> int:
    if len(argv) != 3:
        print(f"usage: {argv[0]} CELL.gds CELL.png", file=sys.stderr)
        return 2
    gds, png = argv[1], argv[2]
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.save_image(png, 800, 800)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
