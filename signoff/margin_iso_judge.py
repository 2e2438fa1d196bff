"""The judging half of signoff/margin_iso.py: the figures of a run's results, the verdicts against the
limits and bounds stated in a cell's spec.md, and the "## Margins" section --write-spec writes; with the
corners and limits the checks are stated for. margin_iso.py runs the decks and re-exports these names.
"""
import json
import math
import os
import re

PREFIX = "minirail__"
CORNERS = {"ss": 1.60, "tt": 1.80, "ff": 1.95}       # model section -> VPWR (V)
TEMPS = (-40, 25, 100)
VDDL = 1.2
CLAMP_LIMIT = 0.10           # X within 10 % of VPWR of its clamp rail
T_EN_MID = 1.025e-9          # EN's 50 % point
NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ToolError(Exception):
    """Bad input or a tool failure: exit 2."""


def figures(results):
    """[(corner, temp, vpwr, fig)] with fig: excursion (share of VPWR) and where, clamp time, A drift,
    currents (A)."""
    out = []
    clamp = results["clamp"]
    for c, cr in results["corners"].items():
        v = cr["vpwr"]
        for t, r in cr["temps"].items():
            exc = []
            for k, what in (("hold_h", "hold, A driven high"), ("hold_l", "hold, A driven low")):
                h = r[k]
                e = h["xmax"] / v if clamp == 0 else (v - h["xmin"]) / v
                at = h["xmaxat"] if clamp == 0 else h["xminat"]
                exc.append((e, f"{what}, at {fmt_t(at)}"))
            s = r["sweep"]
            exc.append(((s["xmax"] / v if clamp == 0 else (v - s["xmin"]) / v), "DC, EN = 0, A 0..VPWR"))
            # the copy whose X has to change when EN is asserted: A high for iso0, A low for iso1
            ch = r["hold_h" if clamp == 0 else "hold_l"]
            tband = ch["tcl"] - T_EN_MID if ch["tcl"] > 0 else None
            drive = r["hold_h"]
            cur = {"A floating (end of hold, A driven high)": r["hold_h"]["iend"],
                   "A floating (end of hold, A driven low)": r["hold_l"]["iend"],
                   f"EN = 0, A swept (max, at A = {s['at']:.2f} V)": s["i_max"]}
            for e in (0, 1):
                for a_ in (0, 1):
                    cur[f"EN = {e}, A = {a_}"] = r[f"op_en{e}_a{a_}"]["i"]
            out.append((c, int(t), v, dict(excursion=max(exc), excursions=exc, t_band=tband,
                                           a_open=drive["aopen"], a_end=drive["aend"],
                                           a_open_l=r["hold_l"]["aopen"], a_end_l=r["hold_l"]["aend"],
                                           currents=cur, i_worst=max(cur.items(), key=lambda kv: kv[1]))))
    return out


def fmt_t(t):
    for unit, f in (("s", 1), ("ms", 1e-3), ("us", 1e-6), ("ns", 1e-9), ("ps", 1e-12)):
        if abs(t) >= f:
            return f"{t / f:.3g} {unit}"
    return f"{t:.3g} s"


def corner_key(c, t):
    return f"{c}, {t} °C"


def parse_bounds(spec):
    """{(corner, temp): pA} from the table of spec's "## Margins" section whose last column is "bound (pA)"."""
    if not os.path.isfile(spec):
        raise ToolError(f"no spec {spec} (it states the leakage bounds)")
    text = open(spec).read()
    m = re.search(r"^## Margins[ \t]*\n(.*?)(?=^## |\Z)", text, re.M | re.S)
    if not m:
        raise ToolError(f"{spec}: no '## Margins' section (it states the leakage bounds)")
    rows = [ln for ln in m[1].splitlines() if ln.strip().startswith("|")]
    bounds, col = {}, None
    for ln in rows:
        cells = [x.strip() for x in ln.strip().strip("|").split("|")]
        if cells and cells[-1].lower().startswith("bound") and "pa" in cells[-1].lower():
            col = len(cells) - 1
            continue
        if col is None or len(cells) != col + 1 or set("".join(cells)) <= set("-: "):
            continue
        k = re.match(r"^(\w+),\s*(-?\d+)\s*°C$", cells[0])
        if not k:
            continue
        try:
            bounds[(k[1], int(k[2]))] = float(cells[col])
        except ValueError:
            raise ToolError(f"{spec}: bound '{cells[col]}' for {cells[0]} is not a number")
    if not bounds:
        raise ToolError(f"{spec}: '## Margins' has no table with a last column 'bound (pA)' and rows 'ss, -40 °C'")
    return bounds


def evaluate(results, bounds, clamp_limit, spec_name):
    """(hold ok, crowbar ok, lines)."""
    figs = figures(results)
    cell = results["cell"]
    lines = []
    missing = [corner_key(c, t) for c, t, _, _ in figs if (c, t) not in bounds]
    if missing:
        raise ToolError(f"{spec_name}: no leakage bound for {', '.join(missing)}")
    hold_bad, crow_bad = [], []
    for c, t, v, f in figs:
        e, where = f["excursion"]
        b = bounds[(c, t)] * 1e-12
        iw_name, iw = f["i_worst"]
        if not e <= clamp_limit:
            hold_bad.append(f"{corner_key(c, t)} {100 * e:.4g} % ({where})")
        if not iw <= b:
            crow_bad.append(f"{corner_key(c, t)} {iw * 1e12:.4g} pA > {b * 1e12:.4g} pA ({iw_name})")
        tb = f"{f['t_band'] * 1e12:.0f} ps" if f["t_band"] is not None else "-"
        lines.append(f"MARGIN_ISO {cell} {c} {t:>4} C {v:.2f} V: X worst {100 * e:.4f} % of VPWR ({where}); "
                     f"clamp in {tb}; A at the switch opening {f['a_open']:.3f} V -> end {f['a_end']:.3g} V; "
                     f"I worst {iw * 1e12:.4g} pA ({iw_name}) of bound {b * 1e12:.4g} pA; "
                     + ", ".join(f"{k} {x * 1e12:.4g}" for k, x in f["currents"].items()) + " pA")
    we = max(figs, key=lambda x: x[3]["excursion"][0])
    wi = max(figs, key=lambda x: x[3]["i_worst"][1] / (bounds[(x[0], x[1])] * 1e-12))
    n = len(figs)
    head = f"{cell}: {n} corners, clamp {results['clamp_device']}"
    if results.get("floating"):
        head += f"; floating gates: {', '.join(results['floating'])}"
    lines.append(f"MARGIN_ISO HOLD {'FAIL' if hold_bad else 'PASS'} {head}: worst X excursion "
                 f"{100 * we[3]['excursion'][0]:.4g} % of VPWR ({corner_key(we[0], we[1])}, {we[3]['excursion'][1]}), "
                 f"limit {100 * clamp_limit:.4g} %" + (f"; over the limit: {'; '.join(hold_bad)}" if hold_bad else ""))
    wb = bounds[(wi[0], wi[1])]
    lines.append(f"MARGIN_ISO CROWBAR {'FAIL' if crow_bad else 'PASS'} {cell}: worst current against its bound "
                 f"{wi[3]['i_worst'][1] * 1e12:.4g} pA of {wb:.4g} pA ({corner_key(wi[0], wi[1])}, {wi[3]['i_worst'][0]})"
                 + (f"; over the bound: {'; '.join(crow_bad)}" if crow_bad else ""))
    lines.append(f"MARGIN_ISO {'FAIL' if hold_bad or crow_bad else 'PASS'} {cell}")
    return not hold_bad, not crow_bad, lines


# ------------------------------------------------------------------------------------------------
# the spec section

def round_up(x, digits=2):
    if x <= 0:
        return 0.1
    e = math.floor(math.log10(x)) - digits + 1
    return math.ceil(x / 10 ** e - 1e-9) * 10 ** e


def spec_section(results, bounds):
    figs = figures(results)
    cell = results["cell"]
    clamp = results["clamp"]
    rail = "VGND (X ≤ 0.1·VPWR)" if clamp == 0 else "VPWR (X ≥ 0.9·VPWR)"  # its clamp rail
    worst_drive = "high" if clamp == 0 else "low"
    L = [f"Written by `signoff/margin_iso.py --write-spec` from a run on the Magic-extracted netlist "
         f"(`signoff/pex.sh`, C only); checked by `tests/checks/margin.py` on every `iso*` cell.",
         "",
         "Corners: the kit's combined models, sections ss / tt / ff, with VPWR = VPB = 1.60 / 1.80 / 1.95 V (the "
         "kit's usual supplies of those corners), each at −40, 25 and 100 °C. ngspice, one thread, "
         "`gmin = 1e-18`, `abstol = 1e-16`, gear integration.",
         "",
         f"**Clamp hold.** While EN = 0, X must stay within 10 % of VPWR of its clamp rail, {rail}. A is driven by an "
         "inverter of the switched domain (kit nfet_01v8 0.65/0.15 and pfet_01v8_hvt 1.00/0.15, on its own supply "
         "VDDL = 1.2 V, the pfet's n-well on VDDL), one copy of the cell with A driven high and one with A driven "
         "low. EN = 1 with A valid (X = A) until 1 ns, then EN is asserted (falls in 50 ps). VDDL ramps "
         "1.2 V → 0 from 10 ns to 1.01 µs, then its switch opens (10¹⁵ Ω). A then floats on its leakage "
         "until 1 s. X is checked from 2 ns (1 ns after the EN edge) to 1 s, and at DC with EN = 0 and A swept "
         "from 0 to VPWR. The excursion is the worst distance of X from its clamp rail, in % of VPWR (the "
         "limit is 10 %). The clamp time is from EN's 50 % point until X is inside the 10 % band for good, in "
         f"the copy whose X must change (A driven {worst_drive}). A is shown at the switch opening and at 1 s in "
         f"that same copy.",
         "",
         "| corner | VPWR (V) | worst excursion of X (% of VPWR) | (mV) | where | clamp time (ps) "
         "| A at opening → 1 s (V) |",
         "|---|---:|---:|---:|---|---:|---|"]
    volts = lambda x: f"{x:.3f}".replace("-0.000", "0.000")  # noqa: E731
    for c, t, v, f in figs:
        e, where = f["excursion"]
        tb = f"{f['t_band'] * 1e12:.0f}" if f["t_band"] is not None else "–"
        a0, a1 = (f["a_open"], f["a_end"]) if clamp == 0 else (f["a_open_l"], f["a_end_l"])
        L.append(f"| {corner_key(c, t)} | {v:.2f} | {100 * e:.4f} | {1000 * e * v:.3f} | {where} | {tb} | "
                 f"{volts(a0)} → {volts(a1)} |")
    L += ["",
          "**No crowbar.** This is the settled VPWR + VPB current, in pA. At DC with EN = 0, A is swept from "
          "0 to VPWR and the maximum is taken, since a crowbar would be worst with A at mid-rail. At DC, A is "
          "also held at 0 and at VPWR, with EN = 0 and with EN = 1. At the end of the hold (1 s), A is left "
          "floating by its driver; the higher of the two copies is shown. Every figure of a corner must be "
          "within that corner's bound. The bound is stated here, and the check reads it from this table. It is "
          "1.5 × the worst figure measured at the corner, rounded up to two digits. That leaves room for "
          "layout changes and stays far below a crowbar, which draws µA.",
          "",
          "| corner | VPWR (V) | A floating, end of hold | EN = 0, A swept: max (at A) | EN = 0, A = 0 | EN = 0, A = 1 "
          "| EN = 1, A = 0 | EN = 1, A = 1 | bound (pA) |",
          "|---|---:|---:|---:|---:|---:|---:|---:|---:|"]
    for c, t, v, f in figs:
        cur = f["currents"]
        fl = max(cur["A floating (end of hold, A driven high)"], cur["A floating (end of hold, A driven low)"])
        sw_k = next(k for k in cur if k.startswith("EN = 0, A swept"))
        at = re.search(r"A = ([\d.]+) V", sw_k)[1]
        p = lambda x: f"{x * 1e12:.3g}"  # noqa: E731
        L.append(f"| {corner_key(c, t)} | {v:.2f} | {p(fl)} | {p(cur[sw_k])} ({at} V) | {p(cur['EN = 0, A = 0'])} | "
                 f"{p(cur['EN = 0, A = 1'])} | {p(cur['EN = 1, A = 0'])} | {p(cur['EN = 1, A = 1'])} | "
                 f"{bounds[(c, t)]:g} |")
    tt = [f for c, t, v, f in figs if (c, t) == ("tt", 25)]
    if tt:
        iw = tt[0]["i_worst"][1]
        mean = sum(tt[0]["currents"][f"EN = {e}, A = {a_}"] for e in (0, 1) for a_ in (0, 1)) / 4
        L += ["", f"At tt 25 °C the worst figure is {iw * 1e12:.3g} pA ({tt[0]['i_worst'][0]}), which is "
                  f"{iw * 1.8e12:.3g} pW at 1.8 V. The bound there is {bounds[('tt', 25)]:g} pA "
                  f"({bounds[('tt', 25)] * 1.8:.3g} pW). The mean over the four DC states of A and EN is "
                  f"{mean * 1.8e12:.3g} pW. That is the figure the library's leakage target (at most 5 pW, the mean "
                  f"over the input states) is stated for."]
    L += ["",
          "At −40 and 25 °C the figures hardly change with temperature. They are gate-induced drain leakage "
          "of the output stage's off device; with X = 0 that is the 0.55 µm pfet, gate at VPWR and drain at 0, "
          "which draws 1.41 pA at tt whether at −40 or 25 °C. Subthreshold leakage takes over at 100 °C.",
          "",
          "**Planted fault and gates** (`tests/checks/margin.py`). `tests/plant_clamp.py` finds the clamp in "
          "Magic's extraction of the cell, by the same rule the check uses on the schematic: with EN = 0, the "
          "one device that ties the output inverter's input to a rail whatever A is. It cuts that gate's poly "
          "beyond its endcap, between the gate and its contact, in the GDS, and the cell is re-extracted. The "
          "test checks that the gate is left on a net of its own. The models have no gate leakage, so "
          "`margin_iso.py` gives every floating gate net a 10¹² Ω leak to its device's body. That stands in "
          "for the oxide leakage that sets a real floating gate's level, and it leaves the device off. Both "
          "checks must then fail at all 9 corners. X stays at its old value after EN is asserted, until A's "
          "domain has collapsed. At DC the output inverter's input floats between the leakages, so the cell "
          "draws tens of nA to µA. Two gates run on the figures of each run. The 10 % limit set 0.5 % below the "
          "worst measured excursion must fail, and 0.5 % above it must pass. The bound of the corner nearest "
          "its bound, set 0.5 % below that corner's worst current, must fail naming that corner, and 0.5 % "
          "above it must pass."]
    return "\n".join(L) + "\n"


def write_spec(spec, body):
    text = open(spec).read()
    m = re.search(r"^## Margins[ \t]*\n(.*?)(?=^## |\Z)", text, re.M | re.S)
    if not m:
        raise ToolError(f"{spec}: no '## Margins' section to write")
    new = text[:m.start(1)] + "\n" + body + "\n" + text[m.end(1):]
    with open(spec, "w") as f:
        f.write(new)


# ------------------------------------------------------------------------------------------------

def overrides(items):
    out = {}
    for s in items:
        m = re.match(rf"^(\w+):(-?\d+)=({NUM})$", s)
        if not m:
            raise ToolError(f"--bound {s}: want CORNER:TEMP=PA (e.g. tt:25=3.5)")
        if m[1] not in CORNERS:
            raise ToolError(f"--bound {s}: unknown corner '{m[1]}' (known: {', '.join(CORNERS)})")
        out[(m[1], int(m[2]))] = float(m[3])
    return out


def load_results(path):
    """The results JSON an earlier run wrote (--evaluate); a missing or unreadable file is a tool error."""
    if not os.path.isfile(path):
        raise ToolError(f"no results {path}")
    try:
        return json.load(open(path))
    except ValueError as e:
        raise ToolError(f"{path}: not JSON ({e})")
