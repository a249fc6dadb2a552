"""Types out an xschem leaf from a device table, in a grid of columns."""
import sys

HEAD = "v {xschem version=3.4.8RC file_version=1.3}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
PIN_SYM = {"in": "ipin.sym", "out": "opin.sym", "io": "iopin.sym"}


def write(path, ports, devices, notes=(), cols=6, dx=420, dy=200):
    out = [HEAD]
    lab = [0]

    def label(x, y, net, right):
        lab[0] += 1
        flip = 1 if right else 0
        out.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{lab[0]} lab={net}}}\n")

    for i, (name, kind) in enumerate(ports):
        out.append(f"C {{{PIN_SYM[kind]}}} {-300} {i * 40} 0 0 {{name=p{i + 1} lab={name}}}\n")
    for k, dev in enumerate(devices):
        x = (k % cols) * dx
        y = (k // cols) * dy
        kind = dev["type"]
        if kind in ("nmos", "pmos"):
            sym = f"sg13g2_pr/sg13_hv_{kind}.sym"
            attrs = (f"name={dev['name']} l={dev['l']} w={dev['w']} ng={dev.get('ng', 1)} m=1 "
                     f"model=sg13_hv_{kind} spiceprefix=X")
            out.append(f"C {{{sym}}} {x} {y} 0 0 {{{attrs}}}\n")
            dy_d = -30 if kind == "nmos" else 30
            label(x + 20, y + dy_d, dev["d"], True)
            label(x + 20, y - dy_d, dev["s"], True)
            label(x - 20, y, dev["g"], False)
            label(x + 20, y, dev["b"], True)
        elif kind == "cpara":
            attrs = f"name={dev['name']} model=cparasitic C={dev['c']} spiceprefix=X"
            out.append(f"C {{sg13g2_pr/cap_cpara.sym}} {x} {y} 0 0 {{{attrs}}}\n")
            label(x, y - 30, dev["p"], True)
            label(x, y + 30, dev["n"], True)
        if dev.get("why"):
            out.append(f"T {{{dev['why']}}} {x - 40} {y + 55} 0 0 0.2 0.2 {{}}\n")
    for text, x, y in notes:
        out.append(f"T {{{text}}} {x} {y} 0 0 0.3 0.3 {{}}\n")
    with open(path, "w") as f:
        f.write("".join(out))


def mos(name, kind, d, g, s, b, w, l, why="", ng=1):
    return dict(name=name, type=kind, d=d, g=g, s=s, b=b, w=w, l=l, why=why, ng=ng)


def cpara(name, p, n, c, why=""):
    return dict(name=name, type="cpara", p=p, n=n, c=c, why=why)
