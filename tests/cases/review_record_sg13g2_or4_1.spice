* sg13g2_or4_1, extracted by Magic
.subckt sg13g2_or4_1 X A B C D VDD VSS
X0 net1 B VSS VSS sg13_lv_nmos ad=0.1045p pd=0.93u as=0.16755p ps=1.165u w=0.55u l=0.13u pre_layout=0
X1 VSS A net1 VSS sg13_lv_nmos ad=0.14135p pd=1.14u as=0.1045p ps=0.93u w=0.55u l=0.13u pre_layout=0
X2 net2 D net1 VDD sg13_lv_pmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X3 net3 C net2 VDD sg13_lv_pmos ad=0.2925p pd=1.585u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X4 X net1 VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.14135p ps=1.14u w=0.74u l=0.13u pre_layout=0
X5 net4 B net3 VDD sg13_lv_pmos ad=0.19p pd=1.38u as=0.2925p ps=1.585u w=1u l=0.13u pre_layout=0
X6 X net1 VDD VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.2144p ps=1.52u w=1.12u l=0.13u pre_layout=0
X7 net1 D VSS VSS sg13_lv_nmos ad=0.1045p pd=0.93u as=0.187p ps=1.78u w=0.55u l=0.13u pre_layout=0
X8 VDD A net4 VDD sg13_lv_pmos ad=0.2144p pd=1.52u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X9 VSS C net1 VSS sg13_lv_nmos ad=0.16755p pd=1.165u as=0.1045p ps=0.93u w=0.55u l=0.13u pre_layout=0
Cw0 A B 1.1102e-16
Cw1 A VDD 6.39e-17
Cw2 A VSS 6.174e-17
Cw3 A X 1.2e-18
Cw4 A net1 2.7003e-16
Cw5 B C 1.1651e-16
Cw6 B VDD 6.126e-17
Cw7 B VSS 6.493e-17
Cw8 B net1 1.0332e-16
Cw9 B net3 1.73e-18
Cw10 C D 9.295e-17
Cw11 C VDD 6.138e-17
Cw12 C VSS 6.631e-17
Cw13 C net1 1.337e-16
Cw14 C net3 2.18e-18
Cw15 D VDD 6.991e-17
Cw16 D VSS 1.3397e-16
Cw17 D net1 4.471e-17
Cw18 VDD VSS 1.6498e-16
Cw19 VDD X 1.3676e-16
Cw20 VDD net1 2.9443e-16
Cw21 VDD net2 4.87e-18
Cw22 VDD net3 9.22e-18
Cw23 VDD net4 8.88e-18
Cw24 VSS X 1.7615e-16
Cw25 VSS net1 4.5149e-16
Cw26 X net1 2.2685e-16
Cw27 net1 net2 2.107e-17
Cw28 net1 net3 3.073e-17
Cw29 net1 net4 1.978e-17
.ends sg13g2_or4_1
