review: isb_dor8_ss_1 with A0 high through the precharge, falling just after the CLK rise
* the test composes the corner header, the netlist and the wrapper dut after this line
* edge times are 50% points, slews 20-80 of a straight ramp
.param tclk=1n after=150p slew=50p load=5f
.param ramp={slew/0.6}
.param tstop={tclk+after+3n}

vvdd vdd 0 {vdd}
vvss vss 0 0
vclk clk 0 pwl(0 0 {tclk-ramp/2} 0 {tclk+ramp/2} {vdd})
va0 a0 0 pwl(0 {vdd} {tclk+after-ramp/2} {vdd} {tclk+after+ramp/2} 0)
vlow low 0 0

xdut a0 low low low low low low low clk z vdd vss dut
cload z 0 {load}

.option method=gear reltol=1e-5
.tran 0.5p {tstop} 0 1p

.meas tran z_end find v(z) at={tstop-1p}
.meas tran z_peak max v(z) from={tclk} to={tstop}
.meas tran dyn_least min v(xdut.xcell.dyn) from={tclk} to={tstop}

.end
