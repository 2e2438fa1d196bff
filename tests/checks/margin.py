"""Margin tests of the isolation cells (signoff/margin_iso.py) and the level shifters (signoff/margin_ls.py) on their
Magic-extracted netlists, with faults and gates.

iso_cells()                  every cell folder whose name starts with iso (a new isolation cell: a new folder; its
                             spec.md states its leakage bounds in its "## Margins" section)
check_margins(cell)          build/pex/<cell>/minirail__<cell>.pex.spice at 9 corners: one record for the clamp hold
                             and one for no crowbar; then the gates on that run's figures (margin_iso.py
                             --evaluate): the 10 % limit made 0.5 % tighter than the worst measured excursion must
                             fail and 0.5 % looser pass; the bound of the corner nearest its bound set 0.5 % below its
                             worst measured current must fail, naming that corner, and 0.5 % above pass
check_margin_faults(cell)    the clamp transistor's gate poly cut in the cell's GDS (tests/plant_clamp.py: iso0_1's EN
                             pfet, iso1_1's enb nfet), re-extracted (signoff/pex.sh): the cut gate must be a net of
                             its own, and the clamp hold and no crowbar must both fail at every corner
check_ls_margins(cell)       level shifters (lsbuf*): build/pex/<cell>/minirail__<cell>.pex.spice through margin_ls.py,
                             one record each for the lowest VDDL (nominal sweep, 4 corners), the mismatch samples (at
                             the spec's stated lowest VDDL at ss -40 C all 200 and the nominal cell flip; 10 mV below
                             fewer, or the nominal cell fails there), the static currents, X holding and no crowbar
                             while VDDL goes to 0 (9 corners); then the gates on that run's figures: every corner's
                             limit set 0.5 % past its measured figure and one corner's 0.5 % inside must fail naming
                             that corner, all 0.5 % past must pass (the lowest-VDDL limit, the VPWR+VPB bound for the
                             static and the VDDL-to-0 figures, the VDDL bound); the hold limit 0.5 % below the worst
                             move fails, 0.5 % above passes; the stated lowest VDDL 10 mV lower fails, as stated
                             passes; the run's figures doctored so that the nominal cell and every sample flip 10 mV
                             below the stated figure fail (it would not be the lowest)
check_margin_bad_input()     a missing netlist, an unknown corner, a spec without bounds, a netlist without the
                             cell: an error (exit 2) that names the file or the corner, never a pass; for
                             margin_ls.py also a spec without a stated lowest VDDL and a stated one off the sweep's
                             10 mV grid, and no results.json and no spec written on bad input
Run folders: build/test/margin/<cell>/ (faults: fault/<cell>/, bad input: bad/). margin_iso.py runs
MINIRAIL_MARGIN_JOBS ngspice runs at a time (default 1: the test runner already runs two checks at a time).

  python3 tests/checks/margin.py     runs every check above, two at a time, and prints the time taken
"""
import importlib.util
import json
import os
import re
import sys
import time

sys.dont_write_bytecode = True
TESTS = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if TESTS not in sys.path:
    sys.path.insert(0, TESTS)
from harness import sh, record, fresh, last, TEST, BUILD, ROOT, PY, cells, pex_of  # noqa: E402

RUN = os.path.join(TEST, "margin")
PREFIX = "minirail__"
JOBS = os.environ.get("MINIRAIL_MARGIN_JOBS", "1")
SCRIPT = os.path.join(ROOT, "signoff", "margin_iso.py")
LS_SCRIPT = os.path.join(ROOT, "signoff", "margin_ls.py")


def iso_cells():
    return [c for c, logic in cells() if logic and c.startswith("iso")]


def ls_cells():
    return [c for c, logic in cells() if logic and c.startswith("lsbuf")]


def _mi():
    spec = importlib.util.spec_from_file_location("margin_iso", SCRIPT)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def margin(cell, netlist, run, *extra):
    """(exit code, output) of signoff/margin_iso.py."""
    return sh([PY, SCRIPT, cell, netlist, run, "--jobs", JOBS, *extra])


def evaluate(results, *extra):
    return sh([PY, SCRIPT, "--evaluate", results, *extra])


def verdict(out, what):
    """The line of one check (HOLD or CROWBAR): 'MARGIN_ISO HOLD PASS ...'."""
    return last(out, rf"^MARGIN_ISO {what} (PASS|FAIL)")


def check_margins(cell):
    run = fresh(os.path.join(RUN, cell))
    rc, out = margin(cell, pex_of(cell), run)
    hold, crow = verdict(out, "HOLD"), verdict(out, "CROWBAR")
    err = last(out, r"^MARGIN_ISO ERROR")
    if err or rc not in (0, 1):
        for what in ("clamp hold", "no crowbar"):
            record(f"{cell}: margins, {what} (9 corners, extracted)", False, err or f"exit {rc}: {out.strip()[-400:]}")
        return
    record(f"{cell}: margins, clamp hold (9 corners, extracted)", hold.startswith("MARGIN_ISO HOLD PASS"),
           hold.split(": ", 1)[-1])
    record(f"{cell}: margins, no crowbar (9 corners, extracted)", crow.startswith("MARGIN_ISO CROWBAR PASS"),
           crow.split(": ", 1)[-1])
    gates(cell, os.path.join(run, "results.json"))


def gates(cell, results):
    """Just past each limit fails, just inside passes, on the figures of the run just made."""
    name = f"{cell}: margin gate, "
    try:
        mi = _mi()
        res = json.load(open(results))
        figs = mi.figures(res)
        bounds = mi.parse_bounds(os.path.join(ROOT, "cells", cell, "spec.md"))
    except Exception as e:
        record(name + "limits from the run", False, f"{type(e).__name__}: {e}")
        return
    worst = max(f["excursion"][0] for _, _, _, f in figs)
    if worst <= 0:
        record(name + "clamp limit 0.5 % past the worst excursion", False, f"worst excursion {worst} is not above 0")
    else:
        tight, loose = 0.995 * worst, 1.005 * worst
        rc1, o1 = evaluate(results, "--clamp-limit", repr(tight))
        rc2, o2 = evaluate(results, "--clamp-limit", repr(loose))
        ok = rc1 == 1 and "MARGIN_ISO HOLD FAIL" in o1 and rc2 == 0 and "MARGIN_ISO HOLD PASS" in o2
        record(name + "clamp limit 0.5 % tighter than the worst excursion fails, 0.5 % looser passes", ok,
               f"limit {100 * tight:.6g} % (exit {rc1}), {100 * loose:.6g} % (exit {rc2}); worst {100 * worst:.6g} % "
               f"of VPWR; {'' if ok else verdict(o1, 'HOLD') + ' / ' + verdict(o2, 'HOLD')}")
    c, t, _, f = max(figs, key=lambda x: x[3]["i_worst"][1] / (bounds[(x[0], x[1])] * 1e-12))
    i = f["i_worst"][1] * 1e12
    rc1, o1 = evaluate(results, "--bound", f"{c}:{t}={0.995 * i!r}")
    rc2, o2 = evaluate(results, "--bound", f"{c}:{t}={1.005 * i!r}")
    key = mi.corner_key(c, t)
    over = verdict(o1, "CROWBAR").split("over the bound: ", 1)
    named = [x.split(" pA")[0].rsplit(" ", 1)[0] for x in over[1].split("; ")] if len(over) == 2 else []
    ok = rc1 == 1 and named == [key] and rc2 == 0 and "MARGIN_ISO CROWBAR PASS" in o2
    record(name + f"leakage bound of {key} 0.5 % below the worst current fails, 0.5 % above passes", ok,
           f"worst {i:.4g} pA ({f['i_worst'][0]}; stated bound {bounds[(c, t)]:g} pA): {0.995 * i:.4g} pA exit {rc1}, "
           f"{1.005 * i:.4g} pA exit {rc2}" + ("" if ok else f"; {verdict(o1, 'CROWBAR')} / {verdict(o2, 'CROWBAR')}"))


def check_margin_faults(cell):
    """The clamp's gate cut in the GDS, re-extracted: both margin checks fail at every corner."""
    run = fresh(os.path.join(RUN, "fault", cell))
    name = f"fault caught: {cell} clamp transistor's gate cut in the GDS (margins, extracted)"
    gds = os.path.join(BUILD, "cells", cell, f"{PREFIX}{cell}.gds")
    cdl = f"cells/{cell}/{cell}.cdl"
    good = os.path.join(run, "good")
    rc, out = sh(["signoff/pex.sh", gds, PREFIX + cell, good, cdl])
    ext = os.path.join(good, f"{PREFIX}{cell}.ext")
    if rc != 0 or not os.path.isfile(ext):
        record(name, False, "extraction of the good cell failed: " + last(out, "PEX") or out[-300:])
        return
    planted = os.path.join(run, f"{PREFIX}{cell}.gds")
    rc, out = sh([PY, "tests/plant_clamp.py", "cut", ext, gds, planted])
    cut = last(out, "^PLANT_CLAMP CUT")
    if rc != 0 or not os.path.isfile(planted):
        record(name, False, "planting failed: " + out.strip()[-300:])
        return
    bad = os.path.join(run, "pex")
    rc, out = sh(["signoff/pex.sh", planted, PREFIX + cell, bad, cdl])
    netlist = os.path.join(bad, f"{PREFIX}{cell}.pex.spice")
    if rc != 0 or not os.path.isfile(netlist):
        record(name, False, "re-extraction refused: " + (last(out, "PEX") or out[-300:]))
        return
    rc, out = sh([PY, "tests/plant_clamp.py", "check", ext, os.path.join(bad, f"{PREFIX}{cell}.ext")])
    if rc != 0:
        record(name, False, "the cut left the gate connected: " + last(out, "PLANT_CLAMP"))
        return
    moved = last(out, "PLANT_CLAMP CHECK OK").split(": ", 1)[-1]
    rc, out = margin(cell, netlist, os.path.join(run, "check"))
    hold, crow = verdict(out, "HOLD"), verdict(out, "CROWBAR")
    if rc != 1:
        record(name, False, f"margin_iso.py exit {rc} (want 1, a failed check): {last(out, '^MARGIN_ISO') or out[-300:]}")
        return
    try:
        mi = _mi()
        res = json.load(open(os.path.join(run, "check", "results.json")))
        bounds = mi.parse_bounds(os.path.join(ROOT, "cells", cell, "spec.md"))
        figs = mi.figures(res)
    except Exception as e:
        record(name, False, f"{type(e).__name__}: {e}")
        return
    held = [mi.corner_key(c, t) for c, t, _, f in figs if f["excursion"][0] <= 0.10]
    quiet = [mi.corner_key(c, t) for c, t, _, f in figs if f["i_worst"][1] <= bounds[(c, t)] * 1e-12]
    floating = res.get("floating", [])
    ok = hold.startswith("MARGIN_ISO HOLD FAIL") and crow.startswith("MARGIN_ISO CROWBAR FAIL") \
        and not held and not quiet and len(floating) == 1
    lo = min(figs, key=lambda x: x[3]["excursion"][0])
    li = min(figs, key=lambda x: x[3]["i_worst"][1] / (bounds[(x[0], x[1])] * 1e-12))
    record(name, ok,
           f"{cut.replace('PLANT_CLAMP CUT ', '')}; {moved}; floating gates {floating}; clamp hold fails at "
           f"{9 - len(held)} of 9 corners (least excursion {100 * lo[3]['excursion'][0]:.3g} % at "
           f"{mi.corner_key(lo[0], lo[1])}: {lo[3]['excursion'][1]})"
           + (f", holds at {held}" if held else "") + f"; no crowbar fails at {9 - len(quiet)} of 9 corners "
           f"(least {li[3]['i_worst'][1] * 1e12:.4g} pA against {bounds[(li[0], li[1])]:g} pA at "
           f"{mi.corner_key(li[0], li[1])}: {li[3]['i_worst'][0]})" + (f", within the bound at {quiet}" if quiet else ""))


def check_margin_bad_input():
    """Bad input is an error (exit 2) naming what is wrong, never a pass."""
    run = fresh(os.path.join(RUN, "bad"))
    cell = (iso_cells() or ["iso0_1"])[0]
    missing = os.path.join(run, "no_such_netlist.pex.spice")
    other = os.path.join(ROOT, "cells", "nand2_1", "nand2_1.cdl")   # a netlist of another cell
    nospec = os.path.join(run, "spec.md")
    with open(nospec, "w") as f:
        f.write(f"# {cell}\n\n## Margins\n\nTo be filled.\n")
    cases = [("a missing netlist", [cell, missing, os.path.join(run, "m")], missing),
             ("an unknown corner", [cell, pex_of(cell), os.path.join(run, "c"), "--corners", "tt,xx"], "'xx'"),
             ("a netlist without the cell", [cell, other, os.path.join(run, "o")], other),
             ("a missing schematic", [cell, pex_of(cell), os.path.join(run, "s"), "--cdl",
                                      os.path.join(run, "none.cdl")], os.path.join(run, "none.cdl")),
             # the bounds are read before anything is simulated
             ("a spec without leakage bounds", [cell, pex_of(cell), os.path.join(run, "b"), "--spec", nospec], nospec),
             ("a missing spec", [cell, pex_of(cell), os.path.join(run, "n"), "--spec", os.path.join(run, "none.md")],
              os.path.join(run, "none.md"))]
    for what, args, named in cases:
        rc, out = sh([PY, SCRIPT, *args])
        line = last(out, r"^MARGIN_ISO ERROR")
        record(f"bad input caught: margin check on {what}", rc == 2 and bool(line) and named in line,
               line or f"exit {rc}: {out.strip()[-300:]}")
    check_ls_bad_input(run)


# ------------------------------------------------------------------------------------------------
# level shifters (signoff/margin_ls.py)

LS_CHECKS = [("LOWEST", "lowest VDDL, nominal sweep (4 corners)"),
             ("MISMATCH", "stated lowest VDDL at ss -40 C: all 200 mismatch samples flip there, fewer 10 mV below"),
             ("STATIC", "static current, no DC path (9 corners)"), ("HOLD", "X holds while VDDL goes to 0 (9 corners)"),
             ("CROWBAR", "no crowbar while VDDL goes to 0 (9 corners)")]


def _ml():
    spec = importlib.util.spec_from_file_location("margin_ls", LS_SCRIPT)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def check_ls_margins(cell):
    run = fresh(os.path.join(RUN, cell))
    rc, out = sh([PY, LS_SCRIPT, cell, pex_of(cell), run, "--jobs", JOBS])
    err = last(out, r"^MARGIN_LS ERROR")
    for what, title in LS_CHECKS:
        line = last(out, rf"^MARGIN_LS {what} (PASS|FAIL)")
        ok = not err and rc in (0, 1) and line.startswith(f"MARGIN_LS {what} PASS")
        record(f"{cell}: margins, {title}, extracted", ok, line.split(": ", 1)[-1] if line and not err else
               (err or f"exit {rc}: {out.strip()[-400:]}"))
    wall = last(out, r"^MARGIN_LS \S+: ngspice")
    if wall:
        print(f"  {wall}", flush=True)
    if not err and rc in (0, 1):
        ls_gates(cell, os.path.join(run, "results.json"))


def over_named(line):
    """The corners an 'over: ...' list of a MARGIN_LS verdict names."""
    tail = line.split("over: ", 1)
    return [re.match(r"^(\w+, -?\d+ °C)", x)[1] for x in tail[1].split("; ")] if len(tail) == 2 else []


def ls_gates(cell, results):
    """Just past each limit fails (naming the corner), just inside passes, on the figures of the run just made."""
    name = f"{cell}: margin gate, "
    try:
        ml = _ml()
        f = ml.figures(json.load(open(results)))
    except Exception as e:
        record(name + "figures of the run", False, f"{type(e).__name__}: {e}")
        return

    def judge(what, title, key, flag, loose, tight):
        """loose {corner: value} for every corner; tight: the same with key's value 0.5 % inside the figure."""
        args = lambda lim: [a for k, v in lim.items() for a in (flag, f"{k}={v!r}")]  # noqa: E731
        rc1, o1 = sh([PY, LS_SCRIPT, "--evaluate", results, *args(tight)])
        rc2, o2 = sh([PY, LS_SCRIPT, "--evaluate", results, *args(loose)])
        l1, l2 = last(o1, rf"^MARGIN_LS {what} "), last(o2, rf"^MARGIN_LS {what} ")
        ok = rc1 == 1 and l1.startswith(f"MARGIN_LS {what} FAIL") and over_named(l1) == [key] \
            and l2.startswith(f"MARGIN_LS {what} PASS")
        record(name + title, ok, f"{key}: {l1.split(': ', 1)[-1][:300]} / exit {rc2}"
               + ("" if ok else f": {l2.split(': ', 1)[-1][:300]}"))

    arg = lambda k: "{}:{}".format(*re.match(r"^(\w+), (-?\d+) °C$", k).groups())  # noqa: E731
    sw = {k: s["lowest"] for k, s in f["sweeps"].items()}
    if None in sw.values():
        record(name + "lowest-VDDL limit", False, f"a corner without a lowest VDDL: {sw}")
    elif sw:
        key = next(iter(sw))
        loose = {arg(k): 1.005 * v for k, v in sw.items()}
        judge("LOWEST", f"lowest-VDDL limit of {key} 0.5 % below its figure fails, 0.5 % above passes", key, "--limit",
              loose, dict(loose, **{arg(key): 0.995 * sw[key]}))
    if f["static"]:
        for what, fig, flag, title in (("STATIC", "pwr", "--bound", "VPWR+VPB bound"),
                                       ("STATIC", "vddl", "--vddl-bound", "VDDL bound"),
                                       ("CROWBAR", "ramp", "--bound", "VPWR+VPB bound, VDDL to 0")):
            worst = {r["key"]: max(r[fig].values()) for r in f["static"]}
            top = {r["key"]: max(max(r["pwr"].values()), max(r["ramp"].values())) for r in f["static"]}
            key = max(worst, key=lambda k: worst[k])
            base = top if what == "CROWBAR" else worst
            loose = {arg(k): 1.005 * v * 1e12 for k, v in base.items()}
            judge(what, f"{title} of {key} 0.5 % below its worst figure fails, 0.5 % above passes", key, flag, loose,
                  dict(loose, **{arg(key): 0.995 * worst[key] * 1e12}))
        he = max(max(e for e, _ in r["hold"].values()) for r in f["static"])
        rc1, o1 = sh([PY, LS_SCRIPT, "--evaluate", results, "--hold-limit", repr(0.995 * he)])
        rc2, o2 = sh([PY, LS_SCRIPT, "--evaluate", results, "--hold-limit", repr(1.005 * he)])
        ok = "MARGIN_LS HOLD FAIL" in o1 and "MARGIN_LS HOLD PASS" in o2 and rc1 == 1
        record(name + "hold limit 0.5 % below the worst move of X fails, 0.5 % above passes", ok,
               f"worst move {100 * he:.4g} % of VPWR" + ("" if ok else f": {last(o1, 'HOLD')} / {last(o2, 'HOLD')}"))
    if f["mc"]:
        ls_mismatch_gates(cell, results)


def ls_mismatch_gates(cell, results):
    """The stated lowest VDDL 10 mV lower fails, as stated passes; figures with every sample and the nominal cell
    flipping 10 mV below the stated figure fail."""
    name = f"{cell}: margin gate, "
    r = json.load(open(results))
    m = r.get("mc") or {}
    stated, step = m.get("stated"), r["step"]
    if stated is None:
        record(name + "stated lowest VDDL", False, f"the run has no stated lowest VDDL at ss -40 C ({results})")
        return
    lo = round(stated - step, 6)
    rc1, o1 = sh([PY, LS_SCRIPT, "--evaluate", results, "--stated", f"ss:-40={lo!r}"])
    rc2, o2 = sh([PY, LS_SCRIPT, "--evaluate", results, "--stated", f"ss:-40={stated!r}"])
    l1, l2 = last(o1, r"^MARGIN_LS MISMATCH "), last(o2, r"^MARGIN_LS MISMATCH ")
    ok = rc1 == 1 and l1.startswith("MARGIN_LS MISMATCH FAIL") and l2.startswith("MARGIN_LS MISMATCH PASS")
    record(name + f"stated lowest VDDL {lo:g} V (10 mV below the stated {stated:g} V) fails, as stated passes", ok,
           l1.split(": ", 1)[-1][:300] + ("" if ok else f" / {l2.split(': ', 1)[-1][:300]}"))
    # the planted case: 10 mV below the stated figure the nominal cell and every sample flip too
    at = next((x for x in m["runs"] if abs(x["vddl"] - stated) < 1e-6), None)
    sw = r["sweeps"].get("ss, -40 °C")
    if at is None or not sw:
        record(name + "every sample flipping 10 mV below the stated figure fails", False, "no samples at the stated "
               f"figure or no sweep at ss -40 C in {results}")
        return
    steps = [s for s in sw["steps"] if s["vddl"] > lo + 1e-6]
    good = next((s for s in steps if abs(s["vddl"] - stated) < 1e-6), None)
    if good is None:
        record(name + "every sample flipping 10 mV below the stated figure fails", False,
               f"the sweep at ss -40 C has no step at {stated:g} V")
        return
    fail = sw["steps"][-1]   # the sweep's first failing step: it ends there
    sw["steps"] = steps + [dict(good, vddl=lo), dict(fail, vddl=round(lo - step, 6))]
    m["runs"] = [x for x in m["runs"] if abs(x["vddl"] - lo) > 1e-6] + [dict(vddl=lo, samples=at["samples"])]
    planted = os.path.join(os.path.dirname(results), "planted_below.json")
    json.dump(r, open(planted, "w"), indent=1)
    rc, o = sh([PY, LS_SCRIPT, "--evaluate", planted])
    ln = last(o, r"^MARGIN_LS MISMATCH ")
    ok = rc == 1 and ln.startswith("MARGIN_LS MISMATCH FAIL") and "is not the lowest" in ln
    record(name + f"the nominal cell and every sample flipping at {lo:g} V too (planted) fails", ok,
           ln.split(": ", 1)[-1][:300] or f"exit {rc}: {o.strip()[-300:]}")


def check_ls_bad_input(run):
    """margin_ls.py on bad input: exit 2 naming what is wrong, no results.json, the spec untouched."""
    cell = (ls_cells() or ["lsbuf_lh_1"])[0]
    cdl = os.path.join(ROOT, "cells", cell, f"{cell}.cdl")    # a valid netlist of the cell, with or without a layout
    spec = os.path.join(run, "ls_spec.md")
    with open(spec, "w") as f:
        f.write(f"# {cell}\n\n## Margins\n\nTo be filled.\n")
    other, missing = os.path.join(ROOT, "cells", "nand2_1", "nand2_1.cdl"), os.path.join(run, "no_such.pex.spice")
    before = open(spec).read()
    cases = [("a missing netlist", [cell, missing], missing), ("a netlist without the cell", [cell, other], other),
             ("a spec without limits", [cell, cdl, "--spec", spec], spec),
             ("a missing spec", [cell, cdl, "--spec", os.path.join(run, "none.md")], os.path.join(run, "none.md")),
             ("an unknown corner in a bound", [cell, cdl, "--bound", "xx:25=1"], "xx:25=1")]
    # the check (no --write-spec) reads the stated lowest VDDL: a spec without it, or with one off the sweep's grid
    real = os.path.join(ROOT, "cells", cell, "spec.md")
    text = open(real).read() if os.path.isfile(real) else ""
    no_stated = os.path.join(run, "ls_spec_no_stated.md")
    with open(no_stated, "w") as f:
        f.write("\n".join(ln for ln in text.split("\n") if "stated lowest VDDL (V)" not in ln))
    off_grid = os.path.join(run, "ls_spec_off_grid.md")
    with open(off_grid, "w") as f:
        f.write(text)
    cases += [("a spec without a stated lowest VDDL", [cell, cdl, "--spec", no_stated], "stated lowest VDDL"),
              ("a stated lowest VDDL off the sweep's grid", [cell, cdl, "--spec", off_grid, "--stated", "ss:-40=0.975"],
               "grid")]
    for k, (what, args, named) in enumerate(cases):
        out_dir = os.path.join(run, f"ls{k}")
        spec_k = args[args.index("--spec") + 1] if "--spec" in args else None
        before_k = open(spec_k).read() if spec_k and os.path.isfile(spec_k) else None
        write = [] if spec_k in (no_stated, off_grid) else ["--write-spec"]
        rc, out = sh([PY, LS_SCRIPT, *args[:2], out_dir, *args[2:], *write])
        line = last(out, r"^MARGIN_LS ERROR")
        clean = not os.path.exists(os.path.join(out_dir, "results.json")) and open(spec).read() == before \
            and (before_k is None or open(spec_k).read() == before_k)
        record(f"bad input caught: level-shifter margin check on {what}", rc == 2 and named in line and clean,
               (line or f"exit {rc}: {out.strip()[-300:]}") + ("" if clean else "; it left results or wrote the spec"))


def main():
    import concurrent.futures as cf
    from harness import results
    t0 = time.time()
    tasks = []
    for c in iso_cells():
        tasks += [lambda c=c: check_margins(c), lambda c=c: check_margin_faults(c)]
    tasks += [lambda c=c: check_ls_margins(c) for c in ls_cells()]
    with cf.ThreadPoolExecutor(max_workers=int(os.environ.get("MINIRAIL_TEST_WORKERS", "2"))) as pool:
        for f in [pool.submit(t) for t in tasks]:
            f.result()
    check_margin_bad_input()
    failed = [n for n, ok in results if not ok]
    print(f"\nmargins: {len(results) - len(failed)} passed, {len(failed)} failed, {time.time() - t0:.0f} s")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
