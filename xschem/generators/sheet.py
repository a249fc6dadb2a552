#!/usr/bin/env python3
"""Types out an xschem leaf from a device table."""
import sys

HEADER = "v {xschem version=3.4.8RC file_version=1.3}\nG {}\nK {}\nV {}\nS {}\nE {}\n"


class Sheet:
    def __init__(self):
        self.lines = []
        self.count = 0

    def label(self, x, y, net, right):
        self.count += 1
        flip = "0 1" if right else "0 0"
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} {flip} {{name=l{self.count} lab={net}}}")

    def pin(self, kind, x, y, net):
        self.count += 1
        self.lines.append(f"C {{{kind}.sym}} {x} {y} 0 0 {{name=p{self.count} lab={net}}}")

    def mos(self, x, y, name, kind, d, g, s, b, w, l, ng=1, note=None):
        model = "sg13_hv_nmos" if kind == "n" else "sg13_hv_pmos"
        self.lines.append(
            f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 {{name={name} l={l} w={w} ng={ng} m=1 "
            f"model={model} spiceprefix=X}}")
        dy = -30 if kind == "n" else 30
        self.label(x + 20, y + dy, d, True)
        self.label(x + 20, y - dy, s, True)
        self.label(x - 20, y, g, False)
        self.label(x + 20, y, b, True)
        if note:
            self.lines.append(f"T {{{note}}} {x + 60} {y - 10} 0 0 0.2 0.2 {{}}")

    def cap(self, x, y, name, symbol, plus, minus, value, model=None, note=None):
        if symbol == "cap_cpara":
            attrs = f"name={name} model=cparasitic C={value} spiceprefix=X"
        else:
            attrs = f"name={name} model=cap_cmim w={value[0]} l={value[1]} m=1 spiceprefix=X"
        self.lines.append(f"C {{sg13g2_pr/{symbol}.sym}} {x} {y} 0 0 {{{attrs}}}")
        self.label(x, y - 30, plus, True)
        self.label(x, y + 30, minus, True)
        if note:
            self.lines.append(f"T {{{note}}} {x + 40} {y - 10} 0 0 0.2 0.2 {{}}")

    def text(self):
        return HEADER + "\n".join(self.lines) + "\n"


def place(sheet, pins, devices, caps, columns=4):
    for index, (kind, net) in enumerate(pins):
        sheet.pin(kind, -400, index * 40, net)
    for index, device in enumerate(devices):
        col, row = index % columns, index // columns
        sheet.mos(col * 520, row * 160, **device)
    base = (len(devices) // columns + 1) * 160
    for index, cap in enumerate(caps):
        sheet.cap(index * 300, base, **cap)


def stack(prefix, kind, top, bottom, gate, rail, count, w, l, note=None):
    """One device as long as count unit devices in series, top on the source side for pmos.

    A real series stack leaves inner nodes that Newton cannot place without gmin stepping,
    and the single long device carries the same current within a few percent.
    """
    length = f"{count * float(l.rstrip('u')):g}u"
    drain, source = (top, bottom) if kind == "n" else (bottom, top)
    return [dict(name=prefix, kind=kind, d=drain, g=gate, s=source, b=rail, w=w, l=length,
                 note=note)]
