* isb_dor8_ss_1, extracted by Magic
.subckt isb_dor8_ss_1 A0 A1 A2 A3 A4 A5 A6 A7 CLK Z VDD VSS
X0 VDD Z dyn VDD sg13_lv_pmos ad=0.1805p pd=1.41u as=95.5f ps=0.91u w=0.3u l=0.13u pre_layout=0
X1 Z dyn VDD VDD sg13_lv_pmos ad=0.34p pd=2.68u as=0.1805p ps=1.41u w=1u l=0.13u pre_layout=0
X2 dyn A0 foot VSS sg13_lv_nmos ad=95f pd=0.88u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X3 foot A1 dyn VSS sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=0.13u pre_layout=0
X4 dyn A2 foot VSS sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=0.13u pre_layout=0
X5 foot A3 dyn VSS sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=0.13u pre_layout=0
X6 VSS CLK foot VSS sg13_lv_nmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=0.13u pre_layout=0
X7 dyn A4 foot VSS sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=0.13u pre_layout=0
X8 foot A5 dyn VSS sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=0.13u pre_layout=0
X9 Z dyn VSS VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X10 dyn A6 foot VSS sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=0.13u pre_layout=0
X11 foot A7 dyn VSS sg13_lv_nmos ad=0.17p pd=1.68u as=95f ps=0.88u w=0.5u l=0.13u pre_layout=0
X12 foot dyn stk VDD sg13_lv_pmos ad=0.136p pd=1.48u as=0.136p ps=1.48u w=0.4u l=0.13u pre_layout=0
X13 stk foot dyn VSS sg13_lv_nmos ad=0.136p pd=1.48u as=0.136p ps=1.48u w=0.4u l=0.13u pre_layout=0
X14 dyn CLK VDD VDD sg13_lv_pmos ad=95.5f pd=0.91u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
Cw0 A0 A1 4.602e-17
Cw1 A0 A2 8.67e-18
Cw2 A0 VDD 6.272e-17
Cw3 A0 VSS 5.902e-17
Cw4 A0 dyn 1.036e-16
Cw5 A0 foot 7.386e-17
Cw6 A1 A2 4.602e-17
Cw7 A1 A3 1.594e-17
Cw8 A1 VDD 1.0204e-16
Cw9 A1 VSS 5.498e-17
Cw10 A1 dyn 4.288e-17
Cw11 A1 foot 1.461e-17
Cw12 A2 A3 4.892e-17
Cw13 A2 A4 1.676e-17
Cw14 A2 VDD 6.223e-17
Cw15 A2 VSS 5.619e-17
Cw16 A2 dyn 1.1239e-16
Cw17 A2 foot 1.09e-17
Cw18 A3 A4 4.851e-17
Cw19 A3 A5 2.16e-17
Cw20 A3 VDD 9.488e-17
Cw21 A3 VSS 5.441e-17
Cw22 A3 dyn 4.147e-17
Cw23 A3 foot 1.088e-17
Cw24 A4 A5 4.61e-17
Cw25 A4 A6 1.207e-17
Cw26 A4 VDD 5.943e-17
Cw27 A4 VSS 5.619e-17
Cw28 A4 dyn 1.0431e-16
Cw29 A4 foot 1.086e-17
Cw30 A5 A6 4.695e-17
Cw31 A5 A7 1.531e-17
Cw32 A5 VDD 9.537e-17
Cw33 A5 VSS 5.441e-17
Cw34 A5 dyn 4.27e-17
Cw35 A5 foot 1.084e-17
Cw36 A6 A7 4.602e-17
Cw37 A6 CLK 9.68e-18
Cw38 A6 VDD 6.134e-17
Cw39 A6 VSS 5.619e-17
Cw40 A6 dyn 1.0664e-16
Cw41 A6 foot 1.084e-17
Cw42 A7 CLK 3.025e-17
Cw43 A7 VDD 1.0749e-16
Cw44 A7 VSS 6.367e-17
Cw45 A7 dyn 4.537e-17
Cw46 A7 foot 1.375e-17
Cw47 CLK VDD 1.3772e-16
Cw48 CLK VSS 1.1333e-16
Cw49 CLK Z 1.177e-17
Cw50 CLK dyn 1.3367e-16
Cw51 CLK foot 1.008e-17
Cw52 VDD VSS 3.483e-16
Cw53 VDD Z 2.9643e-16
Cw54 VDD dyn 3.3233e-16
Cw55 VDD foot 1.1524e-16
Cw56 VDD stk 2.687e-17
Cw57 VSS Z 1.5336e-16
Cw58 VSS dyn 3.8415e-16
Cw59 VSS foot 1.21153e-15
Cw60 VSS stk 2.8092e-16
Cw61 Z dyn 2.8783e-16
Cw62 Z foot 8.28e-18
Cw63 dyn foot 6.5659e-16
Cw64 dyn stk 2.8658e-16
Cw65 foot stk 1.3104e-16
.ends isb_dor8_ss_1
