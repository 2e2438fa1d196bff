"""The decks and runs of signoff/margin_ls.py (margin tests of a low-to-high level shifter): the constants of the
tests, the decks filled from signoff/margin_ls.spice, one ngspice run per deck (one thread each), the jobs that
parse its figures (sweep, mismatch samples, static currents and the VDDL ramp), the netlist bound by port name
and the kit's level shifter extracted from the kit's GDS.  margin_ls_judge.py judges the figures and writes the
spec section; margin_ls.py runs it all.
"""
import math
import os
import re
import subprocess
import sys
import time

sys.dont_write_bytecode = True
HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
if HERE not in sys.path:
    sys.path.insert(0, HERE)
import margin_iso as mi  # noqa: E402  (netlist reading, floating gates, spec helpers)
from margin_iso import ToolError, NUM  # noqa: E402

PREFIX = "minirail__"
PORTS = ["A", "X", "VDDL", "VPWR", "VGND", "VPB", "VNB"]
SECTIONS = dict(mi.CORNERS)                           # ss 1.60, tt 1.80, ff 1.95 V
SWEEPS = [("ss", -40), ("tt", 25), ("tt", 100), ("ss", 100)]
TEMPS = (-40, 25, 100)
VDDL = 1.2
STEP, FLOOR = 0.01, 0.2
HOLD_LIMIT = 0.10
KIT_CELL = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4"
KIT_MAP = {"VDDL": "LOWLVPWR"}
TEMPLATE = os.path.join(HERE, "margin_ls.spice")
E = (1e-9, 61e-9, 121e-9)     # A's edges (start); 0-100 % in EDGE
EDGE, WIN, PHASE, LOAD = 20e-12, 50e-9, 60e-9, "5f"
T_R0, T_R1, T_S0, T_S1, S_STOP = 300e-9, 1.3e-6, 300e-9, 10.0003e-3, 1.0


g = "{:.6g}".format   # a number in a deck
ANALYSIS_FAILED = r"timestep too small|doAnalyses|simulation\(s\) aborted|no convergence|iteration limit reached"


# ------------------------------------------------------------------------------------------------
# decks

def deck(name, ctx, section, vpwr, blocks=(), **fields):
    """The template's deck NAME, its @BLOCK@s and @FIELD@s filled (the timing, the cell, the section among them)."""
    m = re.search(rf"^\*\*\* deck {name}\n(.*?)(?=^\*\*\* deck |\Z)", open(TEMPLATE).read(), re.M | re.S)
    text = m[1] if m else ""
    for k, v in dict(blocks).items():
        text = text.replace(f"@{k}@", "\n".join(v))
    for k, v in dict(timing(vpwr), CELL=ctx["cell"], NETLIST=ctx["netlist"], CORNER=section, VPWR=g(vpwr), **fields).items():
        text = text.replace(f"@{k}@", str(v))
    left = re.findall(r"@[A-Z_0-9]+@", text)
    if not m or left:
        raise ToolError(f"{TEMPLATE}: " + (f"unfilled fields {sorted(set(left))}" if m else f"no deck {name}"))
    return text


def timing(vpwr):
    f = dict(T_EDGE=g(EDGE), LOAD=LOAD, T_STEP="10p", T_MAX="0.5n", T_STOP=g(E[2] + PHASE),
             HALF=g(vpwr / 2), HI=g(0.9 * vpwr), LO=g(0.1 * vpwr), WIN=g(WIN), PHASE=g(PHASE))
    for k, e in enumerate(E, 1):
        f[f"E{k}"], f[f"E{k}B"], f[f"W{k}"] = g(e), g(e + EDGE), g(e + EDGE / 2 + WIN)
    return f


def check_ports(netlist, sub, portmap):
    """{their port (upper case): ours}: every port of PORTS, VPB only where the cell has it (a cell that taps its
    VPWR well itself has none), nothing else."""
    ports, _ = mi.subckt_body(netlist, sub)
    theirs = {portmap.get(p, p).upper(): p for p in PORTS}
    have = {q.upper() for q in ports}
    if len(have) != len(ports) or not have <= set(theirs) or set(theirs) - have - {portmap.get("VPB", "VPB")}:
        raise ToolError(f"{netlist}: .subckt {sub} ports {ports}, want {' '.join(portmap.get(p, p) for p in PORTS)} "
                        "(VPB optional)")
    return ports, theirs


def bind(netlist, sub, portmap):
    """dut.spice: subckt dut (PORTS) around sub, its ports bound by name (portmap: ours -> theirs)."""
    ports, theirs = check_ports(netlist, sub, portmap)
    inner = " ".join(theirs[q.upper()] for q in ports)
    return (f"* margin_ls.py: {sub} bound by port name\n.include {os.path.abspath(netlist)}\n"
            f".subckt dut {' '.join(PORTS)}\nXcell {inner} {sub}\n.ends dut\n")


def ngspice(run, section, deck, dut, timeout=1800):
    os.makedirs(run, exist_ok=True)
    rc = subprocess.run([os.path.join(ROOT, "char", "models.sh"), run, section], capture_output=True, text=True)
    if rc.returncode != 0:
        raise ToolError(f"char/models.sh: {(rc.stdout + rc.stderr).strip()}")
    open(os.path.join(run, "dut.spice"), "w").write(dut)
    open(os.path.join(run, "margin.spice"), "w").write(deck)
    t0 = time.time()
    try:
        p = subprocess.run(["ngspice", "-b", "margin.spice"], cwd=run, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise ToolError(f"ngspice timed out, see {run}")
    log = p.stdout + p.stderr
    open(os.path.join(run, "ngspice.log"), "w").write(log)
    if p.returncode != 0 or "MARGIN done" not in log:
        err = [ln for ln in log.splitlines() if re.search(r"error|singular|abort|too small", ln, re.I)][:4]
        raise ToolError(f"ngspice exit {p.returncode}, see {run}/ngspice.log" + (": " + " | ".join(err) if err else ""))
    failed = [ln.strip() for ln in log.splitlines() if re.search(ANALYSIS_FAILED, ln, re.I)]
    if failed:   # the control script goes on after a failed analysis and measures nothing: never a figure
        raise ToolError(f"an analysis failed, see {run}/ngspice.log: {failed[0][:200]}")
    return log, round(time.time() - t0, 2)


def lines_of(log, tag, n, run):
    out = []
    for ln in log.splitlines():
        if ln.startswith(tag + " "):
            t = ln.split()[1:]
            if len(t) != n or not all(re.fullmatch(NUM, x) for x in t):
                raise ToolError(f"{run}/ngspice.log: bad line '{ln.strip()}'")
            out.append([float(x) for x in t])
    return out


def sweep_job(ctx, section, temps, step, run):
    vpwr = SECTIONS[section]
    text = deck("sweep", ctx, section, vpwr, TEMPS=" ".join(map(str, temps)), STEP=g(step), FLOOR=g(FLOOR))
    log, wall = ngspice(run, section, text, ctx["dut"])
    out = {str(t): [] for t in temps}
    for t, v, r1, f1, r2, tf, tr in lines_of(log, "SWEEP", 7, run):
        out[str(int(t))].append(dict(vddl=round(v, 6), r1=r1, f1=f1, r2=r2, tf=tf, tr=tr))
    if any(not s for s in out.values()):
        raise ToolError(f"{run}/ngspice.log: a temperature without sweep steps")
    return out, wall


def mc_job(ctx, vddl, first, n, seed, run):
    vpwr, ks = SECTIONS["ss"], range(first, first + n)
    copies = [f"X{k} a x{k} vddl vpwr vgnd vpb vnb dut\nC{k} x{k} 0 {LOAD}" for k in ks]
    text = deck("mc", ctx, "ss_mm", vpwr, dict(COPIES=copies), N=n, SEED=seed, VDDL=g(vddl), TEMP=-40, FIRST=first,
                LAST=first + n - 1, KS=" ".join(map(str, ks)))
    log, wall = ngspice(run, "ss_mm", text, ctx["dut"])
    got = [dict(k=int(k), r1=r1, f1=f1, r2=r2, tf=tf, tr=tr, seed=seed) for k, r1, f1, r2, tf, tr in lines_of(log, "MC", 6, run)]
    if sorted(s["k"] for s in got) != list(range(first, first + n)):
        raise ToolError(f"{run}/ngspice.log: {len(got)} of {n} samples")
    return got, wall


STATIC = {"dh": "1", "dl": "0", "th": "v(uh)", "tl": "v(ul)", "rh": "v(uh)", "rl": "v(ul)", "sh": "v(uh)", "sl": "v(ul)"}


def static_job(ctx, section, temps, run):
    """{temp: {copy: {pwr, vddl, x, imax, xmin, xmax}}}: currents (A) into the cell, X (V); see the deck."""
    vpwr = SECTIONS[section]
    cp, op, tr = [], [], []
    for i, (c, u) in enumerate(STATIC.items()):
        src = {"r": "vddl_ramp 0", "s": "vddl_slow 0"}.get(c[0], f"0 {g(VDDL)}")
        cp += [f"Vpwr_{c} vpwr_{c} 0 {g(vpwr)}", f"Vpb_{c} vpb_{c} 0 {g(vpwr)}", f"Vvddl_{c} vddl_{c} {src}",
               f"B_{c} a_{c} 0 V = v(vddl_{c}) * {u}", f"X{c} a_{c} x_{c} vddl_{c} vpwr_{c} vgnd vpb_{c} vnb dut",
               f"C_{c} x_{c} 0 {LOAD}"]
        echo = f'  echo "STATIC $t {i} $&pw_{c} $&dl_{c} $&xe_{c} $&im_{c} $&xl_{c} $&xh_{c}"'
        if c[0] == "d":
            op += [f"  let pw_{c} = -(i(vpwr_{c}) + i(vpb_{c}))", f"  let dl_{c} = -i(vvddl_{c})", f"  let xe_{c} = v(x_{c})",
                   f"  let im_{c} = pw_{c}", f"  let xl_{c} = xe_{c}", f"  let xh_{c} = xe_{c}", echo]
        else:
            at = f"at={g(S_STOP)}"
            tr += [f"  meas tran e0_{c} find i(vpwr_{c}) {at}", f"  meas tran e1_{c} find i(vpb_{c}) {at}",
                   f"  meas tran e2_{c} find i(vvddl_{c}) {at}", f"  meas tran xe_{c} find v(x_{c}) {at}",
                   f"  let pw_{c} = -(e0_{c} + e1_{c})", f"  let dl_{c} = -e2_{c}", f"  let ir_{c} = -(i(vpwr_{c}) + i(vpb_{c}))"]
            t0 = {"t": E[2] + PHASE, "r": T_R0, "s": T_S0}[c[0]]
            w = f"from={g(t0)} to={g(S_STOP)}"
            tr += [f"  meas tran im_{c} max ir_{c} from={g(T_R1 if c[0] == 'r' else t0)} to={g(S_STOP)}",
                   f"  meas tran xl_{c} min v(x_{c}) {w}", f"  meas tran xh_{c} max v(x_{c}) {w}", echo]
    text = deck("static", ctx, section, vpwr, dict(STATIC_COPIES=cp, OP_MEAS=op, TRAN_MEAS=tr), VDDL=g(VDDL),
                TEMPS=" ".join(map(str, temps)), T_R0=g(T_R0), T_R1=g(T_R1), T_S0=g(T_S0), T_S1=g(T_S1), S_STEP="10p",
                S_STOP=g(S_STOP), S_MAX="1m")
    log, wall = ngspice(run, section, text, ctx["dut"])
    out = {str(t): {} for t in temps}
    for t, c, *v in lines_of(log, "STATIC", 8, run):
        out[str(int(t))][list(STATIC)[int(c)]] = dict(zip(("pwr", "vddl", "x", "imax", "xmin", "xmax"), v))
    for t, r in out.items():
        if sorted(r) != sorted(STATIC) or not all(math.isfinite(v) for c in r.values() for v in c.values()):
            raise ToolError(f"{run}/ngspice.log: {section} {t} C: figures of {sorted(r)}, want {sorted(STATIC)}")
    return out, wall


# ------------------------------------------------------------------------------------------------
# the netlist under test and the kit's cell

def netlist_ctx(cell, netlist, sub, portmap, runroot):
    ports, devs, other, caps = mi.devices(netlist, sub)
    floating = mi.floating_gates(ports, devs, other, caps)
    dc = {n.upper() for d in devs for n in (d.d, d.g, d.s, d.b)} | {n.upper() for o in other for n in o}
    vnb = next(p for p in ports if p.upper() == portmap.get("VNB", "VNB"))
    floating += [(n, vnb) for n in sorted({n for c in caps for n in c if n.upper() not in dc | {p.upper() for p in ports}}
                                          - {"0", "gnd"})]   # only capacitors touch it (an isolated well)
    path = os.path.abspath(netlist)
    if floating:
        path = os.path.join(runroot, f"{sub}.leak.spice")
        mi.patched_netlist(netlist, sub, floating, path)
    return dict(cell=cell, netlist=os.path.abspath(netlist), dut=bind(path, sub, portmap),
                floating=[f"{n} (leak to {b})" for n, b in floating])


def extract_kit(folder):
    """The kit's level shifter from the kit's GDS, read in place, by signoff/pex.sh (as kit_compare.py does)."""
    k = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"), "libs.ref", "sky130_fd_sc_hd")
    os.makedirs(folder, exist_ok=True)
    p = subprocess.run([os.path.join(HERE, "pex.sh"), os.path.join(k, "gds", "sky130_fd_sc_hd.gds"), KIT_CELL, folder,
                        os.path.join(k, "cdl", "sky130_fd_sc_hd.cdl")], cwd=ROOT,
                       capture_output=True, text=True)
    netlist = os.path.join(folder, f"{KIT_CELL}.pex.spice")
    if p.returncode != 0 or not os.path.isfile(netlist):
        raise ToolError(f"extraction of {KIT_CELL} failed: {(p.stdout + p.stderr).strip()[-300:]}")
    return netlist
