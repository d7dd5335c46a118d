# The latches are transparent while gate is high, and the shifters' inputs come from the VDDL domain.
current_design refrow

create_clock -name gate -period 100 [get_ports gate]
set_input_delay 0 -clock gate [get_ports a*]
set_output_delay 0 -clock gate [get_ports q*]
set_load 0.01 [get_ports q*]
set_input_transition 12 [get_ports a*]
