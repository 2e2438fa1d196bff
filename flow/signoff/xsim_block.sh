#!/bin/bash
# Works after extraction: the routed block's GDS extracted by Magic WITH capacitance (xsim_extract.tcl) and
# simulated in ngspice at tt, 25 C (xsim_block.py): input vectors at VDDL = 1.2 V and at the level shifter's
# stated lowest VDDL against the RTL in Icarus, the shifters' crossing delays, then the isolation enable at 0,
# VDDL ramped to 0 and floating: the clamped outputs must hold and VPWR must draw no crowbar current.
# Usage: flow/signoff/xsim_block.sh <build-dir> [--write-spec]   (BLOCK: a name under flow/blocks/ or a block folder, default lv_island)
#        -> <build-dir>/signoff/xsim/ (SIGNOFF_OUT overrides <build-dir>/signoff)
# Env overrides: GDS, DEF, NETLIST (the routed Verilog), MINIRAIL_LEF, MODELS, XSIM_JOBS (ngspice runs at a time,
# default 2, at most 2). --write-spec also writes the xsim section of the block folder's spec.md.
# Prints XSIM_* lines and XSIM_RESULT; exit 0 pass, 1 a miss, 2 bad input or a tool error.
set -u
DEFAULT_BLOCK=lv_island   # BLOCK unset: lv_island (flow/block_dir.sh)
. "$(dirname "$0")/common.sh"
GDS=${GDS:-$RES/6_final.gds}; need "$GDS"; GDS=$(realpath "$GDS")
DEF=${DEF:-$RES/6_final.def}; need "$DEF"
NETLIST=${NETLIST:-$RES/6_final.v}; need "$NETLIST"
LEF=${MINIRAIL_LEF:-$ROOT/build/lib/minirail.lef}; need "$LEF"
SPEC=$BLOCK_DIR/spec.md; need "$SPEC"
need "$LIBERTY"
SDC=$(block_var SDC_FILE) && [ -n "$SDC" ] || { echo "XSIM ERROR: no SDC_FILE in the block config"; exit 2; }
RTL=$(block_var VERILOG_FILES) && [ -n "$RTL" ] || { echo "XSIM ERROR: no VERILOG_FILES in the block config"; exit 2; }
DEFS=$(block_var VERILOG_DEFINES) || exit 2
ISLAND=$(block_var MINIRAIL_ISLAND_NET) && [ -n "$ISLAND" ] \
  || { echo "XSIM ERROR: $BLOCK_CFG sets no MINIRAIL_ISLAND_NET (a block without a VDDL island)"; exit 2; }
MODELS=${MODELS:-$ROOT/char/minirail.v}
WRITE=()
for x in "${@:2}"; do
  case "$x" in --write-spec) WRITE=(--write-spec) ;; *) echo "XSIM ERROR: unknown option $x"; exit 2 ;; esac
done
XS=$OUT/xsim; rm -rf "$XS"; mkdir -p "$XS/ext" || exit 2
T0=$(date +%s)
( cd "$XS/ext" && GDS=$GDS CELL=$TOP OUT=$XS/ext/$TOP.spice \
  magic -dnull -noconsole -rcfile "$PDK_ROOT/$PDK/libs.tech/magic/$PDK.magicrc" "$SIGNOFF_DIR/xsim_extract.tcl" \
  </dev/null >extract.log 2>&1 )
if [ ! -s "$XS/ext/$TOP.spice" ] || ! grep -q '^XSIM_EXTRACT done' "$XS/ext/extract.log"; then
  WHY=$(grep -m1 -E 'ERROR|rror' "$XS/ext/extract.log" || echo "see $XS/ext/extract.log")
  echo "XSIM ERROR: extraction of $GDS failed: $WHY"
  exit 2
fi
T1=$(date +%s)
echo "XSIM_EXTRACT $XS/ext/$TOP.spice: $(grep -c '^C' "$XS/ext/$TOP.spice") capacitors ($((T1 - T0)) s)"
ARGS=(--netlist "$XS/ext/$TOP.spice" --ext-dir "$XS/ext" --def "$DEF" --lef "$LEF" --verilog "$NETLIST"
      --sdc "$SDC" --liberty "$LIBERTY" --spec "$SPEC" --top "$TOP" --island-net "$ISLAND" --work "$XS"
      --jobs "${XSIM_JOBS:-2}" --extract-seconds $((T1 - T0)))
for f in $RTL; do ARGS+=(--rtl "$f"); done
for m in $MODELS; do ARGS+=(--models "$m"); done
for d in $DEFS; do [ "$d" = -D ] || ARGS+=(--define "${d#-D}"); done
python3 "$SIGNOFF_DIR/xsim_block.py" "${ARGS[@]}" "${WRITE[@]}"
