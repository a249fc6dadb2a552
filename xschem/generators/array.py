"""Types out the array leaf schematic."""
import sys

LH = "84u"
out = ["v {xschem version=3.4.8RC file_version=1.3}", "G {}", "K {}", "V {}", "S {}", "E {}"]
count = {"l": 0}

def label(x, y, net, flip):
    count["l"] += 1
    out.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{count['l']} lab={net}}}")

def mos(kind, x, y, name, d, g, s, b, w, l, ng=1):
    out.append(f"C {{sg13g2_pr/sg13_hv_{kind}.sym}} {x} {y} 0 0 "
               f"{{name={name} l={l} w={w} ng={ng} m=1 model=sg13_hv_{kind} spiceprefix=X}}")
    dy = -30 if kind == "nmos" else 30
    label(x + 20, y + dy, d, 1)
    label(x - 20, y, g, 0)
    label(x + 20, y - dy, s, 1)
    label(x + 20, y, b, 1)

def cap(x, y, name, net, value):
    out.append(f"C {{sg13g2_pr/cap_cpara.sym}} {x} {y} 0 0 {{name={name} model=cparasitic C={value} spiceprefix=X}}")
    label(x, y - 30, net, 1)
    label(x, y + 30, "vss", 1)

def text(x, y, s):
    out.append(f"T {{{s}}} {x} {y} 0 0 0.2 0.2 {{}}")

# ports, in subcircuit order
for i, (sym, net) in enumerate([("iopin", "vdd"), ("iopin", "vss"), ("iopin", "ra"), ("iopin", "rb"),
                                ("ipin", "b0"), ("ipin", "b1"), ("ipin", "b2"),
                                ("ipin", "nbias"), ("ipin", "pbias"),
                                ("ipin", "en"), ("ipin", "enb")]):
    out.append(f"C {{{sym}.sym}} -400 {i * 40} 0 0 {{name=p{i + 1} lab={net}}}")

PITCH = 160
# base units, 15 halves on each side of mid
text(-200, -220, "ARRAY BASE")
mos("nmos", 0, -100, "MA", "ra", "vg", "mid", "vss", "4.5u", LH, 15)
mos("nmos", 0, 60, "MB", "mid", "vg", "rb", "vss", "4.5u", LH, 15)
text(PITCH, -110, "15 fingers of the 0.3u unit half, the replica geometry, set R at code 0")

# switched branches
text(-200, 160, "CODE BRANCHES")
n = 16
for bit, units, y in ((0, 2, 240), (1, 4, 400)):
    a, b = f"mid{bit}a", f"mid{bit}b"
    width = f"{0.3 * units:.1f}u"
    mos("nmos", 0, y, f"MA{n}", "ra", "vg", a, "vss", width, LH, units)
    mos("nmos", 6 * PITCH, y, f"MB{n}", b, "vg", "rb", "vss", width, LH, units)
    text(PITCH, y + 30, f"{units} unit fingers per half")
    n += 1
    mos("nmos", 11 * PITCH, y, f"MS{bit}", a, f"b{bit}", b, "vss", "1u", "1u")
    text(11 * PITCH + 60, y + 30, "under 1% of the branch R at 3.0 V")

# replica and IG
text(-200, 560, "GATE REPLICA")
mos("nmos", 0, 660, "MR", "vg", "vg", "mid", "vss", "0.9u", LH, 3)
text(3 * PITCH - 100, 700, "three array halves as fingers, 0.48 V overdrive at 100 nA")
mos("pmos", 4 * PITCH, 660, "MPG", "vg", "pbias", "vdd", "vdd", "2u", "10u")
mos("nmos", 5 * PITCH, 660, "MNG", "mid", "nbias", "vss", "vss", "1u", "10u")
text(4 * PITCH, 720, "unit sources, IG in and out of mid")

# b2 extra current, 1.25 IG
text(-200, 800, "B2 CURRENT")
mos("nmos", 0, 920, "MN2R", "pmir", "nbias", "sw2", "vss", "1u", "40u")
text(-60, 980, "1/4 unit keeps the b2 overhead at 25 nA")
mos("pmos", PITCH, 920, "MP2D", "pmir", "pmir", "vdd", "vdd", "2u", "10u")
for i in range(5):
    mos("pmos", (i + 2) * PITCH, 920, f"MP2M{i + 1}", "vg", "pmir", "vdd", "vdd", "2u", "10u")
text(2 * PITCH, 980, "5 units, extra IG of 1.25 x 100 nA sets the b2 gain")
mos("nmos", 8 * PITCH, 920, "MN2S1", "mid", "nbias", "sw2", "vss", "1u", "10u")
mos("nmos", 9 * PITCH, 920, "MN2S2", "mid", "nbias", "sw2", "vss", "1u", "40u")
text(8 * PITCH, 980, "1 + 1/4 unit, returns the extra IG")
mos("nmos", 10 * PITCH, 920, "MS2", "sw2", "b2", "vss", "vss", "1u", "1u")

# disabled state
text(-200, 1060, "DISABLED STATE")
mos("nmos", 0, 1160, "MOVG", "vg", "enb", "vss", "vss", "1u", "1u")
text(-60, 1220, "array gate at vss with en low")
mos("pmos", 2 * PITCH, 1160, "MOPM", "pmir", "en", "vdd", "vdd", "1u", "1u")
text(2 * PITCH, 1220, "b2 mirror off with en low")

with open(sys.argv[1], "w") as handle:
    handle.write("\n".join(out) + "\n")

with open(sys.argv[1], "a") as handle:
    handle.write("T {typed out by xschem/generators/array.py, edit the script and run it again} 0 -260 0 0 0.3 0.3 {}\n")
