#!/usr/bin/env python3
"""Function after extraction = the Verilog model: one cell, one corner.

usage: function_check.py CELL NETLIST VERILOG RUN_DIR [--corner tt] [--temp 25] [--vdd 1.80]
                         [--liberty LIB] [--supply NAME=V ...] [--related PIN=SUPPLY ...] [--step NS] [--edge PS]
                         [--load FF]

CELL     cell name without prefix (inv_1); the module and subckt are minirail__CELL
NETLIST  SPICE netlist holding .subckt minirail__CELL (extracted or CDL); ports bound by NAME
VERILOG  the library's Verilog models (module minirail__CELL: input/output declarations + assign)
RUN_DIR  where the testbench, the deck and the logs go (created)

Inputs and outputs are the module's input/output declarations. Every other port of the subckt is a
supply: VPWR and VPB at --vdd, VGND and VNB at 0 V, any other (e.g. VDDL) at its voltage from the
Liberty (pg_pin voltage_name -> voltage_map; --liberty, default the .lib next to VERILOG) or from
--supply NAME=V; a supply with neither is an error. An input swings 0 .. the voltage of its Liberty
related_power_pin (VPWR when the Liberty has no such cell, or --related PIN=SUPPLY: a level shifter's A on
VDDL before the Liberty holds it; a Liberty that names another supply for that pin is an error); an
output's logic levels are 90 % / 10 % of its related_power_pin's voltage.

Sequence: an Eulerian circuit of the directed n-cube from the all-zero vector: every input vector, and
every one-bit transition between vectors in both directions, n * 2^n + 1 steps (step 0 = the start).
A cell without inputs (a tie cell) has one step, and it powers up in it: every node starts at 0 V (uic)
and the supplies ramp to their voltages between 1/8 and 1/4 of the step, so the outputs must come up
to the model's constants from nothing, not merely sit at a DC solution.
Icarus runs the model on it (settled value after each step); ngspice runs the netlist (PWL inputs,
--edge 20-80 % edges, --load on each output, --step per step; models from char/models.sh CORNER,
.option gmin=1e-18 and rshunt=1e12, .temp TEMP) and samples every output at the end of each step,
and 1/4 step earlier to see it has settled. Above 90 % is 1, below 10 % is 0, anything between is X (a failure).

Prints one line per mismatching step and
  FUNCTION_CHECK PASS|FAIL <cell> <corner> <temp>C <vdd>V: <steps> steps, <n> mismatches
Exit 0 pass, 1 mismatch, 2 tool error or missing data (never a pass).
"""
import argparse
import os
import re
import subprocess
import sys
import time

sys.dont_write_bytecode = True
HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "char"))
import libparse  # noqa: E402
from spicebind import read_cards  # noqa: E402
PREFIX = "minirail__"
POWER = ("VPWR", "VPB")          # at --vdd
GROUND = ("VGND", "VNB")         # at 0 V
VERILOG_STEP_PS = 10000          # model step (its specify delays are ~100 ps; Icarus ignores them anyway)
SETTLE_TOL = 0.05                # |v(end) - v(end - step/4)| above this share of the supply: not settled


class ToolError(Exception):
    """A tool failed or data is missing: exit 2."""


# ------------------------------------------------------------------------------------------------
# the input sequence

def euler_cube(n):
    """Vectors (ints, bit i = input i) of an Eulerian circuit of the directed n-cube, starting and
    ending at 0: each of the n * 2^n directed one-bit edges once. Hierholzer, lowest bit first."""
    if n == 0:
        return [0]
    unused = {v: list(range(n)) for v in range(1 << n)}   # bits still to flip out of v
    stack, circuit = [0], []
    while stack:
        v = stack[-1]
        if unused[v]:
            stack.append(v ^ (1 << unused[v].pop(0)))
        else:
            circuit.append(stack.pop())
    circuit.reverse()
    # proof it is what we want
    edges = list(zip(circuit, circuit[1:]))
    assert len(edges) == n << n and len(set(edges)) == len(edges), "euler_cube: not every edge once"
    assert all(bin(a ^ b).count("1") == 1 for a, b in edges), "euler_cube: a step flips more than one bit"
    assert set(circuit) == set(range(1 << n)) and circuit[0] == circuit[-1] == 0
    return circuit


def bits(v, n):
    return [(v >> i) & 1 for i in range(n)]


# ------------------------------------------------------------------------------------------------
# the Verilog model

def verilog_module(path, module):
    """(inputs, outputs, inouts) of `module` in declaration order (all scalar)."""
    try:
        text = open(path).read()
    except OSError as e:
        raise ToolError(f"cannot read {path}: {e}")
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    m = re.search(r"\bmodule\s+" + re.escape(module) + r"\b(.*?)\bendmodule\b", text, re.S)
    if not m:
        raise ToolError(f"no module {module} in {path}")
    body = re.sub(r"`\w+[^\n]*", "", m[1])   # `ifdef USE_POWER_PINS etc.: both branches count
    # ANSI headers (module m (input A, output Y);) and plain declarations (input A;)
    decl = {"input": [], "output": [], "inout": []}
    for d, names in re.findall(r"\b(input|output|inout)\b([^;]*?)(?=;|\)\s*;|\b(?:input|output|inout)\b)", body):
        names = re.sub(r"\b(wire|reg|logic|signed|supply0|supply1|tri)\b", " ", names)
        if "[" in names:
            raise ToolError(f"{module}: vector port in '{d}{names.strip()}' (only scalar pins are checked)")
        for nm in re.findall(r"[A-Za-z_][\w$]*", names):
            if nm not in decl[d]:
                decl[d].append(nm)
    if not decl["output"]:
        raise ToolError(f"{module} in {path} declares no output")
    return decl["input"], decl["output"], decl["inout"]


def run_verilog(verilog, module, inputs, outputs, seq, run):
    """Settled outputs of the model after each step: list of strings, one char (0 1 x z) per output."""
    n = len(inputs)
    tb = ["// generated by signoff/function_check.py", "`timescale 1ps / 1ps", "module function_tb;"]
    tb += [f"  reg i_{p};" for p in inputs] + [f"  wire o_{p};" for p in outputs]
    conns = ", ".join([f".{p}(i_{p})" for p in inputs] + [f".{p}(o_{p})" for p in outputs])
    fmt = " ".join(["%b"] * len(outputs))
    args = ", ".join(f"o_{p}" for p in outputs)
    tb += [f"  {module} dut ({conns});", "  initial begin"]
    for k, v in enumerate(seq):
        tb.append("    " + " ".join(f"i_{p} = 1'b{b};" for p, b in zip(inputs, bits(v, n))))
        tb.append(f'    #{VERILOG_STEP_PS} $display("STEP {k} {fmt}", {args});')
    tb += ["    $finish;", "  end", "endmodule", ""]
    tbv = os.path.join(run, "function_tb.v")
    open(tbv, "w").write("\n".join(tb))
    exe = os.path.join(run, "function_tb.vvp")
    p = subprocess.run(["iverilog", "-o", exe, "-s", "function_tb", tbv, os.path.abspath(verilog)],
                       cwd=run, capture_output=True, text=True)
    open(os.path.join(run, "iverilog.log"), "w").write(p.stdout + p.stderr)
    if p.returncode != 0:
        raise ToolError(f"iverilog exit {p.returncode}: {(p.stdout + p.stderr).strip()[:800]}")
    p = subprocess.run(["vvp", "-n", exe], cwd=run, capture_output=True, text=True)
    open(os.path.join(run, "vvp.log"), "w").write(p.stdout + p.stderr)
    if p.returncode != 0:
        raise ToolError(f"vvp exit {p.returncode}: {(p.stdout + p.stderr).strip()[:800]}")
    got = {}
    for line in p.stdout.splitlines():
        f = line.split()
        if len(f) == 2 + len(outputs) and f[0] == "STEP":
            got[int(f[1])] = "".join(x.lower() for x in f[2:])
    if sorted(got) != list(range(len(seq))):
        raise ToolError(f"vvp printed {len(got)} of {len(seq)} steps, see {run}/vvp.log")
    return [got[k] for k in range(len(seq))]


def truth_table(verilog, module, run):
    """(inputs, outputs, {vector: output string}) of the model over every input vector (Icarus)."""
    inputs, outputs, _ = verilog_module(verilog, module)
    seq = list(range(1 << len(inputs)))
    os.makedirs(run, exist_ok=True)
    vals = run_verilog(verilog, module, inputs, outputs, seq, run)
    return inputs, outputs, dict(zip(seq, vals))


# ------------------------------------------------------------------------------------------------
# the netlist and the supplies

def subckt_ports(path, name):
    """Port names of .subckt NAME (continuations joined, params dropped); case-insensitive name."""
    try:
        cards = read_cards(path)
    except OSError as e:
        raise ToolError(f"cannot read netlist {path}: {e}")
    found = None
    for c in cards:
        t = c.split()
        if len(t) >= 2 and t[0].lower() == ".subckt" and t[1].lower() == name.lower():
            if found is not None:
                raise ToolError(f"two .subckt {name} in {path}")
            found = (t[1], [x for x in t[2:] if "=" not in x])
    if found is None:
        raise ToolError(f"no .subckt {name} in {path}")
    if not any(t.split()[0].lower()[0] in "xm" for t in cards):
        raise ToolError(f"{path}: no devices")
    return found


def liberty_info(path, module):
    """({supply name: V} from pg_pin voltage_name + voltage_map, {pin: related_power_pin}) for module;
    ({}, {}) without a Liberty or without that cell."""
    if not path or not os.path.isfile(path):
        return {}, {}
    lib = libparse.parse(open(path).read())
    vmap = {name: float(v) for name, v in lib.every("voltage_map")}
    cell = lib.one("cell", module)
    if cell is None:
        return {}, {}
    supplies = {}
    for g in cell.find("pg_pin"):
        vname = g.attrs.get("voltage_name", g.args[0])
        if vname in vmap:
            supplies[g.args[0]] = vmap[vname]
    related = {g.args[0]: g.attrs["related_power_pin"] for g in cell.find("pin") if "related_power_pin" in g.attrs}
    return supplies, related


def supply_voltages(supplies, vdd, lib_supplies, overrides):
    volts = {}
    for s in supplies:
        u = s.upper()
        if u in overrides:
            volts[s] = overrides[u]
        elif u in POWER:
            volts[s] = vdd
        elif u in GROUND:
            volts[s] = 0.0
        elif s in lib_supplies:
            volts[s] = lib_supplies[s]
        else:
            raise ToolError(f"supply port {s}: no voltage (not VPWR/VPB/VGND/VNB, no pg_pin + voltage_map in the "
                            f"Liberty, no --supply {s}=V)")
    return volts


# ------------------------------------------------------------------------------------------------
# ngspice

def spice_deck(cell, netlist, sub, ports, inputs, outputs, volts, in_v, seq, a):
    n = len(inputs)
    T = a.step * 1e-9
    ramp = a.edge * 1e-12 / 0.6                   # 0-100 % of a linear edge that is a.edge at 20-80 %
    node = lambda p: "n_" + p.lower()
    L = [f"* function_check {cell}: {os.path.abspath(netlist)}",
         f"* {a.corner} {a.temp} C {a.vdd} V, {len(seq)} steps of {a.step} ns, edges {a.edge} ps 20-80 %, "
         f"{a.load} fF per output",
         ".include models.spice", f".include {os.path.abspath(netlist)}",
         f".temp {a.temp}", ".option gmin=1e-18",
         # 1 Tohm from every node to ground: a pin left floating (a fault) still has a DC solution and reads
         # as the wrong value instead of aborting the run; a driven output moves by well under 1 uV
         ".option rshunt=1e12", ""]
    power_up = not inputs   # a cell without inputs (a tie cell): its only event is the supplies coming up
    for s, v in volts.items():
        if power_up and v != 0:
            # every node starts at 0 V (uic); the supplies ramp to their voltage over the first quarter step
            L.append(f"V_{s.lower()} {node(s)} 0 PWL(0 0 {T / 8:.6g} 0 {T / 4:.6g} {v:.6g})")
        else:
            L.append(f"V_{s.lower()} {node(s)} 0 {v:.6g}")
    for i, p in enumerate(inputs):
        lvl = [((v >> i) & 1) * in_v[p] for v in seq]
        pts = [(0.0, lvl[0])]
        for k in range(1, len(seq)):
            if lvl[k] != lvl[k - 1]:
                pts += [(k * T, lvl[k - 1]), (k * T + ramp, lvl[k])]
        L.append(f"V_in_{p.lower()} {node(p)} 0 PWL(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in pts) + ")")
    by = {p.upper(): p for p in inputs + outputs + list(volts)}
    L.append("Xdut " + " ".join(node(by[p.upper()]) for p in ports) + f" {sub}")
    for p in outputs:
        L.append(f"C_load_{p.lower()} {node(p)} 0 {a.load}f")
    tstop = len(seq) * T
    L += ["", ".control", f"tran {min(a.step * 1e-9 / 200, 5e-12):.3g} {tstop:.6g} 0 {a.edge * 1e-12 / 2:.3g}"
          + (" uic" if power_up else "")]
    for k in range(len(seq)):
        for p in outputs:
            for tag, t in (("e", (k + 1) * T - 1e-12), ("m", (k + 0.75) * T)):
                L.append(f"meas tran s{tag}{k}_{p.lower()} find v({node(p)}) at={t:.6g}")
                L.append(f'echo "SAMPLE {tag} {k} {p} $&s{tag}{k}_{p.lower()}"')
    L += ["quit", ".endc", ".end", ""]
    return "\n".join(L)


def run_spice(deck, run, corner, seq, outputs):
    rc = subprocess.run([os.path.join(ROOT, "char", "models.sh"), run, corner], capture_output=True, text=True)
    if rc.returncode != 0:
        raise ToolError(f"char/models.sh: {(rc.stdout + rc.stderr).strip()}")
    open(os.path.join(run, "function.spice"), "w").write(deck)
    t0 = time.time()
    p = subprocess.run(["ngspice", "-b", "function.spice"], cwd=run, capture_output=True, text=True)
    wall = time.time() - t0
    log = p.stdout + p.stderr
    open(os.path.join(run, "ngspice.log"), "w").write(log)
    if p.returncode != 0:
        raise ToolError(f"ngspice exit {p.returncode}, see {run}/ngspice.log")
    vals = {}
    for m in re.finditer(r"^SAMPLE ([em]) (\d+) (\S+) ([-+]?[\d.]+(?:[eE][-+]?\d+)?)\s*$", log, re.M):
        vals[(m[1], int(m[2]), m[3])] = float(m[4])
    want = 2 * len(seq) * len(outputs)
    if len(vals) != want:
        err = [l for l in log.splitlines() if re.search(r"error|singular|abort|failed", l, re.I)][:5]
        raise ToolError(f"ngspice gave {len(vals)} of {want} samples, see {run}/ngspice.log" +
                        (": " + " | ".join(err) if err else ""))
    return vals, wall


# ------------------------------------------------------------------------------------------------

def check(a):
    module = PREFIX + a.cell
    run = os.path.abspath(a.run_dir)
    os.makedirs(run, exist_ok=True)
    inputs, outputs, inouts = verilog_module(a.verilog, module)
    sub, ports = subckt_ports(a.netlist, module)
    up = {p.upper(): p for p in ports}
    if len(up) != len(ports):
        raise ToolError(f"{a.netlist}: ports differ only in case: {ports}")
    missing = [p for p in inputs + outputs if p.upper() not in up]
    if missing:
        raise ToolError(f"{a.netlist}: .subckt {sub} lacks the model's pins {missing} (has {ports})")
    supplies = [p for p in ports if p.upper() not in {q.upper() for q in inputs + outputs}]
    if inouts and {s.upper() for s in supplies} != {s.upper() for s in inouts}:
        raise ToolError(f"supply ports of the netlist {supplies} are not the model's power pins {inouts}")
    lib = a.liberty
    if lib is None:
        cand = os.path.join(os.path.dirname(os.path.abspath(a.verilog)), "minirail_tt_025C_1v80.lib")
        lib = cand if os.path.isfile(cand) else None
    lib_supplies, related = liberty_info(lib, module)
    overrides = {}
    for s in a.supply:
        name, _, v = s.partition("=")
        try:
            overrides[name.upper()] = float(v)
        except ValueError:
            raise ToolError(f"--supply {s}: want NAME=VOLTS")
    volts = supply_voltages(supplies, a.vdd, lib_supplies, overrides)
    vdd_of = {s.upper(): v for s, v in volts.items()}
    for r in a.related:
        pin, _, sup = r.partition("=")
        if not sup or pin not in inputs + outputs:
            raise ToolError(f"--related {r}: want PIN=SUPPLY with PIN one of {inputs + outputs}")
        if pin in related and related[pin].upper() != sup.upper():
            raise ToolError(f"--related {r}: the Liberty {lib} gives {pin} related_power_pin {related[pin]}")
        related[pin] = sup

    def level(pin):
        rp = related.get(pin, "VPWR")
        if rp.upper() not in vdd_of:
            raise ToolError(f"pin {pin}: related_power_pin {rp} is not a port of the netlist")
        return vdd_of[rp.upper()]
    in_v = {p: level(p) for p in inputs}
    out_v = {p: level(p) for p in outputs}
    for p, v in list(in_v.items()) + list(out_v.items()):
        if v <= 0:
            raise ToolError(f"pin {p}: its supply is {v} V")

    seq = euler_cube(len(inputs))
    model = run_verilog(a.verilog, module, inputs, outputs, seq, run)
    deck = spice_deck(a.cell, a.netlist, sub, ports, inputs, outputs, volts, in_v, seq, a)
    vals, wall = run_spice(deck, run, a.corner, seq, outputs)

    head = f"{a.cell} {a.corner} {a.temp:g}C {a.vdd:.2f}V"
    show = lambda d: ", ".join(f"{p} {v:g} V" for p, v in d.items()) or "none"
    print(f"FUNCTION_CHECK {head}: inputs {show(in_v)}; outputs {show(out_v)}; supplies {show(volts)}"
          + ("; power-up from 0 V (no inputs)" if not inputs else ""))
    bad = 0
    worst = {p: [None, None, 0.0] for p in outputs}    # lowest high, highest low, largest late drift (share)
    for k, v in enumerate(seq):
        vec = " ".join(f"{p}={b}" for p, b in zip(inputs, bits(v, len(inputs))))
        errs = []
        for j, p in enumerate(outputs):
            ve, vm, top = vals[("e", k, p)], vals[("m", k, p)], out_v[p]
            logic = "1" if ve > 0.9 * top else "0" if ve < 0.1 * top else "x"
            drift = abs(ve - vm) / top
            w = worst[p]
            if logic == "1":
                w[0] = ve if w[0] is None else min(w[0], ve)
            elif logic == "0":
                w[1] = ve if w[1] is None else max(w[1], ve)
            w[2] = max(w[2], drift)
            want = model[k][j]
            if want not in "01":
                errs.append(f"{p} model {want}, netlist {ve:.4f} V")
            elif logic != want:
                errs.append(f"{p} model {want}, netlist {ve:.4f} V = {logic}")
            elif drift > SETTLE_TOL:
                errs.append(f"{p} {logic} but not settled: {vm:.4f} V at 3/4 step, {ve:.4f} V at the end")
        if errs:
            bad += 1
            print(f"  MISMATCH step {k} ({vec}): " + "; ".join(errs))
    for p in outputs:
        lo_hi, hi_lo, drift = worst[p]
        top = out_v[p]
        print(f"FUNCTION_CHECK margins {p}: lowest 1 "
              + (f"{lo_hi:.4f} V ({100 * lo_hi / top:.2f} %)" if lo_hi is not None else "-")
              + ", highest 0 " + (f"{hi_lo:.3g} V ({100 * hi_lo / top:.4f} %)" if hi_lo is not None else "-")
              + f", thresholds {0.9 * top:.3f} / {0.1 * top:.3f} V; largest late drift {100 * drift:.3f} %; "
              f"ngspice {wall:.1f} s")
    print(f"FUNCTION_CHECK {'PASS' if bad == 0 else 'FAIL'} {head}: {len(seq)} steps, {bad} mismatches")
    return 0 if bad == 0 else 1


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0],
                                 formatter_class=argparse.RawDescriptionHelpFormatter, epilog=__doc__)
    ap.add_argument("cell")
    ap.add_argument("netlist")
    ap.add_argument("verilog")
    ap.add_argument("run_dir")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--temp", type=float, default=25.0)
    ap.add_argument("--vdd", type=float, default=1.80)
    ap.add_argument("--liberty", default=None,
                    help="for other supplies and related_power_pin (default: the .lib next to VERILOG)")
    ap.add_argument("--supply", action="append", default=[], metavar="NAME=V", help="voltage of a supply port")
    ap.add_argument("--related", action="append", default=[], metavar="PIN=SUPPLY", help="the supply of a pin's levels")
    ap.add_argument("--step", type=float, default=4.0, help="ns per step (default 4)")
    ap.add_argument("--edge", type=float, default=50.0, help="input 20-80 %% edge in ps (default 50)")
    ap.add_argument("--load", type=float, default=5.0, help="fF on each output (default 5)")
    a = ap.parse_args()
    a.cell = a.cell[len(PREFIX):] if a.cell.startswith(PREFIX) else a.cell
    try:
        return check(a)
    except ToolError as e:
        print(f"FUNCTION_CHECK ERROR {a.cell} {a.corner} {a.temp:g}C {a.vdd:.2f}V: {e}")
        return 2
    except Exception as e:  # anything unexpected is a tool error, never a pass
        print(f"FUNCTION_CHECK ERROR {a.cell} {a.corner} {a.temp:g}C {a.vdd:.2f}V: {type(e).__name__}: {e}")
        return 2


if __name__ == "__main__":
    sys.exit(main())
