unity noise gain dc sweep without the nodeset, which must fail off the precharged branch
* the runner writes corner.spice (models, temperature, vdd) and cell.spice (the cell wrapped as dut)
.include corner.spice
.include cell.spice
.csparam supply={vdd}

vdd vdd 0 {vdd}
vss vss 0 0
vclk clk 0 {vdd}
vin in 0 0
xdut in in in in in in in in clk z vdd vss dut
cz z 0 5f

.dc vin 0 {vdd} 1m

.control
set num_threads=1
run

meas dc dyn0 find v(xdut.xcell.dyn) at=0
meas dc z0 find v(z) at=0
if dyn0 < 0.9 * supply | z0 > 0.1 * supply
  echo "error: the operating point at vin = 0 is off the precharged branch"
  quit 1
end

* the output leaves 0 V below the input, so unity gain is where it comes back up through it
let excess = v(z) - v(in)
meas dc ung when excess=0 rise=1
.endc

.end
