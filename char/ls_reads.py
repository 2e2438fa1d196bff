#!/usr/bin/env python3
"""The level shifters' part of char/check_liberty.sh: the Liberty's level-shifter attributes against
char/cells.json, planted faults for that gate, test designs for the flow tools and the checks of what the
tools made of them.

  ls_reads.py info LIB               checks every level shifter of char/cells.json ("level_shifter": type,
                                     input_supply, input_voltage, output_supply, input/output_voltage_range)
                                     in LIB: is_level_shifter true and level_shifter_type on the cell, its
                                     input/output_voltage_range; a pg_pin for the input supply (primary_power,
                                     voltage_name the supply) and the library's voltage_map for it at
                                     input_voltage; the output supply a primary_power pg_pin; on every input
                                     level_shifter_data_pin, input_signal_level and related_power_pin the
                                     input supply, related_ground_pin a primary_ground pg_pin,
                                     input_voltage_range; on the output related_power_pin the output supply,
                                     output_voltage_range, a power_down_function that names both supplies
                                     down, and a function that buffers the input; per arc one internal_power
                                     group per supply, each with its related_pg_pin. Voltages agree within
                                     VTOL. No other cell may claim is_level_shifter. Prints "CELL TYPE SUPPLY
                                     VOLTAGE" per level shifter, or "none"; exit 1 with the reasons
  ls_reads.py plant LIB DIR          writes DIR/<fault>.lib, LIB with one edit each; prints "<fault> <fail|pass>
                                     <what>" per file: `info` must fail on every "fail" one (A's
                                     related_power_pin VPWR, level_shifter_type HL, no VDDL pg_pin, no
                                     voltage_map for VDDL, ...) and pass on the "pass" ones (a voltage just
                                     inside VTOL)
  ls_reads.py designs LIB DIR        writes DIR/ls_sta.v (a -> the first level shifter -> y) and
                                     DIR/ls_yosys.v (one input driving FANOUT nand2 gates: ABC buffers it)
  ls_reads.py merged LIB OUT         writes OUT: LIB with each level shifter's per-supply internal_power
                                     groups of an arc merged into one (the tables summed, no related_pg_pin),
                                     the reference for what OpenSTA must make of the split groups
  ls_reads.py power SPLIT MERGED FAULT   the Total internal power of three OpenSTA report_power logs: the
                                     split Liberty's must equal the merged one's within POWER_TOL and the
                                     fault's (related_pg_pin dropped: OpenSTA averages the groups) must not
  ls_reads.py yosys NETLIST LIB      counts the instances of level shifters and of other buffers in a
                                     netlist Yosys wrote: prints "<n> level shifter instances, <m> buffers";
                                     exit 1 if n > 0
  ls_reads.py openroad LOG LIB       checks what OpenROAD printed of each level shifter's LEF master
                                     (MASTER name height site; MTERM name sigtype): height 4.76 um on
                                     minirail_dbl_site for a cells.json "rows": 2 cell, the input supply a
                                     POWER terminal
  ls_reads.py dontuse CELL...        exit 1 unless every level shifter of char/cells.json is among the cells
                                     given (the platform's DONT_USE_CELLS): synthesis must never take one as
                                     a buffer
  ls_reads.py buffers LIB            prints the Liberty's buffers that are no level shifter (one input, its
                                     function the input) and, on a second line, its first inverter
  ls_reads.py gates                  the VTOL and POWER_TOL gates just past (fail) and just inside (pass)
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
from characterize import level_shifter_of  # noqa: E402
from iso_reads import cell_span, pin_span  # noqa: E402

CELLS_JSON = os.path.join(HERE, "cells.json")
VTOL = 0.5e-3        # V: a Liberty voltage (voltage_map, a range end) agrees with cells.json within this (the
                     # Liberty writes 6 digits: 0.95 V is exact; 0.5 mV is under any supply step that matters)
POWER_TOL = 0.005    # OpenSTA's internal power of the split groups against the merged ones: 0.5 % (report_power
                     # prints 3 digits, 0.1-0.5 %); the fault (groups averaged) is a factor of 2 / 1.2 off
FANOUT = 24          # loads of the one input in ls_yosys.v: ABC's buffer -c splits nets past its fanout limit
DBL_H = 4.76         # um: two 2.38 um rows


def declared():
    """{minirail__cell: (spec, entry)} of the cells.json entries with a "level_shifter" entry."""
    specs = json.load(open(CELLS_JSON))
    vdd = specs["_conditions"]["vdd"]
    return {"minirail__" + c: (s, level_shifter_of(c, s, CELLS_JSON, vdd))
            for c, s in specs.items() if not c.startswith("_") and "level_shifter" in s}


def same_v(a, b):
    """The gate on a voltage: within VTOL (inclusive), a number on both sides."""
    try:
        return abs(float(a) - float(b)) <= VTOL
    except (TypeError, ValueError):
        return False


def range_ok(have, want):
    return isinstance(have, list) and len(have) == 2 and all(same_v(h, w) for h, w in zip(have, want))


def literals(expr):
    """The literals of a sum of products ('!VDDL + !VPWR + VGND' -> {'!VDDL', '!VPWR', 'VGND'})."""
    return {t.replace(" ", "") for t in re.split(r"[+|]", expr.replace("(", "").replace(")", "")) if t.strip()}


def problems_of(lib):
    """(level shifters found [(cell, type, supply, voltage)], problems)."""
    problems, found = [], []
    decl = declared()
    cells = {c.args[0]: c for c in lib.find("cell")}
    vmap = {}
    for k, v in lib.every("voltage_map"):
        vmap[k] = v
    for name, c in cells.items():
        if c.attrs.get("is_level_shifter") == "true" and name not in decl:
            problems.append(f"{name} claims is_level_shifter, char/cells.json gives it no \"level_shifter\" entry")
    for name, (spec, ls) in decl.items():
        c = cells.get(name)
        if c is None:
            problems.append(f"{name} (a level shifter of char/cells.json) is not in the Liberty")
            continue
        sup, osup = ls["input_supply"], ls["output_supply"]
        n0 = len(problems)
        if c.attrs.get("is_level_shifter") != "true":
            problems.append(f"{name}: no is_level_shifter : true")
        if c.attrs.get("level_shifter_type") != ls["type"]:
            problems.append(f"{name}: level_shifter_type {c.attrs.get('level_shifter_type')!r}, char/cells.json {ls['type']}")
        for k in ("input_voltage_range", "output_voltage_range"):
            if not range_ok(c.attrs.get(k), ls[k]):
                problems.append(f"{name}: cell {k} {c.attrs.get(k)}, char/cells.json {ls[k]}")
        pg = {g.args[0]: g for g in c.find("pg_pin")}
        g = pg.get(sup)
        if g is None:
            problems.append(f"{name}: no pg_pin ({sup}) (the input supply)")
        else:
            if g.attrs.get("pg_type") != "primary_power":
                problems.append(f"{name}: pg_pin {sup} pg_type {g.attrs.get('pg_type')!r}, want primary_power")
            if g.attrs.get("voltage_name") != sup:
                problems.append(f"{name}: pg_pin {sup} voltage_name {g.attrs.get('voltage_name')!r}, want {sup}")
        if sup not in vmap:
            problems.append(f"the library has no voltage_map ({sup}, ...) for {name}'s input supply")
        elif not same_v(vmap[sup], ls["input_voltage"]):
            problems.append(f"voltage_map ({sup}, {vmap[sup]}), char/cells.json input_voltage {ls['input_voltage']:g}")
        if pg.get(osup) is None or pg[osup].attrs.get("pg_type") != "primary_power":
            problems.append(f"{name}: no primary_power pg_pin ({osup}) (the output supply)")
        pins = c.find("pin")
        ins = [p for p in pins if p.attrs.get("direction") == "input"]
        outs = [p for p in pins if p.attrs.get("direction") == "output"]
        if [p.args[0] for p in ins] != spec["inputs"] or len(outs) != 1 or outs[0].args[0] != spec["output"]:
            problems.append(f"{name}: pins {[p.args[0] for p in pins]}, char/cells.json {spec['inputs']} -> {spec['output']}")
            continue
        gnd = [n for n, x in pg.items() if x.attrs.get("pg_type") == "primary_ground"]
        for p in ins:
            q = p.args[0]
            for attr, want in (("related_power_pin", sup), ("input_signal_level", sup), ("level_shifter_data_pin", "true")):
                if p.attrs.get(attr) != want:
                    problems.append(f"{name} pin {q}: {attr} {p.attrs.get(attr)!r}, want {want!r}")
            if p.attrs.get("related_ground_pin") not in gnd:
                problems.append(f"{name} pin {q}: related_ground_pin {p.attrs.get('related_ground_pin')!r} is no primary_ground pg_pin")
            if not range_ok(p.attrs.get("input_voltage_range"), ls["input_voltage_range"]):
                problems.append(f"{name} pin {q}: input_voltage_range {p.attrs.get('input_voltage_range')}, "
                                f"char/cells.json {ls['input_voltage_range']}")
        o = outs[0]
        if o.attrs.get("related_power_pin") != osup:
            problems.append(f"{name} pin {o.args[0]}: related_power_pin {o.attrs.get('related_power_pin')!r}, want {osup!r}")
        if not range_ok(o.attrs.get("output_voltage_range"), ls["output_voltage_range"]):
            problems.append(f"{name} pin {o.args[0]}: output_voltage_range {o.attrs.get('output_voltage_range')}, "
                            f"char/cells.json {ls['output_voltage_range']}")
        pdf = literals(o.attrs.get("power_down_function", ""))
        if not {f"!{sup}", f"!{osup}"} <= pdf:
            problems.append(f"{name} pin {o.args[0]}: power_down_function {o.attrs.get('power_down_function')!r} does not "
                            f"name {sup} and {osup} down")
        try:
            level_shifter_of(name[len("minirail__"):], {"inputs": [p.args[0] for p in ins],
                             "function": o.attrs.get("function", ""), "level_shifter": dict(spec["level_shifter"])},
                             CELLS_JSON, float(vmap.get("VPWR", 0)))
        except SystemExit as e:
            problems.append(f"{name} in the Liberty: {str(e).split(': ', 2)[-1]}")
        except SyntaxError:
            problems.append(f"{name}: output function {o.attrs.get('function')!r} unreadable")
        rel = {t.attrs.get("related_pin") for t in o.find("timing")}
        if not rel:
            problems.append(f"{name}: no timing arc")
        for r in sorted(x for x in rel if x):
            pgs = sorted(str(ip.attrs.get("related_pg_pin")) for ip in o.find("internal_power")
                         if ip.attrs.get("related_pin") == r)
            if pgs != sorted([osup, sup]):
                problems.append(f"{name}: internal_power groups of {r} -> {o.args[0]} with related_pg_pin {pgs}, want one "
                                f"each for {sorted([osup, sup])} (OpenSTA adds groups of different related_pg_pins and "
                                f"averages those of one)")
        if len(problems) == n0:
            found.append((name, ls["type"], sup, f"{ls['input_voltage']:g}"))
    return found, problems


def info(libf):
    return L.report(libf, problems_of)


def sub_in(text, span, pattern, repl, count=1):
    """text with pattern replaced by repl inside span (it must be there count times)."""
    a, b = span
    new, n = re.subn(pattern, repl, text[a:b], count=count)
    if n != count:
        raise ValueError(f"planting: {pattern!r} not found {count} time(s)")
    return text[:a] + new + text[b:]


def group_span(text, span, head):
    """(start, end) of the first group whose header matches head inside span."""
    a, b = span
    m = re.search(head, text[a:b])
    if not m:
        raise ValueError(f"planting: no group {head!r}")
    depth, i = 1, a + m.end()
    while depth:
        depth += {"{": 1, "}": -1}.get(text[i], 0)
        i += 1
    j = text.rfind("\n", 0, a + m.start())
    return j, i


def plant(libf, d):
    text = open(libf).read()
    found, problems = problems_of(L.parse(text))
    if problems or not found:
        print(f"{libf}: the clean Liberty fails or has no level shifter: {problems[:3]}")
        return 1
    name, _, sup, volt = found[0]
    spec, ls = declared()[name]
    a, x = spec["inputs"][0], spec["output"]
    cs, ps = cell_span(text, name), lambda p: pin_span(text, name, p)
    lo = ls["input_voltage_range"][0]
    rng = r"(input_voltage_range\s*\()\s*[-+0-9.eE]+\s*,"
    faults = [
        ("a_related_power_vpwr", "fail", f"{name}/{a} related_power_pin VPWR (not {sup})",
         sub_in(text, ps(a), rf'related_power_pin\s*:\s*"{sup}"', 'related_power_pin : "VPWR"')),
        ("type_hl", "fail", f"{name} level_shifter_type HL",
         sub_in(text, cs, r"level_shifter_type\s*:\s*\w+", "level_shifter_type : HL")),
        ("no_is_level_shifter", "fail", f"{name} without is_level_shifter",
         sub_in(text, cs, r"\n\s*is_level_shifter\s*:\s*true\s*;", "")),
        ("no_supply_pg_pin", "fail", f"{name} without pg_pin ({sup})",
         text[:group_span(text, cs, rf"pg_pin\s*\(\s*\"?{sup}\"?\s*\)\s*\{{")[0]]
         + text[group_span(text, cs, rf"pg_pin\s*\(\s*\"?{sup}\"?\s*\)\s*\{{")[1]:]),
        ("no_voltage_map", "fail", f"the library without voltage_map ({sup}, {volt})",
         sub_in(text, (0, len(text)), rf"\n\s*voltage_map\s*\(\s*\"?{sup}\"?\s*,[^)]*\)\s*;", "")),
        ("voltage_map_off", "fail", f"voltage_map ({sup}) {1.02 * VTOL * 1e3:.2f} mV above {volt} V (just past VTOL)",
         sub_in(text, (0, len(text)), rf"(voltage_map\s*\(\s*\"?{sup}\"?\s*,)\s*[-+0-9.eE]+",
                lambda m: f"{m.group(1)} {float(volt) + 1.02 * VTOL:.7g}")),
        ("voltage_map_inside", "pass", f"voltage_map ({sup}) {0.98 * VTOL * 1e3:.2f} mV above {volt} V (just inside VTOL)",
         sub_in(text, (0, len(text)), rf"(voltage_map\s*\(\s*\"?{sup}\"?\s*,)\s*[-+0-9.eE]+",
                lambda m: f"{m.group(1)} {float(volt) + 0.98 * VTOL:.7g}")),
        ("no_input_signal_level", "fail", f"{name}/{a} without input_signal_level",
         sub_in(text, ps(a), r"\n\s*input_signal_level\s*:[^;]*;", "")),
        ("input_range_off", "fail", f"{name}/{a} input_voltage_range from {lo:g} + {1.02 * VTOL * 1e3:.2f} mV (just past VTOL)",
         sub_in(text, ps(a), rng, lambda m: f"{m.group(1)}{lo + 1.02 * VTOL:.7g},")),
        ("input_range_inside", "pass", f"{name}/{a} input_voltage_range from {lo:g} + {0.98 * VTOL * 1e3:.2f} mV (just inside)",
         sub_in(text, ps(a), rng, lambda m: f"{m.group(1)}{lo + 0.98 * VTOL:.7g},")),
        ("output_range_off", "fail", f"{name}/{x} output_voltage_range high end 1.8 (not {ls['output_voltage_range'][1]:g})",
         sub_in(text, ps(x), r"(output_voltage_range\s*\(\s*[-+0-9.eE]+\s*,)\s*[-+0-9.eE]+", lambda m: f"{m.group(1)} 1.8")),
        ("x_related_power_vddl", "fail", f"{name}/{x} related_power_pin {sup} (not VPWR)",
         sub_in(text, ps(x), r'related_power_pin\s*:\s*"VPWR"', f'related_power_pin : "{sup}"')),
        ("power_down_vpwr_only", "fail", f"{name}/{x} power_down_function without !{sup}",
         sub_in(text, ps(x), rf"power_down_function\s*:\s*\"!{sup}\s*\+\s*", 'power_down_function : "')),
        ("no_related_pg_pin", "fail", f"{name} internal_power groups without related_pg_pin",
         sub_in(text, ps(x), r"\n\s*related_pg_pin\s*:[^;]*;", "", count=2)),
    ]
    os.makedirs(d, exist_ok=True)
    for fname, expect, what, t in faults:
        open(os.path.join(d, fname + ".lib"), "w").write(t)
        print(f"{fname} {expect} {what}")
    return 0


def designs(libf, d):
    lib = L.parse(open(libf).read())
    found, problems = problems_of(lib)
    if problems or not found:
        print(f"{libf}: no clean level shifter: {problems[:3]}")
        return 1
    name = found[0][0]
    spec = declared()[name][0]
    a, x = spec["inputs"][0], spec["output"]
    open(os.path.join(d, "ls_sta.v"), "w").write(
        f"module lschain (a, y);\n  input a; output y;\n  {name} u0 (.{a}(a), .{x}(y));\nendmodule\n")
    ys = [f"y{k}" for k in range(FANOUT)]
    bs = [f"b{k}" for k in range(FANOUT)]
    body = "\n".join(f"  assign y{k} = ~(a & b{k});" for k in range(FANOUT))
    open(os.path.join(d, "ls_yosys.v"), "w").write(
        f"module lsabc (a, {', '.join(bs)}, {', '.join(ys)});\n  input a, {', '.join(bs)};\n"
        f"  output {', '.join(ys)};\n{body}\nendmodule\n")
    print(f"ls_sta.v: a -> {name} -> y; ls_yosys.v: a into {FANOUT} nand2 functions")
    return 0


def merged(libf, out):
    """Each level shifter's internal_power groups of one related_pin (one per supply) as one group: the tables
    summed element by element, no related_pg_pin."""
    text = open(libf).read()
    lib = L.parse(text)
    found, problems = problems_of(lib)
    if problems or not found:
        print(f"{libf}: no clean level shifter: {problems[:3]}")
        return 1
    for name, *_ in found:
        spec = declared()[name][0]
        o = lib.one("cell", name).one("pin", spec["output"])
        for r in sorted({ip.attrs["related_pin"] for ip in o.find("internal_power")}):
            ips = [ip for ip in o.find("internal_power") if ip.attrs["related_pin"] == r]
            grp = f'      internal_power () {{\n        related_pin : "{r}";\n'
            for k in ("rise_power", "fall_power"):
                tabs = [L.table(ip.one(k)) for ip in ips]
                rows = [[sum(t[i][j] for t in tabs) for j in range(len(tabs[0][0]))] for i in range(len(tabs[0]))]
                vals = ", \\\n".join('            "' + ", ".join(f"{v:.6g}" for v in row) + '"' for row in rows)
                grp += f"        {k} ({ips[0].one(k).args[0]}) {{\n            values ( \\\n{vals} );\n        }}\n"
            grp += "      }"
            # drop every group of this related_pin, then put the merged one where the first stood
            a, b = pin_span(text, name, spec["output"])
            spans = []
            for m in re.finditer(r"internal_power\s*\(\s*\)\s*\{", text[a:b]):
                s0 = a + m.start()
                depth, i = 1, a + m.end()
                while depth:
                    depth += {"{": 1, "}": -1}.get(text[i], 0)
                    i += 1
                if re.search(rf'related_pin\s*:\s*"{re.escape(r)}"', text[s0:i]):
                    spans.append((s0, i))
            for s0, s1 in reversed(spans[1:]):
                j = text.rfind("\n", 0, s0)
                text = text[:j] + text[s1:]
            s0, s1 = spans[0]
            j = text.rfind("\n", 0, s0) + 1
            text = text[:j] + grp + text[s1:]
    open(out, "w").write(text)
    print(f"wrote {out}: the level shifters' internal power as one group per arc")
    return 0


def total_internal(log):
    for ln in open(log):
        m = re.match(r"^\s*Total\s+([-+0-9.eE]+)\s+([-+0-9.eE]+)\s+([-+0-9.eE]+)\s+([-+0-9.eE]+)", ln)
        if m:
            return float(m.group(1))
    raise ValueError(f"{log}: no Total line of report_power")


def power_ok(split, ref):
    """The gate on OpenSTA's internal power: the split Liberty's within POWER_TOL of the merged one's."""
    return ref > 0 and abs(split - ref) <= POWER_TOL * ref


def power(split_log, merged_log, fault_log):
    s, m, f = (total_internal(x) for x in (split_log, merged_log, fault_log))
    line = (f"internal power per OpenSTA: split by related_pg_pin {s:.4g} W, merged {m:.4g} W (ratio {s / m:.4f}), "
            f"related_pg_pin dropped {f:.4g} W (ratio {f / m:.4f})")
    if not power_ok(s, m):
        print(f"{line}: the split groups are not added up")
        return 1
    if power_ok(f, m):
        print(f"{line}: the fault gives the same figure, so the design does not exercise related_pg_pin")
        return 1
    print(line)
    return 0


def kinds(lib):
    """(level shifters, other buffers, inverters) of a parsed Liberty: a buffer has one input and that input
    as its output's function."""
    lss = {c.args[0] for c in lib.find("cell") if c.attrs.get("is_level_shifter") == "true"} | set(declared())
    bufs, invs = [], []
    for c in lib.find("cell"):
        pins = c.find("pin")
        ins = [p.args[0] for p in pins if p.attrs.get("direction") == "input"]
        f = [p.attrs.get("function", "").replace(" ", "").strip("()") for p in pins if p.attrs.get("direction") == "output"]
        if len(ins) == 1 and f == [ins[0]] and c.args[0] not in lss:
            bufs.append(c.args[0])
        if len(ins) == 1 and f in ([f"!{ins[0]}"], [f"{ins[0]}'"]):
            invs.append(c.args[0])
    return lss, bufs, invs


def check_yosys(netlist, libf):
    lss, bufs, _ = kinds(L.parse(open(libf).read()))
    used = re.findall(r"^\s*(\S+)\s+\S+\s*\(", open(netlist).read(), re.M)
    hits = sorted(c for c in used if c in lss)
    nb = sum(c in bufs for c in used)
    print(f"{len(hits)} level shifter instances" + (f" ({', '.join(sorted(set(hits)))})" if hits else "")
          + f", {nb} buffers ({', '.join(sorted({c for c in used if c in bufs})) or 'none'})"
          + f" among {len([c for c in used if c.startswith('minirail__')])} minirail cells")
    return 1 if hits else 0


def buffers(libf):
    _, bufs, invs = kinds(L.parse(open(libf).read()))
    if not bufs or not invs:
        print(f"{libf}: buffers {bufs}, inverters {invs}: need one of each")
        return 1
    print(" ".join(bufs))
    print(invs[0])
    return 0


def dontuse(listed):
    missing = sorted(c for c in declared() if c not in listed)
    if missing:
        print(f"{', '.join(missing)} not in DONT_USE_CELLS ({' '.join(listed) or 'empty'}): synthesis could take "
              f"{'them' if len(missing) > 1 else 'it'} as a buffer")
        return 1
    print(f"{', '.join(sorted(declared())) or 'no level shifter'} in DONT_USE_CELLS")
    return 0


def check_openroad(log, libf):
    """MASTER <name> <height um> <site> and MTERM <master> <term> <sigtype> lines of OpenROAD's dbMasters."""
    specs = json.load(open(CELLS_JSON))
    masters, terms = {}, {}
    for ln in open(log):
        m = re.match(r"^MASTER (\S+) (\S+) (\S+)$", ln.strip())
        if m:
            masters[m.group(1)] = (float(m.group(2)), m.group(3))
        m = re.match(r"^MTERM (\S+) (\S+) (\S+)$", ln.strip())
        if m:
            terms[(m.group(1), m.group(2))] = m.group(3)
    problems, seen = [], []
    for name, (spec, ls) in declared().items():
        if name not in masters:
            problems.append(f"{name}: no LEF master in OpenROAD")
            continue
        h, site = masters[name]
        rows = spec.get("rows", 1)
        want = (round(rows * 2.38, 2), "minirail_dbl_site" if rows == 2 else "minirail_site")
        if (round(h, 2), site) != want:
            problems.append(f"{name}: master {h:g} um high on {site}, cells.json rows {rows} wants {want[0]:g} um on {want[1]}")
        st = terms.get((name, ls["input_supply"]))
        if st != "POWER":
            problems.append(f"{name}: terminal {ls['input_supply']} sigtype {st}, want POWER")
        seen.append(f"{name} {h:g} um on {site}, {ls['input_supply']} {st}")
    if problems:
        print("; ".join(problems))
        return 1
    print("; ".join(seen) if seen else "no level shifter")
    return 0


def gates():
    """VTOL and POWER_TOL just past and just inside; a missing number fails."""
    wrong = []
    for v in (1.2, 0.95, 1.95):
        for d, want in ((1.02 * VTOL, False), (-1.02 * VTOL, False), (0.98 * VTOL, True), (-0.98 * VTOL, True), (0, True)):
            if same_v(v + d, v) != want:
                wrong.append(f"voltage {v:g}{d * 1e3:+.3f} mV {'passed' if not want else 'failed'}")
    wrong += ["a missing voltage passed"] if same_v(None, 1.2) or same_v("x", 1.2) else []
    for ref in (1e-6, 3e-7):
        for f, want in ((1 + 1.02 * POWER_TOL, False), (1 - 1.02 * POWER_TOL, False), (1 + 0.98 * POWER_TOL, True),
                        (1 - 0.98 * POWER_TOL, True), (0.5, False), (2.0, False)):
            if power_ok(ref * f, ref) != want:
                wrong.append(f"power x{f:g} {'passed' if not want else 'failed'}")
    wrong += ["power against a zero reference passed"] if power_ok(0.0, 0.0) else []
    if wrong:
        print("; ".join(wrong))
        return 1
    print(f"voltage: +-{1.02 * VTOL * 1e3:.3g} mV fail, +-{0.98 * VTOL * 1e3:.3g} mV pass (at 0.95, 1.2, 1.95 V); "
          f"internal power: x(1 +- {1.02 * POWER_TOL:.4g}) fail, x(1 +- {0.98 * POWER_TOL:.4g}) pass, x2 and /2 fail")
    return 0


def main(a):
    commands = {"info": (1, info), "plant": (2, plant), "designs": (2, designs), "merged": (2, merged),
                "power": (3, power), "yosys": (2, check_yosys), "openroad": (2, check_openroad),
                "dontuse": (None, lambda *cells: dontuse(list(cells))), "buffers": (1, buffers), "gates": (0, gates)}
    return L.run_command("ls_reads.py", __doc__, a, commands, (OSError, ValueError, KeyError, IndexError))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
