#!/usr/bin/env python3
"""Compares the committed library views with a fresh build, and the Verilog delays with the Liberty.

  compare_views.py liberty|verilog|datasheet BUILT COMMITTED
      Every word must be equal and every number within 1 % of the committed one, or within a floor:
      0.5 ps for Liberty times (ns tables, max_transition), one unit of the last printed digit in the
      Verilog and the datasheet (their numbers are rounded). A float in the last digit then does not
      fail a machine, while a figure 1.5 % off does.
  compare_views.py specify LIBERTY VERILOG
      Every specify path delay equals the Liberty's cell_rise / cell_fall at the input slew and load
      the Verilog's header names, rounded to the Verilog's integer ps.
Prints one line per miss and VIEWS PASS|FAIL; exit 0 / 1 (2 on unreadable input).
"""
import os
import re
import sys

sys.dont_write_bytecode = True  # no __pycache__ in the repo
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "char"))
import libparse as L  # noqa: E402

REL = 0.01                     # 1 % of the committed figure
LIB_TIME_FLOOR = 0.0005        # ns: 0.5 ps
LIB_TIME_GROUPS = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}
LIB_TIME_ATTRS = {"max_transition", "default_max_transition"}
NUM = r"[-+]?(?:\d+\.\d*|\.\d+|\d+)(?:[eE][-+]?\d+)?"
TOKEN = re.compile(rf"({NUM})|(\s+)|([A-Za-z_][\w.]*)|(.)", re.S)


def agree(built, committed, floor):
    """The gate: within 1 % of the committed figure, or within the floor."""
    return abs(built - committed) <= max(REL * abs(committed), floor)


def last_digit(text):
    """One unit of the last printed digit of a number ('97' -> 1, '93.4' -> 0.1)."""
    mant = re.split("[eE]", text)[0]
    exp = int(re.split("[eE]", text)[1]) if re.search("[eE]", text) else 0
    decimals = len(mant.split(".")[1]) if "." in mant else 0
    return 10.0 ** (exp - decimals)


def tokens(text):
    """(kind, text, line): kind 'num' or 'word' (whitespace dropped)."""
    out, line = [], 1
    for m in TOKEN.finditer(text):
        if m.group(2):
            line += m.group(2).count("\n")
            continue
        out.append(("num" if m.group(1) else "word", m.group(0), line))
    return out


def liberty_time_context(toks):
    """For each token, whether a number there is a time (in a delay/transition table or attribute)."""
    groups, attr, is_time = [], "", []
    for i, (kind, text, _) in enumerate(toks):
        if text == "{":   # group kind: the word before the "(" of "kind (args) {"
            k = max(n for n in range(i) if toks[n][1] == "(")
            groups.append(toks[k - 1][1])
        elif text == "}" and groups:
            groups.pop()
        if text in ";{}":
            attr = ""
        elif not attr and kind == "word" and re.match(r"[A-Za-z_]", text):
            attr = text   # the first word of a statement names it
        is_time.append((bool(groups) and groups[-1] in LIB_TIME_GROUPS) or attr in LIB_TIME_ATTRS)
    return is_time


def compare_text(kind, built_path, committed_path):
    built, committed = open(built_path).read(), open(committed_path).read()
    bt, ct = tokens(built), tokens(committed)
    time_at = liberty_time_context(ct) if kind == "liberty" else [False] * len(ct)
    misses = []
    if len(bt) != len(ct):
        misses.append(f"{committed_path}: {len(ct)} tokens, the fresh build has {len(bt)}")
    for (bk, btext, _), (ck, ctext, line), is_time in zip(bt, ct, time_at):
        if bk != ck or (ck == "word" and btext != ctext):
            misses.append(f"{committed_path}:{line}: '{ctext}', the fresh build has '{btext}'")
        elif ck == "num":
            floor = (LIB_TIME_FLOOR if is_time else 0.0) if kind == "liberty" else last_digit(ctext)
            if not agree(float(btext), float(ctext), floor):
                misses.append(f"{committed_path}:{line}: {ctext}, the fresh build has {btext} "
                              f"({(float(btext) / float(ctext) - 1) * 100 if float(ctext) else float('inf'):+.2f} %)")
        if len(misses) >= 20:
            break
    return misses


def lookup(table, index_1, index_2, x, y):
    """Bilinear interpolation inside the table (exact on grid points), as STA does."""
    def span(idx, v):
        k = max(0, min(len(idx) - 2, next((n for n in range(len(idx) - 1) if v <= idx[n + 1]), len(idx) - 2)))
        return k, (v - idx[k]) / (idx[k + 1] - idx[k])
    i, fi = span(index_1, x)
    j, fj = span(index_2, y)
    t = table
    return ((1 - fi) * (1 - fj) * t[i][j] + fi * (1 - fj) * t[i + 1][j] +
            (1 - fi) * fj * t[i][j + 1] + fi * fj * t[i + 1][j + 1])


def compare_specify(lib_path, verilog_path):
    lib = L.parse(open(lib_path).read())
    text = open(verilog_path).read()
    m = re.search(r"specify delays: Liberty at ([\d.]+) ps input slew, ([\d.]+) fF load", text)
    if not m:
        return [f"{verilog_path}: the header names no Liberty point ('specify delays: Liberty at ...')"]
    slew, load = float(m[1]) / 1e3, float(m[2]) / 1e3   # ns, pF
    misses, paths = [], 0
    for mod in re.finditer(r"module (\S+)\s*\((.*?)endmodule", text, re.S):
        name, body = mod[1], mod[2]
        lines = re.findall(r"^\s*(?:if\s*\((.*?)\)\s*)?\((\w+)\s*=>\s*(\w+)\)\s*=\s*\((\d+),\s*(\d+)\);", body, re.M)
        cell = lib.one("cell", name)
        if cell is None:
            if lines:
                misses.append(f"{verilog_path}: {name} has path delays but no Liberty cell")
            continue
        for cond, pin, out, rise, fall in lines:
            paths += 1
            groups = [t for t in cell.one("pin", out).find("timing") if t.attrs.get("related_pin") == pin
                      and (not cond or t.attrs.get("when", "").replace(" ", "") == cond.replace(" ", ""))]
            if len(groups) != 1:
                misses.append(f"{verilog_path}: {name} ({pin} => {out}): {len(groups)} Liberty timing groups match")
                continue
            for edge, got in (("cell_rise", int(rise)), ("cell_fall", int(fall))):
                tab = groups[0].one(edge)
                tmpl = lib.one("lu_table_template", tab.args[0])
                want = round(lookup(L.table(tab), L.floats(tmpl.attrs["index_1"][0]),
                                    L.floats(tmpl.attrs["index_2"][0]), slew, load) * 1e3)
                if got != want:
                    misses.append(f"{verilog_path}: {name} ({pin} => {out}) {edge} {got} ps, the Liberty gives {want} ps")
    if not paths:
        misses.append(f"{verilog_path}: no specify path delay found")
    return misses


def main():
    if len(sys.argv) != 4 or sys.argv[1] not in ("liberty", "verilog", "datasheet", "specify"):
        sys.exit(__doc__)
    kind, a, b = sys.argv[1:]
    try:
        misses = compare_specify(a, b) if kind == "specify" else compare_text(kind, a, b)
    except (OSError, ValueError, AttributeError, IndexError) as e:
        print(f"VIEWS ERROR {kind}: {e}")
        sys.exit(2)
    for s in misses:
        print(s)
    print(f"VIEWS {'FAIL' if misses else 'PASS'} {kind}: {os.path.basename(b)}, {len(misses)} misses")
    sys.exit(1 if misses else 0)


if __name__ == "__main__":
    main()
