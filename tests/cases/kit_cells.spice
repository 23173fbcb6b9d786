* cells in the kit's format, for the drive netlist writer
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends

.subckt sg13g2_and2_1 X A
+ B VDD VSS
XN0 net1 A net2 VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 m=1
XN1 net2 B VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 m=1
XP0 net1 A VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 m=1
XP1 net1 B VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 m=1
XN2 X net1 VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP2 X net1 VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends

.subckt sg13g2_decap_4 VDD VSS
XN0 VSS VDD VSS VSS sg13_lv_nmos w=420.00n l=1.000u ng=1 m=1
.ends

.subckt sg13g2_fill_2 VDD VSS
.ends
