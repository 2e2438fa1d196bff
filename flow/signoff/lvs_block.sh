#!/bin/bash
# LVS of the block: Magic extraction of 6_final.gds vs. write_verilog -include_pwr_gnd of
# 6_final.odb, with the cell schematics from the library netlist build/lib/minirail.cdl (`make
# library`; MINIRAIL_CDL overrides). Every cell the netlist instantiates must have its subckt
# there (a missing one is an error: netgen would take the cell as a black box). Netgen exits 0
# even on a mismatch, so the report text decides: the last "Final result" line must be
# "Final result: Circuits match uniquely." and there must be no property errors and no
# "Netlists do not match".
# Usage: flow/signoff/lvs_block.sh <build-dir>   -> <build-dir>/signoff/lvs.rpt
# Env overrides: GDS, ODB, MINIRAIL_CDL, LVS_VERILOG (use this netlist, skip write_verilog).
# Exit 0 on a clean match, 1 on a mismatch, 2 on a tool error or bad input.
set -u
. "$(dirname "$0")/common.sh"
GDS=${GDS:-$RES/6_final.gds}; ODB=${ODB:-$RES/6_final.odb}
need "$GDS"; need "$ODB"
CDL=${MINIRAIL_CDL:-$ROOT/build/lib/minirail.cdl}
[ -f "$CDL" ] || { echo "LVS ERROR: no library netlist $CDL (make library writes it; MINIRAIL_CDL overrides)"; exit 2; }
CDL=$(cd "$(dirname "$CDL")" && pwd)/$(basename "$CDL")
echo "LVS_CDL $CDL"
LVS=$OUT/lvs; mkdir -p "$LVS"; cd "$LVS" || exit 2
# the antenna diode's CDL D line in the form Magic extracts it (signoff/diode_cards.py)
"${PYTHON_EXE:-python3}" "$ROOT/signoff/diode_cards.py" lvs "$CDL" >cells.cdl \
  || { echo "LVS ERROR: signoff/diode_cards.py could not read $CDL"; exit 2; }
if [ -n "${LVS_VERILOG:-}" ]; then   # test hook: compare against a given netlist instead
  cp "$LVS_VERILOG" "${TOP}_lvs.v" || exit 2
else ODB=$ODB OUT_V=$LVS/${TOP}_lvs.v openroad -no_init -exit "$SIGNOFF_DIR/lvs_netlist.tcl" >netlist.log 2>&1 \
  && [ -s "${TOP}_lvs.v" ] || { echo "LVS ERROR: write_verilog failed (see $LVS/netlist.log)"; exit 2; }
fi
# every cell master of the netlist needs its subckt in the library netlist
MISSING=$(comm -23 <(sed -n 's/^ *\(minirail__[A-Za-z0-9_]*\) .*/\1/p' "${TOP}_lvs.v" | sort -u) \
                   <(awk 'tolower($1) == ".subckt" {print $2}' "$CDL" | sort -u))
[ -z "$MISSING" ] || { echo "LVS ERROR: $CDL has no subckt for $(echo $MISSING) (the netlist uses them)"; exit 2; }
rm -f ./*.ext "${TOP}_extracted.spice"
GDS=$GDS CELL=$TOP OUT=$LVS/${TOP}_extracted.spice \
  magic -dnull -noconsole -rcfile "$PDK_ROOT/$PDK/libs.tech/magic/$PDK.magicrc" \
  "$SIGNOFF_DIR/magic_extract.tcl" </dev/null >extract.log 2>&1
[ -s "${TOP}_extracted.spice" ] || { echo "LVS ERROR: extraction failed (see $LVS/extract.log)"; exit 2; }
RPT=$OUT/lvs.rpt; rm -f "$RPT"
LAYOUT=$LVS/${TOP}_extracted.spice CDL=$LVS/cells.cdl VERILOG=$LVS/${TOP}_lvs.v CELL=$TOP \
  SETUP=$PDK_ROOT/$PDK/libs.tech/netgen/${PDK}_setup.tcl REPORT=$RPT \
  netgen -batch source "$SIGNOFF_DIR/netgen_lvs.tcl" </dev/null >netgen.log 2>&1
[ -s "$RPT" ] || { echo "LVS ERROR: no netgen report (see $LVS/netgen.log)"; exit 2; }
FINAL=$(grep '^Final result' "$RPT" | tail -n 1)
echo "LVS ${FINAL:-no Final result line}"
BAD=$(grep -E 'Property errors were found|with property errors|Netlists do not match' "$RPT" | sort -u)
[ -n "$BAD" ] && echo "$BAD" | sed 's/^/LVS /'
[ "$FINAL" = "Final result: Circuits match uniquely." ] && [ -z "$BAD" ] && { echo "LVS_RESULT PASS"; exit 0; }
echo "LVS_RESULT FAIL (see $RPT)"; exit 1
