# CLK low for 1 ns with 50 ps edges, where both cells precharge in under 0.2 ns at tt
read_liberty $env(KIT_LIB)
read_liberty $env(LIBRARY)
read_verilog $env(CASES)/review_record_pulse.v
link_design review_record_pulse
create_clock -name CLK -period 4 -waveform {0 3} [get_ports CLK]
set_clock_transition 0.05 [all_clocks]
report_check_types -min_pulse_width -verbose
