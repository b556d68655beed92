isobleed bench: end of the no-change window of the stack-scheme compare partition, one operand moving about the CLK fall
* the driver (python3 -m isobleed.benches window CELL) supplies the models, vdd, the
* cell as the wrapper dut, and every parameter on the first .param line

* edge times are 50% points, slews 20-80 of a straight ramp; end is from the CLK fall to
* the input edge and may be negative. The four inputs of each operand share a source.
.param tup=0.2n tfall=1n trise=3n end=0 dataslew=18.6p clockslew=18.6p fastslew=18.6p load=1f afrom=0 ato=1 bfrom=0 bto=0
.param dataramp={dataslew/0.6} clockramp={clockslew/0.6} fastramp={fastslew/0.6}
.param tdata={tfall+end}
.param tstop={trise+fastramp/2+20p}

vvdd vdd 0 {vdd}
vvss vss 0 0

* an evaluation with every bit matched, the precharge, and CLK high again once the edge has
* settled; the moving operand then leaves every bit mismatched
vclk clk 0 pwl(0 0 {tup-fastramp/2} 0 {tup+fastramp/2} {vdd} {tfall-clockramp/2} {vdd}
+ {tfall+clockramp/2} 0 {trise-fastramp/2} 0 {trise+fastramp/2} {vdd})
va a 0 pwl(0 {afrom*vdd} {tdata-dataramp/2} {afrom*vdd} {tdata+dataramp/2} {ato*vdd})
vb b 0 pwl(0 {bfrom*vdd} {tdata-dataramp/2} {bfrom*vdd} {tdata+dataramp/2} {bto*vdd})

xdut a a a a b b b b clk z vdd vss dut
cload z 0 {load}

.option method=gear reltol=1e-5
.tran 0.5p {tstop} 0 1p

* Z from the evaluation to the next CLK rise, and DYN at that rise's 50% point
.meas tran z_peak max v(z) from={tup} to={trise}
.meas tran dyn_back find v(xdut.xcell.dyn) at={trise}

.end
