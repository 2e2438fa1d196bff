# Planted fault for check_taps.sh: the block without its well taps.
# usage: IN=6_final.odb OUT=no_taps.odb openroad -no_init -exit tests/remove_taps.tcl
read_db $::env(IN)
set n 0
foreach inst [[ord::get_db_block] getInsts] {
  if {[[$inst getMaster] getName] eq "minirail__tap_1"} { odb::dbInst_destroy $inst; incr n }
}
puts "removed $n taps"
write_db $::env(OUT)
