deck that instantiates a subcircuit the cell file does not hold
.include corner.spice
.include cell.spice
vdd vdd 0 {vdd}
vss vss 0 0
xcell vss vss vss vss vss vss vss vss vss z vdd vss isb_nosuch_1
.op
.end
