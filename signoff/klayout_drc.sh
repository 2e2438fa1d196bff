#!/bin/sh
# KLayout DRC of a GDS with the kit deck sky130A_mr.drc (feol, beol, offgrid on; seal, floating_met off; thr=2).
# Usage: klayout_drc.sh <file.gds> <top_cell> <run_dir>
# Writes <run_dir>/<top_cell>.lyrdb and .klayout_drc.log; prints per-category counts and "KLAYOUT_DRC <n>";
# exit 1 if n>0, 2 on a tool error.
set -u
[ $# -eq 3 ] || { echo "usage: $0 <file.gds> <top_cell> <run_dir>" >&2; exit 2; }
IN=$(realpath "$1"); TOP=$2; RUN=$3; PDK=${PDK:-sky130A}
HERE=$(dirname "$(realpath "$0")")
mkdir -p "$RUN" && cd "$RUN" || exit 2
RPT="$PWD/$TOP.lyrdb"; rm -f "$RPT"
klayout -b -r "$PDK_ROOT/$PDK/libs.tech/klayout/drc/sky130A_mr.drc" \
    -rd input="$IN" -rd top_cell="$TOP" -rd report="$RPT" \
    -rd feol=true -rd beol=true -rd offgrid=true -rd floating_met=false -rd seal=false -rd thr=2 \
    >"$TOP.klayout_drc.log" 2>&1
[ -s "$RPT" ] || { echo "KLAYOUT_DRC ERROR (no report, see $PWD/$TOP.klayout_drc.log)"; exit 2; }
exec "${PYTHON_EXE:-python3}" "$HERE/count_lyrdb.py" "$RPT"
