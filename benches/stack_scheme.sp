isb_dor8_ss_1 schematic, node levels in each phase and clk to z delays
* the runner writes corner.spice (models, temperature, vdd) and cell.spice (the cell subcircuit)
.include corner.spice
.include cell.spice

* 1 GHz clock, then one long hold in each state
.param phase=0.5n edge=50p lag=100p early=250p hold=5u
.param start={10*phase}

vdd vdd 0 {vdd}
vss vss 0 0
xcell a0 a1 a1 a1 a1 a1 a1 a1 clk z vdd vss isb_dor8_ss_1
cz z 0 5f

* clock: cycles 0 to 4 at 1 GHz, then precharge, evaluate, precharge, evaluate held
vclk clk 0 pwl(0 0
+ {phase} 0 {phase+edge} {vdd} {2*phase} {vdd} {2*phase+edge} 0
+ {3*phase} 0 {3*phase+edge} {vdd} {4*phase} {vdd} {4*phase+edge} 0
+ {5*phase} 0 {5*phase+edge} {vdd} {6*phase} {vdd} {6*phase+edge} 0
+ {7*phase} 0 {7*phase+edge} {vdd} {8*phase} {vdd} {8*phase+edge} 0
+ {9*phase} 0 {9*phase+edge} {vdd} {start} {vdd} {start+edge} 0
+ {start+hold} 0 {start+hold+edge} {vdd} {start+2*hold} {vdd} {start+2*hold+edge} 0
+ {start+3*hold} 0 {start+3*hold+edge} {vdd})

* inputs change one lag after the falling clock edge; cycle 2 has all eight
* inputs high, cycle 3 and the last hold have A0 alone high
va0 a0 0 pwl(0 0
+ {4*phase+lag} 0 {4*phase+lag+edge} {vdd} {8*phase+lag} {vdd} {8*phase+lag+edge} 0
+ {start+2*hold+lag} 0 {start+2*hold+lag+edge} {vdd})
va1 a1 0 pwl(0 0
+ {4*phase+lag} 0 {4*phase+lag+edge} {vdd} {6*phase+lag} {vdd} {6*phase+lag+edge} 0
+ {start+2*hold+lag} 0 {start+2*hold+lag+edge} {vdd}
+ {start+3*hold-early} {vdd} {start+3*hold-early+edge} 0)

* threshold of a 0.5/0.13 um sg13_lv_nmos, diode connected at 100 nA * W/L
xvth vth vth vss vss sg13_lv_nmos w=0.5u l=0.13u
ivth vdd vth {100n*0.5/0.13}

.tran 1n {start+4*hold}

* levels at the end of each 0.5 ns phase
.meas tran dyn_precharge_low find v(xcell.dyn) at={3*phase-1p}
.meas tran foot_precharge_low find v(xcell.foot) at={3*phase-1p}
.meas tran stk_precharge_low find v(xcell.stk) at={3*phase-1p}
.meas tran z_precharge_low find v(z) at={3*phase-1p}
.meas tran dyn_evaluate_low find v(xcell.dyn) at={4*phase-1p}
.meas tran foot_evaluate_low find v(xcell.foot) at={4*phase-1p}
.meas tran stk_evaluate_low find v(xcell.stk) at={4*phase-1p}
.meas tran z_evaluate_low find v(z) at={4*phase-1p}
.meas tran dyn_precharge_high find v(xcell.dyn) at={5*phase-1p}
.meas tran foot_precharge_high find v(xcell.foot) at={5*phase-1p}
.meas tran stk_precharge_high find v(xcell.stk) at={5*phase-1p}
.meas tran z_precharge_high find v(z) at={5*phase-1p}
.meas tran dyn_evaluate_one find v(xcell.dyn) at={8*phase-1p}
.meas tran foot_evaluate_one find v(xcell.foot) at={8*phase-1p}
.meas tran stk_evaluate_one find v(xcell.stk) at={8*phase-1p}
.meas tran z_evaluate_one find v(z) at={8*phase-1p}
.meas tran dyn_least_precharge_high min v(xcell.dyn) from={4*phase} to={5*phase}

* levels at the end of each hold
.meas tran dyn_precharge_low_long find v(xcell.dyn) at={start+hold-1p}
.meas tran foot_precharge_low_long find v(xcell.foot) at={start+hold-1p}
.meas tran stk_precharge_low_long find v(xcell.stk) at={start+hold-1p}
.meas tran z_precharge_low_long find v(z) at={start+hold-1p}
.meas tran dyn_evaluate_low_long find v(xcell.dyn) at={start+2*hold-1p}
.meas tran foot_evaluate_low_long find v(xcell.foot) at={start+2*hold-1p}
.meas tran stk_evaluate_low_long find v(xcell.stk) at={start+2*hold-1p}
.meas tran z_evaluate_low_long find v(z) at={start+2*hold-1p}
.meas tran dyn_precharge_high_long find v(xcell.dyn) at={start+3*hold-early-1p}
.meas tran foot_precharge_high_long find v(xcell.foot) at={start+3*hold-early-1p}
.meas tran stk_precharge_high_long find v(xcell.stk) at={start+3*hold-early-1p}
.meas tran z_precharge_high_long find v(z) at={start+3*hold-early-1p}
.meas tran dyn_evaluate_one_long find v(xcell.dyn) at={start+4*hold-1p}
.meas tran foot_evaluate_one_long find v(xcell.foot) at={start+4*hold-1p}
.meas tran stk_evaluate_one_long find v(xcell.stk) at={start+4*hold-1p}
.meas tran z_evaluate_one_long find v(z) at={start+4*hold-1p}

* evaluate with A0 alone high (cycle 3), precharge with A0 still high at the edge (cycle 4)
.meas tran clk_z_rise trig v(clk) val={vdd/2} td={7*phase} rise=1 targ v(z) val={vdd/2} td={7*phase} rise=1
.meas tran clk_z_fall trig v(clk) val={vdd/2} td={8*phase} fall=1 targ v(z) val={vdd/2} td={8*phase} fall=1
.meas tran vth_nmos find v(vth) at={phase}

.control
set num_threads=1
.endc

.end
