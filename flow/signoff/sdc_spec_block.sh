#!/bin/bash
# The block's SDC (SDC_FILE of its config.mk) against the block folder's spec.md: clock period,
# input and output delays, driving cell and loads, port by port as OpenSTA reads the SDC
# (sdc_dump.tcl on the routed netlist, then sdc_spec.py).
# Usage: flow/signoff/sdc_spec_block.sh <build-dir>   -> <build-dir>/signoff/sdc_spec.txt
# Env overrides: SDC, SPEC, NETLIST. Exit 0 if they agree, 1 if not, 2 on a tool error or an
# unreadable spec.
set -u
. "$(dirname "$0")/common.sh"
NETLIST=${NETLIST:-$RES/6_final.v}; need "$NETLIST"
SDC=${SDC:-$(block_var SDC_FILE)}; need "$SDC"
SPEC=${SPEC:-$BLOCK_DIR/spec.md}; need "$SPEC"; need "$LIBERTY"
DUMP=$OUT/sdc_spec.txt; rm -f "$DUMP"
LIBERTY=$LIBERTY NETLIST=$NETLIST BLOCK=$TOP SDC=$SDC DUMP=$DUMP \
  sta -no_init -no_splash -exit "$SIGNOFF_DIR/sdc_dump.tcl" </dev/null >"$OUT/sdc_spec.log" 2>&1
[ -s "$DUMP" ] || { echo "SDC_SPEC ERROR: OpenSTA did not read the SDC (see $OUT/sdc_spec.log)"; exit 2; }
python3 "$SIGNOFF_DIR/sdc_spec.py" "$SPEC" "$DUMP"
