import os
import pathlib
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = pathlib.Path(PDK_ROOT) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


def run_trim(kind, gnom, vdd="3.3", temp="27", netlist=None, cells="standin_cells.spice.in"):
    """trim.py on the behavioural stand-in ladder, as signoff would call it."""
    folder = pathlib.Path(tempfile.mkdtemp(prefix="trimtest"))
    header = folder / "header.spice"
    header.write_text(f".lib {MODELS}/cornerCAP.lib cap_typ\n.temp {temp}\n.param vdd={vdd}\n")
    if netlist is None:
        netlist = folder / "cells.spice"
        netlist.write_text((CASES / cells).read_text().replace("GNOM", gnom))
    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_DIR=str(folder), SIGNOFF_VDD=vdd, SIGNOFF_TEMP=temp)
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "trim.py"), kind],
                            env=environment, capture_output=True, text=True, cwd=ROOT)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result, figures


def newest_run():
    return max(pathlib.Path(tempfile.gettempdir()).glob("trimtest*"), key=lambda p: p.stat().st_mtime)


def analyses(kind):
    """Analyses in the newest run's log; each computes one ladder operating point."""
    return (newest_run() / f"{kind}.log").read_text().count("Doing analysis at TEMP")


class TrimSearch(unittest.TestCase):
    def test_picks_code_above_target(self):
        # the ladder's capacitors are sized for 16.68 nS at 1.0 times nominal and 250 Hz:
        # code 3 gives about 234 Hz and code 4 about 264 Hz, and 264 is nearer 249 in log ratio
        result, figures = run_trim("trim", "16.68n")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(figures["code"], 4)
        self.assertAlmostEqual(figures["cutoff_hz"], 250 * 1.057, delta=0.02 * 264)
        self.assertAlmostEqual(figures["gain_db"], 0.0, delta=0.1)
        self.assertGreater(figures["atten_db"], 50)

    def test_picks_code_below_target(self):
        # 17.5 nS: code 3 gives about 246 Hz and code 4 about 277 Hz
        result, figures = run_trim("trim", "17.5n")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(figures["code"], 3)
        self.assertAlmostEqual(figures["cutoff_hz"], 250 * 17.5 / 16.68 * 0.938, delta=0.02 * 246)

    def test_conditions_follow_signoff(self):
        # the stand-in has no supply or temperature dependence, so only the op moves
        result, figures = run_trim("psrr", "16.68n", vdd="3.0", temp="0")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(figures["code"], 4)
        self.assertIn("psrr_db", figures)
        self.assertLess(figures["cm_err_mv"], 20)

    def test_same_code_at_every_measured_supply(self):
        # the search runs at 3.3 V whatever supply signoff gives; this stand-in's Gm also follows
        # the input common mode, which reaches the ladder through Gin only
        for vdd in ("3.0", "3.6"):
            result, figures = run_trim("trim", "16.68n", vdd=vdd, cells="standin_cm_cells.spice.in")
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertEqual(figures["code"], 4, f"search at {vdd} V measured supply")

    def test_target_below_code_0(self):
        # 40 nS puts code 0 at about 400 Hz
        result, figures = run_trim("trim", "40n")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(figures["code"], 0)

    def test_target_above_code_7(self):
        # 8 nS puts code 7 at about 177 Hz, the longest search
        result, figures = run_trim("trim", "8n")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(figures["code"], 7)
        self.assertEqual(analyses("trim"), 5)

    def test_operating_points_per_run(self):
        for kind, most in (("trim", 5), ("noise", 5), ("psrr", 6), ("distortion", 5)):
            with self.subTest(kind=kind):
                result, figures = run_trim(kind, "8n")
                self.assertEqual(result.returncode, 0, result.stderr)
                self.assertLessEqual(analyses(kind), most)
                self.assertLess(figures["cm_err_mv"], 20)

    def test_curve_files(self):
        # the noise analysis stops at the last point of its 20 a decade below 250 Hz
        for kind, name, columns, first, last in (("trim", "response.dat", ["frequency", "gain"], 1, 10e3),
                                                  ("noise", "noise.dat", ["frequency", "inoise_spectrum"],
                                                   0.5, 0.5 * 10 ** (53 / 20))):
            with self.subTest(kind=kind):
                result, _ = run_trim(kind, "16.68n")
                self.assertEqual(result.returncode, 0, result.stderr)
                lines = [line.split() for line in (newest_run() / name).read_text().splitlines()]
                self.assertEqual(lines[0], columns)
                self.assertTrue(all(len(line) == 2 for line in lines[1:]))
                self.assertAlmostEqual(float(lines[1][0]), first)
                self.assertAlmostEqual(float(lines[-1][0]), last, delta=1e-6 * last)

    def test_missing_environment_fails(self):
        environment = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
        result = subprocess.run([sys.executable, str(ROOT / "benches" / "trim.py"), "trim"],
                                env=environment, capture_output=True, text=True, cwd=ROOT)
        self.assertEqual(result.returncode, 2)
        self.assertIn("not set", result.stderr)

    def test_broken_netlist_fails(self):
        result, figures = run_trim("trim", "16.68n", netlist=CASES / "figures_good.log")
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(figures, {})


if __name__ == "__main__":
    unittest.main()
