#!/usr/bin/env python3
"""Tone amplitude after en has been low for 2 ms, against its value before, from enable.dat."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402

TONE_HZ = 50.0
BEFORE = (20e-3, 40e-3)  # the period before en falls at 40 ms
AFTER = (62e-3, 82e-3)  # the period from 20 ms after en rises at 42 ms


def amplitude_change_pct(times, values):
    before = measure.tone(times, values, TONE_HZ, *BEFORE)
    after = measure.tone(times, values, TONE_HZ, *AFTER)
    if before <= 0:
        raise measure.MeasureError("no tone before en falls")
    return before, after, 100 * abs(after / before - 1)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("enable.py: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        times, values = measure.read_wrdata(pathlib.Path(folder) / "enable.dat")
        before, after, change = amplitude_change_pct(times, values)
    except (OSError, measure.MeasureError) as error:
        print(f"enable.py: {error}", file=sys.stderr)
        return 1
    print(f"tone_before_mv = {1000 * before:.6g}")
    print(f"tone_after_mv = {1000 * after:.6g}")
    print(f"amplitude_change_pct = {change:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
