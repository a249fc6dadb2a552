#!/usr/bin/env python3
"""Merges the parallel fingers of each device of an extracted netlist into one device with ng."""

import re
import sys

DEVICE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_(?:hv|lv)_[np]mos)\s+(.*)$")
PARAMETER = re.compile(r"(\w+)=(\S+)")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class NetlistError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)", text)
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def merge(lines):
    """Lines of one flat subcircuit in, merged lines out, in the order of first appearance."""
    out = []
    groups = {}
    for line in lines:
        if not line.startswith("X"):
            out.append(line)
            continue
        match = DEVICE.match(line)
        if not match:
            raise NetlistError(f"unparsed device line: {line.strip()!r}")
        name, drain, gate, source, bulk, model, rest = match.groups()
        values = dict(PARAMETER.findall(rest))
        for key in ("w", "l", "ad", "as", "pd", "ps"):
            if key not in values:
                raise NetlistError(f"{name} has no {key}")
        if values.get("m", "1") != "1" or values.get("ng", "1") != "1":
            raise NetlistError(f"{name} is not a single finger")

        # a dummy with every terminal on one net does nothing
        if drain == gate == source == bulk:
            continue

        key = (model, gate, bulk, frozenset((drain, source)), values["l"], values["w"])
        if key not in groups:
            groups[key] = dict(name=name, drain=drain, gate=gate, source=source, bulk=bulk,
                               model=model, l=values["l"], w=number(values["w"]), count=0,
                               ad=0.0, as_=0.0, pd=0.0, ps=0.0, extra=values.get("pre_layout"))
            out.append(key)
        group = groups[key]
        group["count"] += 1
        same = drain == group["drain"]
        group["ad"] += number(values["ad"] if same else values["as"])
        group["as_"] += number(values["as"] if same else values["ad"])
        group["pd"] += number(values["pd"] if same else values["ps"])
        group["ps"] += number(values["ps"] if same else values["pd"])

    text = []
    for item in out:
        if isinstance(item, str):
            text.append(item)
            continue
        group = groups[item]
        line = (f"{group['name']} {group['drain']} {group['gate']} {group['source']} {group['bulk']} "
                f"{group['model']} w={group['w'] * group['count'] * 1e6:.6g}u l={group['l']} "
                f"ng={group['count']} ad={group['ad']:.6g} as={group['as_']:.6g} "
                f"pd={group['pd']:.6g} ps={group['ps']:.6g}")
        if group["extra"] is not None:
            line += f" pre_layout={group['extra']}"
        text.append(line)
    return text


def main(argv):
    if len(argv) != 3:
        print("usage: merge_fingers.py EXTRACTED MERGED", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            lines = handle.read().splitlines()
        if not any(line.startswith(".subckt") for line in lines):
            raise NetlistError(f"{argv[1]} holds no subcircuit")
        merged = merge(lines)
    except (OSError, NetlistError) as error:
        print(f"merge_fingers.py: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as handle:
        handle.write("\n".join(merged) + "\n")
    before = sum(line.startswith("X") for line in lines)
    after = sum(line.startswith("X") for line in merged)
    print(f"merge_fingers.py: {before} devices in, {after} out")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
