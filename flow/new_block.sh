#!/bin/bash
# A new block folder for the minirail flow, from the user's own RTL: writes config.mk, constraint.sdc
# and a spec.md whose constraint table states the SDC's values (flow/signoff/sdc_spec.py reads it).
# Usage: flow/new_block.sh <block-folder> <top-module> <rtl.v> [<rtl.v> ...] [options]
#   --period NS      the virtual clock's period (default 10); the library has no flip-flop, so the
#                    block must be combinational and the clock only budgets input -> output paths
#   --io-delay NS    input and output delay outside the block (default 0.2)
#   --load FF        load on every output (default 10)
#   --core SxR       core size in sites (0.46 um) x rows (2.38 um) (default 52x10, the least the
#                    power grid's met4/met5 straps fit in); the die adds 22 sites and 4 rows each side
#   --force          overwrite config.mk, constraint.sdc or spec.md already there
# Then: BLOCK=<block-folder> flow/run_block.sh <build-dir>; BLOCK=<block-folder> flow/signoff_block.sh <build-dir>
# Exit 2 naming the file on bad input: an unreadable RTL, no such top module, a register or latch in it.
set -u -o pipefail
usage() { sed -n '2,14p' "$0" >&2; exit 2; }
die() { echo "NEW_BLOCK ERROR: $*" >&2; exit 2; }
HERE=$(cd "$(dirname "$0")" && pwd)
PERIOD=10 IODELAY=0.2 LOAD=10 CORE=52x10 FORCE=0 POS=()
while [ $# -gt 0 ]; do
  case $1 in
    --period) PERIOD=${2:-}; shift 2 || usage ;;
    --io-delay) IODELAY=${2:-}; shift 2 || usage ;;
    --load) LOAD=${2:-}; shift 2 || usage ;;
    --core) CORE=${2:-}; shift 2 || usage ;;
    --force) FORCE=1; shift ;;
    -h | --help) sed -n '2,14p' "$0"; exit 0 ;;
    -*) die "unknown option $1" ;;
    *) POS+=("$1"); shift ;;
  esac
done
[ ${#POS[@]} -ge 3 ] || usage
DIR=${POS[0]} TOP=${POS[1]} RTL=("${POS[@]:2}")
num() { [[ $2 =~ ^[0-9]*\.?[0-9]+$ ]] && python3 -c "import sys; sys.exit(0 if float('$2') > 0 else 1)" \
  || die "$1 $2: want a positive number"; }
num --period "$PERIOD"; num --io-delay "$IODELAY"; num --load "$LOAD"
[[ $CORE =~ ^([0-9]+)x([0-9]+)$ ]] || die "--core $CORE: want <sites>x<rows>, e.g. 52x10"
SITES=${BASH_REMATCH[1]} ROWS=${BASH_REMATCH[2]}
# pdn_grid.tcl's straps: offset 7.14 um plus a VPWR and a VGND strap pair 15.88 um wide (PDN-0185 below that)
[ "$SITES" -ge 51 ] && [ "$ROWS" -ge 10 ] || die "--core $CORE: at least 51 sites x 10 rows (23.0 um each way) for the power grid's straps"
python3 -c "import sys; sys.exit(0 if 2 * float('$IODELAY') < float('$PERIOD') else 1)" \
  || die "--io-delay $IODELAY twice is not below --period $PERIOD: no time is left for the block"
[[ $TOP =~ ^[A-Za-z_][A-Za-z0-9_]*$ ]] || die "top module $TOP: not a Verilog name"
ABS=()
for f in "${RTL[@]}"; do
  [ -f "$f" ] || die "no RTL file $f"
  ABS+=("$(cd "$(dirname "$f")" && pwd)/$(basename "$f")")
done
if [ $FORCE -eq 0 ]; then
  for f in config.mk constraint.sdc spec.md; do
    [ -e "$DIR/$f" ] && die "$DIR/$f exists (--force overwrites it)"
  done
fi
# Yosys reads the RTL: the top's ports, and no register or latch (the library has none yet)
JSON=$(mktemp) && trap 'rm -f "$JSON"' EXIT
LOG=$(yosys -q -p "read_verilog -sv ${ABS[*]}; hierarchy -check -top $TOP; proc; flatten; write_json $JSON" 2>&1) \
  || die "yosys could not read $TOP from ${RTL[*]}: $(echo "$LOG" | grep -m1 -iE 'error' || echo "$LOG" | tail -n 1)"
PORTLIST=$(python3 - "$JSON" "$TOP" "${RTL[@]}" <<'PY'
import json, re, sys
mod = json.load(open(sys.argv[1]))["modules"][sys.argv[2]]
regs = [c for c in mod["cells"].values() if re.search(r"(dff|dlatch|sr|mem)", c["type"], re.I)]
if regs:   # Yosys' src attribute: file:line.col-line.col
    m = re.match(r"(.*?:\d+)", regs[0].get("attributes", {}).get("src", ""))
    src = m.group(1) if m else " ".join(sys.argv[3:])
    sys.exit(f"NEW_BLOCK ERROR: {src}: {sys.argv[2]} holds registers or latches ({' '.join(sorted({c['type'] for c in regs}))}): "
             "the library has no flip-flop or latch yet, so a registered design does not map (README.md)")
for name, p in mod["ports"].items():
    w = len(p["bits"])
    d = {"input": "in", "output": "out"}.get(p["direction"], p["direction"])
    print(f"| {name}{f'[{w - 1}:0]' if w > 1 else ''} | {d} | (what it carries) |")
PY
) || exit 2   # the message is on stderr already
mkdir -p "$DIR" || die "cannot make the block folder $DIR"
DIR=$(cd "$DIR" && pwd)
# RTL inside the folder is named from it (the folder can move); RTL elsewhere by its absolute path
FILES=""
for f in "${ABS[@]}"; do
  case $f in "$DIR"/*) FILES="$FILES \$(MINIRAIL_BLOCK_DIR)/${f#"$DIR"/}" ;; *) FILES="$FILES $f" ;; esac
done
# die and core on the site (0.46 um) and row (2.38 um) grid, 22 sites and 4 rows of margin
AREAS=$(python3 -c "
s, r = $SITES, $ROWS
x0, y0 = 22 * 0.46, 4 * 2.38
f = lambda *v: ' '.join(f'{x:.2f}'.rstrip('0').rstrip('.') for x in v)
print(f(0, 0, 2 * x0 + s * 0.46, 2 * y0 + r * 2.38))
print(f(x0, y0, x0 + s * 0.46, y0 + r * 2.38))")
DIE_AREA=$(sed -n 1p <<<"$AREAS") CORE_AREA=$(sed -n 2p <<<"$AREAS")
LOAD_PF=$(python3 -c "print(f'{$LOAD / 1000:g}')")
cat >"$DIR/config.mk" <<EOF
# $TOP: written by flow/new_block.sh. BLOCK=$DIR flow/run_block.sh <build-dir>
MINIRAIL_BLOCK_DIR := \$(abspath \$(dir \$(lastword \$(MAKEFILE_LIST))))
export DESIGN_NAME = $TOP
export DESIGN_NICKNAME = $TOP
export PLATFORM = minirail
# flow/run_block.sh sets PLATFORM_DIR; this default lets ORFS read the block without it
export PLATFORM_DIR ?= $HERE/platform/minirail
export VERILOG_FILES =$FILES
export SDC_FILE = \$(MINIRAIL_BLOCK_DIR)/constraint.sdc
# die and core on the site (0.46 um) and row (2.38 um) grid: core $SITES sites x $ROWS rows
export DIE_AREA  = $DIE_AREA
export CORE_AREA = $CORE_AREA
# everything else is the platform's default (flow/platform/minirail/config.mk): ABC_AREA, PLACE_DENSITY, ...
EOF
cat >"$DIR/constraint.sdc" <<EOF
# $TOP: written by flow/new_block.sh. spec.md states every value below; flow/signoff/sdc_spec_block.sh
# fails while the two differ. No registers: a virtual clock budgets every input -> output path.
create_clock -name vclk -period $PERIOD
set_input_delay  $IODELAY -clock vclk [all_inputs]
set_output_delay $IODELAY -clock vclk [all_outputs]
set_driving_cell -lib_cell minirail__inv_1 -pin Y [all_inputs]
set_load $LOAD_PF [all_outputs]
EOF
cat >"$DIR/spec.md" <<EOF
# $TOP: block specification

(What $TOP does, in a sentence or two.)

| port | dir | function |
|---|---|---|
$PORTLIST

## Constraints

\`constraint.sdc\` states these values, and flow/signoff/sdc_spec_block.sh fails while the two differ,
port by port as OpenSTA reads the SDC. Ports: \`all inputs\`, \`all outputs\`, or names in which \`*\`
matches any characters (\`y[*]\`); every input needs an input delay and a driving cell, every output an
output delay and a load, each from exactly one row. Values carry their unit (ns or ps, fF or pF).

| constraint | ports | value |
|---|---|---|
| clock period | vclk (virtual, no clock net) | $PERIOD ns |
| input delay | all inputs | $IODELAY ns |
| output delay | all outputs | $IODELAY ns |
| driving cell | all inputs | minirail__inv_1 Y |
| load | all outputs | $LOAD fF |

Timing: the worst setup and hold slack of the routed block (OpenSTA, 6_final.v with the OpenRCX SPEF,
this SDC) must be >= 0. Function: the routed netlist equals the RTL on 2000 random vectors (seed 1),
each held for one clock period.
EOF
echo "NEW_BLOCK $DIR: config.mk, constraint.sdc, spec.md for $TOP (RTL files: ${#RTL[@]}, core $SITES x $ROWS, clock $PERIOD ns)"
