"""The README's table against the kit (signoff/kit_compare.py): the generator's width, the table's
currency, and the comparison's 1 % gate.

check_kit_table(cells)  cells: names of cell folders (None: every folder); their logic cells count.
  (a) per logic cell: CP-SAT width <= greedy width in build/cells/<cell>/report.txt (one record each;
      a cell without a report fails)
  (b) the table between README.md's markers is current: kit_compare.py measures afresh into
      build/test/kit_table/fresh/ (kit extraction, both benches) and every figure of the README must be
      within 1 % of the fresh one or one unit of its last printed digit (kit_compare.py --compare)
  (c) the gate: kit_compare.py --render writes the fresh table into a README copy and changes nothing
      outside the markers; in that copy one figure moved 2 % up or down fails the comparison and
      0.5 % up or down passes (tpd ours, E kit, area ratio of the first row: figures whose last printed
      digit is under 0.5 % of them, so rounding cannot decide); a copy without a cell's row fails.
      With a tie cell built, the table of tie cells gets the same: its first row's HI drop ours and LO
      rise ours 2 % off fail, 0.5 % off pass, and a copy without its row there fails.  With an isolation
      cell built, so does the table of isolation cells: its first row's E A ours, E A kit and tpd ours
      2 % off fail, 0.5 % off pass, and a copy without its row there fails.  With a level shifter built,
      so do both tables of level shifters, on the row at the goal's VDDL (1.2 V): E ours, E kit and tpd
      ours of the first, E VPWR rise ours and E VDDL fall kit of the second (each edge).
  (d) the goals (kit_compare.py --goals): on the fresh ratios, README's goal columns say what the fresh
      run measures, and a missed goal is stated in its GAPS.md row within the table's tolerance.
      Isolation cells (E A and tpd ratios): faults, on a fresh-table copy whose first isolation row
      misses (E A ours/kit 0.600) and README / GAPS.md copies that agree with it (that control must
      pass): README's goal "met" there fails; GAPS.md without the row fails; the row's E A ratio 2 % off
      fails and 0.5 % off passes; and, on a fresh copy where the goal is met (0.400, tpd 1.000), the row
      still stating the cell fails.  Level shifters (E ours/kit at VDDL 1.2 V, goal 0.25), the same
      faults: a fresh copy missing (E ours/kit 0.400) with README and GAPS.md copies saying so (the
      control), README's goal "met" fails, GAPS.md without the row fails, 0.408 / 0.392 fail, 0.402 /
      0.398 pass, and on a fresh copy meeting it (0.200) the row still stating the cell fails.  Each
      kind's copies are judged on that kind's cells alone (--goals --cells).
Run folder: build/test/kit_table/.
"""
import os
import re
import shutil
import sys
import time
import types

sys.dont_write_bytecode = True
TESTS = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if TESTS not in sys.path:
    sys.path.insert(0, TESTS)
from harness import sh, record, fresh, last, TEST, BUILD, ROOT, cells as cell_folders  # noqa: E402

SIGNOFF = os.path.join(ROOT, "signoff")
SCRIPT = os.path.join(SIGNOFF, "kit_compare.py")
README = os.path.join(ROOT, "README.md")
RUN = os.path.join(TEST, "kit_table")
PLANT_COLUMNS = ("tpd ours (ps)", "E kit (fJ, incl. load C·V²)", "area ours/kit")
TIE_PLANT_COLUMNS = ("HI drop ours (mV)", "LO rise ours (mV)")   # the table of tie cells, when there is one
ISO_PLANT_COLUMNS = ("E A ours (fJ)", "E A kit (fJ)", "tpd ours (ps)")   # the table of isolation cells, likewise
LS_PLANT_COLUMNS = ("E ours (fJ)", "E kit (fJ)", "tpd ours (ps)")        # the tables of level shifters, likewise
LS_DETAIL_PLANT_COLUMNS = ("E VPWR ↑ ours (fJ)", "E VDDL ↓ kit (fJ)")
GAPS = os.path.join(ROOT, "GAPS.md")
FACTORS = ((1.02, True), (0.98, True), (1.005, False), (0.995, False))   # (factor, must fail)


def _kc():
    """What the checks use of signoff/kit_compare.py's modules (markers, table parsing, columns, goals), as one
    namespace."""
    if SIGNOFF not in sys.path:
        sys.path.insert(0, SIGNOFF)
    import kit_compare_check as check
    import kit_compare_common as common
    import kit_compare_iso as iso
    import kit_compare_ls as ls
    import kit_compare_readme as readme
    import kit_compare_tie as tie
    return types.SimpleNamespace(
        ToolError=common.ToolError, split_block=readme.split_block, parse_tables=check.parse_tables,
        NUMBER=check.NUMBER, last_digit=check.last_digit, TIE_COLUMNS=tie.TIE_COLUMNS,
        ISO=iso.ISO, ISO_COLUMNS=iso.ISO_COLUMNS, GAPS_ISO_ROW=iso.GAPS_ISO_ROW, iso_goal=iso.iso_goal,
        iso_table=check.iso_table, LS=ls.LS, LS_COLUMNS=ls.LS_COLUMNS, LS_DETAIL_COLUMNS=ls.LS_DETAIL_COLUMNS,
        GAPS_LS_ROW=ls.GAPS_LS_ROW, LS_E_GOAL=ls.LS_E_GOAL, LS_GOAL_VDDL=ls.LS_GOAL_VDDL, ls_goal=ls.ls_goal,
        row_key=ls.row_key, ls_table=check.ls_table)


def kit_compare(*args):
    return sh(["python3", SCRIPT, *args], timeout=3600)


def compare(readme, table, names):
    rc, out = kit_compare("--compare", readme, table, *(["--cells", ",".join(names)] if names else []))
    misses = [l[len("KIT_TABLE MISS "):] for l in out.splitlines() if l.startswith("KIT_TABLE MISS")]
    return rc, last(out, r"^KIT_TABLE (PASS|FAIL)") or (out.strip().splitlines() or ["no output"])[-1], misses


def plant(text, kc, cell, column, factor, table=0):
    """text with the figure (cell, column) of the README block's table number `table` times factor, printed
    with its decimals."""
    before, block, after = kc.split_block(text)
    lines = block.split("\n")
    header, seen, in_table = None, -1, False
    for i, line in enumerate(lines):
        if not line.strip().startswith("|"):
            in_table = False
            continue
        parts = [x.strip() for x in line.strip().strip("|").split("|")]
        if not in_table:
            in_table, seen = True, seen + 1
            header = parts
            continue
        if seen != table or parts[0] != cell:
            continue
        k = header.index(column)
        old = parts[k]
        decimals = len(old.split(".")[1]) if "." in old else 0
        parts[k] = f"{float(old) * factor:.{decimals}f}"
        lines[i] = "| " + " | ".join(parts) + " |"
        return before + "\n".join(lines) + after, old, parts[k]
    raise ValueError(f"no figure {column!r} of {cell} in the block")


# ------------------------------------------------------------------------------------------------

def check_kit_table(cells=None):
    logic = [c for c, lg in cell_folders() if lg and (cells is None or c in cells)]
    # (a) the generator against its greedy baseline
    built = []
    for c in logic:
        rep = os.path.join(BUILD, "cells", c, "report.txt")
        name = f"{c}: CP-SAT width <= greedy width (report.txt)"
        if not os.path.isfile(rep):
            record(name, False, f"no {rep} (make cells)")
            continue
        built.append(c)
        line = last(open(rep).read(), r"^width cpsat")
        m = re.match(r"width cpsat (\S+) um .*greedy (\S+) um", line)
        record(name, bool(m) and float(m[1]) <= float(m[2]) + 1e-9, line or "no width line")
    # (b) the README table is current
    name_b = "README table against the kit within 1 % of a fresh kit_compare.py run"
    if not built:
        record(name_b, False, f"no logic cell built among {cells or 'the cell folders'}")
        return
    run = fresh(RUN)
    out_dir = os.path.join(run, "fresh")
    sel = ["--cells", ",".join(built)] if cells is not None else []
    t0 = time.time()
    rc, out = kit_compare("--build", BUILD, "--run", out_dir, "--no-readme", *sel)
    took = time.time() - t0
    open(os.path.join(run, "kit_compare.log"), "w").write(out)
    table = os.path.join(out_dir, "table.md")
    if rc != 0 or not os.path.isfile(table):
        detail = last(out, r"^KIT_COMPARE ERROR") or f"exit {rc}, see {run}/kit_compare.log"
        record(name_b, False, detail)
        record("gate: kit table comparison (needs a fresh table)", False, detail)
        return
    names = built if cells is not None else None
    rc, line, misses = compare(README, table, names)
    record(name_b, rc == 0, f"{line}; fresh run {took:.0f} s" + ("; " + " | ".join(misses[:4]) if misses else ""))
    check_gates(run, out_dir, table, names, built)


def check_gates(run, out_dir, table, names, built):
    """(c) and (d) on the fresh run in out_dir (its table.md: table) of the cells built."""
    # (c) the gate, on a README copy holding the fresh table
    kc = _kc()
    copy = os.path.join(run, "README.fresh.md")
    shutil.copy(README, copy)
    rc, out = kit_compare("--run", out_dir, "--render", "--readme", copy)
    orig, new = open(README).read(), open(copy).read()
    try:
        same_outside = (kc.split_block(orig)[0], kc.split_block(orig)[2]) == (kc.split_block(new)[0], kc.split_block(new)[2])
    except kc.ToolError as e:
        same_outside = False
        out += f"\n{e}"
    rc0, line0, _ = compare(copy, table, names)
    record("kit_compare.py --render rewrites only the block between README's markers (on a copy)",
           rc == 0 and same_outside and rc0 == 0,
           f"outside the markers {'unchanged' if same_outside else 'CHANGED'}; the copy: {line0}"
           + ("" if rc == 0 else "; " + last(out, r"KIT_COMPARE ERROR")))
    if rc != 0 or rc0 != 0:
        return
    _, tables = kc.parse_tables(kc.split_block(new)[1])
    first = sorted(built)[0]
    gate_table(new, kc, run, table, names, 0, first, PLANT_COLUMNS, tables)
    # the tables of tie cells and of isolation cells, by their headers: the same gate on their figures
    headers = [h for h, _ in tables]
    extra, what = [], {0: ""}
    for cols, plant_cols, kind in ((kc.TIE_COLUMNS, TIE_PLANT_COLUMNS, " of tie cells"),
                                   (kc.ISO_COLUMNS, ISO_PLANT_COLUMNS, " of isolation cells"),
                                   (kc.LS_COLUMNS, LS_PLANT_COLUMNS, " of level shifters"),
                                   (kc.LS_DETAIL_COLUMNS, LS_DETAIL_PLANT_COLUMNS, " of level shifters, each edge")):
        want = [h for _, h, _ in cols]
        if want in headers and tables[headers.index(want)][1]:
            t = headers.index(want)
            keys = sorted(tables[t][1])
            # a level shifter's rows are one per VDDL: the row at the goal's VDDL
            at_goal = [k for k in keys if k == kc.row_key(k.split()[0], kc.LS_GOAL_VDDL)]
            extra.append((t, (at_goal or keys)[0]))
            what[t] = kind
            gate_table(new, kc, run, table, names, t, extra[-1][1], plant_cols, tables)
    # a README without the row of a built cell (the table not regenerated after a cell was added); for a
    # tie or isolation cell, without its row in its own table (its row in the first table kept)
    for t, cell in [(0, first)] + extra:
        before, block, after = kc.split_block(new)
        kept, seen, in_table = [], -1, False
        for line in block.split("\n"):
            is_row = line.strip().startswith("|")
            if is_row and not in_table:
                seen += 1
            in_table = is_row
            if not (is_row and seen == t and line.strip().startswith(f"| {cell} |")):
                kept.append(line)
        path = os.path.join(run, f"planted_no_row_{t}_{cell.replace(' ', '_')}.md")
        open(path, "w").write(before + "\n".join(kept) + after)
        rc, line, misses = compare(path, table, names)
        where = what[t]
        record(f"fault caught: README table{where} without the row of {cell} (kit table comparison)", rc == 1,
               line + ("; " + misses[0] if misses else ""))
    # (d) the goals of the isolation cells and of the level shifters, where one is among the built cells
    if any(c in kc.ISO for c in built):
        check_goals(kc, run, table, copy)
    if any(c in kc.LS for c in built):
        check_ls_goals(kc, run, table, copy)


def goals(readme, table, gaps, names=None):
    rc, out = kit_compare("--goals", readme, table, gaps, *(["--cells", ",".join(names)] if names else []))
    misses = [l[len("KIT_GOALS MISS "):] for l in out.splitlines() if l.startswith("KIT_GOALS MISS")]
    return rc, last(out, r"^KIT_GOALS (PASS|FAIL)") or (out.strip().splitlines() or ["no output"])[-1], misses


def set_iso(text, kc, cell, values):
    """text (a README or table.md) with the figures {column: printed value} of cell's row in the table of
    isolation cells replaced."""
    return set_row(text, kc, kc.ISO_COLUMNS, cell, values)


def set_row(text, kc, columns, cell, values):
    """text with the figures {column: printed value} of the row `cell` (its first column) of the table with
    `columns` replaced."""
    before, block, after = kc.split_block(text)
    want = [h for _, h, _ in columns]
    lines, header = block.split("\n"), None
    for i, line in enumerate(lines):
        if not line.strip().startswith("|"):
            header = None
            continue
        parts = [x.strip() for x in line.strip().strip("|").split("|")]
        if header is None:
            header = parts
            continue
        if header == want and parts[0] == cell:
            for col, v in values.items():
                parts[header.index(col)] = v
            lines[i] = "| " + " | ".join(parts) + " |"
            return before + "\n".join(lines) + after
    raise ValueError(f"no row of {cell} in the table with the columns {want[:3]}...")


def gaps_with_row(gaps_text, kc, statement, row_name=None):
    """GAPS.md's text with its row row_name (default the isolation row, GAPS_ISO_ROW) replaced by one
    stating `statement`, or without it (statement None)."""
    row_name = row_name or kc.GAPS_ISO_ROW
    kept = [l for l in gaps_text.split("\n")
            if not (l.strip().startswith("|") and l.strip().strip("|").strip().startswith(row_name))]
    if statement is None:
        return "\n".join(kept)
    row = f"| {row_name} (planted) | goal | {statement} |"
    # after the table's header and separator (the first line starting with |---)
    k = next(i for i, l in enumerate(kept) if l.strip().startswith("|---"))
    return "\n".join(kept[:k + 1] + [row] + kept[k + 1:])


def goal_faults(check, row, ratio, miss, control, copies, gaps_ok, gaps_copy, stating, names):
    """The planted faults every goal check runs, each one change from its control (README and GAPS.md
    copies saying the fresh run's miss of `miss`): README's goal saying met, GAPS.md without the row, and
    GAPS.md's `ratio` ratio 2 % off either way (must fail) or 0.5 % off (must pass)."""
    readme_miss, readme_met, fresh_miss = copies
    off = lambda f: f"{float(miss) * f:.3f}"  # noqa: E731
    cases = [("README's goal says met while the fresh run misses", readme_met, gaps_ok, True, "README's goal says 'met'"),
             (f"GAPS.md without {row} while the goal is missed", readme_miss, gaps_copy("none", None), True, "no row")]
    for tag, factor, must_fail in (("up2", 1.02, True), ("down2", 0.98, True), ("up05", 1.005, False), ("down05", 0.995, False)):
        cases.append((f"GAPS.md's {ratio} ratio {abs(factor - 1) * 100:g} % off ({off(factor)})", readme_miss,
                      gaps_copy(tag, stating(off(factor))), must_fail, "GAPS.md states" if must_fail else ""))
    for what, readme, gaps_path, must_fail, says in cases:
        rc, line, misses = goals(readme, fresh_miss, gaps_path, names)
        ok = control and (rc == 1 and any(says in m for m in misses) if must_fail else rc == 0)
        record(f"{'fault caught' if must_fail else 'goal check passes'}: {what} ({check})", ok,
               line + ("; " + misses[0] if misses else ""))


def goal_met_fault(check, cell, readme_ok, fresh_met, gaps_fresh, gaps_stale, names):
    """Where a fresh run meets the goal, GAPS.md without the cell's statement passes and with it fails."""
    rc0, line0, m0 = goals(readme_ok, fresh_met, gaps_fresh, names)
    rc, line, misses = goals(readme_ok, fresh_met, gaps_stale, names)
    record(f"fault caught: GAPS.md still states {cell} missed where the goal is met ({check})",
           rc0 == 0 and rc == 1 and any("still states" in m for m in misses),
           f"without the statement: {line0}" + ("; " + m0[0] if m0 else "") + f"; with it: {line}"
           + ("; " + misses[0] if misses else ""))


def check_goals(kc, run, table, readme_copy):
    """(d): the real README and GAPS.md against the fresh run, then the planted faults on copies."""
    fresh_text = open(table).read()
    iso = kc.iso_table(kc.split_block(fresh_text)[1])
    name = "isolation cells: README's goal column says what the fresh run measures, and GAPS.md states a missed goal"
    if iso is None:
        record(name, False, "no table of isolation cells in the fresh run (no isolation cell built)")
        return
    header, rows = iso
    isos = sorted(rows)   # the isolation cells' goal alone is judged here (the level shifters': check_ls_goals)
    rc, line, misses = goals(README, table, GAPS, isos)
    record(name, rc == 0, line + ("; " + " | ".join(misses[:4]) if misses else ""))
    cell = isos[0]
    tpd = dict(zip(header, rows[cell]))["tpd ours/kit"]
    gaps_text = open(GAPS).read()
    # a fresh run where cell misses the goal on E (0.600), and README / GAPS.md copies that say so
    miss_word = kc.iso_goal(0.600, float(tpd))
    fresh_miss = os.path.join(run, "goal_fresh_miss.md")
    open(fresh_miss, "w").write(set_iso(fresh_text, kc, cell, {"E A ours/kit": "0.600", "goal": miss_word}))
    readme_miss = os.path.join(run, "goal_readme_miss.md")
    open(readme_miss, "w").write(set_iso(open(readme_copy).read(), kc, cell, {"E A ours/kit": "0.600", "goal": miss_word}))

    def gaps_copy(tag, statement):
        path = os.path.join(run, f"goal_gaps_{tag}.md")
        open(path, "w").write(gaps_with_row(gaps_text, kc, statement))
        return path

    others = "; ".join(f"{c}: E A ours/kit {dict(zip(header, r))['E A ours/kit']}, tpd ours/kit {dict(zip(header, r))['tpd ours/kit']}"
                       for c, r in sorted(rows.items()) if c != cell)
    stating = lambda ea: f"{cell}: E A ours/kit {ea}, tpd ours/kit {tpd}" + (f"; {others}" if others else "")  # noqa: E731
    gaps_ok = gaps_copy("control", stating("0.600"))
    rc, line, misses = goals(readme_miss, fresh_miss, gaps_ok, isos)
    control = rc == 0
    record(f"goal check control: {cell} missing the goal (E A ours/kit 0.600), README and GAPS.md saying so, passes",
           control, line + ("; " + " | ".join(misses[:3]) if misses else ""))
    # the faults: each one change from the control
    readme_met = os.path.join(run, "goal_readme_met.md")
    open(readme_met, "w").write(set_iso(open(readme_miss).read(), kc, cell, {"goal": "met"}))
    goal_faults("goal check", "the isolation row", "E A", "0.600", control, (readme_miss, readme_met, fresh_miss),
                gaps_ok, gaps_copy, stating, isos)
    # a fresh run where the goal is met: GAPS.md still stating the cell fails, without it passes
    fresh_met = os.path.join(run, "goal_fresh_met.md")
    open(fresh_met, "w").write(set_iso(fresh_text, kc, cell, {"E A ours/kit": "0.400", "tpd ours/kit": "1.000", "goal": "met"}))
    readme_ok = os.path.join(run, "goal_readme_ok.md")
    open(readme_ok, "w").write(set_iso(open(readme_copy).read(), kc, cell, {"E A ours/kit": "0.400", "tpd ours/kit": "1.000", "goal": "met"}))
    gaps_stale = gaps_copy("stale", f"{cell}: E A ours/kit 0.400, tpd ours/kit 1.000" + (f"; {others}" if others else ""))
    goal_met_fault("goal check", cell, readme_ok, fresh_met, gaps_copy("met", others or None), gaps_stale, isos)


def check_ls_goals(kc, run, table, readme_copy):
    """(d) for the level shifters: the real README and GAPS.md against the fresh run, then the planted faults
    on copies (the goal: E ours/kit <= LS_E_GOAL at LS_GOAL_VDDL; GAPS.md's row GAPS_LS_ROW)."""
    fresh_text = open(table).read()
    ls = kc.ls_table(kc.split_block(fresh_text)[1])
    name = "level shifters: README's goal column says what the fresh run measures, and GAPS.md states a missed goal"
    if ls is None:
        record(name, False, "no table of level shifters in the fresh run (no level shifter built)")
        return
    header, rows = ls
    cells = sorted({k.split()[0] for k in rows})
    rc, line, misses = goals(README, table, GAPS, cells)
    record(name, rc == 0, line + ("; " + " | ".join(misses[:4]) if misses else ""))
    cell = cells[0]
    key = kc.row_key(cell, kc.LS_GOAL_VDDL)
    if key not in rows:
        record(f"level shifters: the fresh run has the row {key!r}", False, f"rows {sorted(rows)}")
        return
    gaps_text = open(GAPS).read()
    # the other level shifters' statements as the fresh run has them (GAPS.md must state each missed one)
    others = "; ".join(f"{c}: E ours/kit {dict(zip(header, rows[kc.row_key(c, kc.LS_GOAL_VDDL)]))['E ours/kit']}"
                       for c in cells[1:] if kc.row_key(c, kc.LS_GOAL_VDDL) in rows
                       and dict(zip(header, rows[kc.row_key(c, kc.LS_GOAL_VDDL)]))["goal"] != "met")
    miss, met = "0.400", "0.200"   # either side of LS_E_GOAL (0.25)
    miss_word, met_word = kc.ls_goal(float(miss)), kc.ls_goal(float(met))
    if miss_word == "met" or met_word != "met":
        record("level shifters: the planted ratios fall either side of the goal", False,
               f"{miss} gives {miss_word!r}, {met} {met_word!r} (LS_E_GOAL {kc.LS_E_GOAL})")
        return

    def copy(tag, text, ratio, word):
        path = os.path.join(run, f"ls_goal_{tag}.md")
        open(path, "w").write(set_row(text, kc, kc.LS_COLUMNS, key, {"E ours/kit": ratio, "goal": word}))
        return path

    def gaps_copy(tag, statement):
        path = os.path.join(run, f"ls_goal_gaps_{tag}.md")
        open(path, "w").write(gaps_with_row(gaps_text, kc, statement, kc.GAPS_LS_ROW))
        return path

    stating = lambda r: f"{cell}: E ours/kit {r}" + (f"; {others}" if others else "")  # noqa: E731
    # a fresh run where cell misses the goal (E ours/kit 0.400), and README / GAPS.md copies that say so
    fresh_miss = copy("fresh_miss", fresh_text, miss, miss_word)
    readme_miss = copy("readme_miss", open(readme_copy).read(), miss, miss_word)
    gaps_ok = gaps_copy("control", stating(miss))
    rc, line, misses = goals(readme_miss, fresh_miss, gaps_ok, cells)
    control = rc == 0
    record(f"goal check control: {cell} missing the goal (E ours/kit {miss} at VDDL {kc.LS_GOAL_VDDL:g} V), README "
           "and GAPS.md saying so, passes", control, line + ("; " + " | ".join(misses[:3]) if misses else ""))
    # the faults: each one change from the control
    readme_met = copy("readme_met", open(readme_copy).read(), miss, "met")
    goal_faults("level shifters' goal check", "the level-shifter row", "E", miss, control,
                (readme_miss, readme_met, fresh_miss), gaps_ok, gaps_copy, stating, cells)
    # a fresh run where the goal is met: GAPS.md still stating the cell fails, without it passes
    fresh_met = copy("fresh_met", fresh_text, met, met_word)
    readme_ok = copy("readme_ok", open(readme_copy).read(), met, met_word)
    goal_met_fault("level shifters' goal check", cell, readme_ok, fresh_met, gaps_copy("met", others or None),
                   gaps_copy("stale", stating(met)), cells)


def gate_table(new, kc, run, table, names, t, cell, columns, tables):
    """In README copy `new`, figures of `cell` in table t moved 2 % either way fail, 0.5 % pass."""
    header, rows = tables[t]
    row = dict(zip(header, rows[cell]))
    usable = [col for col in columns if col in row and kc.NUMBER.match(row[col])
              and kc.last_digit(row[col]) <= 0.005 * abs(float(row[col]))]
    if not usable:
        record("gate: a README figure 2 % off fails, 0.5 % off passes", False,
               f"no figure of {cell} printed finely enough among {columns}: {row}")
    for col in usable:
        wrong, seen = [], []
        for factor, must_fail in FACTORS:
            text, old, moved = plant(new, kc, cell, col, factor, table=t)
            path = os.path.join(run, f"planted_{t}_{columns.index(col)}_{factor}.md")
            open(path, "w").write(text)
            rc, line, _ = compare(path, table, names)
            seen.append(f"{(factor - 1) * 100:+.1f} % ({old} -> {moved}) {'FAIL' if rc == 1 else 'PASS' if rc == 0 else f'exit {rc}'}")
            if rc != (1 if must_fail else 0):
                wrong.append(seen[-1])
        record(f"gate: README figure '{col}' of {cell} 2 % off either way fails the kit table comparison, "
               "0.5 % off passes", not wrong, "; ".join(seen))
