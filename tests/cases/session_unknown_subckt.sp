instance of a subcircuit that the deck does not define
vin in 0 1
x1 in 0 isb_nosuch_1
.end
