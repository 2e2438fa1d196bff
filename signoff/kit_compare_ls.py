#!/usr/bin/env python3
"""The README's tables of level shifters against the kit's lpflow low-to-high level shifter (its LOWLVPWR is
our VDDL), from one bench (signoff/kit_compare_ls.spice) on both Magic-extracted cells at each VDDL of LS_VDDL:
tt, 25 C, VPWR = VPB = 1.8 V, A edges of 20 ps between 0 and VDDL, 5 fF on X.  Per cell and VDDL:
  - the A -> X delays, 50 % of VDDL to 50 % of VPWR, of X's rise and fall, and their mean (tpd);
  - the energy of X's rising and falling edge drawn from VPWR + VPB (the load's C.V^2, all drawn on the rising
    edge, included) and from VDDL; per transition (the mean of the two edges) from each and in all (E), and
    the internal energy E int = E less half the load's C.V^2 (C.V^2 per pair of edges);
  - what a driver on VDDL spends on A per transition (the charge A's source delivers on A's rising edge
    times VDDL, halved), beside the cell's own;
  - the static power from VPWR + VPB and from VDDL at A = 0 and A = VDDL, and its mean over the two states;
  - the area from both LEFs' SIZE (ours from <build>/cells/<c>/minirail__<c>.lef when it exists);
  - the goal at LS_GOAL_VDDL: E ours/kit <= LS_E_GOAL ("met" or "missed: E"; GAPS.md holds GAPS_LS_ROW
    while it is missed).  The other goal of the level shifters, the lowest VDDL (ours at most half the kit's
    at ss, -40 C, VPWR 1.6 V), is signoff/margin_ls.py's: lowest_vddl_line gives its figures, from the cell's spec.
A node of an extracted netlist that only capacitors touch (Magic's "$ **FLOATING": the kit cell's isolated
n-well) leaves the DC solution singular; the bench runs on a copy of the netlist in its run folder with each
such node tied to VNB through FLOAT_TIE_OHM, which carries no current at DC and none to speak of in 80 ns.

  kit_compare_ls.py NETLIST [--cell CELL] [--build DIR] [--run DIR] [--jobs N]
      One level shifter from NETLIST (its subckt minirail__<cell>: the extracted netlist of make pex, or the
      CDL while there is no layout) against the kit's counterpart, extracted from the kit's GDS (read in
      place) by signoff/pex.sh into <run>/kit/<cell>/; the area ours from <build>'s LEF when it exists.
      Prints the level-shifter tables, writes <run>/ls_figures.json and <run>/ls_table.md, never the README.
      --cell defaults to lsbuf_lh_1, --build to $BUILD (else build), --run to <build>/kit_ls; --jobs (2)
      Magic / ngspice processes at a time.  Exit 0, 2 on a tool error or missing data.
"""
import os
import sys

sys.dont_write_bytecode = True  # no __pycache__ in the repo
HERE = os.path.dirname(os.path.abspath(__file__))
if HERE not in sys.path:
    sys.path.insert(0, HERE)
from kit_compare_common import (CLOAD_F, MISSING, ROOT, SUPPLIES, VDD, ToolError, bench, evaluate, keep,  # noqa: E402
                                kit_name, mean, subckt_ports)

LS_BENCH = os.path.join(HERE, "kit_compare_ls.spice")
# level shifters: (our low supply, the kit's); the data input and the output are of one name on both
LS = {"lsbuf_lh_1": ("VDDL", "LOWLVPWR")}
# ports a level shifter may lack: VPB, where the cell taps its VPWR well itself (ours: the VDDL well cuts it
# off from its neighbour's); its well current is then in VPWR's, and the bench's VPB source drives nothing
LS_OPTIONAL = ("VPB",)
LS_VDDL = (1.2, 0.9)     # the bench's VDDL values (V), in the table's order
LS_GOAL_VDDL = 1.2       # the goal is judged at this VDDL
LS_E_GOAL = 0.25         # energy per transition (VPWR + VPB + VDDL, the load's C.V^2 included), ours / kit's, at most
GAPS_LS_ROW = "energy per transition of the level shifters"   # GAPS.md's row while the goal is missed
FLOAT_TIE_OHM = 1e15     # a capacitor-only node of an extracted netlist, to VNB, for the DC solution
LS_CAPTION = ("Level shifters against the kit's lpflow low-to-high level shifter (its LOWLVPWR = our VDDL), one bench "
              "(signoff/kit_compare_ls.spice) on both Magic-extracted (C) cells, tt, 25 °C, VPWR = VPB = 1.8 V, VDDL "
              "1.2 V and 0.9 V, A edges of 20 ps (0-100 %) between 0 and VDDL, 40 ns apart, 5 fF on X: tpd = A→X delay "
              "from 50 % of VDDL to 50 % of VPWR, mean of X's rise and fall; E VPWR = energy per transition drawn from "
              "VPWR + VPB (mean of X's rising and falling edge, the load's C·V² included: 16.2 fJ, all on the rising "
              "edge; a cell that taps its VPWR well itself, without a VPB pin, draws it all from VPWR); E VDDL = the same from VDDL; E = E VPWR + E VDDL; E int = E less half the load's C·V² (8.1 fJ); "
              "P leak = static power from VPWR + VPB + VDDL, mean of A = 0 and A = VDDL; goal = E ours/kit ≤ 0.25 at "
              "VDDL 1.2 V (GAPS.md holds a row while it is missed). A node of an extracted netlist that only "
              "capacitors touch (the kit cell's isolated n-well) is tied to VNB through 1 PΩ for the DC solution.")
LS_DETAIL_CAPTION = ("Level shifters, each edge (the bench above): the A→X delay of X's rise and fall; the energy "
                     "of X's rising (↑) and falling (↓) edge from VPWR + VPB (the load's 16.2 fJ in the rising "
                     "edge's) and from VDDL; E A drv = what a driver on VDDL spends on A per transition (the charge "
                     "into A on its rising edge times VDDL, halved), not in E; the static power from VPWR + VPB and "
                     "from VDDL at A = 0 and A = VDDL.")
# the other goal, the lowest VDDL, is signoff/margin_ls.py's (another bench: ss, -40 C, VPWR 1.6 V): the line
# below the tables (lowest_vddl_line) gives the figures its --write-spec run wrote into the cell's spec, read by
# margin_ls_judge.stated_figures; tests/checks/margin.py checks them there on every run
LOWEST_VDDL_SPEC = os.path.join(ROOT, "cells", "{cell}", "spec.md")


def lowest_vddl_line(cell):
    """The README's line on one level shifter's lowest VDDL, from the Margins section of its spec.md as
    signoff/margin_ls.py --write-spec wrote it."""
    import margin_iso
    import margin_ls_judge
    spec = LOWEST_VDDL_SPEC.format(cell=cell)
    try:
        s = margin_ls_judge.stated_figures(spec)
    except margin_iso.ToolError as e:
        raise ToolError(str(e))
    goal = margin_ls_judge.KIT_GOAL
    r = s["nominal"] / s["kit"] if s["kit"] else None
    kit = (f"the kit's {s['kit_cell']} {s['kit']:.2f} V on the same sweep, ours/kit {r:.2f} on the nominal sweeps "
           f"(the kit gets no Monte Carlo): goal {'met' if r <= goal else 'missed'}" if r else "the kit's not swept")
    below = (f"{s['below']:.2f} V: " + ("the nominal cell fails there" if s["below_count"] == "nominal fails"
                                        else f"{s['below_count']} flip")) if s["below"] is not None else "–"
    return (f"Lowest VDDL of {cell} (the level shifters' other goal: ours at most {goal:g} of the kit's at ss, −40 °C, "
            f"VPWR 1.6 V; signoff/margin_ls.py, as its --write-spec run states it in the Margins section of "
            f"{os.path.relpath(spec, ROOT)}): {s['nominal']:.2f} V on the nominal sweep in 10 mV steps "
            f"({s['nominal_count']} mismatch samples flip there); {kit}. The library states {s['stated']:.2f} V, the "
            f"lowest step at which the nominal cell and all mismatch samples flip ({s['stated_count']}; {below}).")
# (key, header, format); ratios are ours / kit
LS_COLUMNS = [
    ("key", "cell at VDDL", "{}"),
    ("kit", "kit cell", "{}"),
    ("area_ours", "area ours (µm²)", "{:.3f}"),
    ("area_kit", "area kit (µm²)", "{:.3f}"),
    ("area_ratio", "area ours/kit", "{:.3f}"),
    ("tpd_ours", "tpd ours (ps)", "{:.1f}"),
    ("tpd_kit", "tpd kit (ps)", "{:.1f}"),
    ("tpd_ratio", "tpd ours/kit", "{:.3f}"),
    ("ep_ours", "E VPWR ours (fJ)", "{:.2f}"),
    ("ed_ours", "E VDDL ours (fJ)", "{:.2f}"),
    ("e_ours", "E ours (fJ)", "{:.2f}"),
    ("ep_kit", "E VPWR kit (fJ)", "{:.2f}"),
    ("ed_kit", "E VDDL kit (fJ)", "{:.2f}"),
    ("e_kit", "E kit (fJ)", "{:.2f}"),
    ("e_ratio", "E ours/kit", "{:.3f}"),
    ("ei_ours", "E int ours (fJ)", "{:.2f}"),
    ("ei_kit", "E int kit (fJ)", "{:.2f}"),
    ("ei_ratio", "E int ours/kit", "{:.3f}"),
    ("leak_ours", "P leak ours (pW)", "{:.3f}"),
    ("leak_kit", "P leak kit (pW)", "{:.3f}"),
    ("goal", "goal", "{}"),
]
LS_DETAIL_COLUMNS = [("key", "cell at VDDL", "{}")]
for _side in ("ours", "kit"):
    LS_DETAIL_COLUMNS += [(f"tp_rise_{_side}", f"X rise {_side} (ps)", "{:.1f}"),
                          (f"tp_fall_{_side}", f"X fall {_side} (ps)", "{:.1f}")]
for _side in ("ours", "kit"):
    LS_DETAIL_COLUMNS += [(f"ep_rise_{_side}", f"E VPWR ↑ {_side} (fJ)", "{:.2f}"),
                          (f"ep_fall_{_side}", f"E VPWR ↓ {_side} (fJ)", "{:.2f}"),
                          (f"ed_rise_{_side}", f"E VDDL ↑ {_side} (fJ)", "{:.2f}"),
                          (f"ed_fall_{_side}", f"E VDDL ↓ {_side} (fJ)", "{:.2f}"),
                          (f"ein_{_side}", f"E A drv {_side} (fJ)", "{:.2f}")]
for _side in ("ours", "kit"):
    LS_DETAIL_COLUMNS += [(f"pp0_{_side}", f"P VPWR A=0 {_side} (pW)", "{:.3f}"),
                          (f"pp1_{_side}", f"P VPWR A=1 {_side} (pW)", "{:.3f}"),
                          (f"pd0_{_side}", f"P VDDL A=0 {_side} (pW)", "{:.3f}"),
                          (f"pd1_{_side}", f"P VDDL A=1 {_side} (pW)", "{:.3f}")]
LS_WORDS = ("key", "kit", "goal")   # the left-aligned columns


# ------------------------------------------------------------------------------------------------
# the bench

def vddl_key(v):
    """The figures' key of a VDDL value: "1.2"."""
    return f"{v:g}"


def row_key(cell, v):
    """The first column of a row: "lsbuf_lh_1 at 1.2 V" (its first word is the cell)."""
    return f"{cell} at {vddl_key(float(v))} V"


def ls_data(cell, inputs, output, function):
    """The data input of a level shifter's kit counterpart: one input that X follows (X = A)."""
    if len(inputs) != 1 or evaluate(function, {inputs[0]: 0}) != 0 or evaluate(function, {inputs[0]: 1}) != 1:
        raise ToolError(f"{kit_name(cell)}: inputs {inputs}, {output} = {function!r}; the level-shifter bench "
                        "wants one input that the output follows")
    return inputs[0]


def _nodes(card):
    """(kind, nodes) of one card of a subckt body; kind is its first letter, upper case."""
    tok = card.split("$")[0].split()
    kind = tok[0][0].upper()
    if kind == "X":   # nodes, then the subckt name, then parameters
        plain = [t for t in tok[1:] if "=" not in t]
        return kind, plain[:-1]
    if kind == "M":
        return kind, tok[1:5]
    if kind in "CRLDVIBEFGH":
        return kind, tok[1:3]
    return kind, tok[1:]


def tie_floating(netlist, subckt, folder):
    """(netlist to bench, floating nodes): the nodes of .subckt SUBCKT that only capacitors touch (no device,
    no port) tied to its port VNB through FLOAT_TIE_OHM in a copy written into folder; the netlist itself when
    there is none."""
    sys.path.insert(0, os.path.join(ROOT, "char"))
    import spicebind
    cards = spicebind.read_cards(netlist)
    body, ports, on = [], None, False
    for c in cards:
        tok = c.split()
        if tok[0].lower() == ".subckt" and len(tok) > 1 and tok[1].lower() == subckt.lower():
            on, ports = True, [t for t in tok[2:] if "=" not in t]
            continue
        if on and tok[0].lower() == ".ends":
            break
        if on:
            body.append(c)
    if ports is None:
        raise ToolError(f"no .subckt {subckt} in {netlist}")
    vnb = next((p for p in ports if p.upper() == "VNB"), None)
    held, caps = {p.upper() for p in ports} | {"0", "GND"}, set()
    for c in body:
        kind, nodes = _nodes(c)
        if kind == "C":
            caps.update(nodes)
        else:
            held.update(n.upper() for n in nodes)
    floating = sorted(n for n in caps if n.upper() not in held)
    if not floating:
        return netlist, []
    if vnb is None:
        raise ToolError(f"{subckt}: floating nodes {floating} and no port VNB to tie them to")
    os.makedirs(folder, exist_ok=True)
    out, on, done = [], False, False
    for line in open(netlist).read().split("\n"):
        tok = line.split()
        if tok and tok[0].lower() == ".subckt" and len(tok) > 1 and tok[1].lower() == subckt.lower():
            on = True
        elif on and not done and tok and tok[0].lower() == ".ends":
            out += [f"* kit_compare_ls.py: a node only capacitors touch, tied to {vnb} for the DC solution"]
            out += [f"Rfloat{i} {n} {vnb} {FLOAT_TIE_OHM:g}" for i, n in enumerate(floating)]
            done = True
        out.append(line)
    path = os.path.join(folder, os.path.basename(netlist).rsplit(".", 1)[0] + ".tied.spice")
    open(path, "w").write("\n".join(out))
    return path, floating


def ls_ports(data, output, low):
    """The bench's ports in the deck's order: A X VDDL VPWR VGND VPB VNB."""
    return [data, output, low] + SUPPLIES


def ls_ports_fit(have, data, output, low):
    """(fits, the bench's ports the cell lacks): have must be the bench's ports, less any of LS_OPTIONAL."""
    want = ls_ports(data, output, low)
    up = {p.upper() for p in have}
    absent = tuple(p for p in want if p.upper() not in up)
    fits = len(have) == len(up) and up <= {p.upper() for p in want} and all(p in LS_OPTIONAL for p in absent)
    return fits, absent


def simulate_ls(netlist, subckt, data, output, low, vddl, folder, absent=()):
    """The level-shifter bench at one VDDL: X must follow A (DC at A = 0 and VDDL, and settled before each
    edge of the transient); returns the delays, the energies per edge and the static powers.  absent: the
    bench's ports the cell lacks (LS_OPTIONAL)."""
    ports = ls_ports(data, output, low)
    fields = {"TITLE": subckt, "PORTS": " ".join(ports), "VDDL": f"{vddl:g}", "HALF_VDDL": f"{vddl / 2:g}",
              "CLOAD": f"{CLOAD_F:g}"}
    need = ["pp_l0_W", "pp_l1_W", "pd_l0_W", "pd_l1_W", "x_l0_V", "x_l1_V", "x_pre_V", "x_mid_V", "x_end_V",
            "tp_rise_s", "tp_fall_s", "ep1_J", "ep2_J", "ed1_J", "ed2_J", "qin1_C", "qin2_C"]
    vals = bench(netlist, subckt, ports, LS_BENCH, fields, need, f"level-shifter bench, VDDL {vddl:g} V", folder, absent)
    want = {"x_l0_V": 0, "x_l1_V": 1, "x_pre_V": 0, "x_mid_V": 1, "x_end_V": 0}
    wrong = [f"{k} {vals[k]:.3f} V (want {x})" for k, x in want.items()
             if not (vals[k] > 0.9 * VDD if x else vals[k] < 0.1 * VDD)]
    if wrong:
        raise ToolError(f"{subckt}: {output} does not follow {data} at VDDL {vddl:g} V: {', '.join(wrong)}; see {folder}")
    return {"vddl_V": vddl, "tp_rise_s": vals["tp_rise_s"], "tp_fall_s": vals["tp_fall_s"],
            "ep_rise_J": vals["ep1_J"], "ep_fall_J": vals["ep2_J"], "ed_rise_J": vals["ed1_J"], "ed_fall_J": vals["ed2_J"],
            "qin_rise_C": vals["qin1_C"], "qin_fall_C": vals["qin2_C"],
            "pp0_W": vals["pp_l0_W"], "pp1_W": vals["pp_l1_W"], "pd0_W": vals["pd_l0_W"], "pd1_W": vals["pd_l1_W"]}


def simulate_ls_all(netlist, subckt, data, output, low, folder):
    """{VDDL key: results} at every VDDL of LS_VDDL, one ngspice run after the other, on the netlist with its
    floating nodes tied (tie_floating); the nodes tied and the bench's ports the cell lacks."""
    fits, absent = ls_ports_fit(subckt_ports(netlist, subckt), data, output, low)
    if not fits:
        raise ToolError(f"{subckt}: ports {' '.join(subckt_ports(netlist, subckt))} are not "
                        f"{' '.join(ls_ports(data, output, low))} (less any of {', '.join(LS_OPTIONAL)})")
    bench_netlist, floating = tie_floating(netlist, subckt, folder)
    res = {vddl_key(v): simulate_ls(bench_netlist, subckt, data, output, low, v, os.path.join(folder, vddl_key(v)), absent)
           for v in LS_VDDL}
    return {"per_vddl": res, "floating": floating, "absent": list(absent)}


# ------------------------------------------------------------------------------------------------
# the tables

def ls_goal(e_ratio):
    """The level shifters' energy goal: "met", or "missed: E"."""
    return "met" if e_ratio <= LS_E_GOAL else "missed: E"


def derived(res):
    """Per-VDDL figures of one side's results, in the tables' units (ps, fJ, pW)."""
    v = res["vddl_V"]
    ep = (res["ep_rise_J"] + res["ep_fall_J"]) / 2
    ed = (res["ed_rise_J"] + res["ed_fall_J"]) / 2
    out = {"tpd": (res["tp_rise_s"] + res["tp_fall_s"]) / 2 * 1e12,
           "tp_rise": res["tp_rise_s"] * 1e12, "tp_fall": res["tp_fall_s"] * 1e12,
           "ep": ep * 1e15, "ed": ed * 1e15, "e": (ep + ed) * 1e15,
           "ei": (ep + ed - CLOAD_F * VDD ** 2 / 2) * 1e15,
           "ein": res["qin_rise_C"] * v / 2 * 1e15,
           "leak": mean([res["pp0_W"] + res["pd0_W"], res["pp1_W"] + res["pd1_W"]]) * 1e12}
    for k in ("ep_rise", "ep_fall", "ed_rise", "ed_fall"):
        out[k] = res[f"{k}_J"] * 1e15
    for k in ("pp0", "pp1", "pd0", "pd1"):
        out[k] = res[f"{k}_W"] * 1e12
    return out


def ls_rows(f):
    """[(key, {column key: value})] of one level shifter's figures: one row per VDDL of its results."""
    rows = []
    ours, kit = ((f.get(f"{side}_res") or {}).get("per_vddl", {}) for side in ("ours", "kit"))
    for vk in [vddl_key(v) for v in LS_VDDL]:
        vals = {"key": row_key(f["cell"], vk), "kit": f.get("kit"), "area_ours": f.get("area_ours"),
                "area_kit": f.get("area_kit")}
        for side, res in (("ours", ours.get(vk)), ("kit", kit.get(vk))):
            for k, x in (derived(res) if res else {}).items():
                vals[f"{k}_{side}"] = x
        for key in ("area", "tpd", "e", "ei"):
            a, b = vals.get(f"{key}_ours"), vals.get(f"{key}_kit")
            vals[f"{key}_ratio"] = a / b if a is not None and b else None
        if float(vk) == LS_GOAL_VDDL and vals["e_ratio"] is not None:
            vals["goal"] = ls_goal(vals["e_ratio"])
        rows.append((vals["key"], vals))
    return rows


def format_row(vals, columns):
    return [MISSING if vals.get(k) is None else fmt.format(vals[k]) for k, _, fmt in columns]


def table_lines(rows, columns):
    lines = ["| " + " | ".join(h for _, h, _ in columns) + " |",
             "|" + "|".join("---" if k in LS_WORDS else "---:" for k, _, _ in columns) + "|"]
    return lines + ["| " + " | ".join(format_row(vals, columns)) + " |" for _, vals in rows]


def render_ls(figs):
    """The lines of the level-shifter tables (after a blank line), or [] when no level shifter is among figs."""
    cells = [c for c in sorted(figs) if figs[c].get("ls")]
    if not cells:
        return []
    rows = [r for c in cells for r in ls_rows(figs[c])]
    return (["", LS_CAPTION, ""] + table_lines(rows, LS_COLUMNS) + ["", LS_DETAIL_CAPTION, ""]
            + table_lines(rows, LS_DETAIL_COLUMNS) + [x for c in cells for x in ("", lowest_vddl_line(c))])


def render_ls_kit(figs):
    """The kit's level shifters alone (kit_compare.py --kit-only): the kit's columns of both tables."""
    cells = [c for c in sorted(figs) if figs[c].get("ls")]
    if not cells:
        return []
    rows = [r for c in cells for r in ls_rows(figs[c])]
    lines = []
    for columns in (LS_COLUMNS, LS_DETAIL_COLUMNS):
        cols = [col for col in columns if col[0] in ("key", "kit") or col[0].endswith("_kit")]
        lines += [""] + table_lines(rows, cols)
    return lines


# ------------------------------------------------------------------------------------------------

def main():
    import argparse
    import time
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("netlist", help="our cell's netlist: the extracted one of make pex, or the CDL")
    ap.add_argument("--cell", default="lsbuf_lh_1")
    ap.add_argument("--build", default=None, help="where our LEF is (default $BUILD, else build)")
    ap.add_argument("--run", default=None, help="run folder (default <build>/kit_ls)")
    ap.add_argument("--jobs", type=int, default=2)
    a = ap.parse_args()
    import kit_compare_measure
    try:
        if a.cell not in LS:
            raise ToolError(f"{a.cell} is not a level shifter of LS ({', '.join(LS)})")
        if not os.path.isfile(a.netlist):
            raise ToolError(f"no netlist {a.netlist}")
        build = os.path.join(ROOT, a.build or os.environ.get("BUILD", "build"))
        rundir = os.path.abspath(a.run or os.path.join(build, "kit_ls"))
        os.makedirs(rundir, exist_ok=True)
        t0 = time.time()
        figs = kit_compare_measure.measure([a.cell], build, rundir, max(1, a.jobs),
                                           netlists={a.cell: os.path.abspath(a.netlist)})
        if not figs[a.cell].get("ls"):
            raise ToolError(f"{a.cell}: no bench ({figs[a.cell].get('no_bench')})")
        keep(rundir, "ls_", figs, "\n".join(render_ls(figs)[1:]) + "\n")
        print(f"KIT_COMPARE_LS done: {a.cell} from {a.netlist} in {time.time() - t0:.0f} s; run folder {rundir}")
        return 0
    except (ToolError, OSError, ValueError, KeyError) as e:
        print(f"KIT_COMPARE_LS ERROR: {e}")
        return 2


if __name__ == "__main__":
    sys.exit(main())
