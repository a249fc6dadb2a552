#!/usr/bin/env python3
"""Prints an xschem leaf schematic to SVG without an X display."""

import os
import re
import subprocess
import sys

MARGIN = 60


def extent(path):
    text = open(path).read()
    xs, ys = [], []
    for x1, y1, x2, y2 in re.findall(r"^N (\S+) (\S+) (\S+) (\S+) ", text, re.M):
        xs += [float(x1), float(x2)]
        ys += [float(y1), float(y2)]
    for symbol, x, y in re.findall(r"^C \{([^}]*)\} (\S+) (\S+) ", text, re.M):
        x, y = float(x), float(y)
        wide = 100 if "pin" in symbol else 90
        xs += [x - wide, x + wide]
        ys += [y - 40, y + 45]
    for body, x, y, size in re.findall(r"^T \{(.*?)\} (\S+) (\S+) \S+ \S+ (\S+) ", text, re.M | re.S):
        lines = body.split("\n")
        x, y, size = float(x), float(y), float(size)
        xs += [x, x + 24 * size * max(len(line) for line in lines)]
        ys += [y, y + 50 * size * len(lines)]
    return min(xs) - MARGIN, min(ys) - MARGIN, max(xs) + MARGIN, max(ys) + MARGIN


def main(argv):
    if len(argv) != 3:
        print("usage: plot_schematic.py SCH SVG", file=sys.stderr)
        return 2
    schematic, svg = argv[1], os.path.abspath(argv[2])
    x1, y1, x2, y2 = extent(schematic)
    width = 1600
    height = round(width * (y2 - y1) / (x2 - x1))
    rcfile = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "xschem",
                          "xschemrc")
    os.makedirs(os.path.join(os.path.expanduser("~"), ".xschem"), exist_ok=True)
    if os.path.exists(svg):
        os.remove(svg)

    # PNG output needs an X display, SVG does not
    command = (f"xschem print svg {{{svg}}} {width} {height} {x1:g} {y1:g} {x2:g} {y2:g}; "
               "xschem exit closewindow force")
    subprocess.run(["xschem", "-q", "-x", "--rcfile", rcfile,
                    "--tcl", "set dark_colorscheme 0; set undo_type memory",
                    "--command", command, schematic], check=True)
    if not os.path.isfile(svg):
        print(f"plot_schematic.py: xschem wrote no {svg}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
