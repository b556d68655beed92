# the block's two launch checks as the plan words them, on three partition pins:
# part_ff/A0 from a rising-edge flip-flop, part_fall/A0 from a falling-edge input delay,
# part_late/A0 from a port whose input delay the SDC leaves out, part_virtual/A0 from a
# rising edge of a virtual clock with the same period
read_liberty $env(KIT_LIB)
read_liberty $env(CASES)/review_domino.lib
read_verilog $env(CASES)/review_launch.v
link_design review_launch
create_clock -name CLK -period 2 [get_ports CLK]
create_clock -name VCLK -period 2
set_input_delay 0.3 -clock CLK -clock_fall [get_ports {TAG_FALL D}]
set_input_delay 0.3 -clock VCLK [get_ports TAG_VIRTUAL]

proc launch_errors {pins} {
  set errors 0
  foreach pin $pins {
    foreach delay {max min} {
      foreach path [find_timing_paths -to [get_pins $pin] -path_delay $delay -group_path_count 10] {
        if {[get_property $path slack] < 0} {
          puts "error: $pin $delay slack [get_property $path slack]"
          incr errors
        }
      }
    }
    foreach path [find_timing_paths -rise_from [get_clocks CLK] -to [get_pins $pin] -path_delay min_max] {
      puts "error: $pin launched by the CLK rising edge from [get_full_name [get_property $path startpoint]]"
      incr errors
    }
  }
  return $errors
}

foreach pin {part_ff/A0 part_fall/A0 part_late/A0 part_virtual/A0} {
  puts "$pin: [launch_errors [list $pin]] errors"
}
puts "== part_late/A0 unconstrained"
report_checks -to [get_pins part_late/A0] -unconstrained -format end
puts "== clocked paths that reach each pin, by launching edge"
foreach pin {part_ff/A0 part_fall/A0 part_late/A0 part_virtual/A0} {
  set rise [llength [find_timing_paths -rise_from [get_clocks CLK] -to [get_pins $pin]]]
  set fall [llength [find_timing_paths -fall_from [get_clocks CLK] -to [get_pins $pin]]]
  puts "$pin rise-launched $rise fall-launched $fall"
}
