"""The generator's planted faults: each must be caught by the check named beside it.

  nand2_1  inputs A and B swapped in the layout (labels traded)        LVS
  nor2_1   the inner node of the pfet stack cut (a 0.05 um diffusion   LVS, and the function check
           slice across the uncontacted region between the two gates)  after re-extraction
  buf_4    one source contact between two output fingers removed       LVS
  tie_1    outputs HI and LO swapped in the layout (labels traded)      LVS
  iso0_1   data input A and enable EN swapped in the layout             LVS
The plantings are tests/plant.py's swap-labels:A,B, cut-stack and drop-finger-source.

check_finger_choice(): tests/cases/fingers/inv_5 may fold into 4 or 5 fingers; the model must choose the
narrower 4, and the cell must pass LVS against its CDL.

check_split_gates(): tie_1's nfet and pfet have different gate nets, so its topologies either split one
poly gate (a cut between the two halves, a poly contact for each, stacked in the channel) or give each
device a column alone. The generator must have weighed both (report: an alternative with a split gate)
and kept one no wider than any alternative; tie_1 forced onto its split-gate topology (--split-gates)
must pass Magic and KLayout DRC between taps and abutted, and LVS.

check_met1_path(): no cell of the library needs met1 inside it, so the met1 family is exercised by asking
for it: buf_2 with its inner net `an` on a met1 trunk (--met1 an) must pass Magic and KLayout DRC between
taps and abutted, LVS, and carry the trunk as met1 OBS in its LEF; asking for a pin net is refused.
Run folders: build/test/generator/.
"""
import os
import re

from harness import sh, record, fresh, last, TEST, PY, BIN, cells, gds_of
from checks.common import GEN, lvs, magic_drc, klayout_drc, rows
from checks.function import function_check, CORNERS, PREFIX

RUN = os.path.join(TEST, "generator")
FAULTS = [
    ("nand2_1", "swap-labels:A,B", "nand2_1 inputs A and B swapped in the layout", ("lvs",)),
    ("nor2_1", "cut-stack", "nor2_1's inner pfet stack node cut", ("lvs", "function")),
    ("buf_4", "drop-finger-source", "buf_4: one source contact between two output fingers removed", ("lvs",)),
    ("tie_1", "swap-labels:HI,LO", "tie_1 outputs HI and LO swapped in the layout", ("lvs",)),
    ("iso0_1", "swap-labels:A,EN", "iso0_1's data input A and its enable EN swapped in the layout", ("lvs",)),
]


def check_generator_faults():
    have = {c for c, _ in cells()}
    for cell, fault, what, caught_by in FAULTS:
        name = f"fault caught: {what} ({{}})"
        if cell not in have:
            record(name.format(", ".join(caught_by)), False, f"no cell folder cells/{cell}")
            continue
        run = fresh(os.path.join(RUN, cell))
        planted = os.path.join(run, f"{PREFIX}{cell}.gds")
        rc, out = sh([PY, "tests/plant.py", fault, gds_of(GEN, cell), planted])
        if rc != 0 or not os.path.isfile(planted):
            record(name.format(", ".join(caught_by)), False, "planting failed: " + out.strip()[-300:])
            continue
        if "lvs" in caught_by:
            rc, line = lvs(planted, PREFIX + cell, f"cells/{cell}/{cell}.cdl", os.path.join(run, "lvs"))
            record(name.format("LVS"), rc == 1, line)
        if "function" in caught_by:
            pex = os.path.join(run, "pex")
            rc, out = sh(["signoff/pex.sh", planted, PREFIX + cell, pex, f"cells/{cell}/{cell}.cdl"])
            netlist = os.path.join(pex, f"{PREFIX}{cell}.pex.spice")
            if rc != 0 or not os.path.isfile(netlist):
                record(name.format("function after extraction"), False, "re-extraction failed: " + last(out, "PEX"))
                continue
            corner, temp, vdd = CORNERS[0]
            rc, line, out = function_check(cell, netlist, os.path.join(run, "function"), corner, temp, vdd)
            record(name.format(f"function after extraction, {corner}"), rc == 1, line)


def check_finger_choice():
    run = fresh(os.path.join(RUN, "fingers"))
    case = "tests/cases/fingers/inv_5"
    rc, out = sh([BIN, "--out", run, case])
    report = os.path.join(run, "inv_5", "report.txt")
    text = open(report).read() if os.path.isfile(report) else out
    line = last(text, r"^fingers")
    record("fingers: a 2.10/2.10 um inverter that folds into 4 or 5 fingers takes the narrower 4",
           rc == 0 and "fingers cpsat XMN:4 of {4,5} XMP:4 of {4,5}" in text, line + "; " + last(text, r"^width"))
    if rc == 0:
        rc, line = lvs(gds_of(run, "inv_5"), PREFIX + "inv_5", f"{case}/inv_5.cdl", os.path.join(run, "lvs"))
        record("fingers: the 4-finger inverter passes LVS against its CDL (one device per polarity)", rc == 0, line)


def signed_off(gds, cell, run, what):
    """Magic DRC between taps and abutted, KLayout DRC abutted, LVS against the cell's CDL: one record each."""
    between = rows("between_taps", gds, run, f"{cell}_between_taps")
    rc, count, _ = magic_drc(between, f"{cell}_between_taps", os.path.join(run, "drc_between"))
    record(f"{what}: Magic DRC, cell between taps", rc == 0 and count == "DRC_COUNT 0", count)
    abut = rows("abut_rows", gds, run, f"{cell}_abut_rows")
    rc, count, _ = magic_drc(abut, f"{cell}_abut_rows", os.path.join(run, "drc_abut"))
    record(f"{what}: Magic DRC, abutted and flipped rows", rc == 0 and count == "DRC_COUNT 0", count)
    rc, count, _ = klayout_drc(abut, f"{cell}_abut_rows", os.path.join(run, "kdrc_abut"))
    record(f"{what}: KLayout DRC, abutted and flipped rows", rc == 0 and count == "KLAYOUT_DRC 0", count)
    rc, line = lvs(gds, PREFIX + cell, f"cells/{cell}/{cell}.cdl", os.path.join(run, "lvs"))
    record(f"{what}: LVS against the CDL", rc == 0, line)


def check_met1_path():
    run = fresh(os.path.join(RUN, "met1"))
    rc, out = sh([BIN, "--met1", "an", "--out", run, "cells/buf_2"])
    gds = gds_of(run, "buf_2")
    lef = gds[:-4] + ".lef"
    obs = open(lef).read().split("OBS", 1)[-1] if os.path.isfile(lef) else ""
    record("met1 path: buf_2 with `an` on a met1 trunk is generated, the trunk as met1 OBS in the LEF",
           rc == 0 and "LAYER met1" in obs, last(out, r"buf_2 \(1 of 1\): [A-Z]|error"))
    if rc != 0:
        return
    signed_off(gds, "buf_2", run, "met1 path")
    rc, out = sh([BIN, "--met1", "X", "--out", os.path.join(run, "pin"), "cells/buf_2"])
    record("met1 path: a pin net asked onto met1 is refused (pins stay on li1)",
           rc != 0 and "not an inner net" in out, last(out, "error"))


def sites(line):
    m = re.search(r"(\d+) sites\)\s*$", line)
    return int(m.group(1)) if m else None


def check_split_gates():
    report = os.path.join(GEN, "tie_1", "report.txt")
    text = open(report).read() if os.path.isfile(report) else ""
    split_alt = [ln for ln in text.splitlines() if ln.startswith("solver alternative") and "split gate" in ln]
    chosen = re.search(r"^width cpsat \S+ um \((\d+) sites\)", text, re.M)
    every = [sites(ln) for ln in text.splitlines() if ln.startswith("solver alternative")]
    record("split gates: tie_1 weighed a split-gate topology and kept one no wider than any alternative",
           bool(split_alt) and chosen is not None and None not in every and all(int(chosen.group(1)) <= s for s in every),
           (split_alt[0] if split_alt else "no split-gate alternative in report.txt") + "; " + last(text, r"^columns"))
    run = fresh(os.path.join(RUN, "split"))
    rc, out = sh([BIN, "--split-gates", "--out", run, "cells/tie_1"])
    report = os.path.join(run, "tie_1", "report.txt")
    text = open(report).read() if rc == 0 and os.path.isfile(report) else out
    record("split gates: tie_1 on its split-gate topology is generated (--split-gates)",
           rc == 0 and re.search(r"^columns cpsat HI/LO ", text, re.M) is not None, last(text, r"^columns|error"))
    if rc == 0:
        signed_off(gds_of(run, "tie_1"), "tie_1", run, "split gates")
