#!/usr/bin/env python3
"""No cell of ours is a kit standard cell: a geometric XOR of every our cell against every kit cell.

usage: $PYTHON_EXE no_kit_cell.py OUR_GDS [OUR_GDS ...] [--kit-root $PDK_ROOT/$PDK/libs.ref]
  Kit: every GDS matching <kit-root>/sky130_fd_sc_*/gds/*.gds (each read once), every cell in it.
  Ours: every cell of every OUR_GDS (each top cell of a per-cell GDS, each cell of the merged library).

Each cell is flattened; four layer groups are compared: diffusion (65/20 + 65/44), poly 66/20, li1 67/20,
met1 68/20 (each merged). The kit cell is taken as is (R0) and mirrored about the y axis (MY), about the x axis
(MX) and both (R180); our cell and each kit orientation are moved so that the lower-left corner of the bounding
box of the four groups is at the origin. A pair is equal when all four XORs are empty.
Prefilter (loses no equal pair): the per-group bounding-box width and height and the merged area are the same
under mirroring and moving, so only kit cells with the same 12 numbers are XORed.

Prints per cell of ours
  NO_KIT_CELL <ourcell>: no equal kit cell (<N> kit cells, <M> XORed)      or
  KIT_CELL_FOUND <ourcell> == <kitcell> (<orientations>)
and "NO_KIT_CELL PASS|FAIL <n> our cells, <N> kit cells from <L> kit libraries, <X> pairs XORed, <F> found, <t> s".
Exit 0 pass, 1 a kit cell was found, 2 on a tool error, an unreadable GDS, or no kit library / kit cell found.
"""
import argparse
import glob
import os
import sys
import time

import klayout.db as db

GROUPS = [("diff", [(65, 20), (65, 44)]), ("poly", [(66, 20)]), ("li1", [(67, 20)]), ("met1", [(68, 20)])]
ORIENTS = [("R0", db.Trans.R0), ("MY", db.Trans.M90), ("MX", db.Trans.M0), ("R180", db.Trans.R180)]


def regions(ly, cell):
    """The four merged, flattened layer groups of a cell."""
    out = []
    for _, lds in GROUPS:
        r = db.Region()
        for ld in lds:
            li = ly.find_layer(*ld)
            if li is not None:
                r += db.Region(cell.begin_shapes_rec(li))
        out.append(r.merged())
    return out


def signature(regs):
    sig = []
    for r in regs:
        b = r.bbox()
        sig.append((0, 0, 0) if b.empty() else (b.width(), b.height(), r.area()))
    return tuple(sig)


def normalized(regs, t=db.Trans.R0):
    regs = [r.transformed(t) for r in regs]
    box = db.Box()
    for r in regs:
        box += r.bbox()
    if box.empty():
        return regs
    move = db.Trans(-box.left, -box.bottom)
    return [r.transformed(move) for r in regs]


def cells_of(path):
    """(name, four regions) of every cell in a GDS; None if it cannot be read (printed)."""
    try:
        ly = db.Layout()
        ly.read(path)
    except Exception as e:
        print(f"NO_KIT_CELL ERROR: {path}: {e}")
        return None
    return [(c.name, regions(ly, c)) for c in ly.each_cell()]


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("gds", nargs="+")
    pdk = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"))
    ap.add_argument("--kit-root", default=os.path.join(pdk, "libs.ref"))
    a = ap.parse_args()
    t0 = time.time()

    kit_files = sorted(glob.glob(os.path.join(a.kit_root, "sky130_fd_sc_*", "gds", "*.gds")))
    if not kit_files:
        print(f"NO_KIT_CELL ERROR: no kit library GDS under {a.kit_root}/sky130_fd_sc_*/gds/")
        return 2
    by_sig = {}                           # signature -> [(kit cell name, regions)]
    n_kit = 0
    for f in kit_files:
        kit = cells_of(f)
        if kit is None:
            return 2
        for name, regs in kit:
            by_sig.setdefault(signature(regs), []).append((name, regs))
            n_kit += 1
    if n_kit == 0:
        print(f"NO_KIT_CELL ERROR: no cell in {', '.join(kit_files)}")
        return 2
    t_kit = time.time() - t0

    ours, found, xored = 0, 0, 0
    for path in a.gds:
        our_cells = cells_of(path)
        if our_cells is None:
            return 2
        where = f" in {path}" if len(a.gds) > 1 else ""
        for our_name, regs in our_cells:
            ours += 1
            mine = normalized(regs)
            hits, n_xor = [], 0
            for name, kregs in by_sig.get(signature(regs), []):
                n_xor += 1
                how = [o for o, t in ORIENTS
                       if all((x ^ y).is_empty() for x, y in zip(mine, normalized(kregs, t)))]
                if how:
                    hits.append(f"KIT_CELL_FOUND {our_name} == {name} ({', '.join(how)}){where}")
            xored += n_xor
            if hits:
                found += 1
                print("\n".join(hits))
            else:
                print(f"NO_KIT_CELL {our_name}: no equal kit cell ({n_kit} kit cells, {n_xor} XORed){where}")
    ok = found == 0 and ours > 0
    print(f"NO_KIT_CELL {'PASS' if ok else 'FAIL'} {ours} our cells, {n_kit} kit cells from {len(kit_files)} kit "
          f"libraries, {xored} pairs XORed, {found} found, {time.time() - t0:.2f} s (kit read {t_kit:.2f} s)")
    return 0 if ok else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SystemExit:
        raise
    except Exception as e:  # a tool error is never a pass
        print(f"NO_KIT_CELL ERROR: {type(e).__name__}: {e}")
        sys.exit(2)
