"""Runs a bench deck in ngspice for the tests and reads the figures it prints."""

import os
import subprocess
import sys


def run_deck(folder, deck):
    """ngspice -b on deck in folder; the result and the figures printed as 'name = number'."""
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, separator, value = line.partition(" = ")
        if separator and name.replace("_", "").isalnum():
            try:
                figures[name] = float(value)
            except ValueError:
                pass
    return result, figures


def run_post(script, folder):
    """A bench's post script on a run folder; the result and the figures printed as 'name = number'."""
    result = subprocess.run([sys.executable, str(script)],
                            env=dict(os.environ, SIGNOFF_DIR=str(folder)),
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, separator, value = line.partition(" = ")
        if separator:
            figures[name] = float(value)
    return result, figures
