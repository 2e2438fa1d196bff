# PLATFORM_TCL hook (sourced by ORFS load_design before the libraries are read).
#
# ORFS always runs the resizer's repair_design in the 3_4_place_resized step
# (scripts/resize.tcl -> repair_design_helper), and repair_timing in floorplan/CTS/global
# route unless switched off. With no buffer cell in the Liberty both stop with
#   [ERROR RSZ-0022] no buffers found.
# No ORFS variable skips repair_design, so while the library has no buffer this hook
# turns the two helper procs into logged no-ops. As soon as a buffer cell is in
# LIB_FILES (and not dont_use), the original helpers run unchanged.
#
# clock_tree_synthesis (4_1_cts, scripts/cts.tcl) also needs a buffer even when the design
# has no clock sinks: [ERROR RSZ-0110] No clock buffer candidates could be found from any
# libraries (with -buf_list minirail__inv_1: RSZ-0022). It is skipped only when there is no
# buffer AND no register in the design; a design with flops and no buffer still fails there.

proc minirail_has_buffer { } {
  foreach cell [get_lib_cells */*] {
    if { [get_property $cell is_buffer] && ![get_property $cell dont_use] } {
      return 1
    }
  }
  return 0
}

if { ![info exists ::minirail_helpers_wrapped] } {
  set ::minirail_helpers_wrapped 1
  foreach helper { repair_design_helper repair_timing_helper } {
    rename $helper ::minirail_orig_$helper
    proc $helper { args } [string map [list @H@ $helper] {
      if { [minirail_has_buffer] } {
        return [uplevel 1 [list ::minirail_orig_@H@ {*}$args]]
      }
      puts "minirail: no usable buffer cell in LIB_FILES, skipping @H@ (RSZ-0022 otherwise)"
    }]
  }
}

if { ![info exists ::minirail_cts_wrapped] } {
  set ::minirail_cts_wrapped 1
  rename clock_tree_synthesis ::minirail_orig_clock_tree_synthesis
  proc clock_tree_synthesis { args } {
    if { [minirail_has_buffer] || [llength [all_registers]] > 0 } {
      return [uplevel 1 [list ::minirail_orig_clock_tree_synthesis {*}$args]]
    }
    puts "minirail: no buffer cell and no registers, skipping clock_tree_synthesis"
  }
}
