current_design jatrace_block

# READ comes after the last hit has settled, so P and N are quiet when it rises.
create_clock -name read -period 10 [get_ports READ]
set_input_delay 1 -clock read [get_ports {P[*] N[*] RESET_B}]
set_output_delay 1 -clock read [get_ports {COUNT[*]}]
