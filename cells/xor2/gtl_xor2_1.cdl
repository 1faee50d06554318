* gtl_xor2_1: 2-input XOR, drive 1 (PRBS7 feedback).  Layout-independent schematic, kit CDL style.
*   n1 = !(A | B)            (NOR2)
*   X  = !((A & B) | n1)     (AOI21)  =  A ^ B
.SUBCKT gtl_xor2_1 X A B VDD VSS
*.PININFO A:I B:I X:O VDD:B VSS:B
* NOR2 -> n1
MN0 n1 A VSS VSS sg13_lv_nmos m=1 w=560.00n l=130.00n ng=1
MN1 n1 B VSS VSS sg13_lv_nmos m=1 w=560.00n l=130.00n ng=1
MP0 px A VDD VDD sg13_lv_pmos m=1 w=880.00n l=130.00n ng=1
MP1 n1 B px VDD sg13_lv_pmos m=1 w=880.00n l=130.00n ng=1
* AOI21 -> X: pull-down n1 | (B series A), pull-up (A || B) in series with n1
MN2 X n1 VSS VSS sg13_lv_nmos m=1 w=560.00n l=130.00n ng=1
MN3 X B na VSS sg13_lv_nmos m=1 w=560.00n l=130.00n ng=1
MN4 na A VSS VSS sg13_lv_nmos m=1 w=560.00n l=130.00n ng=1
MP2 X n1 pz VDD sg13_lv_pmos m=1 w=880.00n l=130.00n ng=1
MP3 pz B VDD VDD sg13_lv_pmos m=1 w=880.00n l=130.00n ng=1
MP4 pz A VDD VDD sg13_lv_pmos m=1 w=880.00n l=130.00n ng=1
.ENDS
