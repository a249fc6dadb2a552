#!/usr/bin/env python3
"""Worst excursion beyond the rails over every node that the edge bench saved, from edge.raw."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402

RISE_S = 1.1e-3  # en starts to rise here; earlier points belong to the falling edge


def excursions(vectors):
    """Each node's worst step beyond vdd or vss, point by point, as (volts, node, side, time),
    worst first. A node inside the rails gives a negative figure.

    Names with # are the compact model's internal nodes (behind its gate, source, drain and bulk
    resistances), not nets of the circuit, and are left out.
    """
    for rail in ("time", "vdd", "vss"):
        if rail not in vectors:
            raise measure.MeasureError(f"the record has no vector {rail}")
    times = vectors["time"][1]
    vdd = vectors["vdd"][1]
    vss = vectors["vss"][1]
    found = []
    for name, (kind, values) in vectors.items():
        if kind != "voltage" or name in ("vdd", "vss") or "#" in name:
            continue
        above = max(range(len(values)), key=lambda k: values[k] - vdd[k])
        below = max(range(len(values)), key=lambda k: vss[k] - values[k])
        found.append((values[above] - vdd[above], name, "above vdd", times[above]))
        found.append((vss[below] - values[below], name, "below vss", times[below]))
    if not found:
        raise measure.MeasureError("the record holds no node voltage")
    return sorted(found, key=lambda entry: (-entry[0], entry[1], entry[2]))


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("edge.py: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        ranked = excursions(measure.read_raw(pathlib.Path(folder) / "edge.raw"))
    except measure.MeasureError as error:
        print(f"edge.py: {error}", file=sys.stderr)
        return 1

    nodes = len({entry[1] for entry in ranked})
    print(f"nodes_checked = {nodes}")
    for volts, name, side, time in ranked[:5]:
        edge = "en rising" if time >= RISE_S else "en falling"
        print(f"edge: {name} {1000 * volts:.1f} mV {side} at {1e3 * time:.4f} ms, {edge}")
    for label, rising in (("fall", False), ("rise", True)):
        worst = max((entry[0] for entry in ranked if (entry[3] >= RISE_S) == rising), default=None)
        if worst is not None:
            print(f"excursion_{label}_mv = {1000 * max(worst, 0.0):.6g}")
    print(f"excursion_mv = {1000 * max(ranked[0][0], 0.0):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
