name = "isb_dlat_1"
function = "latch"
inputs = 1
style = "static"
ports = ["D", "CLK", "Q", "VDD", "VSS"]

[devices]
MP = { w = 0.50, l = 0.13 }
MN = { w = 0.30, l = 0.13 }
