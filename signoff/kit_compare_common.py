"""What the benches against the kit share (signoff/kit_compare.py and its modules): paths and names, the
kit's views read in place, our build's report and LEF, the kit cell's function from its tt Liberty (which
inputs, which output, how to sensitize each input), and the runs (Magic extraction of a kit cell by
signoff/pex.sh, one ngspice bench with the cell bound by port name).
"""
import json
import os
import re
import subprocess
import sys

sys.dont_write_bytecode = True  # no __pycache__ in the repo
HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
# our cells whose kit counterpart has another name: the tie cell against the kit's tie cell, the
# isolation cells against the kit's lpflow input isolation cells, the level shifter against the kit's
# lpflow low-to-high level shifter
KIT_COUNTERPART = {"tie_1": "conb_1", "iso0_1": "lpflow_inputiso0p_1", "iso1_1": "lpflow_inputiso1p_1",
                   "lsbuf_lh_1": "lpflow_lsbuf_lh_isowell_4"}
CLOAD_F = 5e-15      # the benches' load (kit_compare.spice writes 5f itself)
PREFIX = "minirail__"
KIT_LIB = "sky130_fd_sc_hd"
KIT = f"{KIT_LIB}__"
SUPPLIES = ["VPWR", "VGND", "VPB", "VNB"]
VDD = 1.8
MISSING = "–"


class ToolError(Exception):
    pass


def kit_ref():
    return os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"), "libs.ref", KIT_LIB)


def kit_files():
    k = kit_ref()
    return {"gds": os.path.join(k, "gds", f"{KIT_LIB}.gds"), "lef": os.path.join(k, "lef", f"{KIT_LIB}.lef"),
            "cdl": os.path.join(k, "cdl", f"{KIT_LIB}.cdl"), "lib": os.path.join(k, "lib", f"{KIT_LIB}__tt_025C_1v80.lib")}


# ------------------------------------------------------------------------------------------------
# our cells

def is_logic(cell):
    cdl = os.path.join(ROOT, "cells", cell, f"{cell}.cdl")
    return os.path.isfile(cdl) and any(re.match(r"^[xXmM]", l) for l in open(cdl))


def built_logic_cells(build):
    """Logic cells under cells/ with a <build>/cells/<c>/report.txt."""
    return [c for c in sorted(os.listdir(os.path.join(ROOT, "cells")))
            if is_logic(c) and os.path.isfile(os.path.join(build, "cells", c, "report.txt"))]


def parse_report(path):
    text = open(path).read()
    out = {}
    m = re.search(r"^width cpsat (\S+) um .*greedy (\S+) um", text, re.M)
    if m:
        out["width_cpsat"], out["width_greedy"] = float(m[1]), float(m[2])
    outs = re.findall(r"^output (\S+) capacitance cpsat (\S+) fF greedy (\S+) fF", text, re.M)
    if outs:   # a cell with several outputs (the tie's HI and LO): their sum
        out["cout_pin"] = "+".join(o[0] for o in outs)
        out["cout_cpsat"], out["cout_greedy"] = sum(float(o[1]) for o in outs), sum(float(o[2]) for o in outs)
    m = re.search(r"^solver status (\S+)", text, re.M)
    if m:
        out["status"] = m[1]
    conflicts = [int(n) for n in re.findall(r"^solver \w+ .*\(conflicts (\d+)", text, re.M)]
    if conflicts:
        out["conflicts"] = max(conflicts)
    missing = [k for k in ("width_cpsat", "cout_cpsat", "status", "conflicts") if k not in out]
    if missing:
        raise ToolError(f"{path}: no {', '.join(missing)} line")
    return out


def lef_size(path, macro):
    """(width, height) of MACRO's SIZE in a LEF, or None."""
    on = False
    with open(path) as f:
        for line in f:
            t = line.split()
            if len(t) >= 2 and t[0] == "MACRO":
                on = t[1] == macro
            elif on and t and t[0] == "SIZE":
                return float(t[1]), float(t[3])
    return None


def subckt_ports(netlist, name):
    """Port names of .subckt NAME in a netlist (char/spicebind.py's reader)."""
    sys.path.insert(0, os.path.join(ROOT, "char"))
    import spicebind
    try:
        return spicebind.subckt_ports(netlist, name)
    except SystemExit as e:
        raise ToolError(str(e))


# ------------------------------------------------------------------------------------------------
# the function, from the kit's Liberty: which inputs, which output, and how to sensitize each input

def kit_name(cell):
    """The kit's counterpart of our cell: sky130_fd_sc_hd__<cell>, or KIT_COUNTERPART's."""
    return KIT + KIT_COUNTERPART.get(cell, cell)


def kit_ties(lib, cells):
    """{cell: [(pin, "1"|"0"), ...]} for our cells whose kit counterpart is a tie cell (no inputs, every
    output a constant function)."""
    found = kit_pins(lib, cells)
    return {c: d["outputs"] for c, d in found.items()
            if not d["inputs"] and d["outputs"] and all(f.strip() in ("0", "1") for _, f in d["outputs"])}


def kit_functions(lib, cells):
    """{cell: (inputs, output, function)} for the kit counterparts of our cells (one pass)."""
    out = {}
    for c, d in kit_pins(lib, cells).items():
        if len(d["outputs"]) == 1 and not d.get("sequential"):
            out[c] = (d["inputs"], d["outputs"][0][0], d["outputs"][0][1])
    return out


def kit_pins(lib, cells):
    """{cell: {"inputs": [...], "outputs": [(pin, function)], "sequential"}} of the kit counterparts."""
    want = {kit_name(c): c for c in cells}
    found, cur, pin = {}, None, None
    with open(lib) as f:
        for line in f:
            m = re.match(r'\s*cell\s*\(\s*"?([\w]+)"?\s*\)', line)
            if m:
                cur = want.get(m[1])
                pin = None
                if cur:
                    found[cur] = {"inputs": [], "outputs": []}
                continue
            if not cur:
                continue
            if re.match(r'\s*(ff|latch|ff_bank|latch_bank|statetable)\s*\(', line):
                found[cur]["sequential"] = True
            m = re.match(r'\s*pin\s*\(\s*"?(\w+)"?\s*\)', line)
            if m:
                pin = m[1]
                continue
            m = re.match(r'\s*direction\s*:\s*"?(\w+)"?', line)
            if m and pin:
                if m[1] == "input" and pin not in found[cur]["inputs"]:
                    found[cur]["inputs"].append(pin)
                continue
            m = re.match(r'\s*function\s*:\s*"([^"]*)"', line)
            if m and pin:
                found[cur]["outputs"].append((pin, m[1]))
    return found


def evaluate(expr, env):
    """A Liberty function (! ' & * | + ^, juxtaposition = and, 0/1) at the values in env (0/1)."""
    toks = re.findall(r"[A-Za-z_]\w*|[01]|[!'&*|+^()]", expr)
    pos = [0]

    def peek():
        return toks[pos[0]] if pos[0] < len(toks) else None

    def take():
        pos[0] += 1
        return toks[pos[0] - 1] if pos[0] <= len(toks) else None

    def primary():
        t = take()
        if t == "!":
            v = 1 - primary()
        elif t == "(":
            v = orx()
            if take() != ")":
                raise ToolError(f"bad function {expr!r}")
        elif t in ("0", "1"):
            v = int(t)
        elif t and re.match(r"[A-Za-z_]", t):
            if t not in env:
                raise ToolError(f"function {expr!r}: {t} is not an input")
            v = env[t]
        else:
            raise ToolError(f"bad function {expr!r}")
        while peek() == "'":
            take()
            v = 1 - v
        return v

    def xorx():     # Liberty: inversion first, then XOR, then AND, then OR
        v = primary()
        while peek() == "^":
            take()
            v ^= primary()
        return v

    def andx():
        v = xorx()
        while peek() in ("&", "*") or (peek() is not None and (peek() in ("!", "(") or re.match(r"[A-Za-z_01]", peek()))):
            if peek() in ("&", "*"):
                take()
            v &= xorx()
        return v

    def orx():
        v = andx()
        while peek() in ("|", "+"):
            take()
            v |= andx()
        return v

    v = orx()
    if pos[0] != len(toks):
        raise ToolError(f"bad function {expr!r}")
    return v


def stimuli(inputs, function):
    """Per input: (pin, {other: held value}, inverting) with the others at the first (lowest) vector
    under which the output follows the input; raises if an input never reaches the output."""
    out = []
    for i, pin in enumerate(inputs):
        others = [p for p in inputs if p != pin]
        for v in range(1 << len(others)):
            held = {p: (v >> k) & 1 for k, p in enumerate(others)}
            lo, hi = evaluate(function, dict(held, **{pin: 0})), evaluate(function, dict(held, **{pin: 1}))
            if lo != hi:
                out.append((pin, held, hi == 0))
                break
        else:
            raise ToolError(f"input {pin} never changes {function!r}")
    return out

# ------------------------------------------------------------------------------------------------
# the runs (each a Magic or ngspice process; kit_compare_measure.py's pool keeps at most --jobs of them
# at a time)

def run(cmd, cwd, log):
    p = subprocess.run(cmd, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    with open(log, "w") as f:
        f.write(p.stdout)
    return p.returncode, p.stdout


def extract_kit(cell, folder):
    """The kit cell extracted from the kit's GDS (read in place) by signoff/pex.sh: the netlist's path."""
    k = kit_files()
    name = kit_name(cell)
    os.makedirs(folder, exist_ok=True)
    rc, out = run([os.path.join(HERE, "pex.sh"), k["gds"], name, folder, k["cdl"]], ROOT, os.path.join(folder, "pex_sh.log"))
    netlist = os.path.join(folder, f"{name}.pex.spice")
    if rc != 0 or not os.path.isfile(netlist):
        raise ToolError(f"extraction of {name} failed: {out.strip()[-300:]}")
    return netlist


def bench(netlist, subckt, ports, template, fields, need, what, folder, absent=()):
    """One ngspice run in folder: the models (char/models.sh), the netlist's subckt bound by port name as
    dut (char/spicebind.py, dut.spice), the template's @FIELD@s filled from fields (tb.spice); the
    bench's `RESULT name value` lines as {name: value}, every name of need among them.  absent: ports of
    the deck's dut that the cell lacks (a well it ties inside); dut keeps them, connected to nothing."""
    os.makedirs(folder, exist_ok=True)
    rc, out = run(["sh", os.path.join(ROOT, "char", "models.sh"), folder, "tt"], folder, os.path.join(folder, "models.log"))
    if rc:
        raise ToolError(f"char/models.sh: {out.strip()}")
    bound = [p_ for p_ in ports if p_ not in absent]
    p = subprocess.run([sys.executable, os.path.join(ROOT, "char", "spicebind.py"), netlist, subckt,
                        "dut_bound" if absent else "dut", *bound],
                       stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, env=dict(os.environ, PYTHONDONTWRITEBYTECODE="1"))
    if p.returncode:
        raise ToolError(f"spicebind {subckt}: {(p.stdout + p.stderr).strip()}")
    dut = p.stdout
    if absent:
        dut += (f"* {' '.join(absent)}: not a port of {subckt}, left unconnected\n"
                f".subckt dut {' '.join(ports)}\nXbound {' '.join(bound)} dut_bound\n.ends dut\n")
    open(os.path.join(folder, "dut.spice"), "w").write(dut)
    deck = open(template).read()
    for k, v in fields.items():
        deck = deck.replace(f"@{k}@", v)
    if "@" in re.sub(r"^\*.*$", "", deck, flags=re.M):
        raise ToolError(f"unfilled field in {template}")
    open(os.path.join(folder, "tb.spice"), "w").write(deck)
    rc, out = run(["ngspice", "-b", "tb.spice"], folder, os.path.join(folder, "sim.log"))
    vals = {}
    for k, v in re.findall(r"^RESULT (\S+) (\S+)\s*$", out, re.M):
        try:
            vals[k] = float(v)
        except ValueError:
            pass
    if rc or any(k not in vals for k in need):
        raise ToolError(f"ngspice on {subckt} ({what}): exit {rc}, missing {[k for k in need if k not in vals]}; "
                        f"see {os.path.join(folder, 'sim.log')}")
    return vals



def mean(xs):
    return sum(xs) / len(xs)


def keep(rundir, prefix, figs, table):
    """Writes <prefix>figures.json and <prefix>table.md into the run folder, prints the table, returns it."""
    with open(os.path.join(rundir, prefix + "figures.json"), "w") as f:
        json.dump(figs, f, indent=1, sort_keys=True)
    with open(os.path.join(rundir, prefix + "table.md"), "w") as f:
        f.write(table)
    print(table, end="")
    return table
