#!/bin/sh
# Run a cell's ngspice bench on a given netlist.
#   cells/run_bench.sh CELL_DIR NETLIST RUN_DIR
# e.g. cells/run_bench.sh cells/inv_1 cells/inv_1/inv_1.cdl /tmp/run_inv_1
# CELL_DIR holds tb_<cell>.spice; the subckt is minirail__<cell>, bound by port
# name (CDL order A Y VPWR VGND VPB VNB) so extracted netlists work too.
# Everything is written to RUN_DIR, nothing into the repo.
# Models: char/models.sh (the kit's combined library, section tt).
set -eu
[ $# -eq 3 ] || { echo "usage: $0 CELL_DIR NETLIST RUN_DIR" >&2; exit 2; }
cell_dir=$(cd "$1" && pwd); netlist=$(cd "$(dirname "$2")" && pwd)/$(basename "$2")
run=$3
here=$(cd "$(dirname "$0")" && pwd)
cell=$(basename "$cell_dir")
tb=$cell_dir/tb_$cell.spice
pdk=${PDK_ROOT:?PDK_ROOT not set}/${PDK:-sky130A}
[ -f "$tb" ] || { echo "no bench $tb" >&2; exit 2; }
mkdir -p "$run"; run=$(cd "$run" && pwd)

"$here/../char/models.sh" "$run"
python3 "$here/../char/spicebind.py" "$netlist" "minirail__$cell" dut \
    A Y VPWR VGND VPB VNB > "$run/dut.spice"
cp "$tb" "$run/tb.spice"

cd "$run"
t0=$(date +%s)
ngspice -b tb.spice > sim.log 2>&1 || { echo "ngspice failed, see $run/sim.log" >&2; exit 1; }
grep -E '^(RESULT|FUNCTION)' sim.log | tee results.txt
echo "wall $(( $(date +%s) - t0 )) s" >&2

want=$(grep -c '^echo "RESULT' tb.spice)
got=$(grep -cE '^RESULT [A-Za-z0-9_]+ [-+]?[0-9.]+([eE][-+]?[0-9]+)?$' results.txt || true)
[ "$got" -eq "$want" ] || { echo "missing/invalid RESULT: $got of $want, see $run/sim.log" >&2; exit 1; }
grep -qx 'FUNCTION PASS' results.txt || { echo "FUNCTION FAIL" >&2; exit 1; }
