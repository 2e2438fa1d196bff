#!/usr/bin/env python3
"""Every check of minirail, run from `make test` (and .ci/run).

One test walks every folder under cells/, so a new cell is covered by adding its folder.
Each check prints PASS or FAIL with its figures; every planted fault must be caught.
Run folders: build/test/<check>/, one per worker. Exit 1 if anything failed.
"""
import concurrent.futures as cf
import filecmp
import os
import re
import shutil
import subprocess
import sys
import threading
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, os.environ.get("BUILD", "build"))
TEST = os.path.join(BUILD, "test")
BIN = os.path.join(ROOT, "target", "release", "minirail")
PY = os.environ.get("PYTHON_EXE", "python3")
VENV_PY = os.path.join(BUILD, "venv", "bin", "python")
LIB = "minirail_tt_025C_1v80.lib"
ENV = dict(os.environ, MINIRAIL_PYTHON=VENV_PY)

results = []
lock = threading.Lock()


def sh(cmd, cwd=ROOT, env=None, timeout=3600):
    """Runs a command; returns (exit code, stdout+stderr)."""
    p = subprocess.run(cmd, cwd=cwd, env=env or ENV, shell=isinstance(cmd, str), stdout=subprocess.PIPE,
                       stderr=subprocess.STDOUT, text=True, timeout=timeout)
    return p.returncode, p.stdout


def record(name, ok, detail=""):
    with lock:
        results.append((name, ok))
        print(f"{'PASS' if ok else 'FAIL'} {name}" + (f": {detail}" if detail else ""), flush=True)


def last(text, pattern):
    """The last line of text matching pattern, or ''."""
    hits = [l for l in text.splitlines() if re.search(pattern, l)]
    return hits[-1].strip() if hits else ""


def cells():
    out = []
    for d in sorted(os.listdir(os.path.join(ROOT, "cells"))):
        cdl = os.path.join(ROOT, "cells", d, f"{d}.cdl")
        if os.path.isfile(cdl):
            logic = any(re.match(r"^[xXmM]", l) for l in open(cdl))
            out.append((d, logic))
    return out


def gds_of(run, cell):
    return os.path.join(run, cell, f"minirail__{cell}.gds")


def fresh(path):
    shutil.rmtree(path, ignore_errors=True)
    os.makedirs(path)
    return path


# ---------------------------------------------------------------------------------------------
# checks that read a result: each is also run on a planted fault and must say "fail" there

def magic_drc(layout, top, run):
    rc, out = sh(["signoff/magic_drc.sh", layout, top, run])
    return rc, last(out, r"^DRC_COUNT"), out


def klayout_drc(layout, top, run):
    rc, out = sh(["signoff/klayout_drc.sh", layout, top, run])
    return rc, last(out, r"^KLAYOUT_DRC"), out


def lvs(layout, cell, ref, run):
    rc, out = sh(["signoff/lvs.sh", layout, cell, ref, run])
    return rc, last(out, r"^LVS")


def rows(kind, cell_gds, run, tag, lib=None):
    """A test layout of cell_gds with the library's tap and fill (signoff/assemble_rows.py)."""
    out = os.path.join(run, f"{tag}.gds")
    lib = lib or os.path.join(TEST, "gen")
    rc, text = sh([PY, "signoff/assemble_rows.py", kind, "--cell", cell_gds, "--tap", gds_of(lib, "tap_1"),
                   "--fill", gds_of(lib, "fill_1"), "--out", out, "--top", tag])
    if rc != 0:
        raise RuntimeError(text)
    return out


def bench(cell, netlist, run):
    rc, out = sh(["cells/run_bench.sh", f"cells/{cell}", netlist, run])
    vals = dict(re.findall(r"^RESULT (\S+) (\S+)$", out, re.M))
    return rc, vals, out


# ---------------------------------------------------------------------------------------------

def solver_optimal(report):
    return "solver status OPTIMAL" in report


def same_files(pairs):
    """The pairs (built, reference) whose contents differ or are missing."""
    return [r for b, r in pairs if not (os.path.isfile(b) and os.path.isfile(r) and filecmp.cmp(b, r, shallow=False))]


def check_unit():
    rc, out = sh(["cargo", "test", "--release", "--locked", "-q"])
    record("rust unit tests (netlist, rules)", rc == 0, last(out, r"test result"))


def check_cell(cell, logic):
    run = fresh(os.path.join(TEST, "cell", cell))
    gen = os.path.join(BUILD, "test", "gen")
    gds = gds_of(gen, cell)
    mag = gds[:-4] + ".mag"
    lef = gds[:-4] + ".lef"
    # determinism: a second run into another folder gives byte-identical views
    again = fresh(os.path.join(run, "again"))
    rc, out = sh([BIN, "--out", again, f"cells/{cell}"])
    same = rc == 0 and not same_files([(os.path.join(gen, cell, f), os.path.join(again, cell, f))
                                       for f in os.listdir(os.path.join(gen, cell))])
    record(f"{cell}: two generator runs give byte-identical files", same)
    report = open(os.path.join(gen, cell, "report.txt")).read()
    if logic:
        record(f"{cell}: CP-SAT status", solver_optimal(report), last(report, "solver geometry"))
        record(f"{cell}: greedy baseline legal in the model", "greedy model violations 0" in report,
               last(report, r"^width") + "; " + last(report, r"^output"))
    # Magic drc(full) on the cell between taps, from the GDS and from Magic's own view (.mag)
    between = rows("between_taps", gds, run, f"{cell}_between_taps")
    rc, count, _ = magic_drc(between, f"{cell}_between_taps", os.path.join(run, "drc_between"))
    record(f"{cell}: Magic DRC, cell between taps (GDS)", rc == 0 and count == "DRC_COUNT 0", count)
    magview = os.path.join(TEST, "magview")
    between = rows("between_taps", gds_of(magview, cell), run, f"{cell}_mag_between_taps", lib=magview)
    rc, count, _ = magic_drc(between, f"{cell}_mag_between_taps", os.path.join(run, "drc_mag"))
    record(f"{cell}: Magic DRC, cell between taps (.mag view)", rc == 0 and count == "DRC_COUNT 0", count)
    rc, count, _ = klayout_drc(gds, f"minirail__{cell}", os.path.join(run, "kdrc"))
    record(f"{cell}: KLayout DRC (feol, beol, offgrid)", rc == 0 and count == "KLAYOUT_DRC 0", count)
    # abutment: itself, mirrored, the tap and fill; the next row flipped
    abut = rows("abut_rows", gds, run, f"{cell}_abut_rows")
    rc, count, _ = magic_drc(abut, f"{cell}_abut_rows", os.path.join(run, "drc_abut"))
    record(f"{cell}: Magic DRC, abutted and flipped rows", rc == 0 and count == "DRC_COUNT 0", count)
    rc, count, _ = klayout_drc(abut, f"{cell}_abut_rows", os.path.join(run, "kdrc_abut"))
    record(f"{cell}: KLayout DRC, abutted and flipped rows", rc == 0 and count == "KLAYOUT_DRC 0", count)
    for view in (gds, mag):
        rc, line = lvs(view, f"minirail__{cell}", f"cells/{cell}/{cell}.cdl", os.path.join(run, "lvs_" + view[-3:]))
        record(f"{cell}: LVS against the CDL ({view[-3:]})", rc == 0, line)
    rc, out = sh([PY, "signoff/check_lef_tracks.py", lef])
    record(f"{cell}: LEF pins on tracks, SITE and SIZE", rc == 0, last(out, "LEF_TRACKS"))
    tb = os.path.join(ROOT, "cells", cell, f"tb_{cell}.spice")
    if os.path.isfile(tb):
        rc1, pre, _ = bench(cell, f"cells/{cell}/{cell}.cdl", os.path.join(run, "bench_pre"))
        pex = os.path.join(BUILD, "pex", cell, f"minirail__{cell}.pex.spice")
        rc2, post, _ = bench(cell, pex, os.path.join(run, "bench_post"))
        ps = lambda v, k, s: f"{float(v[k]) * s:.1f}" if k in v else "?"
        record(f"{cell}: bench pre-layout (CDL)", rc1 == 0,
               f"tpd {ps(pre, 'tpd_s', 1e12)} ps, E/transition {ps(pre, 'e_avg_per_transition_J', 1e15)} fJ")
        record(f"{cell}: bench post-layout (Magic extraction, C)", rc2 == 0,
               f"tpd {ps(post, 'tpd_s', 1e12)} ps (pre {ps(pre, 'tpd_s', 1e12)}), "
               f"E/transition {ps(post, 'e_avg_per_transition_J', 1e15)} fJ (pre {ps(pre, 'e_avg_per_transition_J', 1e15)})")


def check_library():
    lib = os.path.join(BUILD, "lib")
    rc, out = sh(["char/check_liberty.sh", os.path.join(lib, LIB), os.path.join(lib, "minirail.v")])
    record("Liberty and Verilog read by OpenSTA, Yosys and Icarus", rc == 0, f"{out.count('ok ')} tool reads")
    pairs = [(os.path.join(lib, "minirail.lef"), os.path.join(ROOT, "lef/minirail.lef"))] + \
            [(os.path.join(lib, f), os.path.join(ROOT, "char", f)) for f in (LIB, "minirail.v", "datasheet.md")]
    stale = [os.path.relpath(r, ROOT) for r in same_files(pairs)]
    record("committed LEF, Liberty, Verilog and datasheet equal a fresh build (make golden)", not stale,
           "stale: " + ", ".join(stale) if stale else "")


def check_block():
    run = fresh(os.path.join(BUILD, "flow", "inv_chain"))
    lib = os.path.join(BUILD, "lib")
    env = dict(ENV, MINIRAIL_LEF=os.path.join(lib, "minirail.lef"), MINIRAIL_LIB=os.path.join(lib, LIB),
               MINIRAIL_GDS=os.path.join(lib, "minirail.gds"), NUM_CORES="1")
    t0 = time.time()
    rc, out = sh(["flow/run_block.sh", run], env=env)
    record("block inv_chain: OpenROAD flow to a routed GDS", rc == 0 and os.path.isfile(
        os.path.join(run, "results/minirail/inv_chain/base/6_final.gds")), f"{time.time() - t0:.0f} s")
    if rc != 0:
        print(out[-3000:])
        return
    for script, want in [("route_drc.sh", "ROUTE_DRC"), ("check_taps.sh", "TAP_"), ("magic_drc_block.sh", "DRC_COUNT"),
                         ("klayout_drc_block.sh", "KLAYOUT_DRC_COUNT"), ("lvs_block.sh", "LVS")]:
        rc, out = sh([f"flow/signoff/{script}", run], env=env)
        record(f"block inv_chain: {script}", rc == 0, last(out, want))
    block_faults(run, env)


def block_faults(run, env):
    """Each block check on a planted fault must fail."""
    res = os.path.join(run, "results/minirail/inv_chain/base")
    bad = fresh(os.path.join(TEST, "fault_block"))
    env = dict(env, SIGNOFF_OUT=bad)
    # a met1 speck in the final GDS: both DRC decks must flag it
    speck = os.path.join(bad, "speck.gds")
    rc, out = sh([PY, "tests/plant.py", "speck", os.path.join(res, "6_final.gds"), speck])
    for script, want in [("magic_drc_block.sh", "DRC_COUNT"), ("klayout_drc_block.sh", "KLAYOUT_DRC_COUNT")]:
        rc, out = sh([f"flow/signoff/{script}", run], env=dict(env, GDS=speck))
        record(f"fault caught: met1 speck in the block ({script})", rc == 1, last(out, want))
    # the routed netlist with two inverters' inputs swapped: LVS must fail
    rewired = os.path.join(bad, "rewired.v")
    sh([PY, "tests/plant.py", "rewire", os.path.join(run, "signoff", "lvs", "inv_chain_lvs.v"), rewired])
    rc, out = sh(["flow/signoff/lvs_block.sh", run], env=dict(env, LVS_VERILOG=rewired))
    record("fault caught: block netlist rewired (lvs_block.sh)", rc == 1, last(out, "LVS"))
    # one violation in the detailed router's report
    rpt = os.path.join(bad, "5_route_drc.rpt")
    with open(rpt, "w") as f:
        f.write("violation type: Short\n  srcs: net1 net2\n  bbox = ( 10, 10 ) - ( 10.1, 10.1 ) on Layer met1\n")
    rc, out = sh(["flow/signoff/route_drc.sh", run], env=dict(env, ROUTE_DRC_RPT=rpt))
    record("fault caught: a detailed-route violation (route_drc.sh)", rc == 1, last(out, "ROUTE_DRC"))
    # the placed block without its taps
    no_taps = os.path.join(bad, "no_taps.odb")
    sh(["openroad", "-no_init", "-exit", "tests/remove_taps.tcl"], env=dict(env, IN=os.path.join(res, "6_final.odb"), OUT=no_taps))
    rc, out = sh(["flow/signoff/check_taps.sh", run], env=dict(env, ODB=no_taps))
    record("fault caught: taps removed from the block (check_taps.sh)", rc == 1, last(out, "TAP_ROWS_OVER"))


def check_faults():
    """The planted faults of the spine: each check must report its fault."""
    run = fresh(os.path.join(TEST, "faults"))
    gen = os.path.join(BUILD, "test", "gen")
    gds = gds_of(gen, "inv_1")
    # 1. a spacing constraint deleted from the model: Magic DRC flags the layout
    rc, out = sh([BIN, "--drop-rule", "licon.11", "--out", os.path.join(run, "drop"), "cells/inv_1"])
    layout = rows("between_taps", gds_of(os.path.join(run, "drop"), "inv_1"), run, "drop_between_taps")
    rc, count, text = magic_drc(layout, "drop_between_taps", os.path.join(run, "drop_drc"))
    record("fault caught: licon.11 dropped from the model (Magic DRC)", rc == 1 and "licon.11" in text, count)
    # 2. A and Y labels swapped: LVS
    for fault, what in [("swap-labels", "A and Y labels swapped"), ("drop-contact", "a contact left out")]:
        bad = os.path.join(run, f"{fault}.gds")
        rc, out = sh([PY, "tests/plant.py", fault, gds, bad])
        rc, line = lvs(bad, "minirail__inv_1", "cells/inv_1/inv_1.cdl", os.path.join(run, fault))
        record(f"fault caught: {what} (LVS)", rc == 1, line)
    # 4. the tap removed from the row: Magic DRC (nwell.4, LU.2, LU.3)
    no_tap = rows("no_tap", gds, run, "no_tap")
    rc, count, text = magic_drc(no_tap, "no_tap", os.path.join(run, "no_tap_drc"))
    record("fault caught: taps removed from the rows (Magic DRC)", rc == 1 and "nwell.4" in text, count)
    # 5. a pin moved off its track: the LEF track check
    bad = os.path.join(run, "off_track.lef")
    sh([PY, "tests/plant.py", "pin-off-track", gds[:-4] + ".lef", bad])
    rc, out = sh([PY, "signoff/check_lef_tracks.py", bad])
    record("fault caught: pin A moved off its track (LEF track check)", rc == 1, last(out, "LEF_TRACKS"))
    # the solver stopped by a tiny conflict limit: the status check must refuse the result
    rc, out = sh([BIN, "--out", os.path.join(run, "limited"), "cells/inv_1"], env=dict(ENV, MINIRAIL_MAX_CONFLICTS="1"))
    rep = os.path.join(run, "limited", "inv_1", "report.txt")
    text = open(rep).read() if os.path.isfile(rep) else out
    record("fault caught: CP-SAT stopped by its conflict limit (status check)", not solver_optimal(text), last(text, "solver|error"))
    # a view that differs by one byte: the byte-identity / golden comparison
    changed = os.path.join(run, "changed.lef")
    shutil.copy(gds[:-4] + ".lef", changed)
    with open(changed, "a") as f:
        f.write("\n")
    record("fault caught: a LEF one byte longer (file comparison)", same_files([(gds[:-4] + ".lef", changed)]) == [changed])
    # the other checks, each on its own fault
    bad = os.path.join(run, "speck.gds")
    sh([PY, "tests/plant.py", "speck", gds, bad])
    rc, count, _ = klayout_drc(bad, "minirail__inv_1", os.path.join(run, "speck_kdrc"))
    record("fault caught: met1 speck (KLayout DRC)", rc == 1, count)
    bad = os.path.join(run, "open_pfet.spice")
    sh([PY, "tests/plant.py", "open-pfet", os.path.join(BUILD, "pex", "inv_1", "minirail__inv_1.pex.spice"), bad])
    rc, _, out = bench("inv_1", bad, os.path.join(run, "bench_open"))
    record("fault caught: pfet drain opened in the netlist (bench function check)", rc != 0, last(out, "FUNCTION"))
    bad = os.path.join(run, "broken.lib")
    sh([PY, "tests/plant.py", "liberty", os.path.join(BUILD, "lib", LIB), bad])
    rc, out = sh(["char/check_liberty.sh", bad, os.path.join(BUILD, "lib", "minirail.v")])
    record("fault caught: a broken Liberty table (OpenSTA/Yosys read)", rc != 0, last(out, "FAIL"))


def check_bad_inputs():
    """Bad input: a clear error naming file and line, exit != 0, no output at all."""
    cases = [
        ("malformed netlist", "tests/fixtures/bad/malformed/inv_1", [], r"malformed/inv_1/inv_1\.cdl:4: transistor"),
        ("unknown device", "tests/fixtures/bad/unknown_device/inv_1", [], r"unknown_device/inv_1/inv_1\.cdl:5: unknown device"),
        ("rule missing from the table", "cells/inv_1", ["--rules", "tests/fixtures/bad/missing_rule.csv"], r"missing_rule\.csv:\d+: rule 'licon.11'"),
        ("cell that cannot fit the template", "tests/fixtures/bad/too_wide/inv_1", [], r"too_wide/inv_1/inv_1\.cdl:5: .*does not fit the template"),
    ]
    for name, cell, opts, pattern in cases:
        out_dir = os.path.join(TEST, "bad", name.replace(" ", "_"))
        shutil.rmtree(out_dir, ignore_errors=True)
        rc, out = sh([BIN] + opts + ["--out", out_dir, "--lib", out_dir + "_lib", cell])
        clean = not os.path.exists(out_dir) and not os.path.exists(out_dir + "_lib")
        record(f"bad input: {name}", rc != 0 and re.search(pattern, out) is not None and clean, out.strip().splitlines()[-1] if out.strip() else "")


def main():
    kit = os.path.join(os.environ.get("PDK_ROOT", ""), os.environ.get("PDK", ""))
    if not os.environ.get("PDK_ROOT") or not os.environ.get("PDK") or not os.path.isdir(kit):
        print(f"nokit: no process kit at $PDK_ROOT/$PDK ({kit}); nothing was checked")
        return 1
    t0 = time.time()
    os.makedirs(TEST, exist_ok=True)
    # the library under test: a fresh build of every view
    rc, out = sh(["make", "library"])
    record("make library (cells, extraction, characterization)", rc == 0)
    if rc != 0:
        print(out[-4000:])
        return 1
    gen = fresh(os.path.join(TEST, "gen"))
    rc, out = sh([BIN, "--out", gen] + [f"cells/{c}" for c, _ in cells()])
    record("generator run for the tests", rc == 0)
    # Magic's own GDS of every .mag view, for the .mag sign-off
    magview = fresh(os.path.join(TEST, "magview"))
    for c, _ in cells():
        os.makedirs(os.path.join(magview, c))
        rc, out = sh(["signoff/mag_to_gds.sh", gds_of(gen, c)[:-4] + ".mag", f"minirail__{c}", gds_of(magview, c)])
        if rc != 0:
            record(f"{c}: Magic reads the .mag view", False, out[-500:])
    # two workers: the block flow on one, everything else on the other
    with cf.ThreadPoolExecutor(max_workers=2) as pool:
        block = pool.submit(check_block)
        serial = [check_unit] + [lambda c=c, l=l: check_cell(c, l) for c, l in cells()] + \
                 [check_library, check_faults, check_bad_inputs]
        for f in serial:
            try:
                f()
            except Exception as e:  # a crashed check is a failed check
                record(f"{getattr(f, '__name__', 'check')} crashed", False, str(e)[:500])
        block.result()
    failed = [n for n, ok in results if not ok]
    print(f"\n{len(results) - len(failed)} passed, {len(failed)} failed, {time.time() - t0:.0f} s")
    for n in failed:
        print(f"  FAILED: {n}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
