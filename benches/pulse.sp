isobleed bench: CLK low pulse after an evaluation through one leg
* the driver (python3 -m isobleed.benches pulse CELL) supplies the models, vdd, the
* cell as the wrapper dut, and every parameter on the first two .param lines

* edge times are 50% points, slews 20-80 of a straight ramp
.param on0=0 on1=0 on2=0 on3=0 on4=0 on5=0 on6=1 on7=0
.param tclk=0.2n tlegon=0.4n tlegoff=12.4n tfall=14.7n width=2.586n clockslew=2.5074n fastslew=18.6p load=0.3p
.param clockramp={clockslew/0.6} fastramp={fastslew/0.6}
.param tstart={tfall-clockramp/2}
.param tprobe={tfall+width}
.param tstop={max(tprobe, tlegoff+fastramp/2)+0.1n}

* a low pulse shorter than the ramp is a triangle that turns before ground
.param bottom={vdd*max(0, (clockramp-width)/(2*clockramp))}
.param turn={tstart+min(clockramp, (clockramp+width)/2)}
.param back={tstart+max(width, (clockramp+width)/2)+1f}

vvdd vdd 0 {vdd}
vvss vss 0 0

vclk clk 0 pwl(0 0 {tclk-fastramp/2} 0 {tclk+fastramp/2} {vdd} {tstart} {vdd}
+ {turn} {bottom} {back} {bottom} {tstart+width+clockramp} {vdd})
vleg leg 0 pwl(0 0 {tlegon-fastramp/2} 0 {tlegon+fastramp/2} {vdd}
+ {tlegoff-fastramp/2} {vdd} {tlegoff+fastramp/2} 0)

* the inputs whose on parameter is 1 follow the leg, the others stay low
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

.option method=gear reltol=1e-5
.tran 0.5p {tstop} 0 1p

* evaluated before CLK starts to fall, precharged at the CLK rise
.meas tran dyn_before find v(xdut.xcell.dyn) at={tstart}
.meas tran z_before find v(z) at={tstart}
.meas tran dyn_probe find v(xdut.xcell.dyn) at={tprobe}
.meas tran z_probe find v(z) at={tprobe}

.end
