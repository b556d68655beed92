domino or8 node levels and a0 charge around a precharge, an evaluation by a0 and a0 falling
* run by python3 -m isobleed.crosscheck energy|capacitance CELL, which writes corner.spice
* (the signoff header), cell.spice (the extracted netlist under the wrapper dut) and
* point.spice (edges, load, windows, legs_high and the internal nets)
.include corner.spice
.include cell.spice
.include point.spice

* timeline
.param fast=20p
.param t_on=0.2n t_off=0.7n t_pre=1.2n
.param t_low={t_pre+edge_pre+settle_pre+0.2n}
.param t_up={t_low+0.3n}
.param t_data={t_up+0.5n}
.param t_back={t_data+edge_data+settle_data}
.param t_stop={t_back+edge_data+settle_back+0.2n}
.csparam t_pre={t_pre} t_pre_end={t_pre+edge_pre+settle_pre}
.csparam t_data={t_data} t_back={t_back} t_back_end={t_back+edge_data+settle_back}
.csparam t_stop={t_stop}

xdut a0 a1 a2 a3 a4 a5 a6 a7 clk z vdd vss dut
cz z 0 {load}
vvdd vdd 0 {vdd}
vvss vss 0 0

* a first evaluation, the precharge under test, clk high again with the legs low, then a0
* up and down. With legs_high = 1 every leg stays on through the precharge, and with 0 a0
* falls before clk, as the footless cell needs.
vclk clk 0 pwl(0 0 0.1n 0 {0.1n+fast} {vdd} {t_pre} {vdd} {t_pre+edge_pre} 0
+ {t_up} 0 {t_up+fast} {vdd})
va0 a0 0 pwl(0 0 {t_on} 0 {t_on+fast} {vdd} {t_off} {vdd} {t_off+fast} {legs_high*vdd}
+ {t_low} {legs_high*vdd} {t_low+fast} 0 {t_data} 0 {t_data+edge_data} {vdd}
+ {t_back} {vdd} {t_back+edge_data} 0)
vrest rest 0 pwl(0 0 {t_on} 0 {t_on+fast} {legs_high*vdd} {t_low} {legs_high*vdd} {t_low+fast} 0)
va1 a1 rest 0
va2 a2 rest 0
va3 a3 rest 0
va4 a4 rest 0
va5 a5 rest 0
va6 a6 rest 0
va7 a7 rest 0

.option method=gear reltol=1e-4
.control
tran 1p $&t_stop

* levels at the start and end of each window
meas tran pre_start_z find v(z) at=$&t_pre
meas tran pre_end_z find v(z) at=$&t_pre_end
meas tran rise_start_z find v(z) at=$&t_data
meas tran rise_end_z find v(z) at=$&t_back
meas tran fall_end_z find v(z) at=$&t_back_end
foreach net $internal
  meas tran pre_start_$net find v(xdut.xcell.$net) at=$&t_pre
  meas tran pre_end_$net find v(xdut.xcell.$net) at=$&t_pre_end
  meas tran rise_start_$net find v(xdut.xcell.$net) at=$&t_data
  meas tran rise_end_$net find v(xdut.xcell.$net) at=$&t_back
  meas tran fall_end_$net find v(xdut.xcell.$net) at=$&t_back_end
end

* charge into a0 over each of its edges
meas tran rise_charge integ i(va0) from=$&t_data to=$&t_back
meas tran fall_charge integ i(va0) from=$&t_back to=$&t_back_end
.endc

.end
