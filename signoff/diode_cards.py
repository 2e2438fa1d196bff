#!/usr/bin/env python3
"""The kit's junction diodes in the form each tool reads.

  diode_cards.py lvs|ngspice NETLIST > OUT

A cell's CDL states a diode as CDL does, `D<name> anode cathode <model> area=<um2> pj=<um>`, in um as
the transistors' w= and l=. The kit's diodes are subcircuits, and Magic extracts them as
`X<n> anode cathode <model> perim=<p> area=<a>` with area x 1e12 and perimeter x 1e6 (the units its
tech file gives them: "a=area*1E12 p=perim*1E6"), the form the kit's own SPICE states its diode_2 in.
  lvs      each CDL D line becomes that X line, so Netgen compares like with like (area and perim,
           2 % as the kit's setup says);
  ngspice  each D line becomes the X line in um, and each X line of a kit diode (Magic's units) is
           scaled back to um: the kit's combined models take um2 and um under scale 1e-6.
Every other line passes unchanged.
"""
import re
import sys

DIODES = ("sky130_fd_pr__diode_pw2nd_05v5",)   # the kit diodes the library uses (src/netlist.rs DIODES)
MAGIC_AREA, MAGIC_PERIM = 1e12, 1e6              # Magic's factors for a diode's area (um2) and perimeter (um)
MAX_CELL_AREA = 1e4                              # um2: a figure past this was not in um (a card read twice)


def _params(words):
    return {k.lower(): v for k, _, v in (w.partition("=") for w in words if "=" in w)}


def _num(text, card):
    try:
        return float(text)
    except ValueError:
        raise SystemExit(f"diode_cards: '{text}' is not a number in: {card}")


def _card(words, card, mode):
    """The card rewritten for mode, or None when it is no kit diode."""
    pos = [w for w in words if "=" not in w]
    head = words[0][0].lower()
    if len(pos) != 4 or pos[3] not in DIODES or head not in "dx":
        return None
    p = _params(words[1:])
    area = p.get("area")
    perim = p.get("pj", p.get("perim"))
    if area is None or perim is None:
        raise SystemExit(f"diode_cards: a kit diode needs area and pj (or perim): {card}")
    area, perim = _num(area, card), _num(perim, card)
    if head == "x":           # Magic's extraction: its own units
        if mode == "lvs":
            return None
        area, perim = area / MAGIC_AREA, perim / MAGIC_PERIM
        name = pos[0]
    else:                      # a CDL D line, in um
        name = "X" + pos[0]
        if mode == "lvs":
            area, perim = area * MAGIC_AREA, perim * MAGIC_PERIM
    if mode == "ngspice" and area > MAX_CELL_AREA:
        raise SystemExit(f"diode_cards: area {area:g} um2 is no cell's diode (units?): {card}")
    return f"{name} {pos[1]} {pos[2]} {pos[3]} area={area:.6g} perim={perim:.6g}"


def convert(text, mode):
    if mode not in ("lvs", "ngspice"):
        raise SystemExit(f"diode_cards: mode {mode} is neither lvs nor ngspice")
    out, lines = [], text.splitlines()
    i = 0
    while i < len(lines):
        card, j = lines[i], i + 1
        while j < len(lines) and lines[j].lstrip().startswith("+"):
            card += " " + lines[j].lstrip()[1:]
            j += 1
        words = card.split()
        new = _card(words, card, mode) if words and not words[0].startswith(("*", ".")) else None
        out.extend([new] if new else lines[i:j])
        i = j
    return "\n".join(out) + "\n"


def has_kit_diode(text):
    return any(re.search(rf"\s{re.escape(d)}(\s|$)", text) for d in DIODES)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    sys.stdout.write(convert(open(sys.argv[2]).read(), sys.argv[1]))
