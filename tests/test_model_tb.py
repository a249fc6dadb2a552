import cmath
import math
import pathlib
import re
import shutil
import subprocess
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
MODEL = ROOT / "model"
MODEL_SOURCES = [MODEL / "cenota_measure.sv", MODEL / "cenota.sv", MODEL / "cenota_tb.sv"]
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
BUTTERWORTH = [0.618, 1.618, 2.0, 1.618, 0.618]


def compile_bench(sources, folder):
    """iverilog -g2012 into folder; a missing Icarus fails the test."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise AssertionError(f"{tool} is not installed; the model tests need Icarus Verilog")
    image = pathlib.Path(folder) / "bench.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(s) for s in sources],
                            capture_output=True, text=True)
    return result, image


def run_bench(image, *plusargs):
    result = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True,
                            timeout=600)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result, figures


def error_lines(result):
    return [line for line in result.stdout.splitlines() if line.startswith("ERROR:")]


def ladder_dc_gain(gm, go):
    """DC solution of the five node equations by Gaussian elimination, vin = 1."""
    rows = [
        [-(gm + 4 * go), -gm, 0, 0, 0, -2 * gm],
        [gm, -2 * go, -gm, 0, 0, 0],
        [0, gm, -2 * go, -gm, 0, 0],
        [0, 0, gm, -2 * go, -gm, 0],
        [0, 0, 0, gm, -(gm + 2 * go), 0],
    ]
    for pivot in range(5):
        best = max(range(pivot, 5), key=lambda r: abs(rows[r][pivot]))
        rows[pivot], rows[best] = rows[best], rows[pivot]
        for r in range(5):
            if r != pivot:
                factor = rows[r][pivot] / rows[pivot][pivot]
                rows[r] = [a - factor * b for a, b in zip(rows[r], rows[pivot])]
    return rows[4][5] / rows[4][4]


def step_cutoff(times, values):
    """-3 dB point below the 10 Hz gain of a step response per volt, as the testbench takes it."""
    def gain(frequency):
        total = 0
        for n in range(1, len(values)):
            total += (values[n] - values[n - 1]) * cmath.exp(-2j * math.pi * frequency * times[n])
        return abs(total)

    target = gain(10.0) * 10 ** (-3 / 20)
    low = 10.0
    while gain(low * 1.1) >= target:
        low *= 1.1
        if low > 1e4:
            raise AssertionError("no -3 dB point")
    high = low * 1.1
    while high / low > 1 + 1e-7:
        middle = math.sqrt(low * high)
        if gain(middle) < target:
            high = middle
        else:
            low = middle
    return math.sqrt(low * high)


class Measurements(unittest.TestCase):
    """Known answers for the functions of model/cenota_measure.sv."""

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory(prefix="measuretb")
        result, cls.image = compile_bench([MODEL / "cenota_measure.sv",
                                           CASES / "cenota_measure_tb.sv"], cls.folder.name)
        if result.returncode != 0:
            raise AssertionError(result.stdout + result.stderr)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def case(self, name, refused=0):
        result, figures = run_bench(self.image, f"+case={name}")
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertEqual(figures.get("refused"), refused, result.stdout)
        self.assertEqual(len(error_lines(result)), refused, result.stdout)
        return figures

    def test_tone_amplitudes(self):
        # 0.3 V at 50 Hz, 0.02 V at 150 Hz with a phase, 0.1 V of offset, nothing at 100 Hz
        figures = self.case("tone")
        self.assertAlmostEqual(figures["tone_50_v"], 0.3, delta=1e-9)
        self.assertAlmostEqual(figures["tone_150_v"], 0.02, delta=1e-9)
        self.assertLess(figures["tone_100_v"], 1e-9)

    def test_partial_periods_refused(self):
        figures = self.case("tone_partial", refused=1)
        self.assertTrue(math.isnan(figures["tone_50_v"]))

    def test_nan_sample_refused(self):
        figures = self.case("tone_nan", refused=1)
        self.assertTrue(math.isnan(figures["tone_50_v"]))

    def test_first_order_corner(self):
        # 100 Hz corner: 3 dB below the 10 Hz gain sits at 100 * sqrt(1.01 * 10**0.3 - 1)
        figures = self.case("rc_step")
        expected = 100 * math.sqrt(1.01 * 10 ** 0.3 - 1)
        self.assertAlmostEqual(figures["fc_hz"], expected, delta=0.001 * expected)
        self.assertAlmostEqual(figures["fc_negative_hz"], expected, delta=0.001 * expected)
        self.assertAlmostEqual(figures["gain_10_hz"], 1 / math.sqrt(1.01), delta=1e-4)
        self.assertAlmostEqual(figures["gain_100_hz"], 1 / math.sqrt(2), delta=1e-4)

    def test_unsettled_step_refused(self):
        figures = self.case("rc_unsettled", refused=1)
        self.assertTrue(math.isnan(figures["fc_hz"]))

    def test_zero_step_refused(self):
        figures = self.case("rc_zero_step", refused=1)
        self.assertTrue(math.isnan(figures["fc_hz"]))

    def test_butterworth_ladder(self):
        # g = 0.618 1.618 2 1.618 0.618 at 250 Hz: 0 dB at DC, 1/sqrt(2) at 250 Hz, 1/sqrt(1 + 4**10)
        # at 1 kHz, and 3 dB below the 10 Hz gain at 250 * (10**0.3 - 1)**0.1
        figures = self.case("ladder")
        self.assertAlmostEqual(figures["gain_0_hz"], 1.0, delta=1e-9)
        self.assertAlmostEqual(figures["gain_250_hz"], 1 / math.sqrt(2), delta=1e-3)
        self.assertAlmostEqual(figures["gain_1000_hz"], 1 / math.sqrt(1 + 4 ** 10), delta=1e-5)
        expected = 250 * (10 ** 0.3 * (1 + 0.04 ** 10) - 1) ** 0.1
        self.assertAlmostEqual(figures["fc_hz"], expected, delta=0.001 * expected)

    def test_ladder_output_conductance(self):
        # Go at a thousandth of Gm lowers the DC gain by about 0.6%
        figures = self.case("ladder")
        expected = ladder_dc_gain(16.7e-9, 16.7e-12)
        self.assertAlmostEqual(expected, 1 - 6e-3, delta=1e-4)
        self.assertAlmostEqual(figures["gain_0_hz_go"], expected, delta=1e-9)

    def test_garbled_ladder_refused(self):
        figures = self.case("ladder_garbled", refused=2)
        self.assertTrue(math.isnan(figures["fc_negative_c_hz"]))
        self.assertTrue(math.isnan(figures["fc_nan_gm_hz"]))

    def test_first_crossing_not_deepest(self):
        figures = self.case("first_below")
        self.assertEqual(figures["deep_dip_first"], 1)
        self.assertEqual(figures["shallow_dip_first"], 1)
        self.assertEqual(figures["none_below"], -1)

    def test_worst_error_in_either_order(self):
        figures = self.case("worst", refused=1)
        self.assertAlmostEqual(figures["worst_low_last"], -0.03, delta=1e-12)
        self.assertAlmostEqual(figures["worst_low_first"], -0.03, delta=1e-12)
        self.assertAlmostEqual(figures["worst_high_first"], 0.03, delta=1e-12)
        self.assertAlmostEqual(figures["worst_high_last"], 0.03, delta=1e-12)
        self.assertTrue(math.isnan(figures["worst_mismatch"]))

    def test_rising_sequence(self):
        figures = self.case("rises")
        self.assertEqual(figures["rises_up"], 1)
        self.assertEqual(figures["rises_down"], 0)
        self.assertEqual(figures["rises_dip_last"], 0)
        self.assertEqual(figures["rises_dip_first"], 0)
        self.assertEqual(figures["rises_flat"], 0)

    def test_unknown_case_prints_nothing(self):
        result, figures = run_bench(self.image, "+case=nothing")
        self.assertIn("no case nothing", result.stdout)
        self.assertEqual(set(figures), {"refused"})


class ModelBench(unittest.TestCase):
    """model/cenota_tb.sv on the nominal parameters, one whole default run."""

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory(prefix="modeltb")
        folder = pathlib.Path(cls.folder.name)
        result, cls.image = compile_bench([CASES / "cenota_params_nominal.sv"] + MODEL_SOURCES,
                                          folder)
        if result.returncode != 0:
            raise AssertionError(result.stdout + result.stderr)
        cls.steps = folder / "steps.dat"
        cls.spectrum = folder / "spectrum.dat"
        cls.result, cls.figures = run_bench(cls.image, f"+steps={cls.steps}",
                                            f"+spectrum={cls.spectrum}")

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def test_passes(self):
        self.assertEqual(self.result.returncode, 0, self.result.stdout + self.result.stderr)
        self.assertEqual(self.result.stdout.splitlines()[-1], "cenota_tb: PASS")

    def test_only_the_error_cases_report(self):
        # gm(8), a3(-1), code1 at X and code2 at Z, each once
        self.assertEqual(self.figures["errors_flagged"], 4)
        self.assertEqual(len(error_lines(self.result)), 4, self.result.stdout)
        self.assertEqual(self.figures["measurements_refused"], 0)

    def test_cutoffs_follow_gm(self):
        # the capacitors put 250 Hz at 16.7 nS, and Go at 1e-11 S moves the cutoff by about 0.1%
        for code in range(8):
            gm = 11.2e-9 * 1.121 ** code
            expected = 250 * gm / 16.7e-9 * (10 ** 0.3 - 1) ** 0.1
            self.assertAlmostEqual(self.figures[f"fc_params_code{code}_hz"], expected,
                                   delta=0.002 * expected)
            self.assertAlmostEqual(self.figures[f"fc_model_code{code}_hz"], expected,
                                   delta=0.002 * expected)

    def test_distortion_figures(self):
        for name in ("im3_40_db", "im3_100_db", "hd3_db"):
            self.assertTrue(30 < self.figures[name] < 100, name)
        for name in ("im3_40_rise_db", "im3_100_rise_db", "hd3_rise_db"):
            self.assertAlmostEqual(self.figures[name], 12.0, delta=1.0)

    def test_enable_holds_and_resumes(self):
        # en falls where the 50 mV tone, at unity gain, is past 80% of its crest
        held = abs(self.figures["en_held_v"])
        self.assertTrue(0.038 < held <= 0.0501, held)
        self.assertEqual(self.figures["en_hold_drift_v"], 0.0)
        self.assertGreater(self.figures["en_resume_step_v"], 0.0)
        self.assertLess(self.figures["en_resume_step_v"], 0.05 * held)
        self.assertLess(abs(self.figures["en_recovery_error_pct"]), 0.01)

    def test_step_file_gives_the_same_cutoff(self):
        records = {}
        lines = self.steps.read_text().splitlines()
        self.assertEqual(lines[0], "# code time_s vout_per_volt")
        for line in lines[1:]:
            code, time, value = line.split()
            records.setdefault(int(code), ([], []))
            records[int(code)][0].append(float(time))
            records[int(code)][1].append(float(value))
        self.assertEqual(sorted(records), list(range(8)))
        for code in (0, 7):
            times, values = records[code]
            self.assertEqual(times[0], 0.0)
            self.assertAlmostEqual(times[1] - times[0], 20e-6, delta=1e-12)
            self.assertAlmostEqual(values[-1], 1.0, delta=0.01)
            fc = step_cutoff(times, values)
            self.assertAlmostEqual(fc, self.figures[f"fc_model_code{code}_hz"], delta=1e-4 * fc)

    def test_spectrum_file(self):
        lines = self.spectrum.read_text().splitlines()
        self.assertEqual(lines[0], "# frequency_hz amplitude_v")
        spectrum = {float(f): float(a) for f, a in (line.split() for line in lines[1:])}
        self.assertEqual(len(spectrum), 50)
        self.assertAlmostEqual(spectrum[60.0], 0.05, delta=0.002)
        self.assertAlmostEqual(spectrum[80.0], 0.05, delta=0.002)
        self.assertAlmostEqual(20 * math.log10(spectrum[60.0] / spectrum[40.0]),
                               self.figures["im3_40_db"], delta=0.01)


class BrokenRuns(unittest.TestCase):
    """Runs that must fail, each with the cause in its output."""

    def build(self, parameters):
        folder = tempfile.TemporaryDirectory(prefix="modeltb")
        self.addCleanup(folder.cleanup)
        return compile_bench([parameters] + MODEL_SOURCES, folder.name)

    def test_garbled_parameters_fail(self):
        result, image = self.build(CASES / "cenota_params_garbled.sv")
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        result, _ = run_bench(image)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("parameter GM_2 = nan is out of range", result.stdout)
        self.assertIn("parameter C3 = -2.1263e-11 is out of range", result.stdout)
        self.assertIn("cenota_tb: FAIL 1 checks", result.stdout)

    def test_missing_parameter_fails_to_compile(self):
        result, _ = self.build(CASES / "cenota_params_missing.sv")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("A3_5", result.stdout + result.stderr)

    def test_empty_parameter_file_fails_to_compile(self):
        result, _ = self.build(CASES / "cenota_params_empty.sv")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("syntax error", result.stdout + result.stderr)

    def test_unwritable_step_file_fails(self):
        result, image = self.build(CASES / "cenota_params_nominal.sv")
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        result, figures = run_bench(image, "+steps=/nonexistent/folder/steps.dat")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("cannot write the step file", result.stdout)
        self.assertIn("cenota_tb: FAIL 1 checks", result.stdout)
        self.assertNotIn("fc_model_code0_hz", figures)

    def test_model_that_clears_its_nodes_fails(self):
        # a copy of the model with the planted bug of tests/cases/model_clears_nodes.patch
        if shutil.which("patch") is None:
            raise AssertionError("patch is not installed")
        folder = tempfile.TemporaryDirectory(prefix="modelbug")
        self.addCleanup(folder.cleanup)
        copy = pathlib.Path(folder.name) / "cenota.sv"
        shutil.copy(MODEL / "cenota.sv", copy)
        bug = CASES / "model_clears_nodes.patch"
        applied = subprocess.run(["patch", "--forward", str(copy), str(bug)], capture_output=True,
                                 text=True)
        self.assertEqual(applied.returncode, 0, applied.stdout + applied.stderr)
        self.assertNotEqual(copy.read_text(), (MODEL / "cenota.sv").read_text())

        sources = [CASES / "cenota_params_nominal.sv", MODEL / "cenota_measure.sv", copy,
                   MODEL / "cenota_tb.sv"]
        result, image = compile_bench(sources, folder.name)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        result, figures = run_bench(image)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("check failed: output held within 1 uV while en is low", result.stdout)
        self.assertIn("check failed: output starts from the held value when en rises", result.stdout)
        self.assertIn("cenota_tb: FAIL 2 checks", result.stdout)
        self.assertAlmostEqual(figures["en_hold_drift_v"], abs(figures["en_held_v"]), delta=1e-12)

    def test_code_out_of_range_fails(self):
        result, image = self.build(CASES / "cenota_params_nominal.sv")
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        result, _ = run_bench(image, "+code=9")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("+code=9 is not a code", result.stdout)


if __name__ == "__main__":
    unittest.main()
