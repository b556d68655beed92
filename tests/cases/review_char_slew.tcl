# a 5 ns edge on a data pin, twice the largest slew the tables and the setup were made at
read_liberty $env(LIB)
read_verilog $env(CASES)/review_char_top.v
link_design review_char_top
create_clock -name CLK -period 20 [get_ports CLK]
set_propagated_clock [all_clocks]
set_input_delay 1 -clock CLK [get_ports {A0 A1}]
set_output_delay 0 -clock CLK [get_ports Z]
set_input_transition 0.05 [get_ports CLK]
set_input_transition 5.0 [get_ports A0]

puts "== max slew"
report_check_types -max_slew -violators
