# A0 is launched on the same CLK rise that starts the evaluation
read_liberty $env(KIT_LIB)
read_liberty $env(LIBRARY)
read_verilog $env(CASES)/review_record_holdcheck.v
link_design review_record_holdcheck
create_clock -name CLK -period 4 [get_ports CLK]
set_input_delay 0.5 -clock CLK [get_ports D]
report_checks -path_delay min -to [get_pins dut/A0] -format full
