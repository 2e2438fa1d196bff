# minirail

A dense 7-track SKY130 standard-cell library for always-on and low-voltage domains, and the
Rust tool that makes it. Rows are 2.38 um (7 x 0.34) on a 0.46 um site (`minirail_site`), devices
are small `nfet_01v8` (down to 0.36 um under areaid.standardc) and `pfet_01v8_hvt`, and every
cell drops into OpenROAD through the platform in `flow/`.

What the library has today: inverters `inv_1`, `inv_2`, `inv_4`, buffers `buf_1`, `buf_2`, `buf_4`,
`nand2_1`, `nor2_1`, the tie cell `tie_1` (HI and LO), the isolation cells `iso0_1` and `iso1_1`,
the low-to-high level shifter `lsbuf_lh_1`, the antenna diode `diode_2`, and the physical cells
`tap_1` and `fill_1` (all named `minirail__<cell>`), as LEF (with each pin's antenna gate and
diffusion areas), GDS, a Liberty, Verilog models and a library netlist (`build/lib/minirail.cdl`,
and `minirail.spice`). What it lacks: no flip-flop, latch or clock gate yet, so no registered design
maps (a block must be combinational, timed with a virtual clock); no adder cells; the Liberty is at
one corner only, tt 25 °C 1.80 V (`char/minirail_tt_025C_1v80.lib`). To put your own RTL through it,
see "Use minirail in your block" below.

`minirail` reads a cell's transistor netlist (`cells/<cell>/<cell>.cdl`) and the design-rule
table (`tech/sky130/rules.csv`, keyed by the kit's rule ids) and solves two CP-SAT models
(OR-Tools through `solver/cpsat_driver.py`, one worker, fixed seed, count limits), width first and
then switched capacitance:

1. topology: how many fingers each device folds into (a device wider than its zone of the row is
   folded into equal fingers that share source and drain; where several counts fit, the model
   chooses), which nfet and pfet fingers stand in which column, source/drain flips and diffusion
   sharing — series stacks share diffusion without a contact, and a break costs difftap.3. A
   column holds an nfet and a pfet under one gate, or under two gates split by a poly cut with a
   poly contact for each (stacked in the channel), or one device alone; the n and p fingers of one
   gate need not come in equal numbers. Where a split gate makes the topology narrower, the
   best topology without one is solved too and the geometry decides between them (`--split-gates`
   takes the split one, to check it);
2. geometry, one file per constraint family in `src/model/` (`diffusion.rs`, `poly.rs`,
   `li1.rs`, `met1.rs`, `pins.rs`): gate and contact x; for each run of neighbouring gates of one
   net a poly strap in the channel with one poly contact anywhere along it; for each net an li1
   trunk on a track with risers from its diffusion contacts and drops from its poly contacts;
   pin access squares on the li1 tracks. An inner net may instead take a met1 trunk with an mcon
   on each terminal, drawn as met1 OBS in the LEF, but only where li1 cannot route the cell: the
   first objective counts met1 trunks (`--met1 NET` asks for one; no cell of the library needs
   it today). Switched capacitance is each net's diffusion, poly and li1 capacitance weighted by
   how often the net toggles (`src/model/activity.rs`, a switch-level evaluation of the netlist
   over all input vectors).

3. a second supply (`src/model/wells.rs`): a cell with a power pin besides VPWR (a level
   shifter's VDDL) is double height on `minirail_dbl_site` (VGND on both outer rails, VPWR in the
   middle). The pfets whose body is that supply stand first in the lower row, in an n-well of their
   own: nwell.2a from a neighbour's well across the cell side and from the VPWR well, which starts to
   their right (as does the middle li1 rail), nwell.1 wide, enclosing them (difftap.8) and the
   well's own ntap (difftap.10) in the upper row. The supply's contacts are strapped up to a short
   li1 rail over that tap, an li1 bar takes it down to the supply's met2 track (y = 1.19 um) and an
   mcon, a met1 pad and a via1 reach the met2 pin; nothing of it crosses a row rail's band. The
   topology model estimates each column's x so that nfet-only columns fill the room between the
   two wells. Such a cell taps its own VPWR well too (its last site, upper row): the second well
   cuts that well off from its left neighbour's, so its VPWR pfets take VPWR as their body and VPB
   is no pin.

It writes `.mag`, GDS and LEF. A greedy grid-snapped placer (fewest fingers, netlist order,
first fit) is the baseline; CP-SAT also solves the baseline's topology and keeps the better of the
two, so it is never wider. `build/cells/<cell>/report.txt` gives both widths and output
capacitances, the fingers and column order, and every solve's status and conflicts.

### What the generator refuses, says and stops at

Every input of a run is read and checked before the first cell is solved, and the output folders
too (`--out`, `--lib`: a folder that cannot be made or written stops the run at once); an error names
the file and line, the run exits 1 and writes nothing: files are written as parts and renamed into
place only once every cell has succeeded. The netlist checks (`src/check.rs`, each error tagged with
its check's id) refuse what the layout would copy faithfully and LVS would then pass:

| check | refuses |
|---|---|
| supply-ports | a cell without VPWR, VGND, VPB and VNB spelled exactly (`vpwr` is a signal pin to a netlist); VPB is VPWR in a cell with a second supply |
| bulk | an nfet body not on VNB, a pfet body not on VPB (or its own supply's well) |
| duplicate-port, duplicate-device | a port listed twice (the LEF would get two pins), a device name used twice (SPICE ignores case) |
| pininfo-port | a `*.PININFO` entry that is no port |
| port-used | a signal port on no device |
| floating-gate | a gate net that nothing drives: no port, no drain or source |
| gate-on-rail | a gate on a supply rail (take the level from `tie_1`) unless the cell's `spec.md` has a row `\| Gate on a rail \| XMN2 — why \|` naming the device and a reason |
| rail-to-rail | a device whose drain and source are two rails |
| output-on-drain, output-missing | an output port on no drain or source; a cell without an output port, or a net pulled up and down that is no port and drives no gate (an output left out of `.subckt`) |

The rule table (`tech/sky130/rules.csv`: rule id, value, unit `um` or `um2`, description) is
checked as it is read: every value positive, every length on the 5 nm grid, each read in the
unit it is given in. `--help` prints the usage on stdout; `--tech` defaults to the repository's
`tech/sky130` wherever the tool runs from.

One line per cell as it starts and as it ends: its status, sites, the most conflicts of one solve,
its deterministic time and seconds. Every search is bounded by counts, never by seconds (defaults,
each an option): 2,000,000 conflicts per CP-SAT solve (`--max-conflicts`), 20 units of
deterministic time per model with all its objectives (`--max-model-time`), 60 per cell
(`--max-cell-time`), 4 topologies per search (`--max-tries`), 20,000 placements judged by the
greedy baseline (`--max-greedy-steps`). The library's largest cell, lsbuf_lh_1, uses 10,645
conflicts, 1.73 of one model, 3.47 of its cell and 1,285 greedy steps. A cell beyond a limit stops
with an error naming it, or, where a layout was found short of a proof, comes out `NOT_OPTIMAL`
with the limit named in its progress line and `report.txt` (`limits hit:`); the tests require
OPTIMAL for every library cell. A chain of 20 inverters (40 transistors,
`tests/cases/limits/chain_40`) stops at the cell's deterministic-time limit in about a minute.

`make library` generates each cell in a run of its own and merges the library views
(`minirail --merge --lib DIR GENERATED_CELL_DIR...`, byte for byte what one run over all cells
writes), so only a cell whose CDL or `spec.md`, the rule table, the solver driver or the binary
changed is generated again, and only its extraction and characterization run again. With no kit at
`$PDK_ROOT/$PDK` it stops before building anything with the `nokit` message the tests give.

## On a fresh machine

Needs the EDA tools of this workplace (Magic, Netgen, KLayout, ngspice, Icarus, OpenROAD-flow-scripts
at `$FLOW_HOME`, Yosys, OpenSTA) and the kit at `$PDK_ROOT/$PDK` (sky130A). The Makefile installs the
rest: a working cargo (`setup/rust.sh`: the one on PATH if it runs, else Debian's `cargo` and `rustc`),
the crates, and the Python venv for the solver driver (`solver/requirements.txt`).

```sh
make library   # the main job: cells, extraction and Liberty into build/lib/
make test      # every check: DRC, LVS, benches, Liberty, the routed block, planted faults, bad input
```

`.ci/run` runs `make test` with the kit's default location, then prints its elapsed time and `GAPS.md`;
the test run ends with its twelve slowest checks (`make library` among them), to show where CI's time goes.
The tests run the central cells (isolation cells, level shifters) and the routed block first and stop
at their first failure, then sequential cells, then the rest with the library-wide checks.

## Layout of the repository

| folder | what |
|---|---|
| `src/` | the generator, one module per stage: netlist, check (the netlist checks), rules, generate (one cell's search), model (split by constraint family in `src/model/`), solve (with the count limits), greedy (its first-fit search in `greedy/fit.rs`), geometry (with `geometry/antenna.rs`, the pins' antenna figures, and `geometry/diode.rs`, the antenna diode), mag, gds, lef, output (all-or-nothing writing, the merged library) |
| `solver/` | the thin CP-SAT driver (JSON model in, JSON solution out) |
| `tech/sky130/` | rule table, row template (`TEMPLATE.md` says why each number), capacitance weights |
| `cells/<cell>/` | `spec.md`, the hand-drawn `<cell>.cdl`, the bench `tb_<cell>.spice` |
| `signoff/` | Magic and KLayout DRC, Magic + Netgen LVS, Magic extraction, row assembly (a double-height cell between single-height ones in both rows it spans), LEF track check, the second supply never on a row rail (`second_supply_check.py`), the isolation cells' margin tests at 9 corners (`margin_iso.py` runs them, `margin_iso_judge.py` judges them and writes the spec section), the level shifter's (`margin_ls*.py`: lowest VDDL, mismatch, static current, VDDL ramped to 0), the benches against the kit (`kit_compare.py` and its modules by job: `kit_compare_logic/tie/iso/ls.py`, measuring, README writing, checking) |
| `char/` | characterization from our ngspice runs (a level shifter's A at VDDL levels, internal power per supply); the committed Liberty, Verilog and datasheet; the ecosystem's reads of the tie, isolation and level-shifter attributes (`tie_reads.py`, `iso_reads.py`, `ls_reads.py`) |
| `lef/` | the committed library LEF |
| `flow/` | the OpenROAD platform (with buffers: repair_design, timing-driven placement, port buffering, repair_timing; a VDDL island in `island*.tcl`), the `alu8` block that uses every logic cell, the `iso_upf` block whose UPF OpenROAD isolates with our cells, the `lv_island` block with a VDDL island that uses every cell, and their sign-off (with the supply check and the extracted simulation of a two-supply block) |
| `setup/` | `rust.sh`: a working cargo on a fresh machine |
| `tests/` | `run_tests.py` (walks every cell folder) with its checks in `tests/checks/` (`generator_input.py`: the bad inputs of `tests/cases/bad/`, each netlist check dropped in turn, the count limits, `make`'s rebuilds; `milestones.py` holds `MILESTONES.md`, the milestones' items, against `GAPS.md`); the independent arc check (`arc_check.py` with `arc_liberty.py`, `arc_plan.py`, `arc_measure.py`, apart from `char/`); view comparison; planted faults; `cases/` holds inputs the project writes (bad input with its expected errors, count-limit and finger-choice cases, `walkthrough`: the README walkthrough's RTL, `antenna_long`: a planted long net for the antenna repair), `fixtures/` files taken from elsewhere (none yet: kit cells are read in place) |

A new cell is a new folder under `cells/`; the tests cover it without further edits. The
committed views (`lef/minirail.lef`, `char/*.lib`, `char/minirail.v`, `char/datasheet.md`)
change only through `make golden`, and the tests fail while they differ from a fresh build: the LEF
byte for byte, the others figure by figure within 1 % (0.5 ps for Liberty times).

## Cells against the kit

Every logic cell that is built, beside the kit's cell of the same name (`sky130_fd_sc_hd__<cell>`):
the generator's width and output capacitance for CP-SAT and for the greedy baseline, with the
solver's status and the most conflicts any of its solves needed (`build/cells/<cell>/report.txt`);
the area from both LEFs' SIZE; and tpd and energy per transition from one bench
(`signoff/kit_compare.spice`) run on both cells as extracted by Magic (C only) with one recipe,
`signoff/pex.sh`: ours from `make pex`, the kit's from its GDS, read in place. Each input is toggled
with the other inputs at their non-controlling values. The block between the markers is written by
`python3 signoff/kit_compare.py --build build` (`make readme-table`; runs go under `build/kit/`, at
most two Magic or ngspice jobs at a time), and `tests/checks/kit_table.py` fails while a figure
differs from a fresh run by more than 1 % (or one unit of its last printed digit).

<!-- kit-table: begin; written by signoff/kit_compare.py, do not edit by hand -->

tt, 25 °C, 1.8 V, 20 ps input edges (0-100 %), 5 fF load; tpd = mean 50 % delay of the output's rise and fall over every input; E = energy per output transition drawn from VPWR + VPB, mean of rise and fall over every input, the load's C·V² included; kit = sky130_fd_sc_hd cell of the same name; both Magic-extracted (C) by signoff/pex.sh.

| cell | width CP-SAT (µm) | width greedy (µm) | C out CP-SAT (fF) | C out greedy (fF) | solver | conflicts | area ours (µm²) | area kit (µm²) | area ours/kit | tpd ours (ps) | tpd kit (ps) | tpd ours/kit | E ours (fJ, incl. load C·V²) | E kit (fJ, incl. load C·V²) | E ours/kit |
|---|---:|---:|---:|---:|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| buf_1 | 1.840 | 2.300 | 0.65 | 0.81 | OPTIMAL | 145 | 4.379 | 3.754 | 1.167 | 117.5 | 96.5 | 1.218 | 14.80 | 17.37 | 0.852 |
| buf_2 | 2.300 | 3.220 | 0.68 | 1.35 | OPTIMAL | 354 | 5.474 | 5.005 | 1.094 | 102.9 | 104.7 | 0.983 | 18.47 | 22.83 | 0.809 |
| buf_4 | 3.220 | 5.060 | 1.38 | 2.81 | OPTIMAL | 565 | 7.664 | 7.507 | 1.021 | 115.2 | 103.8 | 1.110 | 25.58 | 34.70 | 0.737 |
| inv_1 | 1.380 | 1.380 | 0.65 | 0.84 | OPTIMAL | 28 | 3.284 | 3.754 | 0.875 | 66.1 | 44.9 | 1.470 | 10.17 | 11.49 | 0.885 |
| inv_2 | 1.380 | 2.300 | 0.68 | 1.35 | OPTIMAL | 5 | 3.284 | 3.754 | 0.875 | 40.6 | 29.0 | 1.400 | 11.42 | 13.24 | 0.862 |
| inv_4 | 2.300 | 4.140 | 1.40 | 2.81 | OPTIMAL | 86 | 5.474 | 6.256 | 0.875 | 28.5 | 22.4 | 1.274 | 14.45 | 18.17 | 0.795 |
| iso0_1 | 2.300 | 3.680 | 0.65 | 0.85 | OPTIMAL | 125 | 5.474 | 7.507 | 0.729 | – | – | – | – | – | – |
| iso1_1 | 3.220 | 4.600 | 0.65 | 0.81 | OPTIMAL | 441 | 7.664 | 6.256 | 1.225 | – | – | – | – | – | – |
| lsbuf_lh_1 | 8.740 | 13.340 | 0.67 | 0.85 | OPTIMAL | 10645 | 41.602 | 40.038 | 1.039 | – | – | – | – | – | – |
| nand2_1 | 1.840 | 2.300 | 0.74 | 1.30 | OPTIMAL | 20 | 4.379 | 3.754 | 1.167 | 75.6 | 59.2 | 1.277 | 11.51 | 12.88 | 0.894 |
| nor2_1 | 1.840 | 2.300 | 0.70 | 1.12 | OPTIMAL | 46 | 4.379 | 3.754 | 1.167 | 108.4 | 80.5 | 1.346 | 11.26 | 12.97 | 0.868 |
| tie_1 | 1.380 | 2.300 | 0.85 | 1.03 | OPTIMAL | 31 | 3.284 | 3.754 | 0.875 | – | – | – | – | – | – |

tie_1: a tie cell, against sky130_fd_sc_hd__conb_1 (the kit's tie cell; the table below).
tie_1: C out is HI+LO summed.
iso0_1: an isolation cell, against sky130_fd_sc_hd__lpflow_inputiso0p_1 (SLEEP = !EN; the table of isolation cells below).
iso1_1: an isolation cell, against sky130_fd_sc_hd__lpflow_inputiso1p_1 (SLEEP = !EN; the table of isolation cells below).
lsbuf_lh_1: a level shifter, against sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 (LOWLVPWR = VDDL; the tables of level shifters below).

Tie cells (constant outputs): no delay or switching energy, so the table above leaves those columns empty; here against the kit's tie cell, both Magic-extracted (C) by signoff/pex.sh, tt, 25 °C, 1.8 V, DC: P static = (VPWR + VPB current) · 1.8 V with the outputs unloaded, under 1 fW (the DC solution's resolution) shown as 0; HI drop and LO rise with HI sourcing and LO sinking 1 µA at once.

| cell | kit cell | area ours (µm²) | area kit (µm²) | area ours/kit | P static ours (fW) | P static kit (fW) | HI drop ours (mV) | HI drop kit (mV) | LO rise ours (mV) | LO rise kit (mV) |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| tie_1 | sky130_fd_sc_hd__conb_1 | 3.284 | 3.754 | 0.875 | 0.00 | 0.00 | 10.500 | 0.010 | 1.928 | 0.005 |

Isolation cells against the kit's lpflow input isolation cells (the kit's SLEEP = !EN), one bench (signoff/kit_compare_iso.spice) on both Magic-extracted (C) cells, tt, 25 °C, 1.8 V, 20 ps input edges (0-100 %), 5 fF load: tpd = A→X 50 % delay with the enable open (EN = 1, SLEEP = 0), mean of the output's rise and fall; E A = internal energy per A transition with the enable open: the VPWR + VPB energy over the output's rising and falling edge less the load's C·V² (16.2 fJ, all drawn on the rising edge), halved; E EN = the same per transition of the enable (opening and shutting) with A held at 0 or 1, the load's C·V² taken off only where X switches (A = 1 for iso0, A = 0 for iso1); P leak = static VPWR + VPB power, mean over the four input states; goal = E A ours/kit ≤ 0.5 at tpd ours/kit ≤ 1.10 (GAPS.md holds a row while it is missed).

| cell | kit cell | area ours (µm²) | area kit (µm²) | area ours/kit | tpd ours (ps) | rise ours (ps) | fall ours (ps) | tpd kit (ps) | rise kit (ps) | fall kit (ps) | tpd ours/kit | E A ours (fJ) | E A kit (fJ) | E A ours/kit | E EN, A=0 ours (fJ) | E EN, A=0 kit (fJ) | E EN, A=1 ours (fJ) | E EN, A=1 kit (fJ) | P leak ours (pW) | P leak kit (pW) | goal |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| iso0_1 | sky130_fd_sc_hd__lpflow_inputiso0p_1 | 5.474 | 7.507 | 0.729 | 130.8 | 137.4 | 124.2 | 140.4 | 127.7 | 153.1 | 0.931 | 7.07 | 10.56 | 0.669 | 0.00 | 4.55 | 7.96 | 14.81 | 3.99 | 6.19 | missed: E |
| iso1_1 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | 7.664 | 6.256 | 1.225 | 159.5 | 119.6 | 199.5 | 164.2 | 95.4 | 233.1 | 0.971 | 7.00 | 9.98 | 0.701 | 12.00 | 10.79 | 4.11 | 0.06 | 4.86 | 2.92 | missed: E |

Level shifters against the kit's lpflow low-to-high level shifter (its LOWLVPWR = our VDDL), one bench (signoff/kit_compare_ls.spice) on both Magic-extracted (C) cells, tt, 25 °C, VPWR = VPB = 1.8 V, VDDL 1.2 V and 0.9 V, A edges of 20 ps (0-100 %) between 0 and VDDL, 40 ns apart, 5 fF on X: tpd = A→X delay from 50 % of VDDL to 50 % of VPWR, mean of X's rise and fall; E VPWR = energy per transition drawn from VPWR + VPB (mean of X's rising and falling edge, the load's C·V² included: 16.2 fJ, all on the rising edge; a cell that taps its VPWR well itself, without a VPB pin, draws it all from VPWR); E VDDL = the same from VDDL; E = E VPWR + E VDDL; E int = E less half the load's C·V² (8.1 fJ); P leak = static power from VPWR + VPB + VDDL, mean of A = 0 and A = VDDL; goal = E ours/kit ≤ 0.25 at VDDL 1.2 V (GAPS.md holds a row while it is missed). A node of an extracted netlist that only capacitors touch (the kit cell's isolated n-well) is tied to VNB through 1 PΩ for the DC solution.

| cell at VDDL | kit cell | area ours (µm²) | area kit (µm²) | area ours/kit | tpd ours (ps) | tpd kit (ps) | tpd ours/kit | E VPWR ours (fJ) | E VDDL ours (fJ) | E ours (fJ) | E VPWR kit (fJ) | E VDDL kit (fJ) | E kit (fJ) | E ours/kit | E int ours (fJ) | E int kit (fJ) | E int ours/kit | P leak ours (pW) | P leak kit (pW) | goal |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| lsbuf_lh_1 at 1.2 V | sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | 41.602 | 40.038 | 1.039 | 334.5 | 377.7 | 0.886 | 40.83 | 3.33 | 44.16 | 80.21 | 4.87 | 85.08 | 0.519 | 36.06 | 76.98 | 0.468 | 5.798 | 10.704 | missed: E |
| lsbuf_lh_1 at 0.9 V | sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | 41.602 | 40.038 | 1.039 | 10641.1 | 9101.9 | 1.169 | 847.27 | 1.85 | 849.12 | 1273.53 | 2.74 | 1276.27 | 0.665 | 841.02 | 1268.17 | 0.663 | 5.782 | 10.695 | – |

Level shifters, each edge (the bench above): the A→X delay of X's rise and fall; the energy of X's rising (↑) and falling (↓) edge from VPWR + VPB (the load's 16.2 fJ in the rising edge's) and from VDDL; E A drv = what a driver on VDDL spends on A per transition (the charge into A on its rising edge times VDDL, halved), not in E; the static power from VPWR + VPB and from VDDL at A = 0 and A = VDDL.

| cell at VDDL | X rise ours (ps) | X fall ours (ps) | X rise kit (ps) | X fall kit (ps) | E VPWR ↑ ours (fJ) | E VPWR ↓ ours (fJ) | E VDDL ↑ ours (fJ) | E VDDL ↓ ours (fJ) | E A drv ours (fJ) | E VPWR ↑ kit (fJ) | E VPWR ↓ kit (fJ) | E VDDL ↑ kit (fJ) | E VDDL ↓ kit (fJ) | E A drv kit (fJ) | P VPWR A=0 ours (pW) | P VPWR A=1 ours (pW) | P VDDL A=0 ours (pW) | P VDDL A=1 ours (pW) | P VPWR A=0 kit (pW) | P VPWR A=1 kit (pW) | P VDDL A=0 kit (pW) | P VDDL A=1 kit (pW) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| lsbuf_lh_1 at 1.2 V | 145.6 | 523.4 | 234.0 | 521.5 | 47.38 | 34.28 | 0.17 | 6.48 | 3.32 | 76.33 | 84.10 | 0.12 | 9.61 | 4.78 | 7.025 | 4.522 | 0.027 | 0.022 | 14.481 | 6.897 | 0.020 | 0.010 |
| lsbuf_lh_1 at 0.9 V | 7132.6 | 14149.5 | 2137.8 | 16066.0 | 667.94 | 1026.60 | 0.21 | 3.48 | 1.83 | 360.80 | 2186.26 | 0.11 | 5.37 | 2.66 | 7.025 | 4.522 | 0.014 | 0.003 | 14.481 | 6.897 | 0.011 | 0.002 |

Lowest VDDL of lsbuf_lh_1 (the level shifters' other goal: ours at most 0.5 of the kit's at ss, −40 °C, VPWR 1.6 V; signoff/margin_ls.py, as its --write-spec run states it in the Margins section of cells/lsbuf_lh_1/spec.md): 0.96 V on the nominal sweep in 10 mV steps (123 of 200 mismatch samples flip there); the kit's sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 0.98 V on the same sweep, ours/kit 0.98 on the nominal sweeps (the kit gets no Monte Carlo): goal missed. The library states 1.01 V, the lowest step at which the nominal cell and all mismatch samples flip (200 of 200; 1.00 V: 198 of 200 flip).

<!-- kit-table: end -->

CP-SAT is narrower than the greedy baseline for every cell but inv_1, where both reach 3 sites:
one column with a contact on each side needs 0.95 um (two contacted diffusion ends, 0.34 um each
from the gate centre, and half of difftap.3 at each side), which is more than 2 sites and less
than 3, so no placement can do better. Our rows are 2.38 um against the kit's 2.72 um: a cell
of the same width has 0.875 of the kit's area. buf_1, nand2_1 and nor2_1 take one site more than
the kit's (4 against 3); the solver proves 4 optimal in this template, where every poly contact
sits on the one channel track that clears the diffusion (y = 1.19) and all routing is li1, while
the kit's taller row has room for contacts on two tracks.

Every signal pin of the LEF carries the antenna figures a router's antenna check reads, computed by the
generator from the drawn shapes (`src/geometry/antenna.rs`): ANTENNAGATEAREA on an input, the poly over
diffusion of the gates on its net, and ANTENNADIFFAREA on an output, the source/drain diffusion that holds
one of its contacts (nand2_1: A and B 0.1725 µm², Y 0.3142 µm²; the kit's nand2_1 has 0.2475 and 0.439).
`tests/checks/antenna.py` measures both apart from the generator (KLayout's netlist extraction of the GDS)
and fails on any figure 1 % off. Besides the logic cells the library has three cells drawn from the row
template alone: the tap `tap_1`, the fill `fill_1` and the antenna diode `diode_2`, one n+ diffusion under
areaid.diode (the kit's `diode_pw2nd_05v5` from the pin DIODE to the p-well, 0.34125 µm², two sites) sized
by the `D` line of its CDL, `CLASS CORE ANTENNACELL` with its ANTENNADIFFAREA in the LEF, its pin
capacitance (0.82 fF after extraction) and leakage in the Liberty. The platform never uses it as logic
(`DONT_USE_CELLS`); OpenROAD's `repair_antennas` places it after global and after detailed routing where a
net fails the check. alu8 needs none; `tests/checks/antenna_block.py` routes a planted long net
(`tests/cases/antenna_long`), where the repair puts one diode and the block signs off, LVS included.

The isolation cells do not yet keep the library's headline promise. Against the kit's lpflow input
isolation cells (one bench for both, `signoff/kit_compare_iso.spice`) they are as fast or faster
(A→X tpd 0.931 and 0.971 of the kit's) and spend less, but not half: iso0_1 takes 0.669 and iso1_1
0.701 of the kit's internal energy per A transition, against a goal of 0.5 at no more than 1.10 of
its delay (`GAPS.md`). Even with every device at its minimum width iso0_1 reaches 0.62 (iso1_1's nor pfets are at
their minimum already): what
is left is the switched capacitance of the inner node xb (the output inverter's gates, its wiring,
junctions and Miller capacitance) and of X. The enable differs by topology: iso0_1 takes EN straight
into its nand, where the kit's inputiso0p_1 inverts SLEEP first, so an EN transition costs it 0.00
and 7.96 fJ (A = 0 and 1) against the kit's 4.55 and 14.81 fJ, and it leaks 3.99 pW against 6.19;
iso1_1 must invert EN for its nor, where the kit's inputiso1p_1 takes SLEEP straight in, so it spends
more per EN transition (12.00 and 4.11 fJ against 10.79 and 0.06), leaks more (4.86 pW against 2.92)
and is wider (7 sites, 1.225 of the kit's area).

The level shifter keeps neither of its goals yet. Against the kit's lpflow_lsbuf_lh_isowell_4 (one
bench, `signoff/kit_compare_ls.spice`) lsbuf_lh_1 spends 0.519 of its energy per transition at VDDL
1.2 V (44.16 fJ against 85.08 fJ, the goal is 0.25) at 0.886 of its delay, and flips down to 0.96 V at
ss, −40 °C, VPWR 1.60 V against the kit's 0.98 V (the goal is half); the library states 1.01 V, where
all 200 mismatch samples flip (`cells/lsbuf_lh_1/spec.md`). The schematic alone spends 26.07 fJ: the
load's C·V², the cross-coupled pair's contention and the VDDL inverter, so the layout cannot close the
energy gap, and a cross-coupled shifter of nfet_01v8 and pfet_01v8_hvt stops where the VDDL inverter's
hvt pfet can no longer lift ab. It holds X while VDDL goes to 0 at every corner (two keepers), draws no
DC current, and costs 41.60 µm² (1.04 of the kit's), most of it the two n-wells' spacing. GAPS.md has
the rows.

## Use minirail in your block

`flow/platform/minirail` is an OpenROAD-flow-scripts (ORFS) platform. A block is a folder, anywhere:
your RTL, `config.mk` (ORFS's block config: the top, the RTL files, the SDC, the die and core),
`constraint.sdc` and `spec.md` (the constraints the SDC must state; the sign-off compares the two).
`flow/run_block.sh` runs ORFS on it and `flow/signoff_block.sh` signs it off; both take
`BLOCK=<folder>` (any path with a `/`) or `BLOCK=<name>` for a folder under `flow/blocks/`, and need
`FLOW_HOME` (ORFS's `flow` folder) and `PDK_ROOT` set, as `make test` does. Buffers (`minirail__buf_1`
for Yosys and the port buffers, buf_1/2/4 for the resizer and CTS), tie cells (`minirail__tie_1` HI and
LO, with `repair_tie_fanout`), taps, fill, tracks, power grid and RC are the platform's
(`flow/platform/minirail/config.mk`; `flow/README.md` says what each step runs).

### From your RTL to a signed-off block

The library has no flip-flop yet, so the block must be combinational. `flow/new_block.sh` writes the
block folder's files for your top module: `config.mk`, a `constraint.sdc` with a virtual clock
(`--period`, default 10 ns), input and output delays (`--io-delay`, 0.2 ns), `minirail__inv_1` driving
every input and a load on every output (`--load`, 10 fF), and a `spec.md` whose constraint table
states those values and whose port table lists your ports. It stops (exit 2, naming the file) if
Yosys cannot read the top from your RTL, or finds a register or latch in it. With your own values
for the first four lines:

<!-- walkthrough: begin; tests/checks/walkthrough.py runs these lines as written (its own values for the first four) -->
```sh
MINIRAIL=/path/to/minirail        # this repository, after `make library`
MYBLOCK=$HOME/blocks/add4         # your block folder, anywhere
TOP=add4                          # your top module
RTL=$HOME/rtl/add4.v              # your RTL
# 1. the block folder: your RTL, and config.mk, constraint.sdc and spec.md for your top
mkdir -p "$MYBLOCK" && cp "$RTL" "$MYBLOCK/"
"$MINIRAIL/flow/new_block.sh" "$MYBLOCK" "$TOP" "$MYBLOCK/$(basename "$RTL")" --period 10
# 2. Verilog to a routed GDS: results in $MYBLOCK/build/results/minirail/$TOP/base/
BLOCK=$MYBLOCK "$MINIRAIL/flow/run_block.sh" "$MYBLOCK/build"
# 3. sign-off: exit 0 and SIGNOFF PASS only if every check passes; reports in $MYBLOCK/build/signoff/
BLOCK=$MYBLOCK "$MINIRAIL/flow/signoff_block.sh" "$MYBLOCK/build"
```
<!-- walkthrough: end -->

What the block folder must hold, and who reads it:

| file | must hold | read by |
|---|---|---|
| your RTL | the top module and everything under it, combinational | Yosys (step 2), `rtl_sim_block.sh` (the RTL against the routed netlist, 2000 random vectors) |
| `config.mk` | `DESIGN_NAME` (the top), `DESIGN_NICKNAME` (the results folder's name), `PLATFORM = minirail`, `VERILOG_FILES`, `SDC_FILE`, `DIE_AREA` and `CORE_AREA` on the grid (x a multiple of 0.46 um, y of 2.38 um); any variable of the table below | `run_block.sh` and every sign-off script |
| `constraint.sdc` | one `create_clock` (virtual: no clock net), an input delay and a driving cell on every input, an output delay and a load on every output | the flow, `sta_block.sh` (both slacks >= 0), `rtl_sim_block.sh` (each vector held one period), `sdc_spec_block.sh` |
| `spec.md` | a table headed `\| constraint \| ports \| value \|` with rows `clock period` (the clock's name, ns or ps), `input delay`, `output delay` (ns or ps), `driving cell` (`<lib cell> <pin>`), `load` (fF or pF); ports as `all inputs`, `all outputs` or names in which `*` matches anything; every port named by exactly one row of each constraint it needs | `sdc_spec_block.sh`: the SDC as OpenSTA reads it against this table, port by port |

The rest of `spec.md` (what the block does, its ports) is yours to write; change the SDC and the
table together. A missing file fails the step that needs it, with a message naming it (the sign-off
checks for `spec.md` and the SDC before it starts). Size the core with `--core <sites>x<rows>` (default
52x10, the least the power grid's straps fit in): 2.5 to 3 times the cell area after synthesis
(`build/reports/minirail/<top>/base/synth_stat.txt`; alu8 has 2.9) leaves room at the default
`PLACE_DENSITY` of 0.5 for the taps and the resizer's buffers; a core too full stops the flow at
placement. For two supplies, add the island variables (below) to `config.mk`.

### The platform's variables

A block sets any of these in its `config.mk` (ORFS reads it before the platform's, so the block's value
wins) or in the environment; the platform's defaults:

| variable | default | what |
|---|---|---|
| `MINIRAIL_LEF`, `MINIRAIL_GDS` | `build/lib/minirail.lef`, `.gds` | the cell views (`make library`) |
| `MINIRAIL_LIB` | `char/minirail_tt_025C_1v80.lib` | the Liberty (the committed one; `build/lib/` holds the fresh one) |
| `MINIRAIL_CDL` | `build/lib/minirail.cdl` | the library netlist block LVS reads (`lvs_block.sh` only) |
| `ABC_AREA` | 1 | ABC's area script; 0 takes ORFS's speed script (the trade below) |
| `PLACE_DENSITY` | 0.50 | global placement's target density |
| `MINIRAIL_TAP_DISTANCE` | 6.9 | `tapcell -distance`; more than 6.9 fails `check_taps.sh`'s 13.8 um |
| `ABC_DRIVER_CELL`, `ABC_LOAD_IN_FF` | `minirail__buf_1`, 5 | what ABC assumes drives and loads the block |
| `MIN_BUF_CELL_AND_PORTS` | `minirail__buf_1 A X` | Yosys' buffer on port-to-port wires |
| `TIEHI_CELL_AND_PORT`, `TIELO_CELL_AND_PORT` | `minirail__tie_1 HI`, `minirail__tie_1 LO` | constants |
| `CTS_BUF_LIST`, `FILL_CELLS` | buf_1 buf_2 buf_4, `minirail__fill_1` | |
| `MATCH_CELL_FOOTPRINT` | 1 | the resizer swaps only within a Liberty `cell_footprint` |
| `DONT_BUFFER_PORTS`, `GPL_TIMING_DRIVEN` | 0, 1 | ORFS's defaults, stated (port buffers, timing-driven placement) |
| `IO_PLACER_H`, `IO_PLACER_V` | met3, met2 | pin layers (`IO_CONSTRAINTS`, ORFS's, places them by hand) |
| `MIN_ROUTING_LAYER`, `MAX_ROUTING_LAYER`, `MIN_CLK_ROUTING_LAYER` | met1, met5, met3 | |
| `SKIP_ANTENNA_REPAIR`, `SKIP_ANTENNA_REPAIR_POST_DRT`, `MAX_REPAIR_ANTENNAS_ITER_GRT`, `_DRT` | 0, 0, 5, 5 | the antenna check and repair after global and detailed routing: `minirail__diode_2`, the LEF's one ANTENNACELL, on a net whose wire outgrows its gates (the cells' ANTENNAGATEAREA and ANTENNADIFFAREA against the kit tech LEF's ratios) |
| `MINIRAIL_ISLAND`, `MINIRAIL_ISLAND_ROWS`, `MINIRAIL_ISLAND_NET` | unset, unset, VDDL | a VDDL island (two supplies, below) |
| `NUM_CORES` | 2 | `run_block.sh`'s threads |

`DONT_USE_CELLS` takes more cells with `+=`; the platform's (tap, fill, the isolation cells, the level
shifter and the antenna diode) stay on it. The site, tap cell, tech LEF and back-end files are fixed.

### Synthesis script: ABC_AREA, energy against delay

ORFS has two ABC scripts: `abc_speed.script` (`ABC_AREA=0`, ORFS's default) and `abc_area.script`
(`ABC_AREA=1`, this platform's default). `flow/abc_script_energy.py` runs each of the project's blocks
through the whole flow under each and measures the routed block at its SDC clock with OpenSTA (the
OpenRCX SPEF, tt 25 °C 1.80 V; the island of lv_island at 1.80 V too, as the Liberty is):

| block | ABC script | clock (ns) | setup slack (ns) | closes at (ns) | cells after synthesis | cells routed | cell area (µm²) | P activity (µW) | E activity (fJ/cycle) | P vectors (µW) | E vectors (fJ/cycle) |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| alu8 | speed (ABC_AREA=0) | 4.50 | -0.295 | 4.795 | 394 | 480 | 2119.5 | 1464.97 | 6592.4 | 873.87 | 3932.4 |
| alu8 | area (ABC_AREA=1) | 4.50 | +0.516 | 3.984 | 210 | 248 | 1046.6 | 670.83 | 3018.8 | 489.68 | 2203.5 |
| lv_island | speed (ABC_AREA=0) | 4.50 | +1.345 | 3.155 | 116 | 130 | 717.1 | 383.27 | 1724.7 | 272.86 | 1227.9 |
| lv_island | area (ABC_AREA=1) | 4.50 | +1.704 | 2.796 | 87 | 101 | 590.1 | 349.74 | 1573.8 | 248.66 | 1119.0 |

E = power x clock period, per cycle. "activity": every input 0.5 transitions per clock period (duty
0.5), propagated through the cells by OpenSTA; "vectors": the VCD of `rtl_sim_block.sh`'s 2000 random
vectors (seed 1, one per period, the cells' Verilog models with their delays, so glitches count).
"closes at" = clock period less the worst setup slack; cells and area are the routed netlist's logic
cells (no tap or fill). On both blocks the area script spends less: 0.46 (activity) and 0.56 (vectors)
of the speed script's energy on alu8, 0.91 on lv_island, with half (alu8) and 0.82 (lv_island) of the
cell area, and its routed block is faster too (0.83 and 0.89 of the closing period): the speed script
maps these small blocks onto 1.3 (lv_island) to 1.9 (alu8) times the cells, and after placement and
routing the larger netlist is the slower one; on alu8 it misses the 4.5 ns clock by 0.295 ns. On larger
designs the speed script is the faster one, and the choice is energy against delay: issue 15 reports,
for four real designs (not in this repository), that the area script gave minirail 0.58 to 0.77 of the
kit's energy where the speed script gave 1.10 to 1.35, at 1.4 to 1.7 times the speed script's delay.
The library is for always-on, low-energy domains, so energy decides: `ABC_AREA` defaults to 1; a block
that needs the speed and can spend the energy sets `export ABC_AREA = 0` in its `config.mk`.

### Interface cells: isolation and level shifting

Isolation cells (`minirail__iso0_1` clamps X to 0, `minirail__iso1_1` to 1, both while EN = 0)
are on the platform's `DONT_USE_CELLS`, so synthesis never uses them as logic; the power intent
inserts them. In the UPF, map each strategy to one with `use_interface_cell` and give it
`-isolation_sense low` (the cells isolate while EN is low) and `-location parent` (they sit in the
always-on domain, on its VPWR); OpenROAD inserts them when `initialize_floorplan` reads the UPF.
`flow/blocks/iso_upf` is a worked example (`BLOCK=iso_upf flow/signoff/upf_iso.sh <out-dir>`).

The level shifter `minirail__lsbuf_lh_1` (X = A; A from a VDDL island, X on VPWR) is double height
on `minirail_dbl_site` (0.46 x 4.76 um: VGND on both outer rails, VPWR in the middle, so it stands
on a row pair whose lower row is not flipped) and carries VDDL as a POWER pin on met2 along its own
horizontal track (y = 1.19 um), never on a row rail; strap VDDL to that pin on met2/met3. It taps
its own n-wells (VDDL's and VPWR's), so it has no VPB pin. It is on `DONT_USE_CELLS` as the
isolation cells are. Its Liberty entry has `is_level_shifter`, `level_shifter_type : LH`, a
`pg_pin (VDDL)` with `voltage_map (VDDL, 1.2)`, A's `related_power_pin : VDDL` and
`input_signal_level : VDDL`, the input and output voltage ranges, and internal power per supply
(`related_pg_pin`); its margins (lowest VDDL per corner, mismatch, VDDL ramped to 0) are in
`cells/lsbuf_lh_1/spec.md`. `flow/blocks/lv_island` puts them to use (below).

### Two supplies: a VDDL island

A low-voltage island is a voltage area with its own rows at the top of the core whose cells take
VDDL as their power (VPWR and VPB pins on the net VDDL), beside the 1.8 V rows below. Write the
island as its own module, keep it through synthesis, and name it and its rows in `config.mk`:

```make
export SYNTH_KEEP_MODULES   = my_island_core   # the module: its cells keep the prefix u_island/
export MINIRAIL_ISLAND      = u_island         # the instance whose cells run on VDDL
export MINIRAIL_ISLAND_ROWS = 4                # the core's top rows it takes
export MINIRAIL_ISLAND_NET  = VDDL             # the second supply (default VDDL)
# CORE_AREA on the grid; the rows under the island, less one, must be an even number
```

Every output of the island that reaches the 1.8 V side goes through a `minirail__lsbuf_lh_1` and
then, if VDDL may go down, an isolation cell on an enable from the always-on side; instantiate
them in the RTL (they are dont-use, so synthesis never adds them):

```verilog
my_island_core u_island (.a(a), .b(b), .s(s_l));                  // VDDL
minirail__lsbuf_lh_1 u_ls0  (.A(s_l[0]), .X(s_h[0]));              // VDDL levels in, VPWR out
minirail__iso0_1     u_iso0 (.A(s_h[0]), .EN(pass_en), .X(s_i[0])); // X = 0 while pass_en = 0
```

With `MINIRAIL_ISLAND` set, the platform (`flow/platform/minirail/island*.tcl`, hooked in by its
`config.mk`) does the rest, and the block's supply nets are VPWR, VGND and VDDL:

| step | what the platform does |
|---|---|
| floorplan (`PRE_FLOORPLAN_TCL`) | `create_voltage_domain ISLAND` over the top rows; the island's cells join its group (the placer keeps them inside and everything else out); the island's nets and the shifters' nets are dont-touch, so no resizer buffer in the 1.8 V rows ever sits between two island cells |
| rows (`FOOTPRINT_TCL`) | the core's rows but one: the row under the island stays empty, without rails (pdngen cannot join two domains' grids on a shared rail, and the n-wells keep their distance); every level shifter fixed on the row pair under that gap, flipped so its VDDL pin is next to it, a site apart |
| taps (`TAPCELL_TCL`) | the platform's taps, plus one each side of every shifter in both its rows where the platform's taps leave that site free |
| PDN (`PDN_TCL`, `POST_PDN_TCL`) | the island's cells (and its rows' taps and fill) on VDDL, the rest on VPWR; the top's grid as usual (met1 rails, met4/met5, VPWR/VGND pins on met5); the island's: VDDL/VGND met1 rails, met2 straps one shifter pitch apart, met3 straps (the block's VDDL pins); each shifter's VDDL pin joined by the met2 strap above it extended down, and the island's VGND met2 straps extended across the gap onto the top's VGND rail |
| final (`PRE_FINAL_REPORT_TCL`) | the supply pins once more, the fill cells of the island's rows on VDDL |

`flow/signoff/supply_block.sh` then checks that every island cell's power pin is on VDDL, every
other cell's on VPWR, every shifter's VDDL pin on VDDL, that no island output reaches a 1.8 V cell
or an output port except through a shifter, and that no 1.8 V logic cell stands in the island. `flow/blocks/lv_island` is the worked example (its `spec.md`:
the figures after extraction at VDDL 1.20 V and at the shifter's stated lowest VDDL). `make
island-picture` draws it into `build/lv_island.png` (n-wells shown: the island's rows at the top,
the empty row under them, the four shifters with their own wells under that):

![lv_island, routed (make island-picture)](build/lv_island.png)

`make block-picture` draws the routed test block `alu8` (running the flow first if needed) with
KLayout in batch mode into `build/alu8.png` (not committed):

![alu8, routed (make block-picture)](build/alu8.png)
