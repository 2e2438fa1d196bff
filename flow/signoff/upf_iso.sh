#!/bin/sh
# Isolation cells from a UPF through OpenROAD, judged against the block's spec.
#   flow/signoff/upf_iso.sh OUT_DIR
# BLOCK (default iso_upf; a name under flow/blocks/ or a folder path with a /): its config.sh names the top,
# netlist, UPF, spec.md and floorplan.
# MINIRAIL_LIB (default char/minirail_tt_025C_1v80.lib), MINIRAIL_LEF (default build/lib/minirail.lef) and
# UPF (default the block's) override the inputs; EXTRA_LEF (space-separated) adds cell LEFs (char/check_liberty.sh:
# placeholder macros for a pre-layout library). OpenROAD reads them, read_upf, initialize_floorplan (which
# inserts the isolation cells) and write_verilog; upf_iso_check.py then checks what was inserted against
# spec.md. Writes OUT_DIR/openroad.log, OUT_DIR/<top>_isolated.v and OUT_DIR/report.txt.
# Exit 0 pass; 1 the isolation misses the spec (the report says how); 2 bad input or a tool failure.
set -u
[ $# -eq 1 ] || { sed -n '2,10p' "$0" >&2; exit 2; }
HERE=$(cd "$(dirname "$0")" && pwd)
ROOT=$(cd "$HERE/../.." && pwd)
BLOCK=${BLOCK:-iso_upf}
case $BLOCK in
  */* | . | ..) BLOCK_DIR=$BLOCK ;;
  *) BLOCK_DIR=$ROOT/flow/blocks/$BLOCK ;;
esac
BLOCK_DIR=$(cd "$BLOCK_DIR" 2>/dev/null && pwd) || { echo "upf_iso.sh: no block folder $BLOCK" >&2; exit 2; }
[ -f "$BLOCK_DIR/config.sh" ] || { echo "upf_iso.sh: no block config $BLOCK_DIR/config.sh" >&2; exit 2; }
. "$BLOCK_DIR/config.sh"
EXTRA_LEF=${EXTRA_LEF:-}
LIB=${MINIRAIL_LIB:-$ROOT/char/minirail_tt_025C_1v80.lib}
CELL_LEF=${MINIRAIL_LEF:-$ROOT/build/lib/minirail.lef}
TECH_LEF=${PDK_ROOT:?PDK_ROOT not set}/${PDK:-sky130A}/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
for f in "$LIB" "$CELL_LEF" $EXTRA_LEF "$TECH_LEF" "$VERILOG" "$UPF" "$SPEC"; do
  [ -f "$f" ] || { echo "upf_iso.sh: missing $f" >&2; exit 2; }
done
mkdir -p "$1" && OUT=$(cd "$1" && pwd) || exit 2
rm -f "$OUT/openroad.log" "$OUT/${TOP}_isolated.v" "$OUT/report.txt"
export TECH_LEF CELL_LEF EXTRA_LEF LIB VERILOG UPF TOP DIE_AREA CORE_AREA FLOORPLAN_GAP OUT
openroad -no_init -threads 1 -exit "$HERE/upf_iso.tcl" > "$OUT/openroad.log" 2>&1
rc=$?
err=$(grep '^UPF_ISO_ERROR' "$OUT/openroad.log" | sed 's/^UPF_ISO_ERROR //')
if [ -n "$err" ]; then
  echo "upf_iso.sh: $err" | tee "$OUT/report.txt" >&2; exit 2
fi
if [ $rc -ne 0 ] || ! grep -q '^POST ' "$OUT/openroad.log"; then
  { echo "upf_iso.sh: openroad exit $rc (log $OUT/openroad.log):"; grep -v '^\(PRE\|POST\) ' "$OUT/openroad.log" | tail -8; } \
    | tee "$OUT/report.txt" >&2
  exit 2
fi
python3 "$HERE/upf_iso_check.py" "$OUT/openroad.log" "$LIB" "$SPEC" > "$OUT/report.txt" 2>&1
rc=$?
cat "$OUT/report.txt"
exit $rc
