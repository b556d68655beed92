unity noise gain of isb_dor8_fl_1 without the nodeset, which must report the middle branch
* one cell a deck: the keeper loop is bistable, and a second cell that flips
* during the sweep can pull this one onto its other branch
.csparam supply={vdd}

vdd vdd 0 {vdd}
vss vss 0 0
vclk clk 0 {vdd}
vin in 0 0
xdut in in in in in in in in clk z vdd vss isb_dor8_fl_1
cz z 0 5f

* with CLK high and MPRE off the keeper loop also settles at a middle point
* (DYN near 0.55 V, Z near VDD), so the sweep starts on the precharged branch

.dc vin 0 {vdd} 1m

.control
set num_threads=1
run

meas dc dyn0 find v(xdut.dyn) at=0
meas dc z0 find v(z) at=0
* gt and lt, because a bare > is taken as a redirection
let precharged = (dyn0 gt 0.9 * supply) and (z0 lt 0.1 * supply)
print precharged

* the output leaves 0 V below the input, so unity gain is where it comes back up through it
let excess = v(z) - v(in)
meas dc ung when excess=0 rise=1
.endc

.end
