# minirail ORFS flow

This is an OpenROAD-flow-scripts (ORFS) platform for the minirail library, with block flows
and sign-off scripts. Kit and ORFS files are read where they are installed; nothing from them
is copied into this repository.

```
flow/platform/minirail/   ORFS platform (PLATFORM=minirail, PLATFORM_DIR=this folder)
  config.mk               library views, cell names, buffer/tie/dont-use/CTS settings
  post_synth.tcl          POST_SYNTH_TCL hook: fails the run on any unconnected cell input
  make_tracks.tcl  pdn.tcl  pdn_grid.tcl  tapcell.tcl  fastroute.tcl  setRC.tcl (sources ORFS sky130hd/setRC.tcl)
  island.tcl  island_*.tcl  a VDDL island (two supplies): the procs, and the ORFS hooks that call them
flow/blocks/alu8/         combinational 8-bit ALU that uses every logic cell (config.mk, alu8.v,
                          constraint.sdc, spec.md: the constraints the SDC must state)
flow/blocks/lv_island/    a VDDL island beside 1.8 V logic: level shifters, isolation, every cell
                          (config.mk, lv_island.v, constraint.sdc, io.tcl, spec.md)
flow/run_block.sh         runs the ORFS flow into a build folder
flow/signoff_block.sh     runs the sign-off checks below and prints a summary (supply_block.sh too
                          for a block with a VDDL island; xsim_block.sh, minutes long, runs apart)
flow/block_dir.sh         BLOCK (a name under flow/blocks/ or any folder's path) -> the block folder
                          and its config.mk, for run_block.sh, signoff_block.sh and signoff/*
flow/new_block.sh         a new block folder from your RTL: config.mk, constraint.sdc, spec.md
flow/abc_script_energy.py both ORFS ABC scripts on every block: energy, slack, cells, area (a table;
                          abc_power.tcl is its OpenSTA part)
flow/library_netlist.py   build/lib/minirail.cdl and minirail.spice from the cell folders (make netlist)
flow/signoff/             route_drc.sh, check_taps.sh, magic_drc_block.sh, klayout_drc_block.sh,
                          lvs_block.sh, sta_block.sh, rtl_sim_block.sh, sdc_spec_block.sh,
                          supply_block.sh, xsim_block.sh (+ their .tcl/.py helpers)
flow/block_picture.py     a PNG of a routed GDS, drawn by KLayout in batch mode (make block-picture)
```

## Running

```sh
flow/run_block.sh build/flow/alu8              # Verilog -> 6_final.gds (BLOCK=alu8, NUM_CORES=2)
flow/signoff_block.sh build/flow/alu8          # exits 0 only if every check passes
flow/run_block.sh build/flow/alu8 elapsed      # any other ORFS make target works too
BLOCK=~/blocks/add4 flow/run_block.sh ~/blocks/add4/build       # a block folder anywhere
BLOCK=~/blocks/add4 flow/signoff_block.sh ~/blocks/add4/build
```

`BLOCK` is a name under `flow/blocks/` (default alu8) or the path of any block folder (anything with a
`/`), which must hold `config.mk`; the sign-off also needs the SDC its `SDC_FILE` names and `spec.md`
(`signoff_block.sh` checks both first, exit 2). The sign-off takes the top cell from the config's
`DESIGN_NAME` and the results folder from `DESIGN_NICKNAME` (else `DESIGN_NAME`). `run_block.sh` and
the sign-off export `PLATFORM_DIR` (this platform) unless it is set, so a config outside the
repository need not name it. `flow/new_block.sh <folder> <top> <rtl.v>...` writes the three files for
a combinational top (the README's walkthrough, which tests/checks/walkthrough.py follows as written).

`run_block.sh` runs `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<block folder>/config.mk
WORK_HOME=<build-dir>`. The ORFS outputs go to
`<build-dir>/{results,logs,reports,objects}/minirail/<DESIGN_NICKNAME>/base/`, and make's output also
goes to `<build-dir>/flow.log`.

Library views: `MINIRAIL_LEF`, `MINIRAIL_LIB` and `MINIRAIL_GDS` override the defaults,
which are `build/lib/minirail.lef`, `char/minirail_tt_025C_1v80.lib` and
`build/lib/minirail.gds`. The LEF must declare `SITE minirail_site` (CLASS CORE,
SYMMETRY Y, 0.46 x 2.38). Cells need `SYMMETRY X Y` because rows alternate N/FS. The tap
should be `CLASS CORE WELLTAP` and the filler `CLASS CORE SPACER`. The GDS must contain
every cell named in the LEF. The Liberty needs every logic cell the block uses, at least
`minirail__buf_1` (MIN_BUF_CELL_AND_PORTS, ABC's driver cell; with a Liberty without a buffer
the resizer stops with `[ERROR RSZ-0022] no buffers found`) and the tie cell
`minirail__tie_1` for `repair_tie_fanout` (see "Tie cells" below). Tap and fill entries are optional (without them you
only get STA-0122 warnings). The Liberty's `cell_footprint` groups the sizes of one function
(`minirail__inv`, `minirail__buf`, ...), which `MATCH_CELL_FOOTPRINT=1` requires for resizing.
LVS reads the library netlist `build/lib/minirail.cdl` (`make library`, or `make netlist` alone: every
cell folder's `cells/<cell>/<cell>.cdl`, each checked to hold the one subckt its name says; `MINIRAIL_CDL`
overrides), and `build/lib/minirail.spice` is the same netlist for a simulator.

## What the platform runs

Every ORFS resizer step runs with its ORFS default; the buffer-less workarounds of the first
platform (a PLATFORM_TCL that turned `repair_design`, `repair_timing` and
`clock_tree_synthesis` into no-ops, `DONT_BUFFER_PORTS=1`, `GPL_TIMING_DRIVEN=0`,
`SYNTH_INSBUF=0`) are gone.

| step | what runs |
|---|---|
| 1_2_yosys | ABC maps onto the logic cells with ORFS's area script (`ABC_AREA ?= 1`, "ABC's two scripts" below) (`DONT_USE_CELLS` = tap_1, fill_1 are excluded); `ABC_DRIVER_CELL=minirail__buf_1`; `hilomap -singleton` drives each constant that survives synthesis from `minirail__tie_1` HI or LO (`TIE{HI,LO}_CELL_AND_PORT`); `insbuf` puts `MIN_BUF_CELL_AND_PORTS = minirail__buf_1 A X` on port-to-port wires |
| 1_synth | `post_synth.tcl` stops the run (FLW-0900) on any cell input without a net |
| 2_1_floorplan | `repair_tie_fanout` (one tie cell per load, `SKIP_REPAIR_TIE_FANOUT` unset), then `repair_timing -setup -skip_last_gasp -sequence unbuffer,sizeup,swap,vt_swap` (`REMOVE_ABC_BUFFERS=0`) |
| 3_3_place_gp | `remove_buffers`, `buffer_ports` (buf_1 on every input and output), `global_placement -timing_driven -routability_driven` (its virtual `repair_design` keeps its changes) |
| 3_4_place_resized | `repair_design` (slew, capacitance, fanout; sizes drivers, inserts buffers) |
| 4_1_cts | `clock_tree_synthesis -buf_list "minirail__buf_1 minirail__buf_2 minirail__buf_4"` (`CTS_BUF_LIST`), then `repair_timing` (setup and hold) |
| 5_1_grt | `repair_design` and `repair_timing` on global-route parasitics, then `repair_antennas` (`MAX_REPAIR_ANTENNAS_ITER_GRT`): a net whose wires fail the kit tech LEF's antenna ratios against the cells' ANTENNAGATEAREA / ANTENNADIFFAREA gets a jumper to a higher layer or `minirail__diode_2`, the LEF's one CORE ANTENNACELL (on `DONT_USE_CELLS`: nothing else places it); alu8 needs neither, the planted `tests/cases/antenna_long` gets a diode (`tests/checks/antenna_block.py`) |
| 5_2_route | `detailed_route`, then `repair_antennas` again while `check_antennas` finds a violation (`MAX_REPAIR_ANTENNAS_ITER_DRT`) |
| 6_report | OpenRCX extraction (sky130hs rules) and the final OpenSTA reports (`6_finish.rpt`) |

CTS: the library has no flop. A flop-less block constrained with a virtual clock has no
clock net, so `clock_tree_synthesis` only warns (`CTS-0083 No clock nets have been found`,
`CTS-0082`), inserts nothing and takes about 7 s (buffer characterization); the post-CTS
`repair_timing` runs as usual. `CTS_BUF_LIST` is set so that a future block with flops gets
a tree of minirail buffers.

Tie cells: `minirail__tie_1` (HI = 1, LO = 0 in one cell) is the platform's tie cell: Yosys'
`hilomap` drives every constant that survives synthesis from it, and `repair_tie_fanout` runs at
floorplan and gives each load a tie cell of its own next to it.

Still missing from the library: flops, latches, clock gates and adder cells. At 1_2_yosys
`dfflibmap` finds nothing (fine for combinational blocks), and `LATCH_MAP_FILE`,
`CLKGATE_MAP_FILE`, `ADDER_MAP_FILE` are unset.

Seen with this library and OpenROAD: output loads of 80 fF (buf_4 drives up to 100 fF, buf_2
50 fF) stop the timing-driven placer's rebuffering with `[CRITICAL RSZ-2008] buffering pin
output20/X: wire step options empty`; alu8 uses 60 fF. The global-route parasitic estimate
(5_1_grt) is pessimistic against OpenRCX after detailed routing: for alu8 it puts about 3 fF
on every short net (3422 um global-route wirelength against 1993 um routed), so 5_1's
`repair_timing` ends at -0.22 ns with `RSZ-0062 Unable to repair all setup violations`, while
the final OpenRCX SPEF gives +0.58 ns.

## The block: alu8

`flow/blocks/alu8/alu8.v`: y = a + b saturated to 8'hff on carry, a & b, a | b or a ^ b (op),
carry c, zero flag z, even parity p; 18 inputs, 11 outputs, no registers. `constraint.sdc`: a
virtual clock of 4.5 ns, 0.2 ns input and output delays, inputs driven by inv_1, 35 fF on every
output, then 60 fF on c, z and p; `spec.md` states the same values and `sdc_spec_block.sh`
compares them port by port.

The output `id[3:0] = 4'h5` is a constant version field that survives synthesis: hilomap drives
it from one HI and one LO tie cell and `repair_tie_fanout` gives each bit its own, so the routed
netlist holds four `minirail__tie_1`, each output port driven straight by its tie cell (no port
buffer). The config stops with `alu8 needs the tie cell minirail__tie_1, which <lib> does not
have` on a Liberty without it.

Where each cell comes from:

| cell | from |
|---|---|
| nand2_1, nor2_1, inv_1 | Yosys/ABC (the platform's `ABC_AREA=1`: 210 cells after synthesis, 394 with the speed script) |
| buf_1 | `buffer_ports` on every port, and `repair_timing` |
| buf_2, buf_4 | `repair_design` sizing the output buffers to the loads (buf_1 drives at most 25 fF) |
| tie_1 | hilomap on the constant `id` bits, one per bit after `repair_tie_fanout` |
| inv_2, inv_4 | instantiated in the RTL on the two nets that fan out into every bit slice: op[0] (inv_2) and the saturation (carry) signal (inv_4); further inv_2 and inv_4 come from repair_timing sizing up. ABC alone does not pick them, and the resizer only sizes up and never removes inverters |

tests/checks/block.py fails if the routed netlist (`6_final.v`) lacks any logic cell of
`cells/` (a folder whose CDL has devices), so a new logic cell must also be used here.

Results with the default views (`char/minirail_tt_025C_1v80.lib`, `build/lib`) at the time of
writing: 42 s for the flow with NUM_CORES=2 (29 s with NUM_CORES=1 on an idle machine, 44 to 49 s
with other jobs running), about 10 s for `signoff_block.sh` (KLayout 6 s, Magic 2 s, LVS 2 s,
STA, Icarus and the SDC check under 1 s each), 16 s for the planted faults, gates and bad input
of tests/checks/block.py; 76 s for the whole block check.

| | |
|---|---|
| instances | 328: nand2_1 109, inv_1 49, nor2_1 36, buf_1 27, buf_2 13, inv_2 6, tie_1 4, buf_4 3, inv_4 1, tap_1 80 (+1232 fill_1) |
| core | 10.12, 9.52 to 59.80, 59.50 (108 sites x 21 rows, 2483 um^2); die 69.92 x 69.02 |
| cell area, utilisation | 1134.2 um^2 (taps included, fill excluded), 45.7 % of the core |
| timing (`sta_block.sh`: OpenSTA, OpenRCX SPEF, constraint.sdc) | worst setup slack +0.5164 ns at the 4.5 ns virtual clock (so the block closes at 3.98 ns), TNS 0, worst hold slack +1.0375 ns |
| RTL against the routed netlist | 2000 vectors (seed 1), 0 mismatches; outputs settle within 3.0 ns of a vector in the model delays (each vector held 4.5 ns) |
| SDC against spec.md | 67 values (1 clock period, 18 inputs x 2, 15 outputs x 2), 0 differ |
| sign-off | route DRC 0, taps max 13.34 um (limit 13.8), Magic 0, KLayout 0, LVS `Circuits match uniquely.` (248 devices, 272 nets) |

## The power-intent block: iso_upf

`flow/blocks/iso_upf` (`iso_upf.v`, `iso_upf.upf`, `spec.md`, `config.sh`): two switchable domains
(PD_SW0 clamps its outputs to 0, PD_SW1 to 1) whose outputs cross into the always-on top. The UPF maps
each `set_isolation` strategy to a minirail cell with `use_interface_cell` (`-isolation_sense low`:
the cells isolate while EN is 0; `-location parent`: they sit in the always-on top). This OpenROAD has
no separate insertion command: `initialize_floorplan` reads the UPF and inserts the cells.
`flow/signoff/upf_iso.sh <out-dir>` runs read_lef, read_liberty, read_verilog, link_design, read_upf,
initialize_floorplan and write_verilog, then `upf_iso_check.py` judges the netlist against spec.md: one
isolation cell of the domain's clamp per crossing, its EN on the isolation signal itself, every
always-on load seeing the domain's value while the signal is 1 and the clamp while it is 0, nothing
else added, no warning in the log. Today it inserts 2 minirail__iso0_1 and 2 minirail__iso1_1.
OpenROAD uses only a domain's first strategy, hence one domain per clamp value. The isolation cells
are on the platform's `DONT_USE_CELLS`, so synthesis never maps logic onto them, and alu8 does not
use them (tests/checks/block.py leaves them out of its every-logic-cell check; tests/checks/upf.py
covers them).

## The two-supply block: lv_island

`flow/blocks/lv_island` (`spec.md`): the island `u_island` (a 4-bit adder, Yosys/ABC, kept as a module
by `SYNTH_KEEP_MODULES`) on VDDL in the top 4 of 15 core rows; its four outputs cross into the 1.8 V
rows through `minirail__lsbuf_lh_1` and then `minirail__iso0_1` / `iso1_1` on `pass_en`; the top
compares the isolated crossings with its own inputs (q, q ^ c, (q & c) == 0, q > c) and drives a
constant from tie cells. `MINIRAIL_ISLAND`, `MINIRAIL_ISLAND_ROWS` and `MINIRAIL_ISLAND_NET` in its
config.mk turn on the platform's island hooks (the README's "Two supplies" says what each does);
`io.tcl` puts the island's inputs on the top edge. Its check (tests/checks/island.py) runs the flow,
every sign-off above (with `supply_block.sh`), the extracted simulation (`xsim_block.sh`, at VDDL
1.20 V and at the shifter's stated lowest VDDL, then VDDL ramped to 0 and left floating with the
island isolated) and the planted faults.

What the island taught the flow, in this OpenROAD:
- pdngen cannot build the two grids when an island row shares its edge rail with a 1.8 V row, even a
  VGND rail (PDN-0179, "Unable to repair all channels" for VGND over the island): one row between
  them stays empty, without rails, as `initialize_floorplan -gap` would leave it; and a
  double-height row given to pdngen makes its followpins alternate wrongly (VPWR on VGND's rows), so
  the shifters' row is made after pdngen.
- `add_global_connection -region` connected nothing here, and `global_connect` never replaces a
  connection it finds: the island's supply pins are connected explicitly (`island_supplies`), and
  the global rules then reach only what is left, in the top.
- Instances marked dont-touch are skipped by `global_connect` (ODB-0383), so the island keeps its
  cells free to resize and marks its nets instead, which is what keeps the resizer's buffers out.
- `improve_placement` left two island cells 1 DBU off the site grid (DPL-0006); the island platform
  sets `ENABLE_DPO = 0`.

## ABC's two scripts

ORFS maps with `abc_speed.script` (`ABC_AREA=0`, ORFS's default: `&if -g` rounds of delay-oriented
restructuring, then buffering and sizing) or `abc_area.script` (`ABC_AREA=1`: `dch; map -B 0.9`, then
buffering and sizing). `flow/abc_script_energy.py [--work build/abc] [--blocks ...] [--activity 0.5]
[--reuse]` runs every block (default alu8 and lv_island) through the whole flow under each script, two
runs at a time with `NUM_CORES=1` (about 3 minutes for the four), and measures the routed block with
OpenSTA (`abc_power.tcl`: 6_final.v, 6_final.spef, the block's SDC, the flow's Liberty): the worst setup
slack at the SDC's clock; `report_power` with every input at 0.5 transitions per clock period (duty 0.5)
propagated through the cells, and again from the VCD of `rtl_sim_block.sh`'s 2000 vectors (seed 1, one
per clock period; `RTL_SIM_VCD` / `rtl_sim.py --vcd` dump the netlist's signals, which OpenSTA reads
with `read_vcd -scope tb/net`); energy per cycle = power x period; the cells after synthesis
(`synth_stat.txt`) and the routed netlist's logic cells with their Liberty area. The table (runs are
deterministic: a second run from scratch gave the same figures):

| block | ABC script | clock (ns) | setup slack (ns) | closes at (ns) | cells after synthesis | cells routed | cell area (µm²) | P activity (µW) | E activity (fJ/cycle) | P vectors (µW) | E vectors (fJ/cycle) |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| alu8 | speed (ABC_AREA=0) | 4.50 | -0.295 | 4.795 | 394 | 480 | 2119.5 | 1464.97 | 6592.4 | 873.87 | 3932.4 |
| alu8 | area (ABC_AREA=1) | 4.50 | +0.516 | 3.984 | 210 | 248 | 1046.6 | 670.83 | 3018.8 | 489.68 | 2203.5 |
| lv_island | speed (ABC_AREA=0) | 4.50 | +1.345 | 3.155 | 116 | 130 | 717.1 | 383.27 | 1724.7 | 272.86 | 1227.9 |
| lv_island | area (ABC_AREA=1) | 4.50 | +1.704 | 2.796 | 87 | 101 | 590.1 | 349.74 | 1573.8 | 248.66 | 1119.0 |

The area script wins every figure on both blocks (energy 0.46 and 0.56 of the speed script's on alu8,
0.91 on lv_island; faster too, and alu8 under the speed script misses its 4.5 ns clock), so the
platform sets `export ABC_AREA ?= 1` and no block sets it. The island of lv_island is measured at
1.80 V, as the Liberty is (tt only). The trade on larger designs (issue 15: the area script at 1.4 to
1.7 times the speed script's delay) is in the README's "Use minirail in your block".

## Platform choices

- Tracks: li1 x 0.46/0.23, y 0.34/0.17; met1 0.34/0.17; met2 x 0.46/0.23, y 0.34/0.17; met3
  0.68/0.34; met4 0.92/0.46; met5 3.40/1.70. Tracks start at the die origin, so put DIE/CORE
  origins on multiples of 0.46 (x) and 2.38 (y). alu8's core is 10.12, 9.52 to
  59.80, 59.50 (108 sites x 21 rows).
- PDN: VDD is `VPWR|VPB` and VSS is `VGND|VNB`. met1 followpins 0.48 wide (pitch 4.76);
  met4 and met5 straps 1.6 wide, pitch 28.56 (12 rows), offset 7.14; met1-met4 and
  met4-met5 connects; pins on met5.
- Taps: in this OpenROAD, `tapcell -distance d` builds a checkerboard. Inner rows get a tap
  every 2d, starting at d (even rows) or 2d (odd rows); the first and last rows get one every d.
  This was measured with `signoff/tap_distance.tcl` on a 200-um-wide core: with d=13.8 the odd
  rows start 27.6 um from their first tap. We therefore use d = 6.9 (`MINIRAIL_TAP_DISTANCE`):
  the in-row pitch is 13.8, and every cell outline is within 13.8 um of a tap outline in its row.
  `check_taps.sh` verifies this on 6_final.odb.
- Back end, read from the ORFS install: sky130hd.lyt (DEF->GDS layer map), sky130hd/setRC.tcl,
  sky130hs/rcx_patterns.rules, sky130hd/fill.json. Tech LEF: the kit's
  `sky130_fd_sc_hd__nom.tlef`.

## Sign-off checks (each exits != 0 on a miss; reports in `<build-dir>/signoff/`)

- `route_drc.sh`: counts `violation type` lines in `5_route_drc.rpt` and reads
  `detailedroute__route__drc_errors` in `5_2_route.json`. Both must be 0.
- `check_taps.sh`: per-row tap distance, limit 13.8 um; a double-height cell counts in both its rows,
  and each voltage domain gets its own line (`TAP_DOMAIN <name> rows <n> max <um> over <k>`).
- `supply_block.sh` (a block with a VDDL island): `supply_check.tcl` on 6_final.odb. Every cell of
  the island (its group's members, and the taps and fill placed in its region) has VPWR and VPB on
  the island net, every other cell on VPWR, every VGND and VNB on VGND; every level shifter's VDDL pin
  is on the island net and the shifter stands outside the island; no other logic cell stands in the
  island's rows; no net runs from an island cell's output to a 1.8 V cell's input. Prints the cells
  per domain and master (`SUPPLY_MASTERS`).
- `xsim_block.sh` (a block with a VDDL island; `xsim_block.py` writes and runs the decks,
  `xsim_judge.py` holds the vectors, limits and verdicts): Magic extracts 6_final.gds with
  capacitance (`xsim_extract.tcl`) and ngspice runs it at tt, 25 °C at VDDL 1.20 V and at the
  shifter's stated lowest VDDL: fixed-seed vectors against the RTL in Icarus at every vector's end,
  every shifter crossing both ways (A at 50 % of VDDL to X at 50 % of VPWR), then the island isolated,
  VDDL ramped to 0 and left floating: the clamped outputs must hold and VPWR must draw no crowbar
  current. `--write-spec` writes the figures into the block's spec.md.
- `magic_drc_block.sh`: Magic `drc(full)` (euclidean) on 6_final.gds, with `select top cell`
  before `drc check`. `DRC_COUNT` must be 0.
- `klayout_drc_block.sh`: `pins_to_drawing.py` copies li1..met5 xx/16 to xx/20, because ORFS
  writes block pins only on datatype 16. Then it runs `sky130A_mr.drc` with feol, beol and
  offgrid on. The item count must be 0.
- `lvs_block.sh`: Magic extraction (connectivity only; capacitance extraction made it 24 s
  instead of 1 s) vs. `write_verilog -include_pwr_gnd` + the library netlist
  `build/lib/minirail.cdl` (`MINIRAIL_CDL`; it prints `LVS_CDL <file>`; a cell the netlist uses
  that it lacks is an error, exit 2, since netgen would take it as a black box), compared with
  netgen and the kit setup. The last `Final result` line must be `Final result: Circuits match uniquely.`,
  and the report must contain no `Property errors were found`, `with property errors` or
  `Netlists do not match`. Tap and fill cells have no devices, and netgen flattens them away.
- `sta_block.sh`: OpenSTA (the `sta` binary) reads the Liberty (`MINIRAIL_LIB`, as the flow),
  `6_final.v`, the block's own SDC (`SDC_FILE` of its config.mk, not the flow's rewritten copy)
  and `6_final.spef` (ORFS's OpenRCX step; if it is missing, `rcx_block.tcl` extracts one from
  6_final.odb with the same rules). It prints the clock period and the worst setup and hold
  slack (`STA_SETUP_SLACK`, `STA_HOLD_SLACK`, ns) and the worst paths; both slacks must be
  >= 0. An output without an output delay, no constrained path at all, or a net driver without
  parasitics in the SPEF (an open output pin, such as a tie cell's unused one, has no net and
  does not count) is a tool error (exit 2), not a pass.
- `rtl_sim_block.sh`: the routed netlist against the RTL in Icarus (`rtl_sim.py`). The bench
  instantiates the RTL (`VERILOG_FILES` with `VERILOG_DEFINES` of the block config, its top
  renamed `<block>_rtl`) and `6_final.v` (tap and fill instances, `REMOVE_CELLS_FOR_LEC`,
  dropped) with the cell models of `char/minirail.v` (specify delays, `-gspecify`,
  USE_POWER_PINS undefined). It applies 2000 random input vectors (Python `random`, seed 1),
  holds each for the SDC's clock period and compares every output with `!==` (an X or Z is a
  mismatch). It also records when the netlist's outputs last moved after each vector, and fails
  if that is not before the compare. `MODELS` / `EXTRA_MODELS` change the cell models.
- `sdc_spec_block.sh`: OpenSTA reads the SDC on the routed netlist (`sdc_dump.tcl`: ports, units,
  `write_sdc`), and `sdc_spec.py` compares the clock period and, port by port, the input and
  output delays, driving cell and load with the `| constraint | ports | value |` table of
  the block folder's `spec.md`. A port that no row (or two rows) of a constraint names, or a
  value without its unit, is an error in the spec (exit 2).

The block variables these scripts need (SDC_FILE, VERILOG_FILES, VERILOG_DEFINES,
REMOVE_CELLS_FOR_LEC) come from the block's config.mk and the platform's, read by make
(`common.sh` `block_var`, `print_var.mk`) with the caller's environment.

## Planted faults (tests/checks/block.py)

Every check above fails on a fault planted in the clean run's output (`tests/block_plant.py`
plants the new ones): a met1 speck (both DRCs), two inverter inputs swapped in the LVS netlist,
one routing shape cut out of 6_final.gds (LVS), a detailed-route violation, the taps removed, a
cell 0.01 um past the tap limit (and 0.01 um inside it passes), the SDC period set so that the
worst setup slack is -0.01 ns (`sta_block.sh` fails; +0.01 ns passes; `sdc_spec_block.sh`
also fails on it), one nand2_1 of 6_final.v made nor2_1 (`rtl_sim_block.sh`), the 35 fF loads
made 36 fF (`sdc_spec_block.sh`), one cell input of 1_synth.odb cut loose (`post_synth.tcl`,
FLW-0900; the clean odb passes).

The net cut: KLayout's LayoutToNetlist extracts the metal connectivity (li1 to met5, with
their vias; the via cells flattened, the standard cells kept as subcircuits) of 6_final.gds.
Candidates are the router's met1..met4 shapes of the top cell that lie entirely on a net
joining exactly two cell pins, longest first. The first candidate after whose removal the two
pins fall into different nets is removed from the GDS.

The library netlist (tests/checks/netlist.py; its block part runs in block.py): `minirail.cdl` and
`minirail.spice` must hold every cell folder's subckt as its CDL has it, and that comparison fails on a
copy without nand2_1's subckt and on one with a nand2_1 pfet's drain moved off Y; ngspice reads the
SPICE copy with the kit's models (inv_1 inverts); `library_netlist.py` refuses a subckt named otherwise
than its file, one without `.ends`, two in one file and a CDL `$` comment (exit 2, file:line, nothing
written). On the routed alu8, `lvs_block.sh` names the library netlist it read, stops (exit 2) naming
nand2_1 on a copy without it, and fails netgen's comparison (exit 1) on the copy with the pfet moved.

The walkthrough (tests/checks/walkthrough.py): the README's commands, as written, on
`tests/cases/walkthrough/add4.v` in a temp folder outside the repository, to `SIGNOFF PASS` (about 40 s
on two cores); then the signed-off folder copied without config.mk, constraint.sdc, spec.md or add4.v
must each fail steps 2 and 3 with a message naming the copy's missing file.

lv_island's check (tests/checks/island.py, with tests/checks/island_sim.py for the extracted
simulation) plants its own, each caught for its own reason (the check's line that names it):
- in 6_final.odb (`tests/plant_supply.tcl`), each caught by `supply_block.sh`: an island cell's VPWR,
  a top cell's VPWR and a shifter's VDDL pin each moved to the other supply; an isolation cell's A,
  and the output port q[0], moved onto the island's side of a shifter; an island cell's input moved
  onto a shifter's output; a shifter's A moved onto a top cell's output; a top cell moved into the
  island's rows;
- u_ls1's VDDL strap cut out of 6_final.gds (`tests/plant_strap.py`: the met2 stripe from its pin to
  the island's strap), which LVS and the extracted simulation both catch (u_ls1's X stuck);
- every tie_1 taken out of a copy of 6_final.def (the every-cell check);
- a cell 0.01 um past the tap limit in an island row (and 0.01 um inside passes); the SDC period
  0.01 ns past the slack limit either way; the extracted simulation's limits each 0.5 % past (fails)
  and inside (passes) its worst figure.

Bad input: `MINIRAIL_ISLAND` naming no instance, an odd row split and a row count that is not a
number stop the flow at the floorplan with the platform's message (FLW-0952, FLW-0951, FLW-0967);
`supply_block.sh` on a block without an island and `xsim_block.sh` on bad inputs exit 2.
