* gtl_tap_bcml_2m with npn13G2 Nx=2 instead of the layout's Nx=1 (damaged schematic, tests/cases)
.SUBCKT gtl_tap_bcml_2m OUTP OUTN DP DN E VDD VSS
*.PININFO OUTP:O OUTN:O DP:I DN:I E:B VDD:B VSS:B
XIP BP DP VDD VSS gtl_inv_4
XIN BN DN VDD VSS gtl_inv_4
QP OUTP BP E VSS npn13G2 Nx=2 le=0.9u we=0.07u
QN OUTN BN E VSS npn13G2 Nx=2 le=0.9u we=0.07u
.ENDS
