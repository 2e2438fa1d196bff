#!/bin/sh
# Magic full DRC of one cell. Usage: magic_drc.sh <cell.gds|cell.mag> <cell> <run_dir>
# Writes <run_dir>/<cell>.magic_drc.rpt and .log; prints "DRC_COUNT <n>"; exit 1 if n>0, 2 on a tool error.
# Uses the kit magicrc in place ($PDK_ROOT/$PDK/libs.tech/magic/$PDK.magicrc); magic runs in <run_dir>.
set -u
[ $# -eq 3 ] || { echo "usage: $0 <cell.gds|cell.mag> <cell> <run_dir>" >&2; exit 2; }
IN=$(realpath "$1"); CELL=$2; RUN=$3; PDK=${PDK:-sky130A}
HERE=$(dirname "$(realpath "$0")")
mkdir -p "$RUN" && cd "$RUN" || exit 2
case "$IN" in *.mag) export MAG="$IN" GDS= ;; *) export GDS="$IN" MAG= ;; esac
export CELL REPORT="$PWD/$CELL.magic_drc.rpt"
rm -f "$REPORT"
magic -dnull -noconsole -rcfile "$PDK_ROOT/$PDK/libs.tech/magic/$PDK.magicrc" "$HERE/magic_drc.tcl" \
    </dev/null >"$CELL.magic_drc.log" 2>&1
N=$(sed -n 's/^DRC_COUNT \([0-9][0-9]*\)$/\1/p' "$REPORT" 2>/dev/null)
[ -n "$N" ] || { echo "MAGIC_DRC ERROR (no count, see $PWD/$CELL.magic_drc.log)"; exit 2; }
grep ' boxes$' "$REPORT"
echo "DRC_COUNT $N"
[ "$N" -eq 0 ]
