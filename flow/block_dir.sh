# Sourced by flow/run_block.sh, flow/signoff_block.sh and flow/signoff/common.sh: which block folder
# BLOCK names. BLOCK is a name under flow/blocks/ (alu8) or the path of any block folder (anything with
# a /: ./adder4, ~/blocks/adder4); default $DEFAULT_BLOCK, else alu8. Sets BLOCK_DIR (absolute) and
# BLOCK_CFG (its config.mk) and exports PLATFORM_DIR (this repository's platform unless set), so a
# config.mk outside the repository need not say where the platform is. Exits 2 naming what is missing.
MINIRAIL_FLOW_DIR=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
BLOCK=${BLOCK:-${DEFAULT_BLOCK:-alu8}}
case $BLOCK in
  */* | . | ..) BLOCK_DIR=$BLOCK ;;
  *) BLOCK_DIR=$MINIRAIL_FLOW_DIR/blocks/$BLOCK ;;
esac
[ -d "$BLOCK_DIR" ] || {
  echo "BLOCK ERROR: no block folder $BLOCK_DIR (BLOCK=$BLOCK: a name under flow/blocks/, or a folder path with a /)" >&2
  exit 2; }
BLOCK_DIR=$(cd "$BLOCK_DIR" && pwd)
BLOCK_CFG=$BLOCK_DIR/config.mk
[ -f "$BLOCK_CFG" ] || {
  echo "BLOCK ERROR: $BLOCK_DIR has no config.mk (the block's ORFS config; flow/new_block.sh writes one)" >&2
  exit 2; }
export PLATFORM_DIR=${PLATFORM_DIR:-$MINIRAIL_FLOW_DIR/platform/minirail}
