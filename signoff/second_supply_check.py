#!/usr/bin/env python3
"""A second supply (a level shifter's VDDL) is never on a row rail: LEF and GDS.

usage: $PYTHON_EXE second_supply_check.py LEF GDS [--template tech/sky130/template.txt]
  LEF and GDS: one cell's views or the merged library. A MACRO has a second supply when it carries a POWER
  pin other than VPWR and the well pin VPB. For each such MACRO:
  - its SITE is the double-height site and its height the double row's (a second supply needs its own well);
  - every shape of the second supply's pin is on met2 (the rails are met1, and a pin on li1/met1 would be
    one abutment away from a rail);
  - no shape of it reaches into a row rail's band (y within rail_met1_width / 2 of any row edge: 0, the
    row height, the double row's height), and one of its shapes spans the cell on the template's own
    track (vddl_met2_track_y, vddl_met2_width);
  - in the GDS cell of the same name, every label of the second supply is on met2 (69/5 or 69/16), on that
    track, and no label of it sits inside a rail band, and no rail label (VPWR, VGND) sits on met2.
Prints one line per miss and "SECOND_SUPPLY PASS|FAIL <n> macros with a second supply, <k> misses"; exit 0
pass, 1 fail (also when no MACRO has a second supply), 2 on unreadable input.
"""
import argparse
import os
import sys

import klayout.db as db

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import lefpins  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
RAILS = ("VPWR", "VGND")
BODIES = ("VPB", "VNB")          # well and substrate pins: POWER/GROUND, but no supply of their own
MET2_TEXT = {(69, 5), (69, 16)}


def template(path):
    t = {}
    for line in open(path):
        k, eq, v = line.split("#", 1)[0].partition("=")
        if eq:
            t[k.strip()] = v.strip()
    return t


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("lef")
    ap.add_argument("gds")
    ap.add_argument("--template", default=os.path.join(HERE, "..", "tech", "sky130", "template.txt"))
    a = ap.parse_args()
    try:
        t = template(a.template)
        macros = list(lefpins.macros(a.lef))
        ly = db.Layout()
        ly.read(a.gds)
    except (OSError, ValueError, RuntimeError) as e:
        print(f"SECOND_SUPPLY ERROR: {e}")
        return 2
    nm = lambda k: int(round(float(t[k]) * 1000))
    row, dbl, rail_half = nm("row_height"), nm("dbl_row_height"), nm("rail_met1_width") // 2
    track, track_half = nm("vddl_met2_track_y"), nm("vddl_met2_width") // 2
    bands = [(y - rail_half, y + rail_half) for y in (0, row, dbl)]
    misses, count = [], 0
    for m in macros:
        seconds = [p for p in m.pins.values() if p.use == "POWER" and p.name not in RAILS + BODIES]
        if not seconds:
            continue
        count += 1
        where = m.name
        if m.site != t["dbl_site_name"] or not m.size or m.size[1] != dbl:
            misses.append(f"{where}: a second supply needs the double-height site: SITE {m.site}, SIZE {m.size}")
        for p in seconds:
            on_track = False
            for layer, poly in p.shapes:
                box = poly.bbox()
                if layer != "met2":
                    misses.append(f"{where}: {p.name} has a shape on {layer} ({box}), not met2")
                for lo, hi in bands:
                    if box.bottom < hi and box.top > lo:
                        misses.append(f"{where}: {p.name} shape {box} reaches into the row rail band y {lo}..{hi}")
                if layer == "met2" and box.bottom <= track - track_half and box.top >= track + track_half \
                        and box.left <= 0 and box.right >= m.size[0]:
                    on_track = True
            if not on_track:
                misses.append(f"{where}: {p.name} has no met2 shape across the cell on its track y {track} +- {track_half}")
            cell = ly.cell(m.name)
            if cell is None:
                misses.append(f"{where}: no GDS cell of that name")
                continue
            labels = 0
            for li in ly.layer_indexes():
                info = ly.get_info(li)
                for s in cell.shapes(li).each():
                    if not s.is_text():
                        continue
                    name, y = s.text.string, s.text.y
                    if name == p.name:
                        labels += 1
                        if (info.layer, info.datatype) not in MET2_TEXT or abs(y - track) > track_half:
                            misses.append(f"{where}: GDS label {name} on {info.layer}/{info.datatype} at y {y}, not on met2 on its track")
                    if name in RAILS and (info.layer, info.datatype) in MET2_TEXT:
                        misses.append(f"{where}: rail label {name} on met2")
            if not labels:
                misses.append(f"{where}: no GDS label {p.name}")
    for s in misses:
        print(s)
    ok = count and not misses
    print(f"SECOND_SUPPLY {'PASS' if ok else 'FAIL'} {count} macros with a second supply, {len(misses)} misses")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
