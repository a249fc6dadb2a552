#!/usr/bin/env python3
"""Writes doc/model-results.md from the model records that `make model-records` leaves."""

import pathlib
import re
import subprocess
import sys

CORNERS = ["tt", "ss", "ff"]
CODES = range(8)
LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$")
LEVELS = [20, 50, 100, 200, 400]
TWO_TONE_LEVELS = [100, 50]  # mVpp a tone in the transistor run


class RecordError(Exception):
    pass


def figures(path):
    if not path.is_file():
        raise RecordError(f"missing record {path}")
    values = {}
    for line in path.read_text().splitlines():
        match = LINE.match(line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise RecordError(f"{path}: not a number: {line!r}") from None
    return values


def need(values, name, path):
    if name not in values:
        raise RecordError(f"{path} has no {name}")
    return values[name]


def commit():
    root = pathlib.Path(__file__).resolve().parent.parent
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root,
                          capture_output=True, text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                           capture_output=True, text=True).stdout.strip()
    return head + (" with uncommitted changes" if dirty else "")


def corner_section(folder, corner):
    bench_path = folder / corner / "bench.log"
    testbench_path = folder / corner / "model_tb.log"
    records_path = folder / corner / "records.log"
    bench = figures(bench_path)
    testbench = figures(testbench_path)
    records = figures(records_path)
    if "cenota_tb: PASS" not in testbench_path.read_text():
        raise RecordError(f"{testbench_path}: the testbench did not pass")
    if "cenota_tb: PASS" not in records_path.read_text():
        raise RecordError(f"{records_path}: the records run did not pass")

    code = int(need(bench, "tone_code", bench_path))
    lines = [f"## {corner}", ""]
    lines.append(f"The transistor cutoffs and the model's agree within "
                 f"{need(bench, 'cutoff_error_pct', bench_path):.2f}% (worst at code "
                 f"{int(need(bench, 'worst_code', bench_path))}), against the 5% of the "
                 "specification.")
    lines += ["", "| Code | Transistor fc (Hz) | Model fc (Hz) | Difference | Gm (nS) | a3 (1/V2) |",
              "|---|---|---|---|---|---|"]
    for c in CODES:
        transistor = need(bench, f"fc{c}_transistor_hz", bench_path)
        model = need(bench, f"fc{c}_model_hz", bench_path)
        lines.append(f"| {c} | {transistor:.1f} | {model:.1f} | {100 * (model / transistor - 1):+.2f}% "
                     f"| {need(bench, f'gm{c}_ns', bench_path):.3f} "
                     f"| {need(bench, f'a3_{c}_per_v2', bench_path):.3f} |")
    capacitances = ", ".join(f"C{n} {need(bench, f'c{n}_pf', bench_path):.3f} pF" for n in range(1, 6))
    lines += ["", f"Node capacitances (differential, banks with their loads and the OTA pins): "
              f"{capacitances}. One OTA adds {need(bench, 'cin_ff', bench_path):.1f} fF at each "
              f"input pair and {need(bench, 'cout_ff', bench_path):.1f} fF at its output pair, "
              f"and Go is {need(bench, 'go_ps', bench_path):.3f} pS.", ""]

    worst = need(testbench, "fc_error_worst_pct", testbench_path)
    lines.append(f"At code {code} the testbench gives IM3 of "
                 f"{need(testbench, 'im3_40_db', testbench_path):.1f} dB at 40 Hz and "
                 f"{need(testbench, 'im3_100_db', testbench_path):.1f} dB at 100 Hz (60 Hz and "
                 "80 Hz tones of 100 mVpp each), and HD3 of "
                 f"{need(testbench, 'hd3_db', testbench_path):.1f} dB at 50 Hz and 100 mVpp. "
                 f"The model's cutoffs follow the ones its parameters imply within {abs(worst):.4f}%.")
    lines += ["", "| Drive (mVpp) | IM3 at 40 Hz (dB) | IM3 at 100 Hz (dB) | HD3 at 50 Hz (dB) |",
              "|---|---|---|---|"]
    for level in LEVELS:
        lines.append(f"| {level} | {need(records, f'im3_40_{level}mvpp_db', records_path):.1f} "
                     f"| {need(records, f'im3_100_{level}mvpp_db', records_path):.1f} "
                     f"| {need(records, f'hd3_{level}mvpp_db', records_path):.1f} |")
    if corner == "tt":
        lines += [""] + two_tone_section(folder / corner, code, testbench, records, records_path)
    return lines + [""]


def two_tone_section(folder, code, testbench, records, records_path):
    """The transistor two-tone run of `make two-tone` beside the model's figures, when there is one."""
    path = folder / "two_tone.log"
    commit_path = folder / "two_tone.commit"
    if not path.is_file():
        return ["No transistor two-tone run is recorded here yet (`make two-tone`)."]
    if not commit_path.is_file():
        raise RecordError(f"{path} has no {commit_path.name} beside it")
    transistor = figures(path)
    run_commit = commit_path.read_text().strip() or "unknown"
    trimmed = int(need(transistor, "code", path))
    model = {100: (need(testbench, "im3_40_db", "the testbench log"),
                   need(testbench, "im3_100_db", "the testbench log")),
             50: (need(records, "im3_40_50mvpp_db", records_path),
                  need(records, "im3_100_50mvpp_db", records_path))}
    rows = ["| Drive a tone (mVpp) | Run | IM3 at 40 Hz (dB) | IM3 at 100 Hz (dB) |",
            "|---|---|---|---|"]
    worst = 0.0
    for level in TWO_TONE_LEVELS:
        measured = (need(transistor, f"im3_40_{level}mvpp_db", path),
                    need(transistor, f"im3_100_{level}mvpp_db", path))
        rows.append(f"| {level} | model, code {code} | {model[level][0]:.1f} | {model[level][1]:.1f} |")
        rows.append(f"| {level} | extracted OTA, code {trimmed} | {measured[0]:.1f} | {measured[1]:.1f} |")
        worst = max(worst, *(abs(a - b) for a, b in zip(measured, model[level])))
    text = (f"The same two-tone test on transistors is `make two-tone` on commit {run_commit} "
            "(benches/tone_runs.toml, bench two_tone, corner tt): the whole ladder with the "
            "extracted OTA and the schematic bias block, at the code that the trim search picks, "
            f"code {trimmed}. Each tone level is a transient of its own from rest, 50 ms of "
            "settling and then two periods of 20 Hz, with no ripple on the supply because 100 Hz is "
            "the upper product. The 50 mVpp tones sum to the 100 mVpp full scale. Model and "
            f"transistors differ by at most {worst:.1f} dB.")
    return [text, ""] + rows


def main(argv):
    # `make two-tone` writes the file again later and passes the model run's commit on
    model_commit = None
    if len(argv) == 5 and argv[1] == "--model-commit":
        model_commit, argv = argv[2], argv[:1] + argv[3:]
    if len(argv) != 3 or model_commit == "":
        print("usage: model_results.py [--model-commit COMMIT] RECORD_FOLDER OUTPUT", file=sys.stderr)
        return 2
    folder, output = pathlib.Path(argv[1]), pathlib.Path(argv[2])
    try:
        sections = [line for corner in CORNERS for line in corner_section(folder, corner)]
    except RecordError as error:
        print(f"model_results.py: {error}", file=sys.stderr)
        return 1
    head = [
        "# Model records",
        "",
        "<!-- generated by doc/model_results.py from `make model-records`; do not edit -->",
        "",
        f"These records were made by `make model-records` on commit {model_commit or commit()}. "
        "At each corner "
        "the model bench (signoff/cenota.toml, bench model) simulates one extracted OTA with the "
        "schematic bias block, the schematic capacitor banks and the whole ladder at the eight "
        "codes, writes the model's parameters, and runs the model's testbench (model/cenota_tb.sv) "
        "in Icarus. The drive sweep is the testbench's +records run on the same parameters, at "
        "the code whose transistor cutoff lies nearest 249 Hz at the corner's supply and "
        "temperature. The transistor cutoffs come from the extracted OTA; every other figure "
        "here is the model's.",
        "",
    ]
    output.write_text("\n".join(head + sections))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
