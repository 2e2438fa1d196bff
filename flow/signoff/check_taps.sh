#!/bin/bash
# Tap spacing of the placed block: every non-tap, non-filler cell must be within LIMIT um
# (default 13.8 = template tap_pitch_max / 2) of a minirail__tap_1 in its own row
# (measured cell outline to tap outline). Usage: flow/signoff/check_taps.sh <build-dir>
set -u
. "$(dirname "$0")/common.sh"
ODB=${ODB:-$RES/6_final.odb}; need "$ODB"
ODB=$ODB TAP_CELL=${TAP_CELL:-minirail__tap_1} LIMIT=${LIMIT:-13.8} VERBOSE=1 \
  openroad -no_init -exit "$SIGNOFF_DIR/tap_distance.tcl" >"$OUT/taps.rpt" 2>&1
RC=$?
grep '^TAP_' "$OUT/taps.rpt" || { echo "TAP_CHECK ERROR (see $OUT/taps.rpt)"; exit 2; }
exit $RC
