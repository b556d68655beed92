# A1 and A2 are tied high, so every CLK rise sets Z
read_liberty $env(KIT_LIB)
read_liberty $env(LIBRARY)
read_verilog $env(CASES)/review_record_when.v
link_design review_record_when
create_clock -name CLK -period 4 [get_ports CLK]
set_input_delay 0.1 -clock CLK [get_ports {D0 D1}]
report_edges -from [get_pins final/CLK] -to [get_pins final/Z]
