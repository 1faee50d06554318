* gtl_decap: rail and decap block (layout-independent schematic, kit CDL style).  One NMOS, 13 fingers of
* 5.9 um x 1 um, gates on the tap rail VCC, source/drain and bulk on VSS: a MOS capacitor.
.SUBCKT gtl_decap VCC VDD VSS
*.PININFO VCC:B VDD:B VSS:B
MC VSS VCC VSS VSS sg13_lv_nmos m=1 w=76.7u l=1u ng=13
.ENDS
