import pathlib
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
LEAVES = ["buffer", "outstage", "array", "cmfb", "bias"]


class Schematics(unittest.TestCase):
    def test_generators_reproduce_committed_leaves(self):
        folder = pathlib.Path(tempfile.mkdtemp(prefix="schematics"))
        for leaf in LEAVES:
            with self.subTest(leaf=leaf):
                target = folder / f"cenota_{leaf}.sch"
                subprocess.run([sys.executable, str(ROOT / "xschem" / "generators" / f"{leaf}.py"),
                                str(target)], check=True)
                committed = (ROOT / "xschem" / f"cenota_{leaf}.sch").read_text()
                self.assertEqual(target.read_text(), committed,
                                 f"xschem/cenota_{leaf}.sch differs from its generator's output")


if __name__ == "__main__":
    unittest.main()
