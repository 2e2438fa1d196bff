#!/bin/sh
# Write the ngspice set-up into a run folder (never into the repo):
#   .spiceinit    kit spinit (ngbehavior=hsa, ng_nomodcheck) + num_threads=1
#   models.spice  model cards, section tt, kit files read in place
# usage: char/models.sh RUN_DIR
# MODELS (env) chooses the model set:
#   fet      (default) the kit's discrete tt cards for exactly the devices the
#            cells use (nfet_01v8, special_nfet_01v8 = the kit's name for a
#            standard-cell nfet below 0.42 um, defined in the nfet_01v8 card
#            file too, pfet_01v8_hvt) + mismatch + LOD
#            params: same numbers as "full", loads in 0.2 s instead of 23 s.
#   full     libs.tech/ngspice/sky130.lib.spice tt (whole discrete library)
#   combined libs.tech/combined/sky130.lib.spice tt (continuous cards; its
#            nfet_01v8 starts at 0.42 um, narrower ones are special_nfet_01v8)
set -eu
run=${1:?usage: models.sh RUN_DIR}
pdk=${PDK_ROOT:?PDK_ROOT not set}/${PDK:-sky130A}
mkdir -p "$run"
{ cat "$pdk/libs.tech/combined/spinit"; echo "set num_threads=1"; } > "$run/.spiceinit"
sp=$pdk/libs.ref/sky130_fd_pr/spice
case ${MODELS:-fet} in
fet) cat > "$run/models.spice" <<EOT
* tt, discrete kit cards for the devices minirail uses (char/models.sh)
.param mc_mm_switch=0 mc_pr_switch=0
.option scale=1.0u
.include $pdk/libs.tech/ngspice/parameters/lod.spice
.include $sp/sky130_fd_pr__nfet_01v8__mismatch.corner.spice
.include $sp/sky130_fd_pr__nfet_01v8__tt.pm3.spice
.include $sp/sky130_fd_pr__pfet_01v8_hvt__mismatch.corner.spice
.include $sp/sky130_fd_pr__pfet_01v8_hvt__tt.pm3.spice
EOT
;;
full)     echo ".lib $pdk/libs.tech/ngspice/sky130.lib.spice tt" > "$run/models.spice" ;;
combined) echo ".lib $pdk/libs.tech/combined/sky130.lib.spice tt" > "$run/models.spice" ;;
*) echo "models.sh: MODELS must be fet, full or combined" >&2; exit 2 ;;
esac
