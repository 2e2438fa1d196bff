# Magic LVS extraction of one cell (GDS or .mag) to a SPICE subckt named like the cell.
# Env: CELL, one of GDS=<file.gds> or MAG=<file.mag>, OUT=<netlist.spice>. Run in the run folder (the .ext files go there):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc extract_lvs.tcl
# Prints "EXTRACT_LVS <OUT>" when done. Used by lvs.sh.
source [file join [file dirname [info script]] load_cell.tcl]
extract do local
extract all
ext2spice lvs
ext2spice -o $::env(OUT)
puts "EXTRACT_LVS $::env(OUT)"
quit -noprompt
