#!/bin/bash
# Magic DRC (drc(full)) of the block's final GDS (6_final.gds). 0 errors required.
# Usage: flow/signoff/magic_drc_block.sh <build-dir>  -> <build-dir>/signoff/magic_drc.rpt
# Prints per-rule counts and DRC_COUNT <n>; exit 1 if n>0, 2 on a tool error.
set -u
. "$(dirname "$0")/common.sh"
GDS=${GDS:-$RES/6_final.gds}; need "$GDS"
cd "$OUT" || exit 2
export GDS CELL=$TOP REPORT=$OUT/magic_drc.rpt
rm -f "$REPORT"
magic -dnull -noconsole -rcfile "$PDK_ROOT/$PDK/libs.tech/magic/$PDK.magicrc" \
  "$ROOT/signoff/magic_drc.tcl" </dev/null >"$OUT/magic_drc.log" 2>&1
N=$(sed -n 's/^DRC_COUNT \([0-9][0-9]*\)$/\1/p' "$REPORT" 2>/dev/null)
[ -n "$N" ] || { echo "MAGIC_DRC ERROR: no count (see $OUT/magic_drc.log)"; exit 2; }
grep ' boxes$' "$REPORT"
echo "MAGIC_DRC_COUNT $N"
[ "$N" -eq 0 ]
