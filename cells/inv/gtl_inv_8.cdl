* gtl_inv_8: pre-driver inverter, drive 8 (layout-independent schematic, kit CDL style)
.SUBCKT gtl_inv_8 Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=9.44u l=130.00n ng=8
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=5.92u l=130.00n ng=8
.ENDS
