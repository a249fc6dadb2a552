import math
import pathlib
import random
import shutil
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import tone_runs  # noqa: E402


def record(tones, stop=0.15, seed=7):
    """Sum of (amplitude, frequency, phase) on an uneven time grid, as a transient leaves it."""
    generator = random.Random(seed)
    times, values = [0.0], []
    while times[-1] < stop:
        times.append(min(stop, times[-1] + generator.uniform(4e-6, 20e-6)))
    for t in times:
        values.append(sum(a * math.sin(2 * math.pi * f * t + p) for a, f, p in tones))
    return times, values


def two_tones(amplitude, product_40, product_100, stop=0.15):
    return record([(amplitude, 60.0, 0.0), (amplitude, 80.0, 0.4),
                   (product_40, 40.0, 1.1), (product_100, 100.0, -0.7)], stop)


class GridTone(unittest.TestCase):
    def test_amplitude(self):
        times, values = two_tones(0.04, 1e-4, 3e-4)
        self.assertAlmostEqual(measure.grid_tone(times, values, 60.0, 0.05, 2), 0.04, delta=2e-6)
        self.assertAlmostEqual(measure.grid_tone(times, values, 100.0, 0.05, 2), 3e-4, delta=2e-6)

    def test_off_grid_frequency_fails(self):
        times, values = two_tones(0.04, 1e-4, 3e-4)
        with self.assertRaisesRegex(measure.MeasureError, "grid"):
            measure.grid_tone(times, values, 50.0, 0.05, 2)
        self.assertAlmostEqual(measure.grid_tone(times, values, 60.0, 0.05, 1, grid=10.0), 0.04,
                               delta=2e-6)

    def test_part_period_fails(self):
        times, values = two_tones(0.04, 1e-4, 3e-4)
        for periods in (1.5, 0, True):
            with self.assertRaisesRegex(measure.MeasureError, "whole number"):
                measure.grid_tone(times, values, 60.0, 0.05, periods)

    def test_short_record_fails(self):
        times, values = two_tones(0.04, 1e-4, 3e-4, stop=0.12)
        with self.assertRaisesRegex(measure.MeasureError, "does not cover"):
            measure.grid_tone(times, values, 60.0, 0.05, 2)

    def test_not_a_number_fails(self):
        times, values = two_tones(0.04, 1e-4, 3e-4)
        values[len(values) // 2] = float("nan")
        with self.assertRaisesRegex(measure.MeasureError, "finite"):
            measure.grid_tone(times, values, 60.0, 0.05, 2)


class Im3(unittest.TestCase):
    def test_known_answer(self):
        # 40 mV tones over 0.1 mV and 0.3 mV products: 52.04 dB and 42.50 dB
        times, values = two_tones(0.04, 1e-4, 3e-4)
        low, high, amplitudes = measure.im3_db(times, values, 0.05, 2)
        self.assertAlmostEqual(low, 20 * math.log10(400), delta=0.01)
        self.assertAlmostEqual(high, 20 * math.log10(0.04 / 3e-4), delta=0.01)
        self.assertAlmostEqual(amplitudes[80.0], 0.04, delta=2e-6)

    def test_products_in_both_orders(self):
        times, values = two_tones(0.04, 3e-4, 1e-4)
        low, high, _ = measure.im3_db(times, values, 0.05, 2)
        self.assertAlmostEqual(low, 20 * math.log10(0.04 / 3e-4), delta=0.01)
        self.assertAlmostEqual(high, 20 * math.log10(400), delta=0.01)

    def test_missing_tone_fails(self):
        times, values = record([(0.04, 60.0, 0.0), (1e-4, 40.0, 0.0), (1e-4, 100.0, 0.0)])
        with self.assertRaisesRegex(measure.MeasureError, "tone is missing"):
            measure.im3_db(times, values, 0.05, 2)

    def test_unequal_tones_fail(self):
        times, values = record([(0.04, 60.0, 0.0), (0.015, 80.0, 0.0), (1e-4, 40.0, 0.0),
                                (1e-4, 100.0, 0.0)])
        with self.assertRaisesRegex(measure.MeasureError, "6 dB"):
            measure.im3_db(times, values, 0.05, 2)

    def test_exact_zero_product_fails(self):
        times = [k * 1e-5 for k in range(15001)]
        values = [0.04 * math.sin(2 * math.pi * 60 * t) for t in times]
        values = [v + 0.04 * math.sin(2 * math.pi * 80 * t) for v, t in zip(values, times)]
        values = [0.0 * v for v in values]
        with self.assertRaisesRegex(measure.MeasureError, "missing"):
            measure.im3_db(times, values, 0.05, 2)

    def test_tones_without_products_fail(self):
        with self.assertRaisesRegex(measure.MeasureError, "no product"):
            measure.im3_db([0.0, 1.0], [0.0, 0.0], 0.0, 1, low=60.0, high=140.0)


class ToneGain(unittest.TestCase):
    def test_known_answer_both_ways(self):
        drive = record([(8e-3, 500.0, 0.0), (10e-3, 50.0, 0.3)], stop=0.6)
        output = record([(8e-3 / 100, 500.0, 1.0), (5e-3, 50.0, 0.9)], stop=0.6, seed=11)
        self.assertAlmostEqual(measure.tone_gain_db(drive, output, 500.0, 0.1, 5, grid=10.0), -40.0, delta=0.01)
        self.assertAlmostEqual(measure.tone_gain_db(output, drive, 500.0, 0.1, 5, grid=10.0), 40.0, delta=0.01)
        self.assertAlmostEqual(measure.tone_gain_db(drive, output, 50.0, 0.1, 5, grid=10.0),
                               20 * math.log10(0.5), delta=0.01)

    def test_no_drive_fails(self):
        drive = record([(8e-3, 50.0, 0.0)], stop=0.6)
        silent = (drive[0], [0.0] * len(drive[0]))
        with self.assertRaisesRegex(measure.MeasureError, "no drive"):
            measure.tone_gain_db(silent, drive, 500.0, 0.1, 5, grid=10.0)


class Recording(unittest.TestCase):
    def test_r_wave(self):
        # R at 0.19 s, where both tones cross zero, less the tails of Q and S
        samples = dict(tone_runs.recording(stop=0.2, noise=0.0))
        self.assertAlmostEqual(samples[0.19], 30e-3 - 12e-3 * math.exp(-0.5 * (20 / 6) ** 2), delta=2e-6)
        self.assertAlmostEqual(tone_runs.ecg(0.19 + tone_runs.ECG_PERIOD), samples[0.19], delta=2e-6)

    def test_noise_is_seeded(self):
        first = tone_runs.recording()
        self.assertEqual(first, tone_runs.recording())
        self.assertNotEqual(first, tone_runs.recording(seed=2))
        clean = tone_runs.recording(noise=0.0)
        residue = [a[1] - b[1] for a, b in zip(first, clean)]
        self.assertEqual(residue[0], 0.0)
        rms = math.sqrt(sum(r * r for r in residue) / len(residue))
        self.assertAlmostEqual(rms, tone_runs.NOISE, delta=0.05 * tone_runs.NOISE)

    def test_samples_cover_the_run(self):
        samples = tone_runs.recording()
        times = [t for t, _ in samples]
        self.assertEqual(len(times), round(tone_runs.LONG_STOP / tone_runs.SAMPLE) + 1)
        self.assertAlmostEqual(times[-1], tone_runs.LONG_STOP, delta=1e-12)
        self.assertTrue(all(b > a for a, b in zip(times, times[1:])))

    def test_pwl_source(self):
        text = tone_runs.pwl_source("vecg", [(0.0, 1e-3), (5e-5, -2e-3), (1e-4, 0.5)])
        self.assertEqual(text, "vecg ecg 0 pwl(\n+ 0 0.001 5e-05 -0.002 0.0001 0.5\n+ )")


class Runs(unittest.TestCase):
    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp(prefix="tonerunstest"))

    def tearDown(self):
        shutil.rmtree(self.folder)

    def write(self, name, times, values):
        (self.folder / name).write_text("".join(f"{t:.9e} {v:.9e}\n" for t, v in zip(times, values)))

    def test_two_tone_figures(self):
        for level, amplitude in tone_runs.TWO_TONE_LEVELS.items():
            self.write(f"two_tone_{level}.dat", *two_tones(amplitude, amplitude / 1000, amplitude / 100))
        figures = tone_runs.two_tone_figures(self.folder)
        self.assertAlmostEqual(figures["im3_40_100mvpp_db"], 60.0, delta=0.01)
        self.assertAlmostEqual(figures["im3_100_100mvpp_db"], 40.0, delta=0.01)
        self.assertAlmostEqual(figures["tone_60_50mvpp_mv"], 25.0, delta=0.01)

    def test_missing_record_fails(self):
        level = next(iter(tone_runs.TWO_TONE_LEVELS))
        self.write(f"two_tone_{level}.dat", *two_tones(0.05, 5e-5, 5e-4))
        with self.assertRaises(OSError):
            tone_runs.two_tone_figures(self.folder)

    def test_garbled_record_fails(self):
        for level in tone_runs.TWO_TONE_LEVELS:
            shutil.copy(CASES / "two_tone_garbled.dat", self.folder / f"two_tone_{level}.dat")
        with self.assertRaisesRegex(measure.MeasureError, "not a number"):
            tone_runs.two_tone_figures(self.folder)

    def test_long_figures(self):
        tones = [(8e-3, 500.0, 0.0), (10e-3, 50.0, 0.3)]
        self.write("long_drive.dat", *record(tones, stop=0.6))
        self.write("long_output.dat", *record([(2.5e-4, 500.0, 2.0), (4e-3, 50.0, 1.0)], stop=0.6))
        figures = tone_runs.long_figures(self.folder, {"stop_s": 0.6})
        self.assertAlmostEqual(figures["gain_500hz_db"], 20 * math.log10(2.5e-4 / 8e-3), delta=0.01)
        self.assertAlmostEqual(figures["artefact_rejection_db"],
                               20 * math.log10(0.4) - 20 * math.log10(2.5e-4 / 8e-3), delta=0.01)

    def test_stopped_transient_fails(self):
        with self.assertRaisesRegex(measure.MeasureError, "stopped at 150.25 ms"):
            tone_runs.long_figures(self.folder, {"stop_s": 0.15025})

    def test_drive_replaces_the_fixture_source(self):
        text = tone_runs.fixture("vdrive drive tone2 dc 0 ac 1\nvtone2 tone2 0 dc 0")
        self.assertIn("vtone2 tone2 0 dc 0", text)
        self.assertNotRegex(text, r"(?m)^vdrive drive 0 ")


if __name__ == "__main__":
    unittest.main()
