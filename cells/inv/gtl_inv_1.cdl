* gtl_inv_1: pre-driver inverter, drive 1 (layout-independent schematic, kit CDL style)
.SUBCKT gtl_inv_1 Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.18u l=130.00n ng=1
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
.ENDS
