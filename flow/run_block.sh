#!/bin/bash
# Run an ORFS block flow (Verilog -> routed GDS) for the minirail platform.
# Usage: flow/run_block.sh <build-dir> [make-target ...]      (default target: finish)
#   BLOCK=<name>   block under flow/blocks/ (default alu8); BLOCK_CONFIG=<config.mk> one elsewhere
#   NUM_CORES=<n>  (default 2)
#   MINIRAIL_LEF / MINIRAIL_LIB / MINIRAIL_GDS override the library views
#   (defaults build/lib/minirail.lef, char/minirail_tt_025C_1v80.lib, build/lib/minirail.gds).
# The ORFS work tree (results/ logs/ reports/ objects/) goes in <build-dir> (WORK_HOME);
# make's output is also written to <build-dir>/flow.log. Exit status is make's.
set -u -o pipefail
[ $# -ge 1 ] || { sed -n '2,9p' "$0"; exit 2; }
HERE=$(cd "$(dirname "$0")" && pwd)
ROOT=$(cd "$HERE/.." && pwd)
BLOCK=${BLOCK:-alu8}
CFG=${BLOCK_CONFIG:-$HERE/blocks/$BLOCK/config.mk}   # BLOCK_CONFIG: a test case's config outside flow/blocks
[ -f "$CFG" ] || { echo "no block config $CFG" >&2; exit 2; }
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
  echo "# $(date -u +%FT%TZ) block=$BLOCK lef=$MINIRAIL_LEF lib=$MINIRAIL_LIB gds=$MINIRAIL_GDS cores=$NUM_CORES"
} >> "$WORK/flow.log"
START=$(date +%s)
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$CFG" WORK_HOME="$WORK" NUM_CORES="$NUM_CORES" "$@" 2>&1 \
  | tee -a "$WORK/flow.log"
RC=$?
echo "# run_block: make $* exit $RC after $(( $(date +%s) - START )) s" | tee -a "$WORK/flow.log"
exit $RC
