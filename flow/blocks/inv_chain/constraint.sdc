# inv_chain has no clock. A virtual clock gives the a -> y path a timing budget
# (set_max_delay would do the same); ORFS CTS then finds no clock net and skips.
create_clock -name vclk -period 10.0
set_input_delay  1.0 -clock vclk [get_ports a]
set_output_delay 1.0 -clock vclk [get_ports y]
set_driving_cell -lib_cell minirail__inv_1 -pin Y [get_ports a]
set_load 0.005 [get_ports y]
