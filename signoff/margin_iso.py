#!/usr/bin/env python3
"""Margin tests of an isolation cell on a netlist (the Magic-extracted one in the tests), 9 corners.

usage: margin_iso.py CELL NETLIST RUN_DIR [--cdl CDL] [--spec SPEC] [--corners ss,tt,ff] [--temps -40,25,100]
                     [--jobs 2] [--clamp-limit 0.10] [--bound CORNER:TEMP=PA ...] [--write-spec [--new-bounds]]
       margin_iso.py --evaluate RESULTS.json [--spec SPEC] [--clamp-limit F] [--bound CORNER:TEMP=PA ...]

CELL     iso0_1 (the subckt is minirail__CELL, ports A EN X VPWR VGND VPB VNB bound by NAME)
NETLIST  the netlist under test (extracted or CDL)
RUN_DIR  decks, logs and results.json go here (one folder per model corner)
--cdl    the schematic (default cells/CELL/CELL.cdl): it names the clamp. The output stage is an inverter
         from one net (xb) to X; with EN = 0 (EN's inverter, if any, at 1) exactly one device ties xb to a
         rail whatever A is: a pfet to VPWR (xb = 1, X clamped to 0: iso0) or an nfet to VGND (xb = 0, X
         clamped to 1: iso1). A cell named iso0* / iso1* must agree with it.
--spec   where the leakage bounds are stated (default cells/CELL/spec.md): the table of its "## Margins"
         section whose last column is "bound (pA)", one row per corner ("ss, -40 °C"); --bound overrides
         one corner (for the gates of the tests).

Corners: the kit's combined models at section ss / tt / ff (char/models.sh) with VPWR = VPB = 1.60 / 1.80 /
1.95 V (the kit's usual ss_100C_1v60 / tt_025C_1v80 / ff_n40C_1v95 supplies), each at -40, 25 and 100 C:
one ngspice run per section (the temperatures within it), --jobs runs at a time, one thread each.

1. Clamp hold. Two copies of the cell, each with A driven by an inverter of the switched domain (kit
   nfet_01v8 + pfet_01v8_hvt on its own supply VDDL = 1.2 V, the pfet's n-well on VDDL): one drives A high
   (its input at 0 V), one low (its input tied to its VDDL). EN = 1 with A valid (X = A) until 1 ns, then EN
   is asserted (falls to 0 in 50 ps); VDDL ramps 1.2 V -> 0 from 10 ns to 1.01 us, then its switch opens
   (1e15 ohm) and A floats, left to drift on its leakage, to 1 s. From 2 ns (1 ns after the EN edge) to
   the end, X must stay within --clamp-limit (10 %) of VPWR of its clamp rail; also at DC with EN = 0 and
   A anywhere from 0 to VPWR. The figure is the worst excursion toward the other rail, in % of VPWR.
2. No crowbar. The VPWR + VPB current, settled: at DC with EN = 0 and A swept 0 .. VPWR (the maximum:
   A at mid-rail is where a crowbar would be), at DC with A = 0 and A = VPWR for EN = 0 and EN = 1, and at
   the end of the hold with A left floating by its driver. Every one must be within the corner's bound.

A gate cut off (e.g. a planted fault): a net of the cell that only gates devices has no DC path in the
models (gate tunnelling is off: igcmod = igbmod = 0), so ngspice could not solve it. Each such net gets a
1e12 ohm leak to the body of the device it gates, standing in for the oxide leakage that sets a real
floating gate's level: it sits at its body's potential, which turns its device off. The run lists them.

Prints the figures per corner and
  MARGIN_ISO HOLD PASS|FAIL <cell>: ...      MARGIN_ISO CROWBAR PASS|FAIL <cell>: ...
  MARGIN_ISO PASS|FAIL <cell>
Exit 0 both pass, 1 a check failed, 2 tool error or bad input (never a pass).
--write-spec replaces the body of the spec's "## Margins" section with this run's figures (keeping its
bounds; --new-bounds states 1.5 x the worst figure of each corner, rounded up to two digits).
"""
import argparse
import concurrent.futures as cf
import json
import math
import os
import re
import subprocess
import sys
import time

sys.dont_write_bytecode = True
HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "char"))
sys.path.insert(0, HERE)   # margin_iso_judge beside it, also when a test loads this file by its path
from spicebind import read_cards, wrapper  # noqa: E402
# the figures, verdicts and spec section, and what they are stated for (re-exported: margin_ls and the tests use them)
from margin_iso_judge import (PREFIX, CORNERS, TEMPS, VDDL, CLAMP_LIMIT, NUM, ToolError,  # noqa: E402,F401
                              figures, corner_key, parse_bounds, evaluate, round_up, spec_section,
                              write_spec, overrides, load_results)

PORTS = ["A", "EN", "X", "VPWR", "VGND", "VPB", "VNB"]
LEAK_R = "1e12"              # a floating gate's stand-in oxide leak to its body
TEMPLATE = os.path.join(HERE, "margin_iso.spice")
T = dict(T_STEP="10p", T_EN="1n", T_EN1="1.05n", T_EDGE="50p", T_WIN="2n", T_R0="10n", T_R1="1.01u",
         T_OPEN="1.02u", T_OPEN1="1.021u", T_STOP="1", T_MAX="1m")
T_WIN = 2e-9
SWEEP_POINTS = 180


# ------------------------------------------------------------------------------------------------
# the netlist: devices, the clamp, floating gates

class Dev:
    def __init__(self, name, kind, d, g, s, b, model):
        self.name, self.kind, self.d, self.g, self.s, self.b, self.model = name, kind, d, g, s, b, model

    def __repr__(self):
        return f"{self.name}({self.kind} d={self.d} g={self.g} s={self.s} b={self.b})"


def subckt_body(path, name):
    """(ports, cards) of .subckt NAME in path (continuations joined, comments dropped)."""
    if not os.path.isfile(path):
        raise ToolError(f"no netlist {path}")
    cards = read_cards(path)
    ports, body = None, []
    for c in cards:
        t = c.split()
        if ports is None:
            if len(t) >= 2 and t[0].lower() == ".subckt" and t[1].lower() == name.lower():
                ports = [x for x in t[2:] if "=" not in x]
            continue
        if t[0].lower().startswith(".ends"):
            return ports, body
        body.append(t)
    if ports is None:
        raise ToolError(f"{path}: no .subckt {name}")
    raise ToolError(f"{path}: .subckt {name} has no .ends")


def devices(path, name):
    """(ports, [Dev], other elements as lists of nets, capacitor node pairs) of subckt NAME."""
    ports, body = subckt_body(path, name)
    devs, other, caps = [], [], []
    for t in body:
        head = t[0][0].lower()
        nodes = [x for x in t[1:] if "=" not in x]
        if head in "xm" and len(nodes) >= 5 and re.search(r"[np]fet", nodes[4].lower()):
            kind = "p" if "pfet" in nodes[4].lower() else "n"
            devs.append(Dev(t[0], kind, *nodes[:4], nodes[4]))
        elif head == "c" and len(nodes) >= 2:
            caps.append(nodes[:2])
        elif head in "xmrvlde":
            other.append(nodes[:-1] if head == "x" else nodes[:2])
        else:
            raise ToolError(f"{path}: element {t[0]} of a kind the margin deck does not know")
    if not devs:
        raise ToolError(f"{path}: .subckt {name} has no transistors")
    return ports, devs, other, caps


def _u(n):
    return n.upper()


def clamp_of(devs, power="VPWR", ground="VGND", en="EN", out="X"):
    """(clamp device, xb, clamp value of X) of an isolation cell (module docstring, --cdl)."""
    P, G = _u(power), _u(ground)
    stage = [d for d in devs if _u(out) in (_u(d.d), _u(d.s))]
    gates = {_u(d.g) for d in stage}
    if not stage or len(gates) != 1 or {d.kind for d in stage} != {"n", "p"}:
        raise ToolError(f"output {out}: not one inverter (devices on it: {stage})")
    xb = gates.pop()
    xb_name = stage[0].g
    val = {_u(en): 0}
    grown = True
    while grown:   # inverters of nets of known value (EN's inverter: enb = 1)
        grown = False
        nets = {_u(x) for d in devs for x in (d.d, d.s)} - set(val) - {P, G}
        for n in sorted(nets):
            on = [d for d in devs if n in (_u(d.d), _u(d.s)) and _u(d.g) in val]
            up = {_u(d.g) for d in on if d.kind == "p" and P in (_u(d.d), _u(d.s))}
            dn = {_u(d.g) for d in on if d.kind == "n" and G in (_u(d.d), _u(d.s))}
            both = up & dn
            if both:
                val[n] = 1 - val[sorted(both)[0]]
                grown = True
    clamps = [d for d in devs if {_u(d.d), _u(d.s)} in ({xb, P}, {xb, G}) and (
        (d.kind == "p" and P in (_u(d.d), _u(d.s)) and val.get(_u(d.g)) == 0) or
        (d.kind == "n" and G in (_u(d.d), _u(d.s)) and val.get(_u(d.g)) == 1))]
    if len(clamps) != 1:
        raise ToolError(f"no single clamp device on {xb} with {en} = 0 (found {clamps or 'none'})")
    c = clamps[0]
    return c, xb_name, 0 if c.kind == "p" else 1


def floating_gates(ports, devs, other, caps):
    """[(net, body)]: nets (not ports) that only gate devices (and touch capacitors)."""
    dc = {_u(p) for p in ports}
    for d in devs:
        dc |= {_u(d.d), _u(d.s), _u(d.b)}
    for nodes in other:
        dc |= {_u(n) for n in nodes}
    out = []
    for net in sorted({d.g for d in devs}, key=_u):
        if _u(net) not in dc:
            body = next(d.b for d in devs if d.g == net)
            out.append((net, body))
    return out


def patched_netlist(netlist, sub, floating, path):
    """A copy of netlist with a leak resistor per floating gate net inside .subckt sub."""
    lines = open(netlist).read().split("\n")
    inside, out, done = False, [], False
    for ln in lines:
        t = ln.split()
        if t and t[0].lower() == ".subckt" and len(t) > 1 and t[1].lower() == sub.lower():
            inside = True
        elif inside and t and t[0].lower().startswith(".ends"):
            out += [f"R_margin_leak{k} {net} {body} {LEAK_R}" for k, (net, body) in enumerate(floating)]
            inside, done = False, True
        out.append(ln)
    if not done:
        raise ToolError(f"{netlist}: cannot patch .subckt {sub}")
    with open(path, "w") as f:
        f.write(f"* {netlist}\n* margin_iso.py: a {LEAK_R} ohm leak from each floating gate net to its body\n")
        f.write("\n".join(out))


# ------------------------------------------------------------------------------------------------
# the decks

def hold_meas(clamp, vpwr):
    band = (0.1 if clamp == 0 else 0.9) * vpwr
    L = []
    for c in ("h", "l"):
        w = f"from={T['T_WIN']} to={T['T_STOP']}"
        L += [f"  let tcl_{c} = -1",
              f"  meas tran xmax_{c} max v(x_{c}) {w}", f"  meas tran xmaxat_{c} max_at v(x_{c}) {w}",
              f"  meas tran xmin_{c} min v(x_{c}) {w}", f"  meas tran xminat_{c} min_at v(x_{c}) {w}",
              f"  meas tran tcl_{c} when v(x_{c})={band:.6g} cross=last",
              f"  meas tran aopen_{c} find v(a_{c}) at={T['T_OPEN']}",
              f"  meas tran amin_{c} min v(a_{c}) from={T['T_OPEN']} to={T['T_STOP']}",
              f"  meas tran amax_{c} max v(a_{c}) from={T['T_OPEN']} to={T['T_STOP']}",
              f"  meas tran aend_{c} find v(a_{c}) at={T['T_STOP']}",
              f"  meas tran vddlend_{c} find v(vddl_{c}) at={T['T_STOP']}",
              f"  meas tran ipwr_{c} find i(vpwr_{c}) at={T['T_STOP']}",
              f"  meas tran ipb_{c} find i(vpb_{c}) at={T['T_STOP']}",
              f"  let iend_{c} = -(ipwr_{c} + ipb_{c})"]
        for k in ("xmax", "xmaxat", "xmin", "xminat", "tcl", "aopen", "amin", "amax", "aend", "vddlend", "iend"):
            L.append(f'  echo "MARGIN $t hold_{c} {k} $&{k}_{c}"')
    return "\n".join(L)


def op_states(vpwr):
    L = []
    for e in (0, 1):
        L.append(f"  alter ven_c dc={e * vpwr:.6g}")
        for a in (0, 1):
            L += [f"  alter va_c dc={a * vpwr:.6g}", "  op", "  let iop = -(i(vpwr_c) + i(vpb_c))",
                  f'  echo "MARGIN $t op_en{e}_a{a} i $&iop"', f'  echo "MARGIN $t op_en{e}_a{a} x $&v(x_c)"']
    return "\n".join(L)


def deck(cell, netlist, corner, vpwr, temps, clamp):
    text = open(TEMPLATE).read()
    fields = dict(T, CELL=cell, NETLIST=os.path.abspath(netlist), CORNER=corner, VPWR=f"{vpwr:.6g}",
                  VDDL=f"{VDDL:.6g}", TEMPS=" ".join(str(t) for t in temps),
                  A_STEP=f"{vpwr / SWEEP_POINTS:.6g}", HOLD_MEAS=hold_meas(clamp, vpwr), OP_STATES=op_states(vpwr))
    for k, v in fields.items():
        text = text.replace(f"@{k}@", v)
    left = re.findall(r"@[A-Z_0-9]+@", text)
    if left:
        raise ToolError(f"{TEMPLATE}: unfilled fields {sorted(set(left))}")
    return text


def run_corner(cell, netlist, dut, corner, vpwr, temps, clamp, run):
    os.makedirs(run, exist_ok=True)
    rc = subprocess.run([os.path.join(ROOT, "char", "models.sh"), run, corner], capture_output=True, text=True)
    if rc.returncode != 0:
        raise ToolError(f"char/models.sh: {(rc.stdout + rc.stderr).strip()}")
    with open(os.path.join(run, "dut.spice"), "w") as f:
        f.write(dut)
    with open(os.path.join(run, "margin.spice"), "w") as f:
        f.write(deck(cell, netlist, corner, vpwr, temps, clamp))
    t0 = time.time()
    try:
        p = subprocess.run(["ngspice", "-b", "margin.spice"], cwd=run, capture_output=True, text=True, timeout=900)
    except subprocess.TimeoutExpired:
        raise ToolError(f"ngspice timed out, see {run}")
    wall = time.time() - t0
    log = p.stdout + p.stderr
    open(os.path.join(run, "ngspice.log"), "w").write(log)
    if p.returncode != 0 or "MARGIN done" not in log:
        err = [ln for ln in log.splitlines() if re.search(r"error|singular|abort|too small", ln, re.I)][:4]
        raise ToolError(f"ngspice {corner} exit {p.returncode}, see {run}/ngspice.log" + (": " + " | ".join(err) if err else ""))
    res = {str(t): {} for t in temps}
    for m in re.finditer(rf"^MARGIN (\S+) (\S+) (\S+) ({NUM})\s*$", log, re.M):
        if m[1] in res:
            res[m[1]].setdefault(m[2], {})[m[3]] = float(m[4])
        else:
            raise ToolError(f"{run}/ngspice.log: a figure for temperature {m[1]}")
    want = {f"hold_{c}": 11 for c in "hl"}
    want.update(sweep=4, **{f"op_en{e}_a{a}": 2 for e in (0, 1) for a in (0, 1)})
    for t, r in res.items():
        for k, n in want.items():
            if len(r.get(k, {})) != n:
                raise ToolError(f"{run}/ngspice.log: {corner} {t} C: {k} has {len(r.get(k, {}))} of {n} figures")
            bad = [f"{k} {q}" for q, v in r[k].items() if not math.isfinite(v)]
            if bad:
                raise ToolError(f"{run}/ngspice.log: {corner} {t} C: not a number: {bad}")
    return res, wall


def check_corner_names(corners, temps):
    bad = [c for c in corners if c not in CORNERS]
    if bad:
        raise ToolError(f"unknown corner {', '.join(repr(c) for c in bad)} (known: {', '.join(CORNERS)})")
    if not temps:
        raise ToolError("no temperature")


def inputs(a):
    """(cdl, corners, temps) of the command line, checked: bad input is an error naming it."""
    if not os.path.isfile(a.netlist):
        raise ToolError(f"no netlist {a.netlist}")
    cdl = a.cdl or os.path.join(ROOT, "cells", a.cell, f"{a.cell}.cdl")
    if not os.path.isfile(cdl):
        raise ToolError(f"no schematic {cdl} (it names the clamp)")
    corners = [c.strip() for c in a.corners.split(",") if c.strip()]
    try:
        temps = [int(t) for t in a.temps.split(",") if t.strip()]
    except ValueError:
        raise ToolError(f"--temps {a.temps}: want integers (C), e.g. -40,25,100")
    check_corner_names(corners, temps)
    return cdl, corners, temps


def run(a):
    cell = a.cell
    sub = PREFIX + cell
    cdl, corners, temps = inputs(a)
    _, cdevs, _, _ = devices(cdl, sub)
    cdev, cxb, clamp = clamp_of(cdevs)
    m = re.match(r"iso([01])", cell)
    if m and int(m[1]) != clamp:
        raise ToolError(f"{cdl}: the clamp ({cdev.name}) holds X at {clamp}, the name {cell} says {m[1]}")
    ports, devs, other, caps = devices(a.netlist, sub)
    have = {_u(p) for p in ports}
    if have != set(PORTS):
        raise ToolError(f"{a.netlist}: .subckt {sub} ports {ports}, want {' '.join(PORTS)}")
    floating = floating_gates(ports, devs, other, caps)
    runroot = os.path.abspath(a.run_dir)
    os.makedirs(runroot, exist_ok=True)
    netlist = os.path.abspath(a.netlist)
    if floating:
        netlist = os.path.join(runroot, f"{sub}.leak.spice")
        patched_netlist(a.netlist, sub, floating, netlist)
    dut = wrapper(netlist, sub, "dut", PORTS)
    results = dict(cell=cell, netlist=os.path.abspath(a.netlist), cdl=os.path.abspath(cdl), clamp=clamp,
                   clamp_device=f"{cdev.name} ({'pfet' if cdev.kind == 'p' else 'nfet'}, gate {cdev.g}, holds "
                                f"{cxb} at {'VPWR' if clamp == 0 else 'VGND'})",
                   floating=[f"{n} (leak to {b})" for n, b in floating], vddl=VDDL, corners={})
    t0 = time.time()
    with cf.ThreadPoolExecutor(max_workers=max(1, a.jobs)) as pool:
        futs = {c: pool.submit(run_corner, cell, a.netlist, dut, c, CORNERS[c], temps, clamp, os.path.join(runroot, c))
                for c in corners}
        for c in corners:
            res, wall = futs[c].result()
            results["corners"][c] = dict(vpwr=CORNERS[c], wall=round(wall, 2), temps=res)
    results["wall"] = round(time.time() - t0, 2)
    with open(os.path.join(runroot, "results.json"), "w") as f:
        json.dump(results, f, indent=1)
    return results


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0],
                                 formatter_class=argparse.RawDescriptionHelpFormatter, epilog=__doc__)
    ap.add_argument("cell", nargs="?")
    ap.add_argument("netlist", nargs="?")
    ap.add_argument("run_dir", nargs="?")
    ap.add_argument("--evaluate", metavar="RESULTS_JSON")
    ap.add_argument("--cdl")
    ap.add_argument("--spec")
    ap.add_argument("--corners", default=",".join(CORNERS))
    ap.add_argument("--temps", default=",".join(str(t) for t in TEMPS))
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--clamp-limit", type=float, default=CLAMP_LIMIT)
    ap.add_argument("--bound", action="append", default=[])
    ap.add_argument("--write-spec", action="store_true")
    ap.add_argument("--new-bounds", action="store_true")
    a = ap.parse_args()
    name = a.cell or "?"
    try:
        if a.evaluate:
            results = load_results(a.evaluate)
            name = results.get("cell", name)
        else:
            if not (a.cell and a.netlist and a.run_dir):
                ap.error("CELL NETLIST RUN_DIR (or --evaluate RESULTS.json)")
            a.cell = a.cell[len(PREFIX):] if a.cell.startswith(PREFIX) else a.cell
            name = a.cell
            inputs(a)
        spec = a.spec or os.path.join(ROOT, "cells", name, "spec.md")
        extra = overrides(a.bound)
        bounds = None if a.new_bounds else parse_bounds(spec)   # before anything is simulated
        if not a.evaluate:
            results = run(a)
        if bounds is None:
            bounds = {(c, t): round_up(1.5 * f["i_worst"][1] * 1e12) for c, t, _, f in figures(results)}
        bounds.update(extra)
        hold_ok, crow_ok, lines = evaluate(results, bounds, a.clamp_limit, spec)
        print("\n".join(lines))
        if a.write_spec:
            write_spec(spec, spec_section(results, bounds))
            print(f"MARGIN_ISO wrote the Margins section of {spec}")
        if "wall" in results and not a.evaluate:
            print(f"MARGIN_ISO {name}: ngspice " + ", ".join(f"{c} {r['wall']:.1f} s" for c, r in results["corners"].items())
                  + f"; {results['wall']:.1f} s wall")
        return 0 if hold_ok and crow_ok else 1
    except ToolError as e:
        print(f"MARGIN_ISO ERROR {name}: {e}")
        return 2
    except Exception as e:  # anything unexpected is a tool error, never a pass
        print(f"MARGIN_ISO ERROR {name}: {type(e).__name__}: {e}")
        return 2


if __name__ == "__main__":
    sys.exit(main())
