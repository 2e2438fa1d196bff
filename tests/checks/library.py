"""Library-wide checks: Rust unit tests, tool reads of the Liberty and Verilog, the committed views
against a fresh build (tests/compare_views.py), the Verilog delays against the Liberty."""
import os
import re

from harness import sh, record, fresh, last, TEST, BUILD, BIN, LIB, built_lib, ROOT
from checks.common import same_files

LIBDIR = os.path.join(BUILD, "lib")
COMMITTED = {LIB: "char", "minirail.v": "char", "datasheet.md": "char", "minirail.lef": "lef"}


def compare(kind, built, committed):
    rc, out = sh(["python3", "tests/compare_views.py", kind, built, committed])
    return rc, last(out, r"^VIEWS"), out


def check_unit():
    rc, out = sh(["cargo", "test", "--release", "--locked", "-q"])
    record("rust unit tests (netlist, rules, lef)", rc == 0, last(out, r"test result"))


def check_tool_reads():
    rc, out = sh(["char/check_liberty.sh", built_lib(), os.path.join(LIBDIR, "minirail.v")])
    record("Liberty and Verilog read by OpenSTA, Yosys and Icarus", rc == 0, f"{out.count('ok ')} tool reads")


def check_committed_views():
    """The committed views equal a fresh build: the LEF byte for byte, the rest figure by figure (1 %)."""
    lef = os.path.join(ROOT, "lef", "minirail.lef")
    stale = same_files([(os.path.join(LIBDIR, "minirail.lef"), lef)])
    record("committed LEF equals a fresh build byte for byte (make golden)", not stale)
    for name, kind in ((LIB, "liberty"), ("minirail.v", "verilog"), ("datasheet.md", "datasheet")):
        rc, line, out = compare(kind, os.path.join(LIBDIR, name), os.path.join(ROOT, COMMITTED[name], name))
        record(f"committed {name} within 1 % of a fresh build (make golden)", rc == 0,
               line + ("; " + "; ".join(out.splitlines()[:3]) if rc else ""))
    rc, line, out = compare("specify", built_lib(), os.path.join(LIBDIR, "minirail.v"))
    record("Verilog specify delays equal the Liberty at the point minirail.v names", rc == 0,
           line + ("; " + "; ".join(out.splitlines()[:3]) if rc else ""))


def scale_figure(text, group, last=False, factor=None, add=None, smallest=False):
    """The Liberty text with one number of a `group` table scaled by factor or moved by add: the first (or last)
    of the first such table, or the smallest positive one of them all."""
    found = []
    for table in re.finditer(rf'\b{group}\s*\([^)]*\)\s*\{{\s*values\s*\(([^;]*)\);', text):
        nums = list(re.finditer(r"[-+]?\d[\d.]*(?:[eE][-+]?\d+)?", table[1]))
        found += [(table.start(1), m) for m in nums]
        if not smallest:
            break
    at, m = min(((a, x) for a, x in found if float(x[0]) > 0), key=lambda p: float(p[1][0])) if smallest else \
        (found[-1] if last else found[0])
    v = float(m[0])
    new = v * factor if factor is not None else v + add
    return text[:at + m.start()] + f"{new:.6g}" + text[at + m.end():], v, new


def check_view_gates():
    """The 1 % gate: a Liberty figure 1.5 % off either way fails, 0.5 % off passes (the largest delay, where
    1 % is over the floor, and an internal power); the smallest delay 0.51 ps off fails and 0.49 ps off
    passes (its 0.5 ps floor); one specify delay edited fails."""
    run = fresh(os.path.join(TEST, "gate_views"))
    built = open(built_lib()).read()
    cases = [(group, {"factor": f, "last": True}, f"{(f - 1) * 100:+.1f} %", abs(f - 1) > 0.01)
             for group in ("cell_fall", "rise_power") for f in (1.015, 0.985, 1.005, 0.995)]
    # the smallest delay, where 1 % is under 0.5 ps: the floor decides
    cases += [("cell_rise", {"add": d, "smallest": True}, f"{d * 1e3:+.2f} ps", abs(d) > 0.0005)
              for d in (0.00051, -0.00051, 0.00049, -0.00049)]
    for group, how, what, want_fail in cases:
        text, old, new = scale_figure(built, group, **how)
        path = os.path.join(run, f"{group}_{what.replace(' ', '')}.lib")
        open(path, "w").write(text)
        rc, line, _ = compare("liberty", path, built_lib())
        record(f"gate: a {group} figure {what} off ({old:.6g} -> {new:.6g}) {'fails' if want_fail else 'passes'} "
               "the committed-Liberty comparison", rc == (1 if want_fail else 0), line)
    # one specify delay edited by 1 ps
    v = open(os.path.join(LIBDIR, "minirail.v")).read()
    m = re.search(r"=> \w+\) = \((\d+),", v)
    edited = os.path.join(run, "minirail.v")
    open(edited, "w").write(v[:m.start(1)] + str(int(m[1]) + 1) + v[m.end(1):])
    rc, line, _ = compare("specify", built_lib(), edited)
    record(f"fault caught: one specify delay edited ({m[1]} -> {int(m[1]) + 1} ps) (Verilog against Liberty)", rc == 1, line)
