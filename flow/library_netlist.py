#!/usr/bin/env python3
"""The library netlist: every cell's subckt from cells/<cell>/<cell>.cdl in one CDL file, and a SPICE copy.

Block LVS (flow/signoff/lvs_block.sh) reads the CDL; the SPICE copy is for a simulator (include the
kit's models first). Each input must hold exactly one `.subckt minirail__<cell>` (the folder's name)
and its `.ends`; the SPICE copy drops the CDL's `*.PININFO` pin directions (SPICE has none) and states
the antenna diode's D line as the kit's diode subckt takes it (signoff/diode_cards.py ngspice), and a
CDL construct SPICE reads otherwise (a `$` comment, a `/` before an instance's subckt name) is refused.
Usage: library_netlist.py --cdl OUT.cdl --spice OUT.spice cells/<cell>/<cell>.cdl ...
Prints NETLIST <n> subckts -> OUT.cdl, OUT.spice; exit 2 naming the file and line on bad input.
"""
import argparse
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "signoff"))
from diode_cards import convert  # noqa: E402  the kit diode's card in ngspice's form


def die(msg):
    print(f"NETLIST ERROR: {msg}", file=sys.stderr)
    sys.exit(2)


def read_cell(path):
    """(cell name, the file's lines) after checking it holds one subckt named after its folder."""
    cell = "minirail__" + os.path.splitext(os.path.basename(path))[0]
    lines = open(path, errors="replace").read().splitlines()
    opened = ends = None
    for n, line in enumerate(lines, 1):
        w = line.split()
        if not w:
            continue
        key = w[0].lower()
        if key == ".subckt":
            if opened:
                die(f"{path}:{n}: a second .subckt ({' '.join(w[1:2])}); one cell per file")
            if len(w) < 2 or w[1] != cell:
                die(f"{path}:{n}: .subckt {' '.join(w[1:2]) or '(no name)'}: want {cell} (the name of its file, cells/<cell>/<cell>.cdl)")
            opened = n
        elif key == ".ends":
            if not opened or ends:
                die(f"{path}:{n}: .ends without its .subckt")
            if len(w) > 1 and w[1] != cell:
                die(f"{path}:{n}: .ends {w[1]}: want {cell}")
            ends = n
        elif "$" in line and not line.lstrip().startswith("*"):
            die(f"{path}:{n}: a CDL '$' comment, which SPICE would read as part of the line")
        elif key[0] == "x" and "/" in w:
            die(f"{path}:{n}: a CDL '/' before the subckt name, which SPICE would read as a net")
    if not opened:
        die(f"{path}: no .subckt {cell}")
    if not ends:
        die(f"{path}:{opened}: .subckt {cell} without .ends")
    return cell, lines


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--cdl", required=True)
    ap.add_argument("--spice", required=True)
    ap.add_argument("cdl_files", nargs="+")
    a = ap.parse_args()
    cells = []
    for path in a.cdl_files:
        if not os.path.isfile(path):
            die(f"missing {path}")
        cells.append(read_cell(path))
    names = [c for c, _ in cells]
    if len(set(names)) != len(names):
        die(f"a cell given twice: {' '.join(sorted(c for c in names if names.count(c) > 1))}")
    cdl = ["* minirail library netlist (CDL): every cell's subckt from cells/<cell>/<cell>.cdl",
           "* (flow/library_netlist.py, made by `make library`). Devices are the kit's sky130_fd_pr subckts."]
    spice = ["* minirail library netlist (SPICE copy of minirail.cdl, without *.PININFO).",
             "* Include the kit's models first: .lib <PDK_ROOT>/sky130A/libs.tech/combined/sky130.lib.spice tt"]
    for cell, lines in cells:
        cdl += [""] + lines
        spice += [""] + [l for l in lines if not re.match(r"^\*\.pininfo\b", l.strip(), re.I)]
    spice = convert("\n".join(spice), "ngspice").splitlines()
    for path, text in ((a.cdl, cdl), (a.spice, spice)):
        os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
        tmp = path + ".tmp"
        with open(tmp, "w") as f:
            f.write("\n".join(text) + "\n")
        os.replace(tmp, path)   # never a half-written netlist under the final name
    print(f"NETLIST {len(cells)} subckts -> {a.cdl}, {a.spice}")


if __name__ == "__main__":
    main()
