#!/usr/bin/env python3
"""Every check of minirail, run from `make test` (and .ci/run).

One pass walks every folder under cells/, so a new cell is covered by adding its folder.
Each check prints PASS or FAIL with its figures; every planted fault must be caught.
Order: the central cells (isolation cells, level shifters) and the routed blocks first, and the run
stops at the first failure there; then sequential cells; then the rest and the library-wide checks.
Run folders: build/test/<check>/, one per worker. Exit 1 if anything failed.
"""
import concurrent.futures as cf
import os
import re
import sys
import time

sys.dont_write_bytecode = True  # no __pycache__ in the repo
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from harness import sh, record, results, fresh, cells, gds_of, TEST  # noqa: E402
from checks import antenna, antenna_block, arcs, block, cell, faults, function, generator, generator_input, island, kit_table, layout, library, margin, milestones, netlist, supply, upf, walkthrough  # noqa: E402
from checks.common import GEN, MAGVIEW  # noqa: E402

WORKERS = int(os.environ.get("MINIRAIL_TEST_WORKERS", "2"))


def group_of(name):
    """central: the interface cells minirail exists for; sequential: flops and latches; rest: the others."""
    if re.match(r"(iso|lsbuf|lsclk)", name):
        return "central"
    if re.match(r"(df|dl|sdf|latch)", name):
        return "sequential"
    return "rest"


def per_cell(names):
    """The checks of each cell folder: sign-off, and for logic cells the Liberty and function after extraction."""
    tasks = []
    for name, logic in cells():
        if name not in names:
            continue
        tasks.append((f"{name} sign-off", lambda n=name, l=logic: cell.check_cell(n, l)))
        tasks.append((f"{name} LEF against GDS", lambda n=name: layout.check_lef_vs_gds([n])))
        if logic:
            tasks.append((f"{name} arcs", lambda n=name: arcs.check_arcs([n])))
            tasks.append((f"{name} function", lambda n=name: function.check_function([n])))
        if logic and name.startswith("iso"):   # isolation cells: clamp hold and no crowbar, 9 corners, and the fault
            tasks.append((f"{name} margins", lambda n=name: margin.check_margins(n)))
            tasks.append((f"{name} margin fault", lambda n=name: margin.check_margin_faults(n)))
        if logic and name.startswith("lsbuf"):   # level shifters: lowest VDDL, mismatch, static current, VDDL to 0
            tasks.append((f"{name} margins", lambda n=name: margin.check_ls_margins(n)))
    return tasks


def plan():
    names = {g: [n for n, _ in cells() if group_of(n) == g] for g in ("central", "sequential", "rest")}
    library_wide = [
        ("rust unit tests", library.check_unit),
        ("tool reads", library.check_tool_reads),
        ("committed views", library.check_committed_views),
        ("view gates", library.check_view_gates),
        ("merged LEF against GDS", layout.check_lef_vs_gds_library),
        ("no kit cell", layout.check_no_kit_cell),
        ("LEF antenna figures", antenna.check_antennas),
        ("antenna figure faults", antenna.check_antenna_faults),
        ("diode LVS faults", antenna.check_diode_lvs_faults),
        ("antenna repair on a planted long net", antenna_block.check_antenna_block),
        ("second supply never on a row rail", supply.check_second_supply),
        ("second supply faults", supply.check_second_supply_faults),
        ("spine faults", faults.check_faults),
        ("DRC gate", faults.check_drc_gate),
        ("solver gate", faults.check_solver_gate),
        ("arc faults", arcs.check_arc_faults),
        ("level-shifter arc faults", arcs.check_ls_arc_faults),
        ("arc gates", arcs.check_arc_gates),
        ("function faults", function.check_function_faults),
        ("layout faults", layout.check_layout_faults),
        ("generator faults", generator.check_generator_faults),
        ("finger choice", generator.check_finger_choice),
        ("met1 path", generator.check_met1_path),
        ("split gates", generator.check_split_gates),
        ("cells against the kit", lambda: kit_table.check_kit_table(None)),
        ("bad input", generator_input.check_bad_inputs),
        ("just inside the netlist checks", generator_input.check_just_inside),
        ("a run checked whole first", generator_input.check_whole_run_first),
        ("output folders checked first", generator_input.check_output_folders),
        ("generator command line", generator_input.check_command_line),
        ("count limits", generator_input.check_count_limits),
        ("make: no kit, and only what changed", generator_input.check_make),
        ("isolation cells through OpenROAD's UPF flow", upf.check_upf),
        ("margin bad input", margin.check_margin_bad_input),
        ("milestones against GAPS.md", milestones.check_milestones),
        ("milestone faults", milestones.check_milestone_faults),
        ("library netlist", netlist.check_library_netlist),
        ("walkthrough from a user's RTL to a signed-off block", walkthrough.check_walkthrough),
    ]
    return [
        ("central cells and the routed blocks", True,
         [("block", block.check_block), ("island block", island.check_island)] + per_cell(names["central"])),
        ("sequential cells", False, per_cell(names["sequential"])),
        ("the other cells and the library", False, per_cell(names["rest"]) + library_wide),
    ]


TAKEN = []  # (seconds, check) of every check run, for the slowest-checks list CI prints


def timed(name, fn, taken):
    """fn, recording its wall time in taken as it ends (a failure or a crash too)."""
    def run():
        t0 = time.time()
        try:
            return fn()
        finally:
            taken.append((time.time() - t0, name))
    return run


def run_group(title, stop_early, tasks, log=results, note=record, taken=TAKEN):
    """Runs the tasks on the workers; returns False if it stopped early on a failure (log: the verdicts)."""
    t0 = time.time()
    print(f"\n== {title}: {len(tasks)} checks", flush=True)
    failed_before = sum(1 for _, ok in log if not ok)
    with cf.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {pool.submit(timed(name, fn, taken)): name for name, fn in tasks}
        for fut in cf.as_completed(futures):
            try:
                fut.result()
            except Exception as e:  # a crashed check is a failed check
                note(f"{futures[fut]} crashed", False, f"{type(e).__name__}: {str(e)[:500]}")
            if stop_early and sum(1 for _, ok in log if not ok) > failed_before:
                for f in futures:
                    f.cancel()
                print(f"== {title}: stopped at the first failure after {time.time() - t0:.0f} s", flush=True)
                return False
    print(f"== {title}: {time.time() - t0:.0f} s", flush=True)
    return True


def check_stop_early():
    """The runner itself: a failure in a stop-early group leaves the checks queued behind it unrun."""
    log, ran = [], []

    def failing():
        log.append(("planted", False))

    def later(k):
        time.sleep(0.2)
        ran.append(k)
    tasks = [("planted failure", failing)] + [(f"later {k}", lambda k=k: later(k)) for k in range(2 * WORKERS + 2)]
    stopped = not run_group("self-test: a stop-early group with a planted failure", True, tasks, log=log,
                            note=lambda n, ok, d="": log.append((n, ok)), taken=[])
    record("fault caught: a failure in the first group stops the run before the checks queued behind it",
           stopped and len(ran) < len(tasks) - 1, f"{len(ran)} of {len(tasks) - 1} later checks ran")


def main():
    kit = os.path.join(os.environ.get("PDK_ROOT", ""), os.environ.get("PDK", ""))
    if not os.environ.get("PDK_ROOT") or not os.environ.get("PDK") or not os.path.isdir(kit):
        print(f"nokit: no process kit at $PDK_ROOT/$PDK ({kit}); nothing was checked")
        return 1
    t0 = time.time()
    os.makedirs(TEST, exist_ok=True)
    # the library under test: a fresh build of every view
    t_lib = time.time()
    rc, out = sh(["make", "library"])
    TAKEN.append((time.time() - t_lib, "make library (alone)"))
    record("make library (cells, extraction, characterization)", rc == 0)
    if rc != 0:
        print(out[-4000:])
        return 1
    # Magic's own GDS of every .mag view, for the .mag sign-off
    fresh(MAGVIEW)
    for c, _ in cells():
        os.makedirs(os.path.join(MAGVIEW, c))
        rc, out = sh(["signoff/mag_to_gds.sh", gds_of(GEN, c)[:-4] + ".mag", f"minirail__{c}", gds_of(MAGVIEW, c)])
        if rc != 0:
            record(f"{c}: Magic reads the .mag view", False, out[-500:])
    check_stop_early()
    for title, stop_early, tasks in plan():
        if not run_group(title, stop_early, tasks):
            break
    failed = [n for n, ok in results if not ok]
    # where CI's time goes: the slowest checks (wall time, while WORKERS run side by side)
    print(f"\n== the 12 slowest checks of {len(TAKEN)} ({WORKERS} at a time)")
    for took, name in sorted(TAKEN, reverse=True)[:12]:
        print(f"  {took:6.0f} s  {name}")
    print(f"\n{len(results) - len(failed)} passed, {len(failed)} failed, {time.time() - t0:.0f} s")
    for n in failed:
        print(f"  FAILED: {n}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
