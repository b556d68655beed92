isobleed bench: setup of the stack-scheme OR8, all eight inputs falling together before the CLK rise
* the driver (python3 -m isobleed.benches setup CELL) supplies the models, vdd, the
* cell as the wrapper dut, and every parameter on the first .param line

* edge times are 50% points, slews 20-80 of a straight ramp
.param tclk=5n setup=195p dataslew=2.5074n clockslew=18.6p load=1f
.param dataramp={dataslew/0.6} clockramp={clockslew/0.6}
.param tdata={tclk-setup}
.param tstop={max(tclk+clockramp/2, tdata+dataramp/2)+2.5n}

vvdd vdd 0 {vdd}
vvss vss 0 0

* precharged at the start, with every input already high
vclk clk 0 pwl(0 0 {tclk-clockramp/2} 0 {tclk+clockramp/2} {vdd})
vdata a 0 pwl(0 {vdd} {tdata-dataramp/2} {vdd} {tdata+dataramp/2} 0)

xdut a a a a a a a a clk z vdd vss dut
cload z 0 {load}

* the stated setup holds by under a millivolt of DYN, and a 5 ps step reads the dip
* half a millivolt deeper than a converged run
.option method=gear reltol=1e-5
.tran 0.5p {tstop} 0 1p

* DYN from the CLK rise to the end of the evaluation
* a min measure starts at the first time step after from, so DYN is also read at tclk
* itself. With a slow CLK the dip comes before the CLK rise and DYN is still climbing there.
.meas tran dyn_least min v(xdut.xcell.dyn) from={tclk} to={tstop}
.meas tran dyn_start find v(xdut.xcell.dyn) at={tclk}

.end
