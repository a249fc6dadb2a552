import json
import os
import pathlib
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rule_check.py"

ACTIV = (1, 0)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

# Writes a GDS from JSON. The child cell, if any, is placed once with an offset to check flattening.
BUILDER = """
import json, sys
import klayout.db as db
spec = json.loads(sys.argv[1])
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("cenota_ota")
def draw(cell, shapes):
    for layer, datatype, x1, y1, x2, y2 in shapes:
        cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(x1, y1, x2, y2))
draw(top, spec["top"])
if spec["child"]:
    child = layout.create_cell("child")
    draw(child, spec["child"])
    offset = db.DVector(*spec["offset"])
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(offset)))
layout.write(spec["path"])
"""


def klayout_python():
    for candidate in (os.environ.get("PYTHON_EXE"), "/opt/eda/bin/python3", sys.executable):
        if candidate and shutil.which(candidate) and subprocess.run(
                [candidate, "-c", "import klayout.db"], capture_output=True).returncode == 0:
            return candidate
    return None


PYTHON = klayout_python()


def box(layer, x1, y1, x2, y2):
    return [layer[0], layer[1], x1, y1, x2, y2]


def tie(x1, y1, x2, y2):
    return [box(ACTIV, x1, y1, x2, y2), box(PSD, x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)]


def pair(layer, width, space, run, length=None, neighbour=0.2):
    """A wide line and a narrow neighbour to its right, overlapping by run."""
    length = length or run
    return [box(layer, 0, 0, width, length),
            box(layer, width + space, length - run, width + space + neighbour, 2 * length - run)]


class RuleCheck(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        if PYTHON is None:
            raise RuntimeError("no interpreter with klayout: set PYTHON_EXE")
        cls.folder = pathlib.Path(tempfile.mkdtemp(prefix="rulecheck"))

    def run_script(self, *arguments):
        result = subprocess.run([PYTHON, str(SCRIPT), *map(str, arguments)],
                                capture_output=True, text=True, timeout=120)
        figures = dict(line.split(" = ", 1) for line in result.stdout.splitlines() if " = " in line)
        return result, figures

    def check(self, shapes, child=(), offset=(0, 0), top=None):
        path = self.folder / f"{self.id().split('.')[-1]}.gds"
        spec = {"path": str(path), "top": shapes, "child": list(child), "offset": list(offset)}
        subprocess.run([PYTHON, "-c", BUILDER, json.dumps(spec)], check=True)
        return self.run_script(path, *([top] if top else []))

    def assertFigure(self, figures, name, value):
        self.assertIn(name, figures)
        self.assertAlmostEqual(float(figures[name]), value, delta=0.002)

    # LU.B
    def test_nplus_just_inside_limit(self):
        # the far edge of the N+ square counts, not its near edge
        result, figures = self.check([box(ACTIV, 0, 0, 1, 1)] + tie(19.9, 0, 20.9, 1))
        self.assertEqual(result.returncode, 0, result.stdout)
        self.assertFigure(figures, "lu_b_worst_um", 19.9)
        self.assertEqual(figures["rule_check"], "PASS")

    def test_nplus_just_beyond_limit(self):
        result, figures = self.check([box(ACTIV, 0, 0, 1, 1)] + tie(20.1, 0, 21.1, 1))
        self.assertEqual(result.returncode, 1, result.stdout)
        self.assertFigure(figures, "lu_b_worst_um", 20.1)
        self.assertIn("LU.b Activ N+ at (0.000, 0.000; 1.000, 1.000)", result.stdout)

    def test_far_nplus_drawn_first(self):
        shapes = [box(ACTIV, -20.1, 0, -19.1, 1), box(ACTIV, 6, 0, 7, 1)] + tie(0, 0, 1, 1)
        result, figures = self.check(shapes)
        self.assertEqual(result.returncode, 1, result.stdout)
        self.assertFigure(figures, "lu_b_worst_um", 20.1)

    def test_far_nplus_drawn_last(self):
        shapes = [box(ACTIV, 6, 0, 7, 1), box(ACTIV, -20.1, 0, -19.1, 1)] + tie(0, 0, 1, 1)
        result, figures = self.check(shapes)
        self.assertEqual(result.returncode, 1, result.stdout)
        self.assertFigure(figures, "lu_b_worst_um", 20.1)

    def test_two_nplus_both_inside(self):
        shapes = [box(ACTIV, -19.9, 0, -18.9, 1), box(ACTIV, 6, 0, 7, 1)] + tie(0, 0, 1, 1)
        result, figures = self.check(shapes)
        self.assertEqual(result.returncode, 0, result.stdout)
        self.assertFigure(figures, "lu_b_worst_um", 19.9)

    def test_long_nplus_counts_its_far_end(self):
        # the near end is 5 um from the tie, the far end 25 um
        result, figures = self.check([box(ACTIV, -25, 0, -5, 1)] + tie(0, 0, 1, 1))
        self.assertEqual(result.returncode, 1, result.stdout)
        self.assertFigure(figures, "lu_b_worst_um", 25.0)

    def test_nplus_in_nwell_is_not_checked(self):
        shapes = [box(ACTIV, 0, 0, 1, 1), box(NWELL, -1, -1, 2, 2)] + tie(40, 0, 41, 1)
        result, figures = self.check(shapes)
        self.assertEqual(result.returncode, 0, result.stdout)
        self.assertEqual(figures["lu_b_nplus"], "none")

    def test_tie_in_nwell_does_not_count(self):
        shapes = [box(ACTIV, 0, 0, 1, 1), box(NWELL, 20, -1, 23, 2)] + tie(20.9, 0, 21.9, 1)
        result, figures = self.check(shapes)
        self.assertEqual(result.returncode, 1, result.stdout)
        self.assertEqual(figures["lu_b_worst_um"], "inf")

    def test_tie_in_child_cell(self):
        result, figures = self.check([box(ACTIV, 0, 0, 1, 1)], child=tie(0, 0, 1, 1), offset=(20.1, 0))
        self.assertEqual(result.returncode, 1, result.stdout)
        self.assertFigure(figures, "lu_b_worst_um", 20.1)

    # WIDE METAL
    def test_metal1_wide_too_close(self):
        result, figures = self.check(pair(METAL1, 0.31, 0.21, 2))
        self.assertEqual(result.returncode, 1, result.stdout)
        self.assertFigure(figures, "metal1_wide_margin_um", -0.01)
        self.assertIn("M1.e metal1 space 0.210 um below 0.22 um at (0.310, 0.000; 0.520, 2.000)",
                      result.stdout)

    def test_metal1_wide_clear(self):
        result, figures = self.check(pair(METAL1, 0.31, 0.23, 2))
        self.assertEqual(result.returncode, 0, result.stdout)
        self.assertFigure(figures, "metal1_wide_margin_um", 0.01)
        self.assertEqual(figures["metal2_wide"], "none")

    def test_wide_line_facing_wide_line(self):
        result, figures = self.check(pair(METAL3, 0.6, 0.2, 2, neighbour=0.6))
        self.assertEqual(result.returncode, 1, result.stdout)
        self.assertFigure(figures, "metal3_wide_margin_um", -0.04)
        result, figures = self.check(pair(METAL3, 0.6, 0.26, 2, neighbour=0.6))
        self.assertEqual(result.returncode, 0, result.stdout)
        self.assertFigure(figures, "metal3_wide_margin_um", 0.02)

    def test_metal1_short_run_has_no_rule(self):
        result, figures = self.check(pair(METAL1, 0.31, 0.21, 0.9, length=2))
        self.assertEqual(result.returncode, 0, result.stdout)
        self.assertEqual(figures["metal1_wide_margin_um"], "none within 1.22 um")

    def test_metal1_narrow_line_has_no_rule(self):
        result, figures = self.check(pair(METAL1, 0.3, 0.19, 2))
        self.assertEqual(result.returncode, 0, result.stdout)
        self.assertEqual(figures["metal1_wide"], "none")

    def test_upper_metals_mixed(self):
        shapes = (pair(METAL2, 0.4, 0.23, 2) + pair(METAL3, 0.4, 0.25, 2)
                  + pair(METAL4, 0.4, 0.25, 2) + pair(METAL5, 0.4, 0.23, 2))
        result, figures = self.check(shapes)
        self.assertEqual(result.returncode, 1, result.stdout)
        for name, margin in [("metal2", -0.01), ("metal3", 0.01), ("metal4", 0.01), ("metal5", -0.01)]:
            self.assertFigure(figures, f"{name}_wide_margin_um", margin)
        self.assertIn("M5.e metal5", result.stdout)
        self.assertNotIn("M3.e", result.stdout)

    def test_upper_metals_clear(self):
        shapes = sum((pair(layer, 0.4, 0.25, 2) for layer in (METAL2, METAL3, METAL4, METAL5)), [])
        result, figures = self.check(shapes)
        self.assertEqual(result.returncode, 0, result.stdout)
        for name in ("metal2", "metal3", "metal4", "metal5"):
            self.assertFigure(figures, f"{name}_wide_margin_um", 0.01)
        self.assertEqual(figures["metal1_wide"], "none")

    def test_metal2_width_between_thresholds(self):
        result, figures = self.check(pair(METAL2, 0.35, 0.22, 2) + pair(METAL1, 0.35, 0.25, 2))
        self.assertEqual(result.returncode, 0, result.stdout)
        self.assertEqual(figures["metal2_wide"], "none")
        self.assertFigure(figures, "metal1_wide_margin_um", 0.03)

    def test_huge_metal_too_close(self):
        result, figures = self.check(pair(METAL3, 10.1, 0.59, 11))
        self.assertEqual(result.returncode, 1, result.stdout)
        self.assertFigure(figures, "metal_huge_margin_um", -0.01)
        self.assertFigure(figures, "metal3_wide_margin_um", 0.35)
        self.assertIn("M3.f metal3 space 0.590 um", result.stdout)

    def test_huge_metal_clear(self):
        result, figures = self.check(pair(METAL3, 10.1, 0.61, 11))
        self.assertEqual(result.returncode, 0, result.stdout)
        self.assertFigure(figures, "metal_huge_margin_um", 0.01)

    def test_topmetal2_too_close(self):
        result, figures = self.check(pair(TOPMETAL2, 5.1, 4.9, 60, neighbour=2))
        self.assertEqual(result.returncode, 1, result.stdout)
        self.assertFigure(figures, "topmetal2_wide_margin_um", -0.1)
        self.assertIn("TM2.bR topmetal2", result.stdout)

    def test_topmetal2_clear(self):
        result, figures = self.check(pair(TOPMETAL2, 5.1, 5.1, 60, neighbour=2))
        self.assertEqual(result.returncode, 0, result.stdout)
        self.assertFigure(figures, "topmetal2_wide_margin_um", 0.1)

    def test_topmetal2_inductor_is_not_wide(self):
        shapes = pair(TOPMETAL2, 5.1, 4.9, 60, neighbour=2) + [box(IND, -1, -1, 6, 61)]
        result, figures = self.check(shapes)
        self.assertEqual(result.returncode, 0, result.stdout)
        self.assertEqual(figures["topmetal2_wide"], "none")

    # CANNOT RUN
    def test_missing_file(self):
        result, figures = self.run_script(self.folder / "absent.gds")
        self.assertEqual(result.returncode, 2)
        self.assertEqual(figures, {"rule_check": "ERROR"})

    def test_garbage_file(self):
        path = self.folder / "garbage.gds"
        path.write_bytes(bytes(range(7, 256)) * 8)
        result, figures = self.run_script(path)
        self.assertEqual(result.returncode, 2)
        self.assertEqual(figures, {"rule_check": "ERROR"})

    def test_missing_top_cell(self):
        result, figures = self.check(pair(METAL1, 0.31, 0.23, 2), top="cenota_bias")
        self.assertEqual(result.returncode, 2)
        self.assertIn("no cell cenota_bias", result.stderr)

    def test_no_kit_layers(self):
        result, figures = self.check([[235, 4, 0, 0, 1, 1]])
        self.assertEqual(result.returncode, 2)
        self.assertEqual(figures, {"rule_check": "ERROR"})


if __name__ == "__main__":
    unittest.main()
