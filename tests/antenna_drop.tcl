# Planted fault for the antenna repair: the routed block without its antenna diodes, checked again.
# usage: IN=6_final.odb openroad -no_init -exit tests/antenna_drop.tcl   -> "removed N diodes", then check_antennas
read_db $::env(IN)
set n 0
foreach inst [[ord::get_db_block] getInsts] {
  if {[[$inst getMaster] getType] eq "CORE_ANTENNACELL"} { odb::dbInst_destroy $inst; incr n }
}
puts "removed $n diodes"
check_antennas
