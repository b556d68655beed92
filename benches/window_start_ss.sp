isobleed bench: start of the no-change window of the stack-scheme compare partition, one operand moving before the CLK rise
* the driver (python3 -m isobleed.benches window CELL) supplies the models, vdd, the
* cell as the wrapper dut, and every parameter on the first .param line

* edge times are 50% points, slews 20-80 of a straight ramp; the four inputs of each operand
* share a source, and the held operand starts and ends at the same level
.param tclk=2n setup=100p dataslew=18.6p clockslew=18.6p load=1f afrom=0 ato=1 bfrom=1 bto=1
.param dataramp={dataslew/0.6} clockramp={clockslew/0.6}
.param tdata={tclk-setup}
.param tstop={max(tclk+clockramp/2, tdata+dataramp/2)+2.5n}

vvdd vdd 0 {vdd}
vvss vss 0 0

* precharged at the start with every bit mismatched, so that one leg of each bit is on
vclk clk 0 pwl(0 0 {tclk-clockramp/2} 0 {tclk+clockramp/2} {vdd})
va a 0 pwl(0 {afrom*vdd} {tdata-dataramp/2} {afrom*vdd} {tdata+dataramp/2} {ato*vdd})
vb b 0 pwl(0 {bfrom*vdd} {tdata-dataramp/2} {bfrom*vdd} {tdata+dataramp/2} {bto*vdd})

xdut a a a a b b b b clk z vdd vss dut
cload z 0 {load}

.option method=gear reltol=1e-5
.tran 0.5p {tstop} 0 1p

* DYN from the CLK rise's 50% point to the end of the evaluation; a min measure starts at
* the first step after from, so DYN is also read at tclk itself
.meas tran dyn_least min v(xdut.xcell.dyn) from={tclk} to={tstop}
.meas tran dyn_start find v(xdut.xcell.dyn) at={tclk}

.end
