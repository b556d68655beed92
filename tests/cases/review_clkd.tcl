# CLK is low for 0.5 ns and the kit delay cell takes about 0.4 ns of it at CLKD
read_liberty $env(KIT_LIB)
read_liberty $env(CASES)/review_domino.lib
read_verilog $env(CASES)/review_clkd.v
link_design review_clkd
create_clock -name CLK -period 2 -waveform {0 1.5} [get_ports CLK]
set_propagated_clock [all_clocks]

puts "== the plan's check: report_check_types -min_pulse_width -violators"
report_check_types -min_pulse_width -violators
puts "== every pin OpenSTA checks"
report_check_types -min_pulse_width

puts "== the same limit set by SDC on the domino pin"
set_min_pulse_width -low 0.40 [get_pins {final_fl/CLK final_group/CLK}]
report_check_types -min_pulse_width

puts "== low pulse from the clock arrivals, no reconvergence credit"
foreach pin {final_fl/CLK final_group/CLK capture/CLK} {
  set fall [get_property [get_pins $pin] arrival_max_fall]
  set rise [get_property [get_pins $pin] arrival_min_rise]
  puts [format "%s low %.3f ns (latest fall %.3f, earliest rise %.3f)" $pin [expr {2.0 + $rise - $fall}] $fall $rise]
}

puts "== the plan's fallback: CLKD as a generated clock, falling edge shifted by the delay"
create_generated_clock -name CLKD -source [get_ports CLK] -edges {1 2 3} -edge_shift {0 0.4 0} [get_pins clkd_or/X]
set_propagated_clock [all_clocks]
report_check_types -min_pulse_width
