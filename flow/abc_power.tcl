# OpenSTA on a routed block for flow/abc_script_energy.py: timing with the SPEF, then power twice,
# at a fixed input activity (propagated) and from a fixed-seed vector simulation's VCD.
# Env: LIBERTY, NETLIST, SPEF, SDC, TOP, ACTIVITY (transitions per input per clock period),
# VCD (optional; the netlist instance's signals, scope tb/net). Prints ABC_* lines.
read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design $::env(TOP)
read_sdc $::env(SDC)
read_spef $::env(SPEF)
set clk [lindex [all_clocks] 0]
puts [format "ABC_PERIOD %.4f" [get_property $clk period]]
puts [format "ABC_SETUP_SLACK %.4f" [sta::time_sta_ui [sta::worst_slack_cmd max]]]
# total power in W from report_power's "Total" row (internal switching leakage total)
proc total_power {} {
  with_output_to_variable rpt { report_power -digits 6 }
  foreach line [split $rpt "\n"] {
    if {[regexp {^\s*Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $line -> int sw leak tot]} {
      return [list $int $sw $leak $tot]
    }
  }
  error "no Total row in report_power"
}
set_power_activity -input -activity $::env(ACTIVITY) -duty 0.5
puts "ABC_POWER_ACTIVITY [total_power]"
if {[info exists ::env(VCD)] && $::env(VCD) ne ""} {
  read_vcd -scope tb/net $::env(VCD)
  puts "ABC_POWER_VCD [total_power]"
}
