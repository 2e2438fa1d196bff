#!/bin/bash
# KLayout kit-deck DRC (sky130A_mr.drc, feol+beol+offgrid) of the block's final GDS.
# Pin shapes are first copied from xx/16 to xx/20 (pins_to_drawing.py) into
# <build-dir>/signoff/<block>_pins_drawn.gds. 0 items required.
# Usage: flow/signoff/klayout_drc_block.sh <build-dir>   (THREADS, default 2)
# Prints per-rule counts and KLAYOUT_DRC_COUNT <n>; exit 1 if n>0, 2 on a tool error.
set -u
. "$(dirname "$0")/common.sh"
GDS=${GDS:-$RES/6_final.gds}; need "$GDS"
DECK=$PDK_ROOT/$PDK/libs.tech/klayout/drc/${PDK}_mr.drc; need "$DECK"
DRAWN=$OUT/${TOP}_pins_drawn.gds
RDB=$OUT/klayout_drc.lyrdb
python3 "$SIGNOFF_DIR/pins_to_drawing.py" "$GDS" "$DRAWN" >"$OUT/klayout_drc.log" 2>&1 || {
  echo "KLAYOUT_DRC ERROR: pins_to_drawing failed (see $OUT/klayout_drc.log)"; exit 2; }
rm -f "$RDB"
klayout -b -r "$DECK" -rd input="$DRAWN" -rd report="$RDB" -rd top_cell="$TOP" \
  -rd feol=true -rd beol=true -rd offgrid=true -rd floating_met=false -rd seal=false \
  -rd thr="${THREADS:-2}" >>"$OUT/klayout_drc.log" 2>&1
[ -s "$RDB" ] || { echo "KLAYOUT_DRC ERROR: no report (see $OUT/klayout_drc.log)"; exit 2; }
python3 - "$RDB" <<'PY'
import sys, collections
import xml.etree.ElementTree as ET
root = ET.parse(sys.argv[1]).getroot()
items = root.find("items")
cnt = collections.Counter()
for it in (items if items is not None else []):
    cnt[(it.findtext("category") or "?").strip("'")] += 1
for k, v in sorted(cnt.items()):
    print(f"{k}: {v}")
print(f"KLAYOUT_DRC_COUNT {sum(cnt.values())}")
sys.exit(1 if cnt else 0)
PY
