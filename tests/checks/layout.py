"""Layout views against each other and against the kit (signoff/lef_vs_gds.py, signoff/no_kit_cell.py).

check_lef_vs_gds([cells])  every cell's (or the named cells') LEF pins on GDS shapes of their own net and every
                        GDS label inside its LEF pin: build/cells/<cell>/ pair, one record per cell
check_lef_vs_gds_library()  the same for the merged build/lib pair
check_no_kit_cell()     no cell of build/lib/minirail.gds equals (XOR of diff, poly, li1, met1; also mirrored) a
                        cell of the kit's standard-cell libraries: one record
check_layout_faults()   planted faults, each must make its check exit 1:
                        - inv_1 LEF pin A moved by one whole li1 track (signoff/check_lef_tracks.py still passes)
                        - inv_1 LEF pin A's rectangle put on net Y's li1 (on the metal, wrong net)
                        - inv_1 GDS label A moved one track out of its LEF pin
                        - inv_1 LEF PIN Y deleted (a GDS label with no LEF PIN)
                        - a kit cell copied into a copy of our library under a minirail__ name, as is, mirrored
                          about the y axis and mirrored about the x axis (each also moved): KIT_CELL_FOUND
Run folder: build/test/layout/ (faults in build/test/layout/faults/).

Also a small CLI, run with $PYTHON_EXE (klayout.db) by the fault check:
  layout.py kit-copy LIB.gds KIT.gds KITCELL NEWNAME OUT.gds [R0|MY|MX] [DX DY]
                                                               LIB plus KITCELL (flattened, transformed, moved)
                                                               as NEWNAME
"""
import glob
import os
import re
import sys

sys.dont_write_bytecode = True
TESTS = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if TESTS not in sys.path:
    sys.path.insert(0, TESTS)
from harness import sh, record, fresh, last, TEST, BUILD, ROOT, PY, cells  # noqa: E402

RUN = os.path.join(TEST, "layout")
PREFIX = "minirail__"
LEF_VS_GDS = os.path.join(ROOT, "signoff", "lef_vs_gds.py")
NO_KIT_CELL = os.path.join(ROOT, "signoff", "no_kit_cell.py")
TRACKS = os.path.join(ROOT, "signoff", "check_lef_tracks.py")
ME = os.path.abspath(__file__)


def cell_view(cell, ext):
    return os.path.join(BUILD, "cells", cell, f"{PREFIX}{cell}.{ext}")


def lib_view(ext):
    return os.path.join(BUILD, "lib", f"minirail.{ext}")


def kit_root():
    return os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"), "libs.ref")


def lef_vs_gds(*paths):
    """(exit code, summary line, miss lines) of signoff/lef_vs_gds.py."""
    rc, out = sh([PY, LEF_VS_GDS, *paths])
    misses = [l for l in out.splitlines() if l.strip() and not l.startswith("LEF_VS_GDS")]
    return rc, last(out, r"^LEF_VS_GDS (PASS|FAIL|ERROR)") or (out.strip().splitlines() or ["no output"])[-1], misses


def no_kit_cell(*gds):
    rc, out = sh([PY, NO_KIT_CELL, *gds, "--kit-root", kit_root()])
    return rc, last(out, r"^NO_KIT_CELL (PASS|FAIL|ERROR)") or (out.strip().splitlines() or ["no output"])[-1], out


def short(misses, n=2, first=""):
    """The first misses (those containing `first` ahead), without the file/macro prefix, for a record's detail."""
    misses = sorted(misses, key=lambda m: first not in m) if first else misses
    return " | ".join(m.split(": ", 2)[-1] for m in misses[:n])


# ---------------------------------------------------------------------------------------------

def check_lef_vs_gds(names=None):
    for cell, _ in cells():
        if names is not None and cell not in names:
            continue
        lef, gds = cell_view(cell, "lef"), cell_view(cell, "gds")
        name = f"{cell}: LEF pins on GDS shapes of their own net, GDS labels in their LEF pins (lef_vs_gds)"
        if not (os.path.isfile(lef) and os.path.isfile(gds)):
            record(name, False, f"missing {lef if not os.path.isfile(lef) else gds}")
            continue
        rc, line, misses = lef_vs_gds(lef, gds)
        record(name, rc == 0, line + (f"; {short(misses, 3)}" if misses else ""))


def check_lef_vs_gds_library():
    n = len(cells())
    rc, line, misses = lef_vs_gds(lib_view("lef"), lib_view("gds"))
    record(f"library: merged LEF against merged GDS, {n} cells (lef_vs_gds)",
           rc == 0 and f" {n} macros," in line, line + (f"; {short(misses, 3)}" if misses else ""))


def check_no_kit_cell():
    rc, line, _ = no_kit_cell(lib_view("gds"))
    record("library: no cell equals a kit standard cell, also mirrored (no_kit_cell)", rc == 0, line)


# ---------------------------------------------------------------------------------------------
# planted faults

def _pin_block(text, pin):
    m = re.search(rf"^[ \t]*PIN {re.escape(pin)}[ \t]*\n.*?^[ \t]*END {re.escape(pin)}[ \t]*\n", text, re.M | re.S)
    if not m:
        raise ValueError(f"no PIN {pin} in the LEF")
    return m


def shift_pin(text, pin, dx, dy):
    """The LEF text with PIN pin's RECT/POLYGON coordinates moved by dx, dy um."""
    m = _pin_block(text, pin)

    def move(g):
        head, nums = g.group(1), g.group(2).split()
        nums = [f"{float(v) + (dx if k % 2 == 0 else dy):.3f}".rstrip("0").rstrip(".") for k, v in enumerate(nums)]
        return head + " ".join(nums) + " ;"
    block = re.sub(r"((?:RECT|POLYGON)\s+(?:MASK\s+\d+\s+)?)([-\d.\s]+?)\s*;", move, m.group(0))
    return text[:m.start()] + block + text[m.end():]


def replace_pin_shapes(text, pin, rects):
    """The LEF text with PIN pin's shapes replaced by rects (x1 y1 x2 y2 um) on the same layer."""
    m = _pin_block(text, pin)
    lines = m.group(0).splitlines(True)
    kept = [l for l in lines if not re.match(r"\s*(RECT|POLYGON)\b", l)]
    at = next(k for k, l in enumerate(kept) if re.match(r"\s*LAYER\b", l)) + 1
    kept[at:at] = [f"                RECT {' '.join(f'{v:g}' for v in r)} ;\n" for r in rects]
    return text[:m.start()] + "".join(kept) + text[m.end():]


def drop_pin(text, pin):
    m = _pin_block(text, pin)
    return text[:m.start()] + text[m.end():]


def _write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as f:
        f.write(text)
    return path


def _tracks(lef):
    rc, out = sh([PY, TRACKS, lef])
    return rc, last(out, r"^LEF_TRACKS")


def check_layout_faults():
    run = fresh(os.path.join(RUN, "faults"))
    cell, pin, other = "inv_1", "A", "Y"
    lef, gds = cell_view(cell, "lef"), cell_view(cell, "gds")
    text = open(lef).read()

    # 1. pin A moved by one whole track: still on the track grid, no longer on its li1
    picked = None
    for dx, dy in [(0.46, 0), (-0.46, 0), (0, 0.34), (0, -0.34)]:
        bad = _write(os.path.join(run, "pin_track_shift", f"{dx:+g}_{dy:+g}", os.path.basename(lef)),
                     shift_pin(text, pin, dx, dy))
        rc_t, line_t = _tracks(bad)
        if rc_t == 0:
            picked = (dx, dy, bad, line_t)
            break
    name = f"fault caught: {cell} LEF pin {pin} moved one whole li1 track, still on tracks (lef_vs_gds)"
    if picked is None:
        record(name, False, "no one-track shift of the pin passes signoff/check_lef_tracks.py")
    else:
        dx, dy, bad, line_t = picked
        rc, line, misses = lef_vs_gds(bad, gds)
        record(name, rc == 1 and any(f"LEF PIN {pin} " in l for l in misses),
               f"shift ({dx:+g}, {dy:+g}) um; track check: {line_t} (exit 0); lef_vs_gds: {line} (exit {rc}): "
               f"{short(misses)}")

    # 1b. pin A's rectangle put wholly on net Y's li1 (on metal, but another net's)
    y_rect = (1.02, 1.025, 1.19, 1.355)          # inside inv_1's Y li1 strip x 1.02..1.19, y 0.425..1.87
    bad = _write(os.path.join(run, "pin_on_other_net", os.path.basename(lef)), replace_pin_shapes(text, pin, [y_rect]))
    rc, line, misses = lef_vs_gds(bad, gds)
    record(f"fault caught: {cell} LEF pin {pin}'s rectangle on net {other}'s li1 (lef_vs_gds)",
           rc == 1 and any(f"lies on net {other}" in l for l in misses),
           f"{line} (exit {rc}): {short(misses, first=f'lies on net {other}')}")

    # 2. GDS label A moved one track (+0.46 um x) out of its LEF pin
    moved = os.path.join(run, "label_moved", os.path.basename(gds))
    os.makedirs(os.path.dirname(moved), exist_ok=True)
    rc_p, out_p = sh([PY, "tests/plant.py", f"move-label:{pin},0.46,0", gds, moved])
    rc, line, misses = lef_vs_gds(lef, moved) if rc_p == 0 else (None, out_p.strip(), [])
    record(f"fault caught: {cell} GDS label {pin} moved one track out of its LEF pin (lef_vs_gds)",
           rc == 1 and any(f"GDS label {pin} " in l and f"outside LEF PIN {pin}" in l for l in misses),
           f"{line} (exit {rc}): {short(misses, first=f'outside LEF PIN {pin}')}")

    # 2b. LEF PIN Y deleted: a GDS label with no LEF PIN
    bad = _write(os.path.join(run, "pin_dropped", os.path.basename(lef)), drop_pin(text, other))
    rc, line, misses = lef_vs_gds(bad, gds)
    record(f"fault caught: {cell} LEF PIN {other} deleted, its GDS label left (lef_vs_gds)",
           rc == 1 and any(f"GDS label {other} " in l and "has no LEF PIN" in l for l in misses),
           f"{line} (exit {rc}): {short(misses)}")

    # 3. a kit cell under our name in a copy of our library: as is, mirrored about y, mirrored about x
    kits = sorted(glob.glob(os.path.join(kit_root(), "sky130_fd_sc_hd", "gds", "*.gds")))
    if not kits:
        record("fault caught: kit cell in our library (no_kit_cell)", False, f"no sky130_fd_sc_hd GDS under {kit_root()}")
        return
    for kitcell, newname, orient, move, what in [
            ("sky130_fd_sc_hd__inv_1", "kitcopy", "R0", (0, 0), "copied as is"),
            ("sky130_fd_sc_hd__nand2_1", "kitmirror_y", "MY", (3.1, -0.7), "mirrored about the y axis and moved"),
            ("sky130_fd_sc_hd__a21oi_1", "kitmirror_x", "MX", (-2.3, 5.0), "mirrored about the x axis and moved")]:
        out_gds = os.path.join(run, f"kit_{newname}", "minirail.gds")
        os.makedirs(os.path.dirname(out_gds), exist_ok=True)
        rc_p, out_p = sh([PY, ME, "kit-copy", lib_view("gds"), kits[0], kitcell, PREFIX + newname, out_gds, orient,
                          str(move[0]), str(move[1])])
        if rc_p != 0:
            record(f"fault caught: kit cell {kitcell} {what} into our library (no_kit_cell)", False, out_p.strip()[-300:])
            continue
        rc, line, out = no_kit_cell(out_gds)
        hit = last(out, rf"^KIT_CELL_FOUND {PREFIX}{newname} == {kitcell} \(")
        # the kit orientation that equals ours: R0 for a copy; a y- or x-mirrored copy equals the kit cell MY or MX
        record(f"fault caught: kit cell {kitcell} {what} into our library as {PREFIX}{newname} (no_kit_cell)",
               rc == 1 and bool(hit) and orient in hit, f"{hit or 'not found'}; {line} (exit {rc})")


# ---------------------------------------------------------------------------------------------
# CLI for the GDS plantings (klayout.db)

def _kit_copy(lib, kit, kitcell, newname, dst, orient="R0", dx="0", dy="0"):
    import klayout.db as db
    ly = db.Layout()
    ly.read(lib)
    k = db.Layout()
    k.read(kit)
    src = k.cell(kitcell)
    if src is None:
        sys.exit(f"layout.py: no cell {kitcell} in {kit}")
    if ly.cell(newname) is not None:
        sys.exit(f"layout.py: {newname} already in {lib}")
    new = ly.create_cell(newname)
    new.copy_tree(src)
    new.flatten(True)
    rot = {"R0": db.Trans.R0, "MY": db.Trans.M90, "MX": db.Trans.M0}[orient]
    d = db.Vector(int(round(float(dx) / ly.dbu)), int(round(float(dy) / ly.dbu)))
    new.transform(db.Trans(d) * rot)
    ly.write(dst)


if __name__ == "__main__":
    cmds = {"kit-copy": (_kit_copy, (5, 8))}
    if len(sys.argv) < 2 or sys.argv[1] not in cmds:
        sys.exit(__doc__)
    fn, n = cmds[sys.argv[1]]
    lo, hi = (n, n) if isinstance(n, int) else n
    if not lo <= len(sys.argv) - 2 <= hi:
        sys.exit(__doc__)
    fn(*sys.argv[2:])
