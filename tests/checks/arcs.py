"""Independent arc check of the Liberty (tests/arc_check.py: own ngspice deck and measurement code,
nothing from char/ but the generic Liberty reader), its planted faults and its gate.

check_arcs()        every logic cell of build/lib's Liberty against its Magic-extracted netlist
                    (build/pex): one record per cell with the worst lib/sim ratio per entry type
check_arc_faults()  six faults planted into copies of the built Liberty must each make arc_check.py
                    exit 1: a delay table halved, cell_rise swapped with cell_fall, timing_sense
                    flipped, an internal_power table doubled, cell_leakage_power replaced by the
                    smallest `when` state, cell_leakage_power doubled.  The simulation is done once
                    (--sim-cache: the values are reused while the ngspice deck is unchanged, and none of
                    the faults changes it).  Per tie cell three more: its 1 and 0 functions traded in
                    the Liberty; its two outputs traded in the extracted netlist the check reads (the
                    net names swapped, as swapped labels extract); its static power moved 2 fW up
                    (twice the 1 fW floor: the figure is 0, and 0 doubled plants nothing)
check_ls_arc_faults()  per level shifter of the built Liberty (is_level_shifter) six faults planted into its
                    own cell group must each make arc_check.py exit 1 with the entry they break FAIL: A->X
                    cell_rise and cell_fall swapped, rise_transition halved, the VPWR and VDDL internal_power
                    groups' related_pg_pin traded (VDDL's energy taken as VPWR's), the VDDL group dropped (its
                    supply's energy then belongs to no group), its related_pg_pin dropped (two unnamed groups:
                    ambiguous), A driven at VPWR levels (input_signal_level and related_power_pin VPWR);
                    run folder build/test/arcs/faults/ls/<cell>/
check_arc_gates()   arc_check.within() just past and just inside each tolerance, on numbers (a tie
                    output's level: 1 mV, an absolute limit only); char/characterize.py's two tie gates
                    (a level 1 mV off its rail is an error; a static power under 1 fW is written as 0)

Run folders: build/test/arcs/check/, build/test/arcs/faults/ (tie cells: faults/tie/<cell>/).
"""
import os
import re
import shutil
import sys

sys.dont_write_bytecode = True
TESTS = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if TESTS not in sys.path:
    sys.path.insert(0, TESTS)
from harness import sh, record, fresh, last, TEST, PY, cells, pex_of, built_lib  # noqa: E402

ARC = os.path.join(TESTS, "arc_check.py")
RUN = os.path.join(TEST, "arcs")
NUM = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


def run_arc_check(lib, run, names, cache):
    cmd = [PY, ARC, lib, pex_of("{cell}"), run, "--sim-cache", cache]
    if names:
        cmd += ["--cells", ",".join(names)]
    return sh(cmd)


def worst_of(line):
    """'ARC_CELL c PASS 37 comparisons, 0 failed; worst ratio ...: x' -> the text after 'type: '."""
    return line.split("type: ", 1)[1] if "type: " in line else line


def fail_lines(out, n=4):
    return [l for l in out.splitlines() if l.startswith("ARC ") and l.endswith(" FAIL")][:n]


# ------------------------------------------------------------------------------------------------

def check_arcs(names=None):
    """The arc check of every logic cell, or of those named, in a run folder of its own (build/test/arcs/check/<cells>)."""
    logic = [c for c, lg in cells() if lg and (names is None or c in names)]
    if not logic:
        record("independent arc check: logic cells found", False, f"no logic cell under cells/ among {names}")
        return
    run = fresh(os.path.join(RUN, "check", "+".join(logic)))
    rc, out = run_arc_check(built_lib(), os.path.join(run, "sim"), logic, os.path.join(run, "sim.json"))
    open(os.path.join(run, "arc_check.log"), "w").write(out)
    err = last(out, r"^ARC_CHECK ERROR")
    for c in logic:
        line = last(out, rf"^ARC_CELL {re.escape(c)} ")
        ok = rc in (0, 1) and not err and line.startswith(f"ARC_CELL {c} PASS")
        if err or not line:
            detail = err or f"no result for {c} (exit {rc})"
        else:
            n = re.search(r"(\d+) comparisons, (\d+) failed", line)
            detail = f"{n.group(1)} comparisons, {n.group(2)} failed; worst lib/sim: {worst_of(line)}"
            if not ok:
                detail += " | " + " | ".join(l for l in fail_lines(out) if l.startswith(f"ARC {c} "))
        record(f"{c}: independent arc check (Liberty vs re-simulation)", ok, detail)


# ------------------------------------------------------------------------------------------------
# planting: text edits of a Liberty, each must change something

class PlantError(Exception):
    pass


def _table(name):
    return re.compile(rf"(\b{name}\s*\(\s*[\w.]*\s*\)\s*\{{\s*values\s*\()(.*?)(\)\s*;)", re.S)


def _scale_body(body, f):
    return NUM.sub(lambda m: f"{float(m.group(0)) * f:.6g}", body)


def scale_table(text, name, f):
    """The first `name` table (e.g. cell_rise) of the file, every value times f."""
    m = _table(name).search(text)
    if not m:
        raise PlantError(f"no {name} table")
    body = _scale_body(m.group(2), f)
    if body == m.group(2):
        raise PlantError(f"scaling {name} by {f} changed nothing")
    return text[:m.start(2)] + body + text[m.end(2):]


def _group_end(text, start):
    """Index just past the '}' closing the group whose '{' is the first one at or after start."""
    i = text.index("{", start)
    depth = 0
    for j in range(i, len(text)):
        if text[j] == "{":
            depth += 1
        elif text[j] == "}":
            depth -= 1
            if depth == 0:
                return j + 1
    raise PlantError("unbalanced braces")


def swap_rise_fall(text):
    """In the first timing group: the values of cell_rise and cell_fall trade places."""
    m = re.search(r"\btiming\s*\(\s*\)\s*\{", text)
    if not m:
        raise PlantError("no timing group")
    end = _group_end(text, m.start())
    grp = text[m.start():end]
    r, f = _table("cell_rise").search(grp), _table("cell_fall").search(grp)
    if not r or not f:
        raise PlantError("timing group lacks cell_rise or cell_fall")
    if r.group(2) == f.group(2):
        raise PlantError("cell_rise equals cell_fall: a swap changes nothing")
    spans = sorted([(r.start(2), r.end(2), f.group(2)), (f.start(2), f.end(2), r.group(2))], reverse=True)
    for a, b, body in spans:
        grp = grp[:a] + body + grp[b:]
    return text[:m.start()] + grp + text[end:]


def flip_sense(text):
    m = re.search(r"(\btiming_sense\s*:\s*)(positive_unate|negative_unate)", text)
    if not m:
        raise PlantError("no positive/negative timing_sense")
    new = "positive_unate" if m.group(2) == "negative_unate" else "negative_unate"
    return text[:m.start(2)] + new + text[m.end(2):]


def leakage_to_min(text):
    """In the first cell with leakage_power groups: cell_leakage_power := the smallest `when` state."""
    for m in re.finditer(r"\bcell\s*\(\s*\"?([\w.]+)\"?\s*\)\s*\{", text):
        end = _group_end(text, m.start())
        grp = text[m.start():end]
        vals = [float(v) for v in re.findall(
            r"\bleakage_power\s*\(\s*\)\s*\{[^{}]*?\bwhen\s*:[^;]*;[^{}]*?\bvalue\s*:\s*(" + NUM.pattern + ")", grp)]
        if not vals:
            continue
        cl = re.search(r"(\bcell_leakage_power\s*:\s*)(" + NUM.pattern + ")", grp)
        if not cl:
            raise PlantError(f"{m.group(1)}: no cell_leakage_power")
        if float(cl.group(2)) == min(vals):
            raise PlantError(f"{m.group(1)}: cell_leakage_power already equals the smallest state")
        grp = grp[:cl.start(2)] + f"{min(vals):.6e}" + grp[cl.end(2):]
        return text[:m.start()] + grp + text[end:]
    raise PlantError("no cell with leakage_power when states")


def double_leakage(text):
    """In the first cell with a non-zero cell_leakage_power: that figure doubled."""
    for m in re.finditer(r"(\bcell_leakage_power\s*:\s*)(" + NUM.pattern + ")", text):
        if float(m.group(2)) != 0:
            return text[:m.start(2)] + f"{2 * float(m.group(2)):.6e}" + text[m.end(2):]
    raise PlantError("no non-zero cell_leakage_power")


def cell_group(text, name):
    """(start, end) of the group `cell (name) { ... }`."""
    m = re.search(r'\bcell\s*\(\s*"?' + re.escape(name) + r'"?\s*\)\s*\{', text)
    if not m:
        raise PlantError(f"no cell {name}")
    return m.start(), _group_end(text, m.start())


def swap_tie_functions(name):
    """The tie cell's constant functions traded between its outputs ("1" <-> "0")."""
    def plant(text):
        a, b = cell_group(text, name)
        grp = text[a:b]
        fs = re.findall(r'\bfunction\s*:\s*"([01])"', grp)
        if sorted(fs) != ["0", "1"]:
            raise PlantError(f"{name}: functions {fs}, not one 1 and one 0")
        grp = re.sub(r'(\bfunction\s*:\s*")([01])(")', lambda m: m[1] + ("0" if m[2] == "1" else "1") + m[3], grp)
        return text[:a] + grp + text[b:]
    return plant


def tie_leakage_plus(name, add_uw):
    """The tie cell's cell_leakage_power moved by add_uw (uW)."""
    def plant(text):
        a, b = cell_group(text, name)
        grp = text[a:b]
        m = re.search(r"(\bcell_leakage_power\s*:\s*)(" + NUM.pattern + ")", grp)
        if not m:
            raise PlantError(f"{name}: no cell_leakage_power")
        grp = grp[:m.start(2)] + f"{float(m.group(2)) + add_uw:.6e}" + grp[m.end(2):]
        return text[:a] + grp + text[b:]
    return plant


def swap_ports(netlist, a, b, out):
    """A copy of a SPICE netlist with the net names a and b traded everywhere but in comments (what labels
    swapped in the layout give the extraction); both must be on the .subckt line."""
    text = open(netlist).read()
    sub = next((ln for ln in text.splitlines() if ln.lower().startswith(".subckt")), "")
    if not (re.search(rf"\b{a}\b", sub) and re.search(rf"\b{b}\b", sub)):
        raise PlantError(f"{netlist}: .subckt line lacks {a} or {b}: {sub}")
    body = "\n".join(ln if ln.lstrip().startswith("*") else
                     re.sub(rf"\b({a}|{b})\b", lambda m: b if m[1] == a else a, ln) for ln in text.splitlines())
    open(out, "w").write(body + "\n")


FAULTS = [  # (what, plant, entry type whose FAIL proves the catch)
    ("one delay table halved (cell_rise)", lambda t: scale_table(t, "cell_rise", 0.5), "cell_rise"),
    ("cell_rise swapped with cell_fall", swap_rise_fall, "cell_"),
    ("timing_sense flipped", flip_sense, "timing_sense"),
    ("one internal_power table doubled (fall_power)", lambda t: scale_table(t, "fall_power", 2.0), "fall_power"),
    ("cell_leakage_power replaced by the smallest when state", leakage_to_min, "cell_leakage"),
    ("cell_leakage_power doubled", double_leakage, "cell_leakage"),
]
TIE_FLOOR_UW = 1e-9   # arc_check.TOL["leakage"][1]: a tie's static power is 0, so its leakage fault is a figure
                      # twice the floor above it (0 doubled plants nothing)


def first_logic_cell(text):
    """The cell holding the first timing group (the one every planting edits)."""
    m = re.search(r"\btiming\s*\(\s*\)\s*\{", text)
    names = re.findall(r"\bcell\s*\(\s*\"?([\w.]+)\"?\s*\)\s*\{", text[:m.start()]) if m else []
    return names[-1] if names else None


def run_planted(name, plant, text, run, i, cell, cache):
    """The arc check on the Liberty text with one fault planted (run/fault<i+1>.lib and .log): (exit code,
    output, every FAIL line), or None once a planting that failed is recorded under `name`."""
    try:
        bad = plant(text)
    except PlantError as e:
        record(name, False, f"planting failed: {e}")
        return None
    lib = os.path.join(run, f"fault{i + 1}.lib")
    open(lib, "w").write(bad)
    frc, fout = run_arc_check(lib, os.path.join(run, "sim"), [cell], cache)
    open(os.path.join(run, f"fault{i + 1}.log"), "w").write(fout)
    return frc, fout, fail_lines(fout, 1000)


def check_arc_faults():
    run = fresh(os.path.join(RUN, "faults"))
    cache = os.path.join(run, "sim.json")
    text = open(built_lib()).read()
    cell = first_logic_cell(text)
    seed = os.path.join(RUN, "check", str(cell).removeprefix("minirail__"), "sim.json")  # check_arcs' simulation of it, if it ran (deck-keyed)
    if os.path.isfile(seed):
        shutil.copy(seed, cache)
    base = os.path.join(run, "base.lib")
    open(base, "w").write(text)
    rc, out = run_arc_check(base, os.path.join(run, "sim"), [cell] if cell else [], cache)
    open(os.path.join(run, "base.log"), "w").write(out)
    base_ok = rc == 0
    for i, (what, plant, entry) in enumerate(FAULTS):
        name = f"fault caught: {what} (independent arc check)"
        if not base_ok:
            record(name, False, f"the unmodified Liberty does not pass (exit {rc}): {last(out, '^ARC_CHECK')}")
            continue
        planted = run_planted(name, plant, text, run, i, cell, cache)
        if planted is None:
            continue
        frc, fout, fails = planted
        hits = [l for l in fails if l.split()[3].startswith(entry)]
        reused = "reused from the cache" in fout
        ok = frc == 1 and bool(hits)
        detail = (f"exit {frc}, {len(fails)} comparisons FAIL ({len(hits)} {entry}*), "
                  f"simulation {'reused' if reused else 're-run'}")
        if hits:
            detail += "; e.g. " + hits[0]
        elif frc == 2:
            detail += "; " + last(fout, r"^ARC_CHECK ERROR")
        record(name, ok, detail)
    check_tie_faults(text, run)


def tie_cells(text):
    """[(cell, 1-port, 0-port)] of the Liberty's tie cells: no input pin, no timing, outputs with the
    functions "1" and "0"."""
    found = []
    for m in re.finditer(r'\bcell\s*\(\s*"?([\w.]+)"?\s*\)\s*\{', text):
        grp = text[m.start():_group_end(text, m.start())]
        if re.search(r"\bdirection\s*:\s*input\b", grp) or re.search(r"\btiming\s*\(", grp):
            continue
        fs = {f: p for p, f in re.findall(r'\bpin\s*\(\s*"?(\w+)"?\s*\)\s*\{[^{}]*?\bfunction\s*:\s*"([01])"', grp)}
        if "1" in fs and "0" in fs:
            found.append((m.group(1), fs["1"], fs["0"]))
    return found


def check_tie_faults(text, run):
    """Per tie cell of cells/: its 1 and 0 functions traded in the Liberty, its two outputs traded in the
    netlist the check reads, its static power 2 fW up: each must make arc_check.py exit 1 with that entry
    FAIL (run folder build/test/arcs/faults/tie/<cell>/)."""
    logic = {c for c, lg in cells() if lg}
    ties = [t for t in tie_cells(text) if t[0].removeprefix("minirail__") in logic]
    if not ties:
        record("fault caught: tie cell faults (independent arc check)", False, "no tie cell of cells/ in the built Liberty")
        return
    for name, hi, lo in ties:
        cell = name.removeprefix("minirail__")
        truns = os.path.join(run, "tie", cell)
        swapped = os.path.join(truns, "swapped_netlist")
        os.makedirs(swapped, exist_ok=True)
        cache = os.path.join(truns, "sim.json")
        base = os.path.join(truns, "base.lib")
        open(base, "w").write(text)
        rc, out = run_arc_check(base, os.path.join(truns, "sim"), [cell], cache)
        open(os.path.join(truns, "base.log"), "w").write(out)
        cases = [(f"{cell} {hi} and {lo} functions traded in the Liberty", swap_tie_functions(name), None, "level"),
                 (f"{cell} {hi} and {lo} traded in the extracted netlist the check reads", None, (hi, lo), "level"),
                 (f"{cell} cell_leakage_power {2 * TIE_FLOOR_UW * 1e9:g} fW above the Liberty's (twice the 1 fW floor)",
                  tie_leakage_plus(name, 2 * TIE_FLOOR_UW), None, "cell_leakage")]
        for i, (what, plant, nets, entry) in enumerate(cases):
            rname = f"fault caught: {what} (independent arc check)"
            if rc != 0:
                record(rname, False, f"the unmodified Liberty does not pass (exit {rc}): {last(out, '^ARC_CHECK')}")
                continue
            lib, pattern = base, pex_of("{cell}")
            try:
                if plant:
                    lib = os.path.join(truns, f"fault{i + 1}.lib")
                    open(lib, "w").write(plant(text))
                else:
                    swap_ports(pex_of(cell), nets[0], nets[1], os.path.join(swapped, f"{cell}.spice"))
                    pattern = os.path.join(swapped, "{cell}.spice")
            except (PlantError, OSError) as e:
                record(rname, False, f"planting failed: {e}")
                continue
            frc, fout = sh([PY, ARC, lib, pattern, os.path.join(truns, "sim"), "--sim-cache", cache, "--cells", cell])
            open(os.path.join(truns, f"fault{i + 1}.log"), "w").write(fout)
            hits = [ln for ln in fail_lines(fout, 1000) if ln.split()[3] == entry]
            record(rname, frc == 1 and bool(hits),
                   f"exit {frc}, {len(fail_lines(fout, 1000))} comparisons FAIL ({len(hits)} {entry})"
                   + (f"; e.g. {hits[0]}" if hits else f"; {last(fout, r'^ARC_CHECK')}"))


# ------------------------------------------------------------------------------------------------
# level shifters: faults planted into the level shifter's own cell group

def level_shifters(text):
    """[(cell, input supply)] of the Liberty's level shifters: is_level_shifter true, the input pins'
    input_signal_level naming the supply."""
    out = []
    for m in re.finditer(r'\bcell\s*\(\s*"?([\w.]+)"?\s*\)\s*\{', text):
        grp = text[m.start():_group_end(text, m.start())]
        if re.search(r"\bis_level_shifter\s*:\s*\"?true", grp):
            sup = re.search(r'\binput_signal_level\s*:\s*"?(\w+)', grp)
            out.append((m.group(1), sup.group(1) if sup else None))
    return out


def in_cell(name, plant):
    """plant applied to the cell group `name` only."""
    def f(text):
        a, b = cell_group(text, name)
        grp = plant(text[a:b])
        if grp == text[a:b]:
            raise PlantError(f"{name}: the planting changed nothing")
        return text[:a] + grp + text[b:]
    return f


def trade_pg(sup):
    """The related_pg_pin of the VPWR and the sup internal_power groups traded."""
    def f(grp):
        n = len(re.findall(rf'related_pg_pin\s*:\s*"(VPWR|{sup})"', grp))
        if n < 2:
            raise PlantError(f"{n} internal_power groups name VPWR or {sup}")
        return re.sub(rf'(related_pg_pin\s*:\s*")(VPWR|{sup})(")', lambda m: m[1] + (sup if m[2] == "VPWR" else "VPWR") + m[3], grp)
    return f


def drop_pg_group(sup, whole):
    """The internal_power group(s) of sup dropped (whole) or only their related_pg_pin line."""
    def f(grp):
        out, pos, n = "", 0, 0
        for m in re.finditer(r"\binternal_power\s*\(\s*\)\s*\{", grp):
            if m.start() < pos:
                continue
            end = _group_end(grp, m.start())
            if re.search(rf'related_pg_pin\s*:\s*"{sup}"', grp[m.start():end]):
                keep = "" if whole else re.sub(rf'\n\s*related_pg_pin\s*:\s*"{sup}"\s*;', "", grp[m.start():end])
                start = grp.rfind("\n", 0, m.start()) if whole else m.start()
                out += grp[pos:start] + keep
                pos, n = end, n + 1
        if not n:
            raise PlantError(f"no internal_power group of {sup}")
        return out + grp[pos:]
    return f


def inputs_at_vpwr(sup):
    """Every input's input_signal_level and related_power_pin sup made VPWR (A swings 1.8 V)."""
    def f(grp):
        return re.sub(rf'\b(input_signal_level|related_power_pin)(\s*:\s*)"{sup}"', r'\1\2"VPWR"', grp)
    return f


def check_ls_arc_faults():
    """Per level shifter of the built Liberty: six faults planted into its cell group, each must make arc_check.py
    exit 1 with the entry it breaks FAIL (run folder build/test/arcs/faults/ls/<cell>/)."""
    text = open(built_lib()).read()
    lss = level_shifters(text)
    if not lss:
        logic = [c for c, lg in cells() if lg and c.startswith("lsbuf")]
        record("fault caught: level-shifter faults (independent arc check)", not logic,
               f"no level shifter in the built Liberty (cells/: {logic})" if logic else "no level shifter in cells/")
        return
    for name, sup in lss:
        cell = name.removeprefix("minirail__")
        run = fresh(os.path.join(RUN, "faults", "ls", cell))
        cache = os.path.join(run, "sim.json")
        seed = os.path.join(RUN, "check", cell, "sim.json")   # check_arcs' simulation of it, if it ran
        if os.path.isfile(seed):
            shutil.copy(seed, cache)
        base = os.path.join(run, "base.lib")
        open(base, "w").write(text)
        rc, out = run_arc_check(base, os.path.join(run, "sim"), [cell], cache)
        open(os.path.join(run, "base.log"), "w").write(out)
        cases = [  # (what, plant, a FAIL line's (object, entry) that proves the catch)
            (f"{cell} A->X cell_rise and cell_fall swapped", in_cell(name, swap_rise_fall),
             lambda o, e: e.startswith("cell_")),
            (f"{cell} rise_transition halved", in_cell(name, lambda g: scale_table(g, "rise_transition", 0.5)),
             lambda o, e: e == "rise_transition"),
            (f"{cell} internal power of {sup} taken as VPWR's (related_pg_pin traded)", in_cell(name, trade_pg(sup)),
             lambda o, e: e.endswith("_power") and "(" in o),
            (f"{cell} the {sup} internal_power group dropped", in_cell(name, drop_pg_group(sup, True)),
             lambda o, e: e.endswith("_power") and "no_group" in o),
            (f"{cell} the {sup} group's related_pg_pin dropped (two unnamed groups)", in_cell(name, drop_pg_group(sup, False)),
             lambda o, e: e == "internal_power"),
            (f"{cell} A driven at VPWR levels (input_signal_level and related_power_pin VPWR, not {sup})",
             in_cell(name, inputs_at_vpwr(sup)), lambda o, e: e.startswith("cell_")),
        ]
        for i, (what, plant, proof) in enumerate(cases):
            rname = f"fault caught: {what} (independent arc check)"
            if rc != 0:
                record(rname, False, f"the unmodified Liberty does not pass (exit {rc}): {last(out, '^ARC_CHECK')}")
                continue
            planted = run_planted(rname, plant, text, run, i, cell, cache)
            if planted is None:
                continue
            frc, fout, fails = planted
            hits = [ln for ln in fails if proof(ln.split()[2], ln.split()[3])]
            record(rname, frc == 1 and bool(hits),
                   f"exit {frc}, {len(fails)} comparisons FAIL ({len(hits)} of the kind), simulation "
                   f"{'reused' if 'reused from the cache' in fout else 're-run'}"
                   + (f"; e.g. {hits[0]}" if hits else f"; {last(fout, r'^ARC_CHECK')}"))


# ------------------------------------------------------------------------------------------------

def check_tie_char_gates():
    """char/characterize.py on a tie cell: an output 1.02 mV off its rail is an error, 0.98 mV is not; a
    static power of 1.02 fW (either sign) is written as measured, 0.98 fW as 0."""
    import importlib.util
    spec = importlib.util.spec_from_file_location("characterize", os.path.join(os.path.dirname(TESTS), "char", "characterize.py"))
    ch = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(ch)
    tol, res = ch.LEVEL_TOL, ch.STATIC_RES
    wrong = [f"level {d * 1e3:+.3g} mV off {rail} V {'passed' if ok else 'failed'}"
             for rail in (1.8, 0.0) for d, want in ((1.02 * tol, False), (-1.02 * tol, False), (0.98 * tol, True), (-0.98 * tol, True))
             for ok in [ch.tie_level_ok(rail + d, rail)] if ok != want]
    wrong += [f"static power {p * 1e9:+.3g} fW written as {ch.static_written(p)}"
              for p, want in ((1.02 * res, 1.02 * res), (-1.02 * res, -1.02 * res), (0.98 * res, 0.0), (-0.98 * res, 0.0))
              if ch.static_written(p) != want]
    wrong += ["a NaN level passed"] if ch.tie_level_ok(float("nan"), 1.8) else []
    record(f"characterizer gates for tie cells: level {tol * 1e3:g} mV, static power written as 0 under {res * 1e9:g} fW "
           "(just past / just inside)", not wrong,
           "; ".join(wrong) if wrong else f"level +-{1.02 * tol * 1e3:.3g} mV error, +-{0.98 * tol * 1e3:.3g} mV fine at "
           f"1.8 V and 0 V; +-{1.02 * res * 1e9:.3g} fW written, +-{0.98 * res * 1e9:.3g} fW written as 0; NaN level error")


def check_ls_char_gates():
    """char/characterize.py level_shifter_of on the cells.json entry of each level shifter: the input voltage just
    past either end of input_voltage_range (0.1 %) or above VPWR is an error, just inside is not; VPWR just past an
    end of output_voltage_range is an error; a type HL, an inverting function, VPWR as the input supply are errors."""
    import copy
    import importlib.util
    import json
    spec = importlib.util.spec_from_file_location("characterize", os.path.join(os.path.dirname(TESTS), "char", "characterize.py"))
    ch = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(ch)
    path = os.path.join(os.path.dirname(TESTS), "char", "cells.json")
    specs = json.load(open(path))
    vdd = specs["_conditions"]["vdd"]
    lss = {c: x for c, x in specs.items() if not c.startswith("_") and "level_shifter" in x}
    if not lss:
        record("characterizer gates for level shifters", not [c for c, lg in cells() if lg and c.startswith("lsbuf")],
               "no level_shifter entry in char/cells.json")
        return
    wrong, n = [], 0
    for cell, base in lss.items():
        ls = base["level_shifter"]
        lo, hi = ls["input_voltage_range"]
        olo, ohi = ls["output_voltage_range"]
        cases = [({"input_voltage": lo * 0.999}, True), ({"input_voltage": lo * 1.001}, False),
                 ({"input_voltage": min(hi, vdd) * 1.001, "input_voltage_range": [lo, max(hi, vdd) * 1.01]}, True),
                 ({"input_voltage": vdd * 0.999, "input_voltage_range": [lo, max(hi, vdd) * 1.01]}, False),
                 ({"input_voltage_range": [lo, ls["input_voltage"] * 0.999]}, True),
                 ({"input_voltage_range": [lo, ls["input_voltage"] * 1.001]}, False),
                 ({"output_voltage_range": [vdd * 1.001, ohi]}, True), ({"output_voltage_range": [vdd * 0.999, ohi]}, False),
                 ({"output_voltage_range": [olo, vdd * 0.999]}, True), ({"output_voltage_range": [olo, vdd * 1.001]}, False),
                 ({"type": "HL"}, True), ({"input_supply": "VPWR"}, True), ({"output_supply": ls["input_supply"]}, True),
                 ({}, False)]
        for edit, err in cases:
            x = copy.deepcopy(base)
            x["level_shifter"].update(edit)
            try:
                ch.level_shifter_of(cell, x, path, vdd)
                got = False
            except SystemExit:
                got = True
            n += 1
            if got != err:
                wrong.append(f"{cell} {edit}: {'error' if got else 'accepted'}")
        x = copy.deepcopy(base)
        x["function"] = "!" + x["inputs"][0]
        try:
            ch.level_shifter_of(cell, x, path, vdd)
            wrong.append(f"{cell}: an inverting function accepted")
        except SystemExit:
            pass
        n += 1
    record("characterizer gates for level shifters: the input voltage in its range and at most VPWR, VPWR in the "
           "output range (0.1 % past fails, 0.1 % inside passes), type, supplies and function", not wrong,
           "; ".join(wrong) if wrong else f"{n} cases on {', '.join(lss)}, each as expected")


def check_arc_gates():
    """within(kind, lib, sim): just past each limit fails (both sides), just inside passes; and the gates behind a
    tie cell's Liberty figures and a level shifter's entry in char/characterize.py (check_tie_char_gates,
    check_ls_char_gates)."""
    import arc_check  # tests/arc_check.py (stdlib only; loads char/libparse.py by path)
    check_tie_char_gates()
    check_ls_char_gates()
    for kind, (rel, ab) in arc_check.TOL.items():
        w = lambda lv, sv: arc_check.within(kind, lv, sv)  # noqa: E731
        if rel == 0:   # an absolute limit only (level): around 0 V, a 1.8 V rail and a negative value
            bad, good = [], []
            for s in (0.0, 1.8, -1.8):
                bad += [(s + 1.02 * ab, s), (s - 1.02 * ab, s)]
                good += [(s + 0.98 * ab, s), (s - 0.98 * ab, s), (s, s)]
            bad += [(float("nan"), 1.8), (1.8, float("nan")), (None, 1.8), (1.8, float("inf"))]
            wrong = [f"{lv}/{sv} passed" for lv, sv in bad if w(lv, sv)] + \
                    [f"{lv}/{sv} failed" for lv, sv in good if not w(lv, sv)]
            record(f"arc check gate, {kind}: {ab:g} absolute (just past fails, just inside passes)", not wrong,
                   "; ".join(wrong) if wrong else
                   f"at 0, 1.8 and -1.8: +-{1.02 * ab:.3g} FAIL, +-{0.98 * ab:.3g} PASS; nan/missing FAIL")
            continue
        big = 10 * ab / rel        # relative limit governs (rel x big = 10 x abs)
        small = ab / rel / 4       # absolute floor governs (rel x small = abs / 4)
        bad, good = [], []
        for s in (big, -big):      # power tables are negative too (fall_power)
            bad += [(s * (1 + 1.02 * rel), s), (s * (1 - 1.02 * rel), s), (2 * s, s), (0.5 * s, s)]
            good += [(s * (1 + 0.98 * rel), s), (s * (1 - 0.98 * rel), s), (s, s)]
        for s in (small, -small):
            bad += [(s + 1.02 * ab, s), (s - 1.02 * ab, s)]
            good += [(s + 0.98 * ab, s), (s - 0.98 * ab, s)]
        bad += [(float("nan"), big), (big, float("nan")), (None, big), (big, float("inf"))]
        wrong = [f"{lv}/{sv} passed" for lv, sv in bad if w(lv, sv)] + \
                [f"{lv}/{sv} failed" for lv, sv in good if not w(lv, sv)]
        record(f"arc check gate, {kind}: {rel * 100:g} % or {ab:g} (just past fails, just inside passes)",
               not wrong,
               "; ".join(wrong) if wrong else
               f"at {big:.3g}: +-{102 * rel:.3g} % FAIL, +-{98 * rel:.3g} % PASS, x2 and /2 FAIL; at {small:.3g}: "
               f"+-{1.02 * ab:.3g} FAIL, +-{0.98 * ab:.3g} PASS (also negative values); nan/missing FAIL")
