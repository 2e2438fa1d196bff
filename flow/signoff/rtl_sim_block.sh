#!/bin/bash
# The routed netlist (6_final.v) against the block's RTL in Icarus (flow/signoff/rtl_sim.py):
# VECTORS random input vectors (default 2000, SEED 1), each held for the SDC's clock period,
# every output compared. Cell models: char/minirail.v (MODELS overrides; EXTRA_MODELS adds
# files). The RTL files and defines are the block config's VERILOG_FILES / VERILOG_DEFINES;
# tap and fill instances (the platform's REMOVE_CELLS_FOR_LEC) are dropped from the netlist.
# Usage: flow/signoff/rtl_sim_block.sh <build-dir>   -> <build-dir>/signoff/rtl_sim/
# Env overrides: NETLIST, SDC, VECTORS, SEED; RTL_SIM_VCD dumps the netlist's signals there. Prints RTL_SIM vectors N mismatches M.
# Exit 0 if every vector matches, 1 on a mismatch, 2 on bad input or a tool error.
set -u
. "$(dirname "$0")/common.sh"
NETLIST=${NETLIST:-$RES/6_final.v}; need "$NETLIST"
SDC=${SDC:-$(block_var SDC_FILE)}; need "$SDC"
RTL=$(block_var VERILOG_FILES) && [ -n "$RTL" ] || { echo "RTL_SIM ERROR: no VERILOG_FILES in the block config"; exit 2; }
DEFS=$(block_var VERILOG_DEFINES) || exit 2
DROP=$(block_var REMOVE_CELLS_FOR_LEC) || exit 2
MODELS=${MODELS:-$ROOT/char/minirail.v} EXTRA_MODELS=${EXTRA_MODELS:-}
# the wait per vector: the clock period the SDC states (ns -> ps)
WAIT=$(python3 - "$SDC" <<'PY'
import re, sys
m = re.findall(r"^\s*create_clock\b[^\n]*?-period\s+([0-9.]+)", open(sys.argv[1]).read(), re.M)
print(round(float(m[0]) * 1000) if len(m) == 1 else "")
PY
)
[ -n "$WAIT" ] || { echo "RTL_SIM ERROR: no single create_clock -period in $SDC"; exit 2; }
ARGS=(--netlist "$NETLIST" --top "$TOP" --wait-ps "$WAIT" --work "$OUT/rtl_sim"
      --vectors "${VECTORS:-2000}" --seed "${SEED:-1}")
[ -n "${RTL_SIM_VCD:-}" ] && ARGS+=(--vcd "$RTL_SIM_VCD")
for f in $RTL; do ARGS+=(--rtl "$f"); done
for m in $MODELS $EXTRA_MODELS; do ARGS+=(--models "$m"); done
for d in $DEFS; do [ "$d" = -D ] || ARGS+=(--define "${d#-D}"); done
for c in $DROP; do ARGS+=(--drop "$c"); done
rm -rf "$OUT/rtl_sim"
python3 "$SIGNOFF_DIR/rtl_sim.py" "${ARGS[@]}"
