"""Reading a Liberty for the independent arc check (tests/arc_check.py): units, conventions, operating point,
voltage_map, table templates, each pin's swing, and the Liberty boolean expressions of `function` and `when`.

Written apart from char/: only char/libparse.py, a generic Liberty reader, is loaded (by path, without
touching sys.path).  Units it converts to: ns, pF, V, uW (leakage), pJ (internal energy).
"""
import importlib.util
import math
import os
import re
import sys

sys.dont_write_bytecode = True  # no __pycache__ in the repo
HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
# char/libparse.py, a generic Liberty reader, loaded by path (nothing else from char/, and no
# change to sys.path of a test runner that imports this module for within())
_spec = importlib.util.spec_from_file_location("libparse", os.path.join(ROOT, "char", "libparse.py"))
libparse = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(libparse)

TABLES_T = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
TABLES_P = ("rise_power", "fall_power")


class ToolError(Exception):
    pass



# ------------------------------------------------------------------------------------------------
# Liberty boolean expressions: ! and ' (not) > ^ (xor) > & * space (and) > | + (or)

_TOK = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_.\[\]]*)|([01])|([!'&*|+^()]))")


def parse_bool(s):
    toks, pos, s = [], 0, s.strip()
    while pos < len(s):
        m = _TOK.match(s, pos)
        if not m or m.end() == pos:
            if s[pos:].strip():
                raise ToolError(f"cannot parse boolean expression {s!r} near {s[pos:]!r}")
            break
        pos = m.end()
        tok = ("id", m.group(1)) if m.group(1) else ("c", int(m.group(2))) if m.group(2) else ("op", m.group(3))
        # juxtaposition is AND: operand-end followed by operand-start
        if toks and (toks[-1][0] in ("id", "c") or toks[-1][1] in (")", "'")) and \
                (tok[0] in ("id", "c") or tok[1] in ("(", "!")):
            toks.append(("op", "&"))
        toks.append(tok)
    i = 0

    def peek():
        return toks[i] if i < len(toks) else (None, None)

    def take():
        nonlocal i
        if i >= len(toks):
            raise ToolError(f"boolean expression {s!r} ends early")
        i += 1
        return toks[i - 1]

    def p_or():
        a = p_and()
        while peek()[1] in ("|", "+"):
            take()
            a = ("or", a, p_and())
        return a

    def p_and():
        a = p_xor()
        while peek()[1] in ("&", "*"):
            take()
            a = ("and", a, p_xor())
        return a

    def p_xor():
        a = p_un()
        while peek()[1] == "^":
            take()
            a = ("xor", a, p_un())
        return a

    def p_un():
        if peek()[1] == "!":
            take()
            return ("not", p_un())
        t = take()
        if t[0] == "id":
            a = ("id", t[1])
        elif t[0] == "c":
            a = ("c", t[1])
        elif t[1] == "(":
            a = p_or()
            if take()[1] != ")":
                raise ToolError(f"unbalanced parentheses in {s!r}")
        else:
            raise ToolError(f"bad boolean expression {s!r}")
        while peek()[1] == "'":
            take()
            a = ("not", a)
        return a

    tree = p_or()
    if i != len(toks):
        raise ToolError(f"trailing tokens in boolean expression {s!r}")
    return tree


def ev(tree, vals):
    op = tree[0]
    if op == "id":
        if tree[1] not in vals:
            raise ToolError(f"expression names unknown pin {tree[1]}")
        return bool(vals[tree[1]])
    if op == "c":
        return bool(tree[1])
    if op == "not":
        return not ev(tree[1], vals)
    a, b = ev(tree[1], vals), ev(tree[2], vals)
    return (a and b) if op == "and" else (a or b) if op == "or" else (a != b)


def names_in(tree):
    if tree[0] == "id":
        return {tree[1]}
    if tree[0] == "c":
        return set()
    return set().union(*(names_in(t) for t in tree[1:]))


# ------------------------------------------------------------------------------------------------
# reading the Liberty

def num(x):
    try:
        return float(x)
    except (TypeError, ValueError):
        raise ToolError(f"not a number: {x!r}")


def unit(s, table, what):
    m = re.fullmatch(r"\s*([0-9.]+)\s*([a-zA-Z]+)\s*", str(s))
    if not m or m.group(2).lower() not in table:
        raise ToolError(f"unsupported {what} {s!r}")
    return float(m.group(1)) * table[m.group(2).lower()]


class Lib:
    def __init__(self, path):
        text = open(path).read()
        try:
            self.g = libparse.parse(text)
        except Exception as e:  # noqa: BLE001
            raise ToolError(f"{path}: {e}")
        a = self.g.attrs
        # unit factors to ns, pF, V, uW; energy unit = cap unit x V^2 -> pJ
        self.t_ns = unit(a.get("time_unit", "1ns"), {"ns": 1, "ps": 1e-3, "us": 1e3}, "time_unit")
        self.v = unit(a.get("voltage_unit", "1V"), {"v": 1, "mv": 1e-3}, "voltage_unit")
        cu = a.get("capacitive_load_unit")
        if not cu or len(cu) != 2:
            raise ToolError("capacitive_load_unit missing")
        self.c_pf = num(cu[0]) * {"pf": 1.0, "ff": 1e-3}.get(cu[1].lower(), float("nan"))
        if not math.isfinite(self.c_pf):
            raise ToolError(f"unsupported capacitive_load_unit {cu}")
        self.leak_uw = unit(a.get("leakage_power_unit", "1uW"),
                            {"w": 1e6, "mw": 1e3, "uw": 1, "nw": 1e-3, "pw": 1e-6, "fw": 1e-9},
                            "leakage_power_unit")
        self.e_pj = self.c_pf * self.v * self.v
        pct = lambda k, d: num(a.get(k, d)) / 100.0  # noqa: E731
        self.in_th = {"rise": pct("input_threshold_pct_rise", 50), "fall": pct("input_threshold_pct_fall", 50)}
        self.out_th = {"rise": pct("output_threshold_pct_rise", 50), "fall": pct("output_threshold_pct_fall", 50)}
        self.slew_th = {e: (pct(f"slew_lower_threshold_pct_{e}", 20), pct(f"slew_upper_threshold_pct_{e}", 80))
                        for e in ("rise", "fall")}
        self.derate = num(a.get("slew_derate_from_library", 1))
        # operating point: the default operating_conditions, else nom_*
        oc = None
        if "default_operating_conditions" in a:
            oc = self.g.one("operating_conditions", a["default_operating_conditions"])
        if oc is None and self.g.find("operating_conditions"):
            oc = self.g.find("operating_conditions")[0]
        src = oc.attrs if oc is not None else {}
        self.temp = num(src.get("temperature", a.get("nom_temperature")))
        self.vdd = num(src.get("voltage", a.get("nom_voltage"))) * self.v
        self.vmap = {name: num(v) * self.v for name, v in self.g.every("voltage_map")}
        self.templates = {}
        for kind in ("lu_table_template", "power_lut_template"):
            for t in self.g.find(kind):
                self.templates[t.args[0]] = t
        self.cells = self.g.find("cell")


def table_of(lib, g, is_power):
    """Table group -> (slews ns, loads pF, rows[slew][load] in ns or pJ)."""
    if not g.args or g.args[0] == "scalar":
        raise ToolError(f"{g.kind}: scalar/unnamed table not supported")
    t = lib.templates.get(g.args[0])
    if t is None:
        raise ToolError(f"{g.kind}: template {g.args[0]} not found")
    var = [t.attrs.get("variable_1"), t.attrs.get("variable_2")]
    idx = [g.attrs.get("index_1", t.attrs.get("index_1")), g.attrs.get("index_2", t.attrs.get("index_2"))]
    if None in idx or None in var:
        raise ToolError(f"{g.kind}: template {g.args[0]} lacks variables or indices")
    idx = [libparse.floats(x[0] if isinstance(x, list) else x) for x in idx]
    if "values" not in g.attrs:
        raise ToolError(f"{g.kind}: no values")
    vals = libparse.table(g)
    slew_vars = ("input_net_transition", "input_transition_time")
    load_vars = ("total_output_net_capacitance",)
    if var[0] in slew_vars and var[1] in load_vars:
        s, c, rows = idx[0], idx[1], vals
    elif var[1] in slew_vars and var[0] in load_vars:
        s, c = idx[1], idx[0]
        rows = [list(r) for r in zip(*vals)] if vals else []
    else:
        raise ToolError(f"{g.kind}: unsupported template variables {var}")
    if len(rows) != len(s) or any(len(r) != len(c) for r in rows):
        raise ToolError(f"{g.kind}: values are not {len(s)}x{len(c)}")
    f = lib.e_pj if is_power else lib.t_ns
    return ([x * lib.t_ns for x in s], [x * lib.c_pf for x in c], [[x * f for x in r] for r in rows])


def picks(n1, n2):
    """Table points checked: the four corners and the middle."""
    return sorted({(0, 0), (0, n2 - 1), (n1 - 1, 0), (n1 - 1, n2 - 1), (n1 // 2, n2 // 2)})


def short(name):
    return name.split("__", 1)[1] if "__" in name else name


def pin_voltage(lib, cell, pin, kind):
    """Swing of a signal pin: its input/output_signal_level or related_power_pin's voltage_map."""
    pg = {g.args[0]: g for g in cell.find("pg_pin")}
    lvl = pin.attrs.get(f"{kind}_signal_level")
    if lvl is None:
        rp = pin.attrs.get("related_power_pin")
        if rp is None:
            return lib.vdd
        if rp not in pg:
            raise ToolError(f"pin {pin.args[0]}: related_power_pin {rp} is no pg_pin")
        lvl = pg[rp].attrs.get("voltage_name", rp)
    if lvl not in lib.vmap:
        raise ToolError(f"pin {pin.args[0]}: no voltage_map for {lvl}")
    return lib.vmap[lvl]
