#!/usr/bin/env python3
"""The block's SDC against its spec.md: clock period, IO delays, driving cell and loads, per port.

Input: the spec (the block folder's spec.md, its table with the header
`| constraint | ports | value |`) and OpenSTA's reading of the SDC (sdc_dump.tcl: the ports with
their directions, the units and write_sdc's one-line-per-port constraints). A port's value is
what OpenSTA holds for it, so `all_outputs` followed by a narrower set_load counts as the narrower.

Spec rows: `clock period | <clock name> ... | <t> ns|ps`, `input delay` / `output delay` |
<ports> | <t> ns|ps, `driving cell | <ports> | <lib cell> <pin>`, `load | <ports> | <c> fF|pF`.
Ports: `all inputs`, `all outputs`, or space-separated names in which `*` matches anything.
Every input needs an input delay and a driving cell, every output an output delay and a load.
Usage: sdc_spec.py <spec.md> <dump.txt>
Prints one line per difference and "SDC_SPEC values N differ M"; exit 0 if M == 0, 1 if the
SDC differs from the spec, 2 on a spec or dump that cannot be read.
"""
import re
import sys

SCALE = {"ns": 1.0, "ps": 1e-3, "pf": 1.0, "ff": 1e-3}
KINDS = {"clock period": "time", "input delay": "time", "output delay": "time", "load": "cap",
         "driving cell": "cell"}
NEEDS = {"input": ("input delay", "driving cell"), "output": ("output delay", "load")}
TOL = 1e-6


def die(msg):
    print(f"SDC_SPEC ERROR: {msg}")
    sys.exit(2)


def cells(line):
    """The cells of one markdown table row (\\| is a literal bar)."""
    parts = re.split(r"(?<!\\)\|", line.strip())
    return [p.strip().replace("\\|", "|") for p in parts[1:-1]]


def read_spec(path):
    rows, on = [], False
    for n, line in enumerate(open(path), 1):
        if not line.strip().startswith("|"):
            if on:
                break
            continue
        c = cells(line)
        if not on:
            on = [x.lower() for x in c] == ["constraint", "ports", "value"]
            continue
        if set("".join(c)) <= set("-: "):
            continue
        if len(c) != 3:
            die(f"{path}:{n}: {len(c)} columns, want 3: {line.strip()}")
        kind = c[0].lower()
        if kind not in KINDS:
            die(f"{path}:{n}: unknown constraint {c[0]!r} (known: {', '.join(KINDS)})")
        rows.append((n, kind, c[1], parse_value(path, n, kind, c[2])))
    if not rows:
        die(f"{path}: no table with the header | constraint | ports | value |")
    return rows


def parse_value(path, n, kind, text):
    if KINDS[kind] == "cell":
        w = text.replace("`", "").split()
        if len(w) != 2:
            die(f"{path}:{n}: driving cell {text!r}: want '<lib cell> <pin>'")
        return tuple(w)
    m = re.fullmatch(r"([0-9]*\.?[0-9]+)\s*(ns|ps|fF|pF)", text.replace("`", ""))
    unit_ok = m and ((KINDS[kind] == "time") == (m.group(2) in ("ns", "ps")))
    if not unit_ok:
        die(f"{path}:{n}: {kind} value {text!r}: want a number with "
            f"{'ns or ps' if KINDS[kind] == 'time' else 'fF or pF'}")
    return float(m.group(1)) * SCALE[m.group(2).lower()]   # ns or pF


def read_dump(path):
    """(ports {name: direction}, clocks {name: period}, values {(kind, port): [value ...]}) in ns and pF."""
    ports, clocks, values, units = {}, {}, {}, {}
    for line in open(path):
        w = line.split()
        if not w:
            continue
        if w[0] == "PORT" and len(w) == 3:
            ports[w[2]] = w[1]
        elif w[0] == "UNIT" and len(w) == 3:
            m = re.fullmatch(r"([0-9.]*)(ns|ps|pF|fF)", w[2])
            if not m:
                die(f"{path}: unit {w[2]!r} not understood")
            units[w[1]] = float(m.group(1) or 1) * SCALE[m.group(2).lower()]
    if set(units) != {"time", "capacitance"}:
        die(f"{path}: no time and capacitance units")
    for line in open(path):
        line = line.strip()
        if not line or line.startswith("#") or line.split()[0] in ("PORT", "UNIT", "current_design"):
            continue
        cmd = line.split()[0]
        targets = re.search(r"\[get_ports (?:\{([^}]*)\}|(\S+))\]\s*$", line)
        names = (targets.group(1) or targets.group(2)).split() if targets else []
        if cmd == "create_clock":
            m = re.search(r"-name (\S+) -period ([0-9.]+)", line)
            if not m:
                die(f"{path}: create_clock not understood: {line}")
            clocks[m.group(1)] = float(m.group(2)) * units["time"]
        elif cmd in ("set_input_delay", "set_output_delay"):
            m = re.match(r"\S+ (-?[0-9.]+)", line)
            kind = "input delay" if cmd == "set_input_delay" else "output delay"
            for p in names:
                values.setdefault((kind, p), []).append(float(m.group(1)) * units["time"])
        elif cmd == "set_load":
            m = re.search(r"set_load (?:-\S+ )*?(-?[0-9.]+) \[", line)
            for p in names:
                values.setdefault(("load", p), []).append(float(m.group(1)) * units["capacitance"])
        elif cmd == "set_driving_cell":
            cell = re.search(r"-lib_cell \{?([^\s}]+)", line)
            pin = re.search(r"-pin \{?([^\s}]+)", line)
            for p in names:
                values.setdefault(("driving cell", p), []).append(
                    (cell.group(1) if cell else "?", pin.group(1) if pin else "?"))
        # other commands (set_max_transition, ...) are not part of the spec's table
    if not ports:
        die(f"{path}: no ports")
    return ports, clocks, values


def matches(spec_ports, port, direction):
    s = spec_ports.strip().lower()
    if s in ("all inputs", "all outputs"):
        return direction == s.split()[1][:-1]
    for pat in spec_ports.replace("`", "").split():
        if re.fullmatch(".*".join(re.escape(x) for x in pat.split("*")), port):
            return True
    return False


def same(a, b):
    return a == b if isinstance(a, tuple) else abs(a - b) <= TOL * max(1.0, abs(b))


def show(kind, v):
    if isinstance(v, tuple):
        return " ".join(v)
    return f"{v:g} ns" if KINDS[kind] == "time" else f"{v * 1000:g} fF"


def main(spec_path, dump_path):
    rows = read_spec(spec_path)
    ports, clocks, values = read_dump(dump_path)
    bad, checked = [], 0
    # clocks: every clock the spec names, with its period, and no other
    spec_clocks = {r[2].split()[0]: (r[0], r[3]) for r in rows if r[1] == "clock period"}
    for name, (line, period) in spec_clocks.items():
        checked += 1
        if name not in clocks:
            bad.append(f"clock {name}: spec.md:{line} states {show('clock period', period)}, the SDC has no such clock")
        elif not same(clocks[name], period):
            bad.append(f"clock {name}: period {show('clock period', clocks[name])} in the SDC, "
                       f"{show('clock period', period)} in spec.md:{line}")
    for name in sorted(set(clocks) - set(spec_clocks)):
        bad.append(f"clock {name}: in the SDC, not in spec.md")
    # per port: the one spec row of each constraint that names it
    for port, direction in sorted(ports.items()):
        for kind in ("input delay", "output delay", "driving cell", "load"):
            hits = [r for r in rows if r[1] == kind and matches(r[2], port, direction)]
            if len(hits) > 1:
                die(f"port {port}: spec.md lines {', '.join(str(r[0]) for r in hits)} all state its {kind}")
            got = values.get((kind, port), [])
            if not hits:
                if kind in NEEDS.get(direction, ()):
                    die(f"port {port} ({direction}): spec.md states no {kind}")
                if got:
                    bad.append(f"port {port}: {kind} {show(kind, got[0])} in the SDC, none in spec.md")
                continue
            line, want = hits[0][0], hits[0][3]
            checked += 1
            if not got:
                bad.append(f"port {port}: no {kind} in the SDC, {show(kind, want)} in spec.md:{line}")
            for v in got:
                if not same(v, want):
                    bad.append(f"port {port}: {kind} {show(kind, v)} in the SDC, {show(kind, want)} in spec.md:{line}")
                    break
    for b in bad[:20]:
        print(f"SDC_SPEC differs: {b}")
    if len(bad) > 20:
        print(f"SDC_SPEC ... and {len(bad) - 20} more")
    print(f"SDC_SPEC values {checked} differ {len(bad)} ({len(ports)} ports, {len(clocks)} clocks)")
    return 1 if bad else 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        die(__doc__.strip())
    sys.exit(main(*sys.argv[1:]))
