# minirail

A dense 7-track SKY130 standard-cell library for always-on and low-voltage domains, and the
Rust tool that makes it. Rows are 2.38 um (7 x 0.34) on a 0.46 um site (`minirail_site`), devices
are small `nfet_01v8` (down to 0.36 um under areaid.standardc) and `pfet_01v8_hvt`, and every
cell drops into OpenROAD through the platform in `flow/`.

`minirail` reads a cell's transistor netlist (`cells/<cell>/<cell>.cdl`) and the design-rule
table (`tech/sky130/rules.csv`, keyed by the kit's rule ids), builds a CP-SAT model of column
order, diffusion sharing, poly and li1 track choice and contact placement, minimises width and
then switched capacitance (OR-Tools CP-SAT through `solver/cpsat_driver.py`, one worker, fixed
seed, count limits), and writes `.mag`, GDS and LEF. A greedy grid-snapped placer is the
baseline it reports against (`build/cells/<cell>/report.txt`).

## On a fresh machine

Needs the EDA tools of this workplace (Magic, Netgen, KLayout, ngspice, Icarus, OpenROAD-flow-scripts
at `$FLOW_HOME`, Yosys, OpenSTA) and the kit at `$PDK_ROOT/$PDK` (sky130A). The Makefile installs the
rest: a working cargo (`setup/rust.sh`: the one on PATH if it runs, else Debian's `cargo` and `rustc`),
the crates, and the Python venv for the solver driver (`solver/requirements.txt`).

```sh
make library   # the main job: cells, extraction and Liberty into build/lib/
make test      # every check: DRC, LVS, benches, Liberty, the routed block, planted faults, bad input
```

`.ci/run` runs `make test` with the kit's default location, then prints its elapsed time and `GAPS.md`.
The tests run the central cells (isolation cells, level shifters) and the routed block first and stop
at their first failure, then sequential cells, then the rest with the library-wide checks.

## Layout of the repository

| folder | what |
|---|---|
| `src/` | the generator, one module per stage: netlist, rules, model, solve, greedy, geometry, mag, gds, lef |
| `solver/` | the thin CP-SAT driver (JSON model in, JSON solution out) |
| `tech/sky130/` | rule table, row template (`TEMPLATE.md` says why each number), capacitance weights |
| `cells/<cell>/` | `spec.md`, the hand-drawn `<cell>.cdl`, the bench `tb_<cell>.spice` |
| `signoff/` | Magic and KLayout DRC, Magic + Netgen LVS, Magic extraction, row assembly, LEF track check |
| `char/` | characterization from our ngspice runs; the committed Liberty, Verilog and datasheet |
| `lef/` | the committed library LEF |
| `flow/` | the OpenROAD platform, the `inv_chain` block and its sign-off |
| `setup/` | `rust.sh`: a working cargo on a fresh machine |
| `tests/` | `run_tests.py` (walks every cell folder) with its checks in `tests/checks/`; the independent arc check (`arc_check.py`, apart from `char/`); view comparison; planted faults; `cases/` holds inputs the project writes (bad input), `fixtures/` files taken from elsewhere (none yet: kit cells are read in place) |

A new cell is a new folder under `cells/`; the tests cover it without further edits. The
committed views (`lef/minirail.lef`, `char/*.lib`, `char/minirail.v`, `char/datasheet.md`)
change only through `make golden`, and the tests fail while they differ from a fresh build: the LEF
byte for byte, the others figure by figure within 1 % (0.5 ps for Liberty times).
