import math
import os
import pathlib
import tempfile
import unittest

from tests.decks import run_deck

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = pathlib.Path(PDK_ROOT) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


def run_cmloop(cells):
    """benches/cmloop.sp on the node fixture with a behavioural OTA and bias block, at 3.3 V and
    27 C. The kit diodes on the bias block's unused outputs go as well, because the test loads no
    MOS models."""
    folder = pathlib.Path(tempfile.mkdtemp(prefix="cmlooptest"))
    fixture = (ROOT / "benches" / "node_fixture.spice").read_text()
    for include in (".include ../spice/cenota_ota.spice", ".include ../build/xschem/cenota_bias.spice"):
        if include not in fixture:
            raise AssertionError(f"node fixture has no line {include}")
    fixture = fixture.replace(".include ../spice/cenota_ota.spice",
                              f".lib {MODELS}/cornerCAP.lib cap_typ\n.include {cells}\n"
                              ".param vdd=3.3 code=3\n.temp 27")
    fixture = fixture.replace(".include ../build/xschem/cenota_bias.spice",
                              f".include {CASES / 'standin_loop_bias.spice'}")
    fixture = "\n".join(line for line in fixture.splitlines() if not line.startswith("xload"))
    (folder / "node_fixture.spice").write_text(fixture)
    (folder / "cmloop.sp").write_text((ROOT / "benches" / "cmloop.sp").read_text())
    return run_deck(folder, "cmloop.sp")


class CommonModeLoop(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.result, cls.figures = run_cmloop(CASES / "standin_loop_cells.spice")

    def test_runs(self):
        self.assertEqual(self.result.returncode, 0, self.result.stdout[-2000:])

    def test_node1_unity_gain(self):
        # four OTAs of 20 nS into 1.05 pF of node and 4 pF of sense inputs per side:
        # T = 80 nS / (2 pi f 5.05 pF), unity at 2.52 kHz; a voltage injection alone never crosses
        self.assertAlmostEqual(self.figures["ugf_node1_hz"], 80e-9 / (2 * math.pi * 5.05e-12), delta=250)

    def test_node5_unity_gain(self):
        # two OTAs into 1.05 pF, the 0.5 pF load and 2 pF of sense inputs
        self.assertAlmostEqual(self.figures["ugf_node5_hz"], 40e-9 / (2 * math.pi * 3.55e-12), delta=180)

    def test_one_pole_margin(self):
        self.assertAlmostEqual(self.figures["pm_node1_deg"], 90, delta=3)
        self.assertAlmostEqual(self.figures["pm_deg"], min(self.figures["pm_node1_deg"],
                                                           self.figures["pm_node5_deg"]))


class WorstNode(unittest.TestCase):
    def test_node1_worse(self):
        result, figures = run_cmloop(CASES / "standin_loop_pole_cells.spice")
        self.assertEqual(result.returncode, 0, result.stdout[-2000:])
        self.assertLess(figures["pm_node1_deg"], figures["pm_node5_deg"] - 5)
        self.assertEqual(figures["pm_deg"], figures["pm_node1_deg"])

    def test_node5_worse(self):
        result, figures = run_cmloop(CASES / "standin_loop_zero_cells.spice")
        self.assertEqual(result.returncode, 0, result.stdout[-2000:])
        self.assertLess(figures["pm_node5_deg"], figures["pm_node1_deg"] - 5)
        self.assertEqual(figures["pm_deg"], figures["pm_node5_deg"])


if __name__ == "__main__":
    unittest.main()
