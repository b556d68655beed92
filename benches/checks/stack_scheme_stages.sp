isb_dor8_ss_1 clk to z delays of benches/stack_scheme.sp split at the 50% crossings of dyn
* cycles 0 to 4 of benches/stack_scheme.sp with the same sources and step; the runner
* writes corner.spice (models, temperature, vdd) and cell.spice (the cell subcircuit)
.include corner.spice
.include cell.spice

.param phase=0.5n edge=50p lag=100p
.csparam phase={phase} edge={edge} lag={lag} half={vdd/2}

vdd vdd 0 {vdd}
vss vss 0 0
xcell a0 a1 a1 a1 a1 a1 a1 a1 clk z vdd vss isb_dor8_ss_1
cz z 0 5f

* clock: cycles 0 to 4 at 1 GHz, inputs one lag after the falling edge
vclk clk 0 pwl(0 0
+ {phase} 0 {phase+edge} {vdd} {2*phase} {vdd} {2*phase+edge} 0
+ {3*phase} 0 {3*phase+edge} {vdd} {4*phase} {vdd} {4*phase+edge} 0
+ {5*phase} 0 {5*phase+edge} {vdd} {6*phase} {vdd} {6*phase+edge} 0
+ {7*phase} 0 {7*phase+edge} {vdd} {8*phase} {vdd} {8*phase+edge} 0
+ {9*phase} 0 {9*phase+edge} {vdd})
va0 a0 0 pwl(0 0
+ {4*phase+lag} 0 {4*phase+lag+edge} {vdd} {8*phase+lag} {vdd} {8*phase+lag+edge} 0)
va1 a1 0 pwl(0 0
+ {4*phase+lag} 0 {4*phase+lag+edge} {vdd} {6*phase+lag} {vdd} {6*phase+lag+edge} 0)

* a second cell that starts from the operating point with clk low and a0 high, so
* foot has settled as after a long precharge when clk rises with the first
xsettled a0high 0 0 0 0 0 0 0 clksettled zsettled vdd vss isb_dor8_ss_1
czsettled zsettled 0 5f
va0high a0high 0 {vdd}
vclksettled clksettled 0 pwl(0 0 {7*phase} 0 {7*phase+edge} {vdd})

.control
set num_threads=1
tran 1p 5n 0 2p

* levels as the cycle 3 rising edge and the cycle 4 falling edge start
let rise = 7 * phase
let fall = 8 * phase
meas tran dyn_rise_start find v(xcell.dyn) at=$&rise
meas tran foot_rise_start find v(xcell.foot) at=$&rise
meas tran dyn_fall_start find v(xcell.dyn) at=$&fall
meas tran foot_fall_start find v(xcell.foot) at=$&fall

* clk to z as the bench measures it, and the same delays cut where dyn crosses half
meas tran clk_z_rise trig v(clk) val=$&half td=$&rise rise=1 targ v(z) val=$&half td=$&rise rise=1
meas tran clk_dyn_fall trig v(clk) val=$&half td=$&rise rise=1 targ v(xcell.dyn) val=$&half td=$&rise fall=1
meas tran dyn_z_rise trig v(xcell.dyn) val=$&half td=$&rise fall=1 targ v(z) val=$&half td=$&rise rise=1
meas tran clk_z_fall trig v(clk) val=$&half td=$&fall fall=1 targ v(z) val=$&half td=$&fall fall=1
meas tran clk_dyn_rise trig v(clk) val=$&half td=$&fall fall=1 targ v(xcell.dyn) val=$&half td=$&fall rise=1
meas tran dyn_z_fall trig v(xcell.dyn) val=$&half td=$&fall rise=1 targ v(z) val=$&half td=$&fall fall=1

* dyn once the clock edge is over, and foot as a0 starts to fall
let rise_edge_end = rise + edge
let fall_edge_end = fall + edge
let a0_fall = fall + lag
meas tran dyn_rise_edge_end find v(xcell.dyn) at=$&rise_edge_end
meas tran foot_rise_edge_end find v(xcell.foot) at=$&rise_edge_end
meas tran dyn_fall_edge_end find v(xcell.dyn) at=$&fall_edge_end
meas tran dyn_a0_fall find v(xcell.dyn) at=$&a0_fall
meas tran foot_a0_fall find v(xcell.foot) at=$&a0_fall

* settled foot
meas tran foot_settled_start find v(xsettled.foot) at=$&rise
meas tran clk_z_rise_settled trig v(clksettled) val=$&half td=$&rise rise=1 targ v(zsettled) val=$&half td=$&rise rise=1
.endc

.end
