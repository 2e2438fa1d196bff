#!/usr/bin/env python3
"""Independent arc check: every number of a Liberty re-simulated with its own ngspice deck.

  arc_check.py LIBERTY NETLIST_PATTERN RUN_DIR [--cells a,b] [--sim-cache FILE]

NETLIST_PATTERN holds {cell} = the Liberty cell name without its library prefix ("minirail__"),
e.g. 'build/pex/{cell}/minirail__{cell}.pex.spice'; the subckt is bound to our nets by PORT NAME.
Written apart from char/: it shares no deck, no .meas line and no code with characterize.py or
liberty.py (only char/libparse.py, a generic Liberty reader, is imported).  One job per module:
tests/arc_liberty.py reads the Liberty (units, conventions, tables, pin swings, boolean expressions),
tests/arc_plan.py plans a cell's instances and writes its deck, tests/arc_measure.py runs ngspice and
measures the waveforms, this file judges (the gate, the comparisons, the summary).

What is checked, per logic cell (a cell with an output pin that has a `function` and timing groups;
tie cells are below; physical cells with no signal pins are skipped):
  * every timing group (related_pin, timing_sense, optional `when`): the side inputs come from the
    `when` string, else from the output `function` (the first assignment, in pin order, under which
    the output depends on the related pin).  Unateness is found by simulation (related pin rising
    -> output rises = positive_unate, falls = negative_unate; several side assignments with both
    -> non_unate) and compared with timing_sense.
  * cell_rise, cell_fall, rise_transition, fall_transition and the matching internal_power group's
    rise_power / fall_power, each at FIVE table points: the four corners and the middle
    (index (0,0), (0,last), (last,0), (last,last), (mid,mid)).  A table halved, cell_rise swapped
    with cell_fall, or a power table doubled moves every point by a factor far outside tolerance.
  * leakage_power per `when` state (DC operating point; a `when` that leaves inputs free is the
    mean over its states), and cell_leakage_power against the mean of the simulated `when` states.
  * capacitance, rise_capacitance, fall_capacitance of every input pin (input-source charge over
    the rising / falling input edge divided by the pin's swing, at the middle table point).

Tie cells (no input pins, every output a constant function "1" / "0", no timing groups) get one DC
operating point of the unloaded cell, every supply on its own source:
  * each output's level against the rail its function names (function "1": the voltage of its
    related_power_pin, "0": of its related_ground_pin): HI and LO traded, in the Liberty or in the
    netlist, are 1.8 V off;
  * cell_leakage_power (and any leakage_power group) against the power delivered by the supplies.
    The cross-coupled tie has no DC path, so both sides are 0 to within the DC solution's rounding
    (~1e-16 A): the comparison holds the Liberty to under the 1 fW floor; a static power of 0 doubled
    is still 0, so what can be caught is any figure above the floor (a logic cell's 1 pW, the kit
    conb_1's 3.2 nW).

Conventions (those the Liberty header declares; read from the library, not assumed): delay from
input_threshold_pct to output_threshold_pct (50 %), transition between slew_lower/upper thresholds
(20-80 %) divided by slew_derate_from_library, input ramp linear with that threshold-to-threshold
time equal to index x derate; energy = sum over the instance's supply pg_pins (every pg_pin with a
non-zero voltage: VPWR, VPB, and e.g. a level shifter's VDDL) of V x delivered charge, over the edge;
rise_power = E(output rising) - C_load x V(out)^2, fall_power = E(output falling); leakage = sum of
V x I of the same supplies (or only related_pg_pin if the group names one).  Each pin swings to its
related_power_pin's (or input_signal_level's) voltage_map value: a level shifter's A at VDDL, its X at
VPWR, each threshold a share of the pin's own swing, A's capacitance its charge / VDDL.
Internal power per supply (a level shifter): internal_power groups of one arc that each name a
related_pg_pin are compared one by one with that supply's energy, its related_bias_pin's included
(VPWR's group: VPWR + VPB; VDDL's: VDDL), the load's C x V(out)^2 off the rise of the group of the
output's related_power_pin; a supply no group names must draw nothing (a row at the middle point:
`A->X(VDDL:no_group)`); several groups of one arc with no related_pg_pin, or one name twice, is a FAIL
row `internal_power` (OpenSTA would average them).  Rows of such a group carry the supply in the arc:
`A->X(VDDL) rise_power`.  Models: the kit's combined
library (spinit + num_threads=1 in RUN_DIR/.spiceinit, `.lib .../combined/sky130.lib.spice tt`),
.temp and voltages from operating_conditions / nom_* / voltage_map, `.option gmin=1e-18`.

Measurement: one ngspice run per cell; every point is its own instance with its own supply sources.
A transient with time step and max step 1 ps; `wrdata` writes each instance's waveforms at the
simulator's own time points (every step <= 1 ps) and Python finds the threshold crossings (linear
interpolation between points) and integrates the currents (trapezoid).  Leakage: `op`, `print`.

Tolerances (gate: within(kind, lib, sim); |lib - sim| <= max(rel x |sim|, abs)):
  timing       5 % or 2 ps       as asked.  Measured on inv_1: worst 0.002 % (cell_rise (0.01,0.0005)).
  power        3 % or 2e-5 pJ   Measured agreement on inv_1: rise_power <= 0.04 %, fall_power <= 0.7 %
               (0.0016 fJ, at slew 0.01 ns where fall_power is small and the input edge is 17 ps).
               The numbers depend on the time step: the same deck at 0.5 ps / 2 ps moves fall_power
               by up to 1.7 % (0.004 fJ) and rise_power by 0.07 %.  rise_power is a difference of two
               large numbers (E - C V^2; C V^2 is up to 16x the internal energy at 20 fF), so a 0.1 %
               error in the integrated supply charge would show as 1.6 %.  3 % covers both with margin;
               a doubled table is 100 % off.  The 2e-5 pJ (0.02 fJ) floor is for points near zero
               (fall_power is negative and small: input coupling returns charge to VPWR/VPB): it is
               5x the step-size noise above and 1/5.7 of the smallest |fall_power| point of inv_1
               (1.15e-4 pJ), so a doubled fall_power table is still caught.
  leakage      1 % or 1e-9 uW   DC operating point of the same netlist and models; measured agreement
               0.0001 %.  ngspice accepts a Newton solution at reltol 1e-3, so two decks of the same
               circuit may differ by ~0.1 % (seen: a 2-stack nand2's all-off state, 43 fW, moved
               0.07 % between two decks with other instance sets); 1 % is 10x that.  The 1 fW floor
               is 1/74 of the smallest inv_1 state (74 fW).  The smallest state in place of the mean
               is off by x17.
  capacitance  1 % or 1e-5 pF   The input charge over a whole edge is a state function: it does not
               depend on slew or load (spread over the five points 0.02 %) nor on the step (0.5-2 ps:
               0.003 %); measured agreement 0.004 %.  1 % (0.015 fF on a 1.5 fF pin) leaves room for
               a different measuring point / side state; 0.01 fF floor.
  level        1 mV              A tie output's unloaded level against its rail; measured 0 V off
               pre-layout (HI 1.8 V, LO 7.5e-18 V: each device conducts with Vds = 0).  HI or LO
               on the wrong rail is 1800x off; 1 mV is under the drop the cell's own bench allows
               at its 1 uA spec load (20 mV).
Each limit is exclusive: a value just past it (e.g. 5.1 % off) fails, just inside (4.9 %) passes.

Output: one line per comparison
  ARC <cell> <related>-><out> <entry> point=(slew,load) lib=<v> sim=<v> ratio=<lib/sim> PASS|FAIL
(leakage: `<cell> when=<state> leakage point=(dc,-)`; pins: `<cell> <pin> capacitance
point=(slew,load)`; tie cells: `<cell> <pin> level point=(dc,-)` and `<cell> static cell_leakage`),
one `ARC_CELL <cell> PASS|FAIL ...` per cell, then
  ARC_CHECK PASS|FAIL <n> comparisons; worst ratio per entry type: cell_rise 1.0012, ...
--sim-cache FILE keeps the measured values per cell under a hash of the deck, the netlist and this
script; a Liberty whose edit does not change the deck (a table value, timing_sense, a leakage value)
is re-checked in well under a second.  Limits: a pin measured under several side states (several
`when` arcs) is compared with the mean; a non_unate arc's tables are compared at the first
sensitizing side state.

Exit 0 all pass, 1 any comparison failed, 2 tool error (ngspice failed, a value or table missing:
never a pass on missing data).  Units: ns, pF, uW (leakage), pJ (internal energy), V.
"""
import argparse
import json
import math
import os
import re
import sys
import time

sys.dont_write_bytecode = True  # no __pycache__ in the repo
HERE = os.path.dirname(os.path.abspath(__file__))
if HERE not in sys.path:   # the modules below sit beside this file (a test runner may import it from elsewhere)
    sys.path.insert(0, HERE)
from arc_liberty import TABLES_P, TABLES_T, Lib, ToolError, ev, parse_bool, short  # noqa: E402
from arc_plan import Cell, TieCell, is_tie  # noqa: E402
from arc_measure import simulate  # noqa: E402

# ------------------------------------------------------------------------------------------------
# the gate

TOL = {  # kind: (relative, absolute in ns / pJ / uW / pF)
    "timing": (0.05, 0.002),
    "power": (0.03, 2e-5),
    "leakage": (0.01, 1e-9),
    "capacitance": (0.01, 1e-5),
    "level": (0.0, 1e-3),
}
KIND = {"cell_rise": "timing", "cell_fall": "timing", "rise_transition": "timing",
        "fall_transition": "timing", "rise_power": "power", "fall_power": "power",
        "leakage": "leakage", "cell_leakage": "leakage", "capacitance": "capacitance",
        "rise_capacitance": "capacitance", "fall_capacitance": "capacitance", "level": "level"}
SUMMARY = ["cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power",
           "fall_power", "leakage", "cell_leakage", "capacitance", "level"]  # *_capacitance -> capacitance


def within(kind, lib_value, sim_value):
    """True when the Liberty value agrees with the simulated one (units ns/pJ/uW/pF)."""
    rel, ab = TOL[kind]
    if not (isinstance(lib_value, (int, float)) and isinstance(sim_value, (int, float))):
        return False
    if not (math.isfinite(lib_value) and math.isfinite(sim_value)):
        return False
    return abs(lib_value - sim_value) <= max(rel * abs(sim_value), ab)


# ------------------------------------------------------------------------------------------------
# comparing

def compare_tie(cell, sim):
    """A tie cell: each output's level against its rail, the supplies' power against the leakage figures."""
    rows = []
    for o, (one, rail) in cell.want.items():
        v = sim["out"][o]
        rows.append(("level", o, "(dc,-)", rail, v, within("level", rail, v)))
    total = sum(sim["p"].values())
    for lg in cell.leaks:
        v = sim["p"][lg["pg"]] if lg["pg"] else total
        rows.append(("leakage", "when=(none)", "(dc,-)", lg["lib"], v, within("leakage", lg["lib"], v)))
    rows.append(("cell_leakage", "static", "(dc,-)", cell.cell_leak, total, within("leakage", cell.cell_leak, total)))
    return rows


def compare(cell, sim):
    if isinstance(cell, TieCell):
        return compare_tie(cell, sim)
    rows = []  # (entry, obj, point, lib, sim, ok)
    inst = sim["inst"]

    def add(entry, obj, point, lv, sv, ok=None):
        rows.append((entry, obj, point, lv, sv, within(KIND[entry], lv, sv) if ok is None else ok))

    for a in cell.arcs:
        obj = f"{a['rel']}->{a['out']}"
        if not a["cands"]:
            rows.append(("timing_sense", obj, "(-,-)", a["sense"], "unsensitizable", False))
            continue
        def sense_of(k):
            e = inst[k]["edges"]
            if e[0]["out"] is None or e[1]["out"] is None or e[0]["out"] == e[1]["out"]:
                return "none"
            return "positive_unate" if e[0]["out"] == "rise" else "negative_unate"

        ks = sorted(set(a["points"].values()))
        at_points = {sense_of(k) for k in ks}        # one side state: must be one sense
        senses = at_points | {sense_of(k) for k in a["sense_inst"]}
        mixed = len(at_points) > 1
        if "none" in senses:
            got = "output_did_not_switch"
        elif mixed:
            got = "sense_changes_with_slew_or_load"
        elif len(senses) == 2:
            got = "non_unate"
        else:
            got = next(iter(senses))
        s0, c0, _ = a["tables"]["cell_rise"]
        pt0 = f"({s0[0]:g},{c0[0]:g})"
        rows.append(("timing_sense", obj, pt0, a["sense"], got, got == a["sense"]))
        if got not in ("positive_unate", "negative_unate", "non_unate"):
            continue
        if a["ambiguous"]:
            rows.append(("internal_power", obj, pt0, f"{len(a['ambiguous'])} groups, related_pg_pin {a['ambiguous']}",
                         "one group, or one per supply", False))
        # the supplies each internal_power group stands for: its related_pg_pin and that pin's bias pin
        # (VPWR: VPWR + VPB), or (no related_pg_pin) all of them
        covers = {pg: {pg, cell.bias.get(pg)} & set(cell.supplies) for pg in a["pg_groups"]}
        order = TABLES_T + TABLES_P
        for (t, i, j), k in sorted(a["points"].items(), key=lambda x: (order.index(x[0][0].split("@")[0]), x[0])):
            s, c, vals = a["tables"][t]
            base, pg = (t.split("@") + [None])[:2]
            edge = base.split("_")[1] if base.startswith("cell_") else base.split("_")[0]
            tobj = obj + (f"({pg})" if pg else "")
            ed = [e for e in inst[k]["edges"] if e["out"] == edge]
            if len(ed) != 1:
                rows.append((base, tobj, f"({s[i]:g},{c[j]:g})", vals[i][j], float("nan"), False))
                continue
            ed = ed[0]
            if base.startswith("cell_"):
                v = ed["delay"]
            elif base.endswith("_transition"):
                v = ed["transition"]
            else:
                v = sum(e for sup, e in ed["energy"].items() if pg is None or sup in covers[pg])
                if edge == "rise" and (pg is None or pg == cell.out_pg.get(a["out"])):
                    v -= c[j] * cell.vout[a["out"]] ** 2  # pF * V^2 = pJ: the load hangs on the output's supply
            add(base, tobj, f"({s[i]:g},{c[j]:g})", vals[i][j], v)
        # with per-supply groups, a supply no group stands for must draw nothing (at the middle point)
        left = [sup for sup in cell.supplies if covers and not any(sup in x for x in covers.values())]
        if left:
            s, c, _ = a["tables"]["cell_rise"]
            k = a["points"][("cell_rise", len(s) // 2, len(c) // 2)]
            for ed in (e for e in inst[k]["edges"] if e["out"]):
                add(f"{ed['out']}_power", f"{obj}({'+'.join(left)}:no_group)", f"({s[len(s) // 2]:g},{c[len(c) // 2]:g})",
                    0.0, sum(ed["energy"][sup] for sup in left))
    for q, cp in cell.caps.items():
        x = cell.inst[cp["inst"][0]]
        pt = f"({x['slew']:g},{x['load']:g})"
        rise = [inst[k]["edges"][0]["cin"] for k in cp["inst"]]
        fall = [inst[k]["edges"][1]["cin"] for k in cp["inst"]]
        r, f = sum(rise) / len(rise), sum(fall) / len(fall)
        add("rise_capacitance", q, pt, cp["lib"]["rise_capacitance"], r)
        add("fall_capacitance", q, pt, cp["lib"]["fall_capacitance"], f)
        add("capacitance", q, pt, cp["lib"]["capacitance"], (r + f) / 2)
    leak = sim["leak"]
    # the DC states must give the function's output (the leakage would be of a wrong state)
    for op in cell.outputs:
        o = op.args[0]
        if "function" not in op.attrs:
            continue
        fn = parse_bool(op.attrs["function"])
        for n, st in enumerate(cell.leak):
            want = ev(fn, dict(zip(cell.in_names, st)))
            v = leak[n]["out"][o]
            Vo = cell.vout[o]
            if (v > 0.9 * Vo) != want or (v < 0.1 * Vo) == want:
                stn = "&".join(q if b else "!" + q for q, b in zip(cell.in_names, st))
                rows.append(("function", f"when={stn}", "(dc,-)", int(want), v, False))

    def pw(n, pg):
        return leak[n]["p"][pg] if pg else sum(leak[n]["p"].values())

    states = []
    for lg in cell.leaks:
        v = sum(pw(n, lg["pg"]) for n in lg["dc"]) / len(lg["dc"])
        w = re.sub(r"\s+", "", lg["when"]) if lg["when"] else "(none)"
        add("leakage", f"when={w}", "(dc,-)", lg["lib"], v)
        if lg["when"] is not None and lg["pg"] is None:
            states.append(v)
    if not states:
        states = [pw(n, None) for n in cell.all_dc]
    add("cell_leakage", "mean", "(dc,-)", cell.cell_leak, sum(states) / len(states))
    return rows


def ratio(lv, sv):
    try:
        return lv / sv
    except (ZeroDivisionError, TypeError):
        return float("inf")


def worst(rows):
    """The worst lib/sim ratio per entry type present.  For a type with an absolute limit only (level),
    or where the simulated value lies under the type's absolute floor (a tie cell's static power), a
    ratio means nothing: the worst |lib - sim| there is given as a share of the floor, after the ratio
    when the type has both kinds of rows."""
    ratios, floors = {}, {}
    for entry, _, _, lv, sv, _ in rows:
        if entry not in KIND:
            continue
        key = "capacitance" if entry.endswith("capacitance") else entry
        rel, ab = TOL[KIND[entry]]
        if isinstance(lv, float) and isinstance(sv, float) and (abs(sv) < ab or rel == 0):
            d = abs(lv - sv)
            bad = d / ab if math.isfinite(d) else float("inf")
            if key not in floors or bad > floors[key][0]:
                floors[key] = (bad, f"|lib-sim| {d:.3g} ({d / ab:.3g} of the floor {ab:g})")
        else:
            r = ratio(lv, sv)
            bad = abs(math.log(r)) if r > 0 and math.isfinite(r) else float("inf")
            if key not in ratios or bad > ratios[key][0]:
                ratios[key] = (bad, f"{r:.6g}")
    out = []
    for k in SUMMARY:
        if k in ratios and k in floors:
            out.append(f"{k} {ratios[k][1]}; under the floor {floors[k][1]}")
        elif k in ratios or k in floors:
            out.append(f"{k} {(ratios.get(k) or floors[k])[1]}")
    return ", ".join(out)


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("liberty")
    ap.add_argument("pattern")
    ap.add_argument("run")
    ap.add_argument("--cells", default="")
    ap.add_argument("--sim-cache", default="", help="JSON of simulated values, reused when the deck is unchanged")
    ap.add_argument("--corner", default="tt")
    a = ap.parse_args()
    if "{cell}" not in a.pattern:
        print("ARC_CHECK ERROR netlist pattern lacks {cell}")
        return 2
    pdk = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"))
    models = os.path.join(pdk, "libs.tech", "combined", "sky130.lib.spice")
    t0 = time.time()
    cache = None
    if a.sim_cache:
        cache = json.load(open(a.sim_cache)) if os.path.isfile(a.sim_cache) else {}
    try:
        if not os.path.isfile(models) or not re.search(rf"(?m)^\.lib {re.escape(a.corner)}\s*$", open(models).read()):
            raise ToolError(f"no section {a.corner} in {models}")
        lib = Lib(a.liberty)
        logic, skipped = [], []
        for g in lib.cells:
            has = any(p.attrs.get("function") and p.find("timing") for p in g.find("pin"))
            (logic if has or is_tie(g) else skipped).append(g)
        for g in skipped:
            sig = g.find("pin")
            print(f"ARC_SKIP {g.args[0]}: " + ("no signal pins (physical cell)" if not sig
                                                else "signal pins but no function with timing, not a tie cell"))
        if a.cells:
            want = [x.strip() for x in a.cells.split(",") if x.strip()]
            names = {g.args[0]: g for g in logic}
            sel = []
            for w in want:
                g = names.get(w) or next((g for g in logic if short(g.args[0]) == w), None)
                if g is None:
                    raise ToolError(f"cell {w} is not a logic cell of {a.liberty}")
                sel.append(g)
            logic = sel
        if not logic:
            raise ToolError("no logic cell to check")
        n_all, fails, all_rows = 0, 0, []
        for g in logic:
            net = a.pattern.replace("{cell}", short(g.args[0]))
            cell = TieCell(lib, g, net) if is_tie(g) else Cell(lib, g, net)
            sim = simulate(cell, os.path.join(os.path.abspath(a.run), short(g.args[0])), models, a.corner, cache)
            rows = compare(cell, sim)
            nf = 0
            for entry, obj, pt, lv, sv, ok in rows:
                nf += not ok
                r = ratio(lv, sv) if isinstance(lv, float) and isinstance(sv, float) else "-"
                fmt = lambda x: f"{x:.6g}" if isinstance(x, float) else str(x)  # noqa: E731
                print(f"ARC {short(cell.name)} {obj} {entry} point={pt} lib={fmt(lv)} sim={fmt(sv)} "
                      f"ratio={fmt(r)} {'PASS' if ok else 'FAIL'}")
            print(f"ARC_CELL {short(cell.name)} {'FAIL' if nf else 'PASS'} {len(rows)} comparisons, {nf} failed; "
                  f"worst ratio per entry type: {worst(rows)}")
            n_all += len(rows)
            fails += nf
            all_rows += rows
    except ToolError as e:
        print(f"ARC_CHECK ERROR {e}")
        return 2
    finally:
        if cache is not None:
            tmp = a.sim_cache + f".tmp{os.getpid()}"
            json.dump(cache, open(tmp, "w"))
            os.replace(tmp, a.sim_cache)
    print(f"ARC_CHECK {'FAIL' if fails else 'PASS'} {n_all} comparisons"
          f"{f' ({fails} failed)' if fails else ''}; worst ratio per entry type: {worst(all_rows)}"
          f"; {time.time() - t0:.1f} s")
    return 1 if fails else 0


if __name__ == "__main__":
    sys.exit(main())
