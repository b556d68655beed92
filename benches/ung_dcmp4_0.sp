unity noise gain of isb_dcmp4_ss_1 in the match state A = B = 0, dc sweeps of rising noise on the A and then the B inputs
* one cell a deck: the keeper loop is bistable, and a second cell that flips
* during the sweep can pull this one onto its other branch
.csparam supply={vdd}

vdd vdd 0 {vdd}
vss vss 0 0
vclk clk 0 {vdd}
vboth both 0 0
va a both 0
vb b both 0
xdut a a a a b b b b clk z vdd vss isb_dcmp4_ss_1
cz z 0 5f

* with CLK high and MPRE off the keeper loop also settles off the precharged
* branch, as this cell does at ss without the line, so every sweep starts on it
.nodeset v(xdut.dyn)={vdd} v(z)=0

.dc va 0 {vdd} 1m

.control
set num_threads=1

* noise on the four A inputs, which turns leg a of every bit on
run
meas dc dyn0 find v(xdut.dyn) at=0
meas dc z0 find v(z) at=0
* gt and lt, because a bare > is taken as a redirection
let start = (v(xdut.dyn)[0] gt 0.9 * supply) and (v(z)[0] lt 0.1 * supply)
* the output leaves 0 V below the input, so unity gain is where it comes back up through it
let excess = v(z) - v(a)
meas dc ung_a when excess=0 rise=1

* noise on the four B inputs, which turns leg b of every bit on
dc vb 0 $&supply 1m
let start = (v(xdut.dyn)[0] gt 0.9 * supply) and (v(z)[0] lt 0.1 * supply)
let excess = v(z) - v(b)
meas dc ung_b when excess=0 rise=1

* the same noise on all eight inputs, which the complement inverters cancel
dc vboth 0 $&supply 1m
let start = (v(xdut.dyn)[0] gt 0.9 * supply) and (v(z)[0] lt 0.1 * supply)
meas dc dyn_both_least min v(xdut.dyn)

* the cell's figure, from the measures that stay in the plots of their sweeps (dc1 to dc3)
let precharged = dc1.start and dc2.start and dc3.start
print precharged
let ung = dc1.ung_a
if dc2.ung_b lt ung
  let ung = dc2.ung_b
end
print ung
.endc

.end
