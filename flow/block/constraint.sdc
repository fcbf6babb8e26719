current_design tmr_bank

create_clock -name clock -period 10.0 [get_ports clock]

# a fifth of the period outside
set_input_delay 2.0 -clock clock [all_inputs -no_clocks]
set_output_delay 2.0 -clock clock [all_outputs]
