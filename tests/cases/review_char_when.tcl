# two legs held on by case analysis: a state in which the cell evaluates on every CLK rise
read_liberty $env(LIB)
read_verilog $env(CASES)/review_char_top.v
link_design review_char_top
create_clock -name CLK -period 10 [get_ports CLK]
set_output_delay 0 -clock CLK [get_ports Z]
set_case_analysis 1 [get_ports A0]
set_case_analysis 1 [get_ports A1]

puts "== edges from CLK to Z"
report_edges -from [get_pins final_stage/CLK] -to [get_pins final_stage/Z]
puts "== paths to Z"
report_checks -to [get_ports Z]
