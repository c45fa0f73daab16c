read_liberty $::env(KIT_LIB)
read_liberty $::env(KODYN_LIB)
read_verilog $::env(NETLIST)
link_design sta_path
create_clock -name clk -period 2.0 [get_ports clk]
set_input_delay 0 -clock clk [get_ports {d_in rs_in}]
set_output_delay 0 -clock clk [get_ports y_out]
set_load 0.01 [get_nets y]
puts "== max"
report_checks -path_delay max -through [get_pins bit/D0] -rise_through [get_pins bit/Y] -fields {slew cap} -digits 3
puts "== min"
report_checks -path_delay min -through [get_pins bit/D0] -rise_through [get_pins bit/Y] -fields {slew cap} -digits 3
puts "== bit checks"
report_checks -path_delay min -to [get_pins bit/D0] -digits 3
puts "== end"
