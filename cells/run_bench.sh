#!/bin/sh
# Run a cell's ngspice bench on a given netlist.
#   cells/run_bench.sh CELL_DIR NETLIST RUN_DIR
# e.g. cells/run_bench.sh cells/inv_1 cells/inv_1/inv_1.cdl /tmp/run_inv_1
# CELL_DIR holds tb_<cell>.spice and <cell>.cdl; the subckt minirail__<cell> of
# NETLIST is bound by port NAME to the port order of the CDL's .subckt line
# (inv_1: A Y VPWR VGND VPB VNB; nand2_1: A B Y VPWR VGND VPB VNB), the order
# the bench's Xdut line uses, so extracted netlists with any order work too.
# Everything is written to RUN_DIR, nothing into the repo.
# Models: char/models.sh (the kit's combined library, section tt).
set -eu
[ $# -eq 3 ] || { echo "usage: $0 CELL_DIR NETLIST RUN_DIR" >&2; exit 2; }
cell_dir=$(cd "$1" && pwd); netlist=$(cd "$(dirname "$2")" && pwd)/$(basename "$2")
run=$3
here=$(cd "$(dirname "$0")" && pwd)
cell=$(basename "$cell_dir")
tb=$cell_dir/tb_$cell.spice
cdl=$cell_dir/$cell.cdl
pdk=${PDK_ROOT:?PDK_ROOT not set}/${PDK:-sky130A}
[ -f "$tb" ] || { echo "no bench $tb" >&2; exit 2; }
[ -f "$cdl" ] || { echo "no schematic $cdl" >&2; exit 2; }
ports=$(python3 -c 'import sys; sys.dont_write_bytecode = True; sys.path.insert(0, sys.argv[1]); import spicebind
print(" ".join(spicebind.subckt_ports(sys.argv[2], sys.argv[3])))' "$here/../char" "$cdl" "minirail__$cell")
[ -n "$ports" ] || { echo "no ports on .subckt minirail__$cell in $cdl" >&2; exit 2; }
mkdir -p "$run"; run=$(cd "$run" && pwd)

"$here/../char/models.sh" "$run"
# shellcheck disable=SC2086  # $ports: one word per port
python3 "$here/../char/spicebind.py" "$netlist" "minirail__$cell" dut $ports > "$run/dut.spice"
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
