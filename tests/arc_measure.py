"""Running and measuring for the independent arc check (tests/arc_check.py): one ngspice run per cell, the
waveforms each instance wrote (`wrdata`, the simulator's own time points, every step <= 1 ps), threshold
crossings by linear interpolation, supply and input charges by the trapezoid rule, DC operating points from
`print`; the measured values kept under a hash of the deck, the netlist and the arc check's code.
"""
import hashlib
import os
import re
import subprocess
import sys
import time

sys.dont_write_bytecode = True  # no __pycache__ in the repo
from arc_liberty import ToolError  # noqa: E402
from arc_plan import TieCell  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
CODE = [os.path.join(HERE, f) for f in ("arc_check.py", "arc_liberty.py", "arc_plan.py", "arc_measure.py")]


# ------------------------------------------------------------------------------------------------
# measuring waveforms

def interp(t, v, x):
    if x <= t[0]:
        return v[0]
    if x >= t[-1]:
        return v[-1]
    lo, hi = 0, len(t) - 1
    while hi - lo > 1:
        m = (lo + hi) // 2
        if t[m] <= x:
            lo = m
        else:
            hi = m
    f = (x - t[lo]) / (t[hi] - t[lo]) if t[hi] > t[lo] else 0.0
    return v[lo] + f * (v[hi] - v[lo])


def crossings(t, v, level, rising, t0, t1):
    out = []
    for i in range(len(t) - 1):
        if t[i + 1] < t0 or t[i] > t1:
            continue
        a, b = v[i] - level, v[i + 1] - level
        if (rising and a < 0 <= b) or (not rising and a > 0 >= b):
            x = t[i] + (t[i + 1] - t[i]) * (a / (a - b))
            if t0 <= x <= t1:
                out.append(x)
    return out


def integral(t, y, t0, t1):
    s = 0.0
    for i in range(len(t) - 1):
        a, b = max(t[i], t0), min(t[i + 1], t1)
        if b <= a:
            continue
        s += (b - a) * (interp(t, y, a) + interp(t, y, b)) / 2 if (a, b) != (t[i], t[i + 1]) \
            else (b - a) * (y[i] + y[i + 1]) / 2
    return s


def read_dat(path, ncol):
    if not os.path.isfile(path):
        raise ToolError(f"{path} missing (ngspice wrote no data)")
    cols = [[] for _ in range(ncol + 1)]
    with open(path) as f:
        next(f, None)  # header: names
        for ln in f:
            x = ln.split()
            if len(x) != ncol + 1:
                raise ToolError(f"{path}: {len(x)} columns, expected {ncol + 1}")
            for c, s in zip(cols, x):
                c.append(float(s))
    if len(cols[0]) < 100:
        raise ToolError(f"{path}: only {len(cols[0])} time points")
    return cols


def read_op(path, vpg, currents, levels):
    """A DC operating point that ngspice printed (`print ... > path`: `name = value` lines):
    {"p": {supply: uW delivered}, "out": {output: V}} from currents {supply: vector of its source's
    current} and levels {output: vector of its voltage}; a missing file or vector is an error."""
    if not os.path.isfile(path):
        raise ToolError(f"{path} missing")
    vals = {}
    for ln in open(path):
        mm = re.match(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$", ln)
        if mm:
            vals[mm.group(1).lower()] = float(mm.group(2))
    for key in list(currents.values()) + list(levels.values()):
        if key not in vals:
            raise ToolError(f"{path}: no {key}")
    return {"p": {s: -vals[key] * vpg[s] * 1e6 for s, key in currents.items()},   # uW delivered
            "out": {o: vals[key] for o, key in levels.items()}}


def measure(cell, run):
    if isinstance(cell, TieCell):
        return read_op(os.path.join(run, "tie.txt"), cell.vpg, {n: f"i(vs_{n.lower()})" for n in cell.supplies},
                       {o: f"v(o_{o.lower()})" for o in cell.want})
    lib = cell.lib
    T1, T2, TEND = cell.T1 * 1e-9, cell.T2 * 1e-9, cell.TEND * 1e-9
    res = {"inst": [], "leak": []}
    for k, x in enumerate(cell.inst):
        cols = read_dat(os.path.join(run, f"tran{k}.dat"), 3 + len(cell.supplies))
        t, vi, vo, ii = cols[:4]
        isup = cols[4:]
        Vi, Vo = cell.vin[x["pin"]], cell.vout[x["out"]]
        wins = ((T1 - 0.1e-9, T2 - 0.1e-9), (T2 - 0.1e-9, TEND))
        lvl = lambda v: 1 if v > 0.9 * Vo else 0 if v < 0.1 * Vo else None  # noqa: E731
        pre = lvl(interp(t, vo, wins[0][0]))
        m = {"edges": []}
        for n, (w0, w1) in enumerate(wins):
            in_rise = n == 0
            post_v = interp(t, vo, w1)
            post = lvl(post_v)
            if post is None or pre is None:
                raise ToolError(f"{cell.name} instance {k}: output at {post_v:.4g} V at the end of "
                                f"edge window {n + 1} (not at a rail)")
            qin = integral(t, ii, w0, w1)  # input-source charge: measured whether or not the output moves
            cin = (-qin if in_rise else qin) / Vi * 1e12
            if post == pre:
                m["edges"].append({"in": "rise" if in_rise else "fall", "out": None, "cin": cin})
                continue
            rail = Vo if post else 0.0
            if abs(post_v - rail) > 0.005 * Vo:
                raise ToolError(f"{cell.name} instance {k}: output {post_v:.5g} V not settled at the end "
                                f"of edge window {n + 1}; the window is too short")
            oe = "rise" if post else "fall"
            tin = crossings(t, vi, lib.in_th["rise" if in_rise else "fall"] * Vi, in_rise, w0, w1)
            tout = crossings(t, vo, lib.out_th[oe] * Vo, oe == "rise", w0, w1)
            lo_th, hi_th = lib.slew_th[oe]
            if oe == "rise":
                th = crossings(t, vo, hi_th * Vo, True, w0, w1)
                tl = [c for c in crossings(t, vo, lo_th * Vo, True, w0, w1) if th and c <= th[-1]]
                tr = (th[-1] - tl[-1]) if th and tl else None
            else:
                tl = crossings(t, vo, lo_th * Vo, False, w0, w1)
                th = [c for c in crossings(t, vo, hi_th * Vo, False, w0, w1) if tl and c <= tl[-1]]
                tr = (tl[-1] - th[-1]) if th and tl else None
            if not tin or not tout or tr is None:
                raise ToolError(f"{cell.name} instance {k}: threshold crossing missing on edge {n + 1}")
            q = {s: -integral(t, y, w0, w1) for s, y in zip(cell.supplies, isup)}  # delivered charge
            e = {s: cell.vpg[s] * q[s] * 1e12 for s in cell.supplies}  # pJ per supply
            m["edges"].append({"in": "rise" if in_rise else "fall", "out": oe,
                               "delay": (tout[-1] - tin[0]) * 1e9,
                               "transition": tr * 1e9 / lib.derate,
                               "energy": e,
                               "cin": cin})
            pre = post
        res["inst"].append(m)
    for n, st in enumerate(cell.leak):
        res["leak"].append(read_op(os.path.join(run, f"leak{n}.txt"), cell.vpg,
                                   {s: f"i(vl{n}_{s.lower()})" for s in cell.supplies},
                                   {o: f"v(l{n}_o{o.lower()})" for o in cell.vout}))
    return res


def simulate(cell, run, models, corner, cache):
    os.makedirs(run, exist_ok=True)
    deck = cell.deck(models, corner)
    h = hashlib.sha256()
    h.update(deck.encode())
    h.update(open(cell.netlist, "rb").read())
    for f in CODE:   # a changed reading, planning or measuring code invalidates the cache
        h.update(open(f, "rb").read())
    key = h.hexdigest()
    if cache is not None and cache.get(cell.name, {}).get("key") == key:
        print(f"ARC_SIM {cell.name}: simulated values reused from the cache (deck unchanged)")
        return cache[cell.name]["sim"]
    spinit = os.path.join(os.path.dirname(models), "spinit")
    if not os.path.isfile(spinit) or not os.path.isfile(models):
        raise ToolError(f"model files missing: {models} / {spinit}")
    with open(os.path.join(run, ".spiceinit"), "w") as f:
        f.write(open(spinit).read().rstrip("\n") + "\nset num_threads=1\n")
    for fn in os.listdir(run):
        if re.match(r"^(tran\d+\.dat|leak\d+\.txt|tie\.txt)$", fn):
            os.remove(os.path.join(run, fn))
    with open(os.path.join(run, "arcs.spice"), "w") as f:
        f.write(deck)
    t0 = time.time()
    p = subprocess.run(["ngspice", "-b", "arcs.spice"], cwd=run, capture_output=True, text=True)
    open(os.path.join(run, "arcs.log"), "w").write(p.stdout + p.stderr)
    if p.returncode:
        raise ToolError(f"{cell.name}: ngspice exit {p.returncode} (see {run}/arcs.log)")
    if re.search(r"(?i)^\s*error|timestep too small|singular matrix", p.stdout + p.stderr, re.M):
        raise ToolError(f"{cell.name}: ngspice reported an error (see {run}/arcs.log)")
    sim = measure(cell, run)
    if isinstance(cell, TieCell):
        print(f"ARC_SIM {cell.name}: tie cell, one DC operating point, ngspice {time.time() - t0:.1f} s")
    else:
        print(f"ARC_SIM {cell.name}: {len(cell.inst)} transient + {len(cell.leak)} DC instances, "
              f"ngspice {time.time() - t0:.1f} s")
    if cache is not None:
        cache[cell.name] = {"key": key, "sim": sim}
    return sim
