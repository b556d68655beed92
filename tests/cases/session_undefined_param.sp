resistor valued by a parameter that the deck never defines
vin in 0 1
r1 in 0 {rmissing}
.end
