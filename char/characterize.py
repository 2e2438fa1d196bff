#!/usr/bin/env python3
"""NLDM characterization of one minirail cell with ngspice (tt, 25 C, 1.8 V).

  characterize.py CELL NETLIST RUN_DIR      -> RUN_DIR/CELL.json

All table points, the input-cap and the leakage states go into ONE ngspice
run (one instance per point, one model load).  The netlist is bound by port
name (char/spicebind.py), so the hand CDL and a Magic-extracted netlist with
another port order both work.

Conventions (as the sky130 kit Liberty):
  delay       50 % in -> 50 % out
  transition  20-80 % (slew_derate 1.0); the input ramp is linear, its 20-80 %
              time is the table index (0-100 % = slew / 0.6)
  energy      E = -1.8 V * integral(i(VPWR) + i(VPB)) over the edge;
              rise_power = E(out rising) - C_load * VDD^2 ; fall_power = E(out
              falling); the tool adds 1/2 C V^2 per toggle itself
  input cap   C = charge delivered by the input source / VDD
  leakage     DC op, VPWR + VPB current x VDD, per input state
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

VDD = 1.8
TEMP = 25.0
SLEWS = [0.01, 0.04, 0.1, 0.25, 0.5]            # ns, 20-80 %
LOADS = [0.0005, 0.002, 0.005, 0.01, 0.02]      # pF
T1, T2, TEND = 0.5, 4.5, 8.5                    # ns: first edge, second edge, stop
CAP_POINT = (2, 2)                              # (slew, load) index used for pin cap


def logic(func, values):
    """Evaluate a Liberty function string ('!', '&', '|', '^', '*', '+')."""
    expr = func
    for pat, rep in ((r"!", " not "), (r"[&*]", " and "), (r"[|+]", " or "), (r"\^", " != ")):
        expr = re.sub(pat, rep, expr)
    return bool(eval(expr, {"__builtins__": {}}, {k: bool(v) for k, v in values.items()}))


def build(cell, spec, netlist, run):
    ins, out = spec["inputs"], spec["output"]
    ports = spicebind.subckt_ports(netlist, "minirail__" + cell)
    wrap_ports = ins + [out, "VPWR", "VGND", "VPB", "VNB"]
    with open(os.path.join(run, "dut.spice"), "w") as f:
        f.write(spicebind.wrapper(netlist, "minirail__" + cell, "dut", wrap_ports))
    card, ctl, meas = [], [], []
    card += [f"* characterization of minirail__{cell} ({netlist})",
             ".include models.spice", ".include dut.spice",
             f".temp {TEMP}", ".option gmin=1e-18",
             "Vgnd vgnd 0 0", "Vnb vnb 0 0"]
    points = []
    k = 0
    for arc in spec["arcs"]:
        for i, s in enumerate(SLEWS):
            for j, c in enumerate(LOADS):
                tr = s / 0.6  # 0-100 % ramp
                p = arc["pin"]
                nets = {}
                for q in ins:
                    n = f"i{k}_{q.lower()}"
                    nets[q] = n
                    if q == p:
                        # in rises at T1, falls at T2
                        card.append(f"Vin{k} {n} 0 PWL(0 0 {T1}n 0 {T1 + tr:.6g}n {VDD} "
                                    f"{T2}n {VDD} {T2 + tr:.6g}n 0)")
                    else:
                        card.append(f"Vs{k}_{q} {n} 0 {VDD if arc['side'][q] else 0}")
                card += [f"Vpwr{k} p{k} 0 {VDD}", f"Vpb{k} b{k} 0 {VDD}",
                         f"X{k} {' '.join(nets[q] for q in ins)} o{k} p{k} vgnd b{k} vnb dut",
                         f"Cl{k} o{k} 0 {c}p"]
                neg = arc["sense"] == "negative_unate"
                e1, e2 = ("fall", "rise") if neg else ("rise", "fall")  # output edge at T1, T2
                vi, vo = f"v({nets[p]})", f"v(o{k})"
                w1 = (T1 - 0.1, T2 - 0.1)
                w2 = (T2 - 0.1, TEND - 0.1)
                lo, hi = 0.2 * VDD, 0.8 * VDD
                m = {}
                for tag, edge_in, edge_out, w in (("1", "rise", e1, w1), ("2", "fall", e2, w2)):
                    d = f"d{tag}_{k}"
                    t = f"t{tag}_{k}"
                    meas.append(f"meas tran {d} trig {vi} val={VDD / 2} {edge_in}=1 "
                                f"targ {vo} val={VDD / 2} {edge_out}=1")
                    a, b = (lo, hi) if edge_out == "rise" else (hi, lo)
                    meas.append(f"meas tran {t} trig {vo} val={a} {edge_out}=1 targ {vo} val={b} {edge_out}=1")
                    meas.append(f"meas tran qp{tag}_{k} integ i(vpwr{k}) from={w[0]}n to={w[1]}n")
                    meas.append(f"meas tran qb{tag}_{k} integ i(vpb{k}) from={w[0]}n to={w[1]}n")
                    meas.append(f"meas tran qi{tag}_{k} integ i(vin{k}) from={w[0]}n to={w[1]}n")
                    meas.append(f"meas tran v{tag}_{k} find {vo} at={w[1]}n")
                    m[edge_out] = tag
                points.append({"k": k, "pin": p, "sense": arc["sense"], "i": i, "j": j,
                               "slew": s, "load": c, "side": arc["side"], "tag": m})
                k += 1
    # leakage: one static instance per input state
    states = []
    for n, vals in enumerate(itertools.product([0, 1], repeat=len(ins))):
        st = dict(zip(ins, vals))
        for q in ins:
            card.append(f"Vl{n}_{q} l{n}_{q.lower()} 0 {VDD if st[q] else 0}")
        card += [f"Vlp{n} lp{n} 0 {VDD}", f"Vlb{n} lb{n} 0 {VDD}",
                 f"XL{n} {' '.join(f'l{n}_{q.lower()}' for q in ins)} lo{n} lp{n} vgnd lb{n} vnb dut"]
        states.append({"n": n, "state": st})
    ctl += [".control", "set num_threads=1", f"tran 1p {TEND}n"]
    ctl += meas
    names = [ln.split()[2] for ln in meas]
    ctl += [f'echo "R {x} $&{x}"' for x in names]
    ctl += ["op"]
    for s in states:
        n = s["n"]
        ctl += [f'echo "R lp{n} $&i(vlp{n})"', f'echo "R lb{n} $&i(vlb{n})"',
                f'echo "R lo{n} $&v(lo{n})"']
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


def main():
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    cell, netlist, run = sys.argv[1], os.path.abspath(sys.argv[2]), os.path.abspath(sys.argv[3])
    spec = json.load(open(os.path.join(HERE, "cells.json")))[cell]
    os.makedirs(run, exist_ok=True)
    subprocess.run([os.path.join(HERE, "models.sh"), run], check=True)
    points, states, ports = build(cell, spec, netlist, run)
    t0 = time.time()
    p = subprocess.run(["ngspice", "-b", "char.spice"], cwd=run, capture_output=True, text=True)
    wall = time.time() - t0
    log = p.stdout + p.stderr
    open(os.path.join(run, "char.log"), "w").write(log)
    r = parse(log)
    errors = []
    if p.returncode:
        errors.append(f"ngspice exit {p.returncode}")
    out, func = spec["output"], spec["function"]
    res = {"cell": cell, "netlist": netlist, "ports": ports, "vdd": VDD, "temp": TEMP,
           "slews": SLEWS, "loads": LOADS, "sim_wall_s": round(wall, 2), "arcs": [],
           "leakage": [], "pins": {}}

    def get(name):
        if name not in r:
            errors.append(f"missing {name}")
            return float("nan")
        return r[name]

    cap = {}
    for arc in spec["arcs"]:
        tab = {x: [[None] * len(LOADS) for _ in SLEWS] for x in
               ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")}
        for pt in (q for q in points if q["pin"] == arc["pin"]):
            k, i, j = pt["k"], pt["i"], pt["j"]
            for edge, tag in pt["tag"].items():
                d = get(f"d{tag}_{k}") * 1e9
                t = get(f"t{tag}_{k}") * 1e9
                e = -(get(f"qp{tag}_{k}") + get(f"qb{tag}_{k}")) * VDD * 1e12  # pJ
                if edge == "rise":
                    e -= pt["load"] * VDD * VDD  # pF * V^2 = pJ
                tab["cell_" + edge][i][j] = d
                tab[edge + "_transition"][i][j] = t
                tab[edge + "_power"][i][j] = e
                # function check: settled output after each edge
                v = get(f"v{tag}_{k}")
                if (edge == "rise") != (v > 0.9 * VDD) or (edge == "fall") != (v < 0.1 * VDD):
                    errors.append(f"point {k}: output {v:.3g} V after {edge} edge")
            if (i, j) == CAP_POINT:
                # qi1: input rising (source delivers +charge -> i(vin) < 0)
                cap[arc["pin"]] = {"rise": -get(f"qi1_{k}") / VDD * 1e12,
                                   "fall": get(f"qi2_{k}") / VDD * 1e12}
        res["arcs"].append({"pin": arc["pin"], "sense": arc["sense"], "side": arc["side"],
                            "tables": tab})
    for q, c in cap.items():
        res["pins"][q] = {"rise_capacitance": c["rise"], "fall_capacitance": c["fall"],
                          "capacitance": (c["rise"] + c["fall"]) / 2}
    for s in states:
        n = s["n"]
        w = -(get(f"lp{n}") + get(f"lb{n}")) * VDD * 1e6  # uW
        vo = get(f"lo{n}")
        want = logic(func, s["state"])
        if want != (vo > 0.9 * VDD) or (not want) != (vo < 0.1 * VDD):
            errors.append(f"leak state {s['state']}: output {vo:.3g} V, expected {int(want)}")
        res["leakage"].append({"when": s["state"], "power_uW": w,
                               "i_vpwr_A": -get(f"lp{n}"), "i_vpb_A": -get(f"lb{n}")})
    res["errors"] = errors
    path = os.path.join(run, cell + ".json")
    json.dump(res, open(path, "w"), indent=1)
    print(f"{cell}: {len(points)} points + {len(states)} leakage states, ngspice {wall:.1f} s -> {path}")
    if errors:
        for e in errors[:20]:
            print("ERROR", e, file=sys.stderr)
        raise SystemExit(1)


if __name__ == "__main__":
    main()
