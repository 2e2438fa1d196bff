# minirail PDN: met1 followpins on the cell rails, met4/met5 straps, pins on met5.
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# Row 2.38 um: followpins repeat every 2 rows (4.76); strap pitches are multiples of 2.38
# (28.56 = 12 rows; met4 offset 7.14 = 3 rows).
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {met5}
add_pdn_stripe -grid {grid} -layer {met1} -width {0.48} -pitch {4.76} -offset {0} -followpins
add_pdn_stripe -grid {grid} -layer {met4} -width {1.600} -pitch {28.56} -offset {7.14}
add_pdn_stripe -grid {grid} -layer {met5} -width {1.600} -pitch {28.56} -offset {7.14}
add_pdn_connect -grid {grid} -layers {met1 met4}
add_pdn_connect -grid {grid} -layers {met4 met5}
