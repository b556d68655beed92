# the precharge arc (CLK fall to Z fall) as OpenSTA reads it from the typical library
read_liberty $env(LIB)
read_verilog $env(CASES)/review_char_top.v
link_design review_char_top
create_clock -name CLK -period 10 [get_ports CLK]
set_input_delay 1 -clock CLK [get_ports {A0 A1}]
set_output_delay 0 -clock CLK [get_ports Z]
set_load 0.005 [get_ports Z]
set_input_transition 0.05 [all_inputs]

puts "== edges from CLK to Z"
report_edges -from [get_pins final_stage/CLK] -to [get_pins final_stage/Z]
puts "== shortest path through a falling Z"
report_checks -path_delay min -fall_through [get_pins final_stage/Z]
