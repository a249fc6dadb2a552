"""Latch-up tie distance (LU.b) and wide-metal spacing of a flattened SG13G2 layout."""

import math
import os
import sys

import klayout.db as db

# KIT LAYERS
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
METALS = {"metal1": (8, 0), "metal2": (10, 0), "metal3": (30, 0), "metal4": (50, 0),
          "metal5": (67, 0)}
TOPMETAL2 = (134, 0)

LU_B_LIMIT = 20.0

# name, kit rule letter, layers, wider than, run above, space (um)
SPACING_RULES = [
    ("metal1_wide", "e", ["metal1"], 0.3, 1.0, 0.22),
    ("metal2_wide", "e", ["metal2"], 0.39, 1.0, 0.24),
    ("metal3_wide", "e", ["metal3"], 0.39, 1.0, 0.24),
    ("metal4_wide", "e", ["metal4"], 0.39, 1.0, 0.24),
    ("metal5_wide", "e", ["metal5"], 0.39, 1.0, 0.24),
    ("metal_huge", "f", list(METALS), 10.0, 10.0, 0.6),
    ("topmetal2_wide", "bR", ["topmetal2"], 5.0, 50.0, 5.0),
]

SHOWN_VIOLATIONS = 20


class CannotRun(Exception):
    pass


def load(path, top_name):
    if not os.path.isfile(path):
        raise CannotRun(f"no file {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CannotRun(f"cannot read {path}: {error}")

    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise CannotRun(f"no cell {top_name} in {path}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise CannotRun(f"{path} has {len(tops)} top cells, name one")
        top = tops[0]
    top.flatten(True)
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.shapes(index))


def place(box, dbu):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}; {box.right * dbu:.3f}, {box.top * dbu:.3f})"


# LU.B
def grown(ties, distance):
    """Every point within distance of a tie, by a Minkowski sum with a 64-gon.

    The 64-gon has a vertex on each axis, so axis distances are exact and diagonal ones are at
    most 0.12% short, which errs on the strict side."""
    if distance <= 0:
        return ties.dup()
    points = [db.Point(round(distance * math.cos(2 * math.pi * k / 64)),
                       round(distance * math.sin(2 * math.pi * k / 64))) for k in range(64)]
    return ties.minkowski_sum(db.Polygon(points)).merged()


def check_latchup(layout, top, violations):
    dbu = layout.dbu

    def get(layer):
        return region(layout, top, layer)

    # N+ is Activ without pSD or nSD.block and a tie is pSD Activ, both only where the kit's
    # PWell is: outside NWell and PWell.block, and off a 1 nm rim along the DigiSub edge.
    digisub = get(DIGISUB)
    pwell = (db.Region(top.bbox()) - get(PWELL_BLOCK) - get(NWELL)
             - (digisub - digisub.sized(-max(1, round(0.001 / dbu)))))
    activ = get(ACTIV)
    psd = get(PSD)
    nplus = ((activ - psd - get(NSD_BLOCK)) & pwell).merged()
    ties = ((activ & psd) & pwell).merged()

    if nplus.is_empty():
        print("lu_b_nplus = none")
        return
    limit = round(LU_B_LIMIT / dbu)
    outside = nplus - grown(ties, limit)
    # every part of an N+ area counts, so the figure is the smallest growth of the ties that
    # covers all of N+, found by bisection to one database unit
    if ties.is_empty():
        worst = "inf"
    elif not (nplus - grown(ties, 2 * limit)).is_empty():
        worst = f"> {2 * LU_B_LIMIT:g}"
    else:
        low, high = 0, 2 * limit
        while high - low > 1:
            middle = (low + high) // 2
            if (nplus - grown(ties, middle)).is_empty():
                high = middle
            else:
                low = middle
        worst = f"{high * dbu:.3f}"
    for polygon in nplus.interacting(outside).each():
        violations.append(f"LU.b Activ N+ at {place(polygon.bbox(), dbu)} has parts more than "
                          f"{LU_B_LIMIT:g} um from the nearest substrate tie")
    print(f"lu_b_worst_um = {worst}")
    print(f"lu_b_limit_um = {LU_B_LIMIT:g}")


# WIDE METAL SPACING
def check_spacing(layout, top, layers, violations):
    dbu = layout.dbu
    for name, letter, names, width, run, space in SPACING_RULES:
        half = round(width / 2 / dbu)
        reach = round((space + 1) / dbu)
        least = None
        found_wide = False
        for layer_name in names:
            metal = layers[layer_name]
            # TopMetal2 under IND is left out of the wide shapes, as in the kit
            drawn = metal - layers["ind"] if layer_name == "topmetal2" else metal
            wide = drawn.sized(-half).sized(half)
            if wide.is_empty():
                continue
            found_wide = True
            rule = "TM2." + letter if layer_name == "topmetal2" else f"M{layer_name[-1]}.{letter}"

            # The search runs 1 um past the rule so that a passing margin is shown as well. The
            # separation check skips the edges that metal and wide share, so two wide lines facing
            # each other are found by a space check of the wide shapes alone.
            projection = round((run + 0.001) / dbu)
            pairs = list(metal.separation_check(wide, reach, False, db.Region.Euclidian, None,
                                                projection, None).each())
            pairs += list(wide.space_check(reach, False, db.Region.Euclidian, None,
                                           projection, None).each())
            for pair in pairs:
                margin = pair.distance() * dbu - space
                least = margin if least is None else min(least, margin)
                if margin < -1e-9:
                    violations.append(f"{rule} {layer_name} space {pair.distance() * dbu:.3f} um "
                                      f"below {space:g} um at {place(pair.bbox(), dbu)}")

        if not found_wide:
            print(f"{name} = none")
        elif least is None:
            print(f"{name}_margin_um = none within {space + 1:g} um")
        else:
            print(f"{name}_margin_um = {least:.3f}")


def main(argv):
    try:
        if len(argv) not in (2, 3):
            raise CannotRun("usage: rule_check.py GDS [TOPCELL]")
        layout, top = load(argv[1], argv[2] if len(argv) == 3 else None)
        layers = {name: region(layout, top, layer) for name, layer in METALS.items()}
        layers["topmetal2"] = region(layout, top, TOPMETAL2)
        layers["ind"] = region(layout, top, IND)
        if region(layout, top, ACTIV).is_empty() and all(layers[name].is_empty() for name in
                                                          list(METALS) + ["topmetal2"]):
            raise CannotRun(f"{top.name} has no Activ or metal shapes")
    except CannotRun as error:
        print(f"rule_check.py: {error}", file=sys.stderr)
        print("rule_check = ERROR")
        return 2

    violations = []
    try:
        check_latchup(layout, top, violations)
        check_spacing(layout, top, layers, violations)
    except RuntimeError as error:
        print(f"rule_check.py: {error}", file=sys.stderr)
        print("rule_check = ERROR")
        return 2

    for line in violations[:SHOWN_VIOLATIONS]:
        print(f"violation {line}")
    if len(violations) > SHOWN_VIOLATIONS:
        print(f"violation and {len(violations) - SHOWN_VIOLATIONS} more")
    if violations:
        count = len(violations)
        print(f"rule_check = FAIL ({count} violation{'s' if count > 1 else ''})")
        return 1
    print("rule_check = PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
