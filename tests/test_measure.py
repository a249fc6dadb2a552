import math
import pathlib
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402


class ParseFigures(unittest.TestCase):
    def test_reads_marked_figures_only(self):
        text = (CASES / "figures_good.log").read_text()
        figures = measure.parse_figures(text, ["cutoff_hz", "atten_db"])
        self.assertEqual(figures["cutoff_hz"], 263.852)
        self.assertEqual(figures["gain_db"], -0.0123236)
        self.assertNotIn("g10", figures)

    def test_missing_figure_fails(self):
        text = (CASES / "figures_good.log").read_text()
        with self.assertRaisesRegex(measure.MeasureError, "missing figures: offset_mv"):
            measure.parse_figures(text, ["cutoff_hz", "offset_mv"])

    def test_garbled_value_fails(self):
        with self.assertRaisesRegex(measure.MeasureError, "not a number"):
            measure.parse_figures((CASES / "figures_garbled.log").read_text(), [])

    def test_line_without_value_fails(self):
        with self.assertRaisesRegex(measure.MeasureError, "unparsed"):
            measure.parse_figures((CASES / "figures_unparsed.log").read_text(), [])

    def test_ngspice_error_fails(self):
        with self.assertRaisesRegex(measure.MeasureError, "no such vector"):
            measure.parse_figures((CASES / "figures_error.log").read_text(), ["cutoff_hz"])

    def test_repeated_figure_fails(self):
        with self.assertRaisesRegex(measure.MeasureError, "twice"):
            measure.parse_figures((CASES / "figures_twice.log").read_text(), [])

    def test_nan_fails(self):
        with self.assertRaisesRegex(measure.MeasureError, "not finite"):
            measure.parse_figures((CASES / "figures_nan.log").read_text(), [])


class PickCode(unittest.TestCase):
    def test_nearest_above_target(self):
        cutoffs = [167, 189, 212, 234, 264, 299, 334, 369]
        self.assertEqual(measure.pick_code(cutoffs, 249), 4)

    def test_nearest_below_target(self):
        cutoffs = [176, 199, 222, 246, 277, 314, 351, 388]
        self.assertEqual(measure.pick_code(cutoffs, 249), 3)

    def test_log_ratio_not_difference(self):
        # 200 is 49 Hz below and 310 is 61 Hz above, but 310/249 < 249/200
        cutoffs = [100, 150, 200, 310, 400, 500, 600, 700]
        self.assertEqual(measure.pick_code(cutoffs, 249), 3)
        self.assertEqual(measure.pick_code(list(reversed(cutoffs)), 249), 4)

    def test_wrong_count_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.pick_code([200, 250, 300], 249)

    def test_nonpositive_cutoff_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.pick_code([200, 250, -1, 300, 310, 320, 330, 340], 249)


class BisectCode(unittest.TestCase):
    TABLE = [167.7, 190.3, 212.6, 235.1, 264.3, 300.0, 335.6, 371.6]

    def bisect(self, table, target):
        return measure.bisect_code(lambda code: table[code], target)

    def test_agrees_with_exhaustive_pick(self):
        # targets nearer the lower and the upper code of every step, below code 0 and above code 7
        targets = [100, 167.7, 371.6, 500]
        for lower, upper in zip(self.TABLE, self.TABLE[1:]):
            middle = math.sqrt(lower * upper)
            targets += [lower * 1.01, middle * 0.999, middle * 1.001, upper * 0.99]
        for target in targets:
            with self.subTest(target=target):
                self.assertEqual(self.bisect(self.TABLE, target)[0],
                                 measure.pick_code(self.TABLE, target))

    def test_known_codes(self):
        self.assertEqual(self.bisect(self.TABLE, 249)[0], 3)
        self.assertEqual(self.bisect(self.TABLE, 251)[0], 4)
        self.assertEqual(self.bisect(self.TABLE, 50)[0], 0)
        self.assertEqual(self.bisect(self.TABLE, 900)[0], 7)

    def test_at_most_four_analyses(self):
        for target in [100, 180, 200, 249, 280, 320, 350, 900]:
            code, visited = self.bisect(self.TABLE, target)
            self.assertLessEqual(len(visited), 4)
            self.assertIn(code, visited)
        self.assertEqual(self.bisect(self.TABLE, 249)[1], [3, 5, 4])
        self.assertEqual(self.bisect(self.TABLE, 900)[1], [3, 5, 6, 7])

    def test_tie_goes_to_lower_code(self):
        table = [100, 200, 300, 400, 500, 600, 700, 800]
        self.assertEqual(self.bisect(table, math.sqrt(400 * 500))[0], 3)
        self.assertEqual(measure.pick_code(table, math.sqrt(400 * 500)), 3)

    def test_falling_table_fails(self):
        # bisection visits 3 then 5, where the table turns down
        table = [167.7, 190.3, 212.6, 235.1, 264.3, 230.0, 335.6, 371.6]
        with self.assertRaisesRegex(measure.MeasureError, "not monotonic: code 3 gives 235.1 Hz "
                                    "and code 5 gives 230 Hz"):
            self.bisect(table, 249)

    def test_reversed_table_fails(self):
        with self.assertRaisesRegex(measure.MeasureError, "not monotonic"):
            self.bisect(list(reversed(self.TABLE)), 249)

    def test_missing_code_fails(self):
        def partial(code):
            if code == 4:
                raise measure.MeasureError("no figure for code 4")
            return self.TABLE[code]
        with self.assertRaisesRegex(measure.MeasureError, "code 4"):
            measure.bisect_code(partial, 249)


def record(amplitude3, phase3=0.0, start=0.04, stop=0.15, step=20e-6):
    times, values = [], []
    for k in range(int(round((stop - start) / step)) + 1):
        t = start + k * step
        times.append(t)
        values.append(0.05 * math.sin(2 * math.pi * 50 * t)
                      + amplitude3 * math.sin(2 * math.pi * 150 * t + phase3))
    return times, values


class ThirdHarmonic(unittest.TestCase):
    def test_known_hd3(self):
        times, values = record(0.05e-2)
        self.assertAlmostEqual(measure.hd3_db(times, values, 50, 0.05, 5), 40.0, delta=0.05)
        times, values = record(0.05e-3, phase3=math.pi)
        self.assertAlmostEqual(measure.hd3_db(times, values, 50, 0.05, 5), 60.0, delta=0.05)

    def test_second_harmonic_is_not_counted(self):
        times, values = record(0.05e-3)
        values = [v + 0.01 * math.sin(2 * math.pi * 100 * t) for t, v in zip(times, values)]
        self.assertAlmostEqual(measure.hd3_db(times, values, 50, 0.05, 5), 60.0, delta=0.05)

    def test_short_record_fails(self):
        times, values = record(0.05e-2, stop=0.12)
        with self.assertRaisesRegex(measure.MeasureError, "does not cover"):
            measure.hd3_db(times, values, 50, 0.05, 5)

    def test_garbled_records_fail(self):
        for name in ("wrdata_columns.dat", "wrdata_text.dat"):
            with self.assertRaises(measure.MeasureError):
                measure.read_wrdata(CASES / name)

    def test_missing_record_fails(self):
        with self.assertRaises(OSError):
            measure.read_wrdata(CASES / "no_such_record.dat")


if __name__ == "__main__":
    unittest.main()
