#!/usr/bin/env python3
"""Plants one fault into a copy of a view, for the fault tests of tests/run_tests.py.

usage: plant.py FAULT IN OUT
  speck          GDS: a lone 0.1 x 0.1 um met1 square just right of the top cell
  met1-square:WxH  GDS: a lone W x H um met1 rectangle 1 um right of the top cell (DRC gate cases)
  swap-labels[:L1,L2]  GDS: the texts L1 and L2 (default A and Y) trade strings; both must exist
  move-label:L,DX,DY   GDS: every text L moved by DX, DY um
  drop-contact   GDS: the first licon on diffusion is deleted
  drop-finger-source  GDS: a licon on diffusion strapped to a rail, between two gates of one poly
                 (two fingers of one device): deleted
  cut-stack      GDS: the diffusion between two gates of a series stack (no licon there) loses a
                 0.05 um slice across its middle, so the inner node splits in two
  pin-off-track  LEF: pin A's shapes shifted 0.23 um (half a track) in x
  open-pfet      SPICE: the pfet's drain leaves the output net
  liberty        Liberty: the first delay table loses a value
  rewire         Verilog: the first two inverters (minirail__inv_*) with different A nets trade them
"""
import re
import sys


def gds(path_in, path_out, edit):
    import klayout.db as db
    ly = db.Layout()
    ly.read(path_in)
    edit(ly, ly.top_cell())
    ly.write(path_out)


def speck(ly, top):
    b = top.bbox()
    x, y = b.right + 500, b.center().y
    top.shapes(ly.layer(68, 20)).insert(db_box(x, y - 50, x + 100, y + 50))


def met1_square(size):
    w, h = (round(float(v) * 1000) for v in size.split("x"))

    def edit(ly, top):
        b = top.bbox()
        x, y = b.right + 1000, b.center().y
        top.shapes(ly.layer(68, 20)).insert(db_box(x, y - h // 2, x + w, y - h // 2 + h))
    return edit


def db_box(*a):
    import klayout.db as db
    return db.Box(*a)


def texts(ly, top, names):
    """The text shapes of the top cell whose string is in names; each name must appear."""
    found = [s for li in ly.layer_indexes() for s in top.shapes(li).each() if s.is_text() and s.text_string in names]
    missing = set(names) - {s.text_string for s in found}
    if missing:
        sys.exit(f"plant.py: no label {', '.join(sorted(missing))} in {top.name}")
    return found


def swap_labels(a="A", b="Y"):
    def edit(ly, top):
        for s in texts(ly, top, (a, b)):
            s.text_string = b if s.text_string == a else a
    return edit


def move_label(name, dx, dy):
    def edit(ly, top):
        import klayout.db as db
        d = db.Vector(round(float(dx) / ly.dbu), round(float(dy) / ly.dbu))
        for s in texts(ly, top, (name,)):
            s.text = s.text.moved(d)
    return edit


def drop_contact(ly, top):
    import klayout.db as db
    diff = db.Region(top.begin_shapes_rec(ly.layer(65, 20)))
    licon = top.shapes(ly.layer(66, 44))
    for s in licon.each():
        if not (db.Region(s.box) & diff).is_empty():
            licon.erase(s)
            return
    sys.exit("plant.py: no contact on diffusion")


def gate_boxes(ly, top):
    """Gates (poly over diffusion) with the merged poly polygon each belongs to."""
    import klayout.db as db
    diff = db.Region(top.begin_shapes_rec(ly.layer(65, 20))).merged()
    poly = db.Region(top.begin_shapes_rec(ly.layer(66, 20))).merged()
    gates = []
    for i, pp in enumerate(poly.each()):
        for g in (db.Region(pp) & diff).each():
            gates.append((g.bbox(), i))
    return sorted(gates, key=lambda g: (g[0].bottom, g[0].left)), diff


def drop_finger_source(ly, top):
    import klayout.db as db
    gates, diff = gate_boxes(ly, top)
    li1 = db.Region(top.begin_shapes_rec(ly.layer(67, 20))).merged()
    cell = db.Region(top.begin_shapes_rec(ly.layer(235, 4))).bbox()
    rails = [r for r in li1.each() if r.bbox().left <= cell.left and r.bbox().right >= cell.right]
    rail_li = db.Region()
    for r in rails:
        rail_li.insert(r)
    licon = top.shapes(ly.layer(66, 44))
    for s in sorted(licon.each(), key=lambda s: (s.box.left, s.box.bottom)):
        b = s.box
        if (db.Region(b) & diff).is_empty() or rail_li.interacting(db.Region(b)).is_empty():
            continue
        row = [g for g in gates if g[0].bottom <= b.center().y <= g[0].top]
        left = [g for g in row if g[0].right <= b.left]
        right = [g for g in row if g[0].left >= b.right]
        if left and right and max(left, key=lambda g: g[0].right)[1] == min(right, key=lambda g: g[0].left)[1]:
            licon.erase(s)
            return
    sys.exit("plant.py: no rail contact between two fingers of one device")


def cut_stack(ly, top):
    import klayout.db as db
    gates, diff = gate_boxes(ly, top)
    licon = db.Region(top.begin_shapes_rec(ly.layer(66, 44)))
    for a, b in zip(gates, gates[1:]):
        ga, gb = a[0], b[0]
        if ga.bottom != gb.bottom or gb.left <= ga.right:
            continue
        between = db.Box(ga.right, ga.bottom, gb.left, ga.top)
        if (db.Region(between) & diff).is_empty() or not (db.Region(between) & licon).is_empty():
            continue
        mid = (ga.right + gb.left) // 2
        cut = db.Region(db.Box(mid - 25, ga.bottom - 1000, mid + 25, ga.top + 1000))
        layer = ly.layer(65, 20)
        kept = db.Region(top.shapes(layer)) - cut
        top.shapes(layer).clear()
        top.shapes(layer).insert(kept)
        return
    sys.exit("plant.py: no series stack (two gates with uncontacted diffusion between)")


def main():
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    fault, src, dst = sys.argv[1:]
    if fault.startswith("met1-square:"):
        gds(src, dst, met1_square(fault.split(":", 1)[1]))
        return
    kind, _, args = fault.partition(":")
    if kind in ("swap-labels", "move-label") and (args or kind == "swap-labels"):
        make = swap_labels if kind == "swap-labels" else move_label
        gds(src, dst, make(*args.split(",")) if args else make())
        return
    edits = {"speck": speck, "drop-contact": drop_contact, "drop-finger-source": drop_finger_source, "cut-stack": cut_stack}
    if fault in edits:
        gds(src, dst, edits[fault])
        return
    text = open(src).read()
    if fault == "pin-off-track":
        m = re.search(r"(PIN A\b.*?END A\b)", text, re.S)
        shifted = re.sub(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+)",
                         lambda r: "RECT %.3f %s %.3f %s" % (float(r[1]) + 0.23, r[2], float(r[3]) + 0.23, r[4]), m[1])
        text = text.replace(m[1], shifted)
    elif fault == "open-pfet":
        lines = text.splitlines()
        i = next(i for i, l in enumerate(lines) if "pfet" in l and l.upper().startswith("X"))
        f = lines[i].split()
        f[1] = "pfet_drain_open"
        lines[i] = " ".join(f)
        text = "\n".join(lines) + "\n"
    elif fault == "rewire":
        # the A nets of the first two inverters (any drive) whose A nets differ trade places
        pins = []
        for inst in re.finditer(r"\bminirail__inv_\w+\s+\S+\s*\([^;]*;", text):
            a = re.search(r"\.A\(([^)]*)\)", inst[0])   # whole text: an escaped name ends in a space
            if a:
                pins.append((inst.start() + a.start(1), inst.start() + a.end(1), a[1]))
        two = next(((p, q) for i, p in enumerate(pins) for q in pins[i + 1:] if q[2].strip() != p[2].strip()), None)
        if two is None:
            sys.exit(f"plant.py: no two inverters with different A nets in {src}")
        (a0, a1, an), (b0, b1, bn) = two
        text = text[:a0] + bn + text[a1:b0] + an + text[b1:]
    elif fault == "liberty":
        text = re.sub(r'(values\s*\(\s*\\?\s*"[^"]*?),\s*[-\d.eE+]+"', r'\1"', text, count=1)
    else:
        sys.exit(f"plant.py: unknown fault {fault}")
    if text == open(src).read():
        sys.exit(f"plant.py: {fault} changed nothing in {src}")
    open(dst, "w").write(text)


if __name__ == "__main__":
    main()
