# LIBRARIES AND NETLIST
read_liberty $env(DFRTP_LIB)
read_liberty $env(DFRBP_LIB)
read_verilog [file join [file dirname [info script]] two_flops.v]
link_design two_flops

# CONSTRAINTS
create_clock -name clk -period 2 [get_ports clk]
set_input_delay 0.2 -clock clk [get_ports {d reset_b}]
set_output_delay 0.2 -clock clk [get_ports q]
set_input_transition 0.1 [all_inputs]

# SETUP AND HOLD ON EVERY D
set endpoints [get_pins */D]
report_checks -path_delay max -to $endpoints -group_path_count [llength $endpoints]
report_checks -path_delay min -to $endpoints -group_path_count [llength $endpoints]

write_sdf -no_timestamp $env(SDF_OUT)
