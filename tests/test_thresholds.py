import pathlib
import tempfile
import unittest

from tests.decks import run_deck

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# thresholds (V), pull-down at 3.3 V (A) and supply current between the thresholds (A) of each pin
BASE = {
    "EN_RISE": "1.9", "EN_FALL": "1.4", "EN_PULL": "5n", "EN_BETWEEN": "1u",
    "C0_RISE": "1.6", "C0_FALL": "1.5", "C0_PULL": "12n", "C0_BETWEEN": "2u",
    "C1_RISE": "1.7", "C1_FALL": "1.45", "C1_PULL": "8n", "C1_BETWEEN": "3u",
    "C2_RISE": "1.65", "C2_FALL": "1.2", "C2_PULL": "15n", "C2_BETWEEN": "0.5u",
    "C1_PULLUP": "0", "B1_LEVEL": "1",
}


def run_thresholds(**changes):
    """benches/thresholds.sp on a stand-in bias block with the given pins, at 3.3 V."""
    folder = pathlib.Path(tempfile.mkdtemp(prefix="thresholdtest"))
    cells = (CASES / "standin_threshold_cells.spice.in").read_text()
    values = dict(BASE, **changes)
    for name in sorted(values, key=len, reverse=True):
        cells = cells.replace(name, values[name])
    (folder / "cells.spice").write_text(cells)
    deck = (ROOT / "benches" / "thresholds.sp").read_text()
    include = ".include ../build/xschem/cenota_bias.spice"
    if include not in deck:
        raise AssertionError(f"threshold bench has no line {include}")
    (folder / "thresholds.sp").write_text(deck.replace(include, ".include cells.spice\n.param vdd=3.3"))
    return run_deck(folder, "thresholds.sp")


class Thresholds(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.result, cls.figures = run_thresholds()

    def test_runs(self):
        self.assertEqual(self.result.returncode, 0, self.result.stdout[-2000:])

    def test_each_pin(self):
        for pin, rise, fall in (("en", 1.9, 1.4), ("code0", 1.6, 1.5), ("code1", 1.7, 1.45),
                                ("code2", 1.65, 1.2)):
            self.assertAlmostEqual(self.figures[f"{pin}_rise_v"], rise, delta=0.01)
            self.assertAlmostEqual(self.figures[f"{pin}_fall_v"], fall, delta=0.01)

    def test_worst_thresholds(self):
        self.assertAlmostEqual(self.figures["rise_max_v"], 1.9, delta=0.01)
        self.assertAlmostEqual(self.figures["fall_min_v"], 1.2, delta=0.01)

    def test_pulldowns(self):
        self.assertAlmostEqual(self.figures["en_pulldown_na"], 5, delta=0.1)
        self.assertAlmostEqual(self.figures["code1_pulldown_na"], 8, delta=0.1)
        self.assertAlmostEqual(self.figures["pulldown_max_na"], 15, delta=0.1)

    def test_between(self):
        self.assertAlmostEqual(self.figures["en_between_ua"], 1, delta=0.05)
        self.assertAlmostEqual(self.figures["code2_between_ua"], 0.5, delta=0.05)
        self.assertAlmostEqual(self.figures["between_ua"], 3, delta=0.05)

    def test_open_pins_low(self):
        self.assertLess(self.figures["open_max_v"], 0.01)


class WorstPin(unittest.TestCase):
    def test_en_rises_lowest_and_falls_lowest(self):
        result, figures = run_thresholds(EN_RISE="1.55", EN_FALL="1.1", C1_RISE="2.1",
                                         EN_PULL="18n", EN_BETWEEN="4u")
        self.assertEqual(result.returncode, 0, result.stdout[-2000:])
        self.assertAlmostEqual(figures["rise_max_v"], 2.1, delta=0.01)
        self.assertAlmostEqual(figures["fall_min_v"], 1.1, delta=0.01)
        self.assertAlmostEqual(figures["pulldown_max_na"], 18, delta=0.1)
        self.assertAlmostEqual(figures["between_ua"], 4, delta=0.05)


class Failures(unittest.TestCase):
    def test_pin_that_floats_high(self):
        result, figures = run_thresholds(C1_PULLUP="1")
        self.assertEqual(result.returncode, 0, result.stdout[-2000:])
        self.assertAlmostEqual(figures["open_max_v"], 3.3, delta=0.01)

    def test_missing_output_fails(self):
        result, figures = run_thresholds(B1_LEVEL="0")
        self.assertEqual(result.returncode, 1)
        self.assertNotIn("rise_max_v", figures)


if __name__ == "__main__":
    unittest.main()
