# Sourced by the Magic sign-off scripts: loads cell $::env(CELL) from GDS=<file.gds> or MAG=<file.mag>.
# The .mag is loaded by its full path, so a same-named kit cell on the magicrc search path cannot win.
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
