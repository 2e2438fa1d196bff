"""The README's first table: every logic cell against the kit's cell of the same name, from one bench
(signoff/kit_compare.spice): each input toggled with the others at their non-controlling values; tpd and
energy per output transition (VPWR + VPB, the load's C.V^2 included), means over every input.
"""
import os
import sys

sys.dont_write_bytecode = True  # no __pycache__ in the repo
from kit_compare_common import HERE, SUPPLIES, VDD, ToolError, bench, mean  # noqa: E402

BENCH = os.path.join(HERE, "kit_compare.spice")
CAPTION = ("tt, 25 °C, 1.8 V, 20 ps input edges (0-100 %), 5 fF load; tpd = mean 50 % delay of the "
           "output's rise and fall over every input; E = energy per output transition drawn from "
           "VPWR + VPB, mean of rise and fall over every input, the load's C·V² included; kit = "
           "sky130_fd_sc_hd cell of the same name; both Magic-extracted (C) by signoff/pex.sh.")
# (key, header, format); ratios are ours / kit
COLUMNS = [
    ("cell", "cell", "{}"),
    ("width_cpsat", "width CP-SAT (µm)", "{:.3f}"),
    ("width_greedy", "width greedy (µm)", "{:.3f}"),
    ("cout_cpsat", "C out CP-SAT (fF)", "{:.2f}"),
    ("cout_greedy", "C out greedy (fF)", "{:.2f}"),
    ("status", "solver", "{}"),
    ("conflicts", "conflicts", "{:d}"),
    ("area_ours", "area ours (µm²)", "{:.3f}"),
    ("area_kit", "area kit (µm²)", "{:.3f}"),
    ("area_ratio", "area ours/kit", "{:.3f}"),
    ("tpd_ours", "tpd ours (ps)", "{:.1f}"),
    ("tpd_kit", "tpd kit (ps)", "{:.1f}"),
    ("tpd_ratio", "tpd ours/kit", "{:.3f}"),
    ("e_ours", "E ours (fJ, incl. load C·V²)", "{:.2f}"),
    ("e_kit", "E kit (fJ, incl. load C·V²)", "{:.2f}"),
    ("e_ratio", "E ours/kit", "{:.3f}"),
]


def simulate(netlist, subckt, inputs, output, stim, folder):
    """One bench run: {'tp_rise', 'tp_fall', 'e_rise', 'e_fall'} of the output for the toggled input."""
    pin, held, inverting = stim
    ports = inputs + [output] + SUPPLIES
    src = []
    for q in inputs:
        if q == pin:
            src.append(f"Vin_{q.lower()} {q.lower()} 0 PULSE(0 {VDD} 1n 20p 20p 1.98n 4n)")
        else:
            src.append(f"Vin_{q.lower()} {q.lower()} 0 {VDD * held[q]:g}")
    fields = {"TITLE": f"{subckt} {pin}", "PORTS": " ".join(ports), "SOURCES": "\n".join(src),
              "NODES": " ".join(p_.lower() for p_ in ports), "OUT": output.lower(), "IN": pin.lower(),
              "EDGE1": "fall" if inverting else "rise", "EDGE2": "rise" if inverting else "fall"}
    vals = bench(netlist, subckt, ports, BENCH, fields,
                 ["v_pre_V", "v_mid_V", "v_end_V", "tp1_s", "tp2_s", "e1_J", "e2_J"], pin, folder)
    # the output must follow the input as the function says (settled to 90 % / 10 %)
    low_first = not inverting     # output with the input low: low for a buffer, high for an inverter
    ok_pre = vals["v_pre_V"] < 0.1 * VDD if low_first else vals["v_pre_V"] > 0.9 * VDD
    ok_mid = vals["v_mid_V"] > 0.9 * VDD if low_first else vals["v_mid_V"] < 0.1 * VDD
    ok_end = vals["v_end_V"] < 0.1 * VDD if low_first else vals["v_end_V"] > 0.9 * VDD
    if not (ok_pre and ok_mid and ok_end):
        raise ToolError(f"{subckt}: {output} does not follow {pin} as the function says "
                        f"({vals['v_pre_V']:.2f} / {vals['v_mid_V']:.2f} / {vals['v_end_V']:.2f} V); see {folder}")
    if inverting:
        return {"tp_fall": vals["tp1_s"], "tp_rise": vals["tp2_s"], "e_fall": vals["e1_J"], "e_rise": vals["e2_J"]}
    return {"tp_rise": vals["tp1_s"], "tp_fall": vals["tp2_s"], "e_rise": vals["e1_J"], "e_fall": vals["e2_J"]}



def summarize(per_input):
    tpd = mean([r[k] for r in per_input.values() for k in ("tp_rise", "tp_fall")])
    e = mean([r[k] for r in per_input.values() for k in ("e_rise", "e_fall")])
    return {"tpd_s": tpd, "e_J": e, "per_input": per_input}

