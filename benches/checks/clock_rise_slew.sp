compare partition: CLK to Z rise with the legs held, a straight CLK ramp at each input slew
* run by python3 -m isobleed.crosscheck transition CELL, which writes corner.spice (the signoff
* header), cell.spice (the extracted netlist under the wrapper dut) and point.spice (the input
* levels, the load, the longest slew and the list of slews to run)
.include corner.spice
.include cell.spice
.include point.spice

* the slew is from 20% to 80% of a straight ramp; CLK rises after a precharge of t_up
.param slew=18.6p
.param ramp={slew/0.6}
.param t_up=0.5n
.csparam t_up={t_up} t_stop={t_up+longest/0.6+3n} t_end={t_up+longest/0.6+3n-10p}
.csparam v_low={0.2*vdd} v_mid={0.5*vdd} v_high={0.8*vdd}

xdut a0 a1 a2 a3 b0 b1 b2 b3 clk z vdd vss dut
cz z 0 {load}
vvdd vdd 0 {vdd}
vvss vss 0 0

vclk clk 0 pwl(0 0 {t_up} 0 {t_up+ramp} {vdd})
va0 a0 0 {a0*vdd}
va1 a1 0 {a1*vdd}
va2 a2 0 {a2*vdd}
va3 a3 0 {a3*vdd}
vb0 b0 0 {b0*vdd}
vb1 b1 0 {b1*vdd}
vb2 b2 0 {b2*vdd}
vb3 b3 0 {b3*vdd}

.option method=gear reltol=1e-5
.control
foreach value $slews
  alterparam slew = $value
  reset
  tran 0.5p $&t_stop 0 1p
  echo slew = $value
  meas tran z_before find v(z) at=$&t_up
  meas tran z_after find v(z) at=$&t_end
  meas tran t_in when v(clk)=$&v_mid rise=1
  meas tran t_low when v(z)=$&v_low td=$&t_up rise=1
  meas tran t_mid when v(z)=$&v_mid td=$&t_up rise=1
  meas tran t_high when v(z)=$&v_high td=$&t_up rise=1
  destroy all
end
.endc

.end
