#!/usr/bin/env python3
"""Write the minirail Liberty from characterization results.

  liberty.py OUT.lib RESULT.json...

Logic cells come from the JSON files of characterize.py; every cells.json
entry with kind tap/fill becomes a physical-only cell (area + pg_pins).
Units: ns, pF, V, mA, kohm; internal power tables in pJ; leakage in uW.
"""
import json
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
LIB = "minirail_tt_025C_1v80"
SITE_W, ROW_H = 0.46, 2.38   # tech/sky130/template.txt
PG = {  # kit (sky130_fd_sc_hd) style pg_pin groups
    "VPWR": ('primary_power', 'related_bias_pin : "VPB";'),
    "VGND": ('primary_ground', 'related_bias_pin : "VNB";'),
    "VPB": ('nwell', 'physical_connection : "device_layer";'),
    "VNB": ('pwell', 'physical_connection : "device_layer";'),
}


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
        typ, extra = PG[n]
        if tap and n in ("VPWR", "VGND"):
            extra = ""  # tap cell: wells are tied inside, no separate bias pins
        s += f'{ind}pg_pin ({n}) {{\n{ind}    pg_type : {typ};\n{ind}    voltage_name : "{n}";\n'
        s += (f"{ind}    {extra}\n" if extra else "") + f"{ind}}}\n"
    return s


def when(st):
    return " & ".join(q if v else "!" + q for q, v in st.items())


def logic_cell(r, spec):
    name = "minirail__" + r["cell"]
    area = spec["sites"] * SITE_W * ROW_H
    ins, out = spec["inputs"], spec["output"]
    leak = r["leakage"]
    s = f"  cell ({name}) {{\n    area : {area:.4f};\n"
    s += f'    cell_footprint : "{name[:-2] if name[-2] == "_" else name}";\n'
    s += f"    cell_leakage_power : {num(sum(x['power_uW'] for x in leak) / len(leak))};\n"
    for x in leak:
        s += f'    leakage_power () {{\n      when : "{when(x["when"])}";\n      value : {num(x["power_uW"])};\n    }}\n'
    s += pg_pins(["VPWR", "VGND", "VPB", "VNB"], "    ")
    for q in ins:
        c = r["pins"][q]
        s += (f"    pin ({q}) {{\n      direction : input;\n"
              f"      capacitance : {num(c['capacitance'])};\n"
              f"      rise_capacitance : {num(c['rise_capacitance'])};\n"
              f"      fall_capacitance : {num(c['fall_capacitance'])};\n"
              f"      max_transition : {num(max(r['slews']))};\n"
              f'      related_power_pin : "VPWR";\n      related_ground_pin : "VGND";\n    }}\n')
    s += (f"    pin ({out}) {{\n      direction : output;\n"
          f'      function : "{spec["function"]}";\n'
          f"      max_capacitance : {num(max(r['loads']))};\n"
          f"      max_transition : {num(max(max(max(row) for row in a['tables'][t]) for a in r['arcs'] for t in ('rise_transition', 'fall_transition')))};\n"
          f'      power_down_function : "!VPWR + VGND";\n'
          f'      related_power_pin : "VPWR";\n      related_ground_pin : "VGND";\n')
    for a in r["arcs"]:
        t = a["tables"]
        cond = when(a["side"]) if a["side"] else ""
        s += f'      timing () {{\n        related_pin : "{a["pin"]}";\n'
        s += f"        timing_sense : {a['sense']};\n        timing_type : combinational;\n"
        if cond:
            s += f'        when : "{cond}";\n        sdf_cond : "{cond}";\n'
        for k in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            s += table(k, "del_5x5", t[k], "        ")
        s += "      }\n"
        s += f'      internal_power () {{\n        related_pin : "{a["pin"]}";\n'
        if cond:
            s += f'        when : "{cond}";\n'
        for k in ("rise_power", "fall_power"):
            s += table(k, "pwr_5x5", t[k], "        ")
        s += "      }\n"
    s += "    }\n  }\n"
    return s


def phys_cell(cell, spec):
    name = "minirail__" + cell
    # pg pins = ports of the cell's CDL subckt (tap: VPWR VGND; fill: + VPB VNB)
    ports = ["VPWR", "VGND"] if spec["kind"] == "tap" else ["VPWR", "VGND", "VPB", "VNB"]
    return (f"  cell ({name}) {{\n    area : {spec['sites'] * SITE_W * ROW_H:.4f};\n"
            f"    dont_touch : true;\n    dont_use : true;\n"
            f"    cell_leakage_power : 0;\n"
            + pg_pins(ports, "    ", tap=spec["kind"] == "tap") + "  }\n")


def main():
    if len(sys.argv) < 2:
        raise SystemExit(__doc__)
    out = sys.argv[1]
    specs = json.load(open(os.path.join(HERE, "cells.json")))
    res = [json.load(open(p)) for p in sys.argv[2:]]
    for r in res:
        if r.get("errors"):
            raise SystemExit(f"{r['cell']}: characterization has errors, not writing Liberty")
    r0 = res[0] if res else {"slews": [0.01], "loads": [0.001]}
    s = f"""/* {LIB}: minirail 7-track (2.38 um) low-energy cells, sky130A.
   Characterized with ngspice (char/characterize.py), tt, 25 C, 1.8 V.
   Netlists: {", ".join(os.path.relpath(r["netlist"], os.path.dirname(os.path.abspath(out))) for r in res)}
   Slew 20-80 %, delay 50 %, internal power in pJ (load C*V^2 excluded). */
library ({LIB}) {{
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
  nom_temperature : 25;
  nom_voltage : 1.8;
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_leakage_power_density : 0;
  default_max_transition : {num(max(r0["slews"]))};
  voltage_map (VPWR, 1.8);
  voltage_map (VGND, 0);
  voltage_map (VPB, 1.8);
  voltage_map (VNB, 0);
  operating_conditions (tt_025C_1v80) {{
    process : 1;
    temperature : 25;
    voltage : 1.8;
    tree_type : balanced_tree;
  }}
  default_operating_conditions : tt_025C_1v80;
  lu_table_template (del_5x5) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ({idx(r0["slews"])});
    index_2 ({idx(r0["loads"])});
  }}
  power_lut_template (pwr_5x5) {{
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ({idx(r0["slews"])});
    index_2 ({idx(r0["loads"])});
  }}
"""
    for r in res:
        if (r["slews"], r["loads"]) != (r0["slews"], r0["loads"]):
            raise SystemExit(f"{r['cell']}: table indices differ from the template")
        s += logic_cell(r, specs[r["cell"]])
    for cell, spec in specs.items():
        if not cell.startswith("_") and spec.get("kind") in ("tap", "fill"):
            s += phys_cell(cell, spec)
    s += "}\n"
    open(out, "w").write(s)
    print(f"wrote {out}: {len(res)} characterized + physical cells")


if __name__ == "__main__":
    main()
