#!/bin/sh
# Magic's own view of a cell: loads the generator's .mag and writes GDS with Magic's writer,
# so the .mag is signed off through Magic (its derived implants, npc, hvtp and contacts).
# Usage: mag_to_gds.sh <cell.mag> <cell> <out.gds>
set -eu
[ $# -eq 3 ] || { echo "usage: $0 <cell.mag> <cell> <out.gds>" >&2; exit 2; }
MAG=$(realpath "$1"); CELL=$2; OUT=$(realpath "$3")
cd "$(dirname "$OUT")"
cat > "$CELL.mag2gds.tcl" <<EOT
addpath [file dirname {$MAG}]
load {$MAG} -silent
select top cell
gds write {$OUT}
quit -noprompt
EOT
magic -dnull -noconsole -rcfile "$PDK_ROOT/${PDK:-sky130A}/libs.tech/magic/${PDK:-sky130A}.magicrc" "$CELL.mag2gds.tcl" </dev/null > "$CELL.mag2gds.log" 2>&1
[ -s "$OUT" ] || { echo "MAG2GDS ERROR (see $PWD/$CELL.mag2gds.log)"; exit 2; }
echo "MAG2GDS $OUT"
