"""The README's table of isolation cells against the kit's lpflow input isolation cells (the kit's SLEEP = !EN),
from signoff/kit_compare_iso.spice on both extracted cells: the A -> X 50 % delays with the enable open; the
internal energy per A transition (the load's C.V^2 taken off); the same per transition of the enable with
A = 0 and A = 1; the static power, mean over the four input states; and the goal (ISO_E_GOAL, ISO_TPD_GOAL).
"""
import os
import sys

sys.dont_write_bytecode = True  # no __pycache__ in the repo
from kit_compare_common import CLOAD_F, HERE, SUPPLIES, VDD, ToolError, bench, evaluate, kit_name, mean  # noqa: E402

ISO_BENCH = os.path.join(HERE, "kit_compare_iso.spice")
# isolation cells: (our enable, the kit's enable); the kit's is the inverse of ours (SLEEP = !EN): ours
# opens at 1, the kit's at 0.  The other input is the data input, of one name on both.
ISO = {"iso0_1": ("EN", "SLEEP"), "iso1_1": ("EN", "SLEEP")}
ISO_E_GOAL = 0.5     # internal energy per A transition, ours / kit's, at most (issue 8)
ISO_TPD_GOAL = 1.10  # at an A -> X tpd, ours / kit's, of at most
GAPS_ISO_ROW = "energy per A transition of the isolation cells"   # GAPS.md's row while a goal is missed
ISO_CAPTION = ("Isolation cells against the kit's lpflow input isolation cells (the kit's SLEEP = !EN), one bench "
               "(signoff/kit_compare_iso.spice) on both Magic-extracted (C) cells, tt, 25 °C, 1.8 V, 20 ps input "
               "edges (0-100 %), 5 fF load: tpd = A→X 50 % delay with the enable open (EN = 1, SLEEP = 0), mean "
               "of the output's rise and fall; E A = internal energy per A transition with the enable open: the "
               "VPWR + VPB energy over the output's rising and falling edge less the load's C·V² (16.2 fJ, all "
               "drawn on the rising edge), halved; E EN = the same per transition of the enable (opening and "
               "shutting) with A held at 0 or 1, the load's C·V² taken off only where X switches (A = 1 for "
               "iso0, A = 0 for iso1); P leak = static VPWR + VPB power, mean over the four input states; goal = "
               "E A ours/kit ≤ 0.5 at tpd ours/kit ≤ 1.10 (GAPS.md holds a row while it is missed).")
ISO_COLUMNS = [
    ("cell", "cell", "{}"),
    ("kit", "kit cell", "{}"),
    ("area_ours", "area ours (µm²)", "{:.3f}"),
    ("area_kit", "area kit (µm²)", "{:.3f}"),
    ("area_ratio", "area ours/kit", "{:.3f}"),
    ("tpd_a_ours", "tpd ours (ps)", "{:.1f}"),
    ("tpd_a_rise_ours", "rise ours (ps)", "{:.1f}"),
    ("tpd_a_fall_ours", "fall ours (ps)", "{:.1f}"),
    ("tpd_a_kit", "tpd kit (ps)", "{:.1f}"),
    ("tpd_a_rise_kit", "rise kit (ps)", "{:.1f}"),
    ("tpd_a_fall_kit", "fall kit (ps)", "{:.1f}"),
    ("tpd_a_ratio", "tpd ours/kit", "{:.3f}"),
    ("ea_ours", "E A ours (fJ)", "{:.2f}"),
    ("ea_kit", "E A kit (fJ)", "{:.2f}"),
    ("ea_ratio", "E A ours/kit", "{:.3f}"),
    ("een0_ours", "E EN, A=0 ours (fJ)", "{:.2f}"),
    ("een0_kit", "E EN, A=0 kit (fJ)", "{:.2f}"),
    ("een1_ours", "E EN, A=1 ours (fJ)", "{:.2f}"),
    ("een1_kit", "E EN, A=1 kit (fJ)", "{:.2f}"),
    ("leak_ours", "P leak ours (pW)", "{:.2f}"),
    ("leak_kit", "P leak kit (pW)", "{:.2f}"),
    ("goal", "goal", "{}"),
]
ISO_WORDS = ("cell", "kit", "goal")   # the left-aligned columns


def simulate_iso(netlist, subckt, data, enable, output, open_level, function, folder):
    """The isolation bench (signoff/kit_compare_iso.spice) on one cell: data input, enable (open at
    open_level, 1 or 0), output; function(a, en) is X at A = a with the enable open (en = 1) or shut (0).
    Every copy's output levels must be the function's; returns the delays, energies and leakage."""
    ports = [data, enable, output] + SUPPLIES
    v_open, v_shut = VDD * open_level, VDD * (1 - open_level)
    fields = {"TITLE": subckt, "PORTS": " ".join(ports), "EN_OPEN": f"{v_open:g}", "EN_SHUT": f"{v_shut:g}",
              "CLOAD": f"{CLOAD_F:g}"}
    need = ([f"p_l{a}{e}_W" for a in (0, 1) for e in (0, 1)] + [f"x_l{a}{e}_V" for a in (0, 1) for e in (0, 1)]
            + [f"x{c}_{t}_V" for c in ("a", "e0", "e1") for t in ("pre", "mid", "end")]
            + ["tp_rise_s", "tp_fall_s", "ea1_J", "ea2_J", "ee01_J", "ee02_J", "ee11_J", "ee12_J"])
    vals = bench(netlist, subckt, ports, ISO_BENCH, fields, need, "isolation bench", folder)
    # the output levels the function gives: DC states, then each copy before its first edge, between, after
    want = {f"x_l{a}{e}_V": function(a, e) for a in (0, 1) for e in (0, 1)}
    for copy, seq in (("a", [(0, 1), (1, 1), (0, 1)]), ("e0", [(0, 0), (0, 1), (0, 0)]), ("e1", [(1, 0), (1, 1), (1, 0)])):
        want.update({f"x{copy}_{t}_V": function(*ae) for t, ae in zip(("pre", "mid", "end"), seq)})
    wrong = [f"{k} {vals[k]:.3f} V (want {x})" for k, x in want.items()
             if not (vals[k] > 0.9 * VDD if x else vals[k] < 0.1 * VDD)]
    if wrong:
        raise ToolError(f"{subckt}: {output} is not the function's: {', '.join(wrong)}; see {folder}")
    if (function(0, 1), function(1, 1)) != (0, 1):
        raise ToolError(f"{subckt}: the bench wants {output} = {data} with the enable open")
    cv2 = CLOAD_F * VDD ** 2   # drawn from VPWR on the output's rising edge, none on its falling edge
    res = {"tp_rise_s": vals["tp_rise_s"], "tp_fall_s": vals["tp_fall_s"],
           "tpd_s": (vals["tp_rise_s"] + vals["tp_fall_s"]) / 2,
           "ea_rise_J": vals["ea1_J"], "ea_fall_J": vals["ea2_J"], "ea_J": (vals["ea1_J"] + vals["ea2_J"] - cv2) / 2,
           "leak_states_W": {f"A={a} EN={e}": vals[f"p_l{a}{e}_W"] for a in (0, 1) for e in (0, 1)}}
    res["leak_W"] = mean(list(res["leak_states_W"].values()))
    for a in (0, 1):
        switches = function(a, 0) != function(a, 1)
        e_open, e_shut = vals[f"ee{a}1_J"], vals[f"ee{a}2_J"]
        res[f"een{a}_J"] = (e_open + e_shut - (cv2 if switches else 0.0)) / 2
        res[f"een{a}_open_J"], res[f"een{a}_shut_J"], res[f"een{a}_x_switches"] = e_open, e_shut, switches
    return res


def iso_function(cell, inputs, function):
    """(data input, fn) of an isolation cell's kit counterpart: fn(a, en) = its output at data input a with
    the enable open (en = 1) or shut (en = 0), from the kit's function with its enable = !en."""
    kit_en = ISO[cell][1]
    data = [p for p in inputs if p != kit_en]
    if kit_en not in inputs or len(data) != 1:
        raise ToolError(f"{kit_name(cell)}: inputs {inputs}, the isolation bench wants {kit_en} and one data input")
    return data[0], lambda a, en: evaluate(function, {data[0]: a, kit_en: 1 - en})


def iso_goal(ea_ratio, tpd_ratio):
    """The isolation cells' goal: "met", or "missed: " and what misses (E, tpd)."""
    missed = [w for w, bad in (("E", ea_ratio > ISO_E_GOAL), ("tpd", tpd_ratio > ISO_TPD_GOAL)) if bad]
    return "met" if not missed else "missed: " + ", ".join(missed)

