#!/bin/sh
# Write the ngspice set-up into a run folder (never into the repo):
#   .spiceinit    the kit's combined spinit (ngbehavior=hsa, ng_nomodcheck) + num_threads=1
#   models.spice  one line: the kit's combined model library (continuous cards, which replace the
#                 micro-binned ones) at section CORNER, read in place
# usage: char/models.sh RUN_DIR [CORNER]    CORNER: tt (default), ss, ff, sf, fs, tt_mm, ss_mm, ...
# The combined nfet_01v8 starts at 0.42 um; narrower standard-cell nfets are special_nfet_01v8,
# which every section also loads.  Decks set `.option gmin=1e-18`: at the default 1e-12 each
# junction adds 1.8 pA, more than the leakage being measured.
set -eu
run=${1:?usage: models.sh RUN_DIR [CORNER]}
corner=${2:-tt}
lib=${PDK_ROOT:?PDK_ROOT not set}/${PDK:-sky130A}/libs.tech/combined/sky130.lib.spice
grep -qx "\.lib $corner" "$lib" || { echo "models.sh: no section '$corner' in $lib" >&2; exit 2; }
mkdir -p "$run"
{ cat "$(dirname "$lib")/spinit"; echo "set num_threads=1"; } > "$run/.spiceinit"
echo ".lib $lib $corner" > "$run/models.spice"
