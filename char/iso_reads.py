#!/usr/bin/env python3
"""The isolation cells' part of char/check_liberty.sh: the Liberty's isolation attributes against
char/cells.json, planted faults for that gate, test designs for the flow tools and the check of what
Yosys made of them.

  iso_reads.py info LIB              checks every isolation cell of char/cells.json ("isolation": enable,
                                     data, clamp) in LIB: is_isolation_cell true; isolation_cell_enable_pin
                                     on the enable pin and isolation_cell_data_pin on the data pin, on no
                                     other pin; the output's function passes the data while the enable is 1
                                     and holds the clamp while it is 0; one arc per input with the
                                     timing_sense the function gives; and, on every pin of every cell of
                                     LIB, related_power_pin / related_ground_pin naming the cell's
                                     primary_power / primary_ground pg_pin. No other cell may claim
                                     is_isolation_cell. Prints "CELL ENABLE DATA CLAMP" per isolation cell,
                                     or "none"; exit 1 with the reasons
  iso_reads.py plant LIB DIR         writes DIR/<fault>.lib, LIB with one fault each (is_isolation_cell,
                                     isolation_cell_enable_pin or isolation_cell_data_pin dropped, a
                                     related_ground_pin dropped, an enable arc's timing_sense flipped, a
                                     function with its enable inverted);
                                     prints "<fault> <what>" per file; `info` must fail on every one
  iso_reads.py designs LIB DIR       writes DIR/iso_sta.v (a -> every isolation cell in a chain, each
                                     enable from its own port e<k>, -> y) and DIR/iso_yosys.v (the
                                     functions of the isolation cells as plain logic, which ABC could map
                                     onto them)
  iso_reads.py yosys NETLIST LIB     counts the instances of isolation cells in a netlist Yosys wrote:
                                     prints "<n> isolation cell instances (<cells>)"; exit 1 if n > 0
Exit 0 pass, 1 fail (lines saying why), 2 usage or unreadable input.
"""
import json
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.dont_write_bytecode = True  # no __pycache__ in the repo
import libparse as L  # noqa: E402
from characterize import arcs_of, isolation_of  # noqa: E402

CELLS_JSON = os.path.join(HERE, "cells.json")


def declared():
    """{minirail__cell: spec} of the cells.json entries with an "isolation" entry."""
    specs = json.load(open(CELLS_JSON))
    return {"minirail__" + c: s for c, s in specs.items() if not c.startswith("_") and "isolation" in s}


def problems_of(lib):
    """(isolation cells found [(cell, enable, data, clamp)], problems)."""
    problems, found = [], []
    decl = declared()
    cells = {c.args[0]: c for c in lib.find("cell")}
    # related supplies on every pin of every cell
    for name, c in cells.items():
        pg = {g.args[0]: g.attrs.get("pg_type") for g in c.find("pg_pin")}
        for p in c.find("pin"):
            for attr, typ in (("related_power_pin", "primary_power"), ("related_ground_pin", "primary_ground")):
                v = p.attrs.get(attr)
                if v is None:
                    problems.append(f"{name} pin {p.args[0]}: no {attr}")
                elif pg.get(v) != typ:
                    problems.append(f"{name} pin {p.args[0]}: {attr} {v!r} is not a {typ} pg_pin of the cell ({pg})")
    for name, c in cells.items():
        if c.attrs.get("is_isolation_cell") == "true" and name not in decl:
            problems.append(f"{name} claims is_isolation_cell, char/cells.json gives it no \"isolation\" entry")
    for name, spec in decl.items():
        c = cells.get(name)
        if c is None:
            problems.append(f"{name} (an isolation cell of char/cells.json) is not in the Liberty")
            continue
        iso = spec["isolation"]
        if c.attrs.get("is_isolation_cell") != "true":
            problems.append(f"{name}: no is_isolation_cell : true")
        pins = c.find("pin")
        ins = [p.args[0] for p in pins if p.attrs.get("direction") == "input"]
        outs = [p for p in pins if p.attrs.get("direction") == "output"]
        for attr, want in (("isolation_cell_enable_pin", iso["enable"]), ("isolation_cell_data_pin", iso["data"])):
            have = [p.args[0] for p in pins if p.attrs.get(attr) == "true"]
            if have != [want]:
                problems.append(f"{name}: {attr} true on {have or 'no pin'}, want exactly {want} (char/cells.json)")
        if len(outs) != 1 or "function" not in outs[0].attrs:
            problems.append(f"{name}: {len(outs)} outputs, want one with a function")
            continue
        func = outs[0].attrs["function"]
        try:
            isolation_of(name[len("minirail__"):], {"inputs": ins, "function": func, "isolation": iso}, CELLS_JSON)
        except SystemExit as e:
            problems.append(f"{name} in the Liberty: {str(e).split(': ', 2)[-1]}")
            continue
        want = {a["pin"]: a["sense"] for a in arcs_of(ins, func)}
        have = {}
        for t in outs[0].find("timing"):
            have.setdefault(t.attrs.get("related_pin"), []).append(t.attrs.get("timing_sense"))
        for q, s in want.items():
            if have.get(q) != [s]:
                problems.append(f"{name}: arcs from {q} with timing_sense {have.get(q)}, the function "
                                f"'{func}' gives one {s}")
        found.append((name, iso["enable"], iso["data"], iso["clamp"]))
    return found, problems


def info(libf):
    return L.report(libf, problems_of)


def cell_span(text, name):
    """(start, end) of `cell (name) { ... }` in the Liberty text."""
    m = re.search(rf"\bcell\s*\(\s*\"?{re.escape(name)}\"?\s*\)\s*\{{", text)
    if not m:
        raise ValueError(f"no cell {name}")
    depth, i = 1, m.end()
    while depth:
        depth += {"{": 1, "}": -1}.get(text[i], 0)
        i += 1
    return m.start(), i


def pin_span(text, cell, pin):
    a, b = cell_span(text, cell)
    m = re.search(rf"\bpin\s*\(\s*\"?{re.escape(pin)}\"?\s*\)\s*\{{", text[a:b])
    if not m:
        raise ValueError(f"no pin {cell}/{pin}")
    depth, i = 1, a + m.end()
    while depth:
        depth += {"{": 1, "}": -1}.get(text[i], 0)
        i += 1
    return a + m.start(), i


def drop(text, span, pattern, count=1):
    """text with the first match of pattern inside span removed (it must be there)."""
    a, b = span
    new, n = re.subn(pattern, "", text[a:b], count=count)
    if n != count:
        raise ValueError(f"planting: {pattern!r} not found")
    return text[:a] + new + text[b:]


def plant(libf, d):
    text = open(libf).read()
    found, problems = problems_of(L.parse(text))
    if problems or not found:
        print(f"{libf}: the clean Liberty fails or has no isolation cell: {problems[:3]}")
        return 1
    first, last = found[0], found[-1]
    faults = [
        ("no_is_isolation_cell", f"{first[0]} without is_isolation_cell",
         drop(text, cell_span(text, first[0]), r"\n\s*is_isolation_cell\s*:\s*true\s*;")),
        ("no_enable_pin", f"{last[0]}/{last[1]} without isolation_cell_enable_pin",
         drop(text, pin_span(text, last[0], last[1]), r"\n\s*isolation_cell_enable_pin\s*:\s*true\s*;")),
        ("no_data_pin", f"{first[0]}/{first[2]} without isolation_cell_data_pin",
         drop(text, pin_span(text, first[0], first[2]), r"\n\s*isolation_cell_data_pin\s*:\s*true\s*;")),
        ("no_related_ground_pin", f"{first[0]}/{first[1]} without related_ground_pin",
         drop(text, pin_span(text, first[0], first[1]), r"\n\s*related_ground_pin\s*:\s*\"?VGND\"?\s*;")),
    ]
    # the enable arc of the last isolation cell (iso1_1: negative_unate) with its sense flipped
    a, b = cell_span(text, last[0])
    m = re.search(rf"related_pin\s*:\s*\"{re.escape(last[1])}\"\s*;\s*timing_sense\s*:\s*(\w+)", text[a:b])
    if not m:
        raise ValueError(f"no timing arc from {last[0]}/{last[1]}")
    flip = {"positive_unate": "negative_unate", "negative_unate": "positive_unate"}[m.group(1)]
    faults.append(("enable_sense_flipped", f"{last[0]} arc {last[1]} -> output {m.group(1)} made {flip}",
                   text[:a + m.start(1)] + flip + text[a + m.end(1):]))
    # the first isolation cell's output function with its enable inverted (iso0_1: A&EN -> A&!EN): the
    # clamp and the passing level trade places
    a, b = cell_span(text, first[0])
    m = re.search(r"function\s*:\s*\"([^\"]*)\"", text[a:b])
    inv = re.sub(rf"(!?)\b{re.escape(first[1])}\b", lambda x: "" if x.group(1) else "!" + first[1], m.group(1))
    faults.append(("enable_inverted", f"{first[0]} function {m.group(1)} made {inv}",
                   text[:a + m.start(1)] + inv + text[a + m.end(1):]))
    os.makedirs(d, exist_ok=True)
    for name, what, t in faults:
        open(os.path.join(d, name + ".lib"), "w").write(t)
        print(f"{name} {what}")
    return 0


def designs(libf, d):
    found, problems = problems_of(L.parse(open(libf).read()))
    if problems or not found:
        print(f"{libf}: no clean isolation cell: {problems[:3]}")
        return 1
    lib = L.parse(open(libf).read())
    ens = [f"e{k}" for k in range(len(found))]
    v = [f"module isochain (a, {', '.join(ens)}, y);", f"  input a, {', '.join(ens)}; output y;"]
    if len(found) > 1:
        v.append("  wire " + ", ".join(f"n{k}" for k in range(len(found) - 1)) + ";")
    prev = "a"
    for k, (cell, en, data, _) in enumerate(found):
        out = [p.args[0] for p in lib.one("cell", cell).find("pin") if p.attrs.get("direction") == "output"][0]
        nxt = "y" if k == len(found) - 1 else f"n{k}"
        v.append(f"  {cell} u{k} (.{data}({prev}), .{en}({ens[k]}), .{out}({nxt}));")
        prev = nxt
    open(os.path.join(d, "iso_sta.v"), "w").write("\n".join(v + ["endmodule", ""]))
    # the same functions as plain logic, twice each with other inputs, for ABC to map
    ops = {"!": "~", "&": "&", "*": "&", "|": "|", "+": "|", "^": "^"}
    ins, body = [], []
    for k, (cell, en, data, _) in enumerate(found):
        func = [p.attrs["function"] for p in lib.one("cell", cell).find("pin") if p.attrs.get("direction") == "output"][0]
        for j in range(2):
            names = {en: f"en{k}_{j}", data: f"d{k}_{j}"}
            ins += list(names.values())
            expr = re.sub(r"[A-Za-z_]\w*", lambda m: names[m.group(0)], func)
            for a, b in ops.items():
                expr = expr.replace(a, b)
            body.append(f"  assign y{k}_{j} = {expr};")
    outs = [f"y{k}_{j}" for k in range(len(found)) for j in range(2)]
    open(os.path.join(d, "iso_yosys.v"), "w").write(
        f"module isoabc ({', '.join(ins + outs)});\n  input {', '.join(ins)};\n  output {', '.join(outs)};\n"
        + "\n".join(body) + "\nendmodule\n")
    print(f"iso_sta.v: {len(found)} isolation cells in a chain; iso_yosys.v: {len(outs)} outputs")
    return 0


def check_yosys(netlist, libf):
    lib = L.parse(open(libf).read())
    isos = {c.args[0] for c in lib.find("cell") if c.attrs.get("is_isolation_cell") == "true"}
    isos |= set(declared())   # a Liberty without the attribute (a planted fault) still has the cells
    text = open(netlist).read()
    used = re.findall(r"^\s*(\S+)\s+\S+\s*\(", text, re.M)
    hits = sorted(c for c in used if c in isos)
    print(f"{len(hits)} isolation cell instances" + (f" ({', '.join(hits)})" if hits else "")
          + f" among {len([c for c in used if c.startswith('minirail__')])} minirail cells")
    return 1 if hits else 0


def main(a):
    commands = {"info": (1, info), "plant": (2, plant), "designs": (2, designs), "yosys": (2, check_yosys)}
    return L.run_command("iso_reads.py", __doc__, a, commands, (OSError, ValueError, KeyError))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
