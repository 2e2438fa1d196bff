#!/usr/bin/env python3
"""Margin tests of a low-to-high level shifter on a netlist (the Magic-extracted one in the tests).

usage: margin_ls.py CELL NETLIST RUN_DIR [--spec SPEC] [--parts sweep,mc,static] [--jobs 2] [--step 0.01] [--samples 200]
                    [--seed 1] [--mc-runs 2] [--mc-vddl V] [--search-span 0.2] [--kit] [--limit C:T=V] [--bound C:T=PA]
                    [--vddl-bound C:T=PA] [--stated C:T=V] [--hold-limit 0.10] [--write-spec] [--new-bounds]
       margin_ls.py --evaluate RESULTS.json [--spec SPEC] [--limit ...] [--bound ...] [--vddl-bound ...] [--stated ...]
                    [--hold-limit F]

CELL lsbuf_lh_1: subckt minirail__CELL, ports A X VDDL VPWR VGND [VPB] VNB bound by NAME; NETLIST extracted or CDL;
RUN_DIR takes one folder per ngspice run (decks: signoff/margin_ls.spice; the kit's combined models, char/models.sh;
one thread each, --jobs at a time) and results.json. The limits are stated in tables of the "## Margins" section of
--spec (default cells/CELL/spec.md), rows "ss, -40 °C", columns "limit (V)" (lowest VDDL, nominal), "bound (pA)"
(VPWR + VPB), "VDDL bound (pA)" and "stated lowest VDDL (V)" (ss -40 C, with the mismatch samples); --limit, --bound,
--vddl-bound, --stated override one corner (CORNER:TEMP=VALUE; the tests' gates).
The checks (the spec section --write-spec writes says how each is made; A swings 0 .. VDDL, 20 ps edges, 5 fF on X):
  LOWEST    sweep: VDDL steps down from VPWR by --step at ss -40 C, tt 25 C, tt 100 C, ss 100 C; the lowest VDDL at
            which the nominal cell's X follows A both ways within 50 ns must be at or below the limit
  MISMATCH  mc: --samples copies at ss -40 C with the kit's section ss_mm (each device draws its own mismatch when
            the deck is read; .option seed --seed, --seed + 1, ... for the --mc-runs decks: the same samples at every
            VDDL). At the stated lowest VDDL the nominal cell (the sweep) and every sample flip both ways; --step below
            it fewer than --samples flip, or the nominal cell fails there. With --write-spec or --new-bounds the stated
            figure is found instead: samples at the nominal lowest VDDL, then --step higher until every one flips (at
            most --search-span above it). --mc-vddl V: the samples at V alone, a look, never a pass
  STATIC    static: ss / tt / ff x -40 / 25 / 100 C, VDDL 1.2 V: VPWR + VPB and VDDL current, A at 0 and VDDL, DC and
            at the end of a transient, within the corner's bounds, X at A's level
  HOLD, CROWBAR  static (same runs): VDDL ramps to 0 (1 us, 10 ms) and stays there to 1 s: X keeps its value within
            --hold-limit of VPWR; VPWR + VPB within the corner's bound
--kit also extracts the kit's sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 from its GDS read in place (signoff/pex.sh,
LOWLVPWR = VDDL) and sweeps it at ss -40 C: ours at most half its lowest VDDL (nominal sweeps of both; the kit gets no
mismatch samples) is a goal, printed, no verdict. A gate cut off (a planted fault) gets margin_iso.py's 1e12 ohm leak
to its body, a node only capacitors touch the same to VNB.
Prints MARGIN_LS LOWEST|MISMATCH|STATIC|HOLD|CROWBAR PASS|FAIL <cell>: ... and MARGIN_LS PASS|FAIL <cell>. Exit 0 all
pass, 1 a check failed, 2 tool error or bad input (never a pass; then no results.json, no spec written).
--write-spec replaces the body of the spec's "## Margins" section with this run's figures and its limits (the stated
lowest VDDL always the one found; --new-bounds: the others anew too, the lowest VDDL rounded up to 0.05 V, 1.5 x the
worst current rounded up to two digits).
Files: margin_ls_sim.py (decks, ngspice runs, the kit's extraction), margin_ls_judge.py (figures, verdicts, the spec).
"""
import argparse
import concurrent.futures as cf
import json
import os
import re
import sys
import time

sys.dont_write_bytecode = True
HERE = os.path.dirname(os.path.abspath(__file__))
if HERE not in sys.path:
    sys.path.insert(0, HERE)
import margin_iso as mi  # noqa: E402
from margin_iso import ToolError, corner_key, NUM  # noqa: E402
from margin_ls_sim import (KIT_CELL, KIT_MAP, PREFIX, ROOT, SECTIONS, STEP, SWEEPS, TEMPS, HOLD_LIMIT,  # noqa: E402
                           VDDL, check_ports, extract_kit, mc_job, netlist_ctx, static_job, sweep_job)
from margin_ls_judge import (LIMITS, MC_KEY, STATED, evaluate, figures, limits_for, lowest, new_limits,  # noqa: E402,F401
                             sample_ok, spec_section, spec_tables)


# ------------------------------------------------------------------------------------------------
# running

def run(a, parts, runroot, mode, stated):
    """results.json's content: the sweeps, the mismatch samples (mode check: at stated and --step below it unless
    the nominal cell fails there; search: from the nominal lowest up; look: at --mc-vddl), the static runs, the kit."""
    sub = PREFIX + a.cell
    ctx = netlist_ctx(a.cell, a.netlist, sub, {}, runroot)
    kit = None
    if a.kit:
        kn = extract_kit(os.path.join(runroot, "kit", "pex"))
        kit = netlist_ctx("kit", kn, KIT_CELL, KIT_MAP, os.path.join(runroot, "kit"))
    res = dict(cell=a.cell, netlist=ctx["netlist"], floating=ctx["floating"], parts=parts, step=a.step, vddl=VDDL,
               samples=a.samples, seed=a.seed, mc_runs=a.mc_runs, sweeps={}, static={}, mc=None, kit=None, walls={})
    t0 = time.time()
    sub_run = lambda *p: os.path.join(runroot, *p)  # noqa: E731
    vpwr = SECTIONS["ss"]
    with cf.ThreadPoolExecutor(max_workers=max(1, a.jobs)) as pool:
        futs, mc = {}, {}

        def samples(v):
            """Submits the samples at VDDL v (--mc-runs decks)."""
            per = [a.samples // a.mc_runs + (1 if i < a.samples % a.mc_runs else 0) for i in range(a.mc_runs)]
            mc[v] = [pool.submit(mc_job, ctx, v, sum(per[:i]), n, a.seed + i, sub_run(f"mc_{v:.3f}_{i}"))
                     for i, n in enumerate(per) if n]

        def collect(v):
            got = []
            for i, fu in enumerate(mc.pop(v)):
                out, res["walls"][f"mc_{v:.3f}_{i}"] = fu.result()
                got += out
            run_ = dict(vddl=v, samples=sorted(got, key=lambda s: s["k"]))
            res["mc"]["runs"].append(run_)
            return run_

        def nominal():
            """(lowest, first failing) of the nominal sweep at ss -40 C."""
            if "ss" not in res["sweeps"]:
                out, res["walls"]["sweep_ss"] = futs.pop("sweep_ss").result()
                res["sweeps"]["ss"] = out
            return lowest(res["sweeps"]["ss"]["-40"], vpwr)[:2]

        if "sweep" in parts:   # ss first: the mismatch runs wait for its lowest VDDL
            for sec in ("ss", "tt"):
                futs[f"sweep_{sec}"] = pool.submit(sweep_job, ctx, sec, [t for s, t in SWEEPS if s == sec], a.step,
                                                   sub_run(f"sweep_{sec}"))
        if "mc" in parts:
            res["mc"] = dict(corner="ss_mm", temp=-40, vpwr=vpwr, n=a.samples, mode=mode, runs=[], found=None, searched=[],
                             stated=stated)
            if mode == "look":
                samples(a.mc_vddl)
            elif mode == "check":
                samples(stated)
        if "static" in parts:
            for sec in SECTIONS:
                futs[f"static_{sec}"] = pool.submit(static_job, ctx, sec, list(TEMPS), sub_run(f"static_{sec}"))
        if kit:
            futs["kit_sweep"] = pool.submit(sweep_job, kit, "ss", [-40], a.step, sub_run("kit", "sweep_ss"))
        if mode == "check" and "mc" in parts:
            below = round(stated - a.step, 6)
            low, _ = nominal()
            if low is not None and below >= low - 1e-6:   # the nominal cell flips there: the samples must show it
                samples(below)
        elif mode == "search" and "mc" in parts:
            low, _ = nominal()
            if low is None:
                raise ToolError("no lowest VDDL at ss -40 C: the cell fails at VDDL = VPWR, no mismatch run")
            v, top = low, min(vpwr, low + a.search_span) + 1e-6
            while v <= top:
                samples(v)
                res["mc"]["searched"].append(v)
                r = collect(v)
                if sum(1 for s in r["samples"] if sample_ok(s, vpwr)) == a.samples:
                    res["mc"]["found"] = res["mc"]["stated"] = v
                    break
                v = round(v + a.step, 6)
        for v in list(mc):
            collect(v)
        for k, fu in futs.items():
            out, res["walls"][k] = fu.result()
            if k.startswith("sweep"):
                res["sweeps"][k[-2:]] = out
            elif k.startswith("static"):
                res["static"][k[-2:]] = out
            else:
                res["kit"] = dict(cell=KIT_CELL, netlist=kit["netlist"], steps=out["-40"])
    sweeps = res.pop("sweeps")
    res["sweeps"] = {corner_key(s, t): dict(corner=s, temp=t, vpwr=SECTIONS[s], steps=sweeps[s][str(t)])
                     for s, t in SWEEPS if s in sweeps}
    res["wall"] = round(time.time() - t0, 2)
    with open(os.path.join(runroot, "results.json"), "w") as f:
        json.dump(res, f, indent=1)
    return res


# ------------------------------------------------------------------------------------------------

def overrides(a):
    out = {}
    for flag, h in zip(("limit", "bound", "vddl_bound", "stated"), LIMITS):
        for s in getattr(a, flag):
            m = re.match(rf"^(\w+):(-?\d+)=({NUM})$", s)
            if not m or m[1] not in SECTIONS:
                raise ToolError(f"--{flag.replace('_', '-')} {s}: want CORNER:TEMP=VALUE, CORNER one of {', '.join(SECTIONS)}")
            out.setdefault(h, {})[corner_key(m[1], int(m[2]))] = float(m[3])
    return out


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0],
                                 formatter_class=argparse.RawDescriptionHelpFormatter, epilog=__doc__)
    for p in ("cell", "netlist", "run_dir"):
        ap.add_argument(p, nargs="?")
    for flag, kw in (("--evaluate", {}), ("--spec", {}), ("--parts", dict(default="sweep,mc,static")),
                     ("--jobs", dict(type=int, default=2)), ("--step", dict(type=float, default=STEP)),
                     ("--samples", dict(type=int, default=200)), ("--seed", dict(type=int, default=1)),
                     ("--mc-runs", dict(type=int, default=2)), ("--mc-vddl", dict(type=float)),
                     ("--search-span", dict(type=float, default=0.2)),
                     ("--hold-limit", dict(type=float, default=HOLD_LIMIT))):
        ap.add_argument(flag, **kw)
    for flag in ("--limit", "--bound", "--vddl-bound", "--stated"):
        ap.add_argument(flag, action="append", default=[])
    for flag in ("--kit", "--write-spec", "--new-bounds"):
        ap.add_argument(flag, action="store_true")
    a = ap.parse_args()
    name = a.cell or "?"
    try:
        over = overrides(a)
        parts, mode = [], None
        if a.evaluate:
            res = mi.load_results(a.evaluate)
            name = res.get("cell", name)
        else:
            if not (a.cell and a.netlist and a.run_dir):
                ap.error("CELL NETLIST RUN_DIR (or --evaluate RESULTS.json)")
            a.cell = name = a.cell[len(PREFIX):] if a.cell.startswith(PREFIX) else a.cell
            parts = [p.strip() for p in a.parts.split(",") if p.strip()]
            if not parts or set(parts) - {"sweep", "mc", "static"}:
                raise ToolError(f"--parts {a.parts}: want some of sweep, mc, static")
            if not (0.001 <= a.step <= 0.2) or a.samples < 1 or a.mc_runs < 1 or a.seed < 1 or not 0 < a.search_span <= 1:
                raise ToolError("want --step 0.001..0.2 V, --search-span 0..1 V and --samples, --mc-runs, --seed of at "
                                "least 1")
            mode = "look" if a.mc_vddl is not None else "search" if a.write_spec or a.new_bounds else "check"
            if "mc" in parts and mode != "look" and "sweep" not in parts:
                raise ToolError("the mismatch check needs the nominal sweep at ss -40 C (--parts sweep,mc) or --mc-vddl")
            check_ports(a.netlist, PREFIX + a.cell, {})   # the netlist, before anything runs
        spec = a.spec or os.path.join(ROOT, "cells", name, "spec.md")
        tables = None if a.new_bounds else spec_tables(spec)   # the limits, before anything is simulated
        stated = None
        if not a.evaluate and tables is not None:   # every limit the parts to run will read is stated
            lim = limits_for(dict(sweeps=[corner_key(*c) for c in SWEEPS] if "sweep" in parts else [],
                                  static={c: TEMPS for c in SECTIONS} if "static" in parts else {},
                                  mc=dict(mode=mode) if "mc" in parts and mode == "check" else None), tables, spec, over)
            if "mc" in parts and mode == "check":
                stated = lim[STATED][MC_KEY]
                k = (SECTIONS["ss"] - stated) / a.step
                if abs(k - round(k)) > 1e-6 or stated <= 0:
                    raise ToolError(f"{spec}: the stated lowest VDDL {stated:g} V is not on the sweep's grid "
                                    f"({SECTIONS['ss']:g} V less a multiple of {a.step:g} V)")
        if not a.evaluate:
            os.makedirs(os.path.abspath(a.run_dir), exist_ok=True)
            res = run(a, parts, os.path.abspath(a.run_dir), mode, stated)
        if res.get("mc") and res["mc"]["mode"] == "search":   # the figure found is the one stated (an override wins)
            over[STATED] = dict({MC_KEY: res["mc"]["found"]}, **over.get(STATED, {}))
        lim = limits_for(res, new_limits(res) if tables is None else tables, spec, over)
        ok, lines = evaluate(res, lim, a.hold_limit)
        print("\n".join(lines))
        if a.write_spec:
            mi.write_spec(spec, spec_section(res, lim))
            print(f"MARGIN_LS wrote the Margins section of {spec}")
        if not a.evaluate:
            print(f"MARGIN_LS {name}: ngspice " + ", ".join(f"{k} {w:.1f} s" for k, w in res["walls"].items())
                  + f"; {res['wall']:.1f} s wall")
        return 0 if ok else 1
    except ToolError as e:
        print(f"MARGIN_LS ERROR {name}: {e}")
        return 2
    except Exception as e:  # anything unexpected is a tool error, never a pass
        print(f"MARGIN_LS ERROR {name}: {type(e).__name__}: {e}")
        return 2


if __name__ == "__main__":
    sys.exit(main())
