#!/bin/bash
# Sign-off of a routed block from flow/run_block.sh:
#   route DRC = 0, tap spacing, Magic drc(full) = 0, KLayout kit deck (feol/beol/offgrid) = 0,
#   Netgen LVS (Magic extraction vs. write_verilog -include_pwr_gnd + cells/<cell>/<cell>.cdl),
#   OpenSTA with the SPEF (worst setup and hold slack >= 0), the routed netlist against the RTL
#   in Icarus (random vectors), the SDC against the block's spec.md; with a VDDL island, the supplies.
# Usage: flow/signoff_block.sh <build-dir>   (BLOCK: a name under flow/blocks/, default alu8, or the path
#        of any block folder with config.mk, constraint.sdc and spec.md, as for flow/run_block.sh)
# Reports in <build-dir>/signoff/. Exit 0 only if every check passes, 2 if the folder lacks its SDC or spec.md.
set -u
[ $# -eq 1 ] || { sed -n '2,9p' "$0"; exit 2; }
S=$(cd "$(dirname "$0")/signoff" && pwd)
. "$S/../block_dir.sh"   # BLOCK -> BLOCK_DIR, BLOCK_CFG (exit 2 if either is missing)
FAIL=0; SUMMARY=""
CHECKS="route_drc check_taps magic_drc_block klayout_drc_block lvs_block sta_block rtl_sim_block sdc_spec_block"
# a block with a VDDL island: its supplies too (the extracted simulation, xsim_block.sh, runs apart: minutes)
ISLAND=$(make -s --no-print-directory -f "$BLOCK_CFG" -f "$S/print_var.mk" print-MINIRAIL_ISLAND) || exit 2
[ -n "$ISLAND" ] && CHECKS="$CHECKS supply_block"
# what the block folder must hold besides config.mk (README "From your RTL to a signed-off block")
SDC=$(make -s --no-print-directory -f "$BLOCK_CFG" -f "$S/print_var.mk" print-SDC_FILE) || exit 2
[ -n "$SDC" ] && [ -f "$SDC" ] || { echo "SIGNOFF ERROR: no SDC ${SDC:-(SDC_FILE unset)} (SDC_FILE of $BLOCK_CFG)"; exit 2; }
[ -f "$BLOCK_DIR/spec.md" ] || {
  echo "SIGNOFF ERROR: $BLOCK_DIR has no spec.md (the constraints the SDC must state; flow/new_block.sh writes one)"; exit 2; }
for chk in $CHECKS; do
  echo "== $chk"
  T0=$(date +%s)
  "$S/$chk.sh" "$1"; RC=$?
  T=$(( $(date +%s) - T0 ))
  [ $RC -eq 0 ] && R=PASS || { R="FAIL(rc=$RC)"; FAIL=1; }
  SUMMARY="$SUMMARY$(printf '%-18s %-10s %3ss' "$chk" "$R" "$T")\n"
done
printf "\n== signoff summary (%s)\n$SUMMARY" "$BLOCK_DIR"
[ $FAIL -eq 0 ] && echo "SIGNOFF PASS" || echo "SIGNOFF FAIL"
exit $FAIL
