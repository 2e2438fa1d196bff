"""The LEF's antenna figures against the layout, measured apart from the generator (KLayout's netlist extraction).

check_antennas()        every macro of the merged build/lib LEF: each signal pin's ANTENNAGATEAREA and
                        ANTENNADIFFAREA against this file's own measurement of the merged GDS, within REL;
                        one record per cell, with the figures
check_diode_lvs_faults()  diode_2's CDL diode 3 % too large or its terminals traded fails LVS, 1.5 % passes
check_antenna_faults()  planted: nand2_1's A gate area halved, Y's diffusion area doubled, Y's figure given as a
                        gate area (swapped), diode_2's ANTENNADIFFAREA removed: each must fail; A's figure moved
                        by 0.99 x REL passes and by 1.01 x REL fails (the gate)
Run folders: build/test/antenna/faults, build/test/antenna/diode_lvs.

The measurement (CLI, run with $PYTHON_EXE for klayout.db):
  antenna.py measure GDS      one line per cell and signal pin: "ANT <cell> <pin> <gate um2> <diff um2>"
Nets come from the GDS alone: diffusion less poly (source/drain), poly, licon, li1, mcon, met1, via1 and met2
connected, named by the pin labels (li1, met1, met2 text). Gate area of a net = its poly over diffusion; diffusion
area = its source/drain diffusion (an antenna diode's diffusion is such a region under areaid.diode).
"""
import os
import re
import sys

sys.dont_write_bytecode = True
TESTS = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if TESTS not in sys.path:
    sys.path.insert(0, TESTS)
from harness import sh, record, fresh, last, TEST, BUILD, PY  # noqa: E402

RUN = os.path.join(TEST, "antenna")
ME = os.path.abspath(__file__)
REL = 0.01            # a LEF figure within 1 % of the measured area passes (the LEF prints it to 1e-6 um2)
KEYS = ("ANTENNAGATEAREA", "ANTENNADIFFAREA")
SUPPLIES = {"VPWR", "VGND", "VPB", "VNB", "VDDL"}
LAYERS = {"diff": (65, 20), "poly": (66, 20), "licon": (66, 44), "li1": (67, 20), "mcon": (67, 44),
          "met1": (68, 20), "via1": (68, 44), "met2": (69, 20)}
LABELS = {"li1": (67, 5), "met1": (68, 5), "met2": (69, 5)}


def lib_view(ext):
    return os.path.join(BUILD, "lib", f"minirail.{ext}")


# ---------------------------------------------------------------------------------------------
# the measurement (klayout.db)

def _measure_cell(ly, cell):
    import klayout.db as db
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, cell, []))
    lay = {k: l2n.make_layer(ly.layer(*v), k) for k, v in LAYERS.items()}
    txt = {k: l2n.make_text_layer(ly.layer(*v), k + "_label") for k, v in LABELS.items()}
    sd = lay["diff"] - lay["poly"]
    l2n.register(sd, "sd")
    chain = [("sd", "licon"), ("poly", "licon"), ("licon", "li1"), ("li1", "mcon"), ("mcon", "met1"),
             ("met1", "via1"), ("via1", "met2")]
    regions = dict(lay, sd=sd)
    for k in ("sd", "poly", "licon", "li1", "mcon", "met1", "via1", "met2"):
        l2n.connect(regions[k])
    for a, b in chain:
        l2n.connect(regions[a], regions[b])
    for k, t in txt.items():
        l2n.connect(regions[k], t)
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(cell.name)
    um2 = ly.dbu * ly.dbu
    out = {}
    for net in circuit.each_net():
        name = net.name
        if not name or name in SUPPLIES:
            continue
        poly = l2n.shapes_of_net(net, lay["poly"], True)
        diff = l2n.shapes_of_net(net, sd, True)
        out[name] = ((poly & lay["diff"]).area() * um2, diff.area() * um2)
    return out


def _measure(gds):
    import klayout.db as db
    ly = db.Layout()
    ly.read(gds)
    for cell in sorted(ly.top_cells(), key=lambda c: c.name):
        for pin, (g, d) in sorted(_measure_cell(ly, cell).items()):
            print(f"ANT {cell.name} {pin} {g:.6f} {d:.6f}")


def measure(gds):
    """{cell: {pin: (gate um2, diff um2)}} of every top cell of gds (this file's CLI under $PYTHON_EXE)."""
    rc, out = sh([PY, ME, "measure", gds])
    if rc != 0:
        raise RuntimeError(f"antenna.py measure {gds}: {out[-800:]}")
    got = {}
    for cell, pin, g, d in re.findall(r"^ANT (\S+) (\S+) (\S+) (\S+)$", out, re.M):
        got.setdefault(cell, {})[pin] = (float(g), float(d))
    return got


# ---------------------------------------------------------------------------------------------
# the LEF side and the comparison

def lef_figures(text):
    """{macro: {pin: {key: um2}}} for every signal PIN (USE SIGNAL) of a LEF text; keys absent where the LEF has none."""
    out, macro, pin, sig, figs = {}, None, None, False, {}
    for line in text.splitlines():
        w = line.split()
        if not w:
            continue
        if w[0] == "MACRO":
            macro = w[1]
            out[macro] = {}
        elif w[0] == "PIN" and macro:
            pin, sig, figs = w[1], False, {}
        elif pin and w[0] == "USE":
            sig = w[1] == "SIGNAL"
        elif pin and w[0] in KEYS:
            figs[w[0]] = float(w[1])
        elif pin and w[0] == "END" and len(w) > 1 and w[1] == pin:
            if sig:
                out[macro][pin] = figs
            pin = None
    return out


def agrees(lef, measured):
    """A LEF figure (None where absent) against the measured area: both zero, or within REL of the measurement."""
    if measured <= 0:
        return lef is None or lef == 0
    return lef is not None and abs(lef - measured) <= REL * measured


def compare(lef_text, measured):
    """(misses, {cell: 'pin gate/diff ...'}) of a LEF text against the measurement."""
    misses, shown = [], {}
    for macro, pins in sorted(lef_figures(lef_text).items()):
        got = measured.get(macro, {})
        parts = []
        for pin, figs in sorted(pins.items()):
            if pin not in got:
                misses.append(f"{macro} {pin}: no net of that name in the GDS")
                continue
            for key, m in zip(KEYS, got[pin]):
                if not agrees(figs.get(key), m):
                    misses.append(f"{macro} {pin}: {key} {figs.get(key, 'absent')} in the LEF, {m:.6f} um2 measured")
            parts.append(f"{pin} gate {got[pin][0]:.4f} diff {got[pin][1]:.4f}")
        shown[macro] = ", ".join(parts)
    return misses, shown


def check_antennas():
    lef = lib_view("lef")
    measured = measure(lib_view("gds"))
    misses, shown = compare(open(lef).read(), measured)
    for macro, figs in shown.items():
        mine = [m for m in misses if m.startswith(macro + " ")]
        record(f"{macro[len('minirail__'):]}: LEF antenna figures against KLayout's measurement of the GDS "
               f"(within {REL:.0%})", not mine, "; ".join(mine[:3]) if mine else (figs or "no signal pin"))


# ---------------------------------------------------------------------------------------------
# planted faults

def set_figure(text, macro, pin, key, value=None, rename=None):
    """The LEF text with macro's pin's key set to value (None: removed; rename: given under another key)."""
    m = re.search(rf"^MACRO {re.escape(macro)}\n.*?^END {re.escape(macro)}\n", text, re.M | re.S)
    p = re.search(rf"^(\s*)PIN {re.escape(pin)}\n.*?^\s*END {re.escape(pin)}\n", m.group(0), re.M | re.S)
    block = p.group(0)
    line = re.search(rf"^(\s*){key} (\S+) ;\n", block, re.M)
    if line is None:
        raise ValueError(f"{macro} {pin} has no {key}")
    new = "" if value is None and rename is None else (
        f"{line.group(1)}{rename or key} {line.group(2) if value is None else f'{value:.6f}'} ;\n")
    block = block[:line.start()] + new + block[line.end():]
    cell = m.group(0)[:p.start()] + block + m.group(0)[p.end():]
    return text[:m.start()] + cell + text[m.end():]


def check_antenna_faults():
    run = fresh(os.path.join(RUN, "faults"))
    text = open(lib_view("lef")).read()
    measured = measure(lib_view("gds"))
    figs = lef_figures(text)
    nand, diode = "minirail__nand2_1", "minirail__diode_2"
    a = figs[nand]["A"]["ANTENNAGATEAREA"]
    y = figs[nand]["Y"]["ANTENNADIFFAREA"]
    d = figs[diode]["DIODE"]["ANTENNADIFFAREA"]
    cases = [
        ("nand2_1 A's ANTENNAGATEAREA halved", set_figure(text, nand, "A", "ANTENNAGATEAREA", a / 2), True),
        ("nand2_1 Y's ANTENNADIFFAREA doubled", set_figure(text, nand, "Y", "ANTENNADIFFAREA", y * 2), True),
        ("nand2_1 Y's diffusion area given as ANTENNAGATEAREA (gate and diff swapped)",
         set_figure(text, nand, "Y", "ANTENNADIFFAREA", rename="ANTENNAGATEAREA"), True),
        ("diode_2's ANTENNADIFFAREA removed", set_figure(text, diode, "DIODE", "ANTENNADIFFAREA"), True),
        (f"nand2_1 A's ANTENNAGATEAREA {1.01 * REL:.2%} high (past the gate)",
         set_figure(text, nand, "A", "ANTENNAGATEAREA", measured[nand]["A"][0] * (1 + 1.01 * REL)), True),
        (f"nand2_1 A's ANTENNAGATEAREA {0.99 * REL:.2%} high (inside the gate)",
         set_figure(text, nand, "A", "ANTENNAGATEAREA", measured[nand]["A"][0] * (1 + 0.99 * REL)), False),
    ]
    for k, (what, bad, want_fail) in enumerate(cases):
        path = os.path.join(run, f"case{k}.lef")
        with open(path, "w") as f:
            f.write(bad)
        misses, _ = compare(bad, measured)
        others = [m for m in misses if not m.startswith((nand + " ", diode + " "))]
        ok = (bool(misses) if want_fail else not misses) and not others
        name = f"fault caught: {what}" if want_fail else f"gate: {what} passes"
        record(name + " (antenna.py)", ok, "; ".join(misses[:2]) or f"no miss (A {a}, Y {y}, DIODE {d} um2)")


def check_diode_lvs_faults():
    """diode_2's LVS compares the diode itself through signoff/diode_cards.py: its CDL area 3 % off (past the kit
    setup's 2 %) and its terminals traded fail, 1.5 % off passes."""
    from checks.common import GEN, lvs
    from harness import gds_of, ROOT
    run = fresh(os.path.join(RUN, "diode_lvs"))
    cdl = open(os.path.join(ROOT, "cells", "diode_2", "diode_2.cdl")).read()
    line = re.search(r"^D0 (\S+) (\S+) (\S+) area=(\S+) (.*)$", cdl, re.M)
    area = float(line.group(4))
    cases = [("area 3 % high (past the kit setup's 2 %)", f"D0 {line[1]} {line[2]} {line[3]} area={area * 1.03:.6g} {line[5]}", True),
             ("anode and cathode traded", f"D0 {line[2]} {line[1]} {line[3]} area={line[4]} {line[5]}", True),
             ("area 1.5 % high (inside the kit setup's 2 %)", f"D0 {line[1]} {line[2]} {line[3]} area={area * 1.015:.6g} {line[5]}", False)]
    for k, (what, new, want_fail) in enumerate(cases):
        path = os.path.join(run, f"case{k}", "diode_2.cdl")
        os.makedirs(os.path.dirname(path))
        with open(path, "w") as f:
            f.write(cdl[:line.start()] + new + cdl[line.end():])
        rc, res = lvs(gds_of(GEN, "diode_2"), "minirail__diode_2", path, os.path.join(run, f"case{k}", "lvs"))
        name = f"fault caught: diode_2's CDL diode {what} (LVS)" if want_fail else f"gate: diode_2's CDL diode {what} passes LVS"
        record(name, rc == (1 if want_fail else 0), res)


if __name__ == "__main__":
    if len(sys.argv) != 3 or sys.argv[1] != "measure":
        sys.exit(__doc__)
    _measure(sys.argv[2])
