import pathlib
import tempfile
import unittest

from tests import decks
from tests.decks import run_deck

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FALL = ("195u", "205u", "300u")
RISE = ("1.15m", "1.2m", "1.3m")


def instance_ports(fixture, instance, cell):
    """Port names for a stand-in cell, one per node of the fixture's instance line."""
    for line in fixture.splitlines():
        fields = line.split()
        if fields and fields[0] == instance and fields[-1] == cell:
            return " ".join(fields[1:-1])
    raise AssertionError(f"OTA fixture has no instance {instance} of {cell}")


def run_post(folder):
    return decks.run_post(ROOT / "benches" / "edge.py", folder)


def run_edge(node="0.8", inside="0.8", deep="0.8", node_when=FALL, inside_when=FALL,
             deep_when=RISE, bufend="0.8", bias=("0.7", "0", "0.7")):
    """benches/edge.sp on the OTA fixture with stand-in cells at 3.3 V, then benches/edge.py.
    xota.node, xbias.inside and xota.xinner.deep each swing once to the given level, and ib0
    takes the three levels of bias before, while and after en is low."""
    folder = pathlib.Path(tempfile.mkdtemp(prefix="edgetest"))
    fixture = (ROOT / "benches" / "ota_fixture.spice").read_text()
    cells = (CASES / "standin_edge_cells.spice.in").read_text()
    cells = cells.replace("OTAPORTS", instance_ports(fixture, "xota", "cenota_ota"))
    cells = cells.replace("BIASPORTS", instance_ports(fixture, "xbias", "cenota_bias"))
    for name, level, when in (("NODE", node, node_when), ("INSIDE", inside, inside_when),
                              ("DEEP", deep, deep_when)):
        for suffix, time in zip(("START", "PEAK", "END"), when):
            cells = cells.replace(name + suffix, time)
        cells = cells.replace(f"{name} ", f"{level} ").replace(f"{name})", f"{level})")
    cells = cells.replace("BUFEND", bufend)
    for name, level in zip(("IBSTART", "IBLOW", "IBEND"), bias):
        cells = cells.replace(name, level)
    (folder / "cells.spice").write_text(cells)

    for include in (".include ../spice/cenota_ota.spice", ".include ../build/xschem/cenota_bias.spice"):
        if include not in fixture:
            raise AssertionError(f"OTA fixture has no line {include}")
    fixture = fixture.replace(".include ../spice/cenota_ota.spice", ".include cells.spice\n.param vdd=3.3")
    fixture = fixture.replace(".include ../build/xschem/cenota_bias.spice", "")
    fixture = "\n".join(line for line in fixture.splitlines() if not line.startswith("xload"))
    (folder / "ota_fixture.spice").write_text(fixture)
    (folder / "edge.sp").write_text((ROOT / "benches" / "edge.sp").read_text())
    deck, _ = run_deck(folder, "edge.sp")
    if deck.returncode != 0:
        return deck, None, {}
    post, figures = run_post(folder)
    return deck, post, figures


class Excursion(unittest.TestCase):
    def test_inside_the_rails_is_zero(self):
        deck, post, figures = run_edge(node="0.05", inside="3.2")
        self.assertEqual(deck.returncode, 0, deck.stdout[-2000:])
        self.assertEqual(post.returncode, 0, post.stderr)
        self.assertEqual(figures["excursion_mv"], 0)

    def test_below_vss(self):
        deck, post, figures = run_edge(node="-0.2")
        self.assertEqual(post.returncode, 0, post.stderr)
        self.assertAlmostEqual(figures["excursion_mv"], 200, delta=0.5)
        self.assertIn("edge: xota.node 200.0 mV below vss", post.stdout)

    def test_above_vdd(self):
        deck, post, figures = run_edge(inside="3.45")
        self.assertEqual(post.returncode, 0, post.stderr)
        self.assertAlmostEqual(figures["excursion_mv"], 150, delta=0.5)
        self.assertIn("edge: xbias.inside 150.0 mV above vdd", post.stdout)

    def test_every_node_counts(self):
        deck, post, figures = run_edge(deep="-0.35")
        self.assertEqual(post.returncode, 0, post.stderr)
        self.assertAlmostEqual(figures["excursion_mv"], 350, delta=0.5)
        self.assertIn("edge: xota.xinner.deep 350.0 mV below vss", post.stdout)


class WorstNode(unittest.TestCase):
    def test_below_worse_than_above(self):
        deck, post, figures = run_edge(node="-0.25", inside="3.5")
        self.assertAlmostEqual(figures["excursion_mv"], 250, delta=0.5)
        self.assertIn("edge: xota.node 250.0 mV below vss", post.stdout.splitlines()[1])

    def test_above_worse_than_below(self):
        deck, post, figures = run_edge(node="-0.2", inside="3.55")
        self.assertAlmostEqual(figures["excursion_mv"], 250, delta=0.5)
        self.assertIn("edge: xbias.inside 250.0 mV above vdd", post.stdout.splitlines()[1])

    def test_edges_apart(self):
        deck, post, figures = run_edge(node="-0.1", deep="-0.3")
        self.assertAlmostEqual(figures["excursion_fall_mv"], 100, delta=0.5)
        self.assertAlmostEqual(figures["excursion_rise_mv"], 300, delta=0.5)
        self.assertIn("en rising", post.stdout.splitlines()[1])

    def test_edges_apart_swapped(self):
        deck, post, figures = run_edge(node="-0.3", deep="-0.1")
        self.assertAlmostEqual(figures["excursion_fall_mv"], 300, delta=0.5)
        self.assertAlmostEqual(figures["excursion_rise_mv"], 100, delta=0.5)
        self.assertIn("en falling", post.stdout.splitlines()[1])


class Record(unittest.TestCase):
    def test_model_nodes_are_left_out(self):
        folder = pathlib.Path(tempfile.mkdtemp(prefix="edgeraw"))
        (folder / "edge.raw").write_text((CASES / "edge_record.txt").read_text())
        result, figures = run_post(folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertAlmostEqual(figures["excursion_mv"], 120, delta=1e-6)
        self.assertAlmostEqual(figures["excursion_rise_mv"], 120, delta=1e-6)
        self.assertEqual(figures["nodes_checked"], 1)

    def test_missing_record_fails(self):
        folder = pathlib.Path(tempfile.mkdtemp(prefix="edgeraw"))
        result, figures = run_post(folder)
        self.assertEqual(result.returncode, 1)
        self.assertNotIn("excursion_mv", figures)

    def test_cut_record_fails(self):
        folder = pathlib.Path(tempfile.mkdtemp(prefix="edgeraw"))
        text = (CASES / "edge_record.txt").read_text()
        (folder / "edge.raw").write_text(text[:-60])
        result, figures = run_post(folder)
        self.assertEqual(result.returncode, 1)
        self.assertNotIn("excursion_mv", figures)

    def test_record_without_vdd_fails(self):
        folder = pathlib.Path(tempfile.mkdtemp(prefix="edgeraw"))
        text = (CASES / "edge_record.txt").read_text().replace("v(vdd)", "v(vdd2)")
        (folder / "edge.raw").write_text(text)
        result, figures = run_post(folder)
        self.assertEqual(result.returncode, 1)
        self.assertIn("no vector vdd", result.stderr)

    def test_no_restart_fails(self):
        deck, post, figures = run_edge(bufend="0.5")
        self.assertEqual(deck.returncode, 1)
        self.assertIsNone(post)

    def test_bias_never_running_fails(self):
        deck, post, figures = run_edge(bias=("0", "0", "0"))
        self.assertEqual(deck.returncode, 1)
        self.assertIn("not running before en falls", deck.stdout)

    def test_bias_off_at_the_end_fails(self):
        deck, post, figures = run_edge(bias=("0.7", "0", "0"))
        self.assertEqual(deck.returncode, 1)
        self.assertIn("not running at 2.5 ms", deck.stdout)

    def test_bias_not_held_fails(self):
        deck, post, figures = run_edge(bias=("0.7", "0.7", "0.7"))
        self.assertEqual(deck.returncode, 1)
        self.assertIn("not held while en is low", deck.stdout)


if __name__ == "__main__":
    unittest.main()
