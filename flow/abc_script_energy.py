#!/usr/bin/env python3
"""Energy, timing, cells and area of the project's blocks under each of ORFS's two ABC scripts.

For each block (default alu8 and lv_island) and script (ABC_AREA=0: ORFS's abc_speed.script,
ABC_AREA=1: abc_area.script) it runs the whole flow (flow/run_block.sh with ABC_AREA in the
environment) into <work>/<block>/abc_area<N>/ and measures the routed block at its SDC clock with
OpenSTA (abc_power.tcl: 6_final.v, the OpenRCX SPEF 6_final.spef, the block's SDC, the flow's Liberty):
- the worst setup slack, and the period the block would close at (clock period - slack);
- the power at a fixed input activity (--activity transitions per input per clock period, duty 0.5,
  propagated through the cells by OpenSTA), and from a fixed-seed vector simulation: the VCD of
  rtl_sim_block.sh's bench (2000 random vectors, seed 1, one per clock period, the cells' Verilog
  models with their specify delays, so glitches count). Energy per cycle = power x clock period;
- the cells after synthesis (ORFS's synth_stat.txt) and the routed netlist's logic cells (tap and fill
  left out) with their area from the Liberty.
A block with a VDDL island is measured as the Liberty is, at 1.8 V everywhere (tt only).
Usage: flow/abc_script_energy.py [--work build/abc] [--blocks alu8 lv_island] [--activity 0.5]
                                 [--jobs 2] [--reuse]   (--reuse: keep routed runs already there)
Prints a markdown table and the area script's figures over the speed script's.
Exit 0 when every run measured, 1 when a flow or a measurement failed, 2 on bad input.
"""
import argparse
import collections
import concurrent.futures as cf
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
SCRIPTS = {0: "speed (ABC_AREA=0)", 1: "area (ABC_AREA=1)"}


def die(msg):
    print(f"ABC_ENERGY ERROR: {msg}", file=sys.stderr)
    sys.exit(2)


def run(cmd, env, log):
    """Runs cmd, its output into log; returns (exit code, output)."""
    p = subprocess.run(cmd, env=env, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    with open(log, "w") as f:
        f.write(" ".join(cmd) + "\n" + p.stdout)
    return p.returncode, p.stdout


def block_cfg(block):
    """The block's config.mk: a name under flow/blocks/ or a folder's path (anything with a /), as flow/block_dir.sh."""
    return os.path.join(HERE, "blocks", block, "config.mk") if "/" not in block else os.path.join(block, "config.mk")


def block_var(block, name, env):
    """What the block's config.mk (with the platform's) gives name, as the sign-off scripts read it."""
    cfg = block_cfg(block)
    p = subprocess.run(["make", "-s", "--no-print-directory", "-f", cfg, "-f", os.path.join(HERE, "signoff", "print_var.mk"),
                        f"print-{name}"], env=dict(env, PLATFORM_DIR=os.path.join(HERE, "platform", "minirail")),
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if p.returncode != 0:
        die(f"{cfg}: {p.stdout.strip()}")
    return p.stdout.strip()


def liberty_areas(path):
    areas, cell = {}, None
    for line in open(path):
        m = re.match(r"\s*cell\s*\(\s*\"?(\w+)\"?\s*\)", line)
        if m:
            cell = m.group(1)
        m = re.match(r"\s*area\s*:\s*([0-9.]+)", line)
        if m and cell and cell not in areas:
            areas[cell] = float(m.group(1))
    return areas


def routed_cells(netlist, drop):
    """Instances per cell master of a structural netlist, without the dropped (tap, fill) masters."""
    text = open(netlist).read()
    masters = collections.Counter(re.findall(r"^\s*(minirail__\w+)\s+\S+\s*\(", text, re.M))
    return {m: n for m, n in masters.items() if m not in drop}


def synth_cells(stat):
    """The cell count of Yosys' stat after synthesis (the last 'cells' figure of synth_stat.txt)."""
    hits = re.findall(r"^\s*(\d+)\s+[0-9.E+-]*\s*cells$|Number of cells:\s*(\d+)", open(stat).read(), re.M)
    return int([a or b for a, b in hits][-1]) if hits else None


def measure(block, abc, a, env0):
    """Flow and measurement of one block under one script; returns a dict of figures or an error string."""
    work = os.path.join(a.work, os.path.basename(block.rstrip("/")), f"abc_area{abc}")
    env = dict(env0, BLOCK=block, ABC_AREA=str(abc), NUM_CORES="1", SIGNOFF_OUT=os.path.join(work, "measure"))
    nick = block_var(block, "DESIGN_NICKNAME", env) or block_var(block, "DESIGN_NAME", env)
    top = block_var(block, "DESIGN_NAME", env)
    res = os.path.join(work, "results", "minirail", nick, "base")
    os.makedirs(env["SIGNOFF_OUT"], exist_ok=True)
    if not (a.reuse and os.path.isfile(os.path.join(res, "6_final.spef"))):
        rc, out = run([os.path.join(HERE, "run_block.sh"), work], env, os.path.join(a.work, f"{nick}_abc{abc}_flow.log"))
        if rc != 0 or not os.path.isfile(os.path.join(res, "6_final.spef")):
            return f"flow failed (exit {rc}; {work}/flow.log)"
    vcd = os.path.join(env["SIGNOFF_OUT"], "vectors.vcd")
    rc, out = run([os.path.join(HERE, "signoff", "rtl_sim_block.sh"), work], dict(env, RTL_SIM_VCD=vcd),
                  os.path.join(env["SIGNOFF_OUT"], "rtl_sim.log"))
    if rc != 0 or not os.path.isfile(vcd):
        return f"vector simulation failed (exit {rc}; {env['SIGNOFF_OUT']}/rtl_sim.log)"
    sdc = block_var(block, "SDC_FILE", env)
    rc, out = run(["sta", "-no_init", "-no_splash", "-exit", os.path.join(HERE, "abc_power.tcl")],
                  dict(env, NETLIST=os.path.join(res, "6_final.v"), SPEF=os.path.join(res, "6_final.spef"), SDC=sdc,
                       TOP=top, ACTIVITY=str(a.activity), VCD=vcd, LIBERTY=env["MINIRAIL_LIB"]),
                  os.path.join(env["SIGNOFF_OUT"], "power.log"))
    val = lambda key: re.search(rf"^{key} (.*)$", out, re.M)
    got = {k: val(k) for k in ("ABC_PERIOD", "ABC_SETUP_SLACK", "ABC_POWER_ACTIVITY", "ABC_POWER_VCD")}
    if rc != 0 or not all(got.values()):
        return f"OpenSTA failed (exit {rc}; {env['SIGNOFF_OUT']}/power.log)"
    drop = block_var(block, "REMOVE_CELLS_FOR_LEC", env).split()
    cells = routed_cells(os.path.join(res, "6_final.v"), drop)
    areas = liberty_areas(env["MINIRAIL_LIB"])
    stat = os.path.join(work, "reports", "minirail", nick, "base", "synth_stat.txt")
    period = float(got["ABC_PERIOD"].group(1))
    slack = float(got["ABC_SETUP_SLACK"].group(1))
    p_act = float(got["ABC_POWER_ACTIVITY"].group(1).split()[3])
    p_vcd = float(got["ABC_POWER_VCD"].group(1).split()[3])
    return {"period": period, "slack": slack, "closes": period - slack,
            "synth": synth_cells(stat) if os.path.isfile(stat) else None,
            "cells": sum(cells.values()), "area": sum(n * areas.get(m, 0.0) for m, n in cells.items()),
            "p_act": p_act, "e_act": p_act * period * 1e-9 * 1e15, "p_vcd": p_vcd, "e_vcd": p_vcd * period * 1e-9 * 1e15}


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--work", default=os.path.join(ROOT, "build", "abc"))
    ap.add_argument("--blocks", nargs="+", default=["alu8", "lv_island"])
    ap.add_argument("--activity", type=float, default=0.5)
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--reuse", action="store_true")
    a = ap.parse_args()
    if not 0 < a.activity <= 2 or a.jobs < 1:
        die("--activity must be in (0, 2] transitions per clock period and --jobs at least 1")
    for b in a.blocks:
        if not os.path.isfile(block_cfg(b)):
            die(f"no block config {block_cfg(b)} (--blocks takes names under flow/blocks/ or folder paths)")
    a.work = os.path.abspath(a.work)
    os.makedirs(a.work, exist_ok=True)
    lib = os.path.join(ROOT, "build", "lib")
    env = dict(os.environ, MINIRAIL_LEF=os.environ.get("MINIRAIL_LEF", os.path.join(lib, "minirail.lef")),
               MINIRAIL_GDS=os.environ.get("MINIRAIL_GDS", os.path.join(lib, "minirail.gds")),
               MINIRAIL_LIB=os.environ.get("MINIRAIL_LIB", os.path.join(ROOT, "char", "minirail_tt_025C_1v80.lib")))
    for k in ("MINIRAIL_LEF", "MINIRAIL_GDS", "MINIRAIL_LIB"):
        if not os.path.isfile(env[k]):
            die(f"missing library view {env[k]} ({k}; make library writes build/lib)")
    runs = [(b, abc) for b in a.blocks for abc in (0, 1)]
    with cf.ThreadPoolExecutor(max_workers=a.jobs) as pool:
        figs = dict(zip(runs, pool.map(lambda r: measure(r[0], r[1], a, env), runs)))
    print(f"Routed blocks, tt 25 C 1.8 V Liberty, OpenRCX SPEF, each block's SDC clock; E = power x clock period per "
          f"cycle: 'activity' = every input {a.activity:g} transitions per period (duty 0.5) propagated by OpenSTA, "
          "'vectors' = the VCD of 2000 random vectors (seed 1, one per period, cell-model delays). "
          "Cells and area: logic cells of 6_final.v (no tap, fill).\n")
    print("| block | ABC script | clock (ns) | setup slack (ns) | closes at (ns) | cells after synthesis | cells routed | "
          "cell area (µm²) | P activity (µW) | E activity (fJ/cycle) | P vectors (µW) | E vectors (fJ/cycle) |")
    print("|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|")
    failed = False
    for (b, abc), f in figs.items():
        if isinstance(f, str):
            failed = True
            print(f"| {b} | {SCRIPTS[abc]} | {f} |")
            continue
        print(f"| {b} | {SCRIPTS[abc]} | {f['period']:.2f} | {f['slack']:+.3f} | {f['closes']:.3f} | "
              f"{f['synth'] if f['synth'] is not None else '–'} | {f['cells']} | {f['area']:.1f} | {f['p_act'] * 1e6:.2f} | "
              f"{f['e_act']:.1f} | {f['p_vcd'] * 1e6:.2f} | {f['e_vcd']:.1f} |")
    print()
    for b in a.blocks:
        s, r = figs[(b, 0)], figs[(b, 1)]
        if isinstance(s, str) or isinstance(r, str):
            continue
        print(f"{b}: area script / speed script: E activity {r['e_act'] / s['e_act']:.3f}, E vectors "
              f"{r['e_vcd'] / s['e_vcd']:.3f}, closing period {r['closes'] / s['closes']:.3f}, cells routed "
              f"{r['cells'] / s['cells']:.3f}, cell area {r['area'] / s['area']:.3f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
