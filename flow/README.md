# minirail ORFS flow

This is an OpenROAD-flow-scripts (ORFS) platform for the minirail library, with block flows
and sign-off scripts. Kit and ORFS files are read where they are installed; nothing from them
is copied into this repository.

```
flow/platform/minirail/   ORFS platform (PLATFORM=minirail, PLATFORM_DIR=this folder)
  config.mk               library views, cell names, and the variables needed by a buffer-less library
  platform.tcl            PLATFORM_TCL hook: skips resizer/CTS calls that need a buffer
  post_synth.tcl          POST_SYNTH_TCL hook: fails the run on any unconnected cell input
  make_tracks.tcl  pdn.tcl  tapcell.tcl  fastroute.tcl  setRC.tcl (sources ORFS sky130hd/setRC.tcl)
flow/blocks/inv_chain/    24 x minirail__inv_1 in series, a -> y (config.mk, inv_chain.v, constraint.sdc)
flow/run_block.sh         runs the ORFS flow into a build folder
flow/signoff_block.sh     runs every check in flow/signoff/ and prints a summary
flow/signoff/             route_drc.sh, check_taps.sh, magic_drc_block.sh, klayout_drc_block.sh,
                          lvs_block.sh (+ their .tcl/.py helpers)
```

## Running

```sh
flow/run_block.sh build/flow/inv_chain              # Verilog -> 6_final.gds (BLOCK=inv_chain, NUM_CORES=2)
flow/signoff_block.sh build/flow/inv_chain          # exits 0 only if every check passes
flow/run_block.sh build/flow/inv_chain elapsed      # any other ORFS make target works too
```

`run_block.sh` runs `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/blocks/$BLOCK/config.mk
WORK_HOME=<build-dir>`. The ORFS outputs go to
`<build-dir>/{results,logs,reports,objects}/minirail/<block>/base/`, and make's output also
goes to `<build-dir>/flow.log`.

Library views: `MINIRAIL_LEF`, `MINIRAIL_LIB` and `MINIRAIL_GDS` override the defaults,
which are `build/lib/minirail.lef`, `char/minirail_tt_025C_1v80.lib` and
`build/lib/minirail.gds`. The LEF must declare `SITE minirail_site` (CLASS CORE,
SYMMETRY Y, 0.46 x 2.38). Cells need `SYMMETRY X Y` because rows alternate N/FS. The tap
should be `CLASS CORE WELLTAP` and the filler `CLASS CORE SPACER`. The GDS must contain
every cell named in the LEF. The Liberty needs `minirail__inv_1`; tap and fill entries are
optional (without them you only get STA-0122 warnings). LVS reads
`cells/<cell>/<cell>.cdl` for `inv_1 tap_1 fill_1` (override with `CELLS` / `CDL_DIR`).

## What ORFS needs for a library with no buffer, no tie cell and no flop

| where (step, script) | what fails | handling |
|---|---|---|
| 1_2_yosys, synth.tcl `hilomap -hicell ... -locell ...` | empty TIEHI/TIELO: `ERROR: Command syntax error: Unknown option` | `TIE{HI,LO}_CELL_AND_PORT = minirail__inv_1 Y` so the command parses. A cell is only placed if a constant survives; `post_synth.tcl` then stops the run with FLW-0900 (an inverter with A unconnected) |
| 1_2_yosys, `insbuf` | `can't read "::env(MIN_BUF_CELL_AND_PORTS)"` | `SYNTH_INSBUF=0`; MIN_BUF_CELL_AND_PORTS unset. A direct port-to-port wire therefore stays a plain wire |
| 1_2_yosys, abc | – | `ABC_DRIVER_CELL=minirail__inv_1` (an empty value also runs) |
| 2_1_floorplan, repair_tie_fanout | would treat every inverter as a tie cell | `SKIP_REPAIR_TIE_FANOUT=1` |
| 2_1_floorplan, floorplan.tcl:149 `repair_timing` | `[ERROR RSZ-0022] no buffers found.` | platform.tcl (or `REMOVE_ABC_BUFFERS=1`) |
| 3_3_place_gp, `buffer_ports` | RSZ-0022 | `DONT_BUFFER_PORTS=1` |
| 3_3_place_gp, `global_placement -timing_driven` (global_place.tcl:67) | RSZ-0022 | `GPL_TIMING_DRIVEN=0` |
| 3_4_place_resized, resize.tcl:25 `repair_design` | RSZ-0022. **No ORFS variable skips this step.** | platform.tcl: `repair_design_helper` becomes a no-op when no buffer is present |
| 4_1_cts, cts.tcl:36 `clock_tree_synthesis` (no clock net) | `[ERROR RSZ-0110] No clock buffer candidates could be found from any libraries.` (with `-buf_list minirail__inv_1`: RSZ-0022) | platform.tcl: skipped only if there is no buffer **and** no register |
| 4_1_cts / 5_1_grt `repair_timing`/`repair_design` | RSZ-0022 | platform.tcl (or `SKIP_CTS_REPAIR_TIMING=1`, `SKIP_INCREMENTAL_REPAIR=1`) |

platform.tcl checks `is_buffer && !dont_use` over the Liberty cells at each call, so a
future `buf_1` re-enables the original helpers automatically. Then set
`DONT_BUFFER_PORTS=0`, `GPL_TIMING_DRIVEN=1` and `MIN_BUF_CELL_AND_PORTS` yourself.
The SDC uses a virtual clock (`vclk`, 10 ns) with input and output delays. CTS has no clock
net to work on and is skipped.

## Platform choices

- Tracks: li1 x 0.46/0.23, y 0.34/0.17; met1 0.34/0.17; met2 x 0.46/0.23, y 0.34/0.17; met3
  0.68/0.34; met4 0.92/0.46; met5 3.40/1.70. Tracks start at the die origin, so put DIE/CORE
  origins on multiples of 0.46 (x) and 2.38 (y). inv_chain's core is 10.12, 9.52 to
  49.68, 49.98 (86 sites x 17 rows).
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
- `check_taps.sh`: per-row tap distance, limit 13.8 um.
- `magic_drc_block.sh`: Magic `drc(full)` (euclidean) on 6_final.gds, with `select top cell`
  before `drc check`. `DRC_COUNT` must be 0.
- `klayout_drc_block.sh`: `pins_to_drawing.py` copies li1..met5 xx/16 to xx/20, because ORFS
  writes block pins only on datatype 16. Then it runs `sky130A_mr.drc` with feol, beol and
  offgrid on. The item count must be 0.
- `lvs_block.sh`: Magic extraction (connectivity only; capacitance extraction made it 24 s
  instead of 1 s) vs. `write_verilog -include_pwr_gnd` + cell CDLs, compared with netgen and
  the kit setup. The last `Final result` line must be `Final result: Circuits match uniquely.`,
  and the report must contain no `Property errors were found`, `with property errors` or
  `Netlists do not match`. Tap and fill cells have no devices, and netgen flattens them away.
