* isb_dcmp4_ss_1, written by isobleed.circuit from cells/isb_dcmp4_ss_1.toml
.SUBCKT isb_dcmp4_ss_1 A0 A1 A2 A3 B0 B1 B2 B3 CLK Z VDD VSS
*.PININFO A0:I A1:I A2:I A3:I B0:I B1:I B2:I B3:I CLK:I Z:O VDD:B VSS:B
MPRE DYN CLK VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MK DYN Z VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MX0A DYN A0 MIDX0 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MX0B MIDX0 BN0 FOOT VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MY0A DYN AN0 MIDY0 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MY0B MIDY0 B0 FOOT VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MCA0P AN0 A0 VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MCA0N AN0 A0 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MCB0P BN0 B0 VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MCB0N BN0 B0 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MX1A DYN A1 MIDX1 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MX1B MIDX1 BN1 FOOT VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MY1A DYN AN1 MIDY1 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MY1B MIDY1 B1 FOOT VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MCA1P AN1 A1 VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MCA1N AN1 A1 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MCB1P BN1 B1 VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MCB1N BN1 B1 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MX2A DYN A2 MIDX2 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MX2B MIDX2 BN2 FOOT VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MY2A DYN AN2 MIDY2 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MY2B MIDY2 B2 FOOT VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MCA2P AN2 A2 VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MCA2N AN2 A2 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MCB2P BN2 B2 VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MCB2N BN2 B2 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MX3A DYN A3 MIDX3 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MX3B MIDX3 BN3 FOOT VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MY3A DYN AN3 MIDY3 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MY3B MIDY3 B3 FOOT VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MCA3P AN3 A3 VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MCA3N AN3 A3 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MCB3P BN3 B3 VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MCB3N BN3 B3 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
M1 FOOT CLK VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MN DYN FOOT STK VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MP FOOT DYN STK VDD sg13_lv_pmos m=1 w=400.00n l=130.00n ng=1
MIP Z DYN VDD VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1
MIN Z DYN VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
.ENDS
