# Netgen LVS: Magic-extracted layout vs. routed Verilog + cell CDLs.
# Env: LAYOUT (spice), CDL (concatenated cell CDLs), VERILOG, CELL, SETUP, REPORT.
set l [readnet spice $::env(LAYOUT)]
set s [readnet spice $::env(CDL)]
readnet verilog $::env(VERILOG) $s
lvs "$l $::env(CELL)" "$s $::env(CELL)" $::env(SETUP) $::env(REPORT) -json
quit
