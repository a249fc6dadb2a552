import pathlib
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "layout"))
import merge_fingers  # noqa: E402


def devices(lines):
    return {line.split()[0]: line for line in lines if line.startswith("X")}


class MergeFingers(unittest.TestCase):
    def setUp(self):
        self.merged = merge_fingers.merge((CASES / "extracted_fingers.spice").read_text().splitlines())
        self.devices = devices(self.merged)

    def test_parallel_fingers_become_one_device(self):
        self.assertEqual(sorted(self.devices), ["X0", "X4", "X5"])
        self.assertIn(" w=12u l=10u ng=3 ", self.devices["X0"])
        self.assertIn(" w=0.6u l=84u ng=2 ", self.devices["X4"])
        self.assertIn(" w=1u l=1u ng=1 ", self.devices["X5"])

    def test_areas_follow_the_terminals(self):
        # X1 is drawn with drain and source swapped, so its as belongs to the merged drain
        self.assertIn(" ad=2.28e-12 as=1.5e-12 pd=1.314e-05 ps=9e-06 ", self.devices["X0"])

    def test_dummy_is_dropped_and_capacitors_kept(self):
        self.assertNotIn("X3", self.devices)
        self.assertIn("Cw0 a vss 1.5e-15", self.merged)
        self.assertEqual(self.merged[-1], ".ends cell")

    def test_terminals_and_model_kept(self):
        self.assertTrue(self.devices["X0"].startswith("X0 a g vss vss sg13_hv_nmos "))
        self.assertTrue(self.devices["X5"].startswith("X5 b vdd a vdd sg13_hv_pmos "))
        self.assertTrue(self.devices["X0"].endswith(" pre_layout=0"))

    def test_garbled_device_fails(self):
        with self.assertRaisesRegex(merge_fingers.NetlistError, "unparsed device line"):
            merge_fingers.merge(["X0 a g vss sg13_hv_nmos w=4u l=10u"])

    def test_missing_size_fails(self):
        with self.assertRaisesRegex(merge_fingers.NetlistError, "X0 has no ad"):
            merge_fingers.merge(["X0 a g vss vss sg13_hv_nmos w=4u l=10u as=1p pd=1u ps=1u"])

    def test_multiplier_fails(self):
        with self.assertRaisesRegex(merge_fingers.NetlistError, "not a single finger"):
            merge_fingers.merge(["X0 a g vss vss sg13_hv_nmos ad=1p as=1p pd=1u ps=1u w=4u l=10u m=2"])

    def test_missing_file_fails(self):
        folder = pathlib.Path(tempfile.mkdtemp(prefix="merge"))
        result = subprocess.run([sys.executable, str(ROOT / "layout" / "merge_fingers.py"),
                                 str(folder / "none.spice"), str(folder / "out.spice")],
                                capture_output=True, text=True)
        self.assertEqual(result.returncode, 1)
        self.assertFalse((folder / "out.spice").exists())

    def test_file_without_subcircuit_fails(self):
        folder = pathlib.Path(tempfile.mkdtemp(prefix="merge"))
        result = subprocess.run([sys.executable, str(ROOT / "layout" / "merge_fingers.py"),
                                 str(CASES / "figures_good.log"), str(folder / "out.spice")],
                                capture_output=True, text=True)
        self.assertEqual(result.returncode, 1)
        self.assertIn("no subcircuit", result.stderr)


if __name__ == "__main__":
    unittest.main()
