"""The checks of README's block against a fresh run (tests/checks/kit_table.py runs them through
kit_compare.py): --compare, every figure of every table within 1 % or one unit of its last printed digit;
--goals, the goals judged on the fresh ratios against README's goal columns and GAPS.md's rows (the
isolation cells': E A and tpd; the level shifters': E at LS_GOAL_VDDL).
"""
import re
import sys

sys.dont_write_bytecode = True  # no __pycache__ in the repo
from kit_compare_iso import GAPS_ISO_ROW, ISO_COLUMNS, iso_goal  # noqa: E402
from kit_compare_ls import GAPS_LS_ROW, LS_COLUMNS, LS_E_GOAL, LS_GOAL_VDDL, ls_goal, row_key  # noqa: E402
from kit_compare_readme import split_block  # noqa: E402


NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)$")


def last_digit(text):
    return 10.0 ** -(len(text.split(".")[1]) if "." in text else 0)


def agree(readme, fresh):
    """Words equal; numbers within 1 % of README's figure or one unit of its last printed digit."""
    if NUMBER.match(readme) and NUMBER.match(fresh):
        r, f = float(readme), float(fresh)
        return abs(f - r) <= max(0.01 * abs(r), last_digit(readme)) * (1 + 1e-9)
    return readme == fresh


def parse_tables(block):
    """(other lines, [(header, {cell: row}), ...]) of a block: one entry per table (a run of | lines);
    rows are lists of stripped cells."""
    other, tables, in_table = [], [], False
    for line in block.splitlines():
        s = line.strip()
        if s.startswith("|"):
            cells = [x.strip() for x in s.strip("|").split("|")]
            if not in_table:
                tables.append((cells, {}))
                in_table = True
            elif all(re.match(r"^:?-+:?$", x) for x in cells):
                continue
            else:
                tables[-1][1][cells[0]] = cells
        else:
            in_table = False
            if s:
                other.append(s)
    return other, tables


def parse_block(block):
    """(other lines, header, {cell: row}) of the block's first table."""
    other, tables = parse_tables(block)
    header, rows = tables[0] if tables else ([], {})
    return other, header, rows


def compare(readme_text, fresh_text, names=None):
    """(misses, figures compared)."""
    _, rblock, _ = split_block(readme_text, "README")
    _, fblock, _ = split_block(fresh_text, "fresh table")
    ro, rtabs = parse_tables(rblock)
    fo, ftabs = parse_tables(fblock)
    misses, n = [], 0
    if ro != fo:
        misses.append(f"caption differs: {' '.join(ro)[:120]!r} vs fresh {' '.join(fo)[:120]!r}")
    if len(rtabs) != len(ftabs):
        misses.append(f"{len(rtabs)} tables in README, {len(ftabs)} fresh")
    for t, ((rh, rr), (fh, fr)) in enumerate(zip(rtabs, ftabs)):
        where = "" if t == 0 else f" (table {t + 1})"
        if rh != fh:
            misses.append(f"header differs{where}: {rh} vs fresh {fh}")
            continue
        for cell, frow in fr.items():
            rrow = rr.get(cell)
            if rrow is None:
                misses.append(f"{cell}: no row in README{where}")
                continue
            if len(rrow) != len(frow):
                misses.append(f"{cell}: {len(rrow)} columns in README, {len(frow)} fresh{where}")
                continue
            for h, rv, fv in zip(fh[1:], rrow[1:], frow[1:]):
                n += 1
                if not agree(rv, fv):
                    misses.append(f"{cell}: {h}: README {rv}, fresh {fv}{where}")
        for cell in rr:
            if cell not in fr and (names is None or cell.split()[0] in names):   # "lsbuf_lh_1 at 1.2 V": its cell
                misses.append(f"{cell}: README row not in the fresh table{where}")
    return misses, n


def iso_table(block):
    """(header, {cell: row}) of the table of isolation cells in a block, or None."""
    want = [h for _, h, _ in ISO_COLUMNS]
    return next(((h, r) for h, r in parse_tables(block)[1] if h == want), None)


def gaps_row(gaps_text, name):
    """The text of GAPS.md's row whose first cell starts with name (its cells joined by |), or None."""
    for line in gaps_text.splitlines():
        cells = [x.strip() for x in line.strip().strip("|").split("|")] if line.strip().startswith("|") else []
        if cells and cells[0].startswith(name):
            return " | ".join(cells)
    return None


def gaps_iso_row(gaps_text):
    """The text of GAPS.md's row GAPS_ISO_ROW (its cells joined by |), or None."""
    return gaps_row(gaps_text, GAPS_ISO_ROW)


def goal_misses(readme_text, fresh_text, gaps_text, names=None):
    """(misses, isolation cells judged, level shifters judged): both goals (the --goals mode); names: judge
    only these cells (None: every cell of the fresh run)."""
    misses, n_iso = iso_goal_misses(readme_text, fresh_text, gaps_text, names)
    ls_misses, n_ls = ls_goal_misses(readme_text, fresh_text, gaps_text, names)
    return misses + ls_misses, n_iso, n_ls


def iso_goal_misses(readme_text, fresh_text, gaps_text, names=None):
    """(misses, cells judged): the isolation cells' goal on the fresh ratios against README's goal column
    and GAPS.md's row."""
    fresh = iso_table(split_block(fresh_text, "fresh table")[1])
    if fresh is None:
        return [], 0
    header, frows = fresh[0], {c: r for c, r in fresh[1].items() if names is None or c in names}
    if not frows:
        return [], 0
    readme = iso_table(split_block(readme_text, "README")[1])
    rrows = readme[1] if readme else {}
    row = gaps_iso_row(gaps_text)
    misses = [] if readme else ["README has no table of isolation cells"]
    for cell, frow in frows.items():
        f = dict(zip(header, frow))
        try:
            ea, tp = float(f["E A ours/kit"]), float(f["tpd ours/kit"])
        except ValueError:
            misses.append(f"{cell}: no ratios in the fresh run ({f['E A ours/kit']}, {f['tpd ours/kit']})")
            continue
        want = iso_goal(ea, tp)
        said = dict(zip(header, rrows[cell]))["goal"] if cell in rrows else None
        if readme and said != want:
            misses.append(f"{cell}: README's goal says {said!r}, the fresh run {want!r} "
                          f"(E A ours/kit {f['E A ours/kit']}, tpd ours/kit {f['tpd ours/kit']})")
        stated = re.search(rf"\b{re.escape(cell)}: E A ours/kit (\d+(?:\.\d+)?)[^;|]*?tpd ours/kit (\d+(?:\.\d+)?)", row or "")
        if want == "met":
            if row and re.search(rf"\b{re.escape(cell)}: E A ours/kit", row):
                misses.append(f"{cell}: the goal is met, and GAPS.md's row {GAPS_ISO_ROW!r} still states it missed")
            continue
        if row is None:
            misses.append(f"{cell}: goal {want}, and GAPS.md has no row {GAPS_ISO_ROW!r}")
        elif not stated:
            misses.append(f"{cell}: goal {want}, and GAPS.md's row does not state '{cell}: E A ours/kit <ratio> ... "
                          "tpd ours/kit <ratio>'")
        else:
            for what, g, fv in (("E A ours/kit", stated[1], f["E A ours/kit"]), ("tpd ours/kit", stated[2], f["tpd ours/kit"])):
                if not agree(g, fv):
                    misses.append(f"{cell}: GAPS.md states {what} {g}, the fresh run {fv}")
    return misses, len(frows)



def ls_table(block):
    """(header, {row key: row}) of the table of level shifters in a block, or None."""
    want = [h for _, h, _ in LS_COLUMNS]
    return next(((h, r) for h, r in parse_tables(block)[1] if h == want), None)


def ls_goal_misses(readme_text, fresh_text, gaps_text, names=None):
    """(misses, cells judged): the level shifters' goal (E ours/kit <= LS_E_GOAL at LS_GOAL_VDDL) on the fresh
    ratio against README's goal column and GAPS.md's row GAPS_LS_ROW, which must state "<cell>: E ours/kit
    <ratio>" within the table's tolerance of the fresh one while the goal is missed and not state the cell
    once it is met."""
    fresh = ls_table(split_block(fresh_text, "fresh table")[1])
    if fresh is None:
        return [], 0
    header, frows = fresh[0], {k: r for k, r in fresh[1].items() if names is None or k.split()[0] in names}
    if not frows:
        return [], 0
    readme = ls_table(split_block(readme_text, "README")[1])
    rrows = readme[1] if readme else {}
    row = gaps_row(gaps_text, GAPS_LS_ROW)
    misses = [] if readme else ["README has no table of level shifters"]
    judged = 0
    for key, frow in frows.items():
        cell = key.split()[0]
        if key != row_key(cell, LS_GOAL_VDDL):   # the goal is judged at one VDDL
            continue
        judged += 1
        f = dict(zip(header, frow))
        try:
            e = float(f["E ours/kit"])
        except ValueError:
            misses.append(f"{key}: no ratio in the fresh run ({f['E ours/kit']})")
            continue
        want = ls_goal(e)
        said = dict(zip(header, rrows[key]))["goal"] if key in rrows else None
        if readme and said != want:
            misses.append(f"{key}: README's goal says {said!r}, the fresh run {want!r} (E ours/kit {f['E ours/kit']}, "
                          f"the goal {LS_E_GOAL})")
        stated = re.search(rf"\b{re.escape(cell)}: E ours/kit (\d+(?:\.\d+)?)", row or "")
        if want == "met":
            if stated:
                misses.append(f"{cell}: the goal is met, and GAPS.md's row {GAPS_LS_ROW!r} still states it missed")
            continue
        if row is None:
            misses.append(f"{cell}: goal {want}, and GAPS.md has no row {GAPS_LS_ROW!r}")
        elif not stated:
            misses.append(f"{cell}: goal {want}, and GAPS.md's row does not state '{cell}: E ours/kit <ratio>'")
        elif not agree(stated[1], f["E ours/kit"]):
            misses.append(f"{cell}: GAPS.md states E ours/kit {stated[1]}, the fresh run {f['E ours/kit']}")
    return misses, judged
