"""The README's block of tables against the kit: the figures of each cell as printed rows (figures_of), the
block (render: the table of logic cells, then those of tie cells, isolation cells and level shifters where
there are such cells), the kit cells alone (render_kit), and writing the block between README's markers
(split_block, write_readme) and nothing else.
"""
import os
import re
import sys

sys.dont_write_bytecode = True  # no __pycache__ in the repo
from kit_compare_common import MISSING, ToolError, mean  # noqa: E402
from kit_compare_iso import ISO_CAPTION, ISO_COLUMNS, ISO_WORDS, iso_goal  # noqa: E402
from kit_compare_logic import CAPTION, COLUMNS  # noqa: E402
from kit_compare_ls import render_ls, render_ls_kit  # noqa: E402
from kit_compare_tie import TIE_CAPTION, TIE_COLUMNS  # noqa: E402

BEGIN = "<!-- kit-table: begin; written by signoff/kit_compare.py, do not edit by hand -->"
END = "<!-- kit-table: end -->"


def figures_of(f, columns=COLUMNS):
    """The printed row of one cell."""
    vals = dict(f)
    for key, a, b in (("area_ratio", "area_ours", "area_kit"), ("tpd_ratio", "tpd_ours", "tpd_kit"), ("e_ratio", "e_ours", "e_kit"),
                      ("tpd_a_ratio", "tpd_a_ours", "tpd_a_kit"), ("ea_ratio", "ea_ours", "ea_kit")):
        vals[key] = vals[a] / vals[b] if vals.get(b) and vals.get(a) is not None else None
    if vals.get("iso") and vals["ea_ratio"] is not None and vals["tpd_a_ratio"] is not None:
        vals["goal"] = iso_goal(vals["ea_ratio"], vals["tpd_a_ratio"])
    row = []
    for key, _, fmt in columns:
        v = vals.get(key)
        row.append(MISSING if v is None else fmt.format(v))
    return row


def render_kit(figs):
    """The kit cells' figures alone (--kit-only; never written into the README)."""
    lines = []
    if any(not f.get("iso") and not f.get("ls") for f in figs.values()):
        lines = ["| kit cell | inputs held | area (µm²) | tpd (ps) | tpd rise / fall (ps) | E (fJ, incl. load C·V²) | E rise / fall (fJ) |",
                 "|---|---|---:|---:|---:|---:|---:|"]
    for c in sorted(c for c in figs if not figs[c].get("iso") and not figs[c].get("ls")):
        f = figs[c]
        r = f["kit_res"]["per_input"]
        held = "; ".join(f"{s['pin']}: " + (", ".join(f"{q}={v}" for q, v in s["held"].items()) or "-") for s in f["stimuli"])
        rf = lambda a, b, k: " / ".join(f"{mean([x[y] for x in r.values()]) * k:.{2 if k > 1e13 else 1}f}" for y in (a, b))  # noqa: E731
        lines.append(f"| {f['kit']} | {held} | {f['area_kit']:.3f} | {f['tpd_kit']:.1f} | {rf('tp_rise', 'tp_fall', 1e12)} | "
                     f"{f['e_kit']:.2f} | {rf('e_rise', 'e_fall', 1e15)} |")
    isos = [c for c in sorted(figs) if figs[c].get("iso")]
    if isos:   # the kit's isolation cells: the columns of the table of isolation cells that are the kit's
        cols = [col for col in ISO_COLUMNS if col[0] == "kit" or col[0].endswith("_kit")]
        lines += ["", "| " + " | ".join(h for _, h, _ in cols) + " |", "|---|" + "---:|" * (len(cols) - 1)]
        lines += ["| " + " | ".join(figures_of(figs[c], cols)) + " |" for c in isos]
        lines += ["", "kit isolation cells, the VPWR + VPB energy of each edge (fJ, the load's C·V² included): A with "
                  "the output rising, falling; the enable opening, shutting at A = 0 and A = 1; the leakage per "
                  "input state (pW, EN = !SLEEP):"]
        for c in isos:
            r = figs[c]["kit_res"]
            lines.append(f"- {figs[c]['kit']}: A {r['ea_rise_J'] * 1e15:.2f}, {r['ea_fall_J'] * 1e15:.2f}; "
                         + "; ".join(f"{figs[c]['kit_enable']} at A={a} {r[f'een{a}_open_J'] * 1e15:.2f}, "
                                     f"{r[f'een{a}_shut_J'] * 1e15:.2f}" + (" (X switches)" if r[f"een{a}_x_switches"] else "")
                                     for a in (0, 1))
                         + "; " + ", ".join(f"{k} {v * 1e12:.2f}" for k, v in r["leak_states_W"].items()))
    lines += render_ls_kit(figs)
    return "\n".join(lines) + "\n"


def render(figs):
    lines = [BEGIN, "", CAPTION, "", "| " + " | ".join(h for _, h, _ in COLUMNS) + " |",
             "|" + "|".join("---" if k in ("cell", "status") else "---:" for k, _, _ in COLUMNS) + "|"]
    for c in sorted(figs):
        lines.append("| " + " | ".join(figures_of(figs[c])) + " |")
    notes = [f"{c}: no bench ({figs[c]['no_bench']})." for c in sorted(figs) if figs[c].get("no_bench")]
    notes += [f"{c}: a tie cell, against {figs[c]['kit']} (the kit's tie cell; the table below)."
              for c in sorted(figs) if figs[c].get("tie")]
    notes += [f"{c}: C out is {figs[c]['cout_pin']} summed." for c in sorted(figs) if "+" in figs[c].get("cout_pin", "")]
    notes += [f"{c}: an isolation cell, against {figs[c]['kit']} ({figs[c]['kit_enable']} = !{figs[c]['enable']}; "
              "the table of isolation cells below)." for c in sorted(figs) if figs[c].get("iso")]
    notes += [f"{c}: a level shifter, against {figs[c]['kit']} ({figs[c]['kit_low']} = {figs[c]['low']}; "
              "the tables of level shifters below)." for c in sorted(figs) if figs[c].get("ls")]
    if notes:
        lines += [""] + notes
    if not figs:
        lines.append("| " + " | ".join(["(no logic cell built yet)"] + [MISSING] * (len(COLUMNS) - 1)) + " |")
    ties = [c for c in sorted(figs) if figs[c].get("tie")]
    if ties:
        lines += ["", TIE_CAPTION, "", "| " + " | ".join(h for _, h, _ in TIE_COLUMNS) + " |",
                  "|" + "|".join("---" if k in ("cell", "kit") else "---:" for k, _, _ in TIE_COLUMNS) + "|"]
        lines += ["| " + " | ".join(figures_of(figs[c], TIE_COLUMNS)) + " |" for c in ties]
    isos = [c for c in sorted(figs) if figs[c].get("iso")]
    if isos:
        lines += ["", ISO_CAPTION, "", "| " + " | ".join(h for _, h, _ in ISO_COLUMNS) + " |",
                  "|" + "|".join("---" if k in ISO_WORDS else "---:" for k, _, _ in ISO_COLUMNS) + "|"]
        lines += ["| " + " | ".join(figures_of(figs[c], ISO_COLUMNS)) + " |" for c in isos]
    lines += render_ls(figs)
    lines += ["", END]
    return "\n".join(lines) + "\n"


def split_block(text, path="README"):
    """(before, block, after): the block runs from the BEGIN marker line to the END marker line included."""
    b = [m.start() for m in re.finditer(re.escape(BEGIN), text)]
    e = [m.start() for m in re.finditer(re.escape(END), text)]
    if len(b) != 1 or len(e) != 1 or e[0] < b[0]:
        raise ToolError(f"{path}: needs the markers {BEGIN!r} and {END!r} once each, in that order")
    stop = e[0] + len(END)
    if text[stop:stop + 1] == "\n":
        stop += 1
    return text[:b[0]], text[b[0]:stop], text[stop:]


def write_readme(path, block):
    text = open(path).read()
    before, old, after = split_block(text, path)
    new = before + block + after
    if new != text:
        tmp = path + ".kit_compare.tmp"
        with open(tmp, "w") as f:
            f.write(new)
        os.replace(tmp, path)
    return old != block

