# Report, for every row, the largest distance from a non-tap standard cell to the nearest
# tap cell in the same row (cell outline to tap outline, um). Used by check_taps.sh and for
# tuning tapcell -distance.  Env: ODB (design), TAP_CELL (master name), LIMIT (um).
# Prints "TAP_MAX_DIST <um>" and "TAP_ROWS_OVER <n>"; exits 1 if any row exceeds LIMIT.
read_db $::env(ODB)
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set tapname $::env(TAP_CELL)
set limit [expr {$::env(LIMIT) * $dbu}]
set worst 0; set over 0; set nrows 0
foreach row [$block getRows] {
  set rb [$row getBBox]
  set ry0 [$rb yMin]; set ry1 [$rb yMax]; set rx0 [$rb xMin]; set rx1 [$rb xMax]
  set taps {}; set cells {}
  foreach inst [$block getInsts] {
    set b [$inst getBBox]
    if {[$b yMin] != $ry0 || [$b yMax] != $ry1} { continue }
    set m [$inst getMaster]
    if {[$m getName] eq $tapname} { lappend taps [list [$b xMin] [$b xMax]]; continue }
    if {![$m isCore]} { continue }
    if {[string match "*SPACER*" [$m getType]] || [string match "*ENDCAP*" [$m getType]]} { continue }
    lappend cells [list [$b xMin] [$b xMax] [$inst getName]]
  }
  incr nrows
  set rowworst 0
  foreach c $cells {
    foreach x [lrange $c 0 1] {
      set best -1
      foreach t $taps {
        lassign $t t0 t1
        set d [expr {$x < $t0 ? $t0 - $x : ($x > $t1 ? $x - $t1 : 0)}]
        if {$best < 0 || $d < $best} { set best $d }
      }
      if {$best < 0} { set best [expr {$rx1 - $rx0}] }
      if {$best > $rowworst} { set rowworst $best }
    }
  }
  if {[info exists ::env(VERBOSE)]} {
    puts [format "row %-12s y=%.2f taps=%d cells=%d worst=%.3f" [$row getName] [expr {$ry0/double($dbu)}] [llength $taps] [llength $cells] [expr {$rowworst/double($dbu)}]]
  }
  if {$rowworst > $limit} { incr over }
  if {$rowworst > $worst} { set worst $rowworst }
}
puts [format "TAP_MAX_DIST %.3f" [expr {$worst/double($dbu)}]]
puts "TAP_ROWS_OVER $over of $nrows (limit $::env(LIMIT) um)"
exit [expr {$over > 0}]
