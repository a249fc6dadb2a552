#!/usr/bin/env python3
import pathlib
import sys
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from sheet import Sheet, place, stack

P = dict(m1w="10u", m1ng=2, r_ml=8, cgp=None, cw=4, ns=8, wd="1.1u")
for arg in sys.argv[2:]:
    k, v = arg.split("=")
    P[k] = v

pins = [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "in"), ("opin", "out"), ("opin", "gp"),
        ("opin", "gn"), ("ipin", "nbias"), ("ipin", "pbias"),
        ("ipin", "en"), ("ipin", "enb")]
dev = []

# follower and its bias
dev.append(dict(name="M1", kind="n", d="gp", g="in", s="out", b="vss", w=P["m1w"], l="10u", ng=int(P["m1ng"]),
                note="follower, large area for flicker"))
for i in range(3):
    dev += stack(f"MT{i + 1}", "p", "vdd", "gp", "pbias", "vdd", 2, "2u", "10u",
                 note="Ib + floating pair, 3 x 50 nA" if i == 0 else None)
for i in range(2):
    dev += stack(f"MK{i + 1}", "n", "out", "vss", "nbias", "vss", 2, "1u", "10u",
                 note="Ib sink, 2 x 50 nA, same stacks as MB" if i == 0 else None)
dev += stack("MB", "n", "gn", "vss", "nbias", "vss", 2, "1u", "10u", note="floating pair return, 50 nA")

# push-pull pair
dev.append(dict(name="M5", kind="p", d="out", g="gp", s="vdd", b="vdd", w=f"{100 * int(P['cw'])}u", l="10u", ng=100,
                note=f"100 fingers of the {P['cw']}/10 output copy"))
dev.append(dict(name="M6", kind="n", d="out", g="gn", s="vss", b="vss", w=f"{100 * int(P['cw'])}u", l="10u", ng=100,
                note=f"100 fingers of the {P['cw']}/10 output copy"))

# floating class-AB pair
dev.append(dict(name="MFP", kind="p", d="lim", g="vbp", s="gp", b="vdd", w="2u", l="10u", ng=2,
                note="25 nA, about twice MDP"))
dev.append(dict(name="MFN", kind="n", d="gp", g="vbn", s="gn", b="vss", w="2u", l="10u", ng=2,
                note="25 nA, about twice MDN"))
r = int(P["r_ml"])
dev.append(dict(name="ML", kind="n", d="lim", g="vbn", s="gn", b="vss", w=f"{2 * r}u", l="10u", ng=2 * r,
                note=f"{r} x MFN, caps MFP at {r} x MFN so M6 stays under 4 Isb"))

# bias stacks
dev += stack("MSN", "p", "vdd", "vbn", "pbias", "vdd", int(P["ns"]), "2u", "10u", note=f"{100 / int(P['ns']):.1f} nA")
dev.append(dict(name="MDN", kind="n", d="vbn", g="vbn", s="dn", b="vss", w=P["wd"], l="10u", ng=1,
                note="MFN at half current, widened to trim Isb to 300 nA"))
dev.append(dict(name="MD6", kind="n", d="dn", g="dn", s="vss", b="vss", w=f"{4 * int(P['cw'])}u", l="10u", ng=4,
                note="4 of the 100 M6 fingers"))
dev.append(dict(name="MD5", kind="p", d="dp", g="dp", s="vdd", b="vdd", w=f"{4 * int(P['cw'])}u", l="10u", ng=4,
                note="4 of the 100 M5 fingers"))
dev.append(dict(name="MDP", kind="p", d="vbp", g="vbp", s="dp", b="vdd", w=P["wd"], l="10u", ng=1,
                note="MFP at half current, widened to trim Isb to 300 nA"))
dev += stack("MSP", "n", "vbp", "vss", "nbias", "vss", int(P["ns"]), "1u", "10u", note=f"{100 / int(P['ns']):.1f} nA")

# disabled state
dev.append(dict(name="MOGP", kind="p", d="gp", g="en", s="vdd", b="vdd", w="1u", l="1u",
                note="M5 and its copies off with en low"))
dev.append(dict(name="MOGN", kind="n", d="gn", g="enb", s="vss", b="vss", w="1u", l="1u",
                note="M6 and its copies off with en low"))
dev.append(dict(name="MOBN", kind="n", d="vbn", g="enb", s="vss", b="vss", w="1u", l="1u",
                note="floating pair off, vbn would decay only by leakage"))
dev.append(dict(name="MOBP", kind="p", d="vbp", g="en", s="vdd", b="vdd", w="1u", l="1u"))

caps = []
if P["cgp"]:
    caps.append(dict(name="CC", symbol="cap_cmim", plus="gp", minus="vdd", value=(P["cgp"], P["cgp"]),
                     note="loop compensation"))

s = Sheet()
place(s, pins, dev, caps)
open(sys.argv[1], "w").write(s.text())

with open(sys.argv[1], "a") as handle:
    handle.write("T {typed out by xschem/generators/buffer.py, edit the script and run it again} 0 -260 0 0 0.3 0.3 {}\n")
