* gtl_inv_2: pre-driver inverter, drive 2 (layout-independent schematic, kit CDL style)
.SUBCKT gtl_inv_2 Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=2.36u l=130.00n ng=2
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=1.48u l=130.00n ng=2
.ENDS
