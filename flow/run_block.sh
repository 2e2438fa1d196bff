#!/bin/bash
# Run an ORFS block flow (Verilog -> routed GDS) for the minirail platform.
# Usage: flow/run_block.sh <build-dir> [make-target ...]      (default target: finish)
#   BLOCK=<block>  a name under flow/blocks/ (default alu8) or the path of any block folder
#                  holding config.mk (anything with a /: ./adder4, ~/blocks/adder4)
#   NUM_CORES=<n>  (default 2)
#   MINIRAIL_LEF / MINIRAIL_LIB / MINIRAIL_GDS override the library views
#   (defaults build/lib/minirail.lef, char/minirail_tt_025C_1v80.lib, build/lib/minirail.gds).
# The ORFS work tree (results/ logs/ reports/ objects/) goes in <build-dir> (WORK_HOME);
# make's output is also written to <build-dir>/flow.log. Exit status is make's.
set -u -o pipefail
[ $# -ge 1 ] || { sed -n '2,10p' "$0"; exit 2; }
HERE=$(cd "$(dirname "$0")" && pwd)
ROOT=$(cd "$HERE/.." && pwd)
. "$HERE/block_dir.sh"   # BLOCK -> BLOCK_DIR, BLOCK_CFG; exports PLATFORM_DIR
: "${FLOW_HOME:?FLOW_HOME not set (ORFS flow directory)}"
: "${PDK_ROOT:?PDK_ROOT not set}"
export MINIRAIL_ROOT=$ROOT
export MINIRAIL_LEF=${MINIRAIL_LEF:-$ROOT/build/lib/minirail.lef}
export MINIRAIL_LIB=${MINIRAIL_LIB:-$ROOT/char/minirail_tt_025C_1v80.lib}
export MINIRAIL_GDS=${MINIRAIL_GDS:-$ROOT/build/lib/minirail.gds}
for f in "$MINIRAIL_LEF" "$MINIRAIL_LIB" "$MINIRAIL_GDS"; do
  [ -f "$f" ] || { echo "missing library view: $f" >&2; exit 2; }
done
WORK=$1; shift
mkdir -p "$WORK" && WORK=$(cd "$WORK" && pwd) || exit 2
[ $# -ge 1 ] || set -- finish
export NUM_CORES=${NUM_CORES:-2}
cd "$WORK" || exit 2
{
  echo "# $(date -u +%FT%TZ) block=$BLOCK_DIR lef=$MINIRAIL_LEF lib=$MINIRAIL_LIB gds=$MINIRAIL_GDS cores=$NUM_CORES"
} >> "$WORK/flow.log"
START=$(date +%s)
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$BLOCK_CFG" WORK_HOME="$WORK" NUM_CORES="$NUM_CORES" "$@" 2>&1 \
  | tee -a "$WORK/flow.log"
RC=$?
echo "# run_block: make $* exit $RC after $(( $(date +%s) - START )) s" | tee -a "$WORK/flow.log"
exit $RC
