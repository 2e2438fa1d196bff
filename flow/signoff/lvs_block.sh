#!/bin/bash
# LVS of the block: Magic extraction of 6_final.gds vs. write_verilog -include_pwr_gnd of
# 6_final.odb, with the cell schematics from cells/<cell>/<cell>.cdl (CELLS, default: every
# cell folder under CDL_DIR that holds one, so a new cell needs no edit here). Netgen exits 0
# even on a mismatch, so the report text decides: the last "Final result" line must be
# "Final result: Circuits match uniquely." and there must be no property errors and no
# "Netlists do not match".
# Usage: flow/signoff/lvs_block.sh <build-dir>   -> <build-dir>/signoff/lvs.rpt
# Env overrides: GDS, ODB, CELLS, CDL_DIR, LVS_VERILOG (use this netlist, skip write_verilog).
# Exit 0 on a clean match, 1 on a mismatch, 2 on a tool error.
set -u
. "$(dirname "$0")/common.sh"
GDS=${GDS:-$RES/6_final.gds}; ODB=${ODB:-$RES/6_final.odb}
need "$GDS"; need "$ODB"
CDL_DIR=${CDL_DIR:-$ROOT/cells}
if [ -z "${CELLS:-}" ]; then
  CELLS=$(for d in "$CDL_DIR"/*/; do c=$(basename "$d"); [ -f "$d$c.cdl" ] && echo "$c"; done)
  [ -n "$CELLS" ] || { echo "LVS ERROR: no cells/<cell>/<cell>.cdl under $CDL_DIR"; exit 2; }
fi
LVS=$OUT/lvs; mkdir -p "$LVS"; cd "$LVS" || exit 2
: >cells.cdl
for c in $CELLS; do need "$CDL_DIR/$c/$c.cdl"; cat "$CDL_DIR/$c/$c.cdl" >>cells.cdl; echo >>cells.cdl; done
# the antenna diode's CDL D line in the form Magic extracts it (signoff/diode_cards.py)
"${PYTHON_EXE:-python3}" "$ROOT/signoff/diode_cards.py" lvs cells.cdl >cells.lvs.cdl && mv cells.lvs.cdl cells.cdl \
  || { echo "LVS ERROR: signoff/diode_cards.py could not read cells.cdl"; exit 2; }
if [ -n "${LVS_VERILOG:-}" ]; then   # test hook: compare against a given netlist instead
  cp "$LVS_VERILOG" "${BLOCK}_lvs.v" || exit 2
else ODB=$ODB OUT_V=$LVS/${BLOCK}_lvs.v openroad -no_init -exit "$SIGNOFF_DIR/lvs_netlist.tcl" >netlist.log 2>&1 \
  && [ -s "${BLOCK}_lvs.v" ] || { echo "LVS ERROR: write_verilog failed (see $LVS/netlist.log)"; exit 2; }
fi
rm -f ./*.ext "${BLOCK}_extracted.spice"
GDS=$GDS CELL=$BLOCK OUT=$LVS/${BLOCK}_extracted.spice \
  magic -dnull -noconsole -rcfile "$PDK_ROOT/$PDK/libs.tech/magic/$PDK.magicrc" \
  "$SIGNOFF_DIR/magic_extract.tcl" </dev/null >extract.log 2>&1
[ -s "${BLOCK}_extracted.spice" ] || { echo "LVS ERROR: extraction failed (see $LVS/extract.log)"; exit 2; }
RPT=$OUT/lvs.rpt; rm -f "$RPT"
LAYOUT=$LVS/${BLOCK}_extracted.spice CDL=$LVS/cells.cdl VERILOG=$LVS/${BLOCK}_lvs.v CELL=$BLOCK \
  SETUP=$PDK_ROOT/$PDK/libs.tech/netgen/${PDK}_setup.tcl REPORT=$RPT \
  netgen -batch source "$SIGNOFF_DIR/netgen_lvs.tcl" </dev/null >netgen.log 2>&1
[ -s "$RPT" ] || { echo "LVS ERROR: no netgen report (see $LVS/netgen.log)"; exit 2; }
FINAL=$(grep '^Final result' "$RPT" | tail -n 1)
echo "LVS ${FINAL:-no Final result line}"
BAD=$(grep -E 'Property errors were found|with property errors|Netlists do not match' "$RPT" | sort -u)
[ -n "$BAD" ] && echo "$BAD" | sed 's/^/LVS /'
[ "$FINAL" = "Final result: Circuits match uniquely." ] && [ -z "$BAD" ] && { echo "LVS_RESULT PASS"; exit 0; }
echo "LVS_RESULT FAIL (see $RPT)"; exit 1
