flat-top noise pulse on all inputs of the extracted isb_dor8_fl_1 after precharge, tt
* run from a folder holding the kit's .spiceinit and the extracted netlist that signoff wrote
* (build/signoff/isobleed/netlists/isb_dor8_fl_1.spice), with PDK=ihp-sg13g2; alter the amplitude with -D
.param amp=0.570
.lib cornerMOSlv.lib mos_tt
.include isb_dor8_fl_1.spice
.temp 25
vdd vdd 0 1.2
vss vss 0 0
vclk clk 0 pwl(0 0 1n 0 1.05n 1.2)
vin in 0 pwl(0 0 2n 0 2.2n {amp} 40n {amp} 40.2n 0)
xdut in in in in in in in in clk z vdd vss isb_dor8_fl_1
cz z 0 5f
.tran 10p 40n
.control
set num_threads=1
run
meas tran dyn_pre find v(xdut.dyn) at=1.9n
meas tran z_pre find v(z) at=1.9n
meas tran z_end find v(z) at=39.9n
.endc
.end
