isobleed bench: hold of a leg of the stack-scheme OR8 after the CLK rise
* the driver (python3 -m isobleed.benches hold CELL) supplies the models, vdd, the
* cell as the wrapper dut, and every parameter on the first .param line

* edge times are 50% points, slews 20-80 of a straight ramp; the leg is high from the
* precharge and falls hold after the CLK rise, the other inputs stay low
.param tclk=1n hold=3.5n dataslew=2.5074n clockslew=2.5074n load=0.3p
.param on0=1 on1=0 on2=0 on3=0 on4=0 on5=0 on6=0 on7=0
.param dataramp={dataslew/0.6} clockramp={clockslew/0.6}
.param tdata={tclk+hold}
.param tstop={max(tclk+clockramp/2, tdata+dataramp/2)+0.5n+30k*load}

vvdd vdd 0 {vdd}
vvss vss 0 0

vclk clk 0 pwl(0 0 {tclk-clockramp/2} 0 {tclk+clockramp/2} {vdd})
vleg leg 0 pwl(0 {vdd} {tdata-dataramp/2} {vdd} {tdata+dataramp/2} 0)
e0 a0 0 leg 0 {on0}
e1 a1 0 leg 0 {on1}
e2 a2 0 leg 0 {on2}
e3 a3 0 leg 0 {on3}
e4 a4 0 leg 0 {on4}
e5 a5 0 leg 0 {on5}
e6 a6 0 leg 0 {on6}
e7 a7 0 leg 0 {on7}

xdut a0 a1 a2 a3 a4 a5 a6 a7 clk z vdd vss dut
cload z 0 {load}

.option method=gear reltol=1e-4 trtol=0.1
.tran 1p {tstop} 0 5p

* Z must reach the rail, and its 50% point is compared with a run whose leg is held
.meas tran z_end find v(z) at={tstop-10p}
.meas tran z_max max v(z) from={tclk} to={tstop}
.meas tran t_clock when v(clk)={vdd/2} rise=1
.meas tran t_output when v(z)={vdd/2} rise=1

.end
