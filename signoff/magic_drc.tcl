# Magic DRC (drc(full), euclidean) of one cell from a GDS or a .mag file.
# Env: CELL (top cell), one of GDS=<file.gds> or MAG=<file.mag>, REPORT=<report file>.
# Run via magic_drc.sh, or: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc magic_drc.tcl
# Prints one line per rule ("<rule text>: <boxes> boxes") and "DRC_COUNT <n>"; writes the report.
source [file join [file dirname [info script]] load_cell.tcl]
if {[lindex [box values] 2] <= [lindex [box values] 0]} { puts "ERROR: cell $cell is empty"; quit -noprompt }
drc style drc(full)
drc euclidean on
drc check
drc catchup
set count [drc list count total]
set um [expr {[cif scale out] * 1.0}]
set rpt [open $::env(REPORT) w]
puts $rpt "cell $cell  style drc(full) euclidean"
foreach {msg boxes} [drc listall why] {
    set line "$msg: [llength $boxes] boxes"
    puts $line
    puts $rpt $line
    foreach b $boxes {
        set c {}
        foreach v $b { lappend c [format %.3f [expr {$v * $um}]] }
        puts $rpt "    $c"
    }
}
puts $rpt "DRC_COUNT $count"
close $rpt
puts "DRC_COUNT $count"
quit -noprompt
