#!/usr/bin/env python3
import argparse
import csv
import math
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
BEGIN = "<!-- characteristics begin -->"
END = "<!-- characteristics end -->"
RUNS = ["signoff/cenota.toml=build/signoff/cenota", "signoff/cenota_ota.toml=build/signoff/cenota_ota"]
COLUMNS = ["row", "where", "value", "unit", "netlist"]

# what each fixture simulates, by the name the deck or script includes
FIXTURES = {
    "fixture.spice": "extracted OTA, schematic bias and capacitors",
    "node_fixture.spice": "extracted OTA, schematic bias and capacitors",
    "ota_fixture.spice": "extracted OTA, schematic bias",
}

# Parameter and condition of the rows whose about text does not begin with the parameter.
# Every other row splits its about text at the first comma.
WORDING = {
    "noise": ("Input-referred noise",
              "0.5 Hz to 250 Hz, from .noise, nominal: no mismatch, so matched devices cancel "
              "their bias noise"),
    "hd3_typical": ("HD3 below the fundamental", "100 mVpp differential at 50 Hz"),
    "psrr_typical": ("Differential PSRR at 100 Hz", ""),
    "startup": ("Start-up time",
                "supply and enable ramp, every node common mode within 20 mV of vcm"),
    "recovery": ("Recovery time",
                 "input held at vss for 1 ms, every node common mode back within 20 mV of vcm"),
    "enable_settle": ("Enable settling time",
                      "en low for 2 ms during a 50 Hz tone, "
                      "every node common mode back within 20 mV of vcm"),
    "enable_amplitude": ("Tone amplitude change after enable",
                         "20 ms after en rises, against its value before en fell"),
    "trim_common_mode": ("Node common-mode error", "before the trimmed rows"),
    "sweep_common_mode": ("Node common-mode error", "every code of the sweep"),
    "cmloop_common_mode": ("Node common-mode error", "before the loop gain is measured"),
    "distortion_common_mode": ("Node common-mode error", "before the distortion run"),
    "noise_common_mode": ("Node common-mode error", "before the noise run"),
    "psrr_common_mode": ("Node common-mode error", "before the supply run"),
}


class TableError(Exception):
    pass


# CONFIGURATION
def load_config(path, root):
    """Corners, benches and spec rows of a signoff configuration and the files it includes."""
    if not path.is_file():
        raise TableError(f"missing configuration {path}")
    try:
        settings = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: {error}") from None
    merged = {"corner": [], "bench": [], "spec": []}
    included = settings.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        for key, entries in load_config(root / name, root).items():
            merged[key] += entries
    for key in merged:
        merged[key] += settings.get(key, [])
    return merged


def source(config, row, root):
    """The netlist behind a row, from the fixture that its bench includes."""
    bench, _, _ = row["figure"].partition(".")
    if row["figure"] == "model.cutoff_error_pct":
        return "model against the extracted OTA ladder"
    entries = [entry for entry in config["bench"] if entry["name"] == bench]
    if not entries:
        raise TableError(f"row {row['name']}: no bench {bench} in the configuration")
    entry = entries[0]
    if "deck" in entry:
        script = root / entry["deck"]
    else:
        words = [word for word in entry.get("command", "").split() if word.endswith(".py")]
        if len(words) != 1:
            raise TableError(f"bench {bench}: cannot tell the script of {entry.get('command')!r}")
        script = root / words[0]
    if not script.is_file():
        raise TableError(f"bench {bench}: missing {script}")
    text = script.read_text()
    found = set(re.findall(r"\b((?:node_|ota_)?fixture\.spice)\b", text))
    if not found and re.search(r"^\.include \S*/cenota_bias\.spice\s*$", text, re.MULTILINE):
        return "schematic bias block"
    if len(found) != 1:
        raise TableError(f"bench {bench}: {script} names {sorted(found) or 'no'} fixture")
    return FIXTURES[found.pop()]


# VALUES
def read_values(path):
    """{row: [(where, value)]} from a signoff values.csv."""
    if path.is_dir():
        path = path / "spec" / "values.csv" if (path / "spec").is_dir() else path / "values.csv"
    if not path.is_file():
        raise TableError(f"missing {path}")
    values = {}
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != COLUMNS:
        raise TableError(f"{path}: header is {lines[0] if lines else 'missing'}, expected {COLUMNS}")
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(COLUMNS):
            raise TableError(f"{path}:{number}: expected {len(COLUMNS)} fields, got {len(fields)}")
        row, where, raw = fields[:3]
        try:
            value = float(raw)
        except ValueError:
            raise TableError(f"{path}:{number}: value {raw!r} is not a number") from None
        if not math.isfinite(value):
            raise TableError(f"{path}:{number}: value {raw} is not finite")
        if where in [place for place, _ in values.get(row, [])]:
            raise TableError(f"{path}:{number}: {row} at {where} is given twice")
        values.setdefault(row, []).append((where, value))
    return path, values


# TABLE
def number(value):
    return f"{value:.4g}"


def limit(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"{number(low)} to {number(high)}"
    elif low is not None:
        text = f"at least {number(low)}"
    elif high is not None:
        text = f"at most {number(high)}"
    else:
        return "none"
    return text + " (stretch)" if row.get("stretch") else text


def spread(name, values):
    if name in ("code", "codes"):
        if values == list(range(values[0], values[-1] + 1)) and len(values) > 2:
            return f"codes {values[0]} to {values[-1]}"
        return "codes " + " and ".join(str(value) for value in values)
    if name == "temp":
        return " and ".join(f"{value:g} C" for value in values)
    if name == "vdd":
        return " and ".join(f"{value:.1f} V" if value == round(value, 1) else f"{value:g} V"
                            for value in values)
    return f"{name} " + " and ".join(f"{value:g}" for value in values)


def condition(row, corners):
    if row["name"] in WORDING:
        parameter, rest = WORDING[row["name"]]
    else:
        parameter, _, rest = row.get("about", row["name"]).partition(", ")
    parts = [rest] if rest else []
    for name, values in row.get("at", {}).items():
        parts.append(spread(name, values if isinstance(values, list) else [values]))
    if row.get("samples"):
        parts.append(f"{row['samples']} mismatch samples")
    if row.get("corners") and set(row["corners"]) != set(corners):
        parts.append(" and ".join(row["corners"]) + " only")
    return parameter[:1].upper() + parameter[1:], ", ".join(parts)


def table_rows(config, values, root, typical):
    corners = [corner["name"] for corner in config["corner"]]
    known = {row["name"] for row in config["spec"]}
    unknown = sorted(set(values) - known)
    if unknown:
        raise TableError(f"values for rows that the configuration does not have: {', '.join(unknown)}")
    lines = []
    for row in config["spec"]:
        parameter, where = condition(row, corners)
        measured = values.get(row["name"], [])
        for place, _ in measured:
            if place.split()[0] not in corners:
                raise TableError(f"row {row['name']}: {place!r} names no corner of the configuration")
        if measured:
            numbers = [value for _, value in measured]
            at_typical = [value for place, value in measured if place.split()[0] in typical]
            cells = [number(min(numbers)),
                     number(sum(at_typical) / len(at_typical)) if at_typical else "",
                     number(max(numbers))]
        else:
            cells = ["", "not measured", ""]
        lines.append([parameter, where, *cells, limit(row), row.get("unit", ""),
                      source(config, row, root)])
    return lines


def block(runs, root):
    header = ["Parameter", "Condition", "Min", "Typ (tt)", "Max", "Limit", "Unit", "Source"]
    lines = ["| " + " | ".join(header) + " |", "|---" * len(header) + "|"]
    files = []
    for config_path, folders in runs:
        config = load_config(config_path, root)
        typical = {corner["name"] for corner in config["corner"] if corner.get("process") == "tt"}
        values = {}
        for folder in folders:
            path, found = read_values(folder)
            files.append(path)
            for row, entries in found.items():
                for place, value in entries:
                    if place in [where for where, _ in values.get(row, [])]:
                        raise TableError(f"{row} at {place} is given by two runs")
                    values.setdefault(row, []).append((place, value))
        for cells in table_rows(config, values, root, typical):
            lines.append("| " + " | ".join(cell.replace("|", r"\|") for cell in cells) + " |")

    def shown(path):
        path = path.resolve()
        return str(path.relative_to(root)) if path.is_relative_to(root) else str(path)

    names = [shown(path) for path in files]
    listed = ", ".join(names[:-1]) + " and " + names[-1] if len(names) > 1 else names[0]
    note = (f"This table is generated by doc/characteristics.py from {listed}. "
            "Min and max are taken over every "
            "corner, condition, code and sample of a row, and the typical value is the tt value, "
            "or the mean of the tt values where a row has several.")
    return "\n".join([note, "", *lines])


def insert(document, text):
    """The document with the generated block replaced between its two marker lines."""
    lines = document.splitlines()
    begins = [index for index, line in enumerate(lines) if line.strip() == BEGIN]
    ends = [index for index, line in enumerate(lines) if line.strip() == END]
    if len(begins) != 1 or len(ends) != 1 or begins[0] > ends[0]:
        raise TableError(f"the document needs one {BEGIN} line followed by one {END} line")
    return "\n".join(lines[:begins[0] + 1] + text.splitlines() + lines[ends[0]:]) + "\n"


def parse_runs(words, root):
    runs = {}
    for word in words:
        config, equals, folders = word.partition("=")
        if not equals or not folders:
            raise TableError(f"--run takes CONFIG=FOLDER[,FOLDER], not {word!r}")
        runs.setdefault(root / config, []).extend(root / folder for folder in folders.split(","))
    return list(runs.items())


def main(argv):
    parser = argparse.ArgumentParser(description="electrical characteristics table from signoff values")
    parser.add_argument("--run", action="append", metavar="CONFIG=FOLDER[,FOLDER]",
                        help="a configuration and the run folders (or values.csv files) of its runs; "
                             "default: " + " ".join(RUNS))
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "doc" / "datasheet.md")
    parser.add_argument("--root", type=pathlib.Path, default=ROOT)
    args = parser.parse_args(argv[1:])
    root = args.root.resolve()
    try:
        text = block(parse_runs(args.run or RUNS, root), root)
        if not args.out.is_file():
            raise TableError(f"missing {args.out}")
        args.out.write_text(insert(args.out.read_text(), text))
    except TableError as error:
        print(f"characteristics.py: {error}", file=sys.stderr)
        return 1
    print(f"wrote the characteristics table into {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
