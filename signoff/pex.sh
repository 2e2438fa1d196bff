#!/bin/sh
# C-only post-layout netlist of one cell (Magic, extract_pex.tcl) for the ngspice bench.
# Usage: pex.sh <cell.gds|cell.mag> <cell> <run_dir> [ref.cdl]   -- with ref.cdl the .subckt port order is made the
# same as the CDL's subckt <cell>, so a bench can instantiate either netlist with one pin order.
# Writes <run_dir>/<cell>.pex.spice and <cell>.pex.spice.ports; prints "PEX <file> ports: <order> caps: <n>"; exit 1 on a miss.
set -u
[ $# -ge 3 ] || { echo "usage: $0 <cell.gds|cell.mag> <cell> <run_dir> [ref.cdl]" >&2; exit 2; }
IN=$(realpath "$1"); CELL=$2; RUN=$3; PDK=${PDK:-sky130A}
HERE=$(dirname "$(realpath "$0")")
PORTS=
if [ $# -ge 4 ]; then   # ports of ".subckt <cell> ..." in the CDL (with + continuation lines)
    PORTS=$(awk -v c="$CELL" 'tolower($1)==".subckt" && $2==c {on=1; for(i=3;i<=NF;i++) if ($i !~ /=/) printf "%s ", $i; next}
        on && /^\+/ {sub(/^\+/,""); for(i=1;i<=NF;i++) if ($i !~ /=/) printf "%s ", $i; next} on {exit}' "$4")
    [ -n "$PORTS" ] || { echo "PEX FAIL: no .subckt $CELL in $4"; exit 1; }
fi
mkdir -p "$RUN" && cd "$RUN" || exit 2
case "$IN" in *.mag) export MAG="$IN" GDS= ;; *) export GDS="$IN" MAG= ;; esac
PORTS=$(echo $PORTS)   # trim
export CELL PORTS OUT="$PWD/$CELL.pex.spice"
rm -f "$OUT" "$OUT.ports"
magic -dnull -noconsole -rcfile "$PDK_ROOT/$PDK/libs.tech/magic/$PDK.magicrc" "$HERE/extract_pex.tcl" \
    </dev/null >"$CELL.pex.log" 2>&1
if [ ! -s "$OUT.ports" ]; then
    echo "PEX FAIL: $(grep -m1 '^ERROR' "$CELL.pex.log" || echo "see $PWD/$CELL.pex.log")"; exit 1
fi
echo "PEX $OUT ports: $(cat "$OUT.ports") caps: $(grep -c '^C' "$OUT")"
