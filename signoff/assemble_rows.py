# Build sign-off test layouts from cell GDS files (KLayout Python). Layouts:
#   between_taps: tap | cell | tap.   abut_rows: row 0 = tap cell cell cell(mirrored in x) tap fill, row 1 = the same
#   row flipped (FS) on top, sharing the VPWR rail.   no_tap: abut_rows without the taps (cells closed up; planted fault).
# Usage: $PYTHON_EXE assemble_rows.py <between_taps|abut_rows|no_tap> --cell inv.gds[:name] --tap tap.gds[:name]
#        [--fill fill.gds[:name]] --out run/x.gds [--top name]    Cell size = bbox of prBoundary 235/4 (else areaid 81/4).
import argparse, sys
import klayout.db as db

ap = argparse.ArgumentParser()
ap.add_argument("layout", choices=["between_taps", "abut_rows", "no_tap"])
ap.add_argument("--cell", required=True); ap.add_argument("--tap", required=True); ap.add_argument("--fill")
ap.add_argument("--out", required=True); ap.add_argument("--top")
a = ap.parse_args()
if a.layout != "between_taps" and not a.fill:
    sys.exit("ASSEMBLE FAIL: --fill is needed for " + a.layout)

out = db.Layout(); out.dbu = 0.001
top = out.create_cell(a.top or a.layout)
loaded = {}

def get(spec):
    """Copy a cell (path.gds[:name], default the file's only top cell) into out; return (cell, width, height) in dbu."""
    path, _, name = spec.partition(":")
    if spec in loaded:
        return loaded[spec]
    src = db.Layout(); src.read(path)
    c = src.cell(name) if name else src.top_cell()
    if c is None:
        sys.exit(f"ASSEMBLE FAIL: no cell {name} in {path}")
    if out.cell(c.name) is not None:
        sys.exit(f"ASSEMBLE FAIL: cell name {c.name} used twice")
    box = db.Box()
    for ln in [(235, 4), (81, 4)]:
        li = src.find_layer(*ln)
        if li is not None:
            box = c.bbox_per_layer(li)
            if not box.empty():
                break
    if box.empty() or box.left != 0 or box.bottom != 0:
        sys.exit(f"ASSEMBLE FAIL: {c.name}: no boundary 235/4 or 81/4 at the origin ({box})")
    assert abs(src.dbu - out.dbu) < 1e-12, "dbu must be 0.001"
    new = out.create_cell(c.name); new.copy_tree(c)
    loaded[spec] = (new, box.width(), box.height())
    return loaded[spec]

cell, tap = get(a.cell), get(a.tap)
if a.layout == "between_taps":
    rows = [[(tap, False), (cell, False), (tap, False)]]
else:
    seq = [(tap, False), (cell, False), (cell, False), (cell, True), (tap, False), (get(a.fill), False)]
    if a.layout == "no_tap":
        seq = [s for s in seq if s[0] is not tap]
    rows = [seq, seq]
h = cell[2]
width = 0
for r, seq in enumerate(rows):
    x = 0
    for (c, w, ch), flip_x in seq:
        if ch != h:
            sys.exit(f"ASSEMBLE FAIL: {c.name} height {ch} != {h}")
        if r % 2 == 0:   # R0, or MY (mirror about the y axis) kept inside its slot
            t = db.Trans(db.Trans.M90, x + w, r * h) if flip_x else db.Trans(x, r * h)
        else:            # FS: mirrored about the x axis, bottom edge on y = r*h (shared VPWR rail)
            t = db.Trans(db.Trans.R180, x + w, (r + 1) * h) if flip_x else db.Trans(db.Trans.M0, x, (r + 1) * h)
        top.insert(db.CellInstArray(c.cell_index(), t))
        x += w
    width = max(width, x)
out.write(a.out)
print(f"ASSEMBLE {a.layout} {a.out} top {top.name}: {sum(len(s) for s in rows)} instances, "
      f"{len(rows)} rows, {width/1000:.3f} x {len(rows)*h/1000:.3f} um")
