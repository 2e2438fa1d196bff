# Magic LVS extraction of one cell (GDS or .mag) to a SPICE subckt named like the cell.
# Env: CELL, one of GDS=<file.gds> or MAG=<file.mag>, OUT=<netlist.spice>. Run in the run folder (the .ext files go there):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc extract_lvs.tcl
# Prints "EXTRACT_LVS <OUT>" when done. Used by lvs.sh.
set cell $::env(CELL)
if {[info exists ::env(GDS)] && $::env(GDS) ne ""} {
    gds readonly true
    gds read $::env(GDS)
    if {[lsearch -exact [cellname list allcells] $cell] < 0} { puts "ERROR: no cell $cell in GDS"; quit -noprompt }
    load $cell
} else {
    set mag [file normalize $::env(MAG)]
    if {![file exists $mag]} { puts "ERROR: no file $mag"; quit -noprompt }
    addpath [file dirname $mag]
    load [file rootname $mag]
}
select top cell
extract do local
extract all
ext2spice lvs
ext2spice -o $::env(OUT)
puts "EXTRACT_LVS $::env(OUT)"
quit -noprompt
