#!/usr/bin/env python3
"""The README's table of our logic cells against the kit's same-named cells (sky130_fd_sc_hd__<cell>).

The command line; the jobs are modules beside it: kit_compare_common.py (the kit's views, our report and
LEF, the kit's functions, the runs), kit_compare_measure.py (the measurement of every cell), one module per
table with its bench and columns (kit_compare_logic.py, kit_compare_tie.py, kit_compare_iso.py,
kit_compare_ls.py), kit_compare_readme.py (the block and README's markers) and kit_compare_check.py (the
comparison and the goals).

  kit_compare.py [--run DIR] [--build DIR] [--cells a,b] [--jobs N] [--readme FILE | --no-readme]
      Measures and writes the table.  Cells: the logic cells (a CDL with devices) that have a
      <build>/cells/<c>/report.txt, or those named.  Per cell:
        - from report.txt: width and output capacitance for CP-SAT and for the greedy baseline, the
          solver status and the most conflicts of any solver line;
        - area from the LEF SIZE of ours (<build>/cells/<c>/minirail__<c>.lef) and of the kit's
          (libs.ref/sky130_fd_sc_hd/lef, read in place), and their ratio;
        - tpd and energy per output transition at 5 fF from ONE bench (signoff/kit_compare.spice)
          run on our Magic-extracted netlist (<build>/pex/<c>/minirail__<c>.pex.spice, make pex)
          and on the kit cell extracted from the kit's GDS (read in place) by the same recipe
          (signoff/pex.sh) into <run>/kit/<c>/.  Ports are bound by name (char/spicebind.py).
          Every input is toggled with the other inputs at values that make the output follow it
          (their non-controlling values; taken from the function in the kit's tt Liberty); tpd is
          the mean of the 50 % delays of the output's rise and fall over every input, the energy
          the mean over the same edges of the energy drawn from VPWR + VPB, the load's C.V^2 included.
        - a tie cell (its kit counterpart's outputs are constants: tie_1 against conb_1, KIT_COUNTERPART)
          has no delay or energy: its row leaves them empty, and a second table gives the static power
          (unloaded, VPWR + VPB; under 1 fW shown as 0) and the HI drop / LO rise with 1 uA drawn from
          HI and pushed into LO at once, from signoff/kit_compare_tie.spice on both extracted cells.
        - an isolation cell (ISO: iso0_1 against lpflow_inputiso0p_1, iso1_1 against lpflow_inputiso1p_1,
          the kit's SLEEP = !EN) leaves tpd and E empty in the first table too; the table of isolation
          cells gives, from signoff/kit_compare_iso.spice on both extracted cells: the A -> X 50 % delays
          with the enable open (rise, fall, their mean); the internal energy per A transition (the
          VPWR + VPB energy over the output's rising and falling edge less the load's C.V^2, which is
          all drawn on the rising edge, halved); the same per transition of the enable with A = 0 and
          A = 1 (the load's C.V^2 taken off only where X switches); the static power, mean over the four
          input states; and the goal (ISO_E_GOAL, ISO_TPD_GOAL): "met" or what is missed.
        - a level shifter (LS: lsbuf_lh_1 against lpflow_lsbuf_lh_isowell_4, the kit's LOWLVPWR = our VDDL)
          leaves tpd and E empty in the first table as well; two tables of level shifters give, from
          signoff/kit_compare_ls.spice on both extracted cells at VDDL 1.2 V and 0.9 V (a row each): the
          A -> X delays (50 % of VDDL to 50 % of VPWR), the energy per transition from VPWR + VPB and from
          VDDL (per edge, and the mean; the load's C.V^2 in, and the internal energy with it taken off), what
          a driver spends on A, the static power from each supply at A = 0 and A = VDDL, the area and the goal
          at VDDL 1.2 V (LS_E_GOAL on E ours/kit); kit_compare_ls.py says how.
      Writes <run>/figures.json and <run>/table.md (the block between the markers), then rewrites
      the block between the markers of README.md (or --readme FILE) and nothing else.
      --run defaults to $BUILD/kit ($BUILD defaults to build), --build (where our views are) to $BUILD.
      At most --jobs (2) Magic / ngspice processes at a time.
      --netlist CELL=PATH (repeatable): bench PATH as the cell's netlist instead of <build>/pex/ (a trial,
      e.g. a CDL before the layout: the cell needs no report or LEF then, and the README is never written:
      it takes --no-readme).
  kit_compare.py --render [--run DIR] [--readme FILE]
      Writes the block from <run>/figures.json without measuring.
  kit_compare.py --compare README FRESH [--cells a,b]
      Compares the table between the markers of README with that of FRESH (a README or table.md):
      the same caption and header, a row for every cell of FRESH, each word equal and each number
      within 1 % of README's figure or one unit of its last printed digit.  With --cells, README rows
      of other cells are ignored; without, a README row that FRESH lacks fails.
      Prints one line per miss and KIT_TABLE PASS|FAIL; exit 0 / 1, 2 on unreadable input.
  kit_compare.py --goals README FRESH GAPS [--cells a,b]
      The isolation cells' goal (internal energy per A transition <= ISO_E_GOAL of the kit's at a tpd
      <= ISO_TPD_GOAL of the kit's), judged on FRESH's ratios (a README or table.md of a fresh run):
      README's goal column must say what FRESH measures ("met" where the fresh run misses fails); for a
      missed goal GAPS (GAPS.md) must hold the row GAPS_ISO_ROW stating "<cell>: E A ours/kit <ratio>"
      (and "tpd ours/kit <ratio>" where the delay misses) within the table's tolerance of FRESH; a cell
      whose goal is met must not be stated there.  The level shifters' goal (E ours/kit <= LS_E_GOAL at
      VDDL 1.2 V, on FRESH's ratio) likewise: README's goal column must say what FRESH measures, and
      GAPS.md's row GAPS_LS_ROW must state "<cell>: E ours/kit <ratio>" within the table's tolerance of
      FRESH while the goal is missed and not state the cell once it is met.  With --cells, only those
      cells are judged.  Prints one line per miss and KIT_GOALS PASS|FAIL; exit 0 / 1, 2 on unreadable input.
Exit 0 on success, 2 on a tool error or missing data (the README is then left as it was).
"""
import argparse
import json
import os
import sys
import time

sys.dont_write_bytecode = True  # no __pycache__ in the repo
HERE = os.path.dirname(os.path.abspath(__file__))
if HERE not in sys.path:   # the modules beside this script
    sys.path.insert(0, HERE)
from kit_compare_check import compare, goal_misses  # noqa: E402
from kit_compare_common import ROOT, ToolError, built_logic_cells, keep  # noqa: E402
from kit_compare_measure import measure  # noqa: E402
from kit_compare_readme import render, render_kit, write_readme  # noqa: E402


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--build", default=None, help="where our views are (default $BUILD, else build)")
    ap.add_argument("--run", default=None, help="run folder (default <$BUILD>/kit)")
    ap.add_argument("--cells", default=None, help="comma-separated cells (default: built logic cells)")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--readme", default=os.path.join(ROOT, "README.md"))
    ap.add_argument("--no-readme", action="store_true")
    ap.add_argument("--render", action="store_true", help="write the block from <run>/figures.json")
    ap.add_argument("--kit-only", action="store_true", help="measure the kit cells of --cells alone; print, write no README")
    ap.add_argument("--compare", nargs=2, metavar=("README", "FRESH"))
    ap.add_argument("--goals", nargs=3, metavar=("README", "FRESH", "GAPS"))
    ap.add_argument("--netlist", action="append", default=[], metavar="CELL=PATH",
                    help="bench PATH as CELL's netlist (a trial: needs --no-readme)")
    a = ap.parse_args()
    names = [c for c in a.cells.split(",") if c] if a.cells else None
    try:
        netlists = {}
        for spec in a.netlist:
            cell, sep, path = spec.partition("=")
            if not sep or not cell or not os.path.isfile(path):
                raise ToolError(f"--netlist {spec!r}: want CELL=PATH of an existing netlist")
            netlists[cell] = os.path.abspath(path)
        if netlists and not a.no_readme:
            raise ToolError("--netlist is a trial: it takes --no-readme (the README holds extracted figures only)")
        if a.compare:
            misses, n = compare(open(a.compare[0]).read(), open(a.compare[1]).read(), names)
            for m in misses:
                print("KIT_TABLE MISS", m)
            print(f"KIT_TABLE {'FAIL' if misses else 'PASS'}: {n} figures compared, {len(misses)} misses "
                  f"({a.compare[0]} against {a.compare[1]})")
            return 1 if misses else 0
        if a.goals:
            misses, n, n_ls = goal_misses(*(open(p_).read() for p_ in a.goals), names)
            for m in misses:
                print("KIT_GOALS MISS", m)
            print(f"KIT_GOALS {'FAIL' if misses else 'PASS'}: {n} isolation cells and {n_ls} level shifters judged, "
                  f"{len(misses)} misses "
                  f"({a.goals[0]} and {a.goals[2]} against {a.goals[1]})")
            return 1 if misses else 0
        build = os.path.join(ROOT, a.build or os.environ.get("BUILD", "build"))
        rundir = os.path.abspath(a.run or os.path.join(build, "kit"))
        os.makedirs(rundir, exist_ok=True)
        t0 = time.time()
        if a.kit_only:
            if not names:
                raise ToolError("--kit-only needs --cells")
            figs = measure(names, build, rundir, max(1, a.jobs), kit_only=True)
            table = keep(rundir, "kit_", figs, render_kit(figs))
            print(f"KIT_COMPARE done: {len(figs)} kit cells in {time.time() - t0:.0f} s; run folder {rundir}")
            return 0
        if a.render:
            figs = json.load(open(os.path.join(rundir, "figures.json")))
        else:
            cells = names if names is not None else built_logic_cells(build)
            cells += [c for c in sorted(netlists) if c not in cells]
            figs = measure(cells, build, rundir, max(1, a.jobs), netlists=netlists)
        block = keep(rundir, "", figs, render(figs))
        if not a.no_readme:
            changed = write_readme(a.readme, block)
            print(f"KIT_COMPARE {a.readme}: table {'rewritten' if changed else 'unchanged'}")
        print(f"KIT_COMPARE done: {len(figs)} cells in {time.time() - t0:.0f} s; run folder {rundir}")
        return 0
    except (ToolError, OSError, ValueError, KeyError) as e:
        print(f"KIT_COMPARE ERROR: {e}")
        return 2


if __name__ == "__main__":
    sys.exit(main())
