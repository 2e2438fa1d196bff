#!/bin/bash
# The supplies of a routed block with a VDDL island (supply_check.tcl): island cells' power pins on
# the island net, the top's on VPWR, every shifter's VDDL pin on the island net, island outputs into
# the top only through shifters. Usage: flow/signoff/supply_block.sh <build-dir>  (BLOCK: name or folder)
# The island net is the block config's MINIRAIL_ISLAND_NET. Env overrides: ODB.
# Exit 0 pass, 1 a supply fault, 2 bad input (no island, no such net) or a tool error.
set -u
. "$(dirname "$0")/common.sh"
NET=$(block_var MINIRAIL_ISLAND_NET) || exit 2
[ -n "$NET" ] || { echo "SUPPLY_ERROR block $BLOCK_DIR has no MINIRAIL_ISLAND_NET (no island)"; exit 2; }
ODB=${ODB:-$RES/6_final.odb}; need "$ODB"
ODB=$ODB ISLAND_NET=$NET openroad -no_init -exit "$SIGNOFF_DIR/supply_check.tcl" >"$OUT/supply.rpt" 2>&1
RC=$?
grep '^SUPPLY' "$OUT/supply.rpt" | head -40
grep -q '^SUPPLY_RESULT' "$OUT/supply.rpt" || { echo "SUPPLY_ERROR no result (see $OUT/supply.rpt)"; exit 2; }
exit $RC
