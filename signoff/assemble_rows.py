# Build sign-off test layouts from cell GDS files (KLayout Python). Layouts:
#   between_taps: tap | cell | tap.   abut_rows: row 0 = tap cell cell cell(mirrored in x) tap fill, row 1 = the same
#   row flipped (FS) on top, sharing the VPWR rail.   no_tap: abut_rows without the taps (cells closed up; planted fault).
#   A double-height cell (twice the tap's height) spans a row pair (N below, FS above): between_taps puts a tap
#   beside it in both rows; abut_rows puts it between single-height cells (--single, default the fill) in both
#   rows it spans, three times abutted (the third mirrored in x), and again on the next row pair flipped about x.
# Usage: $PYTHON_EXE assemble_rows.py <between_taps|abut_rows|no_tap> --cell inv.gds[:name] --tap tap.gds[:name]
#        [--fill fill.gds[:name]] --out run/x.gds [--top name]    Cell size = bbox of prBoundary 235/4 (else areaid 81/4).
import argparse, sys
import klayout.db as db

ap = argparse.ArgumentParser()
ap.add_argument("layout", choices=["between_taps", "abut_rows", "no_tap"])
ap.add_argument("--cell", required=True); ap.add_argument("--tap", required=True); ap.add_argument("--fill")
ap.add_argument("--out", required=True); ap.add_argument("--top")
ap.add_argument("--single", help="a single-height cell beside a double-height one, in both rows it spans")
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


def place(c, x, y, flip_x, flip_y):
    """c's lower-left slot corner at (x, y): mirrored in x (MY) and/or about x (MX) inside its slot."""
    (ci, w, h) = c
    if flip_y:
        t = db.Trans(db.Trans.R180, x + w, y + h) if flip_x else db.Trans(db.Trans.M0, x, y + h)
    else:
        t = db.Trans(db.Trans.M90, x + w, y) if flip_x else db.Trans(x, y)
    top.insert(db.CellInstArray(ci.cell_index(), t))


if cell[2] == 2 * tap[2]:
    # a double-height cell: VGND on both outer rails, so it stands on a row pair N (below) + FS (above)
    hs = tap[2]
    if a.layout == "between_taps":
        pairs, beside = [False], []
    else:
        pairs, beside = [False, True], [get(a.single or a.fill)]
    taps = [] if a.layout == "no_tap" else [tap]
    width, count = 0, 0
    for p, flip_pair in enumerate(pairs):
        y0 = 2 * p * hs
        # left: tap and the single-height neighbour in both rows; the double cell; the same on the right
        singles = taps + beside
        x = 0
        for c in singles:
            for r in range(2):
                place(c, x, y0 + r * hs, False, r % 2 == 1); count += 1
            x += c[1]
        for k in range(1 if a.layout == "between_taps" else 3):
            place(cell, x, y0, k == 2, flip_pair); count += 1
            x += cell[1]
        for c in beside[::-1] + taps + ([get(a.fill)] if a.layout != "between_taps" else []):
            for r in range(2):
                place(c, x, y0 + r * hs, False, r % 2 == 1); count += 1
            x += c[1]
        width = max(width, x)
    out.write(a.out)
    print(f"ASSEMBLE {a.layout} {a.out} top {top.name}: {count} instances, {2 * len(pairs)} rows "
          f"(double-height cell on {len(pairs)} row pairs), {width/1000:.3f} x {2 * len(pairs) * hs/1000:.3f} um")
    sys.exit(0)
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
