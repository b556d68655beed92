latch hold: D leaves Q's level a given time after the CLK fall
* run by python3 -m isobleed.latch_hold CELL, which writes corner.spice (the signoff header),
* cell.spice (the extracted netlist under the wrapper dut, ports d clk q vdd vss) and
* params.spice (hold, dataslew, clockslew, load and rising, the D edge: 1 rise, 0 fall)
.include corner.spice
.include cell.spice
.include params.spice

* edge times are 50% points, slews 20-80 of a straight ramp; CLK is high from the start with
* D at Q's old level, falls at tclk, and D moves hold later (before tclk where hold < 0)
.param dataramp={dataslew/0.6} clockramp={clockslew/0.6}
.param old={vdd*(1-rising)} new={vdd*rising}
.param tclk={0.3n+clockramp/2+max(dataramp/2-hold, 0)}
.param tdata={tclk+hold}
.param tstop={max(tclk+clockramp/2, tdata+dataramp/2)+1n+60k*load}

vvdd vdd 0 {vdd}
vvss vss 0 0
vclk clk 0 pwl(0 {vdd} {tclk-clockramp/2} {vdd} {tclk+clockramp/2} 0)
vd d 0 pwl(0 {old} {tdata-dataramp/2} {old} {tdata+dataramp/2} {new})

xdut d clk q vdd vss dut
cload q 0 {load}

.option method=gear reltol=1e-5
.tran 0.5p {tstop} 0 1p

* Q over the whole run, from the operating point on, and where it settles
.meas tran q_top max v(q) from=0 to={tstop}
.meas tran q_bottom min v(q) from=0 to={tstop}
.meas tran q_end find v(q) at={tstop-10p}
.meas tran t_clock when v(clk)={vdd/2} fall=1
.meas tran t_data when v(d)={vdd/2} cross=1

.end
