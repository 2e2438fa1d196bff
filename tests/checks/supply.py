"""A second supply (a level shifter's VDDL) never on a row rail (signoff/second_supply_check.py).

check_second_supply()         every cell with a second supply, its own LEF and GDS, and the merged library:
                              the pin is met2 on its own track, outside every rail band, the cell double height
check_second_supply_faults()  planted faults on a copy of the first such cell, each must make the check exit 1:
                              - the pin moved onto the VPWR rail on met1 (LEF)
                              - the met2 pin moved up onto the VPWR rail's band (LEF)
                              - the GDS label moved onto the VPWR rail
                              and the band's edge: a pin shape touching the VPWR rail band passes, 5 nm into it fails
Run folder: build/test/supply/.
"""
import os
import re
import sys

sys.dont_write_bytecode = True
TESTS = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if TESTS not in sys.path:
    sys.path.insert(0, TESTS)
from harness import sh, record, fresh, last, TEST, ROOT, PY, cells  # noqa: E402
from checks.layout import cell_view, lib_view, shift_pin, _pin_block, _write  # noqa: E402

RUN = os.path.join(TEST, "supply")
CHECK = os.path.join(ROOT, "signoff", "second_supply_check.py")


def second_supply_cells():
    """(cell, supply) of every cell whose CDL has a power pin besides VPWR/VPB."""
    out = []
    for cell, logic in cells():
        if not logic:
            continue
        text = open(os.path.join(ROOT, "cells", cell, f"{cell}.cdl")).read()
        info = re.search(r"^\*\.PININFO(.*)$", text, re.M | re.I)
        for item in (info.group(1).split() if info else []):
            pin, _, d = item.partition(":")
            if d == "P" and pin not in ("VPWR", "VPB"):
                out.append((cell, pin))
    return out


def run_check(lef, gds):
    rc, out = sh([PY, CHECK, lef, gds])
    misses = [l for l in out.splitlines() if l.strip() and not l.startswith("SECOND_SUPPLY")]
    return rc, last(out, r"^SECOND_SUPPLY") or out.strip()[-200:], misses


def check_second_supply():
    found = second_supply_cells()
    record("library: some cell has a second supply (level shifters)", bool(found), ", ".join(c for c, _ in found))
    for cell, supply in found:
        rc, line, misses = run_check(cell_view(cell, "lef"), cell_view(cell, "gds"))
        record(f"{cell}: {supply} is a met2 pin on its own track, never on a row rail", rc == 0,
               line + (f"; {' | '.join(misses[:2])}" if misses else ""))
    rc, line, misses = run_check(lib_view("lef"), lib_view("gds"))
    record("library: every second supply a met2 pin on its own track, never on a row rail (merged views)",
           rc == 0 and f" {len(found)} macros" in line, line + (f"; {' | '.join(misses[:2])}" if misses else ""))


def _with_rect(text, pin, layer, rect):
    """The LEF text with one more shape on `layer` in PIN pin."""
    m = _pin_block(text, pin)
    extra = f"            LAYER {layer} ;\n                RECT {' '.join(f'{v:g}' for v in rect)} ;\n"
    block = re.sub(r"(\n[ \t]*END\s*\n)", "\n" + extra.rstrip("\n") + r"\1", m.group(0), count=1)
    return text[:m.start()] + block + text[m.end():]


def _on_met1_rail(text, pin, rail):
    """PIN pin's shapes replaced by the VPWR rail's rectangle on met1."""
    m = _pin_block(text, pin)
    lines = [l for l in m.group(0).splitlines(True) if not re.match(r"\s*(RECT|POLYGON|LAYER)\b", l)]
    at = next(k for k, l in enumerate(lines) if re.match(r"\s*PORT\b", l)) + 1
    lines[at:at] = ["            LAYER met1 ;\n", f"                RECT {' '.join(f'{v:g}' for v in rail)} ;\n"]
    return text[:m.start()] + "".join(lines) + text[m.end():]


def check_second_supply_faults():
    found = second_supply_cells()
    if not found:
        record("fault caught: second supply on a row rail", False, "no cell with a second supply")
        return
    cell, supply = found[0]
    run = fresh(RUN)
    lef, gds = cell_view(cell, "lef"), cell_view(cell, "gds")
    text = open(lef).read()
    size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text[text.index(f"MACRO minirail__{cell}"):], re.M)
    w, h = float(size.group(1)), float(size.group(2))
    row, half, track = h / 2, 0.24, 1.19
    band = (row - half, row + half)
    cases = [
        ("moved onto the VPWR rail on met1 (LEF)", _on_met1_rail(text, supply, (0, band[0], w, band[1])), gds, False),
        ("moved up onto the VPWR rail band on met2 (LEF)", shift_pin(text, supply, 0, row - track), gds, False),
        ("with a met2 shape touching the VPWR rail band (LEF; just outside, passes)",
         _with_rect(text, supply, "met2", (0.5, band[0] - 0.3, 0.8, band[0])), gds, True),
        ("with a met2 shape 5 nm into the VPWR rail band (LEF; just inside, fails)",
         _with_rect(text, supply, "met2", (0.5, band[0] - 0.3, 0.8, band[0] + 0.005)), gds, False),
    ]
    for k, (what, bad_lef, bad_gds, passes) in enumerate(cases):
        path = _write(os.path.join(run, f"case{k}", os.path.basename(lef)), bad_lef)
        rc, line, misses = run_check(path, bad_gds)
        ok = rc == 0 if passes else rc == 1
        title = "gate" if passes else "fault caught"
        record(f"{title}: {cell} {supply} {what} (second_supply_check)", ok,
               f"{line} (exit {rc})" + (f": {misses[0]}" if misses else ""))
    moved = os.path.join(run, "label", os.path.basename(gds))
    os.makedirs(os.path.dirname(moved), exist_ok=True)
    rc_p, out_p = sh([PY, "tests/plant.py", f"move-label:{supply},0,{row - track:g}", gds, moved])
    rc, line, misses = run_check(lef, moved) if rc_p == 0 else (None, out_p.strip()[-200:], [])
    record(f"fault caught: {cell} GDS label {supply} moved onto the VPWR rail (second_supply_check)",
           rc == 1 and any("not on met2 on its track" in l for l in misses), f"{line} (exit {rc})" + (f": {misses[0]}" if misses else ""))
