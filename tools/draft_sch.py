#!/usr/bin/env python3
"""Draft an xschem leaf schematic from a SPICE subcircuit.

Usage: tools/draft_sch.py cell.cir > cells/cell.sch

The draft places each device on a grid and ties its terminals to named net labels
(lab_pin), which is how xschem connects by name; the cell's ports become ipin/opin/iopin
in the order of the .subckt line (a "*.pininfo a:I b:O" line sets directions). The comment
after a device (after ';') is drawn as text beside it, so the reason for each size stays on
the sheet. After drafting, the .sch is the cell's source and is edited as such; its first
text object says that it was drafted by this tool.

Accepted lines: N (nmos_lvt/pmos_lvt, 4 terminals d g s b), C and R (two terminals, value
an expression such as '40f*cscale'), .subckt/.ends, comments.
"""
import re
import sys

NFET = "asap7/nfet_lvt.sym"
PFET = "asap7/pfet_lvt.sym"
FET_PINS = [(20, -30), (-20, 0), (20, 30), (20, 0)]  # d g s b
TWO_PINS = [(0, -30), (0, 30)]
DX, DY = 360, 180
COLS = 6


def parse(text):
    cell, ports, dirs, devs, notes = None, [], {}, [], []
    for raw in text.splitlines():
        line = raw.strip()
        if not line:
            continue
        if line.lower().startswith("*.pininfo"):
            for tok in line.split()[1:]:
                name, d = tok.split(":")
                dirs[name] = d.upper()
            continue
        if line.startswith("*"):
            notes.append(line.lstrip("* ").rstrip())
            continue
        body, _, comment = line.partition(";")
        toks = body.split()
        if not toks:
            continue
        if toks[0].lower() == ".subckt":
            cell, ports = toks[1], toks[2:]
            continue
        if toks[0].lower() == ".ends":
            continue
        kind = toks[0][0].upper()
        if kind == "N":
            nets, model, params = toks[1:5], toks[5], toks[6:]
            if model not in ("nmos_lvt", "pmos_lvt"):
                sys.exit(f"draft_sch: unknown model {model} in: {raw}")
            p = dict(kv.split("=", 1) for kv in params)
            devs.append(("fet", toks[0], nets, model, p, comment.strip()))
        elif kind in "CR":
            nets, value = toks[1:3], " ".join(toks[3:])
            devs.append((kind, toks[0], nets, value, {}, comment.strip()))
        else:
            sys.exit(f"draft_sch: unsupported line: {raw}")
    if cell is None:
        sys.exit("draft_sch: no .subckt line")
    return cell, ports, dirs, devs, notes


def esc(s):
    return s.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}")


def draft(text):
    cell, ports, dirs, devs, notes = parse(text)
    out = ["v {xschem version=3.4.6 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    out.append(f"T {{{esc(cell)}: drafted from its SPICE description by tools/draft_sch.py; "
               f"this sheet is the cell's source}} 0 -260 0 0 0.4 0.4 {{}}")
    for i, n in enumerate(notes):
        out.append(f"T {{{esc(n)}}} 0 {-220 + 16 * i} 0 0 0.25 0.25 {{}}")
    y0 = -220 + 16 * len(notes) + 40
    # ports, in .subckt order
    for i, p in enumerate(ports):
        d = dirs.get(p, "B")
        sym = {"I": "ipin.sym", "O": "opin.sym"}.get(d, "iopin.sym")
        out.append(f"C {{{sym}}} {-200} {y0 + 40 * i} 0 0 {{name=p{i + 1} lab={p}}}")
    ybase = y0
    for k, (kind, name, nets, model, params, comment) in enumerate(devs):
        x = (k % COLS) * DX
        y = ybase + (k // COLS) * DY + 60
        if kind == "fet":
            sym = NFET if model == "nmos_lvt" else PFET
            attrs = " ".join([f"name={name}"] + [f"{k2}={v}" for k2, v in params.items()])
            out.append(f"C {{{sym}}} {x} {y} 0 0 {{{attrs}}}")
            pins = FET_PINS
        else:
            sym = "capa.sym" if kind == "C" else "res.sym"
            out.append(f"C {{{sym}}} {x} {y} 0 0 {{name={name} value={model} m=1}}")
            pins = TWO_PINS
        for (px, py), net in zip(pins, nets):
            flip = 1 if px < 0 else 0
            out.append(f"C {{lab_pin.sym}} {x + px} {y + py} 0 {flip} {{name=l_{name}_{px}_{py} lab={net}}}")
        if comment:
            out.append(f"T {{{esc(comment)}}} {x - 20} {y + 42} 0 0 0.18 0.18 {{}}")
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    with open(sys.argv[1]) as f:
        sys.stdout.write(draft(f.read()))
