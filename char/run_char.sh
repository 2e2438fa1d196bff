#!/bin/sh
# Characterize every minirail logic cell and regenerate the library views.
#   char/run_char.sh RUN_DIR [NETLIST_PATTERN [OUT_DIR]]
# NETLIST_PATTERN: path with {cell}, default cells/{cell}/{cell}.cdl (hand
# schematic, pre-layout); for the final library pass the extracted netlists,
# e.g. 'layout/{cell}/{cell}.pex.spice'. Ports are bound by name.
# One ngspice run per cell (one thread), all of it in RUN_DIR/<cell>/.
# Writes OUT_DIR (default char/) minirail_tt_025C_1v80.lib, minirail.v and
# datasheet.md, then runs char/check_liberty.sh on them.
set -eu
[ $# -ge 1 ] || { echo "usage: $0 RUN_DIR [NETLIST_PATTERN]" >&2; exit 2; }
here=$(cd "$(dirname "$0")" && pwd); root=$(dirname "$here")
run=$1; pat="$root/cells/{cell}/{cell}.cdl"; [ $# -ge 2 ] && pat=$2
out=$here; [ $# -ge 3 ] && out=$3
mkdir -p "$out"; out=$(cd "$out" && pwd)
mkdir -p "$run"
jsons=""
for d in "$root"/cells/*/; do
    cell=$(basename "$d")
    kind=$(python3 -c "import json,sys; print(json.load(open('$here/cells.json')).get('$cell', {}).get('kind', 'logic'))")
    [ "$kind" = logic ] || { echo "$cell: $kind cell, Liberty area + pg_pins only"; continue; }
    net=$(echo "$pat" | sed "s#{cell}#$cell#g")
    python3 "$here/characterize.py" "$cell" "$net" "$run/$cell"
    jsons="$jsons $run/$cell/$cell.json"
done
python3 "$here/liberty.py" "$out/minirail_tt_025C_1v80.lib" $jsons
python3 "$here/verilog.py" "$out/minirail_tt_025C_1v80.lib" "$out/minirail.v"
python3 "$here/datasheet.py" "$out/minirail_tt_025C_1v80.lib" "$out/datasheet.md"
"$here/check_liberty.sh" "$out/minirail_tt_025C_1v80.lib" "$out/minirail.v"
