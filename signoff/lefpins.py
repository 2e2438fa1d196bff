"""A small LEF reader for the pin geometry of MACROs (no argparse, no side effects: import it freely).

    import lefpins
    for m in lefpins.macros("build/lib/minirail.lef"):
        m.name, m.foreign, m.origin, m.size            # 'minirail__inv_1', ('minirail__inv_1', 0, 0), (0, 0), (1380, 2380)
        for pin in m.pins.values():                     # in file order
            pin.name, pin.direction, pin.use            # 'A', 'INPUT', 'SIGNAL'
            for layer, poly in pin.shapes:              # 'li1', klayout.db.Polygon in integer database units
                ...

Lengths are integer database units (dbu, default 0.001 um). RECT, POLYGON and PATH (with the LAYER's WIDTH)
become polygons; MASK numbers are dropped. OBS is read over and ignored. Statements the reader does not know
are skipped to their ';'. A VIA inside a PORT is not expanded: it is listed in pin.unsupported, so a caller
can report it instead of passing it silently. ValueError on a file that is not well-formed (e.g. a MACRO with no END).
"""
import re

import klayout.db as db

_TOKEN = re.compile(r'"[^"]*"|;|[^\s;]+')


class Pin:
    def __init__(self, name):
        self.name = name
        self.direction = None
        self.use = "SIGNAL"
        self.shapes = []          # (layer name, db.Polygon in dbu)
        self.unsupported = []     # text of PORT statements not turned into shapes (VIA ...)


class Macro:
    def __init__(self, name):
        self.name = name
        self.cls = None
        self.foreign = None       # (name, x, y) in dbu
        self.origin = (0, 0)
        self.size = None
        self.site = None
        self.pins = {}


def tokens(path):
    text = "\n".join(line.split("#", 1)[0] for line in open(path).read().splitlines())
    return _TOKEN.findall(text)


class _Reader:
    def __init__(self, toks, dbu):
        self.t, self.i, self.dbu = toks, 0, dbu

    def peek(self, k=0):
        return self.t[self.i + k] if self.i + k < len(self.t) else None

    def next(self):
        if self.i >= len(self.t):
            raise ValueError("unexpected end of LEF")
        self.i += 1
        return self.t[self.i - 1]

    def statement(self):
        """The tokens up to (without) the next ';', which is consumed."""
        out = []
        while True:
            t = self.next()
            if t == ";":
                return out
            out.append(t)

    def nm(self, v):
        return int(round(float(v) / self.dbu))

    def geometry(self, pin):
        """LAYER/RECT/POLYGON/PATH/VIA statements up to END (consumed); shapes go to pin (None: read over)."""
        layer, width = None, 0
        while True:
            t = self.next()
            if t == "END":
                return
            st = self.statement()
            if t == "LAYER":
                layer, width = st[0], 0
                continue
            if t == "WIDTH":
                width = self.nm(st[0])
                continue
            if pin is None:
                continue
            if t in ("RECT", "POLYGON", "PATH"):
                if st and st[0] == "MASK":
                    st = st[2:]
                if st and st[0] == "ITERATE":
                    pin.unsupported.append(" ".join([t] + st))
                    continue
                v = [self.nm(x) for x in st if x not in ("(", ")")]
                pts = [db.Point(v[k], v[k + 1]) for k in range(0, len(v) - 1, 2)]
                if layer is None or len(v) % 2 or len(pts) < 2:
                    raise ValueError(f"PIN {pin.name}: bad {t} {' '.join(st)}")
                if t == "RECT":
                    poly = db.Polygon(db.Box(pts[0], pts[1]))
                elif t == "POLYGON":
                    poly = db.Polygon(pts)
                else:
                    poly = db.Path(pts, width, width // 2, width // 2).polygon()
                pin.shapes.append((layer, poly))
            elif t in ("VIA",):
                pin.unsupported.append(" ".join([t] + st))
            # CLASS, SPACING, DESIGNRULEWIDTH and the like: nothing to keep

    def pin(self, name):
        p = Pin(name)
        while True:
            t = self.next()
            if t == "END":
                if self.next() != name:
                    raise ValueError(f"PIN {name}: END of another name")
                return p
            if t == "PORT":
                self.geometry(p)
                continue
            st = self.statement()
            if t == "DIRECTION" and st:
                p.direction = st[0].upper()
            elif t == "USE" and st:
                p.use = st[0].upper()

    def macro(self, name):
        m = Macro(name)
        while True:
            t = self.next()
            if t == "END":
                if self.peek() == name:
                    self.next()
                    return m
                raise ValueError(f"MACRO {name}: unexpected END {self.peek()}")
            if t == "PIN":
                pname = self.next()
                if pname in m.pins:
                    raise ValueError(f"MACRO {name}: PIN {pname} twice")
                m.pins[pname] = self.pin(pname)
                continue
            if t == "OBS":
                self.geometry(None)
                continue
            st = self.statement()
            if t == "CLASS":
                m.cls = " ".join(st)
            elif t == "FOREIGN" and st:
                m.foreign = (st[0], self.nm(st[1]) if len(st) > 2 else 0, self.nm(st[2]) if len(st) > 2 else 0)
            elif t == "ORIGIN" and len(st) >= 2:
                m.origin = (self.nm(st[0]), self.nm(st[1]))
            elif t == "SIZE" and len(st) >= 3:
                m.size = (self.nm(st[0]), self.nm(st[2]))
            elif t == "SITE" and st:
                m.site = st[0]


def macros(path, dbu=0.001):
    """The MACROs of a LEF file, in file order (a list of Macro)."""
    r = _Reader(tokens(path), dbu)
    out = []
    while r.peek() is not None:
        t = r.next()
        if t == "MACRO":
            out.append(r.macro(r.next()))
        elif t in ("PROPERTYDEFINITIONS", "UNITS"):          # blocks whose statements could name MACRO
            while not (r.peek() == "END" and r.peek(1) == t):
                r.next()
            r.i += 2
    return out
