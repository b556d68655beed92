unity noise gain of the OR8 cells, dc sweep of all inputs on the precharged branch
.csparam supply={vdd}

vdd vdd 0 {vdd}
vss vss 0 0
vclk clk 0 {vdd}
vin in 0 0
xfl in in in in in in in in clk zfl vdd vss isb_dor8_fl_1
xss in in in in in in in in clk zss vdd vss isb_dor8_ss_1
cfl zfl 0 5f
css zss 0 5f

* with CLK high and MPRE off the keeper loop also settles at a middle point
* (DYN near 0.55 V, Z near VDD), so the sweep starts on the precharged branch
.nodeset v(xfl.dyn)={vdd} v(zfl)=0 v(xss.dyn)={vdd} v(zss)=0

.dc vin 0 {vdd} 1m

.control
set num_threads=1
run

meas dc dyn_fl find v(xfl.dyn) at=0
meas dc z_fl find v(zfl) at=0
meas dc dyn_ss find v(xss.dyn) at=0
meas dc z_ss find v(zss) at=0
* gt and lt, because a bare > is taken as a redirection
let precharged_fl = (dyn_fl gt 0.9 * supply) and (z_fl lt 0.1 * supply)
let precharged_ss = (dyn_ss gt 0.9 * supply) and (z_ss lt 0.1 * supply)
print precharged_fl
print precharged_ss

* the output leaves 0 V below the input, so unity gain is where it comes back up through it
let excess_fl = v(zfl) - v(in)
let excess_ss = v(zss) - v(in)
meas dc ung_fl when excess_fl=0 rise=1
meas dc ung_ss when excess_ss=0 rise=1
.endc

.end
