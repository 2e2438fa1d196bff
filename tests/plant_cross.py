#!/usr/bin/env python3
"""Plants the level shifter's fault: the cross-coupled node cut off its pull-down nfet's drain in the GDS.

usage: plant_cross.py find EXT                  prints the pair, the node cut and its pull-down nfet(s)
       plant_cross.py cut EXT GDS OUT_GDS       cuts it; prints PLANT_CROSS CUT ...
       plant_cross.py check EXT_BEFORE EXT_AFTER
                                                the re-extracted cell (Magic .ext) has the nfet's drain on a net of
                                                its own; prints PLANT_CROSS CHECK ..., exit 1 if not

EXT is Magic's .ext of the cell (signoff/pex.sh leaves it in its run folder); GDS holds the cell as its
one top cell. Nothing is found by coordinates given here: in the .ext, the cross-coupled pair is the two
pfets each of whose gate is the other's drain (the s/d terminal off VPWR); of its two nodes the one that
also gates devices outside the pair and its keepers (the output side: xn in lsbuf_lh_1) is cut, off every nfet that pulls
it to VGND (XMN1's fingers, gate A, and the keeper XMK1, gate xp: where they share a drain, one ring cuts
both, and a keeper left on the node could never pull it down alone, since the other node rises only once
this one is low). In the GDS the nets are traced from diffusion (cut by poly),
tap, poly, li1, met1 and met2 through licon, mcon and via; the nfet's drain is the diffusion beside its
gate whose net is the node's (the net of the gate poly of the pair's other pfet). The li1 of that net
is cut by a 0.05 um ring 0.085 um around the licons of each such drain, so the drain, its licons and
the li1 over them are left an island: the node keeps its pfet and its gates, and loses its pull-down.
The function check then sees X stuck (A = 1 cannot pull the node down). The ring touches only the
node's own li1, and must leave no mcon and no other contact on the island.
A cut of the poly from the other node to the pfet's gate instead would leave that gate floating: the
function check's 1e12 ohm shunt puts it at 0 V, the pfet on, and the cell still works (with a
static current), so that is not the fault planted here.
"""
import os
import re
import sys

sys.dont_write_bytecode = True
HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
from plant_clamp import read_ext  # noqa: E402

L = dict(diff=(65, 20), tap=(65, 44), poly=(66, 20), licon=(66, 44), li1=(67, 20), mcon=(67, 44), met1=(68, 20),
         via=(68, 44), met2=(69, 20))
RING_OFF, RING_W = 85, 50     # nm
POWER, GROUND = "VPWR", "VGND"


def sd(d, power):
    """The s/d terminal of d that is not on power (None if neither or both are)."""
    t = [x for x in (d.d, d.s) if x.upper() != power]
    return t[0] if len(t) == 1 else None


def find(ext):
    """(unit, the cut node, the other node, [(pfet, x, y)] of the pair, [(nfet, x, y)] pulling the node down)."""
    unit, devs = read_ext(ext)
    ps = [(d, x, y) for d, x, y in devs if d.kind == "p" and sd(d, POWER)]
    pairs = {tuple(sorted((sd(p, POWER), sd(q, POWER))))
             for p, _, _ in ps for q, _, _ in ps if p is not q and p.g == sd(q, POWER) and q.g == sd(p, POWER)}
    if len(pairs) != 1:
        sys.exit(f"plant_cross.py: {ext}: {len(pairs)} cross-coupled pfet pairs (want one): {sorted(pairs)}")
    a, b = pairs.pop()
    pair = [(d, x, y) for d, x, y in ps if sd(d, POWER) in (a, b) and d.g in (a, b)]
    # a keeper: an nfet from one node to GROUND gated by the other (it holds the low side while both inputs are off)
    keeper = lambda d: d.kind == "n" and d.g in (a, b) and {d.d, d.s} == {({a, b} - {d.g}).pop(), GROUND}  # noqa: E731
    outside = lambda n: [d for d, _, _ in devs if d.g == n and all(d is not p for p, _, _ in pair)  # noqa: E731
                         and not keeper(d)]
    out = [n for n in (a, b) if outside(n)]
    if len(out) != 1:
        sys.exit(f"plant_cross.py: {ext}: the pair's nodes {a}, {b}: want exactly one gating devices outside the pair")
    node, other = out[0], (b if out[0] == a else a)
    pull = [(d, x, y) for d, x, y in devs if d.kind == "n" and {d.d, d.s} == {node, GROUND}]
    if not pull:
        sys.exit(f"plant_cross.py: {ext}: no nfet between {node} and {GROUND}")
    return unit, node, other, pair, pull


class Nets:
    """The conductors of a flat layout, joined through their contacts (union-find)."""

    def __init__(self, ly, top):
        import klayout.db as db
        self.db = db
        reg = lambda k: db.Region(top.begin_shapes_rec(ly.layer(*L[k]))).merged()  # noqa: E731
        self.r = {k: reg(k) for k in L}
        self.r["sd"] = (self.r["diff"] - self.r["poly"]).merged()       # diffusion cut by its gates
        self.gates = (self.r["diff"] & self.r["poly"]).merged()
        self.polys = [(k, p) for k in ("sd", "tap", "poly", "li1", "met1", "met2") for p in self.r[k].each()]
        self.up = list(range(len(self.polys)))
        for cut, below, above in (("licon", ("sd", "tap", "poly"), ("li1",)), ("mcon", ("li1",), ("met1",)),
                                  ("via", ("met1",), ("met2",))):
            for c in self.r[cut].each():
                cr = db.Region(c)
                hit = [i for i, (k, p) in enumerate(self.polys) if k in below + above and not (db.Region(p) & cr).is_empty()]
                for i in hit[1:]:
                    self.join(hit[0], i)

    def root(self, i):
        while self.up[i] != i:
            self.up[i] = self.up[self.up[i]]
            i = self.up[i]
        return i

    def join(self, i, j):
        self.up[self.root(i)] = self.root(j)

    def at(self, kind, region):
        """Indexes of the conductors of kind that touch region."""
        return [i for i, (k, p) in enumerate(self.polys) if k == kind and not (self.db.Region(p) & region).is_empty()]


def gate_at(nets, unit, dbu_nm, x, y):
    db = nets.db
    px, py = round((x + 0.5) * unit / dbu_nm), round((y + 0.5) * unit / dbu_nm)
    g = [p for p in nets.gates.each() if not (db.Region(p) & db.Region(db.Box(px - 1, py - 1, px + 1, py + 1))).is_empty()]
    if len(g) != 1:
        sys.exit(f"plant_cross.py: no gate at ({px * dbu_nm / 1000:.3f}, {py * dbu_nm / 1000:.3f}) um")
    return g[0]


def cut(ext, gds_in, gds_out):
    import klayout.db as db
    unit, node, other, pair, pull = find(ext)
    ly = db.Layout()
    ly.read(gds_in)
    top = ly.top_cell()
    dbu_nm = ly.dbu * 1000
    nets = Nets(ly, top)
    # the node's net: that of the gate poly of the pair's pfet whose gate is the node
    p = next((d, x, y) for d, x, y in pair if d.g == node)
    pg = nets.at("poly", db.Region(gate_at(nets, unit, dbu_nm, p[1], p[2])))
    want = {nets.root(i) for i in pg}
    drains = {}
    for d, x, y in pull:
        g = gate_at(nets, unit, dbu_nm, x, y).bbox()
        for i in nets.at("sd", db.Region(g.enlarged(1, 0))):
            if nets.root(i) in want:
                drains[i] = nets.polys[i][1]
    if not drains:
        sys.exit(f"plant_cross.py: no diffusion of {node}'s pull-down nfet(s) is on {node}'s net in {gds_in}")
    li_layer = ly.layer(*L["li1"])
    li = db.Region(top.shapes(li_layer))
    ring_all, where = db.Region(), []
    contacts = nets.r["licon"] + nets.r["mcon"]
    for i, dp in sorted(drains.items()):
        lic = nets.r["licon"] & db.Region(dp)
        inner = lic.bbox().enlarged(round(RING_OFF / dbu_nm), round(RING_OFF / dbu_nm))
        outer = inner.enlarged(round(RING_W / dbu_nm), round(RING_W / dbu_nm))
        mine = db.Region()
        for k in nets.at("li1", lic):
            mine.insert(nets.polys[k][1])
        ring = (db.Region(outer) - db.Region(inner)) & mine
        if not (ring & contacts).is_empty():
            sys.exit(f"plant_cross.py: the ring around {node}'s drain contacts at {inner} would cut a contact")
        island = (mine & db.Region(inner)).merged()
        stray = (contacts & island).merged() - lic
        if not stray.is_empty():
            sys.exit(f"plant_cross.py: the li1 over {node}'s drain contacts at {inner} holds another contact ({stray})")
        ring_all += ring
        where.append(f"x {inner.left * ly.dbu:.3f}..{inner.right * ly.dbu:.3f} y {inner.bottom * ly.dbu:.3f}.."
                     f"{inner.top * ly.dbu:.3f} um ({lic.count()} licons)")
    top.shapes(li_layer).clear()
    top.shapes(li_layer).insert((li - ring_all).merged())
    ly.write(gds_out)
    names = ", ".join(f"{d.name} (gate {d.g})" for d, _, _ in pull)
    print(f"PLANT_CROSS CUT node {node} (the pair's output side; the other node {other}) off the drain of its "
          f"pull-down nfet(s) {names}: li1 ring around the drain contacts at {'; '.join(where)} -> {gds_out}")


def check(ext_before, ext_after):
    """Magic names a net after a point of it, so nets are matched by the devices' places, not by name."""
    _, node, _, pair, pull = find(ext_before)
    _, after = read_ext(ext_after)
    at = lambda spots, kind: [d for d, x, y in after if (x, y) in spots and d.kind == kind]  # noqa: E731
    now = at({(x, y) for _, x, y in pull}, "n")
    gate = at({(x, y) for d, x, y in pair if d.g == node}, "p")
    if len(now) != len(pull) or len(gate) != 1:
        print(f"PLANT_CROSS CHECK FAIL: {len(now)} of {len(pull)} pull-down nfets and {len(gate)} of 1 pfet at their "
              f"places in {ext_after}")
        return 1
    drains = {t for d in now for t in (d.d, d.s) if t.upper() != GROUND}
    others = [d.name for d, _, _ in after if all(d is not n for n in now) and drains & {d.d, d.g, d.s, d.b}]
    node_now = gate[0].g
    users = [d.name for d, _, _ in after if node_now in (d.d, d.g, d.s)]
    if node_now in drains or others:
        print(f"PLANT_CROSS CHECK FAIL: the pull-down's drain {sorted(drains)} touches {others}; the node is now {node_now}")
        return 1
    print(f"PLANT_CROSS CHECK OK: {len(now)} pull-down finger(s) of {node} now drain into {sorted(drains)}, which touch "
          f"nothing else; the node ({node_now} now) keeps {len(users)} terminals")
    return 0


def main(argv):
    if len(argv) == 3 and argv[1] == "find":
        _, node, other, pair, pull = find(argv[2])
        print(f"PLANT_CROSS FIND node {node}, other {other}; pair {[d.name for d, _, _ in pair]}; "
              f"pull-down {[d.name for d, _, _ in pull]}")
        return 0
    if len(argv) == 5 and argv[1] == "cut":
        cut(*argv[2:])
        return 0
    if len(argv) == 4 and argv[1] == "check":
        return check(*argv[2:])
    sys.exit(__doc__)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
