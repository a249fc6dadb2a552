import pathlib
import tempfile
import unittest

from tests.decks import run_deck

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
NODES = ["MID", "MID0A", "MID0B", "MID1A", "MID1B", "SW2", "BUFP", "BUFN"]


def run_edge(extremes=None, bufend="0.8", drop=None):
    """benches/edge.sp on the OTA fixture with stand-in cells whose nodes swing to the given
    extremes, at 3.3 V. A node named in drop is left out of the stand-in array."""
    folder = pathlib.Path(tempfile.mkdtemp(prefix="edgetest"))
    cells = (CASES / "standin_edge_cells.spice.in").read_text()
    values = dict.fromkeys(NODES, "0.8")
    values.update(extremes or {})
    for name in sorted(NODES, key=len, reverse=True):
        cells = cells.replace(f"210u {name} ", f"210u {values[name]} ")
    cells = cells.replace("BUFEND", bufend)
    if drop:
        cells = "\n".join(line for line in cells.splitlines() if not line.startswith(f"v{drop} "))
    (folder / "cells.spice").write_text(cells)
    fixture = (ROOT / "benches" / "ota_fixture.spice").read_text()
    for include in (".include ../spice/cenota_ota.spice", ".include ../build/xschem/cenota_bias.spice"):
        if include not in fixture:
            raise AssertionError(f"OTA fixture has no line {include}")
    fixture = fixture.replace(".include ../spice/cenota_ota.spice", ".include cells.spice\n.param vdd=3.3")
    fixture = fixture.replace(".include ../build/xschem/cenota_bias.spice", "")
    fixture = "\n".join(line for line in fixture.splitlines() if not line.startswith("xload"))
    (folder / "ota_fixture.spice").write_text(fixture)
    (folder / "edge.sp").write_text((ROOT / "benches" / "edge.sp").read_text())
    return run_deck(folder, "edge.sp")


class Excursion(unittest.TestCase):
    def test_inside_the_rails_is_zero(self):
        result, figures = run_edge({"MID": "0.05", "BUFN": "3.2"})
        self.assertEqual(result.returncode, 0, result.stdout[-2000:])
        self.assertEqual(figures["excursion_mv"], 0)
        self.assertAlmostEqual(figures["mid_min_v"], 0.05, delta=1e-6)
        self.assertAlmostEqual(figures["bufn_max_v"], 3.2, delta=1e-6)

    def test_below_vss(self):
        result, figures = run_edge({"MID0B": "-0.2"})
        self.assertEqual(result.returncode, 0, result.stdout[-2000:])
        self.assertAlmostEqual(figures["excursion_mv"], 200, delta=0.1)
        self.assertAlmostEqual(figures["mid0b_min_v"], -0.2, delta=1e-6)

    def test_above_vdd(self):
        result, figures = run_edge({"SW2": "3.45"})
        self.assertEqual(result.returncode, 0, result.stdout[-2000:])
        self.assertAlmostEqual(figures["excursion_mv"], 150, delta=0.1)
        self.assertAlmostEqual(figures["sw2_max_v"], 3.45, delta=1e-6)


class WorstNode(unittest.TestCase):
    def test_midpoint_worse(self):
        result, figures = run_edge({"MID": "-0.25", "BUFN": "-0.2"})
        self.assertEqual(result.returncode, 0, result.stdout[-2000:])
        self.assertAlmostEqual(figures["excursion_mv"], 250, delta=0.1)

    def test_buffer_worse(self):
        result, figures = run_edge({"MID": "-0.2", "BUFN": "-0.25"})
        self.assertEqual(result.returncode, 0, result.stdout[-2000:])
        self.assertAlmostEqual(figures["excursion_mv"], 250, delta=0.1)

    def test_above_worse_than_below(self):
        result, figures = run_edge({"MID1A": "-0.1", "MID1B": "3.6"})
        self.assertEqual(result.returncode, 0, result.stdout[-2000:])
        self.assertAlmostEqual(figures["excursion_mv"], 300, delta=0.1)

    def test_below_worse_than_above(self):
        result, figures = run_edge({"MID1A": "-0.3", "MID1B": "3.4"})
        self.assertEqual(result.returncode, 0, result.stdout[-2000:])
        self.assertAlmostEqual(figures["excursion_mv"], 300, delta=0.1)


class Failures(unittest.TestCase):
    def test_missing_node_fails(self):
        result, figures = run_edge(drop="sw2")
        self.assertEqual(result.returncode, 1)
        self.assertNotIn("excursion_mv", figures)

    def test_no_restart_fails(self):
        result, figures = run_edge(bufend="0.5")
        self.assertEqual(result.returncode, 1)
        self.assertNotIn("excursion_mv", figures)


if __name__ == "__main__":
    unittest.main()
