#!/usr/bin/env python3
"""Records the subcircuit line and the sorted device lines of each netlisted leaf."""

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
RECORD = ROOT / "tests" / "cases" / "leaf_devices.txt"
LEAVES = ["cenota_buffer", "cenota_array", "cenota_outstage", "cenota_cmfb", "cenota_bias"]


def leaf_lines(netlist):
    """The .subckt line, then the device lines in sorted order, without comments."""
    lines = []
    for line in netlist.splitlines():
        line = line.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            lines.append(line)
    subckt = [line for line in lines if line.startswith(".subckt ")]
    devices = sorted(line for line in lines if not line.startswith("."))
    return subckt + devices


def read_record(path=RECORD):
    leaves = {}
    for block in path.read_text().split("\n\n"):
        lines = [line for line in block.splitlines() if line and not line.startswith("#")]
        if lines:
            leaves[lines[0].split()[1]] = lines
    return leaves


def main(argv):
    if len(argv) != 2:
        print("usage: record_leaf_devices.py NETLIST_FOLDER", file=sys.stderr)
        return 2
    folder = pathlib.Path(argv[1])
    blocks = ["# written by tests/record_leaf_devices.py from the netlists of the five leaves"]
    for leaf in LEAVES:
        blocks.append("\n".join(leaf_lines((folder / f"{leaf}.spice").read_text())))
    RECORD.write_text("\n\n".join(blocks) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
