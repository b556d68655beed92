latch setup: two latches on one CLK, D early on the first and a given time before the CLK fall on the second
* run by python3 -m isobleed.latch_setup CELL, which writes corner.spice (the signoff header),
* cell.spice (the extracted netlist under the wrapper dut, ports d clk q vdd vss) and
* params.spice (setup, dataslew, clockslew, load, rising, the D edge: 1 rise, 0 fall, and maxstep,
* the largest time step)
.include corner.spice
.include cell.spice
.include params.spice

* edge times are 50% points, slews 20-80 of a straight ramp; CLK is high from the start with both
* D at Q's old level; the early D ends, and its Q settles, before the CLK ramp begins
.param dataramp={dataslew/0.6} clockramp={clockslew/0.6}
.param old={vdd*(1-rising)} new={vdd*rising} sense={2*rising-1}
.param settle={1n+60k*load}
.param early={dataramp/2+clockramp/2+settle}
.param tfirst=0.3n
.param tclk={tfirst+dataramp/2+max(early, setup)}
.param tearly={tclk-early} tdata={tclk-setup}
.param tstop={max(tclk+clockramp/2, tdata+dataramp/2)+settle}
.param tlate={tstop-30p}

vvdd vdd 0 {vdd}
vvss vss 0 0
vclk clk 0 pwl(0 {vdd} {tclk-clockramp/2} {vdd} {tclk+clockramp/2} 0)
vdearly dearly 0 pwl(0 {old} {tearly-dataramp/2} {old} {tearly+dataramp/2} {new})
vd d 0 pwl(0 {old} {tdata-dataramp/2} {old} {tdata+dataramp/2} {new})

xearly dearly clk qearly vdd vss dut
xdut d clk q vdd vss dut
cearly qearly 0 {load}
cload q 0 {load}

* copies of each Q that move to the new level after tlate, so that the 50% measures find a
* crossing even where Q never takes the new level; ngspice reports a measure without one as
* an error, and a crossing at or after tlate means Q did not cross
bprobe probe 0 v=v(q)+{sense*vdd}*min(max((time-{tlate})/10p, 0), 1)
bprobeearly probeearly 0 v=v(qearly)+{sense*vdd}*min(max((time-{tlate})/10p, 0), 1)

.option method=gear reltol=1e-5
.tran 0.5p {tstop} 0 {maxstep}

.meas tran t_clock when v(clk)={vdd/2} fall=1
.meas tran t_early when v(dearly)={vdd/2} cross=1
.meas tran t_data when v(d)={vdd/2} cross=1
.meas tran t_q_early when v(probeearly)={vdd/2} cross=1
.meas tran t_q when v(probe)={vdd/2} cross=1
.meas tran t_late param='tlate'
.meas tran q_start find v(q) at={tfirst}
.meas tran q_start_early find v(qearly) at={tfirst}
.meas tran q_end find v(q) at={tlate-10p}
.meas tran q_end_early find v(qearly) at={tlate-10p}

.end
