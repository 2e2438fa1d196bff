#!/bin/bash
# Static timing of the routed block with OpenSTA (the sta binary): 6_final.v with its SPEF
# (6_final.spef from the flow's OpenRCX step; if it is missing, OpenRCX extracts one from
# 6_final.odb into <build-dir>/signoff/sta/), the Liberty (MINIRAIL_LIB, as the flow) and the
# block's SDC (SDC_FILE of the block's config.mk), at the clock period the SDC states.
# Usage: flow/signoff/sta_block.sh <build-dir>   -> <build-dir>/signoff/sta.rpt
# Env overrides: NETLIST, SPEF, SDC. Prints STA_SETUP_SLACK / STA_HOLD_SLACK (ns); with a VDDL island
# (the config's MINIRAIL_ISLAND) also STA_TOP_* (paths from the inputs that reach no island cell) and
# STA_CROSSING_* (paths through the level shifters), reported, not judged apart.
# Exit 0 if both slacks are >= 0, 1 if either is negative, 2 on a tool error or bad input
# (no constrained path, an unconstrained output, a driver without parasitics).
set -u
. "$(dirname "$0")/common.sh"
NETLIST=${NETLIST:-$RES/6_final.v}; need "$NETLIST"
SDC=${SDC:-$(block_var SDC_FILE)} || { echo "STA ERROR: no SDC_FILE in the block config"; exit 2; }
need "$SDC"; need "$LIBERTY"
mkdir -p "$OUT/sta"
if [ -z "${SPEF:-}" ]; then
  SPEF=$RES/6_final.spef
  if [ ! -s "$SPEF" ]; then
    need "$RES/6_final.odb"
    SPEF=$OUT/sta/$TOP.spef; rm -f "$SPEF"
    echo "STA_SPEF $RES/6_final.spef missing: OpenRCX extraction into $SPEF"
    ODB=$RES/6_final.odb SPEF_OUT=$SPEF RCX_RULES=${RCX_RULES:-$FLOW_HOME/platforms/sky130hs/rcx_patterns.rules} \
      openroad -no_init -exit "$SIGNOFF_DIR/rcx_block.tcl" >"$OUT/sta/rcx.log" 2>&1
    [ -s "$SPEF" ] || { echo "STA ERROR: OpenRCX wrote no SPEF (see $OUT/sta/rcx.log)"; exit 2; }
  fi
fi
need "$SPEF"
RPT=$OUT/sta.rpt
# a block with a VDDL island also gets the top's own paths and the crossings apart
ISLAND=$(block_var MINIRAIL_ISLAND) || exit 2
SHIFTERS=$(awk '/^ *cell *\(/ {c=$0; gsub(/.*\( *"?|"? *\).*/, "", c)} /is_level_shifter *: *true/ {print c}' "$LIBERTY")
LIBERTY=$LIBERTY NETLIST=$NETLIST SPEF=$SPEF SDC=$SDC BLOCK=$TOP ISLAND=$ISLAND SHIFTERS=$SHIFTERS \
  sta -no_init -no_splash -exit "$SIGNOFF_DIR/sta_block.tcl" </dev/null >"$RPT" 2>&1
val() { sed -n "s/^$1 \\(.*\\)\$/\\1/p" "$RPT" | tail -n 1; }
SETUP=$(val STA_SETUP_SLACK); HOLD=$(val STA_HOLD_SLACK)
[ -n "$SETUP" ] && [ -n "$HOLD" ] || { echo "STA ERROR: no slack (see $RPT)"; exit 2; }
grep -E '^STA_(CLOCK|UNANNOTATED|UNCONSTRAINED|ENDPOINTS|SETUP_TNS|TOP_|CROSSING_)' "$RPT"
echo "STA_SETUP_SLACK $SETUP"; echo "STA_HOLD_SLACK $HOLD"
python3 - "$SETUP" "$HOLD" "$(val STA_UNANNOTATED | cut -d' ' -f1)" "$(val STA_UNCONSTRAINED)" "$(val STA_ENDPOINTS)" <<'PY'
import sys
setup, hold, unann, uncon, ends = sys.argv[1:]
try:
    setup, hold, unann, uncon, ends = float(setup), float(hold), int(unann), int(uncon), int(ends)
except ValueError:
    print("STA ERROR: unreadable figures in the report"); sys.exit(2)
if uncon:
    print(f"STA ERROR: {uncon} unconstrained endpoints (an output without an output delay?)"); sys.exit(2)
if ends == 0 or abs(setup) > 1e20 or abs(hold) > 1e20:
    print("STA ERROR: no constrained path (does the SDC define a clock and IO delays?)"); sys.exit(2)
if unann:
    print(f"STA ERROR: {unann} drivers without parasitics (SPEF of another netlist?)"); sys.exit(2)
ok = setup >= 0 and hold >= 0
print(f"STA_RESULT {'PASS' if ok else 'FAIL'} (setup {setup:+.4f} ns, hold {hold:+.4f} ns; limit 0)")
sys.exit(0 if ok else 1)
PY
