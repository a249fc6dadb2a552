#!/usr/bin/env python3
import pathlib
import sys
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from sheet import Sheet, place, stack

P = dict(cw="4u", cl="10u", kw="2u", kl="10u", nstack=4, pstack=4)
for arg in sys.argv[2:]:
    k, v = arg.split("=")
    P[k] = v

pins = [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "gpp"), ("ipin", "gnp"), ("ipin", "gpn"), ("ipin", "gnn"),
        ("opin", "outp"), ("opin", "outn"), ("ipin", "nbias"), ("ipin", "pbias"),
        ("ipin", "en"), ("ipin", "enb")]
dev = []
for side, gp, gn in (("P", "gpp", "gnp"), ("N", "gpn", "gnn")):
    out = "out" + side.lower()
    dev.append(dict(name=f"MCP{side}", kind="p", d=f"sp{side.lower()}", g=gp, s="vdd", b="vdd", w=P["cw"], l=P["cl"],
                    note="one M5 finger, k = 1/100, 40 um2 for flicker" if side == "P" else None))
    dev.append(dict(name=f"MKP{side}", kind="p", d=out, g="vcp", s=f"sp{side.lower()}", b="vdd", w=P["kw"], l=P["kl"],
                    note="cascode, long L for rout" if side == "P" else None))
    dev.append(dict(name=f"MKN{side}", kind="n", d=out, g="vcn", s=f"sn{side.lower()}", b="vss", w=P["kw"], l=P["kl"],
                    note="cascode, long L for rout" if side == "P" else None))
    dev.append(dict(name=f"MCN{side}", kind="n", d=f"sn{side.lower()}", g=gn, s="vss", b="vss", w=P["cw"], l=P["cl"],
                    note="one M6 finger, k = 1/100, 40 um2 for flicker" if side == "P" else None))

# cascode gate bias
n = int(P["nstack"])
dev += stack("MBN", "p", "vdd", "vcn", "pbias", "vdd", n, "2u", "10u", note=f"{100 // n} nA")
dev.append(dict(name="MDN1", kind="n", d="vcn", g="vcn", s="dn", b="vss", w="1u", l="10u", ng=1,
                note="two diodes put the copy drain near the M6 drain"))
dev.append(dict(name="MDN2", kind="n", d="dn", g="dn", s="vss", b="vss", w="1u", l="10u", ng=1))
dev.append(dict(name="MDP1", kind="p", d="dp", g="dp", s="vdd", b="vdd", w="2u", l="10u", ng=1,
                note="two diodes set the copy drain"))
dev.append(dict(name="MDP2", kind="p", d="vcp", g="vcp", s="dp", b="vdd", w="2u", l="10u", ng=1))
n = int(P["pstack"])
dev += stack("MBP", "n", "vcp", "vss", "nbias", "vss", n, "1u", "10u", note=f"{100 // n} nA")

# disabled state
dev.append(dict(name="MOCN", kind="n", d="vcn", g="enb", s="vss", b="vss", w="1u", l="1u",
                note="cascodes off with en low"))
dev.append(dict(name="MOCP", kind="p", d="vcp", g="en", s="vdd", b="vdd", w="1u", l="1u"))

caps = []
s = Sheet()
place(s, pins, dev, caps)
open(sys.argv[1], "w").write(s.text())

with open(sys.argv[1], "a") as handle:
    handle.write("T {typed out by xschem/generators/outstage.py, edit the script and run it again} 0 -260 0 0 0.3 0.3 {}\n")
