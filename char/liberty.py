#!/usr/bin/env python3
"""Write the minirail Liberty from characterization results.

  liberty.py [--lef LEF]... OUT.lib RESULT.json...

Logic, tie and antenna cells come from the JSON files of characterize.py; every cells.json
entry with kind tap/fill becomes a physical-only cell (area + pg_pins).
Corner, temperature and supply (library name, operating_conditions, voltage_map)
come from the results, which must agree.  Area: the cell's SIZE in a LEF given
with --lef (the generated library LEF), else cells.json sites x site x rows x row (rows: 1, a double-height
level shifter 2).
Isolation cells (cells.json "isolation"): is_isolation_cell on the cell, isolation_cell_enable_pin and
isolation_cell_data_pin on its enable and data pins; every pin names VPWR / VGND as its related supplies.
Level shifters (cells.json "level_shifter", as the kit's lpflow_lsbuf_lh cells): is_level_shifter,
level_shifter_type and the input/output_voltage_range on the cell; a pg_pin for the input supply (VDDL,
primary_power, its voltage_map from the entry); on the input pins level_shifter_data_pin,
input_signal_level and related_power_pin the input supply, input_voltage_range; on the output
related_power_pin VPWR, output_voltage_range and a power_down_function naming both supplies; per arc one
internal_power group per supply with its related_pg_pin (VPWR: VPWR + VPB; VDDL), which OpenSTA adds up
(it averages the groups of one related_pg_pin).  pg_pins as cells.json "pg_pins" lists them (default VPWR VGND
VPB VNB; a cell without VPB has no related_bias_pin on VPWR).
Each distinct load index (characterize.py: BASE_LOADS x drive) gets its own
lu_table_template / power_lut_template pair, named after its largest load.
Units: ns, pF, V, mA, kohm; internal power tables in pJ; leakage in uW.
"""
import json
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.dont_write_bytecode = True  # no __pycache__ in the repo
import characterize  # noqa: E402  (isolation_of: the cells.json isolation entry against the function)
SITE_W, ROW_H = 0.46, 2.38   # tech/sky130/template.txt
PG = {  # kit (sky130_fd_sc_hd) style pg_pin groups
    "VPWR": ('primary_power', 'related_bias_pin : "VPB";'),
    "VGND": ('primary_ground', 'related_bias_pin : "VNB";'),
    "VPB": ('nwell', 'physical_connection : "device_layer";'),
    "VNB": ('pwell', 'physical_connection : "device_layer";'),
}
LS_PG = ('primary_power', '')   # a level shifter's input supply (VDDL): its well is tied inside the cell


def lib_name(corner, temp, vdd):
    """minirail_tt_025C_1v80 (kit style: n40C below zero, volts with 'v' for the point)."""
    t = f"n{-temp:02g}" if temp < 0 else f"{temp:03g}"
    return f"minirail_{corner}_{t}C_{vdd:.2f}".replace(".", "v")


def lef_sizes(paths):
    """{macro: (w, h)} from the SIZE lines of LEF files."""
    size = {}
    for p in paths:
        macro = None
        for ln in open(p):
            m = re.match(r"\s*MACRO\s+(\S+)", ln)
            if m:
                macro = m.group(1)
            m = re.match(r"\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", ln)
            if m and macro:
                size[macro] = (float(m.group(1)), float(m.group(2)))
            m = re.match(r"\s*END\s+(\S+)", ln)
            if m and m.group(1) == macro:
                macro = None
    return size


def area_of(cell, spec, sizes):
    name = "minirail__" + cell
    rows = spec.get("rows", 1)   # a double-height cell (level shifter) spans two rows
    if name in sizes:
        w, h = sizes[name]
        if abs(w * h - spec["sites"] * SITE_W * rows * ROW_H) > 1e-6:
            print(f"liberty.py: {cell}: area from the LEF ({w:g} x {h:g}), cells.json says "
                  f"{spec['sites']} sites x {rows} row{'s' if rows > 1 else ''}", file=sys.stderr)
        return w * h
    if sizes and spec.get("kind") not in ("tap", "fill"):
        print(f"liberty.py: {cell}: not in the LEF, area from cells.json ({spec['sites']} sites x {rows} "
              f"row{'s' if rows > 1 else ''})", file=sys.stderr)
    return spec["sites"] * SITE_W * rows * ROW_H


def num(x):
    return f"{x:.6g}" if abs(x) >= 1e-3 or x == 0 else f"{x:.6e}"


def idx(v):
    return '"' + ", ".join(num(x) for x in v) + '"'


def table(name, tmpl, rows, ind):
    vals = ", \\\n".join(f'{ind}    "' + ", ".join(num(x) for x in r) + '"' for r in rows)
    return f"{ind}{name} ({tmpl}) {{\n{ind}    values ( \\\n{vals} );\n{ind}}}\n"


def pg_pins(names, ind, tap=False):
    s = ""
    for n in names:
        typ, extra = PG.get(n, LS_PG)
        if tap and n in ("VPWR", "VGND"):
            extra = ""  # tap cell: wells are tied inside, no separate bias pins
        if (n == "VPWR" and "VPB" not in names) or (n == "VGND" and "VNB" not in names):
            extra = ""  # a cell that ties the well inside (lsbuf_lh_1: no VPB pin) names no bias pin for it
        s += f'{ind}pg_pin ({n}) {{\n{ind}    pg_type : {typ};\n{ind}    voltage_name : "{n}";\n'
        s += (f"{ind}    {extra}\n" if extra else "") + f"{ind}}}\n"
    return s


def when(st):
    return " & ".join(q if v else "!" + q for q, v in st.items())


def tmpl_name(kind, r):
    """Template of a cell's tables: del_5x6_30ff (slews x loads, the largest load in fF)."""
    return f"{kind}_{len(r['slews'])}x{len(r['loads'])}_{max(r['loads']) * 1e3:g}ff"


def isolation(r, spec):
    """The isolation entry of a logic cell (None for others), the same in cells.json and the result."""
    iso = characterize.isolation_of(r["cell"], spec, os.path.join(HERE, "cells.json"))
    if iso != r.get("isolation"):
        raise SystemExit(f"{r['cell']}: characterized with isolation {r.get('isolation')}, cells.json says {iso}")
    return iso


def level_shifter(r, spec):
    """The level-shifter entry of a logic cell (None for others), the same in cells.json and the result."""
    ls = characterize.level_shifter_of(r["cell"], spec, os.path.join(HERE, "cells.json"), r["vdd"])
    if ls != r.get("level_shifter"):
        raise SystemExit(f"{r['cell']}: characterized with level_shifter {r.get('level_shifter')}, cells.json says {ls}")
    return ls


def vrange(v):
    return f"({num(v[0])}, {num(v[1])})"


def logic_cell(r, spec, area):
    name = "minirail__" + r["cell"]
    ins, out = spec["inputs"], spec["output"]
    leak = r["leakage"]
    iso = isolation(r, spec)
    ls = level_shifter(r, spec)
    mc = r["max_capacitance"][out]
    if mc["capped"]:
        print(f"liberty.py: {r['cell']}: max_capacitance capped at the table end ({mc['value'] * 1e3:g} fF): "
              "the output never reaches max_transition in the table; widen the load index", file=sys.stderr)
    s = f"  cell ({name}) {{\n    area : {area:.4f};\n"
    s += f'    cell_footprint : "{name[:-2] if name[-2] == "_" else name}";\n'
    if iso:
        # an isolation cell (the kit's lpflow_inputiso* style): the power-intent flow inserts it and finds its
        # enable and data pins by these attributes, the clamp from the output's function
        s += "    is_isolation_cell : true;\n"
    if ls:
        # a level shifter (the kit's lpflow_lsbuf_lh style): the power-intent tools find it by these, and the
        # supplies it works between by the voltage ranges
        s += (f"    is_level_shifter : true;\n    level_shifter_type : {ls['type']};\n"
              f"    input_voltage_range {vrange(ls['input_voltage_range'])};\n"
              f"    output_voltage_range {vrange(ls['output_voltage_range'])};\n")
    s += f"    cell_leakage_power : {num(sum(x['power_uW'] for x in leak) / len(leak))};\n"
    for x in leak:
        s += f'    leakage_power () {{\n      when : "{when(x["when"])}";\n      value : {num(x["power_uW"])};\n    }}\n'
    s += pg_pins(characterize.pg_pins_of(r["cell"], spec, os.path.join(HERE, "cells.json"), ls), "    ")
    for q in ins:
        c = r["pins"][q]
        s += (f"    pin ({q}) {{\n      direction : input;\n"
              f"      capacitance : {num(c['capacitance'])};\n"
              f"      rise_capacitance : {num(c['rise_capacitance'])};\n"
              f"      fall_capacitance : {num(c['fall_capacitance'])};\n"
              f"      max_transition : {num(r['max_transition'])};\n")
        if iso and q == iso["enable"]:
            s += "      isolation_cell_enable_pin : true;\n"
        if iso and q == iso["data"]:
            s += "      isolation_cell_data_pin : true;\n"
        if ls:   # the input swings the input supply's voltage
            s += (f"      level_shifter_data_pin : true;\n"
                  f'      input_signal_level : "{ls["input_supply"]}";\n'
                  f"      input_voltage_range {vrange(ls['input_voltage_range'])};\n")
        s += (f'      related_power_pin : "{ls["input_supply"] if ls else "VPWR"}";\n'
              '      related_ground_pin : "VGND";\n    }\n')
    # max_capacitance: the load at which the output transition at the largest input slew reaches
    # max_transition (characterize.py); the table reaches past it, so no legal load extrapolates
    s += (f"    pin ({out}) {{\n      direction : output;\n"
          f'      function : "{spec["function"]}";\n'
          f"      max_capacitance : {num(mc['value'])};\n"
          f"      max_transition : {num(r['max_transition'])};\n"
          # a level shifter's output is known only while both supplies are up
          f'      power_down_function : "{"!" + ls["input_supply"] + " + " if ls else ""}!VPWR + VGND";\n'
          f'      related_power_pin : "VPWR";\n      related_ground_pin : "VGND";\n')
    if ls:
        s += f"      output_voltage_range {vrange(ls['output_voltage_range'])};\n"
    dt, pt = tmpl_name("del", r), tmpl_name("pwr", r)
    for a in r["arcs"]:
        t = a["tables"]
        # a `when` only where the pin has several sensitizing side states (one arc each);
        # with one (inv, buf, nand2, nor2) the arc needs none (kit style)
        cond = when(a["side"]) if a.get("when") else ""
        s += f'      timing () {{\n        related_pin : "{a["pin"]}";\n'
        s += f"        timing_sense : {a['sense']};\n        timing_type : combinational;\n"
        if cond:
            s += f'        when : "{cond}";\n        sdf_cond : "{cond}";\n'
        for k in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            s += table(k, dt, t[k], "        ")
        s += "      }\n"
        # one group for a single-supply cell; a level shifter one per supply, each with its related_pg_pin
        groups = [(None, t)] if not ls else [("VPWR", t)] + list(a["pg_power"].items())
        for pg, tt in groups:
            s += f'      internal_power () {{\n        related_pin : "{a["pin"]}";\n'
            if pg:
                s += f'        related_pg_pin : "{pg}";\n'
            if cond:
                s += f'        when : "{cond}";\n'
            for k in ("rise_power", "fall_power"):
                s += table(k, pt, tt[k], "        ")
            s += "      }\n"
    s += "    }\n  }\n"
    return s


def tie_cell(r, spec, area):
    """A tie cell (kit style, as sky130_fd_sc_hd__conb_1): constant-function outputs, no inputs, no timing
    or internal power; its static power from the DC operating point (characterize.py writes one under
    its resolution as 0).  The tools recognise it by its outputs' functions "1" / "0" (Yosys hilomap is
    told the cell and port; OpenROAD's tie handling reads the function)."""
    name = "minirail__" + r["cell"]
    outs = r["outputs"]
    if set(outs) != set(spec["outputs"]) or any(outs[p]["function"] != f for p, f in spec["outputs"].items()):
        raise SystemExit(f"{r['cell']}: characterized outputs {outs} differ from cells.json {spec['outputs']}")
    s = f"  cell ({name}) {{\n    area : {area:.4f};\n"
    s += f'    cell_footprint : "{name[:-2] if name[-2] == "_" else name}";\n'
    s += f"    cell_leakage_power : {num(r['leakage'][0]['power_uW'])};\n"
    s += pg_pins(["VPWR", "VGND", "VPB", "VNB"], "    ")
    for q, f in spec["outputs"].items():
        # each output needs both rails: the pfet holding HI up is gated by LO, which the nfet holds down
        s += (f"    pin ({q}) {{\n      direction : output;\n"
              f'      function : "{f}";\n'
              f'      power_down_function : "!VPWR + VGND";\n'
              f'      related_power_pin : "VPWR";\n      related_ground_pin : "VGND";\n    }}\n')
    return s + "  }\n"


def antenna_cell(r, spec, area):
    """An antenna cell (kit style, as sky130_fd_sc_hd__diode_2): one input pin, no function, no arcs; its pin
    capacitance and leakage per pin state from char/antenna.py. The platform's DONT_USE_CELLS keeps synthesis
    and the resizer off it; the router's antenna repair finds it by its LEF class, ANTENNACELL."""
    name = "minirail__" + r["cell"]
    pin = spec["pin"]
    if set(r["pins"]) != {pin}:
        raise SystemExit(f"{r['cell']}: characterized pins {sorted(r['pins'])}, cells.json says {pin}")
    leak = r["leakage"]
    c = r["pins"][pin]
    s = f"  cell ({name}) {{\n    area : {area:.4f};\n"
    s += f'    cell_footprint : "{name[:-2] if name[-2] == "_" else name}";\n'
    s += f"    cell_leakage_power : {num(sum(x['power_uW'] for x in leak) / len(leak))};\n"
    for x in leak:
        s += f'    leakage_power () {{\n      when : "{when(x["when"])}";\n      value : {num(x["power_uW"])};\n    }}\n'
    s += pg_pins(["VPWR", "VGND", "VPB", "VNB"], "    ")
    return s + (f"    pin ({pin}) {{\n      direction : input;\n"
                f"      capacitance : {num(c['capacitance'])};\n"
                f"      rise_capacitance : {num(c['rise_capacitance'])};\n"
                f"      fall_capacitance : {num(c['fall_capacitance'])};\n"
                '      related_power_pin : "VPWR";\n      related_ground_pin : "VGND";\n    }\n  }\n')


def phys_cell(cell, spec, area):
    name = "minirail__" + cell
    # pg pins = ports of the cell's CDL subckt (tap: VPWR VGND; fill: + VPB VNB)
    ports = ["VPWR", "VGND"] if spec["kind"] == "tap" else ["VPWR", "VGND", "VPB", "VNB"]
    return (f"  cell ({name}) {{\n    area : {area:.4f};\n"
            f"    dont_touch : true;\n    dont_use : true;\n"
            f"    cell_leakage_power : 0;\n"
            + pg_pins(ports, "    ", tap=spec["kind"] == "tap") + "  }\n")


def templates(r):
    """lu_table_template and power_lut_template of one load index."""
    s = ""
    for kind, group, var in (("del", "lu_table_template", "input_net_transition"),
                             ("pwr", "power_lut_template", "input_transition_time")):
        s += (f"  {group} ({tmpl_name(kind, r)}) {{\n"
              f"    variable_1 : {var};\n"
              f"    variable_2 : total_output_net_capacitance;\n"
              f"    index_1 ({idx(r['slews'])});\n"
              f"    index_2 ({idx(r['loads'])});\n  }}\n")
    return s


def main():
    args = sys.argv[1:]
    lefs = []
    while len(args) >= 2 and args[0] == "--lef":
        lefs.append(args[1])
        args = args[2:]
    if not args:
        raise SystemExit(__doc__)
    out = args[0]
    specs = json.load(open(os.path.join(HERE, "cells.json")))
    sizes = lef_sizes(lefs)
    res = [json.load(open(p)) for p in args[1:]]
    for r in res:
        if r.get("errors"):
            raise SystemExit(f"{r['cell']}: characterization has errors, not writing Liberty")
        if r["cell"] not in specs:
            raise SystemExit(f"{r['cell']}: no entry in {os.path.join(HERE, 'cells.json')}")
        if r.get("kind", "logic") != specs[r["cell"]].get("kind", "logic"):
            raise SystemExit(f"{r['cell']}: characterized as {r.get('kind', 'logic')}, cells.json says "
                             f"{specs[r['cell']].get('kind', 'logic')}")
    ties = [r for r in res if r.get("kind") == "tie"]
    antennas = [r for r in res if r.get("kind") == "antenna"]
    logic = [r for r in res if r.get("kind", "logic") == "logic"]
    cond = specs["_conditions"]
    r0 = logic[0] if logic else {"slews": [0.01], "max_transition": 0.01, **cond}
    for r in logic:
        if (r["corner"], r["temp"], r["vdd"], r["slews"], r["max_transition"]) != \
                (r0["corner"], r0["temp"], r0["vdd"], r0["slews"], r0["max_transition"]):
            raise SystemExit(f"{r['cell']}: corner, supply or slew index differs from {r0['cell']}")
    for r in ties + antennas:
        if (r["corner"], r["temp"], r["vdd"]) != (r0["corner"], r0["temp"], r0["vdd"]):
            raise SystemExit(f"{r['cell']}: corner or supply differs from {r0.get('cell', 'cells.json')}")
    vdd, temp, corner = r0["vdd"], r0["temp"], r0["corner"]
    name = lib_name(corner, temp, vdd)
    tmpls, seen = "", set()
    for r in sorted(logic, key=lambda x: max(x["loads"])):
        if tmpl_name("del", r) in seen:
            continue
        seen.add(tmpl_name("del", r))
        tmpls += templates(r)
    lsup = {}
    for r in logic:
        ls = r.get("level_shifter")
        if ls and lsup.setdefault(ls["input_supply"], ls["input_voltage"]) != ls["input_voltage"]:
            raise SystemExit(f"{r['cell']}: {ls['input_supply']} at {ls['input_voltage']} V, another level shifter has "
                             f"{lsup[ls['input_supply']]} V (one voltage_map per supply)")
    ls_map = "".join(f"  voltage_map ({k}, {v:g});\n" for k, v in sorted(lsup.items()))
    ls_note = ("\n   Level shifters: the input swings its input supply (" + ", ".join(f"{k} {v:g} V" for k, v in sorted(lsup.items()))
               + "); percentages of each pin's own swing;\n   internal power per supply (related_pg_pin)." if lsup else "")
    tie_note = ("\n   Tie cells: constant outputs, no arcs; static power from a DC operating point, one under "
                "1 fW (the DC\n   solution's resolution) written as 0." if ties else "")
    tie_note += ("\n   Antenna cells: a diode on its one input, no function or arcs; the pin's capacitance over a "
                 "ramp,\n   leakage per pin state (the diode's reverse current included)." if antennas else "")
    s = f"""/* {name}: minirail 7-track (2.38 um) low-energy cells, sky130A.
   Characterized with ngspice (char/characterize.py), {corner}, {temp:g} C, {vdd:g} V.
   Netlists: {", ".join(os.path.relpath(r["netlist"], os.path.dirname(os.path.abspath(out))) for r in res)}
   Slew 20-80 %, delay 50 %, internal power in pJ (load C*V^2 excluded).
   Output max_capacitance: the load at which the output transition at the largest input slew
   reaches max_transition; each cell's load index reaches past it.{tie_note}{ls_note} */
library ({name}) {{
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1uW";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : {temp:g};
  nom_voltage : {vdd:g};
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_leakage_power_density : 0;
  default_max_transition : {num(r0["max_transition"])};
  voltage_map (VPWR, {vdd:g});
  voltage_map (VGND, 0);
  voltage_map (VPB, {vdd:g});
  voltage_map (VNB, 0);
{ls_map}  operating_conditions ({name[len("minirail_"):]}) {{
    process : 1;
    temperature : {temp:g};
    voltage : {vdd:g};
    tree_type : balanced_tree;
  }}
  default_operating_conditions : {name[len("minirail_"):]};
{tmpls}"""
    for r in res:
        write = {"tie": tie_cell, "antenna": antenna_cell}.get(r.get("kind"), logic_cell)
        s += write(r, specs[r["cell"]], area_of(r["cell"], specs[r["cell"]], sizes))
    for cell, spec in specs.items():
        if not cell.startswith("_") and spec.get("kind") in ("tap", "fill"):
            s += phys_cell(cell, spec, area_of(cell, spec, sizes))
    s += "}\n"
    open(out, "w").write(s)
    print(f"wrote {out}: {len(res)} characterized + physical cells"
          + (f", areas from {', '.join(lefs)}" if lefs else ""))


if __name__ == "__main__":
    main()
