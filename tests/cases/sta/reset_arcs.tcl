# LIBRARY AND NETLIST
read_liberty $env(LIB)
read_verilog [file join [file dirname [info script]] one_flop.v]
link_design one_flop

# CONSTRAINTS
# Arcs from RESET_B to an output are built only with preset and clear arcs enabled.
sta::set_preset_clr_arcs_enabled 1
create_clock -name clk -period 10 [get_ports clk]
set_input_delay 0 -clock clk [get_ports {d reset_b}]
set_output_delay 0 -clock clk [get_ports {q q_n}]
set_input_transition $env(SLEW) [get_ports reset_b]
set_load $env(LOAD_Q) [get_ports q]
set_load $env(LOAD_Q_N) [get_ports q_n]

# ARCS AND PATHS FROM RESET_B
report_lib_cell sky130_fd_sc_hd__dfrbp_2
puts "PATH q"
report_checks -from [get_ports reset_b] -to [get_ports q] -digits 4
puts "PATH q_n"
report_checks -from [get_ports reset_b] -to [get_ports q_n] -digits 4
