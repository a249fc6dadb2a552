import math
import pathlib
import tempfile
import unittest

from tests.decks import run_deck, run_post

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def run_enable(lines=None, source=None):
    folder = pathlib.Path(tempfile.mkdtemp(prefix="enabletest"))
    if source is not None:
        (folder / "enable.dat").write_text(source.read_text())
    elif lines is not None:
        (folder / "enable.dat").write_text("\n".join(lines) + "\n")
    return run_post(ROOT / "benches" / "enable.py", folder)


def run_enable_deck(drifts):
    """benches/enable.sp on the ladder fixture with a stand-in filter whose five node common
    modes move by the given amounts (V) while en is low, at 3.3 V."""
    folder = pathlib.Path(tempfile.mkdtemp(prefix="enabledeck"))
    cells = (CASES / "standin_enable_cells.spice.in").read_text()
    for index, drift in enumerate(drifts, 1):
        cells = cells.replace(f"DRIFT{index}", drift)
    (folder / "cells.spice").write_text(cells)
    fixture = (ROOT / "benches" / "fixture.spice").read_text()
    if ".include ../spice/cenota.spice" not in fixture:
        raise AssertionError("ladder fixture has no line .include ../spice/cenota.spice")
    fixture = fixture.replace(".include ../spice/cenota.spice", ".include cells.spice\n.param vdd=3.3")
    (folder / "fixture.spice").write_text(fixture)
    (folder / "enable.sp").write_text((ROOT / "benches" / "enable.sp").read_text())
    return run_deck(folder, "enable.sp")


def tone_record(before, after, ripple=0.0):
    """50 Hz with one amplitude up to 40 ms and another from 42 ms, 100 Hz ripple on top."""
    lines = []
    for k in range(4101):
        t = k * 20e-6
        amplitude = before if t < 40e-3 else after
        value = amplitude * math.sin(2 * math.pi * 50 * t) + ripple * math.sin(2 * math.pi * 100 * t)
        lines.append(f" {t:.9e}  {value:.9e}")
    return lines


class EnableAmplitude(unittest.TestCase):
    def test_one_percent_up(self):
        result, figures = run_enable(tone_record(0.05, 0.0505))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertAlmostEqual(figures["amplitude_change_pct"], 1.0, delta=0.02)
        self.assertAlmostEqual(figures["tone_before_mv"], 50.0, delta=0.1)

    def test_ten_percent_down(self):
        result, figures = run_enable(tone_record(0.05, 0.045))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertAlmostEqual(figures["amplitude_change_pct"], 10.0, delta=0.05)
        self.assertAlmostEqual(figures["tone_after_mv"], 45.0, delta=0.1)

    def test_ripple_is_not_the_tone(self):
        result, figures = run_enable(tone_record(0.05, 0.05, ripple=0.01))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertLess(figures["amplitude_change_pct"], 0.05)

    def test_missing_record_fails(self):
        result, figures = run_enable()
        self.assertEqual(result.returncode, 1)
        self.assertEqual(figures, {})

    def test_garbled_record_fails(self):
        result, figures = run_enable(source=CASES / "wrdata_text.dat")
        self.assertEqual(result.returncode, 1)
        self.assertIn("not a number", result.stderr)

    def test_short_record_fails(self):
        # ends at 60 ms, before the period that is judged
        result, figures = run_enable(tone_record(0.05, 0.05)[:3001])
        self.assertEqual(result.returncode, 1)
        self.assertIn("does not cover", result.stderr)


class DisabledDrift(unittest.TestCase):
    def test_node1_worst(self):
        result, figures = run_enable_deck(["0.1", "0.03", "0.05", "0.03", "0.03"])
        self.assertEqual(result.returncode, 0, result.stdout[-2000:])
        self.assertAlmostEqual(figures["disabled_cm_mv"], 100, delta=0.5)

    def test_node3_worst(self):
        result, figures = run_enable_deck(["0.05", "0.03", "0.1", "0.03", "0.03"])
        self.assertEqual(result.returncode, 0, result.stdout[-2000:])
        self.assertAlmostEqual(figures["disabled_cm_mv"], 100, delta=0.5)

    def test_output_node_worst_and_downwards(self):
        result, figures = run_enable_deck(["0.03", "0.03", "0.03", "0.03", "-0.08"])
        self.assertEqual(result.returncode, 0, result.stdout[-2000:])
        self.assertAlmostEqual(figures["disabled_cm_mv"], 80, delta=0.5)


if __name__ == "__main__":
    unittest.main()
