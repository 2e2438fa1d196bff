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

Needs the tools of this workplace (Magic, Netgen, KLayout, ngspice, OpenROAD-flow-scripts at
`$FLOW_HOME`, Yosys, OpenSTA, Rust) and the kit at `$PDK_ROOT/$PDK` (sky130A). The Makefile
makes the Python venv for the solver driver (`solver/requirements.txt`) and builds with cargo.

```sh
make library   # the main job: cells, extraction and Liberty into build/lib/
make test      # every check: DRC, LVS, benches, Liberty, the routed block, planted faults, bad input
```

`.ci/run` installs what is needed and runs `make test`, then prints `GAPS.md`.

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
| `tests/` | `run_tests.py` (walks every cell folder), planted faults, bad-input fixtures |

A new cell is a new folder under `cells/`; the tests cover it without further edits. The
committed views (`lef/minirail.lef`, `char/*.lib`, `char/minirail.v`, `char/datasheet.md`)
change only through `make golden`, and the tests fail while they differ from a fresh build.
