domino or8 leakage of two standing states, each reached by a transient and held for 10 us
* run by python3 -m isobleed.crosscheck leakage CELL, which writes corner.spice (the signoff
* header) and cell.spice (the extracted netlist under the wrapper dut)
.include corner.spice
.include cell.spice

.param edge=20p start=0.1n hold=10u
.csparam evaluated_end={start+0.1n+hold} precharged_end={2*start+0.2n+2*hold}
.csparam stop={2*start+0.2n+2*hold+1n}

xdut a0 a1 a2 a3 a4 a5 a6 a7 clk z vdd vss dut
vvdd vdd 0 {vdd}
vvss vss 0 0

* evaluation by a0 from the precharge of the operating point, held; then a0 low,
* clk low and the precharge held, a0 falling first as the footless cell needs
vclk clk 0 pwl(0 0 {start} 0 {start+edge} {vdd}
+ {2*start+0.1n+hold} {vdd} {2*start+0.1n+hold+edge} 0)
va0 a0 0 pwl(0 0 {start+0.1n} 0 {start+0.1n+edge} {vdd}
+ {start+0.1n+hold} {vdd} {start+0.1n+hold+edge} 0)
va1 a1 0 0
va2 a2 0 0
va3 a3 0 0
va4 a4 0 0
va5 a5 0 0
va6 a6 0 0
va7 a7 0 0

.control
tran 1n $&stop

* every source, the inputs too, as the liberty leakage counts them
let power = -(v(vdd)*i(vvdd) + v(clk)*i(vclk)
+ + v(a0)*i(va0) + v(a1)*i(va1) + v(a2)*i(va2) + v(a3)*i(va3)
+ + v(a4)*i(va4) + v(a5)*i(va5) + v(a6)*i(va6) + v(a7)*i(va7))

* the last microsecond of each hold, and the one before it for the drift
let window = 1u
let from = evaluated_end - window
let before = from - window
meas tran evaluated_power avg power from=$&from to=$&evaluated_end
meas tran evaluated_earlier avg power from=$&before to=$&from
meas tran evaluated_dyn find v(xdut.xcell.dyn) at=$&evaluated_end
meas tran evaluated_z find v(z) at=$&evaluated_end
let from = precharged_end - window
let before = from - window
meas tran precharged_power avg power from=$&from to=$&precharged_end
meas tran precharged_earlier avg power from=$&before to=$&from
meas tran precharged_dyn find v(xdut.xcell.dyn) at=$&precharged_end
meas tran precharged_z find v(z) at=$&precharged_end
.endc

.end
