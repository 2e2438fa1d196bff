"""Function after extraction = the Verilog model (signoff/function_check.py), and its planted fault.

check_function([cells])  every logic cell (or those named), Magic-extracted netlist (build/pex) against build/lib/minirail.v,
                         at tt 25 C 1.80 V and ss 100 C 1.60 V: one record per cell and corner; a low-to-high level
                         shifter (lsbuf_lh*) with VDDL at 1.2 V and A at VDDL levels (--supply, --related)
check_function_faults()  two labels swapped in a cell's GDS, re-extracted (signoff/pex.sh): the function check
                         must fail. The swap is picked from the models: two inputs of a cell whose exchange
                         changes its function (decided with Icarus over every vector), else inv_1's input
                         and output (A and Y). Besides, per tie cell (no inputs; signoff/function_check.py
                         powers it up from 0 V): its two outputs of different constants (HI and LO) swapped.
                         Per level shifter: the cross-coupled node cut off its pull-down nfet's drain in the GDS
                         (tests/plant_cross.py: a li1 ring around the drain's contacts), re-extracted; the cut is
                         confirmed on Magic's extraction, then the function check must fail.
Run folders: build/test/function/ (faults: build/test/function/fault/<cell>/).

The planting is tests/plant.py swap-labels. A small CLI for looking:
  function.py pick VERILOG CELL...   prints the plantings check_function_faults would choose
"""
import os
import sys

sys.dont_write_bytecode = True
TESTS = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if TESTS not in sys.path:
    sys.path.insert(0, TESTS)
from harness import sh, record, fresh, last, TEST, BUILD, ROOT, PY, cells, pex_of  # noqa: E402

CORNERS = [("tt", 25, 1.80), ("ss", 100, 1.60)]
LS_VDDL = 1.20   # a low-to-high level shifter's input supply in the function check (A swings 0 .. VDDL)
RUN = os.path.join(TEST, "function")
PREFIX = "minirail__"


def verilog():
    return os.path.join(BUILD, "lib", "minirail.v")


def cell_gds(cell):
    return os.path.join(BUILD, "cells", cell, f"{PREFIX}{cell}.gds")


def _fc():
    """signoff/function_check.py as a module (its Verilog reader and Icarus truth table)."""
    import importlib.util
    spec = importlib.util.spec_from_file_location("function_check", os.path.join(ROOT, "signoff", "function_check.py"))
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def supplies(cell):
    """A level shifter's extra arguments: VDDL and A's levels on it."""
    return ["--supply", f"VDDL={LS_VDDL:.2f}", "--related", "A=VDDL"] if cell.startswith("lsbuf_lh") else []


def function_check(cell, netlist, run, corner, temp, vdd):
    """(exit code, summary line, whole output) of signoff/function_check.py."""
    rc, out = sh([PY, os.path.join(ROOT, "signoff", "function_check.py"), cell, netlist, verilog(), run,
                  "--corner", corner, "--temp", str(temp), "--vdd", f"{vdd:.2f}", *supplies(cell)])
    return rc, last(out, r"^FUNCTION_CHECK (PASS|FAIL|ERROR)"), out


def check_function(names=None):
    for cell, logic in cells():
        if not logic or (names is not None and cell not in names):
            continue
        for corner, temp, vdd in CORNERS:
            run = fresh(os.path.join(RUN, cell, corner))
            rc, line, out = function_check(cell, pex_of(cell), run, corner, temp, vdd)
            detail = line.split(": ", 1)[-1] if line else (out.strip().splitlines() or ["no output"])[-1]
            margins = [l.split("margins ", 1)[1] for l in out.splitlines() if l.startswith("FUNCTION_CHECK margins")]
            if margins:   # every output's (a tie cell has two)
                detail += "; " + "; ".join(margins)
            vddl = f", VDDL {LS_VDDL:.2f}V" if supplies(cell) else ""
            record(f"{cell}: function after extraction = Verilog ({corner} {temp}C {vdd:.2f}V{vddl})", rc == 0, detail)


# ------------------------------------------------------------------------------------------------
# the planted fault

def swappable_inputs(inputs, table):
    """The first pair of inputs (i, j) whose exchange changes the function in `table` ({vector: outputs})."""
    n = len(inputs)
    for i in range(n):
        for j in range(i + 1, n):
            for v in range(1 << n):
                bi, bj = (v >> i) & 1, (v >> j) & 1
                w = v & ~((1 << i) | (1 << j)) | (bj << i) | (bi << j)
                if table[v] != table[w]:
                    return inputs[i], inputs[j]
    return None


def pick_fault(vfile, logic_cells, run):
    """(cell, label1, label2, what): two inputs whose swap changes a cell's function, else inv_1's
    (or the first logic cell's) first input and first output."""
    fc = _fc()
    for cell in logic_cells:
        inputs, outputs, table = fc.truth_table(vfile, PREFIX + cell, os.path.join(run, "truth", cell))
        pair = swappable_inputs(inputs, table)
        if pair:
            return cell, pair[0], pair[1], f"{cell} inputs {pair[0]} and {pair[1]} swapped in the GDS"
    cell = "inv_1" if "inv_1" in logic_cells else logic_cells[0]
    inputs, outputs, _ = fc.verilog_module(vfile, PREFIX + cell)
    if not inputs:
        raise RuntimeError(f"{cell}: no input to swap with its output")
    return cell, inputs[0], outputs[0], f"{cell} {inputs[0]} and {outputs[0]} labels swapped in the GDS"


def tie_faults(vfile, logic_cells, run):
    """[(cell, out1, out2, what)]: for each cell without inputs (a tie cell), two outputs whose models
    differ (HI = 1, LO = 0), to be swapped."""
    fc = _fc()
    found = []
    for cell in logic_cells:
        inputs, outputs, _ = fc.verilog_module(vfile, PREFIX + cell)
        if inputs or len(outputs) < 2:
            continue
        _, _, table = fc.truth_table(vfile, PREFIX + cell, os.path.join(run, "truth", cell))
        vals = table[0]
        pair = next(((i, j) for i in range(len(outputs)) for j in range(i + 1, len(outputs)) if vals[i] != vals[j]), None)
        if pair is None:
            raise RuntimeError(f"{cell}: no inputs and no two outputs that differ ({dict(zip(outputs, vals))})")
        a, b = outputs[pair[0]], outputs[pair[1]]
        found.append((cell, a, b, f"{cell} {a} and {b} labels swapped in the GDS (tie cell, power-up)"))
    return found


def check_function_faults():
    run = fresh(os.path.join(RUN, "fault"))
    logic = [c for c, l in cells() if l]
    name = "fault caught: {} (function after extraction)"
    try:
        cell, a, b, what = pick_fault(verilog(), logic, run)
        faults = [(cell, a, b, what)] + tie_faults(verilog(), logic, run)
    except Exception as e:
        record(name.format("no fault could be planted"), False, str(e)[:500])
        return
    for cell, a, b, what in faults:
        plant_and_check(cell, a, b, name.format(what), os.path.join(run, cell))
    for cell in [c for c in logic if c.startswith("lsbuf_lh")]:
        cross_cut(cell, name.format(f"{cell} cross-coupled node cut off its pull-down nfet in the GDS"),
                  os.path.join(run, "cross", cell))


def cross_cut(cell, name, run):
    """tests/plant_cross.py on the cell's GDS, re-extracted: the cut confirmed, then the function check fails."""
    os.makedirs(run, exist_ok=True)
    cdl = f"cells/{cell}/{cell}.cdl"
    rc, out = sh(["signoff/pex.sh", cell_gds(cell), PREFIX + cell, os.path.join(run, "good"), cdl])
    ext = os.path.join(run, "good", f"{PREFIX}{cell}.ext")
    if rc != 0 or not os.path.isfile(ext):
        record(name, False, "extraction of the good cell failed: " + (last(out, "PEX") or out[-300:]))
        return
    planted = os.path.join(run, f"{PREFIX}{cell}.gds")
    rc, out = sh([PY, "tests/plant_cross.py", "cut", ext, cell_gds(cell), planted])
    if rc != 0 or not os.path.isfile(planted):
        record(name, False, "planting failed: " + out.strip()[-300:])
        return
    cut = last(out, "^PLANT_CROSS CUT").replace("PLANT_CROSS CUT ", "")
    # LVS sees the cut too (netgen judged from its output text: signoff/lvs.sh exits 1 on a mismatch)
    rc, out = sh(["signoff/lvs.sh", planted, PREFIX + cell, cdl, os.path.join(run, "lvs")])
    record(f"fault caught: {cell} cross-coupled node cut off its pull-down nfet in the GDS (LVS)", rc == 1,
           f"{cut}; {last(out, '^LVS')} (exit {rc})")
    rc, out = sh(["signoff/pex.sh", planted, PREFIX + cell, os.path.join(run, "pex"), cdl])
    netlist = os.path.join(run, "pex", f"{PREFIX}{cell}.pex.spice")
    if rc != 0 or not os.path.isfile(netlist):
        record(name, False, "re-extraction refused: " + (last(out, "PEX") or out[-300:]))
        return
    rc, out = sh([PY, "tests/plant_cross.py", "check", ext, os.path.join(run, "pex", f"{PREFIX}{cell}.ext")])
    if rc != 0:
        record(name, False, "the cut left the node connected: " + last(out, "PLANT_CROSS"))
        return
    confirmed = last(out, "PLANT_CROSS CHECK OK").replace("PLANT_CROSS CHECK OK: ", "")
    corner, temp, vdd = CORNERS[0]
    rc, line, out = function_check(cell, netlist, os.path.join(run, "check"), corner, temp, vdd)
    seen = last(out, r"MISMATCH")
    record(name, rc == 1, f"{cut}; {confirmed}; {line}" + (f" (last: {seen.strip()})" if seen else ""))


def plant_and_check(cell, a, b, name, run):
    """Labels a and b swapped in the cell's GDS, re-extracted, checked at tt: must fail."""
    os.makedirs(run, exist_ok=True)
    planted = os.path.join(run, f"{PREFIX}{cell}.gds")
    rc, out = sh([PY, "tests/plant.py", f"swap-labels:{a},{b}", cell_gds(cell), planted])
    if rc != 0 or not os.path.isfile(planted):
        record(name, False, "planting failed: " + out.strip()[-300:])
        return
    pex_run = os.path.join(run, "pex")
    rc, out = sh(["signoff/pex.sh", planted, PREFIX + cell, pex_run, f"cells/{cell}/{cell}.cdl"])
    netlist = os.path.join(pex_run, f"{PREFIX}{cell}.pex.spice")
    if rc != 0 or not os.path.isfile(netlist):
        # a swap of two existing labels keeps the port set, so pex.sh has no reason to refuse it
        record(name, False, "re-extraction refused: " + last(out, "PEX"))
        return
    corner, temp, vdd = CORNERS[0]
    rc, line, out = function_check(cell, netlist, os.path.join(run, "check"), corner, temp, vdd)
    seen = last(out, r"MISMATCH")
    record(name, rc == 1, line + (f" (last: {seen.strip()})" if seen else ""))


def main(argv):
    if len(argv) >= 4 and argv[1] == "pick":
        for f in [pick_fault(argv[2], argv[3:], os.path.join(RUN, "pick"))] + tie_faults(argv[2], argv[3:], os.path.join(RUN, "pick")):
            print("pick: %s %s<->%s (%s)" % f)
        return 0
    print(__doc__)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
