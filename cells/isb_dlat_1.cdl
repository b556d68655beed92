* isb_dlat_1, written by isobleed.circuit from cells/isb_dlat_1.toml
.SUBCKT isb_dlat_1 D CLK Q VDD VSS
*.PININFO D:I CLK:I Q:O VDD:B VSS:B
MCP CLKN CLK VDD VDD sg13_lv_pmos m=1 w=450.00n l=130.00n ng=1
MCN CLKN CLK VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MDP DN D VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MDN DN D VSS VSS sg13_lv_nmos m=1 w=200.00n l=130.00n ng=1
MTP S CLKN DN VDD sg13_lv_pmos m=1 w=400.00n l=130.00n ng=1
MTN S CLK DN VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MFP1 XP SB VDD VDD sg13_lv_pmos m=1 w=200.00n l=130.00n ng=1
MFP2 S CLK XP VDD sg13_lv_pmos m=1 w=200.00n l=130.00n ng=1
MFN2 S CLKN XN VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MFN1 XN SB VSS VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MSP SB S VDD VDD sg13_lv_pmos m=1 w=450.00n l=130.00n ng=1
MSN SB S VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MBP QN SB VDD VDD sg13_lv_pmos m=1 w=600.00n l=130.00n ng=1
MBN QN SB VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MQP Q QN VDD VDD sg13_lv_pmos m=1 w=900.00n l=130.00n ng=1
MQN Q QN VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
.ENDS
