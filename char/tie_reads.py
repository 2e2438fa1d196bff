#!/usr/bin/env python3
"""The tie cells' part of char/check_liberty.sh: test designs for the flow tools and the checks of
what the tools made of them.

  tie_reads.py info LIB                 prints "HICELL HIPORT LOCELL LOPORT" (a pin with function "1",
                                        one with "0", of cells with no inputs), or "none"; exit 1 with a
                                        message if a tie cell of char/cells.json has other functions in
                                        LIB, or cells.json declares one and LIB has no such pair
  tie_reads.py designs LIB DIR          writes DIR/tie_sta.v (a nand2 and a nor2 enabled by the tie
                                        outputs: the path a -> y exists only if STA reads HI as 1 and LO
                                        as 0), DIR/tie_sta_swapped.v (the tie ports traded: no path),
                                        DIR/tie_yosys.v (constant outputs, for hilomap) and DIR/tie_or.v
                                        (two tie instances, each driving four loads, and two inputs tied
                                        to 1'b0 / 1'b1, for insert_tiecells and repair_tie_fanout)
  tie_reads.py placeholder LIB LEF OUT  writes OUT: a LEF macro for each Liberty cell that LEF lacks
                                        (SIZE from the Liberty area on minirail_site, met1 rails, each
                                        signal pin a 0.17 um li1 square on its own track crossing; a cell
                                        with cells.json "rows": 2 double height on minirail_dbl_site with
                                        VGND on both outer rails and VPWR in the middle, any other
                                        primary_power pg_pin (a level shifter's VDDL) a met2 strip on the
                                        y = 1.19 um track), for a pre-layout library; prints the cells
  tie_reads.py yosys NETLIST LIB        checks the netlist Yosys wrote after hilomap -singleton: one
                                        tie instance drives every constant 1 through the "1" port, one
                                        every constant 0 through the "0" port, and no constant is left
  tie_reads.py openroad LOG LIB         checks the connections OpenROAD printed after insert_tiecells
                                        and repair_tie_fanout: every tied input driven by a tie cell of
                                        its own, through the port of the right constant
Exit 0 pass, 1 fail (a line saying why), 2 usage or unreadable input.
"""
import json
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.dont_write_bytecode = True  # no __pycache__ in the repo
import libparse as L  # noqa: E402

SITE_W, ROW_H = 0.46, 2.38
LOADS = 4   # loads per tie net in the OpenROAD design


def ties(lib):
    """[(cell, port, "1"|"0")] of the cells with no input pins whose outputs all have constant functions."""
    out = []
    for c in lib.find("cell"):
        pins = c.find("pin")
        if not pins or any(p.attrs.get("direction") == "input" for p in pins):
            continue
        funcs = [(p.args[0], p.attrs.get("function", "").strip()) for p in pins if p.attrs.get("direction") == "output"]
        if funcs and all(f in ("0", "1") for _, f in funcs):
            out += [(c.args[0], p, f) for p, f in funcs]
    return out


def info(libf):
    lib = L.parse(open(libf).read())
    t = ties(lib)
    hi = next(((c, p) for c, p, f in t if f == "1"), None)
    lo = next(((c, p) for c, p, f in t if f == "0"), None)
    specs = json.load(open(os.path.join(HERE, "cells.json")))
    declared = [c for c, s in specs.items() if not c.startswith("_") and s.get("kind") == "tie"]
    found = {(c, p): f for c, p, f in t}
    for c in declared:
        for p, f in specs[c]["outputs"].items():
            if found.get(("minirail__" + c, p)) != f:
                print(f"{libf}: minirail__{c} pin {p} has function {found.get(('minirail__' + c, p))!r} in the "
                      f"Liberty, char/cells.json says \"{f}\"")
                return 1
    if not hi or not lo:
        if declared:
            print(f"{libf}: cells.json declares the tie cells {declared}, but the Liberty has no cell with "
                  f"an output of function \"1\" and one of function \"0\" (found {t})")
            return 1
        print("none")
        return 0
    print(f"{hi[0]} {hi[1]} {lo[0]} {lo[1]}")
    return 0


def cell_named(lib, pattern):
    c = next((c.args[0] for c in lib.find("cell") if re.fullmatch(pattern, c.args[0])), None)
    if c is None:
        raise SystemExit(f"tie_reads.py: no cell matching {pattern} in the Liberty")
    return c


def designs(libf, d):
    lib = L.parse(open(libf).read())
    t = ties(lib)
    (hc, hp), (lc, lp) = next((c, p) for c, p, f in t if f == "1"), next((c, p) for c, p, f in t if f == "0")
    nand, nor = cell_named(lib, r".*__nand2_1"), cell_named(lib, r".*__nor2_1")
    for name, h, l in (("tie_sta", hp, lp), ("tie_sta_swapped", lp, hp)):
        # swapped: the "one" net comes from the tie's 0 port and "zero" from its 1 port
        hcell, lcell = (hc, lc) if name == "tie_sta" else (lc, hc)
        open(os.path.join(d, name + ".v"), "w").write(
            "module tiechain (a, y);\n  input a; output y; wire n1, one, zero;\n"
            f"  {hcell} t1 (.{h}(one));\n  {lcell} t2 (.{l}(zero));\n"
            f"  {nand} u1 (.A(a), .B(one), .Y(n1));\n  {nor} u2 (.A(n1), .B(zero), .Y(y));\nendmodule\n")
    open(os.path.join(d, "tie_yosys.v"), "w").write(
        "module tietop (a, b, y, one, zero, k);\n  input a, b; output y, one, zero; output [3:0] k;\n"
        "  assign y = ~(a & b);\n  assign one = 1'b1;\n  assign zero = 1'b0;\n"
        "  assign k = {~a, 1'b1, 1'b0, 1'b1};\nendmodule\n")
    outs = [f"y{k}" for k in range(2 * LOADS + 2)]
    v = [f"module tiefan (a, {', '.join(outs)});", f"  input a; output {', '.join(outs)}; wire one, zero;",
         f"  {hc} t1 (.{hp}(one));", f"  {lc} t2 (.{lp}(zero));"]
    for k in range(LOADS):
        v.append(f"  {nand} u{k} (.A(a), .B(one), .Y(y{k}));")
        v.append(f"  {nor} u{LOADS + k} (.A(a), .B(zero), .Y(y{LOADS + k}));")
    v += [f"  {nand} u{2 * LOADS} (.A(a), .B(1'b1), .Y(y{2 * LOADS}));",
          f"  {nor} u{2 * LOADS + 1} (.A(a), .B(1'b0), .Y(y{2 * LOADS + 1}));", "endmodule", ""]
    open(os.path.join(d, "tie_or.v"), "w").write("\n".join(v))
    return 0


def lef_macros(path):
    return set(re.findall(r"(?m)^\s*MACRO\s+(\S+)", open(path).read()))


def placeholder(libf, lef, out):
    lib = L.parse(open(libf).read())
    have = lef_macros(lef)
    specs = json.load(open(os.path.join(HERE, "cells.json")))
    s = ['VERSION 5.8 ;', 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;']
    made = []
    for c in lib.find("cell"):
        name = c.args[0]
        if name in have:
            continue
        rows = specs.get(name.removeprefix("minirail__"), {}).get("rows", 1)
        h = rows * ROW_H
        sites = round(float(c.attrs["area"]) / (SITE_W * h))
        w = sites * SITE_W
        s += [f"MACRO {name}", "    CLASS CORE ;", f"    FOREIGN {name} 0 0 ;", "    ORIGIN 0 0 ;",
              f"    SIZE {w:.2f} BY {h:.2f} ;", "    SYMMETRY X Y ;",
              f"    SITE {'minirail_dbl_site' if rows == 2 else 'minirail_site'} ;"]
        # rails: VGND at the bottom, VPWR at the top; two rows: VGND at both outer edges, VPWR in the middle
        rails = [("VGND", "GROUND", [0.0] + ([h] if rows == 2 else [])), ("VPWR", "POWER", [ROW_H])]
        for pg, use, ys in rails:
            s += [f"    PIN {pg}", "        DIRECTION INOUT ;", f"        USE {use} ;", "        SHAPE ABUTMENT ;",
                  "        PORT", "            LAYER met1 ;"]
            s += [f"                RECT 0 {y - 0.24:.2f} {w:.2f} {y + 0.24:.2f} ;" for y in ys]
            s += ["        END", f"    END {pg}"]
        for g in c.find("pg_pin"):   # another supply (a level shifter's VDDL): met2 on its own track
            if g.attrs.get("pg_type") == "primary_power" and g.args[0] != "VPWR":
                s += [f"    PIN {g.args[0]}", "        DIRECTION INOUT ;", "        USE POWER ;", "        PORT",
                      "            LAYER met2 ;", f"                RECT 0 1.12 {w:.2f} 1.26 ;", "        END",
                      f"    END {g.args[0]}"]
        for k, p in enumerate(c.find("pin")):
            x, y = 0.23 + (k % sites) * SITE_W, 0.17 + (2 + k // sites) * 0.34
            d = {"input": "INPUT", "output": "OUTPUT"}.get(p.attrs.get("direction"), "INOUT")
            s += [f"    PIN {p.args[0]}", f"        DIRECTION {d} ;", "        USE SIGNAL ;", "        PORT",
                  "            LAYER li1 ;", f"                RECT {x - 0.085:.3f} {y - 0.085:.3f} {x + 0.085:.3f} {y + 0.085:.3f} ;",
                  "        END", f"    END {p.args[0]}"]
        s.append(f"END {name}")
        made.append(name)
    s.append("END LIBRARY")
    open(out, "w").write("\n".join(s) + "\n")
    print(" ".join(made) if made else "none")
    return 0


def check_yosys(netlist, libf):
    lib = L.parse(open(libf).read())
    t = ties(lib)
    (hc, hp), (lc, lp) = next((c, p) for c, p, f in t if f == "1"), next((c, p) for c, p, f in t if f == "0")
    text = open(netlist).read()
    insts = re.findall(r"(\S+)\s+(\S+)\s*\(\s*\.(\w+)\((\w+)\)\s*\);", text)
    tie_insts = [(c, i, p, n) for c, i, p, n in insts if c in (hc, lc)]
    hi = [x for x in tie_insts if (x[0], x[2]) == (hc, hp)]
    lo = [x for x in tie_insts if (x[0], x[2]) == (lc, lp)]
    problems = []
    if len(hi) != 1 or hi[0][3] != "one":
        problems.append(f"constant 1: {len(hi)} {hc}.{hp} instances ({hi}), want one driving 'one'")
    if len(lo) != 1 or lo[0][3] != "zero":
        problems.append(f"constant 0: {len(lo)} {lc}.{lp} instances ({lo}), want one driving 'zero'")
    if len(tie_insts) != 2:
        problems.append(f"{len(tie_insts)} tie instances in all: {tie_insts}")
    k = re.search(r"assign\s+k\[2:0\]\s*=\s*\{\s*(\w+),\s*(\w+),\s*(\w+)\s*\}", text)
    if not k or k.groups() != ("one", "zero", "one"):
        problems.append(f"k[2:0] not {{one, zero, one}}: {k.group(0) if k else 'no assign'}")
    if re.search(r"1'b[01]|1'h[01]", text):
        problems.append("a constant is left in the netlist")
    if problems:
        print("; ".join(problems))
        return 1
    print(f"hilomap -singleton: 1 {hc}.{hp} for the constant 1s, 1 {lc}.{lp} for the 0s, no constant left")
    return 0


def check_openroad(log, libf):
    lib = L.parse(open(libf).read())
    t = ties(lib)
    (hc, hp), (lc, lp) = next((c, p) for c, p, f in t if f == "1"), next((c, p) for c, p, f in t if f == "0")
    conn = re.findall(r"^CONN (\S+) (\S+) (\S+) (\S+)$", open(log).read(), re.M)   # inst master pin net
    if not conn:
        print(f"{log}: no CONN lines")
        return 2
    driver = {}
    for inst, master, pin, net in conn:
        if (master, pin) in ((hc, hp), (lc, lp)):
            driver.setdefault(net, []).append((inst, master, pin))
    problems, n = [], 0
    want = {f"u{k}": (hc, hp) for k in range(LOADS)}
    want.update({f"u{LOADS + k}": (lc, lp) for k in range(LOADS)})
    want.update({f"u{2 * LOADS}": (hc, hp), f"u{2 * LOADS + 1}": (lc, lp)})
    seen_ties = set()
    for inst, master, pin, net in conn:
        if inst not in want or pin != "B":
            continue
        n += 1
        d = driver.get(net, [])
        if len(d) != 1 or (d[0][1], d[0][2]) != want[inst]:
            problems.append(f"{inst}/B on net {net} driven by {d or 'no tie'}, want {'.'.join(want[inst])}")
            continue
        if d[0][0] in seen_ties:
            problems.append(f"{inst}/B shares tie instance {d[0][0]}")
        seen_ties.add(d[0][0])
        if sum(1 for i, _, _, nn in conn if nn == net) != 2:
            problems.append(f"net {net} of {inst}/B has other pins")
    if n != len(want):
        problems.append(f"{n} of the {len(want)} tied inputs found")
    if any(i in ("t1", "t2") for i, *_ in conn):
        problems.append("the original tie instances t1/t2 still drive their nets")
    if problems:
        print("; ".join(problems[:6]))
        return 1
    print(f"insert_tiecells + repair_tie_fanout: {n} tied inputs, each on a {hc} of its own "
          f"({LOADS + 1} x {hp}, {LOADS + 1} x {lp})")
    return 0


def main(a):
    commands = {"info": (1, info), "designs": (2, designs), "placeholder": (3, placeholder),
                "yosys": (2, check_yosys), "openroad": (2, check_openroad)}
    return L.run_command("tie_reads.py", __doc__, a, commands, (OSError, ValueError, StopIteration))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
