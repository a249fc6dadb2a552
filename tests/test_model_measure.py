import math
import os
import pathlib
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

GRID = [10 ** (k / 50) for k in range(201)]


def first_order_db(corner, frequencies=GRID):
    return [-10 * math.log10(1 + (f / corner) ** 2) for f in frequencies]


def first_order_cutoff(corner):
    """Where a first-order section falls 3 dB below its own gain at 10 Hz."""
    return corner * math.sqrt(10 ** 0.3 * (1 + (10 / corner) ** 2) - 1)


class Cutoff(unittest.TestCase):
    def test_first_order_section(self):
        for corner in (100.0, 250.0, 370.0):
            found = measure.cutoff_hz(GRID, first_order_db(corner))
            self.assertAlmostEqual(found / first_order_cutoff(corner), 1, delta=5e-4)

    def test_gain_offset_does_not_move_it(self):
        gains = [g + 6.0 for g in first_order_db(250.0)]
        self.assertAlmostEqual(measure.cutoff_hz(GRID, gains) / first_order_cutoff(250.0), 1,
                               delta=5e-4)

    def test_first_crossing_is_taken(self):
        # a notch at 100 Hz that recovers, then the real roll-off at 1 kHz
        gains = [g - (10 if 90 < f < 110 else 0) for f, g in zip(GRID, first_order_db(1000.0))]
        self.assertLess(measure.cutoff_hz(GRID, gains), 110)
        gains = [g - (10 if 900 < f < 1100 else 0) for f, g in zip(GRID, first_order_db(100.0))]
        self.assertAlmostEqual(measure.cutoff_hz(GRID, gains) / first_order_cutoff(100.0), 1,
                               delta=5e-4)

    def test_no_roll_off_fails(self):
        with self.assertRaisesRegex(measure.MeasureError, "never falls"):
            measure.cutoff_hz(GRID, [0.0] * len(GRID))

    def test_reference_outside_fails(self):
        with self.assertRaisesRegex(measure.MeasureError, "reference"):
            measure.cutoff_hz(GRID[60:], first_order_db(250.0, GRID[60:]))

    def test_garbled_response_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.cutoff_hz(GRID, first_order_db(250.0)[:-1])
        with self.assertRaises(measure.MeasureError):
            measure.cutoff_hz(list(reversed(GRID)), first_order_db(250.0))
        gains = first_order_db(250.0)
        gains[100] = float("nan")
        with self.assertRaises(measure.MeasureError):
            measure.cutoff_hz(GRID, gains)


class StepGain(unittest.TestCase):
    def step_response(self, corner, gain=1.0, stop=0.1, step=1e-5):
        tau = 1 / (2 * math.pi * corner)
        times = [k * step for k in range(int(stop / step))]
        return times, [gain * (1 - math.exp(-t / tau)) for t in times]

    def test_first_order_section(self):
        times, response = self.step_response(250.0)
        gains = measure.step_gain_db(times, response, GRID, 1.0)
        self.assertAlmostEqual(gains[100], first_order_db(250.0)[100], delta=0.01)
        found = measure.cutoff_hz(GRID, gains)
        self.assertAlmostEqual(found / first_order_cutoff(250.0), 1, delta=2e-3)

    def test_dc_gain_and_step_size(self):
        times, response = self.step_response(250.0, gain=-2.0)
        gains = measure.step_gain_db(times, [0.001 * v for v in response], [1.0], 0.001)
        self.assertAlmostEqual(gains[0], 20 * math.log10(2), delta=0.01)

    def test_unsettled_response_fails(self):
        times, response = self.step_response(250.0, stop=0.002)
        with self.assertRaisesRegex(measure.MeasureError, "settled"):
            measure.step_gain_db(times, response, GRID, 1.0)

    def test_garbled_response_fails(self):
        times, response = self.step_response(250.0)
        with self.assertRaises(measure.MeasureError):
            measure.step_gain_db(times, response[:-1], GRID, 1.0)
        with self.assertRaises(measure.MeasureError):
            measure.step_gain_db(list(reversed(times)), response, GRID, 1.0)
        with self.assertRaises(measure.MeasureError):
            measure.step_gain_db(times, response, GRID, 0.0)


class Transconductance(unittest.TestCase):
    VOLTS = [k * 0.005 - 0.1 for k in range(41)]

    def test_ideal_cubic(self):
        for gm, a3 in ((20e-9, 3.0), (11e-9, -1.5)):
            currents = [2e-10 + gm * (v - a3 * v ** 3) + 4e-9 * v * v for v in self.VOLTS]
            found_gm, found_a3 = measure.transconductance(self.VOLTS, currents)
            self.assertAlmostEqual(found_gm / gm, 1, delta=1e-6)
            self.assertAlmostEqual(found_a3, a3, delta=1e-4)

    def test_sign_of_gm(self):
        currents = [-15e-9 * v for v in self.VOLTS]
        found_gm, found_a3 = measure.transconductance(self.VOLTS, currents)
        self.assertAlmostEqual(found_gm / -15e-9, 1, delta=1e-6)
        self.assertAlmostEqual(found_a3, 0, delta=1e-6)

    def test_too_few_or_garbled_points_fail(self):
        with self.assertRaises(measure.MeasureError):
            measure.transconductance(self.VOLTS[:5], self.VOLTS[:5])
        with self.assertRaises(measure.MeasureError):
            measure.transconductance(self.VOLTS, self.VOLTS[:-1])
        with self.assertRaises(measure.MeasureError):
            measure.transconductance(self.VOLTS, [float("inf")] * len(self.VOLTS))
        with self.assertRaises(measure.MeasureError):
            measure.transconductance([0.1, 0.1, 0.1, 0.2, 0.2, 0.2], [1, 2, 3, 4, 5, 6])


class Admittance(unittest.TestCase):
    def test_known_parallel_rc(self):
        omega = 2 * math.pi * 250
        voltage = 1 / complex(1e-9, omega * 5e-12)
        conductance, capacitance = measure.admittance(250, 1, voltage)
        self.assertAlmostEqual(conductance / 1e-9, 1, delta=1e-9)
        self.assertAlmostEqual(capacitance / 5e-12, 1, delta=1e-9)

    def test_current_sign(self):
        _, capacitance = measure.admittance(250, -1, 1 / complex(0, 2 * math.pi * 250 * 5e-12))
        self.assertLess(capacitance, 0)

    def test_bad_point_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.admittance(250, 1, 0)
        with self.assertRaises(measure.MeasureError):
            measure.admittance(0, 1, 1)


class MimCorner(unittest.TestCase):
    """The bank capacitance follows the kit's MIM corner (1.1 times nominal at cap_wcs)."""

    DECK = """* one MIM capacitor driven by 1 nA
.lib {models}/cornerCAP.lib {corner}
.option rshunt=1e12
xc a b cap_cmim w=30u l=30u m=1
ibank b a dc 0 ac 1n
rb b 0 1e12
.control
ac lin 1 250 250
let z = (v(a) - v(b))/1n
wrdata {folder}/bank.dat z
.endc
.end
"""

    def capacitance(self, corner):
        models = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / \
            "libs.tech" / "ngspice" / "models"
        folder = pathlib.Path(tempfile.mkdtemp(prefix="mim"))
        try:
            deck = folder / "bank.sp"
            deck.write_text(self.DECK.format(models=models, corner=corner, folder=folder))
            subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, check=True,
                           capture_output=True)
            rows = measure.read_columns(folder / "bank.dat", 3)
            return measure.admittance(250, 1, complex(rows[0][1], rows[0][2]))[1]
        finally:
            shutil.rmtree(folder)

    def test_worst_case_is_one_point_one_times_nominal(self):
        nominal = self.capacitance("cap_typ")
        self.assertAlmostEqual(nominal / (30 * 30 * 1.5e-15), 1, delta=0.05)
        self.assertAlmostEqual(self.capacitance("cap_wcs") / nominal, 1.1, delta=0.005)

    def test_missing_input_fails(self):
        with self.assertRaisesRegex(measure.MeasureError, "cannot read"):
            measure.read_columns(CASES / "no_such_bank.dat", 3)

    def test_garbled_input_fails(self):
        for name in ("wrdata_columns.dat", "wrdata_text.dat"):
            with self.assertRaises(measure.MeasureError):
                measure.read_columns(CASES / name, 3)


class WorstRatio(unittest.TestCase):
    def test_unequal_values_in_both_orders(self):
        reference = {0: 100.0, 1: 200.0}
        worst, key = measure.worst_ratio_pct({0: 103.0, 1: 202.0}, reference)
        self.assertAlmostEqual(worst, 3.0, delta=1e-9)
        self.assertEqual(key, 0)
        worst, key = measure.worst_ratio_pct({0: 101.0, 1: 194.0}, reference)
        self.assertAlmostEqual(worst, 3.0, delta=1e-9)
        self.assertEqual(key, 1)

    def test_low_and_high_count_alike(self):
        worst, key = measure.worst_ratio_pct({0: 96.0, 1: 204.0}, {0: 100.0, 1: 200.0})
        self.assertAlmostEqual(worst, 4.0, delta=1e-9)
        self.assertEqual(key, 0)

    def test_missing_key_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.worst_ratio_pct({0: 100.0}, {0: 100.0, 1: 200.0})
        with self.assertRaises(measure.MeasureError):
            measure.worst_ratio_pct({}, {})


if __name__ == "__main__":
    unittest.main()
