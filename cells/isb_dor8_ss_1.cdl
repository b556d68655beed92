* isb_dor8_ss_1, written by isobleed.circuit from cells/isb_dor8_ss_1.toml
.SUBCKT isb_dor8_ss_1 A0 A1 A2 A3 A4 A5 A6 A7 CLK Z VDD VSS
*.PININFO A0:I A1:I A2:I A3:I A4:I A5:I A6:I A7:I CLK:I Z:O VDD:B VSS:B
MPRE DYN CLK VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MK DYN Z VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MA0 DYN A0 FOOT VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MA1 DYN A1 FOOT VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MA2 DYN A2 FOOT VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MA3 DYN A3 FOOT VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MA4 DYN A4 FOOT VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MA5 DYN A5 FOOT VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MA6 DYN A6 FOOT VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MA7 DYN A7 FOOT VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
M1 FOOT CLK VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MN DYN FOOT STK VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MP FOOT DYN STK VDD sg13_lv_pmos m=1 w=400.00n l=130.00n ng=1
MIP Z DYN VDD VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1
MIN Z DYN VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
.ENDS
