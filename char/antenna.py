#!/usr/bin/env python3
"""Characterization of an antenna cell (cells.json "kind": "antenna", "pin": its one input) with ngspice.

  antenna.py CELL NETLIST RUN_DIR      -> RUN_DIR/CELL.json      (characterize.py calls it for that kind)

No function, no arcs: the router puts the cell on a net as a diode to the p-well. One ngspice run (one
thread) holds three copies of the cell, each with its own supplies:
  Xc  the pin driven by a linear ramp 0 -> VDD at T1 and back at T2, the middle slew of the logic cells'
      index (characterize.SLEWS, 20-80 %): rise/fall capacitance = the charge the source delivers over
      each edge's window / VDD, the convention characterize.py uses for an input pin;
  Xl0, Xl1  the pin held at 0 and at VDD (one DC operating point): leakage per state = VPWR + VPB current x VDD
      plus the pin's own current x its voltage (the diode's reverse current, which the net's driver
      supplies). A figure under characterize.STATIC_RES is written as 0.
The netlist is bound by port name (spicebind.py, which also gives the kit's diode its um units).
"""
import json
import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.dont_write_bytecode = True  # no __pycache__ in the repo
import characterize as C  # noqa: E402
import spicebind  # noqa: E402

T1, WINDOW = 0.5, 2.0   # ns: first edge; each edge's window (a diode's charge settles within the ramp)


def deck(cell, cond, pin):
    vdd, slew = cond["vdd"], C.SLEWS[len(C.SLEWS) // 2]
    tr, t2 = slew / 0.6, T1 + WINDOW
    lines = [f"* characterization of antenna cell minirail__{cell}", ".include models.spice", ".include dut.spice",
             f".temp {cond['temp']}", ".option gmin=1e-18", "Vgnd vgnd 0 0", "Vnb vnb 0 0",
             f"Vpwr_c pc 0 {vdd}", f"Vpb_c bc 0 {vdd}",
             f"Vin_c ic 0 PWL(0 0 {T1}n 0 {T1 + tr:.6g}n {vdd} {t2}n {vdd} {t2 + tr:.6g}n 0)",
             "Xc ic pc vgnd bc vnb dut",
             ]
    levels = [0.0, vdd]
    for n, v in enumerate(levels):
        lines += [f"Vpwr_l{n} pl{n} 0 {vdd}", f"Vpb_l{n} bl{n} 0 {vdd}", f"Vin_l{n} il{n} 0 {v}",
                  f"Xl{n} il{n} pl{n} vgnd bl{n} vnb dut"]
    lines += [".control", "set num_threads=1", "op"]
    for n in range(len(levels)):
        lines += [f'echo "R lp{n} $&i(vpwr_l{n})"', f'echo "R lb{n} $&i(vpb_l{n})"', f'echo "R li{n} $&i(vin_l{n})"']
    lines += [f"tran 1p {t2 + WINDOW}n",
              f"meas tran q1 integ i(vin_c) from={T1 - 0.1}n to={t2 - 0.1}n",
              f"meas tran q2 integ i(vin_c) from={t2 - 0.1}n to={t2 + WINDOW - 0.1}n",
              'echo "R q1 $&q1"', 'echo "R q2 $&q2"', "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", levels


def characterize(cell, spec, cond, netlist, run, path):
    pin = spec.get("pin")
    if not pin or spec.get("inputs") or spec.get("output"):
        raise SystemExit(f'{C.spec_line(path, cell)}: antenna cell {cell} needs "pin" (its one input) and no logic pins')
    vdd = cond["vdd"]
    ports = spicebind.subckt_ports(netlist, "minirail__" + cell)
    os.makedirs(run, exist_ok=True)
    subprocess.run([os.path.join(HERE, "models.sh"), run, cond["corner"]], check=True)
    with open(os.path.join(run, "dut.spice"), "w") as f:
        f.write(spicebind.wrapper(netlist, "minirail__" + cell, "dut", [pin, "VPWR", "VGND", "VPB", "VNB"]))
    text, levels = deck(cell, cond, pin)
    open(os.path.join(run, "char.spice"), "w").write(text)
    rc, wall, r = C.simulate(run)
    errors = [f"ngspice exit {rc}"] if rc else []
    errors += [f"missing {k}" for k in ["q1", "q2", "lp0", "lp1", "lb0", "lb1", "li0", "li1"] if k not in r]
    get = lambda k: r.get(k, float("nan"))
    rise, fall = -get("q1") / vdd * 1e12, get("q2") / vdd * 1e12   # pF: the source delivers -i(vin) on the rise
    for name, c in (("rise", rise), ("fall", fall)):
        if not c > 0:
            errors.append(f"{name} capacitance {c:.4g} pF is not positive")
    leakage = []
    for n, v in enumerate(levels):
        measured = (-(get(f"lp{n}") + get(f"lb{n}")) * vdd - get(f"li{n}") * v) * 1e6   # uW
        leakage.append({"when": {pin: int(v > 0)}, "power_uW": C.static_written(measured),
                        "power_uW_measured": measured, "i_pin_A": -get(f"li{n}")})
    res = {"cell": cell, "kind": "antenna", "netlist": netlist, "ports": ports, "corner": cond["corner"],
           "vdd": vdd, "temp": cond["temp"], "sim_wall_s": round(wall, 2), "slew": C.SLEWS[len(C.SLEWS) // 2],
           "pins": {pin: {"rise_capacitance": rise, "fall_capacitance": fall, "capacitance": (rise + fall) / 2}},
           "leakage": leakage, "errors": errors}
    out = os.path.join(run, cell + ".json")
    json.dump(res, open(out, "w"), indent=1)
    print(f"{cell}: antenna cell, ngspice {wall:.1f} s; {pin} capacitance rise {rise * 1e3:.4f} fF fall "
          f"{fall * 1e3:.4f} fF; leakage " + ", ".join(f"{x['power_uW_measured'] * 1e9:.3g} fW" for x in leakage)
          + f" -> {out}")
    if errors:
        for e in errors:
            print("ERROR", e, file=sys.stderr)
        raise SystemExit(1)
