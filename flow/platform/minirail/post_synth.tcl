# POST_SYNTH_TCL hook (1_synth): stop if any cell input is unconnected.
# The library has no tie cells, so TIEHI/TIELO_CELL_AND_PORT point at minirail__inv_1 Y
# only to keep Yosys' hilomap command valid. If a netlist did contain a constant, hilomap
# would insert an inverter with a floating A input as a "tie cell"; this catches that
# (and any other floating input) before floorplanning.
set floating {}
foreach inst [[ord::get_db_block] getInsts] {
  foreach iterm [$inst getITerms] {
    set mterm [$iterm getMTerm]
    if {[$mterm getSigType] eq "SIGNAL" && [$mterm getIoType] eq "INPUT" && [$iterm getNet] eq "NULL"} {
      lappend floating "[$inst getName]/[$mterm getName]"
    }
  }
}
if {[llength $floating] > 0} {
  utl::error FLW 900 "minirail: [llength $floating] unconnected cell inputs after synthesis\
 (constants need tie cells, which this library does not have): [lrange $floating 0 9]"
}
puts "minirail: post-synthesis check: no unconnected cell inputs"
