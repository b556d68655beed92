latch pulse: a CLK high pulse passes D, moved while the latch was closed, to Q
* run by python3 -m isobleed.latch_pulse CELL, which writes corner.spice (the signoff header),
* cell.spice (the extracted netlist under the wrapper dut, ports d clk q vdd vss) and
* params.spice (width, clockslew and load)
.include corner.spice
.include cell.spice
.include params.spice

* edge times are 50% points, slews 20-80 of a straight ramp; CLK is high from the start,
* closes the latch at tclose, D moves at tmove, and CLK is high again from topen to tshut
.param fastslew=18.6p
.param fastramp={fastslew/0.6} clockramp={clockslew/0.6}
.param tclose=0.3n tmove={tclose+0.3n} topen={tmove+0.5n+clockramp/2} tshut={topen+width}
.param tbefore={topen-clockramp/2}
.param tjudge={tshut+clockramp/2+0.5n+60k*load} tstop={tjudge+2n}

vvdd vdd 0 {vdd}
vvss vss 0 0

* CLK is the greater of the closing edge and the pulse, and the pulse the least of its two ramps
* and VDD, so that a pulse shorter than its ramps turns below VDD. CLK is an expression and not
* a pwl source, because ngspice stopped with a time step too small at the pwl corner of some widths.
bclk clk 0 v = max(vdd*min(1, max(0, (tclose+fastramp/2-time)/fastramp)),
+ vdd*max(0, min(1, min((time-tbefore)/clockramp, (tshut+clockramp/2-time)/clockramp))))

* one latch takes Q from low to high, the other from high to low
vdrise drise 0 pwl(0 0 {tmove-fastramp/2} 0 {tmove+fastramp/2} {vdd})
vdfall dfall 0 pwl(0 {vdd} {tmove-fastramp/2} {vdd} {tmove+fastramp/2} 0)
xrise drise clk qrise vdd vss dut
xfall dfall clk qfall vdd vss dut
crise qrise 0 {load}
cfall qfall 0 {load}

.option method=gear reltol=1e-5
.tran 0.5p {tstop} 0 1p

* Q before the pulse, and the level furthest from the new one once it has settled
.meas tran rise_before find v(qrise) at={tbefore}
.meas tran fall_before find v(qfall) at={tbefore}
.meas tran rise_worst min v(qrise) from={tjudge} to={tstop}
.meas tran fall_worst max v(qfall) from={tjudge} to={tstop}
.meas tran t_open when v(clk)={vdd/2} rise=1
.meas tran t_shut when v(clk)={vdd/2} fall=2
.meas tran clock_peak max v(clk) from={tbefore} to={tstop}

.end
