* a footed domino or8 reduced to one leg, with wiring capacitors, for tests/test_crosscheck.py
.subckt isb_dor8_ss_1 A0 A1 A2 A3 A4 A5 A6 A7 CLK Z VDD VSS
X0 dyn CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
X1 dyn A0 foot VSS sg13_lv_nmos w=0.5u
+ l=0.13u
X2 foot CLK VSS VSS sg13_lv_nmos w=0.6u l=0.13u
X3 Z dyn VDD VDD sg13_lv_pmos w=1u l=0.13u
X4 Z dyn VSS VSS sg13_lv_nmos w=0.5u l=0.13u
Cw0 dyn VSS 2f
Cw1 dyn VDD 1e-15
Cw2 Z dyn 0.5f
Cw3 CLK dyn 1.0e-16
Cw4 foot VSS 1.5fF
Cw5 A0 dyn 0.2f
Cw6 A0 foot 0.3f
.ends isb_dor8_ss_1
