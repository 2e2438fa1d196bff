"""Sign-off calls shared by the checks: each returns what its script printed, for a record's verdict."""
import filecmp
import os
import re

from harness import sh, last, TEST, BUILD, PY, gds_of

GEN = os.path.join(BUILD, "cells")        # the generator's views of every cell (make library)
MAGVIEW = os.path.join(TEST, "magview")   # Magic's own GDS of every .mag view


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
    lib = lib or GEN
    # a double-height cell stands between single-height logic cells in both rows it spans
    single = ["--single", gds_of(lib, "inv_1")] if os.path.isfile(gds_of(lib, "inv_1")) else []
    rc, text = sh([PY, "signoff/assemble_rows.py", kind, "--cell", cell_gds, "--tap", gds_of(lib, "tap_1"),
                   "--fill", gds_of(lib, "fill_1"), "--out", out, "--top", tag] + single)
    if rc != 0:
        raise RuntimeError(text)
    return out


def bench(cell, netlist, run):
    rc, out = sh(["cells/run_bench.sh", f"cells/{cell}", netlist, run])
    vals = dict(re.findall(r"^RESULT (\S+) (\S+)$", out, re.M))
    return rc, vals, out


def solver_optimal(report):
    return "solver status OPTIMAL" in report


def same_files(pairs):
    """The pairs (built, reference) whose contents differ or are missing."""
    return [r for b, r in pairs if not (os.path.isfile(b) and os.path.isfile(r) and filecmp.cmp(b, r, shallow=False))]
