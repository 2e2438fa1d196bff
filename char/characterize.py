#!/usr/bin/env python3
"""NLDM characterization of one minirail cell with ngspice.

  characterize.py CELL NETLIST RUN_DIR      -> RUN_DIR/CELL.json

Corner, temperature and supply come from cells.json "_conditions" (tt, 25 C, 1.8 V).
All table points, the input-cap points and the leakage states go into ONE ngspice
run (one instance per point, one model load, num_threads=1).  The netlist is bound
by port name (char/spicebind.py), so the hand CDL and a Magic-extracted netlist with
another port order both work.

Timing arcs come from the cell's function: for every input pin, every assignment of
the other inputs under which the output depends on the pin sensitizes an arc; its
sense is positive_unate when the output follows the pin.  A pin with exactly one
sensitizing side state (inv, buf, nand2: B = 1, nor2: B = 0) gets one arc with no
`when` (the kit's style); a pin with several gets one arc per side state, each
with its `when`.

Table indices: input slew SLEWS (20-80 %, shared by every cell); output load
BASE_LOADS x the cell's "drive" in cells.json (the kit also widens the load index
with the drive strength), so the RC time constants, and with them the settling
window, stay alike across drives and the table covers the cell's max_capacitance.

Conventions (as the sky130 kit Liberty):
  delay       50 % in -> 50 % out
  transition  20-80 % (slew_derate 1.0); the input ramp is linear, its 20-80 %
              time is the table index (0-100 % = slew / 0.6)
  energy      E = -VDD * integral(i(VPWR) + i(VPB)) over the edge;
              rise_power = E(out rising) - C_load * VDD^2 ; fall_power = E(out
              falling); the tool adds 1/2 C V^2 per toggle itself
  input cap   C = charge delivered by the input source / VDD over each edge of the
              pin's arc at the middle table point (the mean over the pin's arcs)
  leakage     DC op, VPWR + VPB current x VDD, per input state
  max_capacitance  per output: the load at which the 20-80 % output transition at
              the largest input slew reaches the library max_transition (= the
              largest slew index), linear between the load points of the table's
              last row (the transition is convex in load, so this errs low), the
              smallest over the output's arcs and both edges.  If no point of the
              row reaches it, the table end (flagged "capped").

Isolation cells (a logic cell with cells.json "isolation": {"enable", "data", "clamp"}): characterized
as any logic cell, their arcs from the function (iso0_1, X = A & EN: A -> X and EN -> X positive_unate;
iso1_1, X = A | !EN: A -> X positive_unate, EN -> X negative_unate, each with one side state and no
`when`); isolation_of checks the entry against the function first (enable at 1: the output follows the
data pin; at 0: the clamp constant) and the result carries it for char/liberty.py.

Level shifters (a logic cell with cells.json "level_shifter": {"type": "LH", "input_supply", "input_voltage",
"output_supply": "VPWR", "input_voltage_range", "output_voltage_range"}; level_shifter_of checks the entry first):
the input supply (VDDL) gets a source of its own in every instance, at input_voltage; every input swings
0..input_voltage, the output 0..VDD.  Delay from 50 % of the input's swing to 50 % of VDD, the input ramp's
20-80 % of its own swing is the slew index, the output transition 20-80 % of VDD (the Liberty's percentages
apply to each pin's own swing, its related_power_pin's voltage).  Energy per supply: "VPWR" = VPWR (+ VPB
where the cell has that pin; lsbuf_lh_1 taps its VPWR well inside: cells.json "pg_pins", pg_pins_of; the
load's C * VDD^2 comes off its rise_power), "VDDL" = the input supply's own (the input inverter and its
well); tables rise_power / fall_power hold VPWR's, the arc's "pg_power" {supply: {rise_power, fall_power}}
the input supply's.  Input capacitance = input-source charge / input_voltage.  Leakage per state:
VDD x (VPWR + VPB current) + input_voltage x the input supply's.

Tie cells (cells.json "kind": "tie", "outputs": {pin: "1" | "0"}, no inputs): no arcs, no
tables, no pin capacitance.  One DC operating point of the unloaded cell gives each output's
level, which must lie within LEVEL_TOL of its rail (VPWR for "1", VGND for "0"), and the static
power, VPWR + VPB current x VDD.  A static power under STATIC_RES is written as 0: the
cross-coupled tie has no DC path (each device conducts with Vds = 0 and the kit's models have no
gate tunnelling), so what the DC solution returns there is rounding, about 1e-16 A, whose sign and
size change with the deck.  The measured value stays in the JSON.
"""
import itertools
import json
import os
import re
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.dont_write_bytecode = True  # no __pycache__ in the repo
import spicebind  # noqa: E402

SLEWS = [0.01, 0.04, 0.1, 0.25, 0.5]                    # ns, 20-80 %
BASE_LOADS = [0.0005, 0.002, 0.005, 0.01, 0.02, 0.03]   # pF at drive 1; x "drive"
T1, WINDOW = 0.5, 5.0   # ns: first edge; each edge's window: the slowest point (nor2_1 rising into
                        # 30 fF from a 0.5 ns input) settles to SETTLE in 5 ns, not in 4
LEVEL_TOL = 1e-3        # V: a tie output's unloaded DC level within this of its rail
STATIC_RES = 1e-9       # uW (1 fW, 0.56 fA at 1.8 V): a static power under this is below the DC solution's
                        # resolution and written as 0 (tests/arc_check.py's leakage floor is the same 1 fW)
SETTLE = 1e-3           # output within SETTLE x VDD of its rail at the end of each window, else an
# error: the energy missed is up to SETTLE x C V^2, ~1 % of rise_power at the table end (rise_power is
# E - C V^2); it also proves the function.  The step is 1 ps (TSTEP caps it): 2 ps moves 20-80 %
# transitions by up to 1.6 % and the VPB charge by 8 % (nor2_1), so the run time goes with the window.


CELL_PG = ("VPWR", "VGND", "VPB", "VNB")
STD_PG = list(CELL_PG)   # a cell's supply pins unless cells.json "pg_pins" says otherwise


def logic(func, values):
    """Evaluate a Liberty function string ('!', '&', '|', '^', '*', '+')."""
    expr = func
    for pat, rep in ((r"!", " not "), (r"[&*]", " and "), (r"[|+]", " or "), (r"\^", " != ")):
        expr = re.sub(pat, rep, expr)
    return bool(eval(expr, {"__builtins__": {}}, {k: bool(v) for k, v in values.items()}))


def arcs_of(ins, func):
    """Timing arcs from the function: (pin, side state, sense, needs_when)."""
    arcs = []
    for p in ins:
        others = [q for q in ins if q != p]
        sides = []
        for v in itertools.product([0, 1], repeat=len(others)):
            side = dict(zip(others, v))
            lo, hi = logic(func, dict(side, **{p: 0})), logic(func, dict(side, **{p: 1}))
            if lo != hi:
                sides.append((side, "positive_unate" if hi else "negative_unate"))
        if not sides:
            raise SystemExit(f"characterize: output of '{func}' never depends on {p}")
        for side, sense in sides:
            arcs.append({"pin": p, "side": side, "sense": sense, "when": len(sides) > 1})
    return arcs


def build(cell, spec, cond, netlist, run, loads, arcs, ls=None, pgs=STD_PG):
    """The deck: one instance per table point and per leakage state.  ls: a level shifter's entry
    (level_shifter_of): its input supply on a source of its own per instance, the inputs at its voltage.
    pgs: the cell's supply pins (pg_pins_of), bound in that order after the signal pins."""
    vdd = cond["vdd"]
    vin = ls["input_voltage"] if ls else vdd     # every input's swing
    dl = ls["input_supply"] if ls else None
    pb = "VPB" in pgs                            # an n-well pin of its own (a level shifter ties its well inside)
    ins, out = spec["inputs"], spec["output"]
    ports = spicebind.subckt_ports(netlist, "minirail__" + cell)
    wrap_ports = ins + [out] + list(pgs)
    with open(os.path.join(run, "dut.spice"), "w") as f:
        f.write(spicebind.wrapper(netlist, "minirail__" + cell, "dut", wrap_ports))
    t2 = T1 + WINDOW
    tend = t2 + WINDOW
    card, meas = [], []
    card += [f"* characterization of minirail__{cell} ({netlist})",
             ".include models.spice", ".include dut.spice",
             f".temp {cond['temp']}", ".option gmin=1e-18",
             "Vgnd vgnd 0 0", "Vnb vnb 0 0"]
    points = []
    k = 0
    for a, arc in enumerate(arcs):
        p = arc["pin"]
        neg = arc["sense"] == "negative_unate"
        e1, e2 = ("fall", "rise") if neg else ("rise", "fall")  # output edge at T1, T2
        for i, s in enumerate(SLEWS):
            for j, c in enumerate(loads):
                tr = s / 0.6  # 0-100 % ramp
                nets = {}
                for q in ins:
                    n = f"i{k}_{q.lower()}"
                    nets[q] = n
                    if q == p:
                        # in rises at T1, falls at T2
                        card.append(f"Vin{k} {n} 0 PWL(0 0 {T1}n 0 {T1 + tr:.6g}n {vin} "
                                    f"{t2}n {vin} {t2 + tr:.6g}n 0)")
                    else:
                        card.append(f"Vs{k}_{q} {n} 0 {vin if arc['side'][q] else 0}")
                if dl:
                    card.append(f"Vdl{k} dl{k} 0 {vin}")
                node = {"VPWR": f"p{k}", "VGND": "vgnd", "VPB": f"b{k}", "VNB": "vnb", dl: f"dl{k}"}
                card += [f"Vpwr{k} p{k} 0 {vdd}"] + ([f"Vpb{k} b{k} 0 {vdd}"] if pb else []) + [
                         f"X{k} {' '.join(nets[q] for q in ins)} o{k} {' '.join(node[g] for g in pgs)} dut",
                         f"Cl{k} o{k} 0 {c:.6g}p"]
                vi, vo = f"v({nets[p]})", f"v(o{k})"
                w1 = (T1 - 0.1, t2 - 0.1)
                w2 = (t2 - 0.1, tend - 0.1)
                lo, hi = 0.2 * vdd, 0.8 * vdd
                m = {}
                for tag, edge_in, edge_out, w in (("1", "rise", e1, w1), ("2", "fall", e2, w2)):
                    meas.append(f"meas tran d{tag}_{k} trig {vi} val={vin / 2} {edge_in}=1 "
                                f"targ {vo} val={vdd / 2} {edge_out}=1")
                    x, y = (lo, hi) if edge_out == "rise" else (hi, lo)
                    meas.append(f"meas tran t{tag}_{k} trig {vo} val={x} {edge_out}=1 "
                                f"targ {vo} val={y} {edge_out}=1")
                    meas.append(f"meas tran qp{tag}_{k} integ i(vpwr{k}) from={w[0]}n to={w[1]}n")
                    if pb:
                        meas.append(f"meas tran qb{tag}_{k} integ i(vpb{k}) from={w[0]}n to={w[1]}n")
                    meas.append(f"meas tran qi{tag}_{k} integ i(vin{k}) from={w[0]}n to={w[1]}n")
                    if dl:
                        meas.append(f"meas tran qd{tag}_{k} integ i(vdl{k}) from={w[0]}n to={w[1]}n")
                    meas.append(f"meas tran v{tag}_{k} find {vo} at={w[1]}n")
                    m[edge_out] = tag
                points.append({"k": k, "arc": a, "i": i, "j": j, "slew": s, "load": c, "tag": m})
                k += 1
    # leakage: one static instance per input state
    states = []
    for n, vals in enumerate(itertools.product([0, 1], repeat=len(ins))):
        st = dict(zip(ins, vals))
        for q in ins:
            card.append(f"Vl{n}_{q} l{n}_{q.lower()} 0 {vin if st[q] else 0}")
        if dl:
            card.append(f"Vld{n} ld{n} 0 {vin}")
        node = {"VPWR": f"lp{n}", "VGND": "vgnd", "VPB": f"lb{n}", "VNB": "vnb", dl: f"ld{n}"}
        card += [f"Vlp{n} lp{n} 0 {vdd}"] + ([f"Vlb{n} lb{n} 0 {vdd}"] if pb else []) + [
                 f"XL{n} {' '.join(f'l{n}_{q.lower()}' for q in ins)} lo{n} {' '.join(node[g] for g in pgs)} dut"]
        states.append({"n": n, "state": st})
    ctl = [".control", "set num_threads=1", f"tran 1p {tend}n"]
    ctl += meas
    names = [ln.split()[2] for ln in meas]
    ctl += [f'echo "R {x} $&{x}"' for x in names]
    ctl += ["op"]
    for s in states:
        n = s["n"]
        ctl += [f'echo "R lp{n} $&i(vlp{n})"'] + ([f'echo "R lb{n} $&i(vlb{n})"'] if pb else []) + [
                f'echo "R lo{n} $&v(lo{n})"']
        if dl:
            ctl.append(f'echo "R ld{n} $&i(vld{n})"')
    ctl += ["quit", ".endc", ".end"]
    with open(os.path.join(run, "char.spice"), "w") as f:
        f.write("\n".join(card + ctl) + "\n")
    return points, states, ports


def parse(log):
    r = {}
    for ln in log.splitlines():
        m = re.match(r"^R (\S+) ([-+]?[0-9.]+(?:[eE][-+]?\d+)?)\s*$", ln)
        if m:
            r[m.group(1)] = float(m.group(2))
    return r


def simulate(run):
    """ngspice -b on RUN/char.spice (its output to RUN/char.log): (exit code, wall seconds, the R lines parsed)."""
    t0 = time.time()
    p = subprocess.run(["ngspice", "-b", "char.spice"], cwd=run, capture_output=True, text=True)
    wall = time.time() - t0
    log = p.stdout + p.stderr
    open(os.path.join(run, "char.log"), "w").write(log)
    return p.returncode, wall, parse(log)


def max_load(row, loads, limit):
    """The load at which a transition row (over loads) reaches limit; (load, capped)."""
    for j in range(1, len(loads)):
        if row[j] >= limit:
            if row[j - 1] >= limit:
                return loads[j - 1], False  # already past it at the previous point
            f = (limit - row[j - 1]) / (row[j] - row[j - 1])
            return loads[j - 1] + f * (loads[j] - loads[j - 1]), False
    return loads[-1], True


def spec_line(path, cell):
    """'cells.json:N' of the cell's entry, for error messages."""
    for n, ln in enumerate(open(path), 1):
        if re.match(rf'\s*"{re.escape(cell)}"\s*:', ln):
            return f"{path}:{n}"
    return path


def tie_outputs(cell, spec, path):
    """{pin: True/False} of a tie cell's cells.json entry; a bad entry is an error naming file and line."""
    outs = spec.get("outputs")
    where = spec_line(path, cell)
    if spec.get("inputs"):
        raise SystemExit(f"{where}: tie cell {cell} has inputs {spec['inputs']}")
    if not isinstance(outs, dict) or not outs:
        raise SystemExit(f'{where}: tie cell {cell} needs "outputs": {{pin: "1" | "0", ...}}')
    bad = {p: f for p, f in outs.items() if f not in ("0", "1")}
    if bad:
        raise SystemExit(f'{where}: tie cell {cell}: output functions {bad} are not the constants "1" or "0"')
    return {p: f == "1" for p, f in outs.items()}


def isolation_of(cell, spec, path):
    """An isolation cell's cells.json "isolation" entry checked against the cell's function, or None for a
    cell without one.  The enable is active high: with it at 1 the output must follow the data pin (every
    other input at every value), with it at 0 the output must be the clamp constant whatever the other
    inputs do.  A bad entry is an error naming file and line."""
    iso = spec.get("isolation")
    if iso is None:
        return None
    where = spec_line(path, cell)
    if not isinstance(iso, dict) or set(iso) != {"enable", "data", "clamp"}:
        raise SystemExit(f'{where}: {cell}: "isolation" needs exactly {{"enable": pin, "data": pin, "clamp": "0" | "1"}}, '
                         f"has {iso!r}")
    ins, en, data, clamp = spec.get("inputs", []), iso["enable"], iso["data"], iso["clamp"]
    if en not in ins or data not in ins or en == data:
        raise SystemExit(f"{where}: {cell}: isolation enable {en!r} and data {data!r} must be two of its inputs {ins}")
    if clamp not in ("0", "1"):
        raise SystemExit(f'{where}: {cell}: isolation clamp {clamp!r} is not "0" or "1"')
    others = [q for q in ins if q != en]
    for v in itertools.product([0, 1], repeat=len(others)):
        st = dict(zip(others, v))
        on, off = logic(spec["function"], dict(st, **{en: 1})), logic(spec["function"], dict(st, **{en: 0}))
        if on != bool(st[data]):
            raise SystemExit(f"{where}: {cell}: with {en} = 1 and {st} the function '{spec['function']}' gives "
                             f"{int(on)}, not {data} (an isolation cell passes its data while enabled)")
        if off != (clamp == "1"):
            raise SystemExit(f"{where}: {cell}: with {en} = 0 and {st} the function '{spec['function']}' gives "
                             f"{int(off)}, not the clamp {clamp}")
    return {"enable": en, "data": data, "clamp": clamp}


LS_TYPES = ("LH",)   # low-to-high only: the input supply below the output's (VPWR)
LS_KEYS = {"type", "input_supply", "input_voltage", "output_supply", "input_voltage_range", "output_voltage_range"}


def level_shifter_of(cell, spec, path, vdd):
    """A level shifter's cells.json "level_shifter" entry checked, or None for a cell without one.  LH only:
    the function a buffer of the cell's one input (X = A), the input supply a pg pin of its own (not one of
    VPWR, VGND, VPB, VNB) whose voltage lies in (0, VDD] and inside input_voltage_range, the output supply
    VPWR with VDD inside output_voltage_range, each range [low, high] with 0 < low < high.  A bad entry is an
    error naming file and line."""
    ls = spec.get("level_shifter")
    if ls is None:
        return None
    where = spec_line(path, cell)
    if not isinstance(ls, dict) or set(ls) != LS_KEYS:
        raise SystemExit(f'{where}: {cell}: "level_shifter" needs exactly {sorted(LS_KEYS)}, has {ls!r}')
    if ls["type"] not in LS_TYPES:
        raise SystemExit(f"{where}: {cell}: level_shifter type {ls['type']!r} is not one of {LS_TYPES}")
    ins = spec.get("inputs", [])
    if len(ins) != 1 or any(logic(spec["function"], {ins[0]: v}) != bool(v) for v in (0, 1)):
        raise SystemExit(f"{where}: {cell}: a level shifter passes its one input: inputs {ins}, function "
                         f"'{spec['function']}' is not a buffer of it")
    sup, out = ls["input_supply"], ls["output_supply"]
    if not isinstance(sup, str) or not re.fullmatch(r"[A-Z][A-Z0-9_]*", sup) or sup in CELL_PG:
        raise SystemExit(f"{where}: {cell}: input_supply {sup!r} must be a pg pin of its own, not one of {CELL_PG}")
    if out != "VPWR":
        raise SystemExit(f"{where}: {cell}: output_supply {out!r} is not VPWR (the output side is the row's supply)")
    v = ls["input_voltage"]
    rng = {}
    for k in ("input_voltage_range", "output_voltage_range"):
        r = ls[k]
        if not (isinstance(r, list) and len(r) == 2 and all(isinstance(x, (int, float)) for x in r) and 0 < r[0] < r[1]):
            raise SystemExit(f"{where}: {cell}: {k} {r!r} is not [low, high] with 0 < low < high")
        rng[k] = [float(x) for x in r]
    if not isinstance(v, (int, float)) or not 0 < v <= vdd:
        raise SystemExit(f"{where}: {cell}: input_voltage {v!r} is not in (0, {vdd:g}] (an LH shifter's input side "
                         f"is the lower supply)")
    if not rng["input_voltage_range"][0] <= v <= rng["input_voltage_range"][1]:
        raise SystemExit(f"{where}: {cell}: input_voltage {v:g} lies outside input_voltage_range {rng['input_voltage_range']}")
    if not rng["output_voltage_range"][0] <= vdd <= rng["output_voltage_range"][1]:
        raise SystemExit(f"{where}: {cell}: VPWR {vdd:g} lies outside output_voltage_range {rng['output_voltage_range']}")
    return {"type": ls["type"], "input_supply": sup, "input_voltage": float(v), "output_supply": out, **rng}


def pg_pins_of(cell, spec, path, ls):
    """The cell's supply pins in its CDL's order: cells.json "pg_pins", by default VPWR VGND VPB VNB.  Each one
    of VPWR, VGND, VPB, VNB or the level shifter's input supply, VPWR, VGND and that supply among them, none
    twice.  A bad entry is an error naming file and line."""
    pgs = spec.get("pg_pins", STD_PG)
    allowed = set(STD_PG) | ({ls["input_supply"]} if ls else set())
    need = {"VPWR", "VGND"} | ({ls["input_supply"]} if ls else set())
    if not isinstance(pgs, list) or len(set(pgs)) != len(pgs) or not set(pgs) <= allowed or not need <= set(pgs):
        raise SystemExit(f'{spec_line(path, cell)}: {cell}: "pg_pins" {pgs!r} must list each of {sorted(need)} once, '
                         f"and nothing but {sorted(allowed)}")
    return list(pgs)


def tie_level_ok(v, rail):
    """The gate on a tie output's unloaded level: within LEVEL_TOL of its rail (exclusive)."""
    return abs(v - rail) <= LEVEL_TOL


def static_written(p_uw):
    """The static power the Liberty gets: 0 under STATIC_RES (the DC solution's rounding), else as measured."""
    return 0.0 if abs(p_uw) < STATIC_RES else p_uw


def tie(cell, spec, cond, netlist, run, path):
    """A tie cell: output levels and static power from one DC operating point -> RUN/CELL.json."""
    outs = tie_outputs(cell, spec, path)
    vdd = cond["vdd"]
    ports = spicebind.subckt_ports(netlist, "minirail__" + cell)
    os.makedirs(run, exist_ok=True)
    subprocess.run([os.path.join(HERE, "models.sh"), run, cond["corner"]], check=True)
    with open(os.path.join(run, "dut.spice"), "w") as f:
        f.write(spicebind.wrapper(netlist, "minirail__" + cell, "dut", list(outs) + ["VPWR", "VGND", "VPB", "VNB"]))
    nodes = [f"o_{p.lower()}" for p in outs]
    deck = [f"* characterization of minirail__{cell} ({netlist}): DC operating point, outputs unloaded",
            ".include models.spice", ".include dut.spice", f".temp {cond['temp']}", ".option gmin=1e-18",
            f"Vpwr vpwr 0 {vdd}", f"Vpb vpb 0 {vdd}", "Vgnd vgnd 0 0", "Vnb vnb 0 0",
            f"X1 {' '.join(nodes)} vpwr vgnd vpb vnb dut",
            ".control", "set num_threads=1", "op",
            'echo "R i_vpwr $&i(vpwr)"', 'echo "R i_vpb $&i(vpb)"']
    deck += [f'echo "R v_{p} $&v({n})"' for p, n in zip(outs, nodes)]
    deck += ["quit", ".endc", ".end"]
    open(os.path.join(run, "char.spice"), "w").write("\n".join(deck) + "\n")
    rc, wall, r = simulate(run)
    errors = [f"ngspice exit {rc}"] if rc else []
    errors += [f"missing {k}" for k in ["i_vpwr", "i_vpb"] + [f"v_{q}" for q in outs] if k not in r]
    levels = {}
    for q, one in outs.items():
        v = r.get(f"v_{q}", float("nan"))
        rail = vdd if one else 0.0
        levels[q] = {"function": "1" if one else "0", "v": v}
        if not tie_level_ok(v, rail):
            errors.append(f"output {q} (function {int(one)}) at {v:.6g} V unloaded, not within "
                          f"{LEVEL_TOL * 1e3:g} mV of {rail:g} V")
    i_pwr, i_pb = -r.get("i_vpwr", float("nan")), -r.get("i_vpb", float("nan"))
    measured = (i_pwr + i_pb) * vdd * 1e6   # uW
    written = static_written(measured)   # NaN stays NaN (and is an error above)
    res = {"cell": cell, "kind": "tie", "netlist": netlist, "ports": ports, "corner": cond["corner"],
           "vdd": vdd, "temp": cond["temp"], "sim_wall_s": round(wall, 2), "outputs": levels,
           "leakage": [{"when": {}, "power_uW": written, "power_uW_measured": measured,
                        "i_vpwr_A": i_pwr, "i_vpb_A": i_pb, "resolution_uW": STATIC_RES}],
           "errors": errors}
    out = os.path.join(run, cell + ".json")
    json.dump(res, open(out, "w"), indent=1)
    print(f"{cell}: tie, DC operating point, ngspice {wall:.1f} s; "
          + ", ".join(f"{q} {x['v']:.6g} V" for q, x in levels.items())
          + f"; static power {measured * 1e9:.3g} fW measured"
          + (f" (under {STATIC_RES * 1e9:g} fW: written as 0)" if written == 0.0 else "") + f" -> {out}")
    if errors:
        for e in errors:
            print("ERROR", e, file=sys.stderr)
        raise SystemExit(1)


def main():
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    cell, netlist, run = sys.argv[1], os.path.abspath(sys.argv[2]), os.path.abspath(sys.argv[3])
    path = os.path.join(HERE, "cells.json")
    specs = json.load(open(path))
    if cell not in specs:
        raise SystemExit(f"characterize: {cell} has no entry in {path}")
    spec, cond = specs[cell], specs["_conditions"]
    if spec.get("kind") == "tie":
        return tie(cell, spec, cond, netlist, run, path)
    if spec.get("kind") == "antenna":   # a diode for the router: its pin capacitance and leakage (antenna.py)
        import antenna
        return antenna.characterize(cell, spec, cond, netlist, run, path)
    if spec.get("kind", "logic") != "logic":
        raise SystemExit(f"{spec_line(path, cell)}: {cell} is a {spec['kind']} cell: nothing to characterize")
    iso = isolation_of(cell, spec, path)   # before any simulation: a bad entry stops here
    vdd = cond["vdd"]
    ls = level_shifter_of(cell, spec, path, vdd)   # likewise
    vin = ls["input_voltage"] if ls else vdd       # the inputs' swing
    pgs = pg_pins_of(cell, spec, path, ls)
    loads = [round(x * spec.get("drive", 1), 9) for x in BASE_LOADS]
    arcs = arcs_of(spec["inputs"], spec["function"])
    os.makedirs(run, exist_ok=True)
    subprocess.run([os.path.join(HERE, "models.sh"), run, cond["corner"]], check=True)
    points, states, ports = build(cell, spec, cond, netlist, run, loads, arcs, ls, pgs)
    rc, wall, r = simulate(run)
    errors = [f"ngspice exit {rc}"] if rc else []
    out, func = spec["output"], spec["function"]
    max_tran = max(SLEWS)
    res = {"cell": cell, "netlist": netlist, "ports": ports, "corner": cond["corner"], "vdd": vdd,
           "temp": cond["temp"], "slews": SLEWS, "loads": loads, "drive": spec.get("drive", 1),
           "max_transition": max_tran, "sim_wall_s": round(wall, 2), "arcs": [],
           "leakage": [], "pins": {}}
    if iso:
        res["isolation"] = iso
    if ls:
        res["level_shifter"] = ls
    if pgs != STD_PG:
        res["pg_pins"] = pgs

    def get(name):
        if name not in r:
            errors.append(f"missing {name}")
            return float("nan")
        return r[name]

    mid = (len(SLEWS) // 2, len(loads) // 2)   # the point arc_check also measures pin cap at
    caps = {q: [] for q in spec["inputs"]}
    mcap = []
    for a, arc in enumerate(arcs):
        tab = {x: [[None] * len(loads) for _ in SLEWS] for x in
               ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")}
        # a level shifter's input supply: its energy per edge, apart (rise_power / fall_power: VPWR + VPB)
        pgp = {ls["input_supply"]: {x: [[None] * len(loads) for _ in SLEWS] for x in ("rise_power", "fall_power")}} \
            if ls else {}
        for pt in (q for q in points if q["arc"] == a):
            k, i, j = pt["k"], pt["i"], pt["j"]
            for edge, tag in pt["tag"].items():
                d = get(f"d{tag}_{k}") * 1e9
                t = get(f"t{tag}_{k}") * 1e9
                e = -(get(f"qp{tag}_{k}") + (get(f"qb{tag}_{k}") if "VPB" in pgs else 0.0)) * vdd * 1e12  # pJ
                if edge == "rise":
                    e -= pt["load"] * vdd * vdd  # pF * V^2 = pJ
                tab["cell_" + edge][i][j] = d
                tab[edge + "_transition"][i][j] = t
                tab[edge + "_power"][i][j] = e
                for pg, pt_tab in pgp.items():   # no load term: the load hangs on VPWR
                    pt_tab[edge + "_power"][i][j] = -get(f"qd{tag}_{k}") * vin * 1e12
                # function and settling: the output sits at its rail at the end of each window
                v = get(f"v{tag}_{k}")
                rail = vdd if edge == "rise" else 0.0
                if not abs(v - rail) <= SETTLE * vdd:
                    errors.append(f"point {k} ({arc['pin']} slew {pt['slew']} load {pt['load']}): output "
                                  f"{v:.4g} V at the end of the {edge} window, not within {SETTLE * vdd * 1e3:.2g} mV "
                                  f"of {rail:g} V")
            if (i, j) == mid:
                # qi1: input rising (source delivers +charge -> i(vin) < 0)
                caps[arc["pin"]].append((-get(f"qi1_{k}") / vin * 1e12, get(f"qi2_{k}") / vin * 1e12))
        for edge in ("rise", "fall"):
            c, capped = max_load(tab[edge + "_transition"][-1], loads, max_tran)
            mcap.append({"value": c, "capped": capped, "pin": arc["pin"], "edge": edge})
        res["arcs"].append({"pin": arc["pin"], "sense": arc["sense"], "side": arc["side"],
                            "when": arc["when"], "tables": tab})
        if pgp:
            res["arcs"][-1]["pg_power"] = pgp
    for q, cs in caps.items():
        if not cs:
            errors.append(f"no capacitance point for input {q}")
            continue
        rise = sum(c[0] for c in cs) / len(cs)
        fall = sum(c[1] for c in cs) / len(cs)
        res["pins"][q] = {"rise_capacitance": rise, "fall_capacitance": fall,
                          "capacitance": (rise + fall) / 2}
    lim = min(mcap, key=lambda x: x["value"])
    res["max_capacitance"] = {out: {"value": lim["value"], "capped": lim["capped"],
                                    "limited_by": f"{lim['pin']} -> {out} {lim['edge']}",
                                    "per_arc": mcap}}
    for s in states:
        n = s["n"]
        i_pb = get(f"lb{n}") if "VPB" in pgs else 0.0
        w = -(get(f"lp{n}") + i_pb) * vdd * 1e6  # uW
        if ls:
            w += -get(f"ld{n}") * vin * 1e6
        vo = get(f"lo{n}")
        want = logic(func, s["state"])
        if want != (vo > 0.9 * vdd) or (not want) != (vo < 0.1 * vdd):
            errors.append(f"leak state {s['state']}: output {vo:.3g} V, expected {int(want)}")
        res["leakage"].append({"when": s["state"], "power_uW": w,
                               "i_vpwr_A": -get(f"lp{n}"), "i_vpb_A": -i_pb})
        if ls:
            res["leakage"][-1][f"i_{ls['input_supply'].lower()}_A"] = -get(f"ld{n}")
    res["errors"] = errors
    path = os.path.join(run, cell + ".json")
    json.dump(res, open(path, "w"), indent=1)
    mc = res["max_capacitance"][out]
    print(f"{cell}: {len(points)} points + {len(states)} leakage states, ngspice {wall:.1f} s; "
          f"max_capacitance {out} {mc['value'] * 1e3:.2f} fF ({mc['limited_by']}"
          f"{', capped at the table end' if mc['capped'] else ''}) -> {path}")
    if errors:
        for e in errors[:20]:
            print("ERROR", e, file=sys.stderr)
        raise SystemExit(1)


if __name__ == "__main__":
    main()
