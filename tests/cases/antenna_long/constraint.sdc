# A virtual clock with room to spare: the case is about wires, not timing. No driving cell on the
# inputs, so no repair buffers the long input net away.
create_clock -name vclk -period 10
set_input_delay  0.2 -clock vclk [all_inputs]
set_output_delay 0.2 -clock vclk [all_outputs]
set_load 0.005 [all_outputs]
