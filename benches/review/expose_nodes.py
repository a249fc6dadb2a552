#!/usr/bin/env python3
"""Writes the ladder as cenota_exposed, with the integrator nodes 1 to 4 as extra ports."""

import pathlib
import sys

root = pathlib.Path(__file__).resolve().parent.parent.parent
text = (root / "spice" / "cenota.spice").read_text()
text = "\n".join(line for line in text.splitlines() if not line.lower().startswith(".include"))
text = text.replace(".subckt cenota vdd vss inp inn outp outn vcm iref en code0 code1 code2",
                    ".subckt cenota_exposed vdd vss inp inn outp outn vcm iref en code0 code1 code2"
                    " v1p v1n v2p v2n v3p v3n v4p v4n")
text = text.replace(".ends cenota", ".ends cenota_exposed")
if "cenota_exposed v" not in text and ".subckt cenota_exposed" not in text:
    sys.exit("expose_nodes.py: the ladder's subcircuit line has changed")
pathlib.Path(sys.argv[1]).write_text("* typed out by benches/review/expose_nodes.py\n" + text + "\n")
