#!/bin/sh
# LVS of one cell: Magic extraction (extract_lvs.tcl) + netgen against a reference CDL/SPICE subckt.
# Usage: lvs.sh <cell.gds|cell.mag> <cell> <reference.cdl|.spice> <run_dir> [ref_subckt (default: cell)]
# Writes <run_dir>/<cell>.lvs.spice, <cell>.lvs.out and logs; prints "LVS PASS|FAIL ..." (lvs_check.py);
# A reference without devices is judged by lvs_nodev.py. Exit 0 on a unique match, 1 on any mismatch, 2 on a tool error. Kit magicrc/netgen setup are read in place.
set -u
[ $# -ge 4 ] || { echo "usage: $0 <cell.gds|cell.mag> <cell> <ref.cdl> <run_dir> [ref_subckt]" >&2; exit 2; }
IN=$(realpath "$1"); CELL=$2; REF=$(realpath "$3"); RUN=$4; REFCELL=${5:-$2}; PDK=${PDK:-sky130A}
HERE=$(dirname "$(realpath "$0")")
mkdir -p "$RUN" && cd "$RUN" || exit 2
case "$IN" in *.mag) export MAG="$IN" GDS= ;; *) export GDS="$IN" MAG= ;; esac
export CELL OUT="$PWD/$CELL.lvs.spice"
rm -f "$OUT" "$CELL.lvs.out"
magic -dnull -noconsole -rcfile "$PDK_ROOT/$PDK/libs.tech/magic/$PDK.magicrc" "$HERE/extract_lvs.tcl" \
    </dev/null >"$CELL.extract_lvs.log" 2>&1
[ -s "$OUT" ] || { echo "LVS ERROR (no extracted netlist, see $PWD/$CELL.extract_lvs.log)"; exit 2; }
PY=${PYTHON_EXE:-python3}
# the reference's kit diodes in the form Magic extracts them (diode_cards.py); other lines unchanged
"$PY" "$HERE/diode_cards.py" lvs "$REF" >"$CELL.ref.spice" || { echo "LVS ERROR (reference $REF unreadable)"; exit 2; }
# read both as SPICE explicitly (netgen guesses the format from the name and rejects some .cdl files)
cat >"$CELL.netgen.tcl" <<EOT
set f1 [readnet spice {$OUT}]
set f2 [readnet spice {$PWD/$CELL.ref.spice}]
lvs "\$f1 {$CELL}" "\$f2 {$REFCELL}" {$PDK_ROOT/$PDK/libs.tech/netgen/${PDK}_setup.tcl} {$PWD/$CELL.lvs.out}
EOT
netgen -batch source "$CELL.netgen.tcl" </dev/null >"$CELL.netgen.log" 2>&1
[ -s "$CELL.lvs.out" ] || { echo "LVS ERROR (netgen wrote no output, see $PWD/$CELL.netgen.log)"; exit 2; }
# a reference without devices (tap, fill) is "Not checked" by netgen: judge it by pins and shorts instead
"$PY" "$HERE/lvs_nodev.py" "$OUT" "$CELL.extract_lvs.log" "$REF" "$REFCELL"; rc=$?
[ $rc -eq 2 ] || exit $rc
exec "$PY" "$HERE/lvs_check.py" "$PWD/$CELL.lvs.out"
