#!/bin/sh
# Characterize every minirail logic and tie cell and regenerate the library views.
#   char/run_char.sh RUN_DIR [NETLIST_PATTERN [OUT_DIR]]
# NETLIST_PATTERN: path with {cell}, default cells/{cell}/{cell}.cdl (hand
# schematic, pre-layout); for the final library pass the extracted netlists,
# e.g. 'layout/{cell}/{cell}.pex.spice'. Ports are bound by name. A level shifter (cells.json
# "level_shifter") takes nothing more: characterize.py puts its input supply (VDDL) on a source of its own.
# One ngspice run per cell (one thread), all of it in RUN_DIR/<cell>/.
# JOBS=n runs n cells at a time (default 1; each ngspice run uses one core).
# Writes OUT_DIR (default char/) minirail_tt_025C_1v80.lib, minirail.v and
# datasheet.md, then runs char/check_liberty.sh on them. Cell areas come from
# the LEF SIZE of $LEF, default OUT_DIR/minirail.lef when it exists (make cells
# writes it there), else from char/cells.json.
set -eu
[ $# -ge 1 ] || { echo "usage: $0 RUN_DIR [NETLIST_PATTERN [OUT_DIR]]" >&2; exit 2; }
here=$(cd "$(dirname "$0")" && pwd); root=$(dirname "$here")
run=$1; pat="$root/cells/{cell}/{cell}.cdl"; [ $# -ge 2 ] && pat=$2
out=$here; [ $# -ge 3 ] && out=$3
mkdir -p "$out"; out=$(cd "$out" && pwd)
mkdir -p "$run"; run=$(cd "$run" && pwd)
jobs=${JOBS:-1}
lef=${LEF:-$out/minirail.lef}
t0=$(date +%s)
list=""
for d in "$root"/cells/*/; do
    cell=$(basename "$d")
    kind=$(python3 -c "import json,sys; print(json.load(open('$here/cells.json')).get('$cell', {}).get('kind', 'logic'))")
    case $kind in
        logic|tie|antenna) ;;   # tie: output levels and static power from a DC operating point (characterize.py); antenna: pin capacitance and leakage (antenna.py)
        *) echo "$cell: $kind cell, Liberty area + pg_pins only"; continue ;;
    esac
    list="$list $cell"
done
# each cell's job: characterize.py CELL NETLIST RUN_DIR/CELL; a failure fails the whole run. A cell whose
# RUN_DIR/CELL/CELL.json is newer than its netlist and every characterizer input is not run again.
for cell in $list; do echo "$cell"; done | xargs -P "$jobs" -I{} sh -c \
    'net=$(echo "$2" | sed "s#{cell}#$3#g"); json="$4/$3/$3.json"
     if [ -f "$json" ] && [ -z "$(find "$net" "$1"/characterize.py "$1"/antenna.py "$1"/spicebind.py "$1"/models.sh "$1"/cells.json -newer "$json")" ]; then
         echo "$3: up to date ($json)"; exit 0; fi
     rm -f "$json"; python3 "$1/characterize.py" "$3" "$net" "$4/$3"' \
    sh "$here" "$pat" {} "$run"
echo "characterization: $(echo $list | wc -w) cells in $(( $(date +%s) - t0 )) s wall, $jobs at a time"
jsons=""
for cell in $list; do jsons="$jsons $run/$cell/$cell.json"; done
lefopt=""; [ -f "$lef" ] && lefopt="--lef $lef"
python3 "$here/liberty.py" $lefopt "$out/minirail_tt_025C_1v80.lib" $jsons
python3 "$here/verilog.py" "$out/minirail_tt_025C_1v80.lib" "$out/minirail.v"
python3 "$here/datasheet.py" "$out/minirail_tt_025C_1v80.lib" "$out/datasheet.md"
# the tool reads; OpenROAD's needs the cells' LEF: $LEF when it exists, else (a pre-layout library)
# placeholder macros for the cells the committed LEF lacks
if [ -f "$lef" ]; then
    LEF=$lef "$here/check_liberty.sh" "$out/minirail_tt_025C_1v80.lib" "$out/minirail.v"
else
    PRELAYOUT=1 "$here/check_liberty.sh" "$out/minirail_tt_025C_1v80.lib" "$out/minirail.v"
fi
