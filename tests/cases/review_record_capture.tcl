# the latch closes on the CLK fall, and Z of the final stage falls one precharge delay after it
read_liberty $env(KIT_LIB)
read_liberty $env(LIBRARY)
read_verilog $env(CASES)/review_record_capture.v
link_design review_record_capture
create_clock -name CLK -period 4 [get_ports CLK]
set_input_delay 0.1 -clock CLK [get_ports {D0 D1}]
set_output_delay 0.5 -clock CLK [get_ports Q]
report_checks -path_delay min -to [get_pins capture/D] -format full
