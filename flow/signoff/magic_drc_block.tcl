# Magic drc(full), euclidean, of the top cell of a GDS. Env: GDS, CELL, REPORT.
# Writes "<rule>: <n> boxes" lines, the boxes in um, and "DRC_COUNT <n>" to REPORT.
gds readonly true
gds read $::env(GDS)
set cell $::env(CELL)
if {[lsearch -exact [cellname list allcells] $cell] < 0} {
  puts "ERROR: no cell $cell in $::env(GDS)"; quit -noprompt
}
load $cell
select top cell
drc style drc(full)
drc euclidean on
drc check
drc catchup
set count [drc list count total]
set um [expr {[cif scale out] * 1.0}]
set rpt [open $::env(REPORT) w]
puts $rpt "cell $cell  gds $::env(GDS)  style drc(full) euclidean"
foreach {msg boxes} [drc listall why] {
  puts $rpt "$msg: [llength $boxes] boxes"
  foreach b $boxes {
    set c {}
    foreach v $b { lappend c [format %.3f [expr {$v * $um}]] }
    puts $rpt "    $c"
  }
}
puts $rpt "DRC_COUNT $count"
close $rpt
quit -noprompt
