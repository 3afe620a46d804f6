#!/usr/bin/env python3
"""Add the wire load to an xschem leaf netlist.

Usage: tools/wireload.py in.spice out.spice

The specification puts {cwire} from every local net to ground. Each leaf's netlist, as
xschem writes it, gets one capacitor Cw_<net> <net> 0 {cwire} on every net of the cell,
its ports included (the wire from the pin to the devices), supplies excepted. The levels
above carry their own {cwire} on the nets between cells, written by hand.
"""
import re
import sys

SUPPLIES = {"vdd", "vss", "0", "gnd"}


def nets_of(line):
    toks = line.split()
    name = toks[0]
    k = name[0].upper()
    if k == "N":
        return toks[1:5]
    if k in "CRLV I".replace(" ", ""):
        return toks[1:3]
    if k == "X":
        nets = []
        for t in toks[1:]:
            if "=" in t:
                break
            nets.append(t)
        return nets[:-1]
    raise SystemExit(f"wireload: unknown element in leaf netlist: {line}")


def add_wire_load(text):
    out, nets, ports, inside = [], [], [], False
    for line in text.splitlines():
        s = line.strip()
        low = s.lower()
        if low.startswith(".subckt"):
            inside, nets = True, []
            ports = s.split()[2:]
            nets.extend(ports)
            out.append(line)
            continue
        if low.startswith(".ends"):
            seen = []
            for n in nets:
                if n.lower() not in SUPPLIES and n not in seen:
                    seen.append(n)
            out.append("* wire load: {cwire} on every net of the cell (tools/wireload.py)")
            for n in seen:
                safe = re.sub(r"[^A-Za-z0-9_]", "_", n)
                out.append(f"Cw_{safe} {n} 0 {{cwire}}")
            out.append(line)
            inside = False
            continue
        if inside and s and not s.startswith("*") and not s.startswith("+") and not s.startswith("."):
            nets.extend(nets_of(s))
        out.append(line)
    if inside:
        raise SystemExit("wireload: .subckt without .ends")
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    text = open(sys.argv[1]).read()
    if ".subckt" not in text.lower():
        raise SystemExit(f"wireload: {sys.argv[1]} holds no .subckt (xschem netlisting failed?)")
    open(sys.argv[2], "w").write(add_wire_load(text))
