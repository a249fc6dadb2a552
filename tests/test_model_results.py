import pathlib
import shutil
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
import model_results  # noqa: E402

MODEL = {"im3_40_db": 70.2, "im3_100_db": 61.9}
RECORDS = {"im3_40_50mvpp_db": 82.3, "im3_100_50mvpp_db": 74.0}


class TwoToneSection(unittest.TestCase):
    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp(prefix="modelresultstest"))

    def tearDown(self):
        shutil.rmtree(self.folder)

    def write(self, lines, commit="abc1234"):
        (self.folder / "two_tone.log").write_text("\n".join(lines) + "\n")
        if commit is not None:
            (self.folder / "two_tone.commit").write_text(commit + "\n")

    def section(self):
        return "\n".join(model_results.two_tone_section(self.folder, 4, MODEL, RECORDS, "records.log"))

    def test_rows_and_largest_difference(self):
        # 66.2 lies 4.0 dB under 70.2, and 79.0 lies 5.0 dB over 74.0
        self.write(["code = 4", "im3_40_100mvpp_db = 66.2", "im3_100_100mvpp_db = 62.4",
                    "im3_40_50mvpp_db = 82.0", "im3_100_50mvpp_db = 79.0"])
        text = self.section()
        self.assertIn("| 100 | extracted OTA, code 4 | 66.2 | 62.4 |", text)
        self.assertIn("| 50 | model, code 4 | 82.3 | 74.0 |", text)
        self.assertIn("commit abc1234", text)
        self.assertIn("at most 5.0 dB", text)

    def test_worst_in_the_other_order(self):
        self.write(["code = 4", "im3_40_100mvpp_db = 65.2", "im3_100_100mvpp_db = 62.4",
                    "im3_40_50mvpp_db = 82.0", "im3_100_50mvpp_db = 75.0"])
        self.assertIn("at most 5.0 dB", self.section())

    def test_no_run_is_said(self):
        self.assertIn("No transistor two-tone run", self.section())

    def test_missing_figure_fails(self):
        self.write(["code = 4", "im3_40_100mvpp_db = 66.2", "im3_100_100mvpp_db = 62.4"])
        with self.assertRaisesRegex(model_results.RecordError, "im3_40_50mvpp_db"):
            self.section()

    def test_garbled_figure_fails(self):
        self.write(["code = 4", "im3_40_100mvpp_db = 6x.2"])
        with self.assertRaisesRegex(model_results.RecordError, "not a number"):
            self.section()

    def test_missing_commit_fails(self):
        self.write(["code = 4"], commit=None)
        with self.assertRaisesRegex(model_results.RecordError, "two_tone.commit"):
            self.section()


class Arguments(unittest.TestCase):
    def test_empty_model_commit_fails(self):
        self.assertEqual(model_results.main(["model_results.py", "--model-commit", "", "a", "b"]), 2)

    def test_missing_records_fail(self):
        folder = pathlib.Path(tempfile.mkdtemp(prefix="modelresultstest"))
        try:
            self.assertEqual(model_results.main(["model_results.py", "--model-commit", "abc1234",
                                                 str(folder), str(folder / "out.md")]), 1)
            self.assertFalse((folder / "out.md").exists())
        finally:
            shutil.rmtree(folder)


if __name__ == "__main__":
    unittest.main()
