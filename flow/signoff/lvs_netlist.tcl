# Write the routed block's netlist with supply connections for LVS. Env: ODB, OUT_V.
read_db $::env(ODB)
write_verilog -include_pwr_gnd $::env(OUT_V)
