"""The spine's planted faults (each check must report its fault) and the DRC and solver gates."""
import os
import re
import shutil

from harness import sh, record, fresh, last, TEST, BUILD, BIN, PY, ENV, LIB, gds_of, pex_of, built_lib
from checks.common import GEN, magic_drc, klayout_drc, lvs, rows, bench, solver_optimal, same_files


def check_faults():
    run = fresh(os.path.join(TEST, "faults"))
    gds = gds_of(GEN, "inv_1")
    # a spacing constraint deleted from the model: Magic DRC flags the layout
    sh([BIN, "--drop-rule", "licon.11", "--out", os.path.join(run, "drop"), "cells/inv_1"])
    layout = rows("between_taps", gds_of(os.path.join(run, "drop"), "inv_1"), run, "drop_between_taps")
    rc, count, text = magic_drc(layout, "drop_between_taps", os.path.join(run, "drop_drc"))
    record("fault caught: licon.11 dropped from the model (Magic DRC)", rc == 1 and "licon.11" in text, count)
    for fault, what in [("swap-labels", "A and Y labels swapped"), ("drop-contact", "a contact left out")]:
        bad = os.path.join(run, f"{fault}.gds")
        sh([PY, "tests/plant.py", fault, gds, bad])
        rc, line = lvs(bad, "minirail__inv_1", "cells/inv_1/inv_1.cdl", os.path.join(run, fault))
        record(f"fault caught: {what} (LVS)", rc == 1, line)
    # the taps removed from the rows: Magic DRC (nwell.4, LU.2, LU.3)
    no_tap = rows("no_tap", gds, run, "no_tap")
    rc, count, text = magic_drc(no_tap, "no_tap", os.path.join(run, "no_tap_drc"))
    record("fault caught: taps removed from the rows (Magic DRC)", rc == 1 and "nwell.4" in text, count)
    # a pin moved off its track: the LEF track check
    bad = os.path.join(run, "off_track.lef")
    sh([PY, "tests/plant.py", "pin-off-track", gds[:-4] + ".lef", bad])
    rc, out = sh([PY, "signoff/check_lef_tracks.py", bad])
    record("fault caught: pin A moved off its track (LEF track check)", rc == 1, last(out, "LEF_TRACKS"))
    # a LEF one byte longer: the byte comparison of the committed LEF
    changed = os.path.join(run, "changed.lef")
    shutil.copy(gds[:-4] + ".lef", changed)
    with open(changed, "a") as f:
        f.write("\n")
    record("fault caught: a LEF one byte longer (file comparison)", same_files([(gds[:-4] + ".lef", changed)]) == [changed])
    bad = os.path.join(run, "speck.gds")
    sh([PY, "tests/plant.py", "speck", gds, bad])
    rc, count, _ = klayout_drc(bad, "minirail__inv_1", os.path.join(run, "speck_kdrc"))
    record("fault caught: met1 speck (KLayout DRC)", rc == 1, count)
    bad = os.path.join(run, "open_pfet.spice")
    sh([PY, "tests/plant.py", "open-pfet", pex_of("inv_1"), bad])
    rc, _, out = bench("inv_1", bad, os.path.join(run, "bench_open"))
    record("fault caught: pfet drain opened in the netlist (bench function check)", rc != 0, last(out, "FUNCTION"))
    bad = os.path.join(run, "broken.lib")
    sh([PY, "tests/plant.py", "liberty", built_lib(), bad])
    rc, out = sh(["char/check_liberty.sh", bad, os.path.join(BUILD, "lib", "minirail.v")])
    record("fault caught: a broken Liberty table (OpenSTA/Yosys read)", rc != 0, last(out, "FAIL"))


def check_drc_gate():
    """DRC count: one met1 rectangle just under met1.6's 0.083 um2 is exactly one error in both decks; just over, none."""
    run = fresh(os.path.join(TEST, "gate_drc"))
    between = rows("between_taps", gds_of(GEN, "inv_1"), run, "gate")
    for size, area, errors in (("0.28x0.29", 0.0812, 1), ("0.29x0.29", 0.0841, 0)):
        gds = os.path.join(run, f"met1_{size}.gds")
        sh([PY, "tests/plant.py", f"met1-square:{size}", between, gds])
        verdict = "fails" if errors else "passes"
        rc, count, _ = magic_drc(gds, "gate", os.path.join(run, f"magic_{size}"))
        record(f"gate: a met1 {size} um ({area} um2) beside inv_1 {verdict} Magic DRC",
               (rc, count) == ((1, "DRC_COUNT 1") if errors else (0, "DRC_COUNT 0")), count)
        rc, count, _ = klayout_drc(gds, "gate", os.path.join(run, f"klayout_{size}"))
        record(f"gate: a met1 {size} um ({area} um2) beside inv_1 {verdict} KLayout DRC",
               (rc, count) == ((1, "KLAYOUT_DRC 1") if errors else (0, "KLAYOUT_DRC 0")), count)


def check_solver_gate():
    """Solver status: at the smallest conflict limit where every solve is proven (found by bisection; CP-SAT may
    pass its limit by a few conflicts, so the reported count is only a start) the status check accepts, one below it
    refuses, and a limit of 0 is refused."""
    run = fresh(os.path.join(TEST, "gate_solver"))

    seen = {}

    def attempt(limit):
        """(every solve proven, the status check's verdict, its line) for one limit, each limit run once."""
        if limit in seen:
            return seen[limit]
        out_dir = os.path.join(run, str(limit))
        rc, out = sh([BIN, "--max-conflicts", str(limit), "--out", out_dir, "cells/inv_1"])
        rep = os.path.join(out_dir, "inv_1", "report.txt")
        text = open(rep).read() if os.path.isfile(rep) else out
        solves = re.findall(r"^solver (?:topology|geometry|alternative) (\S+) ", text, re.M)
        proven = bool(solves) and all(set(s.split(",")) <= {"OPTIMAL", "INFEASIBLE"} for s in solves)
        seen[limit] = proven, solver_optimal(text), last(text, r"solver status|error")
        return seen[limit]

    report = open(os.path.join(GEN, "inv_1", "report.txt")).read()
    hi = max(int(n) for n in re.findall(r"^solver \w+ .*\(conflicts (\d+),", report, re.M)) + 1
    while not attempt(hi)[0]:
        hi *= 2
    lo = 0  # a limit of 0 proves nothing
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if attempt(mid)[0]:
            hi = mid
        else:
            lo = mid
    for limit, want in ((hi, True), (hi - 1, False), (0, False)):
        _, optimal, line = attempt(limit)
        record(f"gate: CP-SAT with a conflict limit of {limit} (every solve is proven from {hi}) is "
               f"{'accepted' if want else 'refused'} by the status check", optimal == want, line)