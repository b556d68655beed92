isb_dor8_ss_1 schematic, node levels in each phase and clk to z delays
* the runner writes corner.spice (models, temperature, vdd) and cell.spice (the cell subcircuit)
.include corner.spice
.include cell.spice

* 1 GHz clock, then one long hold in each state
.param phase=0.5n edge=50p lag=100p early=250p hold=5u
.param start={10*phase}
.csparam phase={phase} early={early} hold={hold} start={start} stop={start+4*hold} half={vdd/2}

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

.control
set num_threads=1

* cycles 0 to 4 with a fine step for the levels and delays
tran 1p $&start 0 2p
compose cycles values 3 4 5 8
let ends = cycles * phase - 1p
let k = 0
foreach state precharge_low evaluate_low precharge_high evaluate_one
  let instant = ends[k]
  foreach node dyn foot stk
    meas tran {$node}_{$state} find v(xcell.$node) at=$&instant
  end
  meas tran z_{$state} find v(z) at=$&instant
  let k = k + 1
end
let from = 4 * phase
let to = 5 * phase
meas tran dyn_least_precharge_high min v(xcell.dyn) from=$&from to=$&to

* A0 alone high in cycle 3, still high at the falling edge of cycle 4
let rise = 7 * phase
let fall = 8 * phase
meas tran clk_z_rise trig v(clk) val=$&half td=$&rise rise=1 targ v(z) val=$&half td=$&rise rise=1
meas tran clk_z_fall trig v(clk) val=$&half td=$&fall fall=1 targ v(z) val=$&half td=$&fall fall=1
meas tran vth_nmos find v(vth) at=$&phase

* the whole run again with a coarse step, for the levels at the end of each hold;
* a 1 ns step moves the delays by a few ps and Z by 10 mV in the fast cycles,
* so nothing of cycles 0 to 4 is read from this run
tran 1n $&stop
compose holds values 1 2 3 4
let ends = start + holds * hold - 1p
let ends[2] = ends[2] - early
let k = 0
foreach state precharge_low evaluate_low precharge_high evaluate_one
  let instant = ends[k]
  foreach node dyn foot stk
    meas tran {$node}_{$state}_long find v(xcell.$node) at=$&instant
  end
  meas tran z_{$state}_long find v(z) at=$&instant
  let k = k + 1
end
.endc

.end
