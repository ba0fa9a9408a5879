# Block constraints: every path from an input port to an output port, timed against a virtual clock

# The block has no clock of its own, so input and output delays refer to one that no pin carries
create_clock -name virtual -period 10
set_input_delay 0 -clock virtual [all_inputs]
set_output_delay 0 -clock virtual [all_outputs]

# Input slew (20-80 %) and output load of the block's ngspice runs
set_input_transition 0.2 [all_inputs]
set_load 0.01 [all_outputs]
