compare partition: end of the no-change window, the input edge swept in fixed steps about the CLK fall
* run by python3 -m isobleed.crosscheck window CELL, which writes corner.spice (the signoff
* header), cell.spice (the extracted netlist under the wrapper dut) and point.spice (levels,
* slews, load, the earliest and latest offsets and the list of offsets to run)
.include corner.spice
.include cell.spice
.include point.spice

* the offset is from the CLK fall's 50% point to the input edge's, both straight ramps
* with slews from 20% to 80%
.param offset=0
.param fast_ramp={18.6p/0.6} clock_ramp={clock_slew/0.6} data_ramp={data_slew/0.6}

* an evaluation with every bit matched, then the CLK fall, placed so that the earliest edge
* starts 0.5 ns after the evaluation, and CLK high again 1 ns after the latest edge ends
.param t_up=0.2n
.param t_fall={t_up+fast_ramp/2+0.5n+max(clock_ramp/2, data_ramp/2-earliest)}
.param t_rise={max(t_fall+clock_ramp/2, t_fall+latest+data_ramp/2)+1n+fast_ramp/2}
.param t_edge={t_fall+offset}
.csparam t_up={t_up} t_rise={t_rise} t_stop={t_rise+fast_ramp/2+20p}

xdut a a a a b b b b clk z vdd vss dut
cz z 0 {load}
vvdd vdd 0 {vdd}
vvss vss 0 0

vclk clk 0 pwl(0 0 {t_up-fast_ramp/2} 0 {t_up+fast_ramp/2} {vdd} {t_fall-clock_ramp/2} {vdd}
+ {t_fall+clock_ramp/2} 0 {t_rise-fast_ramp/2} 0 {t_rise+fast_ramp/2} {vdd})
va a 0 pwl(0 {a_from*vdd} {t_edge-data_ramp/2} {a_from*vdd} {t_edge+data_ramp/2} {a_to*vdd})
vb b 0 pwl(0 {b_from*vdd} {t_edge-data_ramp/2} {b_from*vdd} {t_edge+data_ramp/2} {b_to*vdd})

.option method=gear reltol=1e-5
.control
foreach step $offsets
  alterparam offset = $step
  reset
  tran 0.5p $&t_stop 0 1p
  echo offset = $step
  meas tran z_peak max v(z) from=$&t_up to=$&t_rise
  meas tran dyn_back find v(xdut.xcell.dyn) at=$&t_rise
  destroy all
end
.endc

.end
