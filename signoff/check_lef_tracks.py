# Check cell LEF pin access and size against the row template (tech/sky130/template.txt).
# Usage: $PYTHON_EXE check_lef_tracks.py <cell.lef> [more.lef ...] [--template tech/sky130/template.txt]
# Per MACRO: SITE = site_name with SIZE = k*site_width BY row_height, or SITE = dbl_site_name with BY dbl_row_height
# (a double-height cell), and every signal PIN with li1 shapes holds a
# 0.17 x 0.17 um square centred on an li1 track crossing inside the union of its li1 RECT/POLYGONs.
# Prints "LEF_TRACKS PASS|FAIL <n> macros" and one line per miss ("<file>: <macro> pin <pin>: ..."); exit 1 on a miss.
import argparse, os, sys
import klayout.db as db

ap = argparse.ArgumentParser()
ap.add_argument("lef", nargs="+")
ap.add_argument("--template", default=os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tech", "sky130", "template.txt"))
a = ap.parse_args()
T = {}
for line in open(a.template):
    k, eq, v = line.split("#", 1)[0].partition("=")
    if eq:
        T[k.strip()] = v.strip()
nm = lambda v: int(round(float(v) * 1000))      # um -> integer nm
sw, rh = nm(T["site_width"]), nm(T["row_height"])
HEIGHTS = {T["site_name"]: rh, T["dbl_site_name"]: nm(T["dbl_row_height"])}   # each site and the height it gives
xp, xo, yp, yo = (nm(T[k]) for k in ("li1_track_x_pitch", "li1_track_x_offset", "li1_track_y_pitch", "li1_track_y_offset"))
HALF = 85                                          # half of the 0.17 um access square

def macros(path):
    """Yield dicts: name, size (w,h) nm, site, pins {name: (use, [li1 polygons])}."""
    m = pin = layer = None
    toks = open(path).read().replace(";", " ; ").split()
    i = 0
    while i < len(toks):
        t = toks[i]
        if t == "MACRO":
            m = {"name": toks[i + 1], "size": None, "site": None, "pins": {}}; i += 2; continue
        if m is None:
            i += 1; continue
        if t == "END" and i + 1 < len(toks) and toks[i + 1] == m["name"] and pin is None:
            yield m; m = None; i += 2; continue
        if t == "SIZE" and pin is None:
            m["size"] = (nm(toks[i + 1]), nm(toks[i + 3])); i += 4; continue
        if t == "SITE" and pin is None:
            m["site"] = toks[i + 1]; i += 2; continue
        if t == "PIN":
            pin = toks[i + 1]; m["pins"][pin] = ["SIGNAL", []]; layer = None; i += 2; continue
        if pin is not None:
            if t == "END" and toks[i + 1] == pin:
                pin = None; i += 2; continue
            if t == "USE":
                m["pins"][pin][0] = toks[i + 1].upper()
            elif t == "LAYER":
                layer = toks[i + 1]
            elif t in ("RECT", "POLYGON") and layer == "li1":
                j = i + 1
                if toks[j] == "MASK":
                    j += 2
                k = toks.index(";", j)
                v = [nm(x) for x in toks[j:k]]
                pts = [db.Point(v[n], v[n + 1]) for n in range(0, len(v), 2)]
                poly = db.Polygon(db.Box(pts[0], pts[1])) if t == "RECT" else db.Polygon(pts)
                m["pins"][pin][1].append(poly)
                i = k
        i += 1
    if m is not None:
        raise ValueError(f"MACRO {m['name']} has no END")

misses, count = [], 0
for path in a.lef:
    for m in macros(path):
        count += 1
        where = f"{path}: {m['name']}"
        if m["site"] not in HEIGHTS:
            misses.append(f"{where}: SITE {m['site']} is not {' or '.join(HEIGHTS)}")
            continue
        want_h = HEIGHTS[m["site"]]
        if m["size"] is None or m["size"][0] <= 0 or m["size"][0] % sw or m["size"][1] != want_h:
            misses.append(f"{where}: SIZE {m['size'] and tuple(x / 1000 for x in m['size'])} is not k*{T['site_width']} BY {want_h / 1000} (SITE {m['site']})")
            continue
        w, h = m["size"]
        for pin, (use, polys) in m["pins"].items():
            if use in ("POWER", "GROUND") or not polys:
                continue
            union = db.Region(polys).merged()
            ok = None
            for x in range(xo, w, xp):
                for y in range(yo, h, yp):
                    sq = db.Region(db.Box(x - HALF, y - HALF, x + HALF, y + HALF))
                    if (sq - union).is_empty():
                        ok = (x, y); break
                if ok:
                    break
            if not ok:
                misses.append(f"{where} pin {pin}: no li1 track crossing holds a 0.17x0.17 square (pin li1 bbox {union.bbox().to_dtype(0.001)})")
for s in misses:
    print(s)
print(f"LEF_TRACKS {'FAIL' if misses or not count else 'PASS'} {count} macros, {len(misses)} misses")
sys.exit(1 if misses or not count else 0)
