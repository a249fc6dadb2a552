#!/usr/bin/env python3
"""Renders the drawn OTA to a small PNG with the kit's layer colours."""

import os
import sys

import klayout.lay as lay


def main(argv):
    if len(argv) != 3:
        print("usage: plot_layout.py GDS PNG", file=sys.stderr)
        return 2
    gds, png = argv[1], argv[2]
    if not os.path.isfile(gds):
        print(f"plot_layout.py: no file {gds}", file=sys.stderr)
        return 1
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech",
                              "klayout", "tech", "sg13g2.lyp")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 900, 900)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
