# Sourced by the flow/signoff/*.sh scripts. Sets BLOCK_DIR, BLOCK_CFG (flow/block_dir.sh), TOP (the
# config's DESIGN_NAME: the routed top cell), NICK (its DESIGN_NICKNAME, else TOP: the ORFS results
# folder's name), WORK, RES (ORFS results dir), OUT.
# Usage of the callers: <script> <build-dir>   (BLOCK=<name under flow/blocks/ or a block folder path>, default alu8)
[ $# -ge 1 ] || { echo "usage: $0 <build-dir>  (env BLOCK: a name under flow/blocks/ or a block folder path; default alu8)" >&2; exit 2; }
SIGNOFF_DIR=$(cd "$(dirname "$0")" && pwd)
FLOW_DIR=$(dirname "$SIGNOFF_DIR")
ROOT=$(dirname "$FLOW_DIR")
. "$FLOW_DIR/block_dir.sh"
PLATFORM=${PLATFORM:-minirail}
FLOW_VARIANT=${FLOW_VARIANT:-base}
# block_var NAME: the value the block's config.mk gives NAME (with the caller's environment,
# as in the flow run; a bad block variable stops with the config's own error).
block_var() {
  make -s --no-print-directory -f "$BLOCK_CFG" -f "$SIGNOFF_DIR/print_var.mk" "print-$1"
}
TOP=$(block_var DESIGN_NAME) || exit 2
[ -n "$TOP" ] || { echo "BLOCK ERROR: $BLOCK_CFG sets no DESIGN_NAME (the top module)" >&2; exit 2; }
NICK=$(block_var DESIGN_NICKNAME) || exit 2
NICK=${NICK:-$TOP}
[ -d "$1" ] || { echo "no build dir $1" >&2; exit 2; }
WORK=$(cd "$1" && pwd)
RES=$WORK/results/$PLATFORM/$NICK/$FLOW_VARIANT
OUT=${SIGNOFF_OUT:-$WORK/signoff}   # the fault tests write elsewhere
mkdir -p "$OUT"
PDK=${PDK:-sky130A}
: "${PDK_ROOT:?PDK_ROOT not set}"
need() {
  [ -n "$1" ] || { echo "missing: a file $BLOCK_CFG does not name (SDC_FILE?)" >&2; exit 2; }
  [ -f "$1" ] || { echo "missing $1" >&2; exit 2; }
}
LIBERTY=${MINIRAIL_LIB:-$ROOT/char/minirail_tt_025C_1v80.lib}
