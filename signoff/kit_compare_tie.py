"""The README's table of tie cells (constant outputs, no delay or switching energy) against the kit's tie cell,
from signoff/kit_compare_tie.spice: the static power unloaded (VPWR + VPB; under 1 fW shown as 0) and the
HI drop / LO rise with 1 uA drawn from HI and pushed into LO at once.
"""
import os
import sys

sys.dont_write_bytecode = True  # no __pycache__ in the repo
from kit_compare_common import HERE, SUPPLIES, VDD, ToolError, bench  # noqa: E402

TIE_BENCH = os.path.join(HERE, "kit_compare_tie.spice")
STATIC_RES_W = 1e-15   # a static power under 1 fW is below the DC solution's resolution: shown as 0
                       # (char/characterize.py writes the Liberty's by the same rule)
TIE_LOAD_A = 1e-6      # the DC load of the tie table (cells/tie_1/spec.md)
TIE_CAPTION = ("Tie cells (constant outputs): no delay or switching energy, so the table above leaves those "
               "columns empty; here against the kit's tie cell, both Magic-extracted (C) by signoff/pex.sh, tt, 25 °C, "
               "1.8 V, DC: P static = (VPWR + VPB current) · 1.8 V with the outputs unloaded, under 1 fW (the DC "
               "solution's resolution) shown as 0; HI drop and LO rise with HI sourcing and LO sinking 1 µA at once.")
TIE_COLUMNS = [
    ("cell", "cell", "{}"),
    ("kit", "kit cell", "{}"),
    ("area_ours", "area ours (µm²)", "{:.3f}"),
    ("area_kit", "area kit (µm²)", "{:.3f}"),
    ("area_ratio", "area ours/kit", "{:.3f}"),
    ("pstatic_ours", "P static ours (fW)", "{:.2f}"),
    ("pstatic_kit", "P static kit (fW)", "{:.2f}"),
    ("hi_drop_ours", "HI drop ours (mV)", "{:.3f}"),
    ("hi_drop_kit", "HI drop kit (mV)", "{:.3f}"),
    ("lo_rise_ours", "LO rise ours (mV)", "{:.3f}"),
    ("lo_rise_kit", "LO rise kit (mV)", "{:.3f}"),
]



def simulate_tie(netlist, subckt, outputs, folder):
    """The tie bench (signoff/kit_compare_tie.spice): static power unloaded, HI drop and LO rise at 1 uA."""
    ports = outputs + SUPPLIES
    vals = bench(netlist, subckt, ports, TIE_BENCH, {"TITLE": subckt, "PORTS": " ".join(ports), "LOAD": f"{TIE_LOAD_A:g}"},
                 ["hi_V", "lo_V", "pstatic_W", "hi_load_V", "lo_load_V"], "tie bench", folder)
    # the constants, unloaded (the function of a tie cell)
    if not (vals["hi_V"] > 0.9 * VDD and vals["lo_V"] < 0.1 * VDD):
        raise ToolError(f"{subckt}: HI {vals['hi_V']:.3f} V, LO {vals['lo_V']:.3f} V unloaded, not 1 and 0; see {folder}")
    p_static = vals["pstatic_W"] if abs(vals["pstatic_W"]) >= STATIC_RES_W else 0.0
    return {"pstatic_W": p_static, "pstatic_W_measured": vals["pstatic_W"],
            "hi_drop_V": VDD - vals["hi_load_V"], "lo_rise_V": vals["lo_load_V"]}

