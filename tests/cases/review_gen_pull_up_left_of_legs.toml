# isb_dor8_ss_1 with an l range for the legs in its box (MA l 0.13 to 0.50) and legs of 2.00 um at l = 0.40; the
# pull-up is placed from the left margin, lands in the gap before the A0 riser, and the DYN GatPoly bar of the
# inverter then crosses the risers, so the build stops with "GatPoly of A0 and DYN overlap"
name = "isb_dor8_ss_1_legl40"
function = "or"
inputs = 8
style = "ss"
ports = ["A0", "A1", "A2", "A3", "A4", "A5", "A6", "A7", "CLK", "Z", "VDD", "VSS"]

[sizing]
source = "schematic estimate"
note = "starting sizes before the sizing loop; the schematic UNG check is in the [estimate] table"
ung_target_v = 0.40
load_ff = 5.0
run = ""

# widths and lengths in um
[devices]
MA = { w = 2.00, l = 0.40 }
MPRE = { w = 0.50, l = 0.13 }
MK = { w = 0.30, l = 0.13 }
M1 = { w = 0.60, l = 0.13 }
MN = { w = 0.40, l = 0.13 }
MP = { w = 0.40, l = 0.13 }
MIP = { w = 1.00, l = 0.13 }
MIN = { w = 0.50, l = 0.13 }

# sizing box: the widths and keeper length that the loop may choose and the generator must draw, in um
[box]
MA = { w = [0.30, 2.00], l = [0.13, 0.50], reason = "least: one contact on each island without widening it (Cnt.a plus two Cnt.c); greatest: four fingers of 0.50 in the 0.66 NMOS band" }
MPRE = { w = [0.30, 2.00], reason = "least: as the legs; greatest: two fingers in the 1.00 PMOS band" }
MK = { w = [0.15, 1.00], l = [0.13, 0.50], reason = "w least: Act.a, the kit's least; w greatest: one finger in the 1.00 PMOS band; l from Gat.a to the weakest keeper the loop tries" }
MIP = { w = [0.30, 3.00], reason = "least: as the legs; greatest: three fingers of 1.00" }
MIN = { w = [0.30, 1.50], reason = "least: as the legs; greatest: half the greatest MIP, the inverter ratio being fixed" }
M1 = { w = [0.30, 2.00], reason = "least: as the legs; greatest: four fingers in the 0.66 NMOS band" }
MN = { w = [0.30, 1.00], reason = "least: as the legs; greatest: two fingers in the 0.66 NMOS band" }
MP = { w = [0.30, 1.00], reason = "least: as the legs; greatest: one finger in the 1.00 PMOS band, over the STK riser" }

# schematic estimate of the starting sizes: DC sweep on the precharged branch, 5 fF on Z
[estimate]
run = "python3 -m isobleed.ngspice benches/ung_ss.sp isb_dor8_ss_1 CORNER"
ung_tt_v = 0.638
ung_ss_v = 0.593
