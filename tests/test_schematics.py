import os
import pathlib
import subprocess
import tempfile
import unittest

from tests.record_leaf_devices import LEAVES, ROOT, leaf_lines, read_record

XSCHEMRC = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "xschem" / "xschemrc"


class Schematics(unittest.TestCase):
    def test_leaves_netlist_to_the_recorded_devices(self):
        record = read_record()
        self.assertEqual(sorted(record), sorted(LEAVES))
        folder = pathlib.Path(tempfile.mkdtemp(prefix="schematics"))

        # without this folder some xschem runs exit with no netlist
        (pathlib.Path.home() / ".xschem").mkdir(exist_ok=True)
        for leaf in LEAVES:
            with self.subTest(leaf=leaf):
                subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(XSCHEMRC),
                                "--tcl", "set top_is_subckt 1; set undo_type memory",
                                "-o", str(folder), str(ROOT / "xschem" / f"{leaf}.sch")],
                               check=True, capture_output=True)
                netlist = (folder / f"{leaf}.spice").read_text()
                self.assertNotIn("IS MISSING", netlist)
                self.assertEqual(leaf_lines(netlist), record[leaf],
                                 f"xschem/{leaf}.sch no longer netlists to its devices in "
                                 "tests/cases/leaf_devices.txt")


if __name__ == "__main__":
    unittest.main()
