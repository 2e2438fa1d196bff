"""The judging of signoff/margin_ls.py (margin tests of a low-to-high level shifter): the figures of a run's
results.json, the limits its spec states (the tables of the "## Margins" section), the verdicts, the spec section
--write-spec writes, and the figures that section states (stated_figures: the README's line on the lowest VDDL,
signoff/kit_compare_ls.py).  margin_ls_sim.py makes the figures; margin_ls.py runs it all.
"""
import math
import os
import re
import sys

sys.dont_write_bytecode = True
HERE = os.path.dirname(os.path.abspath(__file__))
if HERE not in sys.path:
    sys.path.insert(0, HERE)
from margin_iso_judge import ToolError, corner_key, round_up  # noqa: E402
from margin_ls_sim import (E, EDGE, HOLD_LIMIT, KIT_CELL, ROOT, S_STOP, SECTIONS, T_R0, T_R1, T_S0, T_S1,  # noqa: E402
                           VDDL)

MC_KEY = corner_key("ss", -40)      # the mismatch samples' corner (section ss_mm), and the kit's goal's
STATED = "stated lowest VDDL (V)"
LIMITS = ("limit (V)", "bound (pA)", "VDDL bound (pA)", STATED)
KIT_GOAL = 0.5                      # ours at most half the kit's lowest VDDL (nominal sweeps)


def sample_ok(s, vpwr):
    return s["r1"] >= 0.9 * vpwr and s["f1"] <= 0.1 * vpwr and s["r2"] >= 0.9 * vpwr


def lowest(steps, vpwr):
    """(lowest passing VDDL or None, first failing VDDL or None, the step at the lowest) of a sweep."""
    best = None
    for s in steps:
        if not sample_ok(s, vpwr):
            return (best["vddl"] if best else None), s["vddl"], best
        best = s
    return (best["vddl"] if best else None), None, best


def same(a, b):
    return a is not None and b is not None and abs(a - b) < 1e-6


def ns(t, e):
    return round((t - e - EDGE / 2) * 1e9, 2) if t > 0 else None


def sweep_fig(steps, vpwr):
    v, bad, s = lowest(steps, vpwr)
    return dict(lowest=v, fail=bad, tf=ns(s["tf"], E[1]) if s else None, tr=ns(s["tr"], E[2]) if s else None)


def mc_run_fig(run, vpwr):
    """One VDDL's samples: how many flip both ways, which fail and how, the slowest passing edges."""
    ss = run["samples"]
    ok = [s for s in ss if sample_ok(s, vpwr)]
    return dict(vddl=run["vddl"], n=len(ss), passed=len(ok), failed=sorted(s["k"] for s in ss if s not in ok),
                no_rise=sum(1 for s in ss if min(s["r1"], s["r2"]) < 0.9 * vpwr),
                no_fall=sum(1 for s in ss if s["f1"] > 0.1 * vpwr),
                tf=max((ns(s["tf"], E[1]) for s in ok), default=None), tr=max((ns(s["tr"], E[2]) for s in ok), default=None))


def figures(res):
    """sweeps {key: lowest, fail, tf, tr (ns)}, kit, mc (runs per VDDL), static: one row per corner (currents in A)."""
    f = dict(sweeps={k: dict(sw, **sweep_fig(sw["steps"], sw["vpwr"])) for k, sw in res["sweeps"].items()},
             kit=sweep_fig(res["kit"]["steps"], SECTIONS["ss"]) if res.get("kit") else None, mc=None, static=[])
    if res.get("mc"):
        m = res["mc"]
        f["mc"] = dict(mode=m["mode"], n=m["n"], found=m.get("found"), searched=m.get("searched", []),
                       runs=sorted((mc_run_fig(r, m["vpwr"]) for r in m["runs"]), key=lambda r: r["vddl"]))
    for sec, temps in res["static"].items():
        v = SECTIONS[sec]
        for t, r in temps.items():
            st = (("dl", "A = 0, DC"), ("dh", "A = 1, DC"), ("tl", "A = 0, end"), ("th", "A = 1, end"))
            ramp = {"slow ramp, X = 0: max": r["sl"]["imax"], "slow ramp, X = 1: max": r["sh"]["imax"],
                    "fast ramp, X = 0: end": r["rl"]["pwr"], "fast ramp, X = 1: end": r["rh"]["pwr"]}
            hold = {f"{w} ramp, X = {x}": ((r[c]["xmax"] / v if x == 0 else (v - r[c]["xmin"]) / v), r[c]["x"])
                    for c, w, x in (("rl", "fast", 0), ("rh", "fast", 1), ("sl", "slow", 0), ("sh", "slow", 1))}
            f["static"].append(dict(
                key=corner_key(sec, int(t)), vpwr=v, pwr={w: r[c]["pwr"] for c, w in st}, vddl={w: r[c]["vddl"] for c, w in st},
                ramp=ramp, hold=hold, wrong=[f"{w}: X = {r[c]['x']:.3g} V" for c, w in st
                                             if (r[c]["x"] < 0.9 * v if c[1] == "h" else r[c]["x"] > 0.1 * v)]))
    return f


def mc_at(f, v):
    return next((r for r in f["mc"]["runs"] if same(r["vddl"], v)), None) if f.get("mc") and v is not None else None


def nominal_at(f, v):
    """True / False: the nominal cell flips at VDDL v on the sweep at ss -40 C (every step from VPWR down to the
    lowest passes; the first failing step fails); None: below the first failing step (not run) or no sweep."""
    s = f["sweeps"].get(MC_KEY)
    if not s or v is None:
        return None
    if s["lowest"] is not None and v >= s["lowest"] - 1e-6:
        return True
    return False if same(v, s["fail"]) else None


def mismatch(f, stated, step, n_want):
    """(ok, what): at the stated lowest VDDL the nominal cell and all n_want samples flip; 10 mV (step) below it
    fewer than n_want flip, or the nominal cell fails there."""
    if stated is None:
        return False, "no stated lowest VDDL"
    at, below = mc_at(f, stated), round(stated - step, 6)
    run_b, nom, nom_b = mc_at(f, below), nominal_at(f, stated), nominal_at(f, below)
    why = []
    if at is None:
        why.append(f"no samples run at {stated:g} V")
    elif not at["passed"] == at["n"] == n_want:
        why.append(f"{at['passed']} of {at['n']} flip at {stated:g} V (want all {n_want})")
    if not nom:
        why.append(f"the nominal cell does not flip at {stated:g} V (its lowest {f['sweeps'].get(MC_KEY, {}).get('lowest')} V)")
    if nom_b is False:
        b_text = f"{below:g} V: the nominal cell fails there"
    elif run_b is None:
        b_text = f"{below:g} V: no samples run"
        why.append(f"nothing shows {stated:g} V is the lowest (no samples at {below:g} V, the nominal cell passes there)")
    else:
        b_text = f"{below:g} V: {run_b['passed']} of {run_b['n']} flip"
        if run_b["passed"] >= n_want:
            why.append(f"all {run_b['passed']} flip at {below:g} V too: {stated:g} V is not the lowest")
    a_text = f"{at['passed']} of {at['n']}" if at else "no"
    return not why, (f"at the stated lowest VDDL {stated:g} V {a_text} samples flip both ways within 50 ns, the nominal "
                     f"cell {'too' if nom else 'NOT'}; 10 mV below, at {b_text}" + (f"; {'; '.join(why)}" if why else ""))


def section_tables(spec):
    """[(header cells, [row cells])] of the tables of spec's "## Margins" section."""
    if not os.path.isfile(spec):
        raise ToolError(f"no spec {spec} (it states the limits)")
    m = re.search(r"^## Margins[ \t]*\n(.*?)(?=^## |\Z)", open(spec).read(), re.M | re.S)
    if not m:
        raise ToolError(f"{spec}: no '## Margins' section (it states the limits)")
    out, head = [], None
    for ln in m[1].splitlines():
        if not ln.strip().startswith("|"):
            head = None
            continue
        cells = [x.strip() for x in ln.strip().strip("|").split("|")]
        if head is None:
            head = cells
            out.append((cells, []))
        elif not all(re.match(r"^:?-+:?$", x) for x in cells):
            out[-1][1].append(cells)
    return out


def corner_of(cell):
    k = re.match(r"^(\w+),\s*(-?\d+)\s*°C$", cell)
    return corner_key(k[1], int(k[2])) if k else None


def spec_tables(spec):
    """{column header: {"ss, -40 °C": value}} of the limit columns of the tables of spec's "## Margins"."""
    out = {}
    for head, rows in section_tables(spec):
        for cells in rows:
            key = corner_of(cells[0])
            if not key or len(cells) != len(head):
                continue
            for h, x in zip(head, cells):
                if h in LIMITS:
                    try:
                        out.setdefault(h, {})[key] = float(x)
                    except ValueError:
                        raise ToolError(f"{spec}: '{h}' of {cells[0]} is '{x}', not a number")
    return out


def limits_for(res, tables, spec, over):
    keys = [corner_key(s, int(t)) for s, ts in res["static"].items() for t in ts]
    mc = [MC_KEY] if res.get("mc") and res["mc"]["mode"] != "look" else []
    out = {}
    for h, want in zip(LIMITS, (list(res["sweeps"]), keys, keys, mc)):
        out[h] = dict(tables.get(h, {}), **over.get(h, {}))
        miss = [k for k in want if k not in out[h]]
        if miss:
            raise ToolError(f"{spec}: its '## Margins' tables state no '{h}' for {', '.join(miss[:3])}"
                            + (f" and {len(miss) - 3} more corners" if len(miss) > 3 else ""))
    return out


def new_limits(res):
    f = figures(res)
    return {"limit (V)": {k: round(math.ceil(round(s["lowest"] / 0.05, 6)) * 0.05, 2) for k, s in f["sweeps"].items()
                          if s["lowest"]},
            "bound (pA)": {r["key"]: round_up(1.5 * max(r["pwr"].values()) * 1e12) for r in f["static"]},
            "VDDL bound (pA)": {r["key"]: round_up(1.5 * max(r["vddl"].values()) * 1e12) for r in f["static"]},
            STATED: {MC_KEY: f["mc"]["found"]} if f["mc"] and f["mc"]["found"] is not None else {}}


def pa(x):
    return f"{x * 1e12:.3g}"


def kit_ratio(f):
    ours, kit = f["sweeps"].get(MC_KEY, {}).get("lowest"), (f["kit"] or {}).get("lowest")
    return ours, kit, (round(ours / kit, 3) if ours and kit else None)


def evaluate(res, lim, hold_limit):
    """(ok, lines)."""
    f, cell, L, ver = figures(res), res["cell"], [], {}
    if f["sweeps"]:
        lv, bad = lim["limit (V)"], []
        for k, s in f["sweeps"].items():
            L.append(f"MARGIN_LS {cell} sweep {k} {s['vpwr']:.2f} V: lowest VDDL {s['lowest']} V (first failing step "
                     f"{s['fail']} V, limit {lv[k]:g} V); at it X falls in {s['tf']} ns, rises in {s['tr']} ns")
            if s["lowest"] is None or s["lowest"] > lv[k] + 1e-9:
                bad.append(f"{k} {s['lowest']} V > {lv[k]:g} V")
        w = max(f["sweeps"], key=lambda k: (f["sweeps"][k]["lowest"] or 9) - lv[k])
        ver["LOWEST"] = (not bad, f"{len(f['sweeps'])} corners, step {res['step']:g} V; nearest its limit {w} "
                         f"{f['sweeps'][w]['lowest']} V of {lv[w]:g} V" + (f"; over: {'; '.join(bad)}" if bad else ""))
    if f["mc"]:
        m = f["mc"]
        for r in m["runs"]:
            L.append(f"MARGIN_LS {cell} mismatch {MC_KEY} 1.60 V, VDDL {r['vddl']:g} V: {r['passed']} of {r['n']} samples "
                     f"flip both ways ({r['no_fall']} fail to fall, {r['no_rise']} to rise); slowest passing: fall "
                     f"{r['tf']} ns, rise {r['tr']} ns" + (f"; failing {r['failed'][:10]}{'...' * (len(r['failed']) > 10)}"
                                                          if r["failed"] else ""))
        seeds = f"ss_mm, -40 C, VPWR 1.60 V, seeds {res['seed']}..{res['seed'] + res['mc_runs'] - 1}"
        if m["mode"] == "look":
            at = ", ".join(f"{r['vddl']:g}" for r in m["runs"])
            ver["MISMATCH"] = (False, f"{seeds}: a look at VDDL {at} V (--mc-vddl), never a pass")
        else:
            ok, text = mismatch(f, lim[STATED][MC_KEY], res["step"], res["samples"])
            ver["MISMATCH"] = (ok, f"{text} ({seeds}" + (", found by stepping up from the nominal lowest VDDL "
                                                        + ", ".join(f"{v:g}" for v in m["searched"]) + " V"
                                                        if m["mode"] == "search" else "") + ")")
    if f["static"]:
        sbad, cbad, hbad = [], [], []
        for r in f["static"]:
            k, b, bd = r["key"], lim["bound (pA)"][r["key"]] * 1e-12, lim["VDDL bound (pA)"][r["key"]] * 1e-12
            over = [f"VPWR {w} {pa(x)} pA" for w, x in r["pwr"].items() if not x <= b]
            over += [f"VDDL {w} {pa(x)} pA" for w, x in r["vddl"].items() if not x <= bd]
            if over or r["wrong"]:
                sbad.append(f"{k} " + ", ".join(over + r["wrong"]) + f" (bounds {b * 1e12:g} / {bd * 1e12:g} pA)")
            over = [f"{w} {pa(x)} pA" for w, x in r["ramp"].items() if not x <= b]
            if over:
                cbad.append(f"{k} " + ", ".join(over) + f" (bound {b * 1e12:g} pA)")
            over = [f"{w} moved {100 * e:.3g} %, ends {x:.3f} V" for w, (e, x) in r["hold"].items() if not e <= hold_limit]
            if over:
                hbad.append(f"{k} " + ", ".join(over))
            L.append(f"MARGIN_LS {cell} {k} {r['vpwr']:.2f} V: VPWR+VPB " + ", ".join(f"{w} {pa(x)}" for w, x in r["pwr"].items())
                     + f" pA (bound {b * 1e12:g}); VDDL " + ", ".join(f"{w} {pa(x)}" for w, x in r["vddl"].items())
                     + f" pA (bound {bd * 1e12:g}); VDDL to 0: " + ", ".join(f"{w} {pa(x)}" for w, x in r["ramp"].items())
                     + " pA; X " + ", ".join(f"{w} moved {100 * e:.3g} %, ends {x:.3f} V" for w, (e, x) in r["hold"].items()))
        ratio = lambda r, what: max(x / (lim["bound (pA)"][r["key"]] * 1e-12) for x in r[what].values())  # noqa: E731
        w = max(f["static"], key=lambda r: ratio(r, "pwr"))
        ver["STATIC"] = (not sbad, f"{len(f['static'])} corners, VDDL {VDDL} V; highest VPWR+VPB figure against its bound "
                         f"{ratio(w, 'pwr'):.3g} ({w['key']})" + (f"; over: {'; '.join(sbad)}" if sbad else ""))
        ramp = f"VDDL 1.2 V -> 0 in {(T_R1 - T_R0) * 1e6:g} us and in {(T_S1 - T_S0) * 1e3:g} ms, held at 0 to {S_STOP:g} s"
        he = max(max(e for e, _ in r["hold"].values()) for r in f["static"])
        ver["HOLD"] = (not hbad, f"{ramp}: worst move of X {100 * he:.3g} % of VPWR (limit {100 * hold_limit:g} %)"
                       + (f"; over: {'; '.join(hbad)}" if hbad else ""))
        w = max(f["static"], key=lambda r: ratio(r, "ramp"))
        ver["CROWBAR"] = (not cbad, f"{ramp}: highest VPWR+VPB figure against its bound {ratio(w, 'ramp'):.3g} ({w['key']})"
                          + (f"; over: {'; '.join(cbad)}" if cbad else ""))
    head = cell + (f" (floating gates: {', '.join(res['floating'])})" if res.get("floating") else "")
    L += [f"MARGIN_LS {w} {'PASS' if ok else 'FAIL'} {head}: {text}" for w, (ok, text) in ver.items()]
    if f["kit"]:
        ours, kit, r = kit_ratio(f)
        L.append(f"MARGIN_LS KIT {KIT_CELL} lowest VDDL at ss -40 C 1.60 V (nominal sweeps): {kit} V (first failing "
                 f"{f['kit']['fail']} V); ours {ours} V, ours/kit {r}; goal ours/kit <= {KIT_GOAL}: "
                 f"{'met' if r and r <= KIT_GOAL else 'missed'}")
    ok = all(v[0] for v in ver.values())
    L.append(f"MARGIN_LS {'PASS' if ok else 'FAIL'} {cell}" + ("" if len(ver) == 5 else f" (only {', '.join(ver)})"))
    return ok, L


# ------------------------------------------------------------------------------------------------
# the spec section

KIT_HEAD = ["cell", "corner", "VPWR (V)", "lowest VDDL, nominal (V)", "first failing step (V)", "fall of X (ns)",
            "rise of X (ns)"]
MC_HEAD = ["corner", "VPWR (V)", "nominal lowest VDDL (V)", "samples flipping there", STATED, "samples flipping there",
           "10 mV below (V)", "samples flipping there", "slowest fall (ns)", "slowest rise (ns)"]


def d(x):
    return "–" if x is None else f"{x:.2f}"


def count(r):
    return "–" if r is None else f"{r['passed']} of {r['n']}"


def spec_section(res, lim):
    f = figures(res)
    L = [f"Written by `signoff/margin_ls.py --write-spec` from a run on `{os.path.relpath(res['netlist'], ROOT)}`; "
         "checked by `tests/checks/margin.py` on every `lsbuf*` cell. The kit's combined models; ngspice, one thread, "
         "`gmin = 1e-18`, gear integration, `abstol = 1e-16` in the static runs (sub-pA currents) and ngspice's default "
         "`1e-12` in the sweeps and the mismatch runs (voltages and delays; at 1e-16 a 100-copy mismatch deck fails its "
         "first time point on some runs and not on others). A swings 0 .. VDDL (an ideal driver of the VDDL domain, "
         "20 ps edges 0–100 %), 5 fF on X. An analysis that fails is a tool error, never a failing step or sample."]
    step = 1000 * res["step"]
    if f["sweeps"]:
        L += ["", f"**Lowest VDDL, nominal.** VDDL steps down from VPWR by {step:g} mV. At each step A rises at 1 ns, "
                  "falls at 61 ns and rises again at 121 ns; from 50 ns after each edge's 50 % point until the next edge, X "
                  "must be past 90 % of VPWR (A high) or below 10 % (A low). The lowest VDDL is the last step that passes "
                  "before the first that fails; the check fails where it is above the limit (the lowest VDDL rounded up "
                  "to 0.05 V when it was stated). Delays: A's 50 % point to X's 50 % point, at the lowest VDDL. At ss, "
                  "−40 °C the figure the library states is the one with the mismatch samples (below).", "",
              "| corner | VPWR (V) | lowest VDDL (V) | first failing step (V) | fall of X (ns) | rise of X (ns) | limit (V) |",
              "|---|---:|---:|---:|---:|---:|---:|"]
        L += [f"| {k} | {s['vpwr']:.2f} | {d(s['lowest'])} | {d(s['fail'])} | {d(s['tf'])} | {d(s['tr'])} | "
              f"{lim['limit (V)'][k]:g} |" for k, s in f["sweeps"].items()]
    if f["mc"] and f["mc"]["mode"] != "look":
        m, stated = f["mc"], lim[STATED][MC_KEY]
        nom = f["sweeps"].get(MC_KEY, {})
        at, below = mc_at(f, stated), (round(stated - res["step"], 6) if stated is not None else None)
        ok, _ = mismatch(f, stated, res["step"], res["samples"])
        b_count = "nominal fails" if nominal_at(f, below) is False else count(mc_at(f, below))
        L += ["", f"**Lowest VDDL, stated (ss, −40 °C).** The figure the library states for ss, −40 °C, VPWR 1.60 V is "
                  f"the lowest VDDL on the sweep's {step:g} mV grid at which the nominal cell flips both ways within 50 ns "
                  f"and so do all {res['samples']} fixed-seed mismatch samples. `--write-spec` finds it by stepping up "
                  f"{step:g} mV at a time from the nominal lowest VDDL, {res['samples']} samples at each step. The samples: "
                  f"{res['samples']} copies of the cell in {res['mc_runs']} decks with the kit's section ss_mm; each device "
                  "draws its own mismatch (`agauss`, threshold and for special_nfet_01v8 also oxide and voff, scaled by "
                  f"1/√(W·L)) when ngspice reads the deck, `.option seed` {res['seed']} to "
                  f"{res['seed'] + res['mc_runs'] - 1}, one per deck: the same samples at every VDDL and on every run. "
                  "The check, on every run: at the stated lowest VDDL the nominal cell and every sample flip as in the "
                  f"sweep; {step:g} mV below it fewer than {res['samples']} samples do, or the nominal cell fails there "
                  f"(the case just past the limit: it shows the stated figure is the lowest). This run: **{'passed' if ok else 'FAILED'}**.", "",
              "| " + " | ".join(MC_HEAD) + " |", "|---|" + "---:|" * (len(MC_HEAD) - 1),
              f"| {MC_KEY} | 1.60 | {d(nom.get('lowest'))} | {count(mc_at(f, nom.get('lowest')))} | "
              f"{'–' if stated is None else f'{stated:.2f}'} | {count(at)} | {d(below)} | {b_count} | "
              f"{d(at['tf'] if at else None)} | {d(at['tr'] if at else None)} |"]
        why = []
        for r in m["runs"][:1]:   # the lowest VDDL run: how its samples fail
            why += [f"{r['no_fall']} fail to fall (ab, lifted by the VDDL inverter's pfet, is too slow to turn the pair)"
                    ] if r["no_fall"] else []
            why += [f"{r['no_rise']} to rise (A's nfet, against the pair's pfet on its node, cannot pull the node low "
                    "enough for the other side to rise: its pfet to turn on and its keeper to let go)"] if r["no_rise"] else []
        L += ["", f"Samples flipping, of {res['samples']}, at each VDDL run: "
              + ", ".join(f"{r['vddl']:.2f} V {r['passed']}" for r in m["runs"]) + "."
              + (f" At {m['runs'][0]['vddl']:.2f} V {' and '.join(why)}." if why else "")]
    if f["kit"]:
        ours, kit, r = kit_ratio(f)
        k, o = f["kit"], f["sweeps"].get(MC_KEY, {})
        L += ["", f"**Against the kit.** The kit's {KIT_CELL} (LOWLVPWR = VDDL), Magic-extracted from the kit's GDS read "
                  "in place by `signoff/pex.sh`, by the same nominal sweep at ss, −40 °C, 1.60 V. The goal, ours at most "
                  f"{KIT_GOAL:g} of the kit's lowest VDDL at the same corner, is judged on the nominal sweep of both cells "
                  f"(the kit gets no Monte Carlo): ours/kit {d(r)}, **{'met' if r and r <= KIT_GOAL else 'missed'}**.", "",
              "| " + " | ".join(KIT_HEAD) + " |", "|---|---|" + "---:|" * (len(KIT_HEAD) - 2)]
        L += [f"| {name} | {MC_KEY} | 1.60 | {d(s.get('lowest'))} | {d(s.get('fail'))} | {d(s.get('tf'))} | {d(s.get('tr'))} |"
              for name, s in ((res["cell"], o), (KIT_CELL, k))]
    if f["static"]:
        L += ["", "**Static current.** ss / tt / ff with VPWR (and VPB, where the cell has it) = 1.60 / 1.80 / 1.95 V, "
                  f"−40, 25 and 100 °C, VDDL = {VDDL} V; pA, from the DC operating point with A held at 0 or VDDL, and at the end "
                  f"({S_STOP:g} s) of a transient in which A switched into that state (0 → 1 → 0 → 1 or 1 → 0 → 1 → 0). "
                  "A DC path through the cross-coupled pair would draw µA. Each VPWR + VPB figure must be within the "
                  "corner's bound, each VDDL figure within its VDDL bound: 1.5 × the worst such figure at the corner when "
                  "stated, rounded up to two digits. X must be at A's level in each state.", "",
              "| corner | VPWR (V) | A = 0, DC | A = 1, DC | A = 0, end | A = 1, end | bound (pA) | VDDL: A = 0, DC | "
              "A = 1, DC | A = 0, end | A = 1, end | VDDL bound (pA) |", "|---|" + "---:|" * 11]
        L += [f"| {r['key']} | {r['vpwr']:.2f} | " + " | ".join(pa(x) for x in r["pwr"].values()) + f" | "
              f"{lim['bound (pA)'][r['key']]:g} | " + " | ".join(pa(x) for x in r["vddl"].values())
              + f" | {lim['VDDL bound (pA)'][r['key']]:g} |" for r in f["static"]]
        L += ["", "**VDDL to 0.** After such a transient (X = 1 or X = 0), VDDL ramps from 1.2 V to 0 in "
                  f"{(T_R1 - T_R0) * 1e6:g} µs (fast) or in {(T_S1 - T_S0) * 1e3:g} ms (slow, its displacement currents "
                  f"far below leakage) and stays at 0 until {S_STOP:g} s. A falls with VDDL, ab (made from VDDL) stays at "
                  "or falls to 0, so both input nfets of the pair turn off: the pfet of the high side holds it, and the "
                  "keeper of the low side (its nfet to VGND, gated by the high side) holds the low side. X must keep its "
                  f"value within {100 * HOLD_LIMIT:g} % of VPWR, and VPWR + VPB must stay within the corner's bound above: "
                  "all along the slow ramp and the hold, and at the end of the fast one (its displacement currents are not "
                  "judged). Currents in pA; X's worst move in % of VPWR and its value at the end, V.", "",
              "| corner | slow, X = 0: max | slow, X = 1: max | fast, X = 0: end | fast, X = 1: end | bound (pA) | "
              "fast, X = 0 | fast, X = 1 | slow, X = 0 | slow, X = 1 |", "|---|---:|---:|---:|---:|---:|---|---|---|---|"]
        L += [f"| {r['key']} | " + " | ".join(pa(x) for x in r["ramp"].values()) + f" | {lim['bound (pA)'][r['key']]:g} | "
              + " | ".join(f"{100 * e:.3g} % → {x:.3f}" for e, x in r["hold"].values()) + " |" for r in f["static"]]
        if any(x > lim["bound (pA)"][r["key"]] * 1e-12 for r in f["static"] for x in r["ramp"].values()):
            L += ["", "Where a figure is over its bound, the low side of the pair is what gives: its off pfet's drain leakage "
                      "(gate-induced, the gate at VPWR) outweighs its off nfets' and lifts the node until the output "
                      "inverter conducts."]
    L += ["", "**Gates** (`tests/checks/margin.py`, on each run's figures): the lowest-VDDL limits, the VPWR + VPB bounds "
              "(of the static and of the VDDL-to-0 figures) and the VDDL bounds each set 0.5 % past every corner's "
              "measured figure must pass, and with one corner's set 0.5 % inside must fail naming that corner; the hold "
              "limit 0.5 % below the worst move must fail and 0.5 % above pass; the stated lowest VDDL set "
              f"{step:g} mV lower must fail and as stated pass, and the run's figures with every sample (and the nominal "
              f"cell) flipping {step:g} mV below the stated figure must fail. The cross-coupled node cut "
              "(`tests/plant_cross.py`: the output side's node off its input nfet and its keeper) is the fault that the "
              "function check and LVS must catch (`tests/checks/function.py`)."]
    return "\n".join(L) + "\n"


# ------------------------------------------------------------------------------------------------
# what the spec states (the README's line on the lowest VDDL)

def stated_figures(spec):
    """The figures spec's Margins section states for ss -40 C, VPWR 1.60 V: {nominal, nominal_count, stated,
    stated_count, below, below_count, kit_cell, kit} (V, "93 of 200"; kit None when the section has no kit
    table).  ToolError where the section states no lowest VDDL."""
    out = dict(nominal=None, stated=None, kit=None, kit_cell=None)
    num = lambda x: float(x) if re.fullmatch(r"\d+\.\d+", x) else None  # noqa: E731
    for head, rows in section_tables(spec):
        if head == MC_HEAD:
            for cells in rows:
                if corner_of(cells[0]) == MC_KEY and len(cells) == len(head):
                    out.update(nominal=num(cells[2]), nominal_count=cells[3], stated=num(cells[4]),
                               stated_count=cells[5], below=num(cells[6]), below_count=cells[7])
        if head == KIT_HEAD and len(rows) == 2 and all(len(c) == len(head) for c in rows):
            out.update(kit_cell=rows[1][0], kit=num(rows[1][3]), ours_sweep=num(rows[0][3]))
    if out["nominal"] is None or out["stated"] is None:
        raise ToolError(f"{spec}: its '## Margins' section states no lowest VDDL at {MC_KEY} (a table headed "
                        f"{' | '.join(MC_HEAD[:5])} ...): run signoff/margin_ls.py --write-spec")
    return out
