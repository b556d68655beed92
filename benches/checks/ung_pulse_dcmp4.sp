flat-top noise on the B inputs of the extracted isb_dcmp4_ss_1 with A = B = 1 after precharge, ss, at two amplitudes
* run from a folder holding the kit's .spiceinit and build/extracted/isb_dcmp4_ss_1.spice,
* with PDK=ihp-sg13g2
.param below=0.527 above=0.560 amp=below
.lib cornerMOSlv.lib mos_ss
.include isb_dcmp4_ss_1.spice
.temp 125
.param vdd=1.08

vdd vdd 0 {vdd}
vss vss 0 0
vclk clk 0 pwl(0 0 1n 0 1.05n {vdd})
va a 0 {vdd}
vb b 0 pwl(0 {vdd} 2n {vdd} 2.2n {vdd-amp} 22n {vdd-amp})
xdut a a a a b b b b clk z vdd vss isb_dcmp4_ss_1
cz z 0 5f

.tran 10p 22n

.control
set num_threads=1

run
meas tran dyn_pre_below find v(xdut.dyn) at=1.9n
meas tran z_pre_below find v(z) at=1.9n
meas tran z_end_below find v(z) at=21.9n

alterparam amp=above
reset
run
meas tran dyn_pre_above find v(xdut.dyn) at=1.9n
meas tran z_pre_above find v(z) at=1.9n
meas tran z_end_above find v(z) at=21.9n
.endc

.end
