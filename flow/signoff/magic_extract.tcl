# Magic LVS extraction of the top cell of a GDS. Env: GDS, CELL, OUT (spice file). Runs in cwd.
gds readonly true
gds read $::env(GDS)
load $::env(CELL)
select top cell
extract do local
# connectivity only: capacitance/coupling extraction is not needed for LVS and takes ~20x longer
extract no capacitance
extract no coupling
extract no resistance
extract no length
extract all
ext2spice lvs
ext2spice -o $::env(OUT)
quit -noprompt
