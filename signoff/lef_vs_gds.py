#!/usr/bin/env python3
"""LEF pins against the layout: every PIN shape sits on GDS metal of its own net, every GDS label in its LEF pin.

usage: $PYTHON_EXE lef_vs_gds.py LEF GDS [LEF GDS ...]
  Each pair is one cell's views (build/cells/<cell>/minirail__<cell>.lef/.gds) or the merged library
  (build/lib/minirail.lef build/lib/minirail.gds); a MACRO is matched to the GDS cell of its name.

Per MACRO (the GDS cell is flattened first):
  - nets come from connectivity poly-licon-li1-mcon-met1-via-met2-via2-met3-via3-met4-via4-met5 over the
    merged drawing layers (shapes that touch or overlap are one net; a via joins the layers it overlaps);
    nwell (64/20) and pwell (64/44 + pwell pin 122/16) are nets of their own; diffusion is not a conductor here.
    A net is named by the labels on it: texts on the label/pin layers of its layer (li1 67/5 67/16,
    met1 68/5 68/16, met2 69/5 69/16, ..., poly 66/5 66/16, nwell 64/5 64/16, pwell 64/59 122/16).
  - every PIN PORT RECT/POLYGON/PATH on a layer lies inside the GDS shapes of a net labelled with the pin's
    name on that layer (a shape on another net's metal, or half off the metal, is a miss);
  - every GDS label lies inside (or on the edge of) a LEF shape of the pin of its name on its layer, and
    touches a drawn shape of its layer;
  - every LEF PIN has a GDS label of its name, every GDS label a LEF PIN; one net carrying two names is a miss
    (a short between pins).
  OBS is ignored. GDS top cells with no MACRO are misses; ORIGIN or a FOREIGN offset other than 0 0 is reported.
Prints one line per miss and "LEF_VS_GDS PASS|FAIL <n> macros, <m> pins, <k> misses"; exit 0 pass, 1 fail
(also when no MACRO was compared), 2 on unreadable input.
"""
import os
import sys

import klayout.db as db

sys.dont_write_bytecode = True  # no __pycache__ next to lefpins.py
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import lefpins  # noqa: E402

# LEF layer -> (GDS drawing layers, GDS label/pin layers that name its nets)
LAYERS = {
    "nwell": ([(64, 20)], [(64, 5), (64, 16)]),
    "pwell": ([(64, 44), (122, 16)], [(64, 59), (122, 16)]),
    "poly": ([(66, 20)], [(66, 5), (66, 16)]),
    "li1": ([(67, 20)], [(67, 5), (67, 16)]),
    "met1": ([(68, 20)], [(68, 5), (68, 16)]),
    "met2": ([(69, 20)], [(69, 5), (69, 16)]),
    "met3": ([(70, 20)], [(70, 5), (70, 16)]),
    "met4": ([(71, 20)], [(71, 5), (71, 16)]),
    "met5": ([(72, 20)], [(72, 5), (72, 16)]),
}
# cut layer joining two conductors
VIAS = [((66, 44), "poly", "li1"), ((67, 44), "li1", "met1"), ((68, 44), "met1", "met2"),
        ((69, 44), "met2", "met3"), ((70, 44), "met3", "met4"), ((71, 44), "met4", "met5")]


def um(v, dbu):
    return f"{v * dbu:.3f}".rstrip("0").rstrip(".")


def flat_copy(ly, name):
    """A flattened copy of cell `name` (its own Layout)."""
    out = db.Layout()
    out.dbu = ly.dbu
    top = out.create_cell(name)
    top.copy_tree(ly.cell(name))
    top.flatten(True)
    return out, top


class Nets:
    """The nets of a flat cell: merged polygons per LEF layer, union-find over them, labels."""

    def __init__(self, ly, top):
        self.polys = {}                     # layer -> [Polygon] (merged)
        self.region = {}                    # layer -> merged Region
        for lay, (draw, _) in LAYERS.items():
            r = db.Region()
            for ld in draw:
                r += db.Region(top.shapes(ly.layer(*ld)))
            r.merge()
            self.region[lay] = r
            self.polys[lay] = list(r.each())
        self.parent = {(lay, i): (lay, i) for lay, ps in self.polys.items() for i in range(len(ps))}
        for cut, a, b in VIAS:
            for v in db.Region(top.shapes(ly.layer(*cut))).merged().each():
                vr = db.Region(v)
                hit = [(lay, i) for lay in (a, b) for i, p in enumerate(self.polys[lay])
                       if p.bbox().overlaps(v.bbox()) and not (vr & db.Region(p)).is_empty()]
                for k in hit[1:]:
                    self.union(hit[0], k)
        # labels: (name, layer, DPoint-free integer Point, net or None)
        self.labels = []
        self.names = {}                     # net root -> set of label names
        for lay, (_, texts) in LAYERS.items():
            for ld in texts:
                for s in top.shapes(ly.layer(*ld)).each():
                    if not s.is_text():
                        continue
                    t = s.text
                    p = t.trans.disp
                    p = db.Point(p.x, p.y)
                    net = next((self.find((lay, i)) for i, q in enumerate(self.polys[lay]) if q.inside(p)), None)
                    self.labels.append((t.string, lay, p, net))
                    if net is not None:
                        self.names.setdefault(net, set()).add(t.string)

    def find(self, k):
        while self.parent[k] != k:
            self.parent[k] = self.parent[self.parent[k]]
            k = self.parent[k]
        return k

    def union(self, a, b):
        ra, rb = self.find(a), self.find(b)
        if ra != rb:
            self.parent[rb] = ra

    def net_region(self, layer, name):
        """The layer's shapes of every net labelled `name`."""
        return db.Region([p for i, p in enumerate(self.polys[layer])
                          if name in self.names.get(self.find((layer, i)), ())])

    def nets_under(self, layer, poly):
        """Names ('?' for an unlabelled net) of the nets whose layer shapes overlap poly."""
        pr = db.Region(poly)
        out = set()
        for i, p in enumerate(self.polys[layer]):
            if p.bbox().overlaps(poly.bbox()) and not (pr & db.Region(p)).is_empty():
                out.add("/".join(sorted(self.names.get(self.find((layer, i)), {"?"}))))
        return sorted(out)


def check_macro(m, ly, where):
    misses = []
    dbu = ly.dbu
    if m.foreign and m.foreign[0] != m.name:
        misses.append(f"{where}: FOREIGN {m.foreign[0]} is not the MACRO name")
    if m.origin != (0, 0) or (m.foreign and m.foreign[1:] != (0, 0)):
        misses.append(f"{where}: ORIGIN/FOREIGN offset other than 0 0 is not supported")
    fl, top = flat_copy(ly, m.name)
    nets = Nets(fl, top)
    for names in nets.names.values():
        if len(names) > 1:
            misses.append(f"{where}: one GDS net carries labels {', '.join(sorted(names))} (short)")
    labelled = {n for n, _, _, _ in nets.labels}
    for pin in m.pins.values():
        if pin.name not in labelled:
            misses.append(f"{where}: LEF PIN {pin.name} has no GDS label")
        if not pin.shapes:
            misses.append(f"{where}: LEF PIN {pin.name} has no PORT shapes")
        for st in pin.unsupported:
            misses.append(f"{where}: LEF PIN {pin.name}: PORT statement not checked: {st}")
        for layer, poly in pin.shapes:
            box = poly.bbox()
            shape = f"{'RECT' if poly.is_box() else 'POLYGON'} {' '.join(um(v, dbu) for v in (box.left, box.bottom, box.right, box.top))}"
            if layer not in LAYERS:
                misses.append(f"{where}: LEF PIN {pin.name} {shape} on layer {layer}: no GDS layer known")
                continue
            if (db.Region(poly) - nets.net_region(layer, pin.name)).is_empty():
                continue
            under = nets.nets_under(layer, poly)
            off = not (db.Region(poly) - nets.region[layer]).is_empty()
            why = []
            if under:
                why.append("lies on net " + ", ".join(under))
            if off:
                why.append(f"reaches off the {layer} shapes")
            misses.append(f"{where}: LEF PIN {pin.name} {shape} on {layer} is not inside a {layer} shape of net "
                          f"{pin.name}: {'; '.join(why) or 'no net'}")
    for name, layer, p, net in nets.labels:
        at = f"({um(p.x, dbu)}, {um(p.y, dbu)})"
        if net is None:
            misses.append(f"{where}: GDS label {name} at {at} on {layer} touches no {layer} shape")
        pin = m.pins.get(name)
        if pin is None:
            misses.append(f"{where}: GDS label {name} at {at} on {layer} has no LEF PIN")
            continue
        if any(lay == layer and poly.inside(p) for lay, poly in pin.shapes):
            continue
        other = sorted({q.name for q in m.pins.values() for lay, poly in q.shapes if lay == layer and poly.inside(p)})
        misses.append(f"{where}: GDS label {name} at {at} on {layer} lies outside LEF PIN {name}'s {layer} shapes"
                      + (f" (inside LEF PIN {', '.join(other)})" if other else ""))
    return misses


def main(argv):
    if len(argv) < 2 or len(argv) % 2:
        print(__doc__)
        print("LEF_VS_GDS ERROR: arguments must be LEF GDS pairs")
        return 2
    misses, n_macros, n_pins = [], 0, 0
    for lef, gds in zip(argv[0::2], argv[1::2]):
        try:
            ly = db.Layout()
            ly.read(gds)
            ms = lefpins.macros(lef, ly.dbu)
        except Exception as e:  # unreadable or malformed input
            print(f"LEF_VS_GDS ERROR: {lef} / {gds}: {e}")
            return 2
        names = {m.name for m in ms}
        for m in ms:
            where = f"{os.path.basename(lef)}: {m.name}"
            if ly.cell(m.name) is None:
                misses.append(f"{where}: no GDS cell {m.name} in {gds}")
                continue
            n_macros += 1
            n_pins += len(m.pins)
            misses += check_macro(m, ly, where)
        for c in ly.top_cells():
            if c.name not in names:
                misses.append(f"{os.path.basename(gds)}: GDS top cell {c.name} has no MACRO in {lef}")
    for s in misses:
        print(s)
    ok = not misses and n_macros > 0
    print(f"LEF_VS_GDS {'PASS' if ok else 'FAIL'} {n_macros} macros, {n_pins} pins, {len(misses)} misses")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
