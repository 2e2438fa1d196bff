# Magic C-only parasitic extraction of one cell (GDS or .mag) to a SPICE subckt named like the cell.
# Env: CELL, GDS=<file.gds> or MAG=<file.mag>, OUT=<cell.pex.spice>, optional PORTS="A VGND VNB VPB VPWR Y" (CDL order:
# the .subckt port list is rewritten into that order; it must name the same set of ports). Run in the run folder:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc extract_pex.tcl   (or pex.sh)
# Also writes $OUT.ports (one line: the final port order). Prints "PEX_PORTS <order>".
source [file join [file dirname [info script]] load_cell.tcl]
extract do local
extract all
ext2spice lvs
ext2spice cthresh 0       ;# after "lvs", which sets the thresholds to infinity
ext2spice rthresh 0
set out $::env(OUT)
ext2spice -o $out.raw

# join the (possibly continued) .subckt line, then put the ports into the requested order
set f [open $out.raw]; set text [read $f]; close $f
set lines [split [string map {"\n+" " "} $text] "\n"]
set i [lsearch -regexp $lines "^\\.subckt $cell "]
if {$i < 0} { puts "ERROR: no .subckt $cell in $out.raw"; quit -noprompt }
set ports [lrange [lindex $lines $i] 2 end]
if {[info exists ::env(PORTS)] && [string trim $::env(PORTS)] ne ""} {
    set want $::env(PORTS)
    if {[lsort $want] ne [lsort $ports]} {
        puts "ERROR: extracted ports {$ports} are not the ports {$want}"; quit -noprompt
    }
    set ports $want
}
lset lines $i ".subckt $cell $ports"
set f [open $out w]; puts -nonewline $f [join $lines "\n"]; close $f
set f [open $out.ports w]; puts $f $ports; close $f
puts "PEX_PORTS $ports"
quit -noprompt
