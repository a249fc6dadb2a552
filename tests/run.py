#!/usr/bin/env python3
"""Runs the project's own tests and ends with one 'N passed, N failed' line."""

import pathlib
import sys
import unittest

here = pathlib.Path(__file__).resolve().parent
suite = unittest.defaultTestLoader.discover(str(here), pattern="test_*.py",
                                            top_level_dir=str(here.parent))
result = unittest.TextTestRunner(verbosity=1).run(suite)
failed = len(result.failures) + len(result.errors)
passed = result.testsRun - failed - len(result.skipped)
if result.testsRun == 0:
    print("tests: no test ran")
    sys.exit(1)
summary = f"{passed} passed, {failed} failed"
(here.parent / "build").mkdir(exist_ok=True)
(here.parent / "build" / "tests.summary").write_text(summary + "\n")
print(summary)
sys.exit(1 if failed else 0)
