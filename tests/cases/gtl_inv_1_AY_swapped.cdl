* Damaged schematic: gtl_inv_1 with input and output swapped on both devices (must fail LVS).
.SUBCKT gtl_inv_1 Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MP0 A Y VDD VDD sg13_lv_pmos m=1 w=1.18u l=130.00n ng=1
MN0 A Y VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
.ENDS
